Controller power, attempt 2
===========================

:Row: controller_power (at most 200 uW at tt, converting at 5 MS/s)
:Bench: ``flow/run.sh`` outside CI on the RTL of this attempt, then ``python3 -m hibsar.power`` on its routed layout (typical Liberty, routed parasitics, activity of the routed netlist in Icarus with the routed delays)
:Figure: 669.3 uW converting (clock network 267.3, sequential 233.8, combinational 168.1), 646.9 uW calibrating, 257.8 uW in power-down with the clock running

Attempt 1 with three changes. Each decision is written into its own bit of ``code`` instead of being shifted in, so the result, crossing and count logic sees one bit change a cycle. ``sleep`` moves to the frame group's gate and ``dvalid`` to the results' gate, which leaves the cycle counter, the synchronisers and the two edge detectors on the free clock. The clock tree is built from sg13g2_buf_2 and sg13g2_buf_4 only. Setup slack is 0.009 ns at slow and hold slack 0.051 ns at fast, the worst setup path running from ``cmp_p`` to a group's falling-edge flop.

In power-down with the clock running, 257.8 uW remains: 20 delay buffers 75.7 uW, the rest of the tree 88.5 uW, the 14 flip-flops on the free clock and the comparator's enable 71.3 uW, and the 17 clock gates 20.3 uW. That is the floor of the clocked scheme on this tree, and it is already above the limit. Other trees were tried on the way and broke the comparator's timing. With the comparator clock gate moved onto a leaf of the register tree, as the ungated controller had it, which also removes the delay buffers in front of it, the RTL of attempt 1 gave -0.287 ns of setup slack at slow. Gated branches of at most eight loads driven by their gate without buffers gave -0.181 ns with that move (RTL of attempt 1) and -0.042 ns without it (this RTL). The decision from ``cmp_p`` to the falling-edge flops and the drive from those flops to the ports share one half period, so the comparator clock's latency must match the gated registers' within about 0.2 ns, and the delay buffers are what matches it.
