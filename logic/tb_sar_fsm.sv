// SAR controller testbench

`timescale 1ns / 1ps

module tb_sar_fsm;

  localparam realtime PERIOD = 10000.0;
  localparam realtime SETTLE = 19000.0;
  localparam int TRIAL_EDGE = 6;
  localparam int RELEASE_EDGE = 30;
  localparam int DONE_EDGE = 36;
  localparam int HOLD_EDGES = 8;
  localparam int OFF_EDGES = 3;
  localparam int MAX_REPORTS = 40;
  localparam logic [5:0] ZERO_CODE = 6'b100000;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       comp = 1'b0;
  logic [5:0] code;
  logic       half;
  logic       cal;
  logic       preset;
  logic       cmp_en;
  logic       cal_done;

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

  // 100 kHz clock
  always #(PERIOD / 2) clk = ~clk;

  // Tally
  int    failures = 0;
  int    checks = 0;
  int    cases = 0;
  int    case_index = 0;
  real   offset = 0.0;
  string context_text = "";

  function automatic void fail(string message);
    failures++;
    if (failures <= MAX_REPORTS)
      $display("FAIL case %0d (offset %0.6f LSB, %s): %s", case_index, offset, context_text, message);
    else if (failures == MAX_REPORTS + 1)
      $display("FAIL further failures not listed");
  endfunction

  // Count CLK edges from EN rising
  int      edges = 0;
  int      done_edge = -1;
  realtime last_edge = -1.0;
  realtime last_fall = -1.0;

  always @(posedge clk) begin
    last_edge = $realtime;
    if (en) edges++;
  end

  always @(posedge en) begin
    edges = 0;
    done_edge = -1;
  end

  always @(posedge cal_done) done_edge = edges;

  // Flag an output move off every CLK edge and EN fall, past time zero
  always @(code or half or cal or preset or cmp_en or cal_done)
    if ($realtime > 0.0 && $realtime != last_edge && $realtime != last_fall)
      fail($sformatf("outputs moved at %0.3f ns, off every CLK edge and EN fall", $realtime));

  // Comparator and DAC. The level is the code less half an LSB while the half
  // cell is on, relative to code 100000. The model shows the wrong side while it
  // is disabled and for SETTLE after the DAC inputs move, so that a sample taken
  // early is caught. SETTLE is 1 us short of the two cycles that the FSM allows.
  int unsigned generation = 0;

  function automatic logic trips(logic [5:0] trial, logic half_cell, real offset_lsb);
    real level;
    level = real'(trial) - real'(ZERO_CODE) - (half_cell ? 0.5 : 0.0);
    return level > offset_lsb;
  endfunction

  always @(code or half or cmp_en or offset) begin : comparator
    automatic int unsigned ticket;
    generation++;
    ticket = generation;
    comp = !trips(code, half, offset);
    fork
      begin
        #(SETTLE);
        if (ticket == generation && cmp_en) comp = trips(code, half, offset);
      end
    join_none
  end

  // Compare every output with its expected value
  task automatic check_outputs(int edge_index, logic [5:0] want_code, logic want_half,
                               logic want_cal, logic want_preset, logic want_cmp_en,
                               logic want_done);
    string where;
    checks++;
    where = $sformatf("after edge %0d", edge_index);
    if (code !== want_code)
      fail($sformatf("%s code %b, expected %b", where, code, want_code));
    if (half !== want_half)
      fail($sformatf("%s half %b, expected %b", where, half, want_half));
    if (cal !== want_cal)
      fail($sformatf("%s cal %b, expected %b", where, cal, want_cal));
    if (preset !== want_preset)
      fail($sformatf("%s preset %b, expected %b", where, preset, want_preset));
    if (cmp_en !== want_cmp_en)
      fail($sformatf("%s cmp_en %b, expected %b", where, cmp_en, want_cmp_en));
    if (cal_done !== want_done)
      fail($sformatf("%s cal_done %b, expected %b", where, cal_done, want_done));
  endtask

  task automatic check_cleared(int edge_index);
    check_outputs(edge_index, ZERO_CODE, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0);
  endtask

  // Expected outputs after each edge of a calibration
  task automatic check_phase(int edge_index, logic [5:0] final_code);
    int bit_index;
    logic [5:0] kept;
    logic [5:0] trial;

    if (edge_index < TRIAL_EDGE) begin
      check_cleared(edge_index);
    end else if (edge_index < RELEASE_EDGE) begin
      bit_index = 5 - (edge_index - TRIAL_EDGE) / 4;
      kept = final_code & ~((6'd2 << bit_index) - 6'd1);
      trial = kept | (6'd1 << bit_index);
      check_outputs(edge_index, trial, 1'b1, 1'b1,
                    (edge_index - TRIAL_EDGE) % 4 == 0, 1'b1, 1'b0);
    end else begin
      check_outputs(edge_index, final_code, 1'b0, 1'b0, 1'b0, 1'b0,
                    edge_index >= DONE_EDGE);
    end
  endtask

  // Drop EN between edges and check the clear before any edge
  task automatic disable_and_check(int edge_index, realtime delay);
    int edges_before;
    #(delay);
    edges_before = edges;
    last_fall = $realtime;
    en = 1'b0;
    #10;
    if (edges != edges_before || $realtime - last_fall >= PERIOD / 2)
      fail("a CLK edge came before the clear was checked");
    check_cleared(edge_index);

    repeat (OFF_EDGES) begin
      @(posedge clk);
      #(PERIOD / 2);
      check_cleared(0);
    end
  endtask

  // Run one enable, stopping after stop_edge or running to done
  task automatic calibrate(real offset_lsb, logic [5:0] expected, int stop_edge, int phase_seed);
    realtime phase;
    int last;

    offset = offset_lsb;
    last = stop_edge > 0 ? stop_edge : DONE_EDGE + HOLD_EDGES;

    // Raise EN at a varied point of the CLK cycle
    phase = 150.0 + real'((phase_seed * 1931) % 9700);
    @(posedge clk);
    #(phase);
    en = 1'b1;

    for (int edge_index = 1; edge_index <= last; edge_index++) begin
      @(posedge clk);
      #(PERIOD / 2);
      if (edges != edge_index)
        fail($sformatf("edge count %0d, expected %0d", edges, edge_index));
      check_phase(edge_index, expected);
    end

    if (stop_edge == 0) begin
      checks++;
      if (done_edge != DONE_EDGE)
        fail($sformatf("CAL_DONE rose on edge %0d, expected %0d", done_edge, DONE_EDGE));
      if (code !== expected)
        fail($sformatf("code %0d, nearest code %0d", code, expected));
    end

    disable_and_check(last, PERIOD * 0.37);
  endtask

  // Read the cases and run them
  initial begin : main
    string path;
    string line;
    int file;
    int declared;
    int line_number;
    int fields;
    real offset_lsb;
    int expected;
    int stop_edge;

    if (!$value$plusargs("cases=%s", path)) begin
      $display("ERROR no +cases=FILE given");
      $fatal(1);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("ERROR cannot open %s", path);
      $fatal(1);
    end

    // Hold EN low for a few edges first
    repeat (3) @(posedge clk);
    #(PERIOD / 2);
    context_text = "start";
    check_cleared(0);

    line_number = 1;
    if ($fgets(line, file) == 0 || $sscanf(line, "cases %d", declared) != 1) begin
      $display("ERROR %s:1 is not a case count", path);
      $fatal(1);
    end

    while ($fgets(line, file) != 0) begin
      line_number++;
      fields = $sscanf(line, "%f %d %d", offset_lsb, expected, stop_edge);
      if (fields != 3 || expected < 0 || expected > 63 || stop_edge < 0) begin
        $display("ERROR %s:%0d is not a case: %s", path, line_number, line);
        $fatal(1);
      end
      cases++;
      case_index = cases;

      if (stop_edge > 0) begin
        context_text = $sformatf("EN dropped after edge %0d", stop_edge);
        calibrate(offset_lsb, 6'(expected), stop_edge, cases);
        context_text = "enable after the drop";
        calibrate(offset_lsb, 6'(expected), 0, cases + 1);
      end else begin
        context_text = "sweep";
        calibrate(offset_lsb, 6'(expected), 0, cases);
      end
    end
    $fclose(file);

    if (cases != declared) begin
      $display("ERROR %s holds %0d cases, declared %0d", path, cases, declared);
      $fatal(1);
    end

    $display("logic_bench cases = %0d checks = %0d failures = %0d", cases, checks, failures);
    $finish;
  end

endmodule
