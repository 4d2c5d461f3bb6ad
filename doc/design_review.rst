Design review
=============

The plan was reviewed before design work began, again by a second reading of the plan and the specification, twice more once circuits had landed, and once more for the work beyond the specification. Each fault below was shown by a worked case. The tables keep the case, its severity, the fix taken and the test or run that covers it. A case whose covering row is still missed stands on the pending list (``signoff/pending``) with its figure.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The preset puts the code 24 codes above mid-scale and every staircase step lowers it, so a count that waits for a rising crossing never fires and every calibration fails.
     - high
     - The controller counts the falling crossing, Nmc = D[n-1] - D[n] - 1 at the first code below 1024.
     - ``staircase`` bench at every corner; falling and rising staircases in ``tests/test_controller.py``
   * - R2
     - A staircase source switched on and off dumps its drain node's charge into every step (456 uV at tt, 568 uV at the fast corner).
     - high
     - The source conducts continuously and a pMOS pair steers it into the top plate or into a dump node on vcm.
     - ``tsg`` bench, ``step_high`` at every corner with 20 samples
   * - R3
     - With 10-bit raw codes an odd calibration word offsets alternate segments by half an LSB (56.8 dB at w = 1).
     - high
     - Every conversion makes 11 decisions, and dout = (raw - w M) >> 1 at calibration resolution.
     - ``tests/test_model.py`` (correction for w = 1 to 4); ``logic`` bench for every word; ``model`` bench (``dnl``, ``sndr``)
   * - R4
     - An LSB array that samples the input drives the bridge node to -0.3 V at full scale.
     - medium
     - Only the 63 MSB units and one sampling unit take the input. The LSB array stays on vcm while tracking.
     - ``convert`` bench prints the lowest and highest top-plate and bridge-node voltages at every corner
   * - R5
     - Top plates that float while the sampling plates return to vin reach -0.36 V or 1.16 V.
     - medium
     - The top and bridge switches close in cycle 15, with the return to vin.
     - ``convert`` bench, top-plate range
   * - R6
     - The 1 kOhm source alone gives 3.3 ns on 79 units at the slow corner, so 15 time constants cannot fit in 37.5 ns.
     - medium
     - Track lasts 50 ns and needs 9.2 time constants, so the switches of one side total at most 1 kOhm. The top-plate reset switch is in the same loop and is sized into this budget.
     - ``sampler_settle`` bench, row ``sampler_error`` at the slow corner
   * - R7
     - An open top-plate reset switch leaks 0.33 nA at 85 C with the plate at 20 mV, one LSB in 12.5 ns.
     - medium
     - Reset switches use the shortest channel, because the nMOS threshold of this kit falls with channel length (a 2 um switch leaks about six times more at 85 C). The width is set by the track budget, in which the switch sits in series with the source.
     - ``top_leak`` bench, row ``top_leak`` at the fast corner
   * - R8
     - A 32-unit step settled for 7 time constants leaves 0.23 LSB at the b2 decision.
     - medium
     - The MSB switch settles 9 time constants at the slow corner, and the DNL budget is held at 0.7 LSB.
     - ``dac_settle`` bench, row ``dac_settle`` at the slow corner
   * - R9
     - A pd pulse during calibration erased the staircase while the controller kept D[n-1], so one repeat counted 10 and the word became 3.
     - medium
     - pd aborts calibration, keeps the previous word and sets cal_fail. cal is ignored while pd is high. A count above 8 fails the calibration.
     - controller smoke test (pd during calibration); ``logic`` bench sequences (pd during calibration, cal during pd, a repeat with a large count)
   * - R10
     - The staircase bench needed the 11-bit code of every frame, and only dout and the final word were outputs.
     - medium
     - A test port ``raw[10:0]`` carries the uncorrected code with dvalid.
     - ``staircase`` bench reads ``raw``
   * - R11
     - A 3-sigma offset estimated from 20 samples reads up to 1.26 times high, so a comparator designed to 11 mV fails the 12 mV row in a quarter of seed sets.
     - medium
     - The comparator is designed for 3 sigma of 9.5 mV.
     - ``offset`` row, 20 samples at tt

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The SNDR row takes only array weights, offset and comparator noise, so a sampler whose resistance moves with the input (a third harmonic near -48 dB at 2.4 MHz) still reads about 59.5 dB.
     - high
     - The model bench must simulate the transistor sampler, top switches and array with a 2.4 MHz sine at the slow corner and apply the fitted sampling error before the SNDR is computed.
     - ``model`` bench: the sampler's sine fit at the slow corner (``sampler_h2_dbc`` to ``sampler_h5_dbc``) enters ``sndr``; the planted fault ``bootstrap_cap_length`` fails ``sndr``
   * - S2
     - Inputs that the port table allowed (both near 0.8 V) put both top plates near 12 mV, and the first decision drives one to -0.18 V, where the open reset switch conducts.
     - medium
     - The input common mode is specified as 0.4 V +/- 25 mV, which keeps the top plates above -15 mV. The reset switch is sized for that plate voltage with its gate driven to vss, not below ground.
     - ``convert`` levels at both common-mode edges; ``top_leak`` at -15 mV
   * - S3
     - When tracking starts with a plate on ground and vin at 0.8 V, the boosted gate reaches 2.1 V above the plate.
     - medium
     - Each plate is precharged to vin through an unboosted transmission gate (``pre``, the first half of cycle 15) before the bootstrap turns the switch on.
     - ``sampler_settle`` bench: ``sampler_stress``, out of reach at the fast corner from kicks on logic nodes, and ``sampler_boost_stress`` on the boosted pairs, out of reach at the fast corner after three attempts (Fourth review, U2)
   * - S4
     - pd falling within the setup window of a clock edge can start the first frame with a short track while its code is strobed as valid.
     - medium
     - pd, cal and cal_load pass through two-flop synchronisers, and the first frame starts from the synchronised pd.
     - controller smoke test (wake-up); ``convert`` bench, ``wakeup_ns``

