.subckt hibsar vinp vinn vref vcm vdd vss pre track top_rst cmp_clk sleep tsg_en tsg_pulse up_p0
+ up_p1 up_p2 up_p3 up_p4 up_p5 up_p6 up_p7 up_p8 up_p9 up_p10 dn_p0 dn_p1 dn_p2 dn_p3 dn_p4 dn_p5
+ dn_p6 dn_p7 dn_p8 dn_p9 dn_p10 hold_p0 hold_p1 hold_p2 hold_p3 hold_p4 hold_p5 hold_p6 hold_p7
+ hold_p8 hold_p9 hold_p10 up_n0 up_n1 up_n2 up_n3 up_n4 up_n5 up_n6 up_n7 up_n8 up_n9 up_n10 dn_n0
+ dn_n1 dn_n2 dn_n3 dn_n4 dn_n5 dn_n6 dn_n7 dn_n8 dn_n9 dn_n10 hold_n0 hold_n1 hold_n2 hold_n3
+ hold_n4 hold_n5 hold_n6 hold_n7 hold_n8 hold_n9 hold_n10 cmp_p cmp_n

* positive side
xsampler_p vinp pre track sleep bot_p_s bot_p_m5 bot_p_m4 bot_p_m3 bot_p_m2 bot_p_m1 bot_p_m0 vdd vss sampler
xcdac_p topp midp bot_p_m5 bot_p_m4 bot_p_m3 bot_p_m2 bot_p_m1 bot_p_m0 bot_p_s
+ bot_p_l3 bot_p_l2 bot_p_l1 bot_p_l0 vcm vss cdac
xreset_top_p topp vcm top_rst vdd vss top_switch
xreset_mid_p midp vcm top_rst vdd vss top_switch
xswitch_p_m0 bot_p_m0 up_p0 dn_p0 hold_p0 vref vcm vdd vss dac_switch size=1
xswitch_p_m1 bot_p_m1 up_p1 dn_p1 hold_p1 vref vcm vdd vss dac_switch size=2
xswitch_p_m2 bot_p_m2 up_p2 dn_p2 hold_p2 vref vcm vdd vss dac_switch size=4
xswitch_p_m3 bot_p_m3 up_p3 dn_p3 hold_p3 vref vcm vdd vss dac_switch size=8
xswitch_p_m4 bot_p_m4 up_p4 dn_p4 hold_p4 vref vcm vdd vss dac_switch size=16
xswitch_p_m5 bot_p_m5 up_p5 dn_p5 hold_p5 vref vcm vdd vss dac_switch size=32
xswitch_p_s bot_p_s up_p6 dn_p6 hold_p6 vref vcm vdd vss dac_switch size=1
xswitch_p_l0 bot_p_l0 up_p7 dn_p7 hold_p7 vref vcm vdd vss dac_switch size=1
xswitch_p_l1 bot_p_l1 up_p8 dn_p8 hold_p8 vref vcm vdd vss dac_switch size=2
xswitch_p_l2 bot_p_l2 up_p9 dn_p9 hold_p9 vref vcm vdd vss dac_switch size=4
xswitch_p_l3 bot_p_l3 up_p10 dn_p10 hold_p10 vref vcm vdd vss dac_switch size=8
xwire_top_p topp vss cparasitic c=4f $ array to comparator

* negative side
xsampler_n vinn pre track sleep bot_n_s bot_n_m5 bot_n_m4 bot_n_m3 bot_n_m2 bot_n_m1 bot_n_m0 vdd vss sampler
xcdac_n topn midn bot_n_m5 bot_n_m4 bot_n_m3 bot_n_m2 bot_n_m1 bot_n_m0 bot_n_s
+ bot_n_l3 bot_n_l2 bot_n_l1 bot_n_l0 vcm vss cdac
xreset_top_n topn vcm top_rst vdd vss top_switch
xreset_mid_n midn vcm top_rst vdd vss top_switch
xswitch_n_m0 bot_n_m0 up_n0 dn_n0 hold_n0 vref vcm vdd vss dac_switch size=1
xswitch_n_m1 bot_n_m1 up_n1 dn_n1 hold_n1 vref vcm vdd vss dac_switch size=2
xswitch_n_m2 bot_n_m2 up_n2 dn_n2 hold_n2 vref vcm vdd vss dac_switch size=4
xswitch_n_m3 bot_n_m3 up_n3 dn_n3 hold_n3 vref vcm vdd vss dac_switch size=8
xswitch_n_m4 bot_n_m4 up_n4 dn_n4 hold_n4 vref vcm vdd vss dac_switch size=16
xswitch_n_m5 bot_n_m5 up_n5 dn_n5 hold_n5 vref vcm vdd vss dac_switch size=32
xswitch_n_s bot_n_s up_n6 dn_n6 hold_n6 vref vcm vdd vss dac_switch size=1
xswitch_n_l0 bot_n_l0 up_n7 dn_n7 hold_n7 vref vcm vdd vss dac_switch size=1
xswitch_n_l1 bot_n_l1 up_n8 dn_n8 hold_n8 vref vcm vdd vss dac_switch size=2
xswitch_n_l2 bot_n_l2 up_n9 dn_n9 hold_n9 vref vcm vdd vss dac_switch size=4
xswitch_n_l3 bot_n_l3 up_n10 dn_n10 hold_n10 vref vcm vdd vss dac_switch size=8
xwire_top_n topn vss cparasitic c=4f $ array to comparator

* shared
xcomparator topn topp cmp_clk cmp_p cmp_n vdd vss comparator
xdecoupling vref vcm vss decoupling
xstaircase topp tsg_pulse tsg_en vref vcm vdd vss staircase
.ends hibsar
