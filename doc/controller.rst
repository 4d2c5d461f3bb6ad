Controller
==========

The controller sequences the SAR conversion, forms the corrected output code and
runs the missing-code calibration. It is synthesisable SystemVerilog for
sg13g2_stdcell, and the whole-circuit benches run it in ngspice through d_cosim
and Icarus Verilog.

Most analog drive outputs change at both clock edges. Each of them is held in a
dual-edge register, which is a rising-edge flop and a falling-edge flop whose XOR
is the output. Only one of the two flops toggles at an edge, so every output
changes once through a single XOR gate and cannot glitch. The comparator clock is
``clk`` gated by an enable that changes at the falling edge, while ``clk`` is low.
Most registers are clocked only in the cycles where they may change, through the
kit's latch clock gate (Clock gating below).

.. list-table::
   :header-rows: 1

   * - Source
     - Contents
   * - ``rtl/hibsar_ctrl.sv``
     - controller (module ``hibsar_ctrl``)
   * - ``rtl/dual_edge_reg.sv``
     - dual-edge register, each half on its own clock
   * - ``rtl/clock_gate.sv``
     - sg13g2_slgcp_1 in synthesis, its behaviour in simulation
   * - ``rtl/synchronizer.sv``
     - two-flop synchroniser, also used for the reset release
   * - ``rtl/hibsar_cosim.sv``
     - d_cosim wrapper, simulation only

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``PRESET_P``
     - ``6'b000001``
     - P-side MSB groups (bit i is m\ *i*) on vref during the preset
   * - ``PRESET_N``
     - ``6'b000010``
     - N-side MSB groups on ground during the preset
   * - ``STEPS``
     - 192
     - step frames in a repeat before the calibration fails
   * - ``REPEATS``
     - 8
     - repeats averaged into the word. Must be a power of two.
   * - ``NMC_LIMIT``
     - 8
     - largest accepted count in a repeat. Must not exceed 15.

The default preset starts the staircase 24 codes above mid-scale at calibration
resolution. ``PRESET_N = 6'b000000`` starts it 8 codes above, which the agreement
bench needs.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - in
     - 80 MHz clock, 16 cycles a conversion
   * - ``rst_n``
     - in
     - asynchronous reset, active low
   * - ``pd``
     - in
     - power-down, asynchronous
   * - ``cal``
     - in
     - calibration start on a rising edge, asynchronous
   * - ``cal_word_in[3:0]``, ``cal_load``
     - in
     - calibration word preload on a rising ``cal_load``
   * - ``cmp_p``, ``cmp_n``
     - in
     - comparator latch outputs. ``cmp_p`` high means vinp > vinn. ``cmp_n`` is not used by the logic.
   * - ``pre``
     - out
     - sampler precharge through the unboosted gates
   * - ``track``
     - out
     - bootstrapped sampling switches closed
   * - ``top_rst``
     - out
     - top plates and bridge nodes reset to vcm
   * - ``cmp_clk``
     - out
     - comparator clock, high = evaluate
   * - ``sleep``
     - out
     - power-down of the analog blocks
   * - ``tsg_en``, ``tsg_pulse``
     - out
     - staircase generator enable and step pulse
   * - ``up_p``, ``up_n`` [10:0]
     - out
     - bottom-plate switch to vref, active high
   * - ``down_bar_p``, ``down_bar_n`` [10:0]
     - out
     - bottom-plate switch to ground, active low
   * - ``hold_bar_p``, ``hold_bar_n`` [10:0]
     - out
     - bottom-plate switch to vcm, active low. With all three switches open, the plate is left to the sampler.
   * - ``dout[9:0]``, ``dvalid``
     - out
     - corrected code and its one-cycle strobe
   * - ``raw[10:0]``
     - out
     - uncorrected 11-bit code of the same frame
   * - ``cal_word[3:0]``, ``cal_busy``, ``cal_fail``
     - out
     - calibration word and status

The plate index i of the switch vectors is assigned as follows.

.. list-table::
   :header-rows: 1

   * - Index
     - 0 to 5
     - 6
     - 7 to 10
   * - Group
     - m0 to m5 (1 to 32 MSB units)
     - sampling unit s
     - l0 to l3 (1 to 8 LSB units)

Conversion
----------

Cycle k of a frame is the clock period that starts at its k-th rising edge. A
frame begins with cycle 15 and ends with cycle 14.

