Sampler stress, attempt 5
=========================

:Row: sampler_stress (at most 1.32 V at every corner)
:Bench: ``signoff sim signoff/hibsar.toml sampler_settle --corner fast``, schematic sampler with the extracted array; the same figures in the clean-clone CI run of commit 08d8288
:Figure: 1.356 V at the fast corner, missed (best); 1.248 V at tt and 1.200 V at slow, met

Every sampler node carries an estimated wire load, and release carries 3 fF, which keeps the cascode's kick below vdd. The worst pair is ``xprenb``'s drain to gate, with pd_bar kicked 33 mV above vdd, and 83 pairs pass 1.32 V by kicks of a few to 36 mV. Each kick is the Miller current of a 100 ps edge through the on-resistance of the device that holds the node, and lasts as long as the edge. At the fast corner the limit equals the supply, so any node that rests on a rail and is kicked past it fails the row. The plate error is 6.7 uV at tt, 43.9 uV at slow and 42.0 uV at fast.
