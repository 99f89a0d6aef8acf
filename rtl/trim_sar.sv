// Offset trim of the I and Q buffers by successive approximation.
// A rising edge of start runs four 5-bit searches: I straight, I swapped, Q straight, Q swapped.
// Each decision applies the trial code, waits for the buffer, samples the output and VREF in the
// trim mux, opens it and strobes the comparator. Each channel keeps the average of its two codes,
// rounded half up, so the comparator's own offset cancels.
`timescale 1ns / 1ps

module trim_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cmp,
  output logic [4:0] code_i,
  output logic [4:0] code_q,
  output logic       done,
  output logic       selq,
  output logic       swap,
  output logic       sample,
  output logic       strobe
);

  localparam logic [4:0] ZERO_CODE = 5'd16;

  typedef enum logic [1:0] {IDLE, SEARCH, FINISH} state_t;

  state_t     state;
  logic [1:0] start_sync;
  logic       start_last;
  logic [1:0] pass;
  logic [2:0] bit_index;
  logic [2:0] phase;
  logic [4:0] code;
  logic [4:0] first_code;
  logic [4:0] held_i;
  logic [4:0] held_q;

  wire start_rise = start_sync[1] & ~start_last;
  wire [4:0] trial = code | (5'd1 << bit_index);
  // straight: output above VREF reads 1, so the trial bit is too large
  wire keep = swap ? cmp : ~cmp;

  assign selq = pass[1];
  assign swap = pass[0];

  // start synchroniser
  // It resets to ones, so a start that is already high when reset ends is not an edge. A start
  // must therefore rise at least three clocks after reset, with the clock running.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_sync <= '1;
      start_last <= 1'b1;
    end else begin
      start_sync <= {start_sync[0], start};
      start_last <= start_sync[1];
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      pass       <= '0;
      bit_index  <= 3'd4;
      phase      <= '0;
      code       <= '0;
      first_code <= '0;
      held_i     <= ZERO_CODE;
      held_q     <= ZERO_CODE;
      done       <= 1'b0;
      sample     <= 1'b0;
      strobe     <= 1'b0;
    end else begin
      case (state)
        IDLE: if (start_rise) begin
          state     <= SEARCH;
          done      <= 1'b0;
          pass      <= 2'd0;
          bit_index <= 3'd4;
          phase     <= '0;
          code      <= '0;
        end

        SEARCH: begin
          phase <= phase + 3'd1;

          // settle two clocks, sample two, open one, strobe one
          sample <= (phase == 3'd1) || (phase == 3'd2);
          strobe <= (phase == 3'd4);

          if (phase == 3'd5) begin
            phase <= '0;
            if (keep) code <= trial;

            if (bit_index != 3'd0) begin
              bit_index <= bit_index - 3'd1;
            end else begin
              bit_index <= 3'd4;
              if (pass == 2'd3) state <= FINISH;
              pass      <= pass + 2'd1;
              code      <= '0;
              if (!pass[0]) first_code <= keep ? trial : code;
            end
          end
        end

        FINISH: begin
          state <= IDLE;
          done  <= 1'b1;
          pass  <= 2'd0;
        end

        default: state <= IDLE;
      endcase

      // the average lands once the swapped search of a channel ends
      if (state == SEARCH && phase == 3'd5 && bit_index == 3'd0 && pass[0]) begin
        if (pass[1]) held_q <= code_avg(first_code, keep ? trial : code);
        else         held_i <= code_avg(first_code, keep ? trial : code);
      end
    end
  end

  function automatic logic [4:0] code_avg(input logic [4:0] a, input logic [4:0] b);
    logic [5:0] sum;
    sum = {1'b0, a} + {1'b0, b} + 6'd1;
    return sum[5:1];
  endfunction

  // the DAC under test sees the trial code while its channel is searched
  always_comb begin
    code_i = held_i;
    code_q = held_q;
    if (state == SEARCH) begin
      if (selq) code_q = trial;
      else      code_i = trial;
    end
  end

endmodule
