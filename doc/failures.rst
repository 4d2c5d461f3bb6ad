Design failures
===============

Each entry is a failure met while building hibsar, with its cause and the fix. Attempts at a limit that is still missed are recorded under the row they concern, with the figure each gave.

Whole-circuit runs
------------------

Whole-circuit run far too slow
   A 1.6 us run of the array with its switches took 10 minutes, and the first whole-circuit conversion did not finish in 40 minutes. The transient was written as ``tran 50p``, and ngspice takes the smaller of the print step and a fiftieth of the span as its largest step, so no step could exceed 50 ps. The benches now give a print step of 1 ns and leave the step to the truncation-error control. The same 300 ns run fell from 68 s to 18 s with identical results.

Comparator set the time step of the array
   The comparator's trip-point ramp ran in the same deck as the weight measurement. Its 128 regenerations forced small steps on every node of both arrays, and the run took twice as long as the array alone. The trip point now runs in a deck of its own (18 s).

Conversion frames at reltol 1e-4
   A frame of the whole circuit cost about 100 s at reltol 1e-4, so the 6 us conversion bench needed over half an hour at one corner. The whole-circuit decks set reltol 1e-3, which halves the run time. A three-frame run gave the same raw codes at 1e-4, 1e-3 and 2e-3.

Model against the whole circuit
-------------------------------

Model gain taken at a large swing
   At the fast corner ``convert`` read 525 against the model's 524 at a level beside a segment boundary, and raw codes differed from the model's by one to three codes. ``convert`` now also compares the circuit's residue on the top plates, read after the last capacitor has settled and before the eleventh decision, with the model's residue for the same code. On the schematic at the fast corner the difference grew in proportion to the input, from -831 uV at -0.75 V to +833 uV at +0.75 V, a gain error of 0.11 %. The model had taken its sampling gain from two samples at +/-0.35 V, where the top plates stand 0.34 V from vcm, and each group's weight from one step up to vref. Both carry the voltage dependence of the junction capacitance on the top plate, while a conversion ends with the top plates back near vcm, where only the weights at vcm count. The model's block run now steps every group both up and down and takes the mean, and the gain is the sum of the sampled groups' weights. Recomputed on the same circuit run, the residue difference fell to at most 84 uV (0.1 code at calibration resolution), with no trend across the input range. The ratio of the arrays moved from 14.92 to 14.98 at the fast corner.

Boundary levels on a code threshold
   With the model corrected, a clean-clone run read a code error of 1 LSB at every corner, each time at one of the two levels across the segment boundary, while the residues of those frames matched the model within 9 uV at tt and slow. The two levels sat half an LSB on either side of the boundary. Because the boundary skips its missing codes, the next raw threshold lies one raw code beyond it, which is where the upper level sat, and a threshold of the output code fell there too. The levels are now the centres of the nearest output codes that lie wholly on either side of the boundary, and a unit test moves each by 0.3 LSB both ways without a change of code. ``convert`` then read 0 LSB at the fast corner (schematic, ``signoff sim signoff/hibsar.toml convert --corner fast``).

Staircase count at the fast corner after the comparator change (row agreement, met)
   In the clean-clone CI run of commit b88910e, with the quieter comparator, the ``staircase`` bench at the fast corner counted 2 missing codes where the model counts 1, so ``agreement`` read 1 against its limit of 1 (0 in the run of commit 81fe795, with the former comparator). The array's gap is 2.43 codes there, so whether a repeat counts 1 or 2 depends on where the staircase's steps fall against the two raw thresholds beside mid-scale, and a small difference between the circuit and the model in the step or in the trip point moves the count by one. In the clean-clone CI run of commit 7cd454d, with the controller's lines driven by its cells and vdd on its bond wire, the bench counts 1 against the model's 1 (step +1.3 % against the model), so ``agreement`` reads 0. Nothing was changed for it.

Model statistics
----------------

Each figure here comes from ``signoff sim signoff/hibsar.toml model --corner slow --samples 20`` on the extracted array, with every other block from its schematic, except where the entry names the CI run of commit 81fe795.

Offset beyond the comparator's ramp
   The first mismatch runs of the ``model`` bench failed in one draw of four, because the comparator's trip-point ramp covers only -2 to +2 mV and that draw's offset lay outside it. The ramp serves ``convert`` and ``staircase`` without mismatch, where its 50 uV a cycle matters. The model bench now gives the block run a ramp of -20 to +20 mV (0.5 mV a cycle), because an offset shifts every threshold alike and neither DNL nor SNDR depends on it. The 20 draws read offsets of -3.3 to +4.7 mV.

Sampled capacitance from the input charge
   The kT/C term first took the sampled capacitance from the charge that the input source delivered in two frames at different levels. That read 4.37 pF a side, because the input also charges the switches' gates through the bootstrap capacitor and the precharge gate's junctions, which hold no sample. The capacitance is now the one from the sampled bottom plates to the top plate of the extracted array, from an AC analysis: 2.75 pF at the slow corner, and 50.4 uV of kT/C noise.

Calibration count lowered by comparator noise
   Without noise the model's staircase at the slow corner counts 2 missing codes in every repeat, which gives w = 2. With the comparator's noise (235 uV rms, about a third of a code at calibration resolution) a conversion close to the mid-scale boundary can take the wrong segment at its first decision and still land on one of the codes that the gap leaves out, because the LSB array spans more than one MSB unit. The first crossing then counts fewer missing codes. On ideal arrays with the same gap (2.18 codes from the weights) and step (213.5 uV), 400 noisy repeats average 1.45 where each noise-free repeat counts 2. Averaging eight repeats does not remove that bias. In the CI run of commit 81fe795 the word is 1 in 10 of the 20 draws (DNL 0.571 to 0.692 LSB) and 2 in the other 10 (0.181 to 0.450 LSB), and the row holds with 0.692 LSB. Nothing was changed then.

   With the reset noise counted (248 uV without mismatch, 245.9 to 249.8 uV over the draws) ``signoff sim signoff/hibsar.toml model --corner slow --samples 20 -j 2`` gave the same words and DNL as that CI run: w = 1 in draws 3, 4, 6, 8, 11, 13 and 17 to 20, and w = 2 in the other 10. With the quieter comparator of the entry Comparator noise above the stretch SNDR (163.6 uV without mismatch, 162.4 to 165.3 uV over the draws), the same command moved draws 13 and 18 to w = 2, and their DNL fell from 0.626 to 0.274 LSB and from 0.602 to 0.231 LSB. Every other draw kept its word and its DNL, because the ramp that gives the DNL carries no noise, so a draw's DNL follows from its word. Eight draws keep w = 1 (0.571 to 0.692 LSB) and twelve have w = 2 (0.181 to 0.450 LSB), and the row still reads 0.692 LSB (draw 6).

