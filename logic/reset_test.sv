// SAR controller reset test

`timescale 1ns / 1ps

module reset_test;

  localparam int PERIOD = 10000;

  logic       clk = 1'b0;
  logic       running = 1'b0;
  logic       en;
  logic       answer = 1'b0;
  wire        comp;
  wire  [5:0] code;
  wire        half;
  wire        cal;
  wire        preset;
  wire        cmp_en;
  wire        cal_done;

  int checks = 0;
  int unknown_outputs = 0;

  sar_fsm dut (
    .clk      (clk),
    .en       (en),
    .comp     (comp),
    .code     (code),
    .half     (half),
    .cal      (cal),
    .preset   (preset),
    .cmp_en   (cmp_en),
    .cal_done (cal_done)
  );

  // Leave the comparator output floating while it is off
  assign comp = cmp_en === 1'b1 ? answer : 1'bz;

  // 100 kHz clock, stopped until started
  always begin
    #(PERIOD / 2);
    if (running) clk = ~clk;
  end

  // Count every output port holding an x or z bit
  task automatic check_known(string where);
    checks++;
    check_port("code", code, where);
    check_port("half", 6'(half), where);
    check_port("cal", 6'(cal), where);
    check_port("preset", 6'(preset), where);
    check_port("cmp_en", 6'(cmp_en), where);
    check_port("cal_done", 6'(cal_done), where);
  endtask

  task automatic check_port(string name, logic [5:0] value, string where);
    if (^value === 1'bx) begin
      unknown_outputs++;
      $display("UNKNOWN %s = %b, %s, at %0.3f us", name, value, where, $realtime / 1000.0);
    end
  endtask

  // Check between edges, then after several edges with EN low
  task automatic check_edges(int count, string where);
    for (int edge_index = 1; edge_index <= count; edge_index++) begin
      @(posedge clk);
      #(PERIOD / 2);
      check_known($sformatf("%s, edge %0d", where, edge_index));
    end
  endtask

  // Enable, run to stop_edge, and drop EN between edges
  task automatic enable_and_drop(int stop_edge, logic comparator, string where);
    answer = comparator;
    @(posedge clk);
    #(PERIOD / 3);
    en = 1'b1;
    check_edges(stop_edge, {where, ", enabled"});

    #(PERIOD / 4);
    en = 1'b0;
    #1;
    check_known({where, ", 1 ns after EN fell"});
    check_edges(3, {where, ", EN low"});
  endtask

  initial begin
    // Hold EN low from time zero with no clock
    en = 1'b0;
    #1;
    check_known("time zero, EN low, no clock");
    #(2 * PERIOD);
    check_known("EN low, no clock");

    // Start the clock with EN low
    running = 1'b1;
    check_edges(3, "EN low, clock running");

    // Drop EN in each phase
    enable_and_drop(4, 1'b0, "start");
    enable_and_drop(15, 1'b0, "search");
    enable_and_drop(6, 1'b1, "first trial");
    enable_and_drop(33, 1'b1, "release");
    enable_and_drop(44, 1'b0, "done");

    $display("reset_test checks = %0d unknown_outputs = %0d", checks, unknown_outputs);
    $finish;
  end

endmodule
