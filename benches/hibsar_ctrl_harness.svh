// The controller on a bench: its clock period, the kinds of frame, its ports, the instance and the clock.

localparam real PERIOD = 12.5;  // 80 MHz: sixteen cycles a frame at 5 MS/s
localparam int NORMAL = 0;      // a conversion
localparam int PRESET = 1;      // a staircase's preset frame
localparam int STEP = 2;        // a staircase's step frame

`include "hibsar_ctrl_inputs.svh"

`include "hibsar_ctrl_outputs.svh"

hibsar_ctrl dut (.*);

// low for the first half period, then rising every PERIOD
initial begin
  #(PERIOD / 2);
  forever begin
    clk = 1'b1;
    #(PERIOD / 2);
    clk = 1'b0;
    #(PERIOD / 2);
  end
end