Planted sampler fault ended the model bench
   In the clean-clone CI run of commit 2ab7277 the fault ``bootstrap_cap_length`` (the sampler's bootstrap capacitor drawn 3 um long) was not counted as caught: with it the model's calibration failed at the slow corner, the bench ended with an error after printing ``cal_fail = 1``, and a row that gives no value does not count as a caught fault. Before the quieter comparator the same fault calibrated and read 24.3 dB. A failed calibration leaves the controller with its previous word, which is 0 after reset, so the model bench now does the same: it prints ``cal_fail = 1`` and goes on with w = 0, so the draw's missing codes fail ``dnl`` and its SNDR is the uncorrected one. With the fault the converter then never reached the lowest output codes over the ramp, which the DNL measurement refused as a ramp that does not cover the range, so the bench again ended with an error. End codes that a ramp wider than full scale never reaches are missing codes, and the bench now reports them as such (``dnl_lsb`` of 1). With both changes the fault reads ``cal_fail = 1``, 30 missing output codes and an SNDR of 20.77 dB at the slow corner (``signoff sim signoff/hibsar.toml model --corner slow --samples 0`` on a patched copy), so ``sndr`` fails and the fault is caught.

Time step at a clock edge
   With the quieter comparator, draw 14 of the model run at the slow corner stopped in the comparator's trip-point ramp, 1.7 ns after a clock edge at 794 ns and after the trip point had already been found, on a time step too small at the clock node. The same deck ran through with a largest step of 0.5 ns, which moved the trip point by 16 ps of ramp time (0.6 uV), and its run time grew from 12 s to 15 s. The ramp's transient now gives that largest step.

Controller and d_cosim
----------------------

Wide d_cosim ports hang ngspice
   A single 40-bit output vector (and a 33-bit one) hung ngspice, because the Icarus shim of d_cosim passes each port as one 32-bit word. The wrapper has five output ports of at most 28 bits.

Variable index into a struct field
   Icarus cannot assign to a field of a packed struct with a variable index. The plate controls are built from a one-hot group mask.

Testbench race
   The controller testbench changed the DAC gap in the same time step as a reference check. It now waits one cycle.

Calibration counts slipped through
   A missing rounding term and a load accepted while busy went unnoticed at first. The testbench now runs a calibration with mixed counts and checks the word straight after a load.

Zero-width codes in the testbench
   A gap of exactly 4 codes leaves zero-width codes, and a staircase step of 0.9 code skips the 0.81-code-wide codes at a gap of 2.5. The testbench uses a gap of 4.2 and a step of 0.7 code.

Loads during power-down lost
   cal_load pulses during power-down were dropped. The load is handled outside the power-down branch.

Controller flow
---------------

Each figure here comes from one run of the stock flow with ``flow/config.mk``, read at both Liberty corners on the parasitics extracted from the routed layout, unless the entry says otherwise.

Switch drives late for the comparator clock (row setup_slack, met)
   The first run missed the setup row by 0.488 ns at the slow corner, with 69 failing endpoints. Every one was a switch drive launched at the falling edge, which must arrive 5 ns before ``cmp_clk`` rises and so has 0.625 ns plus the latency of ``cmp_clk`` after the falling edge. The fast corner gave 0.17 ns and the hold slack 0.10 ns. Before placement, with ideal clocks, the flow's first repair already left these paths 0.198 ns short, because a flip-flop's clock to output, the XOR of the dual-edge register and the port buffer take 0.75 to 0.9 ns at the slow corner. The tree added the rest: the AND gate that makes ``cmp_clk`` hung two buffers below the root, apart from the register tree, and ``cmp_clk`` reached its port 0.65 ns after the edge, against 0.76 ns at the launching registers. The attempts were:

   1. The tree built with ``-balance_levels``: the option is obsolete in this OpenROAD (CTS-0132), the tree did not change, and the slack after the tree's repair stayed at -0.325 ns (tree only, not routed).
   2. The gate moved onto the nearest leaf of the register tree after the tree was built, and timing repaired after the move (``flow/post_cts.tcl``): 0.114 ns at slow and 0.425 ns at fast. The hold slack is 0.060 ns at fast, against a repair margin of 0.05 ns.

   With the clocks gated (Controller power, below), the tree builder treats the comparator's AND gate like the clock gates and delays it to the latency of the gated registers. The move then made ``cmp_clk`` early again and gave -0.287 ns at slow, so ``flow/post_cts.tcl`` was removed and the gate stays where the tree builder puts it.

Controller power (row controller_power, at most 200 uW at tt, out of reach)
   The routed controller drew 2256.4 uW converting at 5 MS/s at tt (clock network 944.3, flip-flops 1066.3, logic 245.8 uW) and 1932.3 uW in power-down with the clock running, from ``python3 -m hibsar.power`` on the routed layout of commit c5c9996 outside CI. Every figure below comes from the same measurement on a flow run of the attempt's RTL and settings outside CI. The records are in ``doc/attempts``.

   1. The gating of the plan, with the tree builder's own buffers (sg13g2_buf_8 and sg13g2_buf_16): 1041.8 uW, 463.7 uW in power-down with the clock running. 24 delay buffers at the full clock rate drew 177 uW.
   2. Each decision written into its own bit of ``code``, ``sleep`` and ``dvalid`` gated, and a tree of sg13g2_buf_2 and sg13g2_buf_4: 669.3 uW, 257.8 uW in power-down.
   3. A tree of sg13g2_buf_2 alone: 621.6 uW (clock network with the clock gates 224.5, flip-flops 232.5, logic 164.6 uW), 228.7 uW in power-down. This is the design.

   Three trees were tried on the way and broke timing, each by making the comparator clock early against the drive registers. The comparator gate moved onto a leaf of the register tree, as before gating, gave -0.287 ns of setup slack at slow, gated branches of at most eight loads driven without buffers -0.181 and -0.042 ns, and a tree without insertion delay (no delay buffers, 578.3 uW) -0.194 ns at ``tsg_pulse``. The decision from ``cmp_p`` to the falling-edge registers and the drive from them to the ports share one half period, so ``cmp_clk`` must leave with the gated registers' latency, and the delay buffers give it that latency.

   The floor of this clocked controller is its power in power-down with the clock running, where only the free clock toggles: 228.7 uW, above the row's 200 uW before any conversion. Of it, the 31 delay buffers draw 71.1 uW, the rest of the tree 64.7 uW, the 14 flip-flops on the free clock and the comparator's enable 70.8 uW and the 17 clock gates 20.1 uW. Conversion adds the gated registers and their branches and 164.6 uW of logic, most of it in the fan-out of ``cmp_p`` to the drive lines' next-state logic. The row stays on the pending list as out of reach. The next step, a SAR loop timed by the comparator's ready signal, removes the 80 MHz clock from the decision loop and with it most of this floor.

Whole routed netlist from reset (power check)
   The power check simulates the routed controller (1,973 cells, each net with its wire capacitance) from reset at tt. With the default solver of this ngspice (Sparse 1.3), its operating point was still in gmin stepping after 14 minutes, so the transient starts with every node at 0 V and the supply rising within 1 ns, before the bench's reset at 2 ns. From that start the trapezoidal rule with steps of up to 1 ns stopped at 0.61 ns with a time step too small. With steps of up to 100 ps it ran, and so did gear integration with steps of up to 1 ns, both at about 4 ns of circuit time a minute on a shared machine (605 and 475 time points over the first 40 ns). Over two clock cycles in reset (10 to 35 ns), ngspice's ``meas avg`` of the supply current read 4.3 % more charge under gear than under the trapezoidal rule, while the charge that gear integrated on a capacitor fed with the supply current agreed with the trapezoidal figure within 0.02 %. The error lies in averaging gear's currents between its time points, so the check runs gear with steps of up to 1 ns and takes the charge that the simulator integrates.

Density rules on the macro
   The platform's KLayout deck gave 13 markers on the first layout, all global density rules (Activ, Metal1 to Metal5, TopMetal1 and TopMetal2, and the fill coverage of Metal1 to Metal5). The flow's own metal fill (``USE_FILL = 1``) left 9 of them. These rules apply to the whole chip after its fill, so the flow checks the macro with ``densityRules=false``, which gives no marker.

Sampler and switches
--------------------

Wide fingers starve the switches
   The first 32-unit up step was slew-limited (a residue of 21 codes). In the kit's model a single finger wider than about 10 um loses most of its saturation current (25.6 um gave a fifth of the current per um). Every switch finger is now 3.2 um or less, set with ``ng``.

Long reset switch leaks more
   A 2 um reset switch leaked about six times more than a 0.13 um one at the fast corner and 85 C, because the nMOS threshold of this kit falls with length. The top-plate and bridge-node reset switches use the shortest channel.

Reset switch left out of the track budget
   The top-plate reset switch is in series with the 1 kOhm source while tracking. Sized for the top plate alone (about 2 kOhm) it gave a 10 ns time constant and millivolts of error. It is now 12 um (about 400 Ohm at the slow corner) and still loses only 0.49 fC in 25 ns at the fast corner.

Comparator in reset loads the top plate
   With the real comparator on the top plate, its input drew a decaying current of up to 13 nA at the fast corner after a reset edge, which moved the plate by 50 uV in 15 ns. The settling benches load the top plate with a 10 fF gate instead and say so.

Bootstrapped gate against the bulk
   A bootstrapped gate sits about 2 V above a bulk on ground. The sampling switches and the two other boosted nMOS devices are in an isolated p-well tied to the bootstrap capacitor's bottom plate (cb).

Hold and sampler race at the end of tracking
   The hold switch closed while the sampling gate was still boosted and pulled vin down by 0.25 V. The hold turn-on in ``dac_switch`` is now later (its single-stage pull-up has L = 0.5 um), and the sampling plates still reach vcm before cycle 4.

Low input leaks through the recharge device
   Near vin = 0 the boosted node sits below vdd, and the recharge pMOS leaked 230 nA into vin at the fast corner (230 uV of error). A pMOS that is off while tracking now sits in series with it.

Single-stage hold and down drivers
   The controller now drives hold and down active low (``hold_bar``, ``down_bar``), so each takes one inverter in ``dac_switch`` instead of two, 9 devices a switch instead of 13 and 402 MOS devices in the macro instead of 490. Removing the input inverter also removed the delay that made the hold turn-on late, and with the old widths the hold gate reached the switch threshold up to 40 ps early at tt. The hold pull-up now has L = 0.5 um and a width that grows as size^0.35, because wire and drain make most of the small gates' load, and the down pull-up has L = 0.3 um. Both switches close within about 10 % of their earlier times at the threshold, and the off edges come 20 to 90 ps earlier, so break-before-make holds with more margin. On the schematic ``dac_settle`` reads 0.0205 code at slow (0.0203 before), the plate error of ``sampler_settle`` is unchanged at every corner, and the ``tsg`` step at tt is unchanged to 0.01 uV. A four-frame whole-circuit deck at tt gave the same raw codes 15 % faster, with the same number of time points.

Sampler device stress (row sampler_stress, at most 1.32 V, still missed)
   Each attempt was run on the ``sampler_settle`` bench at the fast corner (1.32 V supply). Attempts 1 to 4 were run with the schematic array, attempt 5 with the extracted array.

   1. cb floated while the capacitor charged the gate and dipped to -0.25 V, which put 1.45 V across one device. cb is now held on ground until the gate is up, with a delay set by a 100 fF capacitor.
   2. The cascode then saw 1.45 V, and later cb fell faster than the gate (1.51 V). The gate is now pulled down to cb rather than to ground, cb falls slowly, and the pMOS that keeps the pass device off acts after the delay.
   3. The input step through 1 kOhm kicked held nodes 50 to 90 mV past the rails. A 260 fF reservoir on vin, stiffer holders and a half-size dummy beside the release device cut this to 30 to 45 mV for under 0.1 ns, on logic-level nodes only. The bench then gave 1.361 V at the fast corner, but its hand-picked list of node pairs left out every bulk terminal and some gate pairs.
   4. The bench now writes every terminal pair of every sampler device from the netlist (``hibsar/stress.py``), bulk included. On the design of attempt 3 it read 1.813 V at the fast corner, from the cascode's drain (the boosted gate) to its bulk on ground, and 1.757 V at tt. ``xstart`` and ``xcascode`` were moved into the isolated well on cb, so that their drains stand at most the capacitor voltage above their bulk. With the schematic array this gave 1.283 V at tt and 1.271 V at slow (met), and 1.373 V at the fast corner (missed), from ``xoff``'s drain to bulk, because the cascode now kicks release 53 mV above vdd, followed by track_on to vss at 1.366 V. The plate error was unchanged (37.9 uV at fast, 22.6 uV at slow). With the extracted array the same design read 1.364 V at the fast corner, from ``xtrackonn``'s drain to its source and bulk (clean-clone run of commit 886b975).
   5. Every node of the sampler now carries an estimated wire load: 0.5 fF on shared diffusions, 1 to 3 fF on short local nets, 4 fF on track_bar, pre_bar and pre_on, and 5 fF on the gate line, which spans the switch row. release carries 3 fF, which keeps the cascode's kick below vdd (release reached 1.363 V without it). 5 fF on release did the same, but with it the plate error at slow was 47.8 uV, against 43.9 uV with 3 fF and 31.0 uV before the loads, because the cascode charges release from the boosted gate. The other kicks hardly moved. Each is the Miller current of a 100 ps edge through the on-resistance of the device that holds the node, and it lasts as long as the edge, so a few femtofarads cannot absorb it. The bench now echoes every pair above 1.32 V. At the fast corner it reads 1.356 V, from ``xprenb``'s drain to gate (pd_bar 33 mV above vdd), with 83 pairs above 1.32 V. Among them every plate stands 28 to 30 mV below ground against the precharge pMOS bulk, and even the bench's own track, pre and grounded pd lines, each driven from an ideal source through 50 Ohm, pass the rail by up to 0.06 mV. tt reads 1.248 V and slow 1.200 V. The plate error is 6.7 uV at tt, 43.9 uV at slow and 42.0 uV at fast, against 3.8, 31.0 and 41.1 uV before the loads.

   The best figure is that of attempt 5: 1.356 V at the fast corner with the extracted array (``signoff sim signoff/hibsar.toml sampler_settle --corner fast``). At the fast corner the limit equals the supply, so any node that rests on a rail and is kicked past it fails the row, and the row keeps its limit as out of reach with these five attempts. The row's ``out_of_reach`` entry first gave the five attempts as text, while the sign-off takes the files of their records, so in the CI run of commit 08d8288 the sign-off read the row as an error. Each attempt now has its record in ``doc/attempts`` (``sampler_stress_1.rst`` to ``sampler_stress_5.rst``), and the entry names those files.

Boosted-pair stress (row sampler_boost_stress, at most 1.32 V, missed at the fast corner)
   The MOS terminal pairs with one end on the boosted gate, the capacitor's top plate (boost) or the isolated well (cb) are judged apart, written from the netlist like the other groups. With the design of attempt 5 above and the extracted array they read 1.242 V at tt and 1.194 V at slow, and 1.347 V at the fast corner, from track_on to cb at ``xstart``. Nine of these pairs pass 1.32 V at the fast corner, all by kicks of 6 to 27 mV. In the off time several of them rest at exactly the supply (the cascode's gate on vdd against the gate line on ground, the pass device's lock against the gate, the off and ground devices' gates against cb), and track_on reaches vdd while cb is still held on ground, so the same kicks as above cross the limit there. The gate line dips 27 mV below ground when the input falls by 0.8 V, through the overlap capacitance of the switches, which are off.

   Kicks are not the whole of it. The deck of that run was simulated once more with the voltages of the boosted nodes and their partners written out (10 ps steps), and the largest voltage that each pair holds for 1 ns or longer was taken from them. The worst is 1.324 V, from track_on to cb at 135 ns, late in the second track with the input at ground: the top-plate switch opens 6.25 ns before the end of track, its charge kicks the plates and vin about 4 mV below ground through the array, and the source takes several nanoseconds to pull them back, while ``xstart`` and ``xcascode`` hold their gates at vdd over the well. The gate line to vdd reads 1.323 V held after the input falls. At the fast corner the limit equals the supply, so an input at ground leaves no margin on these pairs, and the row stays missed with this figure.

   That design is attempt 1, and a rerun of it gave the same figures at the fast corner (1.3471 V, stress_v 1.3558 V, 42.0 uV). Attempts 2 and 3 were run with the schematic sampler and the extracted array, one corner at a time (``signoff sim signoff/hibsar.toml sampler_settle --corner fast --samples 0``, likewise at tt and slow, and ``signoff sim signoff/hibsar.toml top_leak --corner fast --samples 0``). The pair list of the bench was written anew for each with ``python3 -m hibsar.stress``.

   2. ``xstart`` was taken off track_on and out of the well. It now pulls lock to vss from a start pulse, the NOR of track_bar and delay_bar, which lasts from the start of track until delay_bar rises and so ends before ``xground`` releases cb. With cb on ground while it pulls, the pass device turns on as before, and no gate at vdd faces cb for the rest of the track. A 1 um clamp in the well (``xclamp``, gate line to cb, gate on lock) was added to hold the gate line on cb beside the cascode path. It is on in the off time, when lock stands at vdd, and off in track, when lock follows cb. It was expected to cut the dip of the gate line when the input falls and so the four pairs against the capacitor's top plate, refill, lock and the cascode's gate. The track_on pairs left the group, and the input fall now gave 1.328 V from the top plate to the gate (1.344 V before) and 1.330 V from lock to the gate (1.346 V). The clamp forms a latch with ``xblock``, however. It holds the gate line on cb, so ``xblock`` stays on and lock falls slowly, and while both the clamp and ``xpass`` conduct the capacitor discharges into cb. The boosted level fell by 46 mV (the gate stands 0.9461 V above a plate at ground late in the second track at the fast corner, against 0.9925 V), and cb and the gate line dipped 24 and 25 mV below ground at the start of track. The row was missed.

      ========  ===============  ===========  ==================
      corner    boost_stress_v   stress_v     sampler_error
      ========  ===============  ===========  ==================
      fast      1.3451 V         1.3564 V     43.1 uV
      tt        1.2264 V         1.2453 V     7.1 uV
      slow      1.1754 V         1.2163 V     51.2 uV
      ========  ===============  ===========  ==================

      The worst boosted pair at the fast corner is the cascode's drain to gate (the gate line at the start of track). stress_v at the fast corner, from ``xprenb``'s drain to gate, is above the 1.3558 V of attempt 1 and the 1.356 V that a change may reach. top_leak reads 0.526 fC at the fast corner, with float_charge_fc 0.353 fC.

   3. The start pulse of attempt 2 was kept, and the clamp got a gate node of its own so that it is off before ``xpass`` turns on. clamp_gate is pulled to vdd by a 1 um pMOS on track_on in the off time, to vss by a 0.6 um nMOS on the start pulse, which is faster than ``xstart``, and held on cb in track by a 0.3 um follower in the well gated by the gate line. The NOR's pMOS devices were made 0.6 um to load track_bar and delay_bar less. The well row gains one device, so the isolbox is 15.22 um long. The clamp was now expected to turn off about 50 ps ahead of the pass device with no latch and no loss of charge. It did turn off first, but the 1.32 V step on its gate kicked the gate line 57 mV below ground through its overlap capacitance. lock then fell more slowly than in attempt 1 against ``xblock``, whose gate was below ground, and the capacitor discharged through ``xblock`` and ``xstart`` (gate 0.9530 V above a plate at ground). track_on and the start pulse also kicked clamp_gate 43 mV above vdd while cb stood on ground. The row was missed, with a worse figure than attempt 1.

      ========  ===============  ===========  ==================
      corner    boost_stress_v   stress_v     sampler_error
      ========  ===============  ===========  ==================
      fast      1.3775 V         1.3778 V     47.1 uV
      tt        1.2708 V         1.2722 V     7.4 uV
      slow      1.2328 V         1.2344 V     67.1 uV
      ========  ===============  ===========  ==================

      The worst boosted pair at the fast corner is the cascode's drain to gate, and the worst pair of stress_v is the cascode's gate to source. top_leak reads 0.526 fC at the fast corner, with float_charge_fc 0.353 fC.

   Neither attempt holds stress_v at the fast corner to 1.356 V, and both lower the boosted level, so ``circuits/sampler.sp`` and the bench hold the design of attempt 1. Both attempts show the same limit. In the off time the gate line rests on cb at ground while the capacitor's top plate, refill, lock and the cascode's gate rest at vdd, and the gates of ``xground``, ``xoff`` and ``xcascode`` rest at vdd over cb. A hold of finite resistance only makes the input's kick on the gate line and the bootstrap's drag on cb smaller, and every new device on these nodes brings an edge of its own. At the fast corner a pair that rests at exactly 1.32 V therefore crosses the limit at the first kick, unless its partners rest below vdd, and for the top plate that means a capacitor charged below vdd and a weaker switch. The row keeps its limit and stands as out of reach with the records of these three attempts in ``doc/attempts`` (``sampler_boost_stress_1.rst`` to ``sampler_boost_stress_3.rst``). Its best figure is that of attempt 1, 1.347 V at the fast corner.

