* three inverters in a ring never settle
.subckt standby_ring clk rst_n pd a vdd vss
xfirst b a vdd vss sg13g2_inv_1
xsecond c b vdd vss sg13g2_inv_1
xthird a c vdd vss sg13g2_inv_1
.ends standby_ring
