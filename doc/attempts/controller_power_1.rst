Controller power, attempt 1
===========================

:Row: controller_power (at most 200 uW at tt, converting at 5 MS/s)
:Bench: ``flow/run.sh`` outside CI on the RTL of this attempt, then ``python3 -m hibsar.power`` on its routed layout (typical Liberty, routed parasitics, activity of the routed netlist in Icarus with the routed delays)
:Figure: 1041.8 uW converting (clock network 502.5, sequential 246.9, combinational 292.4), 1035.1 uW calibrating, 463.7 uW in power-down with the clock running

The gating that the architecture describes. Each capacitor group's falling-edge drive flops have their own latch clock gate (sg13g2_slgcp_1), opened for cycle 3 and the group's decision cycle, and every group's rising-edge drive flops share one gate, opened at frame starts and on entry to power-down. The other drive lines (pre, track, top_rst, tsg_pulse), the ``code`` register, the results (raw, dout, last_code) and the frame, calibration and word registers each have their own gate. Every enable is decoded from the frame counter, ``sleep``, ``pd_sync`` and the synchronised requests, never from ``cmp_p``. The flow's clock-tree timing repair is on, and the comparator clock gate stays where the tree builder puts it, behind delay buffers that balance it against the gated registers (setup 0.221 ns at slow, hold 0.081 ns at fast). Before gating the routed controller drew 2256.4 uW converting (clock network 944.3, sequential 1066.3, combinational 245.8) and 1932.3 uW in power-down with the clock running.

The tree builder's clock buffers are sg13g2_buf_8 and sg13g2_buf_16, and 24 delay buffers run at the full clock rate, 177 uW between them. The free clock alone (power down, clock running) draws 464 uW, more than twice the limit.
