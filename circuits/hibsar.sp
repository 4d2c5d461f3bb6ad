.subckt hibsar vinp vinn vref vcm vdd vss pre track top_rst cmp_clk sleep tsg_en tsg_pulse up_p0
+ up_p1 up_p2 up_p3 up_p4 up_p5 up_p6 up_p7 up_p8 up_p9 up_p10 down_bar_p0 down_bar_p1 down_bar_p2
+ down_bar_p3 down_bar_p4 down_bar_p5 down_bar_p6 down_bar_p7 down_bar_p8 down_bar_p9 down_bar_p10
+ hold_bar_p0 hold_bar_p1 hold_bar_p2 hold_bar_p3 hold_bar_p4 hold_bar_p5 hold_bar_p6 hold_bar_p7
+ hold_bar_p8 hold_bar_p9 hold_bar_p10 up_n0 up_n1 up_n2 up_n3 up_n4 up_n5 up_n6 up_n7 up_n8 up_n9
+ up_n10 down_bar_n0 down_bar_n1 down_bar_n2 down_bar_n3 down_bar_n4 down_bar_n5 down_bar_n6
+ down_bar_n7 down_bar_n8 down_bar_n9 down_bar_n10 hold_bar_n0 hold_bar_n1 hold_bar_n2 hold_bar_n3
+ hold_bar_n4 hold_bar_n5 hold_bar_n6 hold_bar_n7 hold_bar_n8 hold_bar_n9 hold_bar_n10 cmp_p cmp_n

* positive side
xsampler_p vinp pre track sleep bot_p_s bot_p_m5 bot_p_m4 bot_p_m3 bot_p_m2 bot_p_m1 bot_p_m0 vdd vss sampler
xcdac_p topp midp bot_p_m5 bot_p_m4 bot_p_m3 bot_p_m2 bot_p_m1 bot_p_m0 bot_p_s
+ bot_p_l3 bot_p_l2 bot_p_l1 bot_p_l0 vcm vss cdac
xreset_top_p topp vcm top_rst vdd vss top_switch
xreset_mid_p midp vcm top_rst vdd vss top_switch
xswitch_p_m0 bot_p_m0 up_p0 down_bar_p0 hold_bar_p0 vref vcm vdd vss dac_switch size=1
xswitch_p_m1 bot_p_m1 up_p1 down_bar_p1 hold_bar_p1 vref vcm vdd vss dac_switch size=2
xswitch_p_m2 bot_p_m2 up_p2 down_bar_p2 hold_bar_p2 vref vcm vdd vss dac_switch size=4
xswitch_p_m3 bot_p_m3 up_p3 down_bar_p3 hold_bar_p3 vref vcm vdd vss dac_switch size=8
xswitch_p_m4 bot_p_m4 up_p4 down_bar_p4 hold_bar_p4 vref vcm vdd vss dac_switch size=16
xswitch_p_m5 bot_p_m5 up_p5 down_bar_p5 hold_bar_p5 vref vcm vdd vss dac_switch size=32
xswitch_p_s bot_p_s up_p6 down_bar_p6 hold_bar_p6 vref vcm vdd vss dac_switch size=1
xswitch_p_l0 bot_p_l0 up_p7 down_bar_p7 hold_bar_p7 vref vcm vdd vss dac_switch size=1
xswitch_p_l1 bot_p_l1 up_p8 down_bar_p8 hold_bar_p8 vref vcm vdd vss dac_switch size=2
xswitch_p_l2 bot_p_l2 up_p9 down_bar_p9 hold_bar_p9 vref vcm vdd vss dac_switch size=4
xswitch_p_l3 bot_p_l3 up_p10 down_bar_p10 hold_bar_p10 vref vcm vdd vss dac_switch size=8
xwire_top_p topp vss cparasitic c=4f $ array to comparator

* negative side
xsampler_n vinn pre track sleep bot_n_s bot_n_m5 bot_n_m4 bot_n_m3 bot_n_m2 bot_n_m1 bot_n_m0 vdd vss sampler
xcdac_n topn midn bot_n_m5 bot_n_m4 bot_n_m3 bot_n_m2 bot_n_m1 bot_n_m0 bot_n_s
+ bot_n_l3 bot_n_l2 bot_n_l1 bot_n_l0 vcm vss cdac
xreset_top_n topn vcm top_rst vdd vss top_switch
xreset_mid_n midn vcm top_rst vdd vss top_switch
xswitch_n_m0 bot_n_m0 up_n0 down_bar_n0 hold_bar_n0 vref vcm vdd vss dac_switch size=1
xswitch_n_m1 bot_n_m1 up_n1 down_bar_n1 hold_bar_n1 vref vcm vdd vss dac_switch size=2
xswitch_n_m2 bot_n_m2 up_n2 down_bar_n2 hold_bar_n2 vref vcm vdd vss dac_switch size=4
xswitch_n_m3 bot_n_m3 up_n3 down_bar_n3 hold_bar_n3 vref vcm vdd vss dac_switch size=8
xswitch_n_m4 bot_n_m4 up_n4 down_bar_n4 hold_bar_n4 vref vcm vdd vss dac_switch size=16
xswitch_n_m5 bot_n_m5 up_n5 down_bar_n5 hold_bar_n5 vref vcm vdd vss dac_switch size=32
xswitch_n_s bot_n_s up_n6 down_bar_n6 hold_bar_n6 vref vcm vdd vss dac_switch size=1
xswitch_n_l0 bot_n_l0 up_n7 down_bar_n7 hold_bar_n7 vref vcm vdd vss dac_switch size=1
xswitch_n_l1 bot_n_l1 up_n8 down_bar_n8 hold_bar_n8 vref vcm vdd vss dac_switch size=2
xswitch_n_l2 bot_n_l2 up_n9 down_bar_n9 hold_bar_n9 vref vcm vdd vss dac_switch size=4
xswitch_n_l3 bot_n_l3 up_n10 down_bar_n10 hold_bar_n10 vref vcm vdd vss dac_switch size=8
xwire_top_n topn vss cparasitic c=4f $ array to comparator

* shared
xcomparator topn topp cmp_clk cmp_p cmp_n vdd vss comparator
xdecoupling vref vcm vss decoupling
xstaircase topp tsg_pulse tsg_en vref vcm vdd vss staircase
.ends hibsar
