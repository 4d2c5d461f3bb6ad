logic clk = 1'b0;
logic rst_n = 1'b1;
logic pd = 1'b0;
logic cal = 1'b0;
logic cal_load = 1'b0;
logic [3:0] cal_word_in = '0;
logic cmp_p = 1'b0;
logic cmp_n = 1'b1;
