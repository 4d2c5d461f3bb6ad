Boosted-pair stress, attempt 2
==============================

:Row: sampler_boost_stress (at most 1.32 V at every corner)
:Bench: ``signoff sim signoff/hibsar.toml sampler_settle --samples 0`` at fast, tt and slow, schematic sampler with the extracted array
:Figure: 1.345 V at the fast corner, missed; 1.226 V at tt and 1.175 V at slow

``xstart`` left the well and pulled lock to vss from a start pulse (the NOR of track_bar and delay_bar), which ends before cb is released, so no gate at vdd faced cb for the rest of the track. A 1 um clamp from the gate line to cb, gated by lock, held the gate line in the off time. The track_on pairs left the group, and the pairs against the gate line at the input's fall dropped to 1.328 and 1.330 V. The clamp formed a latch with ``xblock``, so lock fell slowly and the capacitor discharged into cb, and the boosted level fell by 46 mV. stress_v at fast rose to 1.3564 V and the plate error at slow to 51.2 uV. The circuit was returned to attempt 1.
