// Sign-sign LMS over the FFE weights and h1, the gain loop of c0 and dlev, and the error slicer's scan
//
// Training runs in blocks. Each block holds the error threshold at trim + dlev + h1 or
// trim + dlev - h1, drops the words within the DAC settling time and the demux latency, then
// sums sign(e) x sign(d) over the samples whose pattern fits (d(k) = 1 and d(k-1) equal to the
// threshold's sign). At the block's end dlev follows the main cursor, c0 moves the main cursor
// towards swing, and the other loops move by one step against the sign of their sums once the
// error has been seen on both sides. A scan holds the threshold at a level in place of dlev for
// one block of each polarity and counts the samples that fall below it.
module lms (
  input  logic                clk_word,
  input  logic                reset,
  input  logic                load,
  input  logic                train,
  input  logic                scan,
  input  logic [11:0]         blocks,
  input  logic [6:0]          level,
  input  logic [2:0]          step,
  input  logic [9:0]          block_words,
  input  logic [9:0]          scan_words,
  input  logic [7:0]          settle_words,
  input  logic [3:0]          latency_words,
  input  logic [6:0]          swing,
  input  logic                freeze_m1,
  input  logic signed [6:0]   start_m1,
  input  logic signed [6:0]   start_0,
  input  logic signed [6:0]   start_p1,
  input  logic [6:0]          start_h1,
  input  logic [7:0]          trim_even,
  input  logic [7:0]          trim_odd,
  input  logic [7:4]          dout_late,
  input  logic                dout_first,
  input  logic [1:0]          eout,
  output logic signed [6:0]   tap_m1,
  output logic signed [6:0]   tap_0,
  output logic signed [6:0]   tap_p1,
  output logic [6:0]          h1,
  output logic [6:0]          dlev,
  output logic [7:0]          thr_even,
  output logic [7:0]          thr_odd,
  output logic [11:0]         misses,
  output logic                done
);

  typedef enum logic [1:0] {IDLE, SETTLE, COLLECT, UPDATE} state_t;

  state_t      state;
  logic        scanning;
  logic        polarity;
  logic [11:0] blocks_left;
  logic [8:0]  wait_count;
  logic [9:0]  word_count;
  logic [6:0]  scan_level;

  // error thresholds
  function automatic logic [7:0] saturate_code(input logic signed [9:0] value);
    if (value > 10'sd127)
      return 8'h7f;
    else if (value < -10'sd128)
      return 8'h80;
    else
      return value[7:0];
  endfunction

  logic signed [9:0] error_level;
  logic signed [9:0] error_step;
  logic signed [9:0] level_step;

  assign error_level = scanning ? 10'(scan_level) : 10'(dlev);
  assign error_step  = polarity ? 10'(h1) : -10'(h1);

  // Two register stages, because the sums and the saturation do not fit in one clock period.
  // The thresholds then follow the loop state three words later with the output register,
  // which latency_words covers.
  always_ff @(posedge clk_word or posedge reset) begin
    if (reset) begin
      level_step <= '0;
      thr_even   <= '0;
      thr_odd    <= '0;
    end else begin
      level_step <= error_level + error_step;
      thr_even   <= saturate_code(10'(signed'(trim_even)) + level_step);
      thr_odd    <= saturate_code(10'(signed'(trim_odd)) + level_step);
    end
  end

  // samples of the previous word
  logic [7:4] last_dout;
  logic [1:0] last_eout;

  // even sample at dout6, odd sample at dout7
  logic [1:0] e, d_now, d_before, d_two_before, d_after, fits, below;

  assign e            = last_eout;
  assign d_now        = last_dout[7:6];
  assign d_before     = last_dout[6:5];
  assign d_two_before = last_dout[5:4];
  assign d_after      = {dout_first, last_dout[7]};
  assign fits         = d_now & ~(d_before ^ {2{polarity}});
  assign below        = fits & ~e;

  // signed sums of sign(e) x sign(d) for one word
  function automatic logic signed [2:0] vote(input logic [1:0] use_sample, input logic [1:0] agree);
    logic signed [2:0] total;
    total = '0;
    for (int i = 0; i < 2; i++)
      if (use_sample[i])
        total = agree[i] ? total + 3'sd1 : total - 3'sd1;
    return total;
  endfunction

  logic signed [12:0] sum_m1, sum_0, sum_p1, sum_h1;

  // The votes of a word are added one word later, so that the votes and the sums are not in one
  // clock period. The last word's votes are added as the block leaves COLLECT.
  logic signed [2:0] vote_m1, vote_0, vote_p1, vote_h1;
  logic [1:0]        vote_misses;
  logic              voted;

  // tap and h1 moves
  function automatic logic signed [6:0] move_tap(input logic signed [6:0] code,
                                                 input logic signed [12:0] sum,
                                                 input logic [2:0] size);
    logic signed [8:0] next;
    next = 9'(code);
    if (sum > 13'sd0)
      next = next - 9'(size);
    else if (sum < 13'sd0)
      next = next + 9'(size);
    if (next > 9'sd63)
      next = 9'sd63;
    else if (next < -9'sd63)
      next = -9'sd63;
    return next[6:0];
  endfunction

  // h1 and dlev rise when the sum is positive
  function automatic logic [6:0] move_level(input logic [6:0] code,
                                            input logic signed [12:0] sum,
                                            input logic [2:0] size);
    logic signed [8:0] next;
    next = 9'(code);
    if (sum > 13'sd0)
      next = next + 9'(size);
    else if (sum < 13'sd0)
      next = next - 9'(size);
    if (next > 9'sd127)
      next = 9'sd127;
    else if (next < 9'sd0)
      next = 9'sd0;
    return next[6:0];
  endfunction

  // The main tap keeps its sign, because the decisions follow it.
  // A dlev at its top rail that still votes to rise means a main cursor beyond the threshold
  // word, so c0 steps down whatever swing asks for.
  function automatic logic signed [6:0] move_main(input logic signed [6:0] code,
                                                  input logic [6:0] measured,
                                                  input logic [6:0] target,
                                                  input logic       beyond,
                                                  input logic [2:0] size);
    logic signed [8:0] next;
    next = 9'(code);
    if (beyond || measured > target)
      next = next - 9'(size);
    else if (measured < target)
      next = next + 9'(size);
    if (next > 9'sd63)
      next = 9'sd63;
    else if (next < 9'sd1)
      next = 9'sd1;
    return next[6:0];
  endfunction

  // The other loops wait until dlev's vote has changed sign from one block to the next, once in a
  // block of each polarity, so that dlev has reached the main cursor and none of them trains
  // against an error that is all on one side.
  logic [1:0] sign_changed;
  logic       vote_seen;
  logic       vote_positive;
  logic       released;

  assign released = &sign_changed;

  logic [8:0] discard_words;

  assign discard_words = {1'b0, settle_words} + {5'd0, latency_words};

  always_ff @(posedge clk_word or posedge reset) begin
    if (reset) begin
      state         <= IDLE;
      scanning      <= 1'b0;
      polarity      <= 1'b1;
      blocks_left   <= '0;
      wait_count    <= '0;
      word_count    <= '0;
      scan_level    <= '0;
      last_dout     <= '0;
      last_eout     <= '0;
      sum_m1        <= '0;
      sum_0         <= '0;
      sum_p1        <= '0;
      sum_h1        <= '0;
      vote_m1       <= '0;
      vote_0        <= '0;
      vote_p1       <= '0;
      vote_h1       <= '0;
      vote_misses   <= '0;
      voted         <= 1'b0;
      misses        <= '0;
      tap_m1        <= '0;
      tap_0         <= '0;
      tap_p1        <= '0;
      h1            <= '0;
      dlev          <= '0;
      sign_changed  <= '0;
      vote_seen     <= 1'b0;
      vote_positive <= 1'b0;
      done          <= 1'b0;
    end else begin
      last_dout <= dout_late;
      last_eout <= eout;
      done      <= 1'b0;
      voted     <= 1'b0;

      if (voted) begin
        sum_m1 <= sum_m1 + 13'(vote_m1);
        sum_0  <= sum_0 + 13'(vote_0);
        sum_p1 <= sum_p1 + 13'(vote_p1);
        sum_h1 <= sum_h1 + 13'(vote_h1);
        misses <= misses + 12'(vote_misses);
      end

      case (state)
        IDLE: begin
          if (load) begin
            tap_m1        <= freeze_m1 ? 7'sd0 : start_m1;
            tap_0         <= start_0;
            tap_p1        <= start_p1;
            h1            <= start_h1;
            dlev          <= swing;
            sign_changed  <= '0;
            vote_seen     <= 1'b0;
            vote_positive <= 1'b0;
          end

          if (train || scan) begin
            state       <= SETTLE;
            scanning    <= scan;
            scan_level  <= level;
            polarity    <= 1'b1;
            blocks_left <= scan ? 12'd2 : blocks;
            wait_count  <= discard_words;
            misses      <= '0;
          end
        end

        SETTLE: begin
          if (wait_count == '0) begin
            state      <= COLLECT;
            word_count <= scanning ? scan_words : block_words;
            sum_m1     <= '0;
            sum_0      <= '0;
            sum_p1     <= '0;
            sum_h1     <= '0;
          end else begin
            wait_count <= wait_count - 9'd1;
          end
        end

        COLLECT: begin
          if (word_count == '0) begin
            state <= UPDATE;
          end else begin
            word_count  <= word_count - 10'd1;
            vote_m1     <= vote(fits, ~(e ^ d_after));
            vote_0      <= vote(fits, e);
            vote_p1     <= vote(fits, ~(e ^ d_two_before));
            vote_h1     <= vote(fits, ~(e ^ d_before));
            vote_misses <= 2'(below[0]) + 2'(below[1]);
            voted       <= 1'b1;
          end
        end

        UPDATE: begin
          if (!scanning) begin
            dlev  <= move_level(dlev, sum_0, step);
            tap_0 <= move_main(tap_0, dlev, swing, dlev == 7'd127 && sum_0 > 13'sd0, step);

            if (sum_0 != 13'sd0) begin
              vote_seen     <= 1'b1;
              vote_positive <= sum_0 > 13'sd0;
              if (vote_seen && vote_positive != (sum_0 > 13'sd0))
                sign_changed[polarity] <= 1'b1;
            end

            if (released) begin
              if (!freeze_m1)
                tap_m1 <= move_tap(tap_m1, sum_m1, step);
              tap_p1 <= move_tap(tap_p1, sum_p1, step);
              h1     <= move_level(h1, sum_h1, step);
            end
          end

          polarity    <= ~polarity;
          blocks_left <= blocks_left - 12'd1;
          wait_count  <= discard_words;
          state       <= SETTLE;

          if (blocks_left <= 12'd1) begin
            state    <= IDLE;
            polarity <= 1'b1;
            scanning <= 1'b0;
            done     <= 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