.. list-table:: Normal frame
   :header-rows: 1

   * - Edge
     - Action
   * - rising, cycle 15
     - output register loaded, ``dvalid`` high for this cycle. ``top_rst`` and ``pre`` high. Plates 0 to 6 released to the sampler, plates 7 to 10 on hold.
   * - falling, cycle 15
     - ``pre`` low, ``track`` high
   * - rising, cycle 3
     - ``top_rst`` low
   * - falling, cycle 3
     - ``track`` low, every plate on hold
   * - rising, cycles 4 to 14
     - ``cmp_clk`` high for the high half-cycle
   * - falling, cycle 4+j
     - decision b(j+1) captured from ``cmp_p``. For j up to 9, capacitor C_j is switched at once.

The capacitors C_0 to C_9 are m5, m4, m3, m2, m1, m0, l3, l2, l1 and l0. A
decision of 1 puts the P-side plate on vref (``up``) and the N-side plate on
ground (``down_bar`` low). A decision of 0 does the opposite. Decision b11 switches
nothing. The sampling unit stays on hold until the next frame.

The output register loads ``raw = {b1 ... b11}`` and

    dout = (raw - w * (raw >> 5)) >> 1

with w the current ``cal_word``. The subtraction is exact and never negative for
w up to 15. ``dvalid`` is high in cycle 15 after every frame whose cycles 4 to 14
made a conversion, calibration frames included, and ``raw`` and ``dout`` change
only at that edge.

Calibration
-----------

A rising ``cal`` is accepted when no calibration is running and the controller is
not in power-down. ``cal_busy`` and ``tsg_en`` go high, ``cal_fail`` is cleared,
and the calibration starts at the next frame boundary. It makes ``REPEATS``
repeats. Each is one preset frame followed by at most ``STEPS`` step frames.

.. list-table:: Calibration frames, differences from a normal frame
   :header-rows: 1

   * - Frame
     - Rising edge of cycle 15
     - Later edges
   * - preset
     - ``top_rst`` high, ``pre`` and ``track`` low, every plate on hold except the ``PRESET_P`` groups on ``up`` (P side) and the ``PRESET_N`` groups on ground (N side)
     - ``top_rst`` low at the rising edge of cycle 3. The preset plates return to hold at the falling edge of cycle 3.
   * - step
     - every plate on hold, ``top_rst``, ``pre`` and ``track`` low, so the top plates keep their charge
     - ``tsg_pulse`` high from the rising edge of cycle 1 to the rising edge of cycle 2, one whole clock period whatever the duty cycle

Both kinds then convert in cycles 4 to 14. The preset frame gives D[0] and step
frame n gives D[n]. At the end of step frame n a falling crossing, D[n-1] >= 1024
and D[n] < 1024, ends the repeat with the count Nmc = D[n-1] - D[n] - 1. A
rising crossing is ignored. After the last repeat the word becomes

    cal_word = (sum of Nmc + REPEATS/2) / REPEATS

and ``cal_busy`` and ``tsg_en`` fall at the same edge. A calibration with the
defaults takes at most 8 x 193 frames (309 us).

A count above ``NMC_LIMIT``, no crossing within ``STEPS`` step frames, or power-down
during the calibration ends it at once. The previous word is kept and
``cal_fail`` is set. A rising ``cal_load`` loads ``cal_word_in`` whenever no
calibration is running, in power-down too. ``cal_word_in`` must be stable from
the rising ``cal_load`` for four clock cycles.

Power-down and reset
--------------------

``pd``, ``cal`` and ``cal_load`` pass through two-flop synchronisers. The
controller acts on the synchronised ``pd`` at the next rising edge. Power-down is
therefore entered at the third rising edge after ``pd`` rises, and every drive
output takes the levels below at that edge. The comparator enable is already
cleared at the falling edge before, so no ``cmp_clk`` pulse occurs in power-down.
A frame whose conversion ends at the edge where power-down is entered still
strobes ``dvalid``.

.. list-table::
   :header-rows: 1

   * - Output
     - Power-down level
   * - ``sleep``, ``top_rst``, ``down_bar_p``, ``down_bar_n``
     - high
   * - ``hold_bar_p``, ``hold_bar_n``, ``up_p``, ``up_n``, ``pre``, ``track``, ``cmp_clk``, ``tsg_en``, ``tsg_pulse``
     - low

The clock may keep running. The third rising edge after ``pd`` falls starts cycle
15 of the first frame. The first ``dvalid`` comes 16 cycles later, 225 to 237.5 ns
after ``pd`` falls at 80 MHz, and carries a valid code. ``cal_word`` keeps its
value through power-down.

