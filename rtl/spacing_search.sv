// Tap spacing search
//
// No circuit on the slice measures the section delay, so the logic finds the code itself. It
// trains once from the start weights at the host's code, then visits codes 0, 5, 10 and 15 and
// then two and one codes either side of the best of them, each with a short LMS from the weights
// that the previous code left. Codes are ranked by the error slicer's misses at one level, fixed
// for the whole search at seven eighths of dlev after the first training, and among codes tied
// at the fewest misses the one nearest the middle of the range wins (7 before 8).
module spacing_search (
  input  logic        clk_word,
  input  logic        reset,
  input  logic        start,
  input  logic [3:0]  spacing_host,
  input  logic [6:0]  dlev,
  input  logic        lms_done,
  input  logic [11:0] misses,
  output logic        lms_load,
  output logic        lms_train,
  output logic        lms_scan,
  output logic        first_training,
  output logic [6:0]  level,
  output logic [3:0]  spacing,
  output logic [11:0] best_misses,
  output logic        done
);

  typedef enum logic [2:0] {IDLE, TRAIN, TRAIN_WAIT, SCAN, SCAN_WAIT, RANK, CHOOSE} state_t;

  state_t      state;
  logic        busy;
  logic [3:0]  code;
  logic [3:0]  position;
  logic [15:0] visited;
  logic        have_best;
  logic [3:0]  best_code;
  logic [3:0]  centre;

  // the host's code holds until the search starts, so the trim does not jump for a word
  assign spacing = busy ? code : have_best ? best_code : spacing_host;

  // distance from the middle of the range, in half codes
  function automatic logic [3:0] distance(input logic [3:0] value);
    return value[3] ? 4'({value, 1'b0} - 5'd15) : 4'(5'd15 - {value, 1'b0});
  endfunction

  logic better;

  assign better = !have_best || misses < best_misses
                  || (misses == best_misses && (distance(code) < distance(best_code)
                                                || (distance(code) == distance(best_code) && code < best_code)));

  // next code: 0, 5, 10, 15, then the best of those -2, -1, +1 and +2
  logic signed [5:0] candidate;
  logic [3:0]        around;
  logic              usable;

  always_comb begin
    around = position == 4'd4 ? best_code : centre;
    case (position)
      4'd0:    candidate = 6'sd0;
      4'd1:    candidate = 6'sd5;
      4'd2:    candidate = 6'sd10;
      4'd3:    candidate = 6'sd15;
      4'd4:    candidate = 6'(around) - 6'sd2;
      4'd5:    candidate = 6'(around) - 6'sd1;
      4'd6:    candidate = 6'(around) + 6'sd1;
      default: candidate = 6'(around) + 6'sd2;
    endcase
    usable = candidate >= 6'sd0 && candidate <= 6'sd15 && !visited[4'(candidate)];
  end

  always_ff @(posedge clk_word or posedge reset) begin
    if (reset) begin
      state          <= IDLE;
      busy           <= 1'b0;
      code           <= '0;
      position       <= '0;
      visited        <= '0;
      have_best      <= 1'b0;
      best_code      <= '0;
      best_misses    <= '0;
      centre         <= '0;
      level          <= '0;
      first_training <= 1'b0;
      lms_load       <= 1'b0;
      lms_train      <= 1'b0;
      lms_scan       <= 1'b0;
      done           <= 1'b0;
    end else begin
      lms_load  <= 1'b0;
      lms_train <= 1'b0;
      lms_scan  <= 1'b0;
      done      <= 1'b0;

      case (state)
        IDLE: begin
          if (start) begin
            state          <= TRAIN;
            busy           <= 1'b1;
            code           <= spacing_host;
            position       <= '0;
            visited        <= '0;
            have_best      <= 1'b0;
            best_misses    <= '0;
            first_training <= 1'b1;
            lms_load       <= 1'b1;
          end
        end

        TRAIN: begin
          state     <= TRAIN_WAIT;
          lms_train <= 1'b1;
        end

        TRAIN_WAIT: begin
          if (lms_done) begin
            if (first_training) begin
              state          <= CHOOSE;
              first_training <= 1'b0;
              level          <= dlev - {3'b0, dlev[6:3]};
            end else begin
              state <= SCAN;
            end
          end
        end

        SCAN: begin
          state    <= SCAN_WAIT;
          lms_scan <= 1'b1;
        end

        SCAN_WAIT: begin
          if (lms_done)
            state <= RANK;
        end

        RANK: begin
          state         <= CHOOSE;
          visited[code] <= 1'b1;
          if (better) begin
            have_best   <= 1'b1;
            best_code   <= code;
            best_misses <= misses;
          end
        end

        // one candidate a word, skipping codes already ranked or outside the range
        CHOOSE: begin
          position <= position + 4'd1;
          if (position == 4'd4)
            centre <= best_code;

          if (position == 4'd8) begin
            state <= IDLE;
            busy  <= 1'b0;
            done  <= 1'b1;
          end else if (usable) begin
            state <= TRAIN;
            code  <= 4'(candidate);
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
