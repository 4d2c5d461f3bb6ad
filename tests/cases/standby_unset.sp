* a flop that holds its own output, with its clear tied off: reset never sets it
.subckt standby_unset clk rst_n pd q vdd vss
xtie high vdd vss sg13g2_tiehi
xflop q clk q high vdd vss sg13g2_dfrbpq_1
.ends standby_unset
