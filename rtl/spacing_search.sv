// Tap spacing search
//
// No circuit on the slice measures the section delay, so we try every spacing code. At each
// code the LMS runs a short training from the start weights, then a binary search on the error
// threshold finds the highest level that no fitting sample falls under, which is the top of
// the inner eye as the error slicer sees it. The eye is flat over several codes, so we keep the
// middle of the first and last codes that reach the highest level.
module spacing_search (
  input  logic        clk_word,
  input  logic        reset,
  input  logic        start,
  input  logic [6:0]  dlev,
  input  logic        lms_done,
  input  logic [10:0] misses,
  output logic        lms_load,
  output logic        lms_train,
  output logic        lms_scan,
  output logic [6:0]  level,
  output logic [3:0]  spacing,
  output logic [6:0]  eye,
  output logic        done
);

  typedef enum logic [2:0] {IDLE, TRAIN, TRAIN_WAIT, SCAN, SCAN_WAIT, NEXT} state_t;

  state_t     state;
  logic       busy;
  logic [3:0] code;
  logic [3:0] first_code, last_code;
  logic [6:0] low, high;
  logic [7:0] mid_sum;
  logic [4:0] centre_sum;

  assign mid_sum    = {1'b0, low} + {1'b0, high} + 8'd1;
  assign level      = 7'(mid_sum >> 1);
  assign centre_sum = {1'b0, first_code} + {1'b0, last_code};
  assign spacing    = busy ? code : 4'(centre_sum >> 1);

  always_ff @(posedge clk_word or posedge reset) begin
    if (reset) begin
      state      <= IDLE;
      busy       <= 1'b0;
      code       <= '0;
      first_code <= '0;
      last_code  <= '0;
      eye        <= '0;
      low        <= '0;
      high       <= '0;
      lms_load   <= 1'b0;
      lms_train  <= 1'b0;
      lms_scan   <= 1'b0;
      done       <= 1'b0;
    end else begin
      lms_load  <= 1'b0;
      lms_train <= 1'b0;
      lms_scan  <= 1'b0;
      done      <= 1'b0;

      case (state)
        IDLE: begin
          if (start) begin
            state      <= TRAIN;
            busy       <= 1'b1;
            code       <= '0;
            first_code <= '0;
            last_code  <= '0;
            eye        <= '0;
            lms_load   <= 1'b1;
          end
        end

        TRAIN: begin
          state     <= TRAIN_WAIT;
          lms_train <= 1'b1;
        end

        TRAIN_WAIT: begin
          if (lms_done) begin
            state <= SCAN;
            low   <= '0;
            high  <= dlev;
          end
        end

        // A code whose eye is already known to be below the best is dropped to save time.
        SCAN: begin
          if (low == high || high < eye) begin
            state <= NEXT;
          end else begin
            state    <= SCAN_WAIT;
            lms_scan <= 1'b1;
          end
        end

        SCAN_WAIT: begin
          if (lms_done) begin
            state <= SCAN;
            if (misses == '0)
              low <= level;
            else
              high <= level - 7'd1;
          end
        end

        NEXT: begin
          if (low == high && low > eye) begin
            eye        <= low;
            first_code <= code;
            last_code  <= code;
          end else if (low == high && low == eye) begin
            last_code <= code;
          end

          if (code == 4'd15) begin
            state <= IDLE;
            busy  <= 1'b0;
            done  <= 1'b1;
          end else begin
            state    <= TRAIN;
            code     <= code + 4'd1;
            lms_load <= 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
