Sampler stress, attempt 2
=========================

:Row: sampler_stress (at most 1.32 V at every corner)
:Bench: ``sampler_settle`` at the fast corner, schematic sampler and schematic array, node pairs listed by hand
:Figure: 1.45 V on the cascode, then 1.51 V as cb fell faster than the gate, missed

Change after it: the gate is pulled down to cb rather than to ground, cb falls slowly, and the pMOS that keeps the pass device off acts after the delay.
