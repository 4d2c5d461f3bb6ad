Boosted-pair stress, attempt 1
==============================

:Row: sampler_boost_stress (at most 1.32 V at every corner)
:Bench: ``signoff sim signoff/hibsar.toml sampler_settle --corner fast``, schematic sampler with the extracted array; the same figures in the clean-clone CI run of commit 08d8288
:Figure: 1.347 V at the fast corner, missed (best); 1.242 V at tt and 1.194 V at slow, met

The design of the fifth sampler-stress attempt: an estimated wire load on every sampler node and 3 fF on release. The worst pair is track_on to cb at ``xstart``. Nine boosted pairs pass 1.32 V by kicks of 6 to 27 mV, each on a pair that rests at the full supply in the off time (the cascode's gate on vdd against the gate line on ground, lock, refill and the capacitor's top plate against the gate line, the gates of the off and ground devices against cb). Held for 1 ns or longer, the worst pair still reads 1.324 V, because cb follows an input at ground a few millivolts below it while ``xstart`` and ``xcascode`` hold their gates at vdd. The plate error at slow is 43.9 uV.
