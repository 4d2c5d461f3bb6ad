Controller power, attempt 3
===========================

:Row: controller_power (at most 200 uW at tt, converting at 5 MS/s)
:Bench: ``flow/run.sh`` outside CI on the RTL of attempt 2 with this tree, then ``python3 -m hibsar.power`` on its routed layout (typical Liberty, routed parasitics, activity of the routed netlist in Icarus with the routed delays)
:Figure: 621.6 uW converting (clock network 224.5, sequential 232.5, combinational 164.6), 599.6 uW calibrating, 228.7 uW in power-down with the clock running (best)

Attempt 2 with the clock tree built from sg13g2_buf_2 alone. The tree needs 31 delay buffers instead of 20 but draws 224.5 uW instead of 267.3 uW, and timing holds (setup slack 0.126 ns at slow, hold slack 0.026 ns at fast). The same RTL with sg13g2_buf_4 and sg13g2_buf_8 drew 822.9 uW. Built without insertion delay (sg13g2_buf_2 and sg13g2_buf_4), the tree has no delay buffers and the controller drew 578.3 uW, but ``tsg_pulse`` then missed its 5 ns before ``cmp_clk`` by 0.194 ns at slow, so that tree was not kept.

In power-down with the clock running the controller still draws 228.7 uW: 31 delay buffers 71.1 uW, the rest of the tree 64.7 uW, the 14 flip-flops on the free clock and the comparator's enable 70.8 uW, and the 17 clock gates 20.1 uW. With the clocks as they are, this floor alone is above the limit, and conversion adds about 393 uW: 164.6 uW of logic, most of it in the fan-out of ``cmp_p`` and the drive lines' next-state logic, and the gated registers and branches. A controller of at most 200 uW needs far fewer sinks on the free clock and no delay buffers, which the SAR loop timed by the comparator's own ready signal would give.
