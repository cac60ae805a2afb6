// Tap spacing search
//
// No circuit on the slice measures the section delay, so we try every spacing code. At each
// code the LMS runs a short training from the start weights, then a binary search on the error
// threshold finds the highest level below dlev that no fitting sample falls under, which is the
// top of the inner eye as the error slicer sees it. The code with the highest level is kept,
// and the first one wins a tie.
module spacing_search (
  input  logic               clk_word,
  input  logic               reset,
  input  logic               start,
  input  logic [6:0]         dlev,
  input  logic               lms_done,
  input  logic [10:0]        misses,
  input  logic signed [6:0]  tap_m1,
  input  logic signed [6:0]  tap_0,
  input  logic signed [6:0]  tap_p1,
  input  logic [6:0]         h1,
  output logic               lms_load,
  output logic               lms_train,
  output logic               lms_scan,
  output logic [6:0]         level,
  output logic [3:0]         spacing,
  output logic [6:0]         eye,
  output logic signed [6:0]  best_m1,
  output logic signed [6:0]  best_0,
  output logic signed [6:0]  best_p1,
  output logic [6:0]         best_h1,
  output logic [6:0]         best_dlev,
  output logic               done
);

  typedef enum logic [2:0] {IDLE, TRAIN, TRAIN_WAIT, SCAN, SCAN_WAIT, NEXT} state_t;

  state_t     state;
  logic [3:0] code;
  logic [3:0] best_code;
  logic [6:0] low, high;
  logic [7:0] mid_sum;
  logic       busy;

  // weights that the short training reached at this code
  logic signed [6:0] trained_m1, trained_0, trained_p1;
  logic [6:0]        trained_h1, trained_dlev;

  assign mid_sum = {1'b0, low} + {1'b0, high} + 8'd1;
  assign level   = 7'(mid_sum >> 1);
  assign spacing = busy ? code : best_code;

  always_ff @(posedge clk_word or posedge reset) begin
    if (reset) begin
      state     <= IDLE;
      code      <= '0;
      best_code <= '0;
      eye       <= '0;
      best_m1   <= '0;
      best_0    <= '0;
      best_p1   <= '0;
      best_h1   <= '0;
      best_dlev <= '0;
      trained_m1 <= '0;
      trained_0  <= '0;
      trained_p1 <= '0;
      trained_h1 <= '0;
      trained_dlev <= '0;
      low       <= '0;
      high      <= '0;
      lms_load  <= 1'b0;
      lms_train <= 1'b0;
      lms_scan  <= 1'b0;
      busy      <= 1'b0;
      done      <= 1'b0;
    end else begin
      lms_load  <= 1'b0;
      lms_train <= 1'b0;
      lms_scan  <= 1'b0;
      done      <= 1'b0;

      case (state)
        IDLE: begin
          if (start) begin
            state     <= TRAIN;
            code      <= '0;
            best_code <= '0;
            eye       <= '0;
            busy      <= 1'b1;
            lms_load  <= 1'b1;
          end
        end

        TRAIN: begin
          state     <= TRAIN_WAIT;
          lms_train <= 1'b1;
        end

        TRAIN_WAIT: begin
          if (lms_done) begin
            state    <= SCAN;
            low      <= '0;
            high     <= dlev;
            trained_m1 <= tap_m1;
            trained_0  <= tap_0;
            trained_p1 <= tap_p1;
            trained_h1 <= h1;
            trained_dlev <= dlev;
          end
        end

        // Skip a level that cannot beat the best eye so far, since it would only add time.
        SCAN: begin
          if (low == high || high <= eye) begin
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
            eye       <= low;
            best_code <= code;
            best_m1   <= trained_m1;
            best_0    <= trained_0;
            best_p1   <= trained_p1;
            best_h1   <= trained_h1;
            best_dlev <= trained_dlev;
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