``rst_n`` resets every flop at once and is released through a two-flop
synchroniser. During reset the outputs take the power-down levels, ``sleep``
included, and ``dout``, ``raw``, ``dvalid``, ``cal_word``, ``cal_busy`` and
``cal_fail`` are zero. The input synchronisers reset high, so that a ``cal`` or
``cal_load`` level held through reset is not taken for a rising edge and the
controller waits until ``pd`` is seen low. For the same reason a ``cal`` or
``cal_load`` that is already high at the third rising edge after ``rst_n`` rises
is ignored: the word stays 0 and no flag is set. Four clock cycles after the
release are enough whatever the release's phase. With ``pd`` low, the fifth
rising edge after ``rst_n`` rises starts the first frame, and the controller
then converts continuously.

Clock gating
------------

Each group of registers below is clocked through its own sg13g2_slgcp_1, the
kit's latch clock gate. The gate's latch follows the enable while ``clk`` is low
and passes the next high phase, so a gate opened for a cycle clocks its
rising-edge flops at the start of that cycle and its falling-edge flops in its
middle. An enable for falling-edge flops is therefore decoded from the next
cycle's number (``next_cycle``, 15 after power-down and one more than ``cycle``
otherwise). Every register keeps its own write condition behind the gate, so an
enable may open more often than the register changes, never less.

.. list-table::
   :header-rows: 1

   * - Gate
     - Registers
     - Open in
   * - ``groups[i].fall_gate``, one for each of the 11 groups
     - falling-edge halves of group i's six drive lines
     - cycle 3 and the cycle whose decision switches group i (cycles 4 to 13; the bridge group 6 has none)
   * - ``drive_rise_gate``
     - rising-edge halves of the 66 group drive lines
     - frame starts, and the edge that enters power-down
   * - ``control_rise_gate``, ``control_fall_gate``
     - both halves of ``pre``, ``track``, ``top_rst`` and ``tsg_pulse``
     - frame starts, power-down entry and cycles 0 to 2; cycles 15 and 3
   * - ``code_gate``
     - ``code``, one decision written into each bit
     - cycles 4 to 14
   * - ``result_gate``
     - ``dvalid``, ``raw``, ``dout``, the last code
     - the frame's last edge and the one after it
   * - ``frame_gate``
     - ``sleep``, frame type, ``cal_word``, ``cal_busy``, ``cal_fail``, ``tsg_en``, the step, repeat and sum counters
     - frame starts, power-down entry, and the synchronised ``cal`` and ``cal_load`` requests

The cycle counter, the input and reset synchronisers, the two edge detectors and
the comparator enable stay on the free clock. No enable depends on ``cmp_p`` or
``cmp_n``, because a decision arrives after the gate's latch has closed. Every
enable of a drive register holds ``pd_sync`` or ``frame_start``, so that a frame
start and the entry to power-down always reach the drive lines.
``tests/test_controller.py`` traces the logic cone of every gate's enable back
to the flops in the synthesised RTL and fails if it reaches ``cmp_p`` or
``cmp_n``, or misses ``cycle``, ``sleep`` or ``frame_start``. Every check of the
bench against the model runs with the gates in place.

d_cosim wrapper
---------------

``hibsar_cosim`` has the parameters of ``hibsar_ctrl``, one input vector ``din``
and five output vectors. The Icarus shim of d_cosim passes each port as one
32-bit word, and a wider port hangs ngspice (a 33-bit output was tried). The 101
outputs are therefore split into ports of at most 32 bits. Icarus keeps the
declaration order of the ports, and d_cosim maps them onto its node lists in that
order, most significant bit first. A node list is written in the order of the
tables below.

.. list-table:: Input node list
   :header-rows: 1

   * - Nodes
     - ``din`` bits
     - Signal
   * - 1
     - 10
     - ``clk``
   * - 2
     - 9
     - ``rst_n``
   * - 3
     - 8
     - ``pd``
   * - 4
     - 7
     - ``cal``
   * - 5 to 8
     - 6 to 3
     - ``cal_word_in[3:0]``
   * - 9
     - 2
     - ``cal_load``
   * - 10
     - 1
     - ``cmp_p``
   * - 11
     - 0
     - ``cmp_n``

.. list-table:: Output node list
   :header-rows: 1

   * - Nodes
     - Port
     - Signals, most significant first
   * - 1 to 7
     - ``ctl_vec[6:0]``
     - ``pre``, ``track``, ``top_rst``, ``cmp_clk``, ``sleep``, ``tsg_en``, ``tsg_pulse``
   * - 8 to 29
     - ``up_vec[21:0]``
     - ``up_p[10:0]``, ``up_n[10:0]``
   * - 30 to 51
     - ``down_bar_vec[21:0]``
     - ``down_bar_p[10:0]``, ``down_bar_n[10:0]``
   * - 52 to 73
     - ``hold_bar_vec[21:0]``
     - ``hold_bar_p[10:0]``, ``hold_bar_n[10:0]``
   * - 74 to 101
     - ``user_vec[27:0]``
     - ``dout[9:0]``, ``dvalid``, ``raw[10:0]``, ``cal_word[3:0]``, ``cal_busy``, ``cal_fail``

