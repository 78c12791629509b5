// SAR controller for d_cosim

module sar_fsm_cosim (
  input  wire [2:0]  inputs,
  output wire [10:0] outputs
);

  // Build with Verilator's --x-initial-edge. Without it an EN held low from
  // time zero gives no falling edge, so the clear waits for the first CLK edge.

  // Pack the ports MSB first as in the d_cosim node lists
  // inputs  = {en, comp, clk}
  // outputs = {cal_done, cmp_en, preset, cal, half, code[5:0]}
  sar_fsm fsm (
    .clk      (inputs[0]),
    .comp     (inputs[1]),
    .en       (inputs[2]),
    .code     (outputs[5:0]),
    .half     (outputs[6]),
    .cal      (outputs[7]),
    .preset   (outputs[8]),
    .cmp_en   (outputs[9]),
    .cal_done (outputs[10])
  );

endmodule