Third review
------------

The landed netlists, benches and waveforms were read at the three corners, and the work planned next was read against them. The parts that belonged to later work (the drawn array, the model's statistics and the controller's leakage) have since been built, and the table names what covers them now.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Without noise every repeat gives the same count, so the word is a floor rather than a rounded mean (w = 2 for gaps from 2.0 to 3.2 codes), and the residue reaches 0.6 LSB. The gap moves by about 0.6 code for each femtofarad between top plate and bridge node.
     - high
     - A row ``gap_window`` holds the extracted gap between 2.0 and 3.0 codes at every corner. The first extraction gave 2.02 codes at tt, and Ca was re-sized from 5.43 to 5.45 um after the wiring changed (Design failures, Capacitor array). The model calibrates with comparator noise.
     - ``gap_window`` in ``signoff/cdac.toml`` on the extracted array (2.43 to 2.53 codes); ``dnl``, whose calibration runs with comparator noise
   * - T2
     - The staircase pulse was the low half of a clock cycle, so a clock of 45.5 % or 54.5 % duty moved every step by 9 %.
     - high
     - The pulse lasts one whole period, rising edge to rising edge, and the output mirror is 32 to 1 instead of 16 to 1. ``tsg`` and the model's block run use the same 12.5 ns pulse.
     - ``tests/test_controller.py`` at 45 %, 50 % and 55 % duty (every pulse exactly 12.5 ns); ``tsg``; ``agreement``
   * - T3
     - The record of S2 said that the reset switch gate is held below ground, but it is driven to vss.
     - low
     - Record corrected (S2). ``convert`` prints the largest code error at the two levels nearest full scale (``full_scale_error_lsb``), which is 0 at the fast corner.
     - ``convert`` at the fast corner
   * - T4
     - vref and vcm reached the macro through 2 Ohm from 100 nF with no inductance.
     - medium
     - Every bench adds 1 nH and 0.5 Ohm between the decoupling and the pin. The wire then rang with the pins' own capacitance at about 9 GHz and doubled the time of a whole-circuit frame, so the macro has its own decoupling block, 20 pF on each pin behind 10 Ohm of damping. The datasheet states what the references need.
     - ``convert`` and ``dac_settle`` at every corner
   * - T5
     - The sampler's isolated p-well had no junction model.
     - medium
     - The kit's isolation-box diode models the well (14.2 by 6 um, from one row of the devices it holds) on cb, its n-type isolation on vdd and the substrate on vss. The plate error at the fast corner moved from 37.88 to 37.90 uV.
     - ``sampler_settle``
   * - T6
     - ``sampler_stress`` left out bulk pairs, and its pending text understated the stress on the bootstrap loop.
     - medium
     - The bench writes every terminal pair of every sampler device from the netlist, bulk included, into ``stress_v``, and prints the largest junction reverse bias as ``junction_v``. The cascode and its start device moved into the isolated well. The row was then met at tt and slow and missed at the fast corner (1.373 V with the schematic array, 1.364 V with the extracted one). After a fifth attempt it stands out of reach (Fourth review, U2).
     - ``sampler_settle``: ``stress_v`` and ``junction_v``; pending row
   * - T7
     - The notes said that a clocked comparator adds about 0.5 % to a step, and a slow-corner run gave 1.6 % less.
     - low
     - The ``staircase`` bench prints the whole circuit's mean differential step (``circuit_step_uv``) and its difference from the model's step (``step_difference_pct``).
     - ``staircase`` at every corner
   * - T8
     - ``pd_current`` leaves out the controller.
     - medium
     - ``convert`` adds the controller's leakage (T14) and prints both parts, ``pd_analog_ua`` and ``pd_controller_ua``.
     - ``convert`` at every corner
   * - T9
     - The ``offset`` bench drove the comparator from a resistive source, while in the circuit each input floats on its top plate and takes the kickback.
     - medium
     - The bench resets each input onto 2.49 pF of top plate through the real reset switch and moves it through the capacitance, so the kickback stays on the plate. That case gives the row's figure ``offset_mv``, and the resistive case is printed as ``offset_resistive_mv``. Over 20 samples at tt they read -6.31 to 6.50 mV and -6.00 to 6.44 mV (mean minus and plus 3 sigma), and the paired difference has a sigma of 0.26 mV.
     - ``offset`` at tt, 20 samples
   * - T10
     - The datasheet said that the first frame starts two cycles after pd falls, and the controller starts it at the third rising edge.
     - low
     - Datasheet corrected.
     - ``convert`` (``wakeup_ns``); ``tests/test_controller.py`` (first strobe 225 to 237.5 ns after pd falls)
   * - T11
     - A stray ``log`` file. The comparator decides in 3.11 ns at the slow corner and 0.5 V common mode against the plan's 3 ns, and the staircase replica cancels to within 3 % at the fast corner.
     - low
     - File removed. The comparator decides between 0.374 and 0.423 V of common mode, where a 74 uV input resolves in 2.38 ns or less at the slow process, against about 6 ns that the controller allows. The replica error moves the step by 3 % at the fast corner only, which the ``tsg`` rows measure with it included, and the count of missing codes does not depend on the step's size.
     - ``offset`` decision run; ``tsg`` at every corner
   * - T12
     - A model bench that repeats every block run for each of 20 mismatch samples would cost about 26 minutes of CI.
     - high
     - Each mismatch run of the ``model`` bench simulates the array weights, the staircase step, the comparator's offset and its ``.noise`` estimate (about 90 s at the slow corner). The sampler's sine fit and the sampled capacitance for kT/C run once, in the run without mismatch (about 6 minutes). In the clean-clone run of commit 81fe795 the 21 runs took about 41 minutes of one core and 10 minutes from the first to the last, which is about 5 minutes of CI on 8 cores.
     - ``dnl`` and ``sndr`` at the slow corner; CI time in the README
   * - T13
     - A model bench that lists only four cells cannot instantiate the top level.
     - medium
     - The ``model`` bench lists every leaf cell that the top level instantiates: the six of the plan and the decoupling block.
     - ``model`` at the slow corner, 20 samples and the run without mismatch
   * - T14
     - The controller leaks about 1 uA by the slow Liberty at 125 C and about ten times that at the fast corner and 85 C.
     - medium
     - ``make`` synthesises the controller. A transient of the whole gate netlist took 501 s at the fast corner (Design failures, Power-down current), too long for every corner, so ``convert`` takes the power-down state of every node from the gate netlist and simulates one cell of each group of equal cell, input levels and stored state on the kit's cell netlist at its own corner, in a short transient, and adds the sum. At the fast corner the controller draws 9.37 uA (9.349 uA from one whole-netlist transient) and the stretch row read 9.52 uA (9.69 uA once vref and vcm are counted, U8), which stands on the pending list with the supply arrangement that would meet it (datasheet, Power-down current).
     - ``convert`` at every corner; ``tests/test_standby.py``
   * - T15
     - A duty-cycle figure in ``tsg`` cannot fail, because that deck drives its own pulse.
     - medium
     - The proof is in the controller test (T2).
     - ``tests/test_controller.py`` at 45 % and 55 % duty
   * - T16
     - Once the array has a layout key, a patch to ``circuits/cdac.sp`` no longer reaches ``bridge``, so the array cannot host a circuit fault.
     - low
     - The circuit faults go in blocks that stay schematic: one in the comparator, and one in the sampler's bootstrap capacitor, which moves the model's SNDR. The array's own fault is a slip in its layout script, and the controller's is a lost rounding term.
     - ``[[fault]]`` entries ``integration_cap_length`` (``offset``), ``bootstrap_cap_length`` (``sndr``) and ``cal_rounding_dropped`` (``logic_bench``) in ``signoff/hibsar.toml``; ``unit_on_neighbour_group`` in ``signoff/cdac.toml``, caught by ``lvs``
   * - T17
     - At the fast corner ``convert`` read a 1 LSB error at a level across a segment boundary, and raw codes differed from the model by one code at many levels.
     - medium
     - ``convert`` prints the largest raw-code difference and compares the circuit's residue before the last decision with the model's for the same code. The residue difference grew with the input to 0.83 mV at full scale (a 0.11 % gain error), because the model took its gain at a large swing and each weight from a step up only, both through the voltage-dependent junction capacitance of the top plate. The model now takes every weight as the mean of a step up and a step down and the gain as the sum of the sampled weights, which leaves at most 84 uV on the same run. Levels sit at the centre of an output code, so a raw difference of one code, or three beside a segment boundary, does not by itself show an error. The two levels beside the segment boundary had sat half an LSB from it, which is on a threshold of the output code once the missing codes are skipped, so a difference of microvolts moved them by one LSB. They now sit at the centres of the nearest output codes wholly on either side of the boundary, and ``convert`` read 0 LSB at the fast corner.
     - ``convert`` at every corner: ``raw_error_codes``, ``residue_error_uv``, ``residue_shift_uv``

