logic pre, track, top_rst, cmp_clk, sleep, tsg_en, tsg_pulse;
logic [10:0] up_p, down_bar_p, hold_bar_p, up_n, down_bar_n, hold_bar_n;
logic [9:0] dout;
logic dvalid;
logic [10:0] raw;
logic [3:0] cal_word;
logic cal_busy, cal_fail;
