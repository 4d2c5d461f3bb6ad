Sampler stress, attempt 3
=========================

:Row: sampler_stress (at most 1.32 V at every corner)
:Bench: ``sampler_settle`` at the fast corner, schematic sampler and schematic array, node pairs listed by hand
:Figure: 1.361 V, missed

The input step through 1 kOhm kicked held nodes 50 to 90 mV past the rails. A 260 fF reservoir on vin, stiffer holders and a half-size dummy beside the release device cut the kicks to 30 to 45 mV for under 0.1 ns, on logic-level nodes only. The hand-picked pair list left out every bulk terminal and some gate pairs.
