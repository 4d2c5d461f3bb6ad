* a flop that takes pd on a rising clock, its inverse, and a nand of the two
.subckt standby_small clk rst_n pd y z vdd vss
xflop q clk pd rst_n vdd vss sg13g2_dfrbpq_1
xinvert y q vdd vss sg13g2_inv_1
xgate z q y vdd vss sg13g2_nand2_1
.ends standby_small
