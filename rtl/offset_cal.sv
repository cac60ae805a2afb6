// Amplifier and slicer offset calibration
//
// With the FFE input shorted, a first pass searches both amplifiers' offset codes at once, each
// until its phase's error slicer, at threshold zero, gives half ones. Each slicer's trim is then
// found by a binary search for the code at which its output is half ones, over the range -64
// to 63. The data slicers are seen only through the selection latch, so in each of four passes
// we drive the other phase's data thresholds to one rail, which holds the select on the slicer
// under test; each error slicer is searched alongside its phase's +h1 slicer. Every step waits
// for the DACs to settle and the demux to deliver before it counts. A code that ends on a rail
// is flagged, and an amplifier's flag ends the calibration before the slicer passes.
module offset_cal (
  input  logic              clk_word,
  input  logic              reset,
  input  logic              start,
  input  logic [7:0]        settle_words,
  input  logic [3:0]        latency_words,
  input  logic [7:0]        count_words,
  input  logic [7:0]        dout,
  input  logic [1:0]        eout,
  input  logic [1:0]        amp_write,
  input  logic [5:0]        amp_host,
  output logic [5:0][7:0]   thr,
  output logic [5:0][7:0]   trim,
  output logic [1:0][5:0]   amp,
  output logic [7:0]        rail,
  output logic              done
);

  localparam logic signed [8:0] TRIM_LOW  = -9'sd64;
  localparam logic signed [8:0] TRIM_HIGH =  9'sd64;
  localparam logic [7:0] RAIL_LOW  = 8'h80;
  localparam logic [7:0] RAIL_HIGH = 8'h7f;
  localparam logic signed [6:0] AMP_LOW  = -7'sd31;
  localparam logic signed [6:0] AMP_HIGH =  7'sd32;

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT, DECIDE} state_t;

  state_t            state;
  logic              amp_pass;
  logic [1:0]        pass;
  logic [8:0]        wait_count;
  logic [7:0]        word_count;
  logic [9:0]        data_ones;
  logic [7:0]        error_ones;
  logic signed [8:0] data_low, data_high;
  logic signed [8:0] error_low, error_high;
  logic [7:0]        amp_ones [2];
  logic signed [6:0] amp_low [2];
  logic signed [6:0] amp_high [2];
  logic [1:0][5:0]   amp_trim;

  // trial codes
  logic signed [9:0] data_sum, error_sum;
  logic signed [8:0] data_mid, error_mid;
  logic signed [7:0] amp_sum [2];
  logic signed [6:0] amp_mid [2];

  assign data_sum   = 10'(data_low) + 10'(data_high);
  assign error_sum  = 10'(error_low) + 10'(error_high);
  assign amp_sum[0] = 8'(amp_low[0]) + 8'(amp_high[0]);
  assign amp_sum[1] = 8'(amp_low[1]) + 8'(amp_high[1]);

  // The midpoints are registered, so that the sum and the next bounds are not in one clock period.
  // They follow the bounds one word later, well inside the settling wait of every step.
  always_ff @(posedge clk_word or posedge reset) begin
    if (reset) begin
      data_mid   <= '0;
      error_mid  <= '0;
      amp_mid[0] <= '0;
      amp_mid[1] <= '0;
    end else begin
      data_mid   <= 9'(data_sum >>> 1);
      error_mid  <= 9'(error_sum >>> 1);
      amp_mid[0] <= 7'(amp_sum[0] >>> 1);
      amp_mid[1] <= 7'(amp_sum[1] >>> 1);
    end
  end

  // A trial code lies within -31 to 31, so its low six bits are the code. The searches take a
  // higher amplifier code, like a higher threshold, to give fewer ones.
  assign amp[0] = amp_pass ? amp_mid[0][5:0] : amp_trim[0];
  assign amp[1] = amp_pass ? amp_mid[1][5:0] : amp_trim[1];

  // phase under test and its ones
  logic       odd_pass;
  logic       error_pass;
  logic [3:0] data_bits;
  logic       error_bit;

  assign odd_pass   = pass[1];
  assign error_pass = ~pass[0];
  assign data_bits  = odd_pass ? {dout[7], dout[5], dout[3], dout[1]}
                               : {dout[6], dout[4], dout[2], dout[0]};
  assign error_bit  = odd_pass ? eout[1] : eout[0];

  function automatic logic [9:0] ones(input logic [3:0] bits);
    return 10'(bits[0]) + 10'(bits[1]) + 10'(bits[2]) + 10'(bits[3]);
  endfunction

  // threshold drive
  logic [7:0] rail_code;

  assign rail_code = pass[0] ? RAIL_HIGH : RAIL_LOW;

  // While the amplifiers are searched, both error slicers sit at zero and the data thresholds
  // wait where the first slicer pass starts.
  always_comb begin
    thr = '0;
    if (amp_pass) begin
      thr[0] = data_mid[7:0];
      thr[1] = data_mid[7:0];
      thr[3] = RAIL_LOW;
      thr[4] = RAIL_LOW;
    end else if (odd_pass) begin
      thr[0] = rail_code;
      thr[1] = rail_code;
      thr[3] = data_mid[7:0];
      thr[4] = data_mid[7:0];
      thr[5] = error_mid[7:0];
    end else begin
      thr[0] = data_mid[7:0];
      thr[1] = data_mid[7:0];
      thr[2] = error_mid[7:0];
      thr[3] = rail_code;
      thr[4] = rail_code;
    end
  end

  // next search bounds
  logic              data_high_half, error_high_half;
  logic signed [8:0] data_low_next, data_high_next;
  logic signed [8:0] error_low_next, error_high_next;
  logic              last_step;
  logic [2:0]        data_slicer, error_slicer;
  logic [1:0]        amp_high_half;
  logic signed [6:0] amp_low_next [2];
  logic signed [6:0] amp_high_next [2];
  logic              amp_last_step;
  logic [1:0]        amp_rail;

  // The comparisons with half the count are registered as COUNT ends, when the counts are final,
  // so that DECIDE starts from them.
  always_ff @(posedge clk_word or posedge reset) begin
    if (reset) begin
      data_high_half  <= 1'b0;
      error_high_half <= 1'b0;
      amp_high_half   <= '0;
    end else if (state == COUNT && word_count == '0) begin
      data_high_half   <= data_ones > {1'b0, count_words, 1'b0};
      error_high_half  <= error_ones > {1'b0, count_words[7:1]};
      amp_high_half[0] <= amp_ones[0] > {1'b0, count_words[7:1]};
      amp_high_half[1] <= amp_ones[1] > {1'b0, count_words[7:1]};
    end
  end

  always_comb begin
    data_low_next   = data_low;
    data_high_next  = data_high;
    error_low_next  = error_low;
    error_high_next = error_high;
    if (data_high_half)
      data_low_next = data_mid + 9'sd1;
    else
      data_high_next = data_mid;
    if (error_high_half)
      error_low_next = error_mid + 9'sd1;
    else
      error_high_next = error_mid;

    for (int phase = 0; phase < 2; phase++) begin
      amp_low_next[phase]  = amp_low[phase];
      amp_high_next[phase] = amp_high[phase];
      if (amp_high_half[phase])
        amp_low_next[phase] = amp_mid[phase] + 7'sd1;
      else
        amp_high_next[phase] = amp_mid[phase];
    end
  end

  // Both amplifier searches start from the same range, so they end on the same step.
  assign amp_last_step = amp_low_next[0] == amp_high_next[0];
  assign amp_rail[0]   = amp_low_next[0] == AMP_LOW || amp_low_next[0] == AMP_HIGH;
  assign amp_rail[1]   = amp_low_next[1] == AMP_LOW || amp_low_next[1] == AMP_HIGH;

  assign last_step    = data_low_next == data_high_next;
  assign data_slicer  = {1'b0, pass[1], pass[1]} + {2'b0, pass[0]};
  assign error_slicer = odd_pass ? 3'd5 : 3'd2;

  function automatic logic [7:0] stored(input logic signed [8:0] code);
    return (code == TRIM_HIGH) ? 8'(TRIM_HIGH - 9'sd1) : code[7:0];
  endfunction

  function automatic logic on_rail(input logic signed [8:0] code);
    return (code == TRIM_HIGH) || (code == TRIM_LOW);
  endfunction

  function automatic logic [5:0] amp_stored(input logic signed [6:0] code);
    return (code == AMP_HIGH) ? 6'(AMP_HIGH - 7'sd1) : code[5:0];
  endfunction

  // a host code of -32 is taken as -31, the DAC's last step
  function automatic logic [5:0] amp_limited(input logic [5:0] code);
    return (code == 6'h20) ? 6'h21 : code;
  endfunction

  always_ff @(posedge clk_word or posedge reset) begin
    if (reset) begin
      state       <= IDLE;
      amp_pass    <= 1'b0;
      pass        <= '0;
      wait_count  <= '0;
      word_count  <= '0;
      data_ones   <= '0;
      error_ones  <= '0;
      amp_ones[0] <= '0;
      amp_ones[1] <= '0;
      data_low    <= TRIM_LOW;
      data_high   <= TRIM_HIGH;
      error_low   <= TRIM_LOW;
      error_high  <= TRIM_HIGH;
      amp_low[0]  <= AMP_LOW;
      amp_low[1]  <= AMP_LOW;
      amp_high[0] <= AMP_HIGH;
      amp_high[1] <= AMP_HIGH;
      amp_trim    <= '0;
      trim        <= '0;
      rail        <= '0;
      done        <= 1'b0;
    end else begin
      done <= 1'b0;

      case (state)
        IDLE: begin
          if (start) begin
            state       <= SETTLE;
            amp_pass    <= 1'b1;
            pass        <= '0;
            rail        <= '0;
            wait_count  <= {1'b0, settle_words} + {5'd0, latency_words};
            data_low    <= TRIM_LOW;
            data_high   <= TRIM_HIGH;
            error_low   <= TRIM_LOW;
            error_high  <= TRIM_HIGH;
            amp_low[0]  <= AMP_LOW;
            amp_low[1]  <= AMP_LOW;
            amp_high[0] <= AMP_HIGH;
            amp_high[1] <= AMP_HIGH;
          end else begin
            if (amp_write[0])
              amp_trim[0] <= amp_limited(amp_host);
            if (amp_write[1])
              amp_trim[1] <= amp_limited(amp_host);
          end
        end

        SETTLE: begin
          if (wait_count == '0) begin
            state       <= COUNT;
            word_count  <= count_words;
            data_ones   <= '0;
            error_ones  <= '0;
            amp_ones[0] <= '0;
            amp_ones[1] <= '0;
          end else begin
            wait_count <= wait_count - 9'd1;
          end
        end

        COUNT: begin
          if (word_count == '0) begin
            state <= DECIDE;
          end else begin
            word_count  <= word_count - 8'd1;
            data_ones   <= data_ones + ones(data_bits);
            error_ones  <= error_ones + 8'(error_bit);
            amp_ones[0] <= amp_ones[0] + 8'(eout[0]);
            amp_ones[1] <= amp_ones[1] + 8'(eout[1]);
          end
        end

        DECIDE: begin
          state      <= SETTLE;
          wait_count <= {1'b0, settle_words} + {5'd0, latency_words};

          if (amp_pass) begin
            amp_low[0]  <= amp_low_next[0];
            amp_low[1]  <= amp_low_next[1];
            amp_high[0] <= amp_high_next[0];
            amp_high[1] <= amp_high_next[1];

            // amplifier pass finished
            if (amp_last_step) begin
              amp_trim[0] <= amp_stored(amp_low_next[0]);
              amp_trim[1] <= amp_stored(amp_low_next[1]);
              rail[7:6]   <= amp_rail;
              amp_low[0]  <= AMP_LOW;
              amp_low[1]  <= AMP_LOW;
              amp_high[0] <= AMP_HIGH;
              amp_high[1] <= AMP_HIGH;
              amp_pass    <= 1'b0;

              // the slicer passes would only search behind an amplifier that is still off
              if (amp_rail != '0) begin
                state <= IDLE;
                done  <= 1'b1;
              end
            end
          end else begin
            data_low   <= data_low_next;
            data_high  <= data_high_next;
            error_low  <= error_low_next;
            error_high <= error_high_next;

            // pass finished
            if (last_step) begin
              trim[data_slicer] <= stored(data_low_next);
              rail[data_slicer] <= on_rail(data_low_next);
              if (error_pass) begin
                trim[error_slicer] <= stored(error_low_next);
                rail[error_slicer] <= on_rail(error_low_next);
              end

              data_low   <= TRIM_LOW;
              data_high  <= TRIM_HIGH;
              error_low  <= TRIM_LOW;
              error_high <= TRIM_HIGH;
              pass       <= pass + 2'd1;

              if (pass == 2'd3) begin
                state <= IDLE;
                done  <= 1'b1;
              end
            end
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
