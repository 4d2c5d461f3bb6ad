// The controller's outputs in power-down and reset: top plates held on vcm, every bottom-plate switch on
// vcm, sampler and comparator stopped, staircase off.
function automatic bit asleep_ok();
  return top_rst && hold_bar_p == '0 && hold_bar_n == '0 && up_p == '0 && down_bar_p == '1
      && up_n == '0 && down_bar_n == '1 && !pre && !track && !cmp_clk && !tsg_en && !tsg_pulse;
endfunction
