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