Fourth review
-------------

The macro as landed, with every row of the specification built and the array drawn and extracted, was read and run on its netlists, benches, waveforms, records and interfaces. U3 concerns the controller's power and belongs to the next work.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - In power-down the comparator's output latch only holds, and ngspice's fallback operating point could leave it balanced, which drew 5.83 uA at the slow corner and 96 uA at the fast one.
     - high
     - Every deck that holds the latch starts it set (``.ic``). ``convert`` fails when the outputs come closer than vdd/2 in its leakage window and prints the smallest split (``pd_latch_split_v``), which reads the full supply at every corner.
     - ``convert`` at every corner; ``tests/test_benches.py`` (the split check with a balanced latch)
   * - U2
     - ``sampler_stress`` cannot pass at the fast corner, where its limit equals the supply and fast edges kick logic nodes past the rails. The sampler's nodes had no wire load.
     - high
     - Every sampler node has its estimated wire load, and release carries 3 fF. The fifth attempt read 1.368 V at the fast corner (met at tt and slow), and the row keeps its limit with its five attempts as out of reach. The bench echoes every pair above 1.32 V. The boosted pairs (gate, boost and cb) have a row of their own, ``sampler_boost_stress``, which is met at tt (1.237 V) and slow (1.186 V) and missed at the fast corner (1.358 V). At the fast corner these pairs rest at the full supply in the off time, and an input at ground leaves 1.324 V held for 1 ns or longer. Two more attempts (a start pulse in place of track_on on ``xstart``, and a clamp on the gate line) missed and weakened the bootstrap, so that row too stands as out of reach with the records of its three attempts (Design failures, Boosted-pair stress).
     - ``sampler_settle`` at every corner; ``make crossings``; both rows on the pending list
   * - U3
     - The macro's power with its controller is not given, and the controller's clock tree alone draws far more than the analog blocks.
     - high
     - The ``flow`` bench measures the controller's power on its routed layout with the typical Liberty and the activity of its routed netlist (2256 uW converting before gating), and its clocks are gated (X1). The datasheet gives the macro's whole power and figure of merit. The controller's own row, at most 200 uW, is out of reach for a controller clocked at 80 MHz after three recorded attempts (best 621.6 uW).
     - ``flow`` (``controller_power_uw``); datasheet, Power; ``controller_power`` on the pending list
   * - U4
     - The comparator's noise estimate left out the reset noise sampled on the integration nodes.
     - medium
     - The ``model`` bench takes each integration node's capacitance from an AC run and the integration gain from two decisions, and adds the nodes' kT/C referred to the input. With the former comparator this read 248 uV at the slow corner (235 uV from ``.noise`` and 78 uV of reset noise). The notes give one figure.
     - ``model`` at the slow corner (``comparator_thermal_uv``, ``comparator_reset_uv``, ``comparator_noise_uv``); ``tests/test_linearity.py``
   * - U5
     - The stretch SNDR needs the comparator at about 195 uV or less.
     - medium
     - Integration capacitors of 64 fF instead of 32 fF, an input pair twice as wide and reset devices twice as wide. The estimate is 163.6 uV, the SNDR 60.16 dB, and the decision takes 3.08 ns at 0.423 V and 4.14 ns at 0.497 V of common mode at the slow corner, against about 6 ns allowed. The offset reads -4.15 and 4.32 mV (mean minus and plus 3 sigma) against -4.03, 4.45 mV on the resistive source. Two draws of 20 moved to w = 2, and the DNL row stays at 0.692 LSB. The whole-circuit rows hold, ``agreement`` at the fast corner at its limit (Design failures, Staircase count at the fast corner after the comparator change).
     - ``sndr_stretch`` and ``dnl`` at the slow corner; ``offset`` and ``offset_negative`` at tt; ``convert`` at every corner
   * - U6
     - The controller's lines reach the analog blocks through ideal bridges, and vdd is stiff in every bench.
     - medium
     - Every line is driven from an ideal source with 50 ps edges (the d_cosim bridge, or a deck's own source) through the output resistance of the cell on its port in the routed layout, at the corner, and the route's resistance, into the route's capacitance (Controller reference, Drive of the analog lines). In the layout of the clock-gated controller sg13g2_buf_1 drives 70 lines (2636 to 5573 Ohm), sg13g2_buf_8 drives ``up_p10`` and ``down_bar_n2`` (362 to 718 Ohm) and a delay cell of the hold repair drives ``tsg_en``, with 1.5 to 17.5 fF and 29 to 86 Ohm of route. ``python3 -m hibsar.drive`` writes the table from a flow run, the command benches pick the corner by its name and the plain decks by vdd, and ``flow/run.sh`` fails when the table is stale. Every bench feeds vdd through 1 nH and 0.5 Ohm from 100 nF behind 2 Ohm, as it feeds the references. In the clean-clone CI run of commit 7cd454d every row that was met before still holds, and ``sampler_stress`` and ``sampler_boost_stress`` read 1.368 and 1.358 V at the fast corner (1.356 and 1.347 V before), because vdd itself reaches about 1.357 V on its wire there (Design failures, Sampler stress with vdd on its bond wire). Both rows were already out of reach at that corner. The comparator clock of ``top_leak``'s floating plates is still driven through 50 Ohm with 100 ps edges (pending list).
     - ``convert``, ``staircase`` and ``model``; ``sampler_settle`` at every corner; ``dac_settle``; ``tsg`` and ``offset``, 20 samples each; ``top_leak``; ``flow``; ``tests/test_drive.py``. ``make crossings`` not rerun
   * - U7
     - ``top_leak`` counted 25 ns through the reset switch alone, while a top plate floats about 150 ns in a conversion with more devices on it.
     - medium
     - The bench adds three plates that float from the sampling edge through 11 decisions of a clocked comparator, with the reset switch, the comparator and the disabled staircase generator on them, and that return to their starting level, so that only charge lost remains. The comparator's part is taken against its other input. ``float_charge_fc`` is the worst of the three, 0.31 fC at the fast corner, about 0.04 LSB (one LSB is about 4.3 fC on one top plate of 2.8 pF). The row keeps its 25 ns figure.
     - ``top_leak`` at the fast corner; ``make crossings``
   * - U8
     - ``pd_current`` read vdd only.
     - low
     - The bench adds the sizes of the vdd, vref and vcm currents and prints each part. At the fast corner vcm carries 29.2 nA for both sides.
     - ``convert`` at every corner; ``tests/test_benches.py``
   * - U9
     - Build products were found missing only after the simulation, ``make sim`` did not install its packages, the main job printed nothing for many minutes, an unset kit path fell back silently, three tools ended in tracebacks, and a failed ``make crossings`` emptied its document.
     - medium
     - Command benches check their inputs first and print a line at each stage on standard error. ``make sim`` depends on ``setup``. The kit path comes from PDK_ROOT only, and an unset or wrong one stops with a message naming it. ``hibsar.gates``, ``layout/picture.py`` and ``hibsar.plots`` end a bad input with one line. Generated documents and pictures are written to temporary files and renamed into place when complete.
     - ``tests/test_benches.py``, ``tests/test_kit.py``, ``tests/test_files.py``, ``tests/test_gates.py``, ``tests/test_layout.py``, ``tests/test_plots.py``, ``tests/test_crossings.py``
   * - U10
     - The datasheet lacked the sampling load, the output timing, the preload hold, the word after reset, the supply, the views and the open items.
     - medium
     - Added.
     - datasheet
   * - U11
     - ``doc/crossings.rst`` was made on the schematic array before the switches changed.
     - medium
     - ``make crossings`` was rerun on the extracted array, and the pending rows cite it.
     - ``doc/crossings.rst``
   * - U12
     - ``blocks.parameters()``, the power sum and the wake-up figure had no known-answer test.
     - medium
     - Tests with a made-up run of known steps, pedestals and trip point, unequal values in both orders, a plate that does not move and garbled lines, and known currents and strobes for the power and the wake-up.
     - ``tests/test_parameters.py``, ``tests/test_benches.py``
   * - U13
     - The offset fault's record named the wrong capacitor and sign, the review table kept stale pending marks and counted S3 as covered by a missed row, the best stress figure appeared twice, and ``.spiceinit`` named the kit's install path.
     - low
     - Corrected. The offset fault draws xcsp 5.5 um long instead of 6.5 um and moves the offset positive, and no planted fault exercises ``offset_negative``. ``.spiceinit`` reads the kit from PDK_ROOT.
     - reading
   * - U14
     - ``missing_codes`` and ``agreement`` run a controller built with a preset that the product never uses, and the results did not say so.
     - low
     - The README and the datasheet say so where the rows are given.
     - README, datasheet
   * - U15
     - A ``cal`` or ``cal_load`` already high at the third rising clock edge after ``rst_n`` rises is ignored without a flag, which the datasheet did not say.
     - medium
     - Stated in the datasheet and the controller reference.
     - datasheet; controller reference

Review of the extensions
------------------------

The plan's section on work beyond the specification (the macro's whole power, a switched controller supply, an off-chip histogram calibration) was read against the specification, with each case recomputed from the kit's Liberty and cell netlists. X1, X7 and X8 concern the controller's power and are closed here. X2, X3 and X6 belong to the switched controller supply and X4 and X5 to the histogram calibration, which are not built yet, and stand on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - Clock gating cannot bring the controller to 60 uW. A latch clock gate passes a rising and the next falling edge as one pulse, so the drive register still clocks in most cycles, and the flops left on the free clock alone draw tens of microwatts.
     - high
     - Each capacitor group's drive flops, the ``code`` register, the results and the frame registers are clocked through their own latch clock gates on the frame schedule (Controller, Clock gating). The controller drew 2256 uW converting before gating and 621.6 uW after, against 200 uW. With the clock running in power-down, where only the free clock toggles, it still draws 228.7 uW, of which about 71 uW are the delay buffers that balance the comparator clock gate against the gated registers. The three attempts are recorded (Design failures, Controller power), and the row stands as out of reach until the SAR loop is timed by the comparator's ready signal.
     - ``flow`` (``controller_power_uw``); the row ``controller_power`` with its three attempt records; pending list
   * - X2
     - The power-down budget of the switched supply sums to about 1.15 uA, not 0.85 uA, and the dac_switch input inverters conduct with a mid-rail input.
     - high
     - Not built yet: isolation in the receivers and AND isolation on the macro outputs only, about 0.76 uA in all.
     - pending (switched controller supply)
   * - X3
     - The calibration word and its status do not survive a power-down of the switched supply: the controller writes the word while its rail decays, a ``cal_load`` in power-down is lost, and the wake-up reset clears ``cal_fail``.
     - high
     - Not built yet: an always-on block owns the word, the ``cal_load`` synchroniser and ``cal_fail``, and gates the result strobe around the rail's switching.
     - pending (switched controller supply)
   * - X4
     - A whole-number correction per segment leaves a floor of about 0.27 LSB with a perfect record, a record sized by the usual code-density formula gives 0.44 LSB, and comparator noise fills every missing code.
     - high
     - Not built yet: a goal of 0.35 LSB, corrections chosen on the final widths, a record of about 4 million samples.
     - pending (histogram calibration)
   * - X5
     - Rejecting records that miss an end or clip rejects nearly every valid record, because the comparator's offset shifts the sine by about 16 codes.
     - medium
     - Not built yet: overdrive at both ends required, offset and amplitude from the end counts, the end codes left out.
     - pending (histogram calibration)
   * - X6
     - A 47 um header switched hard draws about 17 mA from the vdd that carries the always-on word, and every bench holds vdd stiff.
     - medium
     - Not built yet: a header with limited turn-on slew, and its bench fed through the bond wire.
     - pending (switched controller supply)
   * - X7
     - A clock-gate enable that depends on ``cmp_p`` comes too late, because the decision arrives after the gate's latch has closed, and one without ``pd_sync`` or ``frame_start`` leaves the drive unparked.
     - medium
     - Every enable is decoded from the frame counter, ``sleep``, ``pd_sync`` and the synchronised requests, and every drive register's enable holds ``pd_sync`` or ``frame_start`` (Controller, Clock gating). In RTL simulation a late enable would still pass, because the behavioural latch follows ``cmp_p`` while the clock is low, so the enables' logic cones are traced instead.
     - ``tests/test_controller.py`` (enable cones); ``logic`` (power-down levels at every edge, power-down entered at every awkward edge)
   * - X8
     - Hold slack was 0.060 ns with the flow's clock-tree timing repair off, and the gates add delay on the clock. The power figure needs a typical Liberty, which the flow does not load, and an RTL VCD misses the synthesised nets.
     - medium
     - The clock-tree timing repair is on. The power is reported with the typical Liberty from a VCD of the routed netlist, simulated with the routed delays, and the bench fails when fewer than 90 % of the pins are annotated from it (every pin is).
     - ``flow`` (``hold_slack_ns``, ``setup_slack_ns``, ``controller_annotated_fraction``); ``tests/test_power.py``

Changes made during design
--------------------------

The staircase reference current is vcm/R rather than (vref - vcm)/R. The two are equal at every corner, because vref is twice vcm, and an nMOS follower and its replica can then both sit with their source on vcm, so their V_GS cancel without an amplifier. Every loop-free way to cancel V_GS against vref - vcm needs a node near vref + V_GS or vcm - V_GS, for which there is no headroom at 1.14 V. The replica of the fine reference is biased by a second, coarse reference cell fed from a plain resistor, because deriving its bias from the fine current would make a self-biased loop.

The comparator stays in reset in the ``tsg`` bench, as it is whenever the top plate is sampled. In the whole circuit it is clocked through every step frame, and the ``staircase`` bench prints the mean differential step that the whole circuit makes. In the clean-clone run of commit 52a3508 (schematic) it read 273.4, 221.6 and 344.8 uV at tt, slow and fast, 1.5, 1.8 and 1.2 % more than the model's block run with the comparator in reset. The count of missing codes and its agreement with the model do not depend on a difference of this size.