The wrapper is compiled with only itself as the root module, because the shim
takes the first root module as the cosimulated one::

    mkdir -p build/rtl
    iverilog -g2012 -s hibsar_cosim -o build/rtl/hibsar_cosim.vvp rtl/*.sv
    iverilog -g2012 -s hibsar_cosim -Phibsar_cosim.PRESET_N=0 -o build/rtl/hibsar_cosim_near.vvp rtl/*.sv

A deck names the image relative to the directory that ngspice runs in::

    .model hibsar d_cosim simulation="ivlng" sim_args=["build/rtl/hibsar_cosim.vvp"] delay=300p

d_cosim adds its ``delay`` parameter to every output and defaults it to 1 ns, so
a deck must set it. The bridges need their own edges and delays set too.
Synthesis reads ``rtl/synchronizer.sv``, ``rtl/clock_gate.sv``,
``rtl/dual_edge_reg.sv`` and ``rtl/hibsar_ctrl.sv`` with top ``hibsar_ctrl`` and
``SYNTHESIS`` defined, so that ``clock_gate`` becomes the kit's cell.

Verification
------------

The Icarus testbench drives a behavioural comparator from an ideal DAC model
that reads the controller's own switch outputs. The model has MSB weights of 32
down to 1 units of 16 codes and LSB weights of 8 down to 1, with a settable gap
at every MSB boundary. The model also keeps the top-plate charge through preset
and staircase steps. A reference SAR in the testbench checks ``raw`` at every
strobe, and ``dout`` is checked against the formula. At every clock edge the
testbench checks for unknown outputs, more than one switch closed on a plate,
the N side mirroring the P side during conversion, and the power-down levels. It
also runs these cases:

* reset before the first clock edge and in the middle of a frame, with every output known;
* seven inputs with known raw and dout for w = 0 to 4;
* calibration at gaps of 2.5 codes (2 missing codes, w = 2), of 4.2 then 2.5 codes
  (counts 4, 4, 4, 2, 2, 2, 2, 2, rounded to w = 3) and of 10 codes (failure);
* a calibration without a staircase, which fails after 192 step frames, with D[0] checked at zero gap;
* ``cal_load`` ignored during calibration and accepted during power-down;
* power-down aborting a calibration, ``cal`` ignored during power-down, and the first code after wake-up.

The d_cosim smoke deck runs the wrapper in ngspice for 1 us and reads the strobes
back through dac bridges.

.. list-table:: Results, Icarus Verilog 13 and ngspice 45
   :header-rows: 1

   * - Run
     - Result
   * - testbench, default preset
     - 167756 checks, 0 failures, 0 unknown outputs at reset
   * - testbench, ``PRESET_N = 0`` (D[0] = 1032)
     - 85396 checks, 0 failures, 0 unknown outputs at reset
   * - d_cosim smoke deck
     - wake-up at 92.95 ns, strobes every 200.0 ns, raw 2047 and dout 929 at w = 3, then 0 and 0

The testbench also caught each of 19 planted slips in the controller, among them
a swapped N side, a wrong decision order, the count without its -1, a rising
crossing, a missing rounding term and a load accepted while busy. These runs were
not kept as tests. Yosys with read_slang synthesised the ungated controller to
about 1170 generic cells and 218 flops.

Bench against the model
-----------------------

The sign-off bench ``logic`` (``hibsar/benches/logic.py``) gives the figures of the rows
``logic_bench`` (``logic.failures``) and ``logic_reset`` (``logic.reset_unknowns``). The model writes
the vectors into the run folder. They hold the codes of each conversion, the staircases of each
calibration run from ``Converter.staircase``, the switching order and polarity read from
``Converter.switch``, the preset read from ``Converter.preset``, and ``correct(raw, w)`` for every code
and word. ``benches/logic_tb.sv`` acts as the comparator. It plays each decision 1 ns after the rising
``cmp_clk`` edge, and 1 ns after the falling clock edge it turns ``cmp_p`` to the opposite value, so a
decision taken at any other edge is wrong.

The testbench checks every frame:

* ``raw`` is the code played.
* ``dout`` is the model's correction of that code with the word held before the strobe.
* The frame has 11 comparator clocks.
* The bottom-plate drive before and after each decision follows the model's order and polarity.
* Normal, preset and step frames start with the right drive.

At every clock edge it checks for unknown outputs and the power-down levels. It also checks that
``tsg_en`` equals ``cal_busy``, and that ``raw`` and ``dout`` change only with ``dvalid``. A calibration
run checks the step frames of each repeat against the model's crossing and the number of repeats. At
the end it checks ``cal_word``, ``cal_fail`` and ``cal_busy`` against ``model.calibrate``. On a failure
the expected word is the one held before the calibration.

.. list-table:: Cases of the bench
   :header-rows: 1

   * - Group
     - Cases
     - Checks
   * - conversions
     - 1856 conversions. The first are 258 codes at and around every segment boundary and at both ends
       of the range (ideal array), at words 0, 3, 8 and 15. Next come 380 codes near every boundary of an
       array with 2.5 missing codes, at words 2 and 5. The last 64 have 2 codes rms of comparator noise,
       at word 7.
     - 199331
   * - calibrations
     - 18 calibration runs. Nine gaps give counts 0 to 8, with 0.3 codes rms of comparator noise from a
       fixed seed, so that the repeats differ. Three runs have sums of 3, 4 and 5 modulo 8. One crossing
       comes in step frame 192, which is accepted. Another comes in frame 193 and fails. Four more runs
       fail: a flat staircase, a rising crossing only, ten missing codes, and nine missing codes in the
       seventh repeat. 33 conversions with the resulting word follow.
     - 972555
   * - edges
     - 9 calibration runs, each with one event: ``pd`` rising during the run, a one-clock ``pd`` pulse,
       ``pd`` acted at the edge that ends the last frame or one edge later, ``cal`` raised at a clock
       edge, ``cal`` a clock after ``pd`` falls, a second ``cal``, and ``cal_load`` during a run that ends
       and during one that fails. 8 events outside calibration: a one-clock ``pd`` pulse, a ``pd`` glitch
       between edges, ``pd`` rising and falling at clock edges, ``cal`` in power-down, ``cal`` raised as
       ``pd`` falls, ``cal_load`` in power-down, and two wake-ups that check the first ``dvalid`` at the
       19th rising edge after ``pd`` falls. 3 conversions.
     - 402548
   * - preloads
     - every word from 0 to 15 loaded with ``cal_load``, then 8 conversions each (128)
     - 15423

The expected values at the awkward edges follow the rules above. If ``pd`` is acted on at the edge that
ends the last frame, the calibration is aborted: ``cal_fail`` is set, the word is kept, and that frame
still strobes ``dvalid``. A ``cal`` raised as ``pd`` falls reaches the logic at the wake-up edge, while
the controller is still in power-down, so it is ignored and nothing flags it. A ``cal`` raised one clock
later is accepted one clock after the wake-up.

``benches/logic_reset_tb.sv`` runs four controllers: ``pd`` high or low, each with ``cal`` and
``cal_load`` low or held high. Every input is driven from time zero, and the test stops with an error
if an input is ever unknown. The flops see two clock edges while unknown, then ``rst_n`` falls between
edges. All 101 outputs are sampled 1 ns after the fall and after every clock edge: 6 cycles in reset,
then 60 cycles after the release. This is done twice, the second reset coming in the middle of a frame,
which makes 266 samples. ``reset_unknowns`` is the number of output bits, over the four controllers,
that are X or Z at any sample. In Icarus, a reset that is already low at time zero makes no negedge,
so ``rst_n`` is driven high at time zero and then asserted.

The figures come from the ``logic`` bench in the clean-clone CI run of commit 81fe795, with Icarus
Verilog 13. It gave 1589908 checks, 0 failures and 0 unknown output bits in 266 samples, in about
35 s on one core. With the planted fault
``tests/faults/cal_rounding_dropped.patch`` (the rounding term dropped), the bench gives 6 failures,
one for each calibration whose counts sum to 4 or 5 above a multiple of 8.

28 slips were planted in copies of the controller. They include a swapped N side, a wrong LSB
order, a decision captured one cycle late, the count without its -1, a rising crossing, the limit and
the step count off by one, a ``cal`` or ``cal_load`` accepted while busy, a ``cal`` accepted at the
wake-up edge, a ``cal_load`` refused in power-down, no ``cal_fail`` on power-down, the word lost in power-down, and ``dout`` following ``cal_word`` between
strobes. The bench caught 27 of them. The other one keeps the sum unchanged after the last repeat,
which changes no output. Apart from the rounding fault, these runs were not kept as tests. Two missing
resets (``cal_fail``, and the falling-edge half of the dual-edge register) gave 4 and 280 unknown output
bits in the reset test.

Implementation
--------------

The controller is laid out by the kit's stock OpenROAD-flow-scripts
(``$FLOW_HOME``, platform ihp-sg13g2, sg13g2_stdcell) from the RTL to the
finished GDS. ``flow/run.sh`` runs the flow with ``flow/config.mk`` and the
constraints in ``flow/hibsar_ctrl.sdc``, checks the GDS with the platform's
KLayout deck, and prints the figures of the three controller rows of the
specification: ``violations``, ``setup_slack_ns`` and ``hold_slack_ns``. It is
the ``flow`` bench of ``signoff/hibsar.toml`` and works in ``$SIGNOFF_DIR``.
``make flow`` runs it in ``build/flow``. Synthesis reads the RTL through the
slang front end, because the flow's default front end rejects the casts. The
flow's ``make lvs`` is not run, because it fails as installed.

.. list-table:: Flow settings
   :header-rows: 1

   * - Step
     - Setting
   * - timing
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of sg13g2_stdcell, timed together at every step, hold repaired with 0.05 ns of margin
   * - floorplan
     - core utilisation 40 % before repair, placement density 0.6
   * - clock tree
     - sg13g2_buf_2 only, at most 8 sinks a cluster, buffers every 100 um, then timing is repaired
   * - routing
     - Metal2 to Metal5, tracks at 0.48 um (x) and 0.42 um (y) on Metal1 to Metal5, global routing capacity reduced by 30 %
   * - fill
     - sg13g2_fill cells only, no decap cells
   * - DRC
     - the platform's minimal KLayout deck without its density rules, which apply to the whole chip after its fill

.. list-table:: Constraints
   :header-rows: 1

   * - Ports or paths
     - Constraint
   * - ``clk``
     - 80 MHz. A path from one clock edge to the opposite edge has 0.625 ns less setup time, which covers 45 % to 55 % duty. Driven by sg13g2_buf_8.
   * - every path
     - derate of 0.95 early and 1.05 late on cells and nets
   * - ``cmp_p``, ``cmp_n``
     - valid at most 3.0 ns after ``cmp_clk`` rises at its port, and held until ``cmp_clk`` falls. Driven by sg13g2_inv_1.
   * - ``pd``, ``cal``, ``cal_load``, ``rst_n``, ``cal_word_in``
     - at most 5 ns to the first register, no hold check. The first three and the reset release enter synchronisers, and ``cal_word_in`` is stable for four cycles around its load at the third rising edge after ``cal_load`` rises. Driven by sg13g2_buf_2.
   * - ``pre``, ``track``, ``top_rst``, ``sleep``, ``tsg_en``, ``tsg_pulse``, ``up_*``, ``down_bar_*``, ``hold_bar_*``
     - valid at least 5.0 ns before ``cmp_clk`` rises at its port, because the DAC's settling row is judged 5 ns after the switch edge, and unchanged until it rises. 30 fF of load.
   * - ``cmp_clk``
     - 40 fF of load, the comparator's tail and reset gates
   * - ``dout``, ``dvalid``, ``raw``, ``cal_word``, ``cal_busy``, ``cal_fail``
     - valid at most 6.25 ns after the rising edge, half a period for the chip's own logic. 20 fF of load.

The tree builder treats the clock gates and the AND gate that makes ``cmp_clk``
as sinks of their own and balances their latency against the registers behind
the gates with delay buffers, 31 of them in the run below. ``cmp_clk`` must
leave with about the latency of the gated drive registers, because the decision
from ``cmp_p`` to the falling-edge registers and the drive from them to the
ports share one half period. Without the delay buffers, or with the AND gate on
a leaf of the free tree as the ungated controller had it, the drive outputs
missed their 5 ns (Design failures, Controller power). sg13g2_buf_2 alone gives
the tree of least power that meets timing.

OpenSTA infers no gating check on the AND gate, because its output drives only
the port. Its enable changes at the falling edge in a register on the free
clock, while the gate's clock input is low.

``violations`` counts the detailed router's DRC errors, the nets that break the
antenna rule after routing and the markers of the KLayout deck. The slack
figures are the worst over every path group (register paths, ports, recovery
and removal, the bounds on the asynchronous inputs) at either corner, on the
parasitics that the flow extracts from the routed layout.

.. list-table:: Results, ``flow`` bench, clean-clone CI run of commit 7cd454d
   :header-rows: 1

   * - Figure
     - slow
     - fast
     - Row
   * - worst setup slack (ns)
     - 0.126
     - 0.510
     - 0.126, at least 0
   * - worst hold slack (ns)
     - 0.079
     - 0.026
     - 0.026, at least 0
   * - routing DRC errors, antenna nets, KLayout markers
     -
     -
     - 0, 0 and 0, at most 0 in all

The worst setup path runs from ``cmp_p`` to a falling-edge register of group 10,
and the worst hold path from a rising-edge drive register to ``down_bar_p[6]``,
whose change at a rising edge may not come before ``cmp_clk`` rises. The hold
repair stops 0.026 ns above zero at the fast corner, short of its 0.05 ns
margin. The layout has 1987 standard cells without fillers (217 flip-flops, 17
clock gates, 139 clock buffers of which 31 are delay buffers, and 399 buffers
for ports and timing) on a die of 278.4 um by 278.4 um, with a core of
58758 um2 at 47.8 % utilisation. The clocks were gated in this layout; the
ungated controller of commit 81fe795 had 1805 cells and a setup slack of 0.114
ns and a hold slack of 0.060 ns.

Power in operation
------------------

``flow/run.sh`` ends with ``python3 -m hibsar.power``, which measures the
controller's power on its routed layout. OpenSTA (``flow/power.tcl``) writes the
delays of the routed design at the typical Liberty (1.20 V, 25 C) with the
routed parasitics into an SDF. Icarus simulates the routed netlist with the
kit's cell models and that SDF in ``benches/power_tb.sv``, which drives only the
controller's ports, and dumps a window of 32 whole frames in each scenario.
OpenSTA then reads each dump with the same Liberty, parasitics and constraints
and reports the power of the whole design.

The bench resets the controller in power-down, loads the word of the model's
calibration and wakes it. Its comparator plays the model's decisions (array gap
2.5 codes, comparator noise, fixed seed), as the bench against the model does.
The three scenarios are conversions at 5 MS/s of a full-scale sine with five
periods in the window, a calibration whose window holds its first 32 step
frames, and power-down with the clock running. At every rising edge the bench
checks for unknown outputs and the power-down levels, and at every ``dvalid`` it
checks ``raw`` and ``dout`` against the model. A failed check, a delay that
Icarus cannot annotate, or fewer than 90 % of the pins with activity from the
dump fails the run.

Icarus's ``$sdf_annotate`` splits every instance path at its dots, escaped or
not, so the escaped register instances (``drive_reg.fall_q[0]$_DFF_NN0_``) are
renamed in the netlist and SDF that Icarus reads, and the dump gets their names
back before OpenSTA reads it. Icarus runs no timing checks, so a race would only
show in the output checks. The bench also passes without the SDF.

.. list-table:: Power of the routed controller (uW), before gating (commit c5c9996, one run of ``hibsar.power`` outside CI) and after (clean-clone CI run of commit 7cd454d)
   :header-rows: 1

   * - Scenario
     - Total
     - Clock network
     - Sequential
     - Combinational
   * - converting at 5 MS/s, before gating
     - 2256
     - 944
     - 1066
     - 246
   * - calibrating, before gating
     - 2244
     - 944
     - 1060
     - 240
   * - power-down, clock running, before gating
     - 1932
     - 939
     - 993
     - 0.2
   * - converting at 5 MS/s, gated
     - 621.6
     - 224.5
     - 232.4
     - 164.6
   * - calibrating, gated
     - 599.6
     -
     -
     -
   * - power-down, clock running, gated
     - 228.7
     -
     -
     -

Leakage is below 0.4 uW in every scenario, and every pin takes its activity
from the dump. The clock network includes the clock gates, and the sequential
part is the flip-flops. Before gating, the flip-flops' clock pins and the clock
tree drew almost all of the power of conversion. After it, the free clock alone
draws 228.7 uW, which is the floor of a controller clocked at 80 MHz
and lies above the 200 uW of the row ``controller_power`` (Design failures,
Controller power).

OpenSTA's figure was checked once, outside CI, against a transient of the routed
netlist on the kit's cell netlists at tt (``make power_check``, which runs
``python3 -m hibsar.power_check FLOW_FOLDER --frames N``). ``hibsar.gates``
converts ``6_final.v`` into a subcircuit, and each net gets the total
capacitance of its ``*D_NET`` in the SPEF (wire to ground and couplings, as
OpenSTA sums them) as one capacitor to ground at its node. The output ports
carry the loads of the routed constraints, and vdd is 1.20 V at 25 C. The
converting scenario of the power bench runs once more in Icarus with a second
top module, ``benches/power_stimulus_log.sv``, which logs the controller's
inputs as the bench drives them, the comparator's answers included. The deck
replays them as PWL sources whose 100 ps edges are centred on the logged times,
from the reset to the end of the window, and OpenSTA reads the dump of the same
window from that Icarus run. The window starts after the first conversion
frame. The simulator integrates the supply's charge on a capacitor, and the
power is that charge times vdd over the window. The run gives no figure unless
``raw`` and ``dout`` at every ``dvalid`` of the transient equal the model's codes.

.. list-table:: Power of the routed controller of attempt 2 (Design failures, Controller power) converting at 5 MS/s, tt, 1.20 V, 25 C, outside CI
   :header-rows: 1

   * - Window
     - OpenSTA (uW)
     - Transistors (uW)
   * - second frame after wake-up (442.75 to 642.75 ns)
     - 668.5
     - not finished
   * - second and third frames
     - 668.4
     -
   * - 32 frames of ``hibsar.power``
     - 669.3
     -

The transient of the conversion window has not finished. The run of 648 ns was
stopped after about 97 minutes of one core, at 343 ns, to free the core for a CI
run, and a whole run takes about 3.5 hours, so the check has no transistor figure
for conversion yet and stands on the pending list. Two shorter windows before
wake-up were compared by hand with the check's deck, outside CI, on the same
layout: in reset with the clock running (10 to 35 ns) OpenSTA gives 253.6 uW and
the transistors 201.7 uW (0.795 of it), and in power-down after the word load
with the clock running (42.75 to 192.75 ns) 295.7 uW against 223.3 uW (0.755,
and 221.7 uW with the trapezoidal rule at steps of 100 ps). Every output bit
sampled there matched Icarus. The transient leaves out the wires' resistance,
puts the couplings between nets to ground, and drives the input ports from ideal
sources, whose pin and net charge OpenSTA does not count either. OpenSTA takes
the cells' internal power from the Liberty tables at the slews that it computes,
where the transient has the cells' own short-circuit and internal currents.

Drive of the analog lines
-------------------------

Each line to the analog blocks leaves the controller through the cell that the
flow placed on its port, and the benches drive it as that cell does. An ideal
source with 50 ps edges (the d_cosim output bridge in the whole-circuit benches,
a PWL source in ``sampler_settle``, ``dac_settle``, ``tsg``, ``offset`` and
``top_leak``)
drives the line through the cell's output resistance at the corner and the
route's resistance, and the line carries the route's capacitance on the kit's
wire-load model ``cparasitic``, which follows the corner's capacitance. The
receiving gates are those of the analog netlists. A resistance stands in for the
cell, because a transistor copy of every driver would more than double the run
time of the whole circuit.

The output resistance is the one through which the benches' 50 ps ramp gives the
same growth of the 50 % delay from 5 fF to 30 fF of load as the cell gives in
ngspice, on the kit's cell netlist at the corner's process, supply and
temperature. Rise and fall are measured apart, and each line takes the larger.
The route's capacitance is that of the port's net in the flow's SPEF file,
coupling capacitance taken to ground, and its resistance that of the resistor
path from the driving pin to the port.

.. list-table:: Drivers of the analog lines in the routed layout of the clock-gated controller (``benches/controller_lines.csv``)
   :header-rows: 1

   * - Cell
     - Lines
     - Output resistance, rise and fall (Ohm): tt, slow, fast
     - Route
   * - sg13g2_buf_1
     - 70 lines, among them ``pre``, ``track``, ``top_rst``, ``cmp_clk``, ``sleep`` and ``tsg_pulse``
     - 4232 and 3455, 5573 and 4647, 2976 and 2636
     - 1.5 to 10.6 fF (10.6 fF on ``sleep``, 3.4 fF on ``pre``, 1.9 fF on ``top_rst``), 29 to 86 Ohm
   * - sg13g2_buf_8
     - ``up_p10``, ``down_bar_n2``
     - 511 and 513, 696 and 718, 364 and 362
     - 17.5 and 9.9 fF, 73 and 83 Ohm
   * - sg13g2_dlygate4sd3_1
     - ``tsg_en``, a delay cell of the hold repair
     - 4671 and 4439, 5894 and 5531, 3544 and 3569
     - 3.3 fF, 70 Ohm

``python3 -m hibsar.drive FOLDER`` (``make lines`` after ``make flow``) reads
``6_final.v`` and ``6_final.spef`` of the flow run in ``FOLDER``, measures each
driving cell at the tt, slow and fast corners of
``signoff/hibsar.limits.toml``, and writes ``benches/controller_lines.csv``,
which the command benches read by the corner's name, and
``benches/controller_lines.sp``, which the plain decks include. A plain deck
knows its corner only by vdd, so that file takes the slow corner's resistance
below 1.17 V and the fast corner's above 1.26 V. At the crossings, fast devices
at 1.14 V are therefore driven with the slow corner's resistance. Both files are
committed and must be generated again whenever the flow's netlist changes. At
its end ``flow/run.sh`` compares the committed table with its own run, and the
``flow`` bench fails, naming the generator, when a port's driving cell differs
or its route capacitance moves by more than 20 % and more than 1 fF.
