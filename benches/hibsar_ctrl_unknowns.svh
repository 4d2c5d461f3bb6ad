function automatic int unknown_outputs();
  logic [100:0] outputs = {pre, track, top_rst, cmp_clk, sleep, tsg_en, tsg_pulse,
                           up_p, down_bar_p, hold_bar_p, up_n, down_bar_n, hold_bar_n,
                           dout, dvalid, raw, cal_word, cal_busy, cal_fail};
  int count = 0;
  if ($isunknown(outputs))
    for (int i = 0; i < 101; i++)
      if ($isunknown(outputs[i])) count++;
  return count;
endfunction
