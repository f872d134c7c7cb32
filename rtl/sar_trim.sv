// ---------------------------------------------------------------------------
// sar_trim.sv   successive-approximation search of the Ithresh code
// ---------------------------------------------------------------------------

module sar_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       out,
  output logic [4:0] t,
  output logic       apply,
  output logic       done
);

  // Phase lengths, counted from zero
  localparam logic [4:0] RESET_LAST = 5'd3;
  localparam logic [4:0] APPLY_LAST = 5'd23;

  typedef enum logic [1:0] {
    IDLE,
    RESET_PHASE,
    APPLY_PHASE,
    FINISHED
  } state_t;

  state_t     state;
  logic [4:0] count;
  logic [4:0] trial_bit;
  logic [1:0] out_sync;
  logic [4:0] decided;

  // ---------------------------------------------------------------------------
  // Comparator synchroniser
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      out_sync <= 2'b00;
    else
      out_sync <= {out_sync[0], out};
  end

  // A low comparator clears the bit under test
  assign decided = out_sync[1] ? t : (t & ~trial_bit);

  // ---------------------------------------------------------------------------
  // Search sequencer
  // ---------------------------------------------------------------------------

  // The decision is taken on the edge that ends the apply phase. The same
  // edge loads the next trial bit and starts the next reset phase, so the
  // code never moves while apply is high.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      count     <= 5'd0;
      trial_bit <= 5'd0;
      t         <= 5'd0;
      apply     <= 1'b0;
      done      <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start) begin
            state     <= RESET_PHASE;
            count     <= 5'd0;
            trial_bit <= 5'b10000;
            t         <= 5'b10000;
          end
        end

        RESET_PHASE: begin
          if (count == RESET_LAST) begin
            state <= APPLY_PHASE;
            count <= 5'd0;
            apply <= 1'b1;
          end else begin
            count <= count + 5'd1;
          end
        end

        APPLY_PHASE: begin
          if (count == APPLY_LAST) begin
            count <= 5'd0;
            apply <= 1'b0;
            if (trial_bit[0]) begin
              state <= FINISHED;
              t     <= decided;
              done  <= 1'b1;
            end else begin
              state     <= RESET_PHASE;
              trial_bit <= trial_bit >> 1;
              t         <= decided | (trial_bit >> 1);
            end
          end else begin
            count <= count + 5'd1;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
