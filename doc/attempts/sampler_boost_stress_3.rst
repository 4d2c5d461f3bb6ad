Boosted-pair stress, attempt 3
==============================

:Row: sampler_boost_stress (at most 1.32 V at every corner)
:Bench: ``signoff sim signoff/hibsar.toml sampler_settle --samples 0`` at fast, tt and slow, schematic sampler with the extracted array
:Figure: 1.378 V at the fast corner, missed; 1.271 V at tt and 1.233 V at slow

The start pulse of attempt 2 was kept, and the clamp got a gate node of its own, pulled up on track_on, pulled down by the start pulse and held on cb in track by a follower in the well, so that it turned off ahead of the pass device. The 1.32 V step on the clamp's gate kicked the gate line 57 mV below ground, lock fell slowly against ``xblock``, the boosted level fell again, and the clamp's gate was kicked 43 mV above vdd while cb stood on ground. stress_v at fast read 1.3778 V and the plate error at slow 67.1 uV. The circuit was returned to attempt 1.

In the off time the gate line rests on cb at ground while the capacitor's top plate, refill, lock and the cascode's gate rest at vdd, and the gates of ``xground``, ``xoff`` and ``xcascode`` rest at vdd over cb. At the fast corner the limit equals the supply, so such a pair crosses it at the first kick, and a hold of finite resistance only makes the kick smaller.
