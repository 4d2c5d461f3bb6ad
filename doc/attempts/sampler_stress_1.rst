Sampler stress, attempt 1
=========================

:Row: sampler_stress (at most 1.32 V at every corner)
:Bench: ``sampler_settle`` at the fast corner, schematic sampler and schematic array, node pairs listed by hand
:Figure: 1.45 V, missed

cb floated while the bootstrap capacitor charged the gate and was dragged to -0.25 V, which put 1.45 V across one device.

Change after it: cb is held on ground until the gate is up, with a delay set by a 100 fF capacitor.
