// PTAT trim SAR controller

module sar_fsm (
  input  logic       clk,
  input  logic       en,
  input  logic       comp,
  output logic [5:0] code,
  output logic       half,
  output logic       cal,
  output logic       preset,
  output logic       cmp_en,
  output logic       cal_done
);

  typedef enum logic [1:0] {START, SEARCH, RELEASE, DONE} state_t;

  logic [1:0] enable_sync;
  logic       rst_n;
  logic [1:0] comp_sync;
  state_t     state;
  logic [2:0] count;
  logic [2:0] position;

  // Synchronise the release of EN
  always_ff @(posedge clk or negedge en)
    if (!en) enable_sync <= 2'b00;
    else     enable_sync <= {enable_sync[0], 1'b1};

  assign rst_n = enable_sync[1];

  // Synchronise the comparator
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) comp_sync <= 2'b00;
    else        comp_sync <= {comp_sync[0], comp};

  // Sequence the search
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state    <= START;
      count    <= 3'd0;
      position <= 3'd5;
      code     <= 6'b100000;
      half     <= 1'b0;
      cal      <= 1'b0;
      preset   <= 1'b0;
      cmp_en   <= 1'b0;
      cal_done <= 1'b0;
    end else begin
      count  <= count + 3'd1;
      preset <= 1'b0;

      case (state)
        // Close the loop for four edges after the EN synchroniser
        START:
          if (count == 3'd3) begin
            state    <= SEARCH;
            count    <= 3'd0;
            position <= 3'd5;
            code     <= 6'b100000;
            half     <= 1'b1;
            cal      <= 1'b1;
            cmp_en   <= 1'b1;
            preset   <= 1'b1;
          end

        // Decide a bit and try the next on every fourth edge
        SEARCH:
          if (count == 3'd3) begin
            count <= 3'd0;

            // Keep the bit unless the comparator trips. comp_sync[0] sampled
            // comp on the second edge after the trial edge, which gives the
            // loop two full cycles, and comp_sync[1] has held it since.
            code[position] <= ~comp_sync[1];

            if (position == 3'd0) begin
              state  <= RELEASE;
              half   <= 1'b0;
              cal    <= 1'b0;
              cmp_en <= 1'b0;
            end else begin
              position              <= position - 3'd1;
              code[position - 3'd1] <= 1'b1;
              preset                <= 1'b1;
            end
          end

        // Hold the code for six edges before flagging done
        RELEASE:
          if (count == 3'd5) begin
            state    <= DONE;
            cal_done <= 1'b1;
          end

        // Park with the counter stopped
        DONE:
          count <= count;
      endcase
    end

endmodule
