// Two-pass successive-approximation search for the error-amplifier offset trim.
`timescale 1ns / 1ps

module kr_cal_sar #(
    parameter int W = 2,   // clocks of synchronised ready before the first search; ready already waits for a regulating core
    parameter int B = 4,   // clocks per trial bit
    parameter int R = 12   // clocks for the core to re-lock between the passes
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ready,  // analog block up, asynchronous
    input  logic       cmp,    // 1 while the trial code is still too low
    output logic [5:0] trim,
    output logic       cal,
    output logic       done
);

  // STATES
  localparam logic [2:0] RESET  = 3'd0;
  localparam logic [2:0] WAIT   = 3'd1;
  localparam logic [2:0] ENTER  = 3'd2;
  localparam logic [2:0] SEARCH = 3'd3;
  localparam logic [2:0] CLOSE  = 3'd4;
  localparam logic [2:0] RELOCK = 3'd5;
  localparam logic [2:0] LOCKED = 3'd6;

  localparam logic [5:0] MIDSCALE = 6'b100000;
  localparam int LONGEST = (W > R ? W : R) > (B > 2 ? B : 2) ? (W > R ? W : R) : (B > 2 ? B : 2);
  localparam int COUNT_BITS = $clog2(LONGEST);

  // Kept binary, because a one-hot recoding would lose the default branch's recovery from an
  // illegal state.
  (* fsm_encoding = "none" *) logic [2:0] state;
  logic [COUNT_BITS-1:0] count;
  logic [5:0] mask;    // trial bit, one-hot
  logic fine;          // second pass
  logic keep;
  logic [5:0] fine_start;
  logic ready_meta;
  logic ready_sync;
  logic [1:0] ready_history;  // ready_sync at the two edges before
  logic restart;

  // An x or z on cmp clears the trial bit, so no unknown reaches the code register.
  assign keep = (cmp === 1'b1);

  // A fall of ready restarts the sequence once the synchronised ready has been low at three
  // edges in a row. A fall shorter than two clock periods spans at most two edges and is ignored.
  assign restart = !ready_sync && ready_history == 2'b00;

  // The fine window spans eight codes from clamp(code - 4, 0, 56), and its search starts at the
  // window's middle code.
  always_comb begin
    if (trim < 6'd4)
      fine_start = 6'd4;
    else if (trim > 6'd60)
      fine_start = 6'd60;
    else
      fine_start = trim;
  end

  // READY SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ready_meta    <= 1'b0;
      ready_sync    <= 1'b0;
      ready_history <= 2'b00;
    end else begin
      ready_meta    <= ready;
      ready_sync    <= ready_meta;
      ready_history <= {ready_history[0], ready_sync};
    end
  end

  // SEQUENCE
  // In RTL simulation the default branch also catches an unknown state, so a power-up without
  // rst_n is cleared at the first clock. In silicon the restart clears it once ready has been
  // low for three clocks.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= RESET;
      count <= COUNT_BITS'(W - 1);
      mask  <= MIDSCALE;
      fine  <= 1'b0;
      trim  <= MIDSCALE;
      cal   <= 1'b0;
      done  <= 1'b0;
    end else if (restart) begin
      state <= RESET;
      count <= COUNT_BITS'(W - 1);
      mask  <= MIDSCALE;
      fine  <= 1'b0;
      trim  <= MIDSCALE;
      cal   <= 1'b0;
      done  <= 1'b0;
    end else begin
      case (state)
        RESET: begin
          trim <= MIDSCALE;
          cal  <= 1'b0;
          done <= 1'b0;
          if (ready_sync) begin
            state <= WAIT;
            count <= count - 1'b1;
          end
        end

        // Short falls of ready are ignored here as everywhere else, so the count runs on.
        WAIT: begin
          if (count == 0) begin
            state <= ENTER;
            count <= COUNT_BITS'(1);
            cal   <= 1'b1;
          end else begin
            count <= count - 1'b1;
          end
        end

        ENTER: begin
          if (count == 0) begin
            state <= SEARCH;
            count <= COUNT_BITS'(B - 1);
            if (fine) begin
              trim <= fine_start;
              mask <= 6'b000100;
            end else begin
              trim <= MIDSCALE;
              mask <= MIDSCALE;
            end
          end else begin
            count <= count - 1'b1;
          end
        end

        // decision at the last clock of each bit
        SEARCH: begin
          if (count == 0) begin
            trim  <= trim - (keep ? 6'd0 : mask) + (mask >> 1);
            mask  <= mask >> 1;
            count <= COUNT_BITS'(B - 1);
            if (mask <= 6'd1) begin  // the last bit; a mask upset to zero also ends the pass
              state <= CLOSE;
              cal   <= 1'b0;
            end
          end else begin
            count <= count - 1'b1;
          end
        end

        CLOSE: begin
          if (fine) begin
            state <= LOCKED;
            done  <= 1'b1;
          end else begin
            state <= RELOCK;
            count <= COUNT_BITS'(R - 1);
            fine  <= 1'b1;
          end
        end

        RELOCK: begin
          if (count == 0) begin
            state <= ENTER;
            count <= COUNT_BITS'(1);
            cal   <= 1'b1;
          end else begin
            count <= count - 1'b1;
          end
        end

        // Driven at every clock, so an upset cal or done is put right at the next edge.
        LOCKED: begin
          cal  <= 1'b0;
          done <= 1'b1;
        end

        default: begin
          state <= RESET;
          count <= COUNT_BITS'(W - 1);
          mask  <= MIDSCALE;
          fine  <= 1'b0;
          trim  <= MIDSCALE;
          cal   <= 1'b0;
          done  <= 1'b0;
        end
      endcase
    end
  end

endmodule
