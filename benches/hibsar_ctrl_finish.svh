// A bench's counts of checks and failures, and the end of its run in the lines that its reader in hibsar
// takes: the counts, then "<bench> done".
int failures = 0;
int checks = 0;

task automatic finish_run(input string bench);
  $display("checks = %0d", checks);
  $display("failures = %0d", failures);
  $display("%s done", bench);
  $finish;
endtask

// A run that has not ended by limit fails with a line of its own.
task automatic watchdog(input string bench, input realtime limit);
  #(limit);
  failures++;
  $display("FAIL: watchdog at %0.2f ns", $realtime);
  finish_run(bench);
endtask
