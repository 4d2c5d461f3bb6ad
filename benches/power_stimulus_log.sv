`timescale 1ns/1ps

// Beside power_tb as a second top module: it writes the levels of the controller's inputs at the end of
// every time step in which one of them changes, so that a transistor deck can replay them. The levels at
// time 0 are written once, after the bench's own start.

module power_stimulus_log;

  int fd;

  initial begin
    string path;
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "power_stimulus_log needs +stimulus=");
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    $timeformat(-12, 0, "", 0);
    $fdisplay(fd, "time_ps clk rst_n pd cal cal_load cal_word_in cmp_p cmp_n");
    $fstrobe(fd, "%0t %b %b %b %b %b %b %b %b", $realtime, power_tb.clk, power_tb.rst_n, power_tb.pd, power_tb.cal,
             power_tb.cal_load, power_tb.cal_word_in, power_tb.cmp_p, power_tb.cmp_n);
  end

  always @(power_tb.clk or power_tb.rst_n or power_tb.pd or power_tb.cal or power_tb.cal_load or power_tb.cal_word_in
           or power_tb.cmp_p or power_tb.cmp_n)
    if ($realtime > 0) $fstrobe(fd, "%0t %b %b %b %b %b %b %b %b", $realtime, power_tb.clk, power_tb.rst_n, power_tb.pd, power_tb.cal,
             power_tb.cal_load, power_tb.cal_word_in, power_tb.cmp_p, power_tb.cmp_n);

endmodule