Stress list left out the bulk
   The first stress bench listed node pairs by hand and missed the bulk terminals, so it reported 1.36 V where the cascode's drain stood 1.81 V above its bulk. The pairs are now written from the netlist by ``python3 -m hibsar.stress``, and a unit test fails when the bench is out of date. The largest junction reverse bias is printed apart (``junction_v``, 1.814 V at the fast corner, the n-well of the pMOS devices on the boosted node to the substrate), because a junction stands far more than the 1.32 V limit on gate oxide.

Reference wire rang at 9 GHz
   With 1 nH and 0.5 Ohm between the decoupling and each reference pin, the wire rang with the pins' few hundred femtofarads at about 9 GHz, with a quality factor near 100, after every switching event. A frame of the whole circuit then took 2.6 times as many solver iterations as with a stiff reference (schematic, tt, a four-frame deck), and a staircase run at the slow corner took 50 minutes. Decoupling without damping only moved the ringing lower. The macro now has a decoupling block with 20 pF on each pin behind 10 Ohm of rsil, a damping factor of about 0.7, and ``dac_settle``, ``tsg`` and ``sampler_settle`` carry it too. ``dac_settle`` reads 0.0203 code at the slow corner with it.

Power-down state set by the operating point
   When the clock pin of the whole-circuit deck was driven from a digital oscillator in place of a source with its pad, ngspice's failed operating point fell back to a transient one that left the slow corner in another state (top plates at 0.30 V, the comparator tail at 0.53 V), and the power-down current read 5.83 uA for the whole 2 us in place of 0.75 nA. The change was withdrawn. The current was later traced to the comparator's output latch, which that fallback left balanced, and every deck that holds the latch now starts it set (Power-down current, Comparator's output latch left balanced).

Sampler stress with the controller's drive
   With every line driven as the routed controller drives it (Controller reference, Drive of the analog lines), ``sampler_settle`` at the fast corner read 1.363 V for ``sampler_stress`` and 1.352 V for ``sampler_boost_stress``, against 1.356 and 1.347 V with 100 ps edges through 50 Ohm. Putting one line at a time back on its former drive traced both. ``top_rst`` now rises and falls through 3.2 kOhm (sg13g2_buf_1 and 238 Ohm of route) into 19.8 fF of route, and with its former drive the row reads 1.357 V (1.360 V with the switch lines on theirs). The sampling plates dip 42 mV below ground in place of 30 mV against the precharge pMOS bulk. ``track`` alone makes the boosted pairs' 5 mV (1.347 V with its former drive). ``pre`` and the static levels move neither row by more than 1 mV. Both rows were out of reach at that corner before and keep their limits. The drive is the routed controller's, and in the macro ``top_rst`` carries four reset switches where the bench has two, so a fix belongs in the sampler or the reset switches.

Sampler stress with vdd on its bond wire
   With vdd fed in ``sampler_settle`` as in the whole-circuit benches, from 100 nF behind 2 Ohm through 1 nH and 0.5 Ohm to the pin, the fast corner read 1.368 V for ``sampler_stress`` and 1.358 V for ``sampler_boost_stress``, against 1.356 and 1.352 V from the same deck with vdd held at the pin. The pin carries only the sampler, the bottom-plate and reset switches and the comparator's input device, and on its wire it reaches 1.357 V against ground, so any device that holds the full supply already passes the 1.32 V limit. The worst pair moved to ``xpreonp``'s drain to source (pre_on against vdd), and 84 pairs pass 1.32 V where 82 did. The worst boosted pair is the cascode's drain to gate. At tt and slow neither row moves by more than 2.2 mV, and both hold. The supply and its wire are those of the whole-circuit benches and were kept. Both rows were out of reach at the fast corner before and keep their limits.

Power-down current
------------------

Controller's gate netlist too slow to simulate whole
   The controller stays powered in power-down to keep the calibration word, so its leakage belongs in ``pd_current``. Its gate netlist (1,221 cells, 218 flops, 13,548 transistors on the kit's cell netlists) was first simulated whole at the fast corner with KLU. Its operating point took 152 s, and a transient with initial conditions had not finished 3 ns after 15 minutes, because with the cells powered KLU needed about 14 Newton iterations a time point at sub-picosecond steps, against about 2 for the default solver. With the default solver a 9-cycle transient of the whole netlist finished in 501 s on a loaded machine, still too long to repeat at every corner inside ``convert``. Leakage adds up cell by cell, and in power-down every node of the controller stands at a rail. The convert bench therefore takes the power-down state of every node from the gate netlist itself (reset, a word loaded with cal_load, then eight clock cycles with pd high and the clock stopped low, evaluated with the cells' Liberty functions), groups the cells by type, input levels and stored state, and simulates one cell of each group on the kit's cell netlist at its own corner in a short transient, which first loads each flop's state through its clock. Every cell output is checked against its expected level, and the currents are summed with the groups' counts. The 110 groups take about 7 s. At the fast corner the controller draws 9.37 uA and the analog blocks 0.148 uA, so the stretch row reads 9.52 uA against 1 uA (``signoff sim signoff/hibsar.toml convert --corner fast``, extracted array, cells from their schematics). The whole-netlist transient above, run once outside CI with the same gate netlist, read 9.349 uA with the clock stopped, 0.2 % below the cell-by-cell figure, and 801 uA with the clock running at 80 MHz in power-down, without the clock tree and wiring that the layout adds.

Supply node read as a parameter on long instance lines
   In the first whole-netlist deck every cell read unpowered (43 nA in all, every output near 0 V). On an instance line with about 100 nodes or more, ngspice took the node name ``vdd`` for the parameter of the same name. The deck's supply node was renamed. The cell-by-cell deck keeps its instance lines short and names each supply node apart.

Comparator's output latch left balanced
   In power-down ``cmp_clk`` is low, so the comparator's NAND output latch only holds. ngspice's operating point fails on the whole circuit, and its transient fallback can leave that latch balanced (cmp_p = cmp_n = 0.56 V at the slow corner), which draws 5.83 uA at the slow corner and 96 uA at the fast one for as long as power-down lasts. Silicon's noise resolves it. Every deck that holds the latch now starts it set (cmp_p at 0, cmp_n at vdd, as ``.ic``): the whole-circuit decks of ``convert`` and ``staircase``, the block deck of the model's parameters and the model's sampler deck. ``convert`` fails when cmp_p and cmp_n come closer than vdd/2 anywhere in its leakage window (1.0 to 1.9 us), and prints the smallest split as ``pd_latch_split_v``. With the latch set the split stays at the full supply in both runs of the table in the next entry (1.14 V at the slow corner, 1.32 V at the fast one). A fast-corner run that started both outputs at vdd/2 in place of opposite levels did not stay balanced. The latch fell to the other state (split -1.32 V) and every figure matched the run with the latch set, so the check's failure was not reproduced on the whole circuit and rests on its unit tests.

Latch set against the staircase's operating point
   The latch was first set the other way (cmp_p at vdd). In the clean-clone CI run of commit d5b68d6 the ``staircase`` bench at the slow corner then failed at its first time point: the operating point and every fallback of ngspice failed, the last on the isolated well's junctions in the sampler. The other five whole-circuit decks ran through. The first 60 ns of each of the six whole-circuit decks and of four block decks of that run were simulated again with either setting: cmp_p at vdd failed the staircase at the slow corner alone, and cmp_p at 0 started every deck, with the latch staying where it was set. The decks now set cmp_p at 0.

Power-down current read from vdd alone
   ``pd_current`` took the current of the vdd pin only. In power-down vcm also feeds the leakage of the off down switches (case U8 of the design review's Review of the landed macro), and at the slow corner the vcm pin carries more than vdd. The bench now averages the current of each supply pin over the leakage window and adds their sizes, because a pin that takes current back still carries it. Each part is printed (``pd_vdd_ua``, ``pd_vref_ua``, ``pd_vcm_ua``), their sum as ``pd_analog_ua``, and ``pd_current_ua`` adds the controller. From ``signoff sim signoff/hibsar.toml convert --corner slow`` and ``--corner fast`` (extracted array, every other block from its schematic, no mismatch):

   .. list-table::
      :header-rows: 1

      * - Corner
        - vdd (nA)
        - vref (nA)
        - vcm (nA)
        - Analog (nA)
        - Controller (uA)
        - pd_current (uA)
        - Latch split (V)
      * - slow
        - 0.684
        - 0.004
        - 1.798
        - 2.486
        - 0.0874
        - 0.0899
        - 1.14
      * - fast
        - 148.1
        - 0.535
        - 29.20
        - 177.8
        - 9.370
        - 9.548
        - 1.32

   The vref pin returns 0.535 nA at the fast corner, which counts as a current. The same runs read a code error of 0 LSB, a wake-up of 235.8 ns and a power of 23.71 uW (slow) and 32.96 uW (fast). The stretch row stays missed at the fast corner, set by the controller.

Capacitor array
---------------

Each figure here comes from one ``signoff sim`` run of the named bench at one corner, on the extracted array (capacitance only) with every other block from its schematic.

Gap after the first extraction (row gap_window, 2.0 to 3.0 codes)
   The first extraction, with Ca 5.43 um square and the bottom-plate buses on Metal4 under the plates, gave a gap of 2.02 codes at tt on ``bridge``, inside the window but on its lower edge. The extracted top plate carries about 60 fF more than the schematic's estimate, mostly the couplings of the top-plate sheet to the bottom-plate nets, which act as part of each group. The attempts were:

   1. Ca 5.38, 5.35 and 5.32 um: 1.44 to 1.58, 1.13 to 1.28 and 0.82 to 0.96 codes over the three corners. The gap falls as Ca shrinks, so the first guess had the wrong sign.
   2. Ca 5.47, 5.48 and 5.49 um: 2.41, 2.51 and 2.60 codes at tt, each 0.1 code apart.
   3. After the buses moved to Metal2 and the rows spread (next entry) the gap at 5.48 um rose to 2.77 codes at tt. Ca is now 5.45 um: 2.48 codes at tt, 2.53 at slow and 2.43 at fast.

Array wiring slowed the small groups' hold
   With the extracted array ``dac_settle`` read 0.126 code at the slow corner against 0.05 (0.0205 on the schematic array). The buses ran on Metal4 just under the Metal5 plates of other groups, which put 240 fF of wiring on m5 and 15 to 20 fF on each small group, about half a unit. The 32-unit step kicks every held plate through the top plate, and the one-unit hold switches of m0 and s still stood 1.6 mV off 5 ns after the edge. Moving the buses to Metal2 at 0.2 um and opening the row gap to 0.6 um gave 0.078 code. A 40-unit switch on m5 gave 0.081, so the large switch was not the limit. The hold switch and its driver are now never smaller than for three units, which gives 0.0066 code.

CI time
-------

CI run above its aim
   The CI run took 47 minutes on 8 cores against an aim of 30. The six whole-circuit runs (conversion and staircase at three corners) take 25 to 36 minutes each and set the length, and the 60 staircase-generator runs of about 2 minutes fill the remaining cores.
   With the decoupling block and the single-stage drivers a clean-clone run took 25.1 minutes. With the extracted array it took 27.5 minutes (commit 886b975), still set by the whole-circuit staircase at the slow corner (23.5 minutes).
   With the model bench, the controller's bench and flow, and the controller's power-down current, the clean-clone run of commit 81fe795 took 41.9 minutes, of which the ``spec`` check took 36 minutes and the four fault entries 5 minutes. The machine also ran other simulations on one to two cores during that run. Counted from the times of their run folders, the benches added in that commit took about 41 minutes of one core for the 21 ``model`` runs (10.0 minutes from the first to the last), 5.4 minutes on two cores for ``flow`` and 0.6 minutes for ``logic``, against about 215 minutes of one core for the benches that were there before. Packed on 8 cores, the model bench adds about 5 minutes. The whole-circuit runs still set the length (the staircase at the slow corner took 25.4 minutes), and the run is above its aim. A second clean-clone run of commit 6fa7f10, with nothing else running on the machine, took 39.0 minutes.

CI time after the quieter comparator (31 to 42 minutes before, missed)
   The clean-clone run of commit 2ab7277 took 52.6 minutes, against 31.4 to 41.9 minutes in the three clean-clone runs before this work, and the run of commit 08d8288 took 54.0 minutes. The whole-circuit runs took as long as before (16.5 to 17.0 minutes for a conversion and 19.3 to 27.5 minutes for a staircase in the run of 2ab7277). What grew is the model bench, whose every mismatch run now also measures the integration gain in a second decision and the integration nodes' capacitance in an AC run for the reset noise, and whose comparator decides more slowly: its 21 runs took about 57 minutes of one core against about 41 before. The sign-off starts the model bench only once the staircase generator's 60 runs and the offset's 20 are done, about 32 minutes into the check in that run, so the model's 13 minutes from its first run to its last and the planted faults' 5 minutes after it set the end. A shorter model run would need the mismatch runs to take the noise from the run without mismatch, which the sign-off's benches cannot share, and the run stays above its earlier length.

   Counted from the times of the run folders of commit 08d8288, one chain sets the end. The six whole-circuit runs start together and hold six cores for 19 to 30 minutes, so the staircase generator's 60 runs get two cores until the conversions end, and they end 34 minutes in. The offset's 20 runs and the model's 20 mismatch runs follow. The model's run without mismatch starts about 37.5 minutes in and takes 8.7 minutes, 6.7 of them in the sampler's sine run, and the planted faults start after it, where ``bootstrap_cap_length`` repeats that run (7.8 minutes). The sampler's sine run now covers 25 frames at exactly 2.4 MHz (12 periods) in place of 32 frames at 2.34 MHz. On the deck of the slow corner that takes 21 % fewer time points (19,994 against 25,293, accepted and rejected) and 17 % less time side by side (434 s against 520 s, one thread each). The clean-clone run of commit b88910e took 69.3 minutes, but every run in it took longer than the same run in the run of 08d8288, including those whose decks did not change: 2.9 to 3.1 minutes for a mismatch draw of the model against 1.7 to 2.0, 26.3 to 26.8 minutes for a conversion against 19.4 to 20.1 (from the times of the run folders), and 9.6 minutes for the model's run without mismatch against 8.7 despite its shorter sine. The machine ran slower in that sitting, and the cut in the model's run is smaller than that spread, so the run stays above its earlier length. A second clean-clone run, of commit c5c9996, whose circuits, benches and configuration are those of b88910e, took 57.7 minutes with nothing else running on the machine. Single runs on this machine vary in speed with its load, so the lengths of separate CI runs carry a spread: the model's blocks deck of the slow corner took 84 s in the run of commit 08d8288 and 140 s alone in a later sitting.

   The clean-clone run of commit 7cd454d (the clock-gated controller, its power measured in the ``flow`` bench, and every line and vdd driven as the macro has them) took 89.5 minutes. During most of it the machine also ran a transistor transient of the controller on one core and the session's other work.

Where a whole-circuit frame spends its time
   ngspice's ``rusage`` on a four-frame deck of the whole circuit at tt gave 90 % of the time to evaluating devices, about 4,700 accepted and 2,000 rejected time points a frame, and 112 controller output edges a frame at 26 distinct times, none of them needless. ngspice lowers trtol to 1 when XSPICE devices are present, and that setting was kept. KLU was slower than the default solver on this deck. The 1 nH reference wire then doubled the time of a frame, and the damped decoupling and the single-stage drivers described above took it back. The four-frame deck was run side by side at tt in one sitting, each on one thread (schematic):

   .. list-table::
      :header-rows: 1

      * - Deck
        - Power-down, 2 us
        - One frame
        - Solver iterations a frame
      * - before the reference wire (sources of the previous CI run)
        - 79 s
        - 31.4 s
        - 8,160
      * - with the wire, before decoupling (separate sitting, against the decoupled deck at 37.4 s)
        - 75.5 s
        - 69.3 s
        - 19,960
      * - with the wire, decoupling and single-stage drivers
        - 53 s
        - 34.2 s
        - 10,620

   On the deck as it stands with the reference wire, the time of a frame is halved. Against the sources of the previous CI run, which had no wire, a frame is 9 % slower and the power-down phase a third faster. The staircase-generator runs fell from about 2 minutes to 54 to 84 seconds, because the decoupling and the drivers help them too.

Comparator
----------

State-dependent latch load
   The offset read +17 mV with no mismatch. The NOR latch loaded the StrongARM nodes with a capacitance that depended on the held state, which gave hysteresis. Inverters now buffer the StrongARM nodes into a NAND latch.

Offset row at 12.9 mV
   Latch mismatch was seen through a preamplifier gain of only about 2.5, and 3 sigma of 20 samples read 12.9 mV against 12 mV. The input pair and latch devices were enlarged and the tail narrowed to 3 um, which gave 7.6 mV.

Noise estimate at 326 uV
   The input pair integrated too little charge before the latch took over. 32 fF MIM capacitors on the input-pair drains lengthened the integration. With them the ``.noise`` part of the estimate (the pair biased as during evaluation, weighted by the integration window) read 235 uV rms at the slow corner, in the run of the next entry.

Reset noise left out of the noise estimate
   The estimate took only the ``.noise`` density during integration. The reset devices leave kT/C noise on sp and sn when they open at the clock edge, and the pair then integrates on top of it. The ``model`` bench now takes each node's capacitance from an AC run with the clock high and the nodes on ground, takes the integration gain from two decisions on 2.5 pF plates with 0.5 mV of input either way (the split of sp and sn when lp reaches 0.1 V, per volt of input), and refers the kT/C of both nodes to the input through that gain. It adds the result to the ``.noise`` part in rms. With the 32 fF capacitors, ``signoff sim signoff/hibsar.toml model --corner slow --samples 20 -j 2`` (schematic comparator, extracted array) read 47.6 fF on each node, a gain of -4.89, 235.3 uV from ``.noise`` and 78.3 uV of reset noise, 248.0 uV in all without mismatch (245.9 to 249.8 uV over the 20 draws). The SNDR read 59.63 dB, against 59.7 dB in the last CI run, which left the reset noise out.

Slow decision at high common mode
   A 75 uV input at the slow corner resolved in 2.29 ns at 0.4 V common mode and 1.96 ns at 0.3 V, but in 3.11 ns at 0.5 V, over the plan's 3 ns. The comparator never sees 0.5 V. The input common mode is 0.4 V +/- 25 mV, the top plates keep the sampled common mode through Vcm-based switching, so the comparator decides between about 0.374 and 0.423 V, and the staircase adds at most about 10 mV. A run on floating 2.49 pF plates at the slow process and 1.14 V resolved 74 uV in 2.38 ns at 0.423 V (-20 C) and 2.36 ns (85 C), and in 3.06 ns at 0.497 V. The controller allows about 6.0 ns between the comparator's clock edge and the capture at the falling edge (5.4 ns at 45 % duty), so no change was made. The quieter comparator of a later entry (Comparator noise above the stretch SNDR) lengthened the decision to 3.08 ns at 0.423 V and 4.14 ns at 0.497 V.

Comparator noise above the stretch SNDR (row sndr_stretch, at least 60 dB)
   With 960 output levels the quantisation leaves 481 uV, the sampled kT/C 50 uV and the calibration residue about 117 uV, so 60 dB needs the comparator at or below about 195 uV referred to the input. With 32 fF on the integration nodes the estimate read 248 uV at the slow corner and the SNDR 59.63 dB (previous entry). Candidates were first compared with the bench's own noise decks and a decision-time deck, run at the slow corner outside the model bench on the corner's header and netlist from a ``signoff sim`` run (schematic comparator). The decision time is taken from the comparator's clock edge to the output's mid-rail crossing, for 74 uV on floating 2.49 pF plates reset to the common mode through the top-plate switch, with the output first set the other way, at the slow process, 1.14 V and -20 C:

   .. list-table::
      :header-rows: 1

      * - Integration capacitors, input pair
        - Noise estimate
        - Decision at 0.4 V
        - Decision at 0.5 V
      * - 4.6 x 4.6 um, 10/0.4 um (as built)
        - 248 uV
        - 2.27 ns
        - 3.09 ns
      * - 6.5 x 6.5 um, 10/0.4 um
        - 203 uV
        - 2.93 ns
        - 4.22 ns
      * - 7.3 x 7.3 um, 10/0.4 um
        - 188 uV
        - 3.28 ns
        - 4.82 ns
      * - 8 x 8 um, 10/0.4 um
        - 177 uV
        - 3.61 ns
        - 5.39 ns
      * - 6.5 x 6.5 um, 20/0.4 um
        - 168 uV
        - 2.80 ns
        - 4.07 ns

   Larger capacitors alone lower the noise slowly, and the decision at 0.5 V passes 4.8 ns before the estimate falls below 190 uV. A wider pair gives more gm at the same tail current, which lowers the noise and shortens the decision again. The comparator now has 64 fF capacitors (6.5 x 6.5 um, twice the area), a 20/0.4 um input pair, and 1 um reset devices on sp and sn, which bring the 90 fF nodes to within 3 mV of ground 1 ns after the falling clock edge in the decision-time deck (5.4 mV before). This first attempt met the row. In ``signoff sim signoff/hibsar.toml model --corner slow --samples 20 -j 2`` the estimate read 90.5 fF on each node, a gain of -6.24 over a 1.39 ns integration, 157.4 uV from ``.noise`` and 44.5 uV of reset noise, 163.6 uV in all, and the SNDR read 60.16 dB (model, extracted array). Draw 14 of that run stopped on a time step too small (Model statistics, Time step at a clock edge). The rerun with the fix read the same estimate and 60.16 dB, and its 20 draws all ran.

   With the same decision-time deck the 74 uV input resolved in 2.89 ns at 0.4 V, 3.08 ns at 0.423 V, 4.14 ns at 0.497 V and 4.21 ns at 0.5 V, and at 85 C in 2.93 ns at 0.423 V and 3.59 ns at 0.497 V. The controller allows 6.0 ns (5.4 ns at 45 % duty).

   ``signoff sim signoff/hibsar.toml offset --corner tt --samples 20 -j 1`` (schematic) read a mean of +0.09 mV and a sigma of 1.41 mV on the top plates, so the offset row read 4.32 mV and ``offset_negative`` -4.14 mV. The resistive source beside it read a mean of +0.21 mV and a sigma of 1.41 mV (-4.03 to +4.45 mV), so the kickback on the floating plates moves the offset by about 0.1 mV. The offset row had read 7.6 mV before (entry Offset row at 12.9 mV).

   The whole circuit at the slow corner (``signoff sim signoff/hibsar.toml convert --corner slow``, extracted array) read a code error of 0 LSB, a wake-up of 235.77 ns, at most 3 raw codes from the model and a residue difference of at most 14.7 uV, against 0 LSB, 235.8 ns, 3 codes and 15.3 uV in the clean-clone run of commit 81fe795. The analog power at that corner rose from 23.7 to 31.3 uW, because the larger integration nodes are charged at every decision. The lowest top plate fell from +7.6 to -1.0 mV. At tt (``signoff sim signoff/hibsar.toml convert --corner tt``) the power row reads 34.8 uW against 26.2 uW before and a limit of 80 uW, with a code error of 0 LSB, 3 raw codes and 11.7 uV of residue difference (9.3 uV before).

Top plates reset onto the ramp
   The first top-plate case of the ``offset`` bench reset the plates while their bottom plates already stood at the ramp's start, so the plates began at zero difference and the ramp only rose from there, and outp never rose. The bottom plates now sit on vcm during the reset and step to the ramp's start afterwards, as the sampling plates do in conversion.

Offset row bounds one side only
   The locked offset row sets a maximum of 12 mV on mean plus and minus 3 sigma, so a comparator whose offset is far negative would pass it. The project adds its own row ``offset_negative`` with a minimum of -12 mV on the same samples. The planted fault ``integration_cap_length`` draws the sp integration capacitor 5.5 um long instead of 6.5 um. On a patched copy, ``signoff sim signoff/hibsar.toml offset --corner tt --samples 20 -j 1`` (schematic) moved the mean offset to +14.65 mV (sigma 1.43 mV), and the offset row read 18.94 mV against 12 mV, while ``offset_negative`` read +10.36 mV. A smaller capacitor on sp moves the offset positive, so the fault exercises only the offset row. No planted fault exercises ``offset_negative``.

Staircase generator
-------------------

Mirror ratio off by 2.2
   The output mirror gave 2.2 times its design ratio, because the kit's model changes the current per um by 2.3 to 3.4 times between 2 um fingers and one 30 to 40 um finger. Every matched device now uses equal finger widths.

First step at 74 % of nominal
   The middle node of the steering stack floated between pulses. One cascode is now shared by both steering paths.

Power-down current of 14 to 18 uA
   The on-level replica conducted from vref with enable low, and wide nMOS devices leaked with their gates on ground (0.9 uA at the fast corner). Series switches were added and those gates are parked on vcm. 12.5 nA from vdd and 3.4 nA from vcm remain at the fast corner and 85 C.

Slow settling after enable
   The first pulse after enable fell short. The output unit is now long and narrow (same matching, smaller gate) and the on-level replica carries four times the current. The first pulse delivers 99.9 % of the settled charge.

Step spread of 4.5 % sigma
   A mismatch between the two steering stacks moved the shared drain node, and that charge came out of the step. With the shared cascode and 1 um2 switches the spread is 1.2 to 1.45 % sigma.

Replica cancellation off by 3 % at the fast corner
   The follower and its replica sit at different drain voltages, and the nMOS gm/gds of this kit is only about 40, so the reference current is 3 % high at the fast corner. It is left as it is, because the ``tsg`` rows measure the step with this error included at every corner, and the count of missing codes does not depend on the step's size as long as the staircase crosses mid-scale in steps finer than a code.

Step set by the clock's duty cycle
   The staircase pulse was the low half of cycle 1, so the charge of every step followed the clock's duty cycle, and 45.5 % or 54.5 % duty moved the slow corner's step below 200 uV and the fast corner's above 390 uV. The controller now drives the pulse from one rising edge to the next, and the output mirror is 32 to 1 instead of 16 to 1, so the step keeps its size. At tt without mismatch the step reads 273.7 to 280.5 uV (``signoff sim ... tsg --corner tt --samples 0``), against 265.7 to 284.3 uV over 20 samples before the change. The controller test runs at 45 %, 50 % and 55 % duty and checks that every pulse lasts exactly 12.5 ns.

Clocked comparator in the staircase bench
   With the comparator clocked as in conversions, one 192-step run would take about 2 hours, and at reltol 1e-4 each clocked frame left an integration error of -3.5 to -7 uV against a real gate-leakage effect of +1.5 uV (shown at reltol 1e-5). The comparator stays in reset in the ``tsg`` bench, which leaves that 0.5 % out of the figures. One run takes 2 to 2.5 minutes.
