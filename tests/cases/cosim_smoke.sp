d_cosim smoke test of the hibsar controller

* cal_word_in = 3 is loaded at 100 ns, and the comparator reads high until 700 ns
vclk clk 0 pulse(0 1.2 5n 100p 100p 6.15n 12.5n)
vrst rst_n 0 pwl(0 0 36n 0 36.1n 1.2)
vpd pd 0 0
vcal cal 0 0
vword3 word3 0 0
vword2 word2 0 0
vword1 word1 0 1.2
vword0 word0 0 1.2
vload cal_load 0 pwl(0 0 100n 0 100.1n 1.2)
vcmpp cmp_p 0 pwl(0 1.2 700n 1.2 700.1n 0)
vcmpn cmp_n 0 pwl(0 0 700n 0 700.1n 1.2)

ain [clk rst_n pd cal word3 word2 word1 word0 cal_load cmp_p cmp_n]
+ [d_clk d_rst_n d_pd d_cal d_word3 d_word2 d_word1 d_word0 d_cal_load d_cmp_p d_cmp_n] to_logic
.model to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=50p fall_delay=50p

actrl [d_clk d_rst_n d_pd d_cal d_word3 d_word2 d_word1 d_word0 d_cal_load d_cmp_p d_cmp_n]
+ [
+ pre track top_rst cmp_clk sleep tsg_en tsg_pulse up_p10 up_p9 up_p8 up_p7 up_p6 up_p5 up_p4 up_p3
+ up_p2 up_p1 up_p0 up_n10 up_n9 up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 up_n0 down_bar_p10
+ down_bar_p9 down_bar_p8 down_bar_p7 down_bar_p6 down_bar_p5 down_bar_p4 down_bar_p3 down_bar_p2
+ down_bar_p1 down_bar_p0 down_bar_n10 down_bar_n9 down_bar_n8 down_bar_n7 down_bar_n6 down_bar_n5
+ down_bar_n4 down_bar_n3 down_bar_n2 down_bar_n1 down_bar_n0 hold_bar_p10 hold_bar_p9 hold_bar_p8
+ hold_bar_p7 hold_bar_p6 hold_bar_p5 hold_bar_p4 hold_bar_p3 hold_bar_p2 hold_bar_p1 hold_bar_p0
+ hold_bar_n10 hold_bar_n9 hold_bar_n8 hold_bar_n7 hold_bar_n6 hold_bar_n5 hold_bar_n4 hold_bar_n3
+ hold_bar_n2 hold_bar_n1 hold_bar_n0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ dvalid raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0 cal_word3 cal_word2 cal_word1
+ cal_word0 cal_busy cal_fail
+ ] hibsar
.model hibsar d_cosim simulation="ivlng" sim_args=["hibsar_cosim.vvp"] delay=300p

aout [dvalid sleep raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0]
+ [v_dvalid v_sleep v_raw10 v_raw9 v_raw8 v_raw7 v_raw6 v_raw5 v_raw4 v_raw3 v_raw2 v_raw1 v_raw0 v_dout9 v_dout8 v_dout7 v_dout6 v_dout5 v_dout4 v_dout3 v_dout2 v_dout1 v_dout0] to_analog
.model to_analog dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p

.control
set num_threads=1
save v(v_dvalid) v(v_sleep) v(v_raw10) v(v_raw9) v(v_raw8) v(v_raw7) v(v_raw6) v(v_raw5) v(v_raw4) v(v_raw3) v(v_raw2) v(v_raw1) v(v_raw0) v(v_dout9) v(v_dout8) v(v_dout7) v(v_dout6) v(v_dout5) v(v_dout4) v(v_dout3) v(v_dout2) v(v_dout1) v(v_dout0)
tran 50p 1u
let raw_code = v(v_raw10)*1024 + v(v_raw9)*512 + v(v_raw8)*256 + v(v_raw7)*128 + v(v_raw6)*64 + v(v_raw5)*32 + v(v_raw4)*16 + v(v_raw3)*8 + v(v_raw2)*4 + v(v_raw1)*2 + v(v_raw0)*1
let dout_code = v(v_dout9)*512 + v(v_dout8)*256 + v(v_dout7)*128 + v(v_dout6)*64 + v(v_dout5)*32 + v(v_dout4)*16 + v(v_dout3)*8 + v(v_dout2)*4 + v(v_dout1)*2 + v(v_dout0)*1
meas tran wake when v(v_sleep)=0.5 fall=1
meas tran strobe1 when v(v_dvalid)=0.5 rise=1
meas tran strobe2 when v(v_dvalid)=0.5 rise=2
meas tran strobe3 when v(v_dvalid)=0.5 rise=3
meas tran strobe4 when v(v_dvalid)=0.5 rise=4
meas tran raw1 find raw_code when v(v_dvalid)=0.5 fall=1
meas tran dout1 find dout_code when v(v_dvalid)=0.5 fall=1
meas tran raw2 find raw_code when v(v_dvalid)=0.5 fall=2
meas tran dout2 find dout_code when v(v_dvalid)=0.5 fall=2
meas tran raw3 find raw_code when v(v_dvalid)=0.5 fall=3
meas tran dout3 find dout_code when v(v_dvalid)=0.5 fall=3
meas tran raw4 find raw_code when v(v_dvalid)=0.5 fall=4
meas tran dout4 find dout_code when v(v_dvalid)=0.5 fall=4
.endc
.end
