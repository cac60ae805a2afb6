// Bring-up sequencer
//
// Each state has its own time-out in words, and the status word names the state or the failure
// that stopped the sequence. The sequencer also chooses which engine drives the slicer thresholds.
module sequencer (
  input  logic              clk_word,
  input  logic              reset,
  input  logic              spacing_force,
  input  logic [3:0]        spacing_host,
  input  logic [11:0]       lms_blocks,
  input  logic [11:0]       short_blocks,
  input  logic [11:0]       search_blocks,
  input  logic              cal_done,
  input  logic [7:0]        rail,
  input  logic              search_done,
  input  logic              search_first,
  input  logic [3:0]        spacing_found,
  input  logic              lms_done,
  input  logic [11:0]       misses,
  input  logic signed [6:0] weight_m1,
  input  logic signed [6:0] weight_0,
  input  logic signed [6:0] weight_p1,
  input  logic [5:0][7:0]   thr_cal,
  input  logic [3:0][7:0]   trim_data,
  input  logic [6:0]        h1,
  input  logic [7:0]        thr_error_even,
  input  logic [7:0]        thr_error_odd,
  output logic              cal_start,
  output logic              search_start,
  output logic              lms_load,
  output logic              lms_train,
  output logic              lms_check,
  output logic              freeze_m1,
  output logic [11:0]       blocks,
  output logic              cal_short,
  output logic [3:0]        spacing,
  output logic [5:0][7:0]   thr,
  output logic [3:0]        status,
  output logic              locked
);

  // status codes
  localparam logic [3:0] RESET          = 4'd0;
  localparam logic [3:0] CALIBRATE      = 4'd1;
  localparam logic [3:0] SEARCH         = 4'd2;
  localparam logic [3:0] TRAIN          = 4'd3;
  localparam logic [3:0] RECALIBRATE    = 4'd4;
  localparam logic [3:0] SHORT_TRAIN    = 4'd5;
  localparam logic [3:0] LOCK           = 4'd6;
  localparam logic [3:0] RETRAIN        = 4'd7;
  localparam logic [3:0] CAL_FAIL       = 4'd8;
  localparam logic [3:0] RECAL_FAIL     = 4'd9;
  localparam logic [3:0] CAL_TIMEOUT    = 4'd10;
  localparam logic [3:0] SEARCH_TIMEOUT = 4'd11;
  localparam logic [3:0] TRAIN_TIMEOUT  = 4'd12;
  localparam logic [3:0] RECAL_TIMEOUT  = 4'd13;
  localparam logic [3:0] SHORT_TIMEOUT  = 4'd14;
  localparam logic [3:0] LOCK_FAIL      = 4'd15;

  // time-outs in words
  localparam logic [18:0] CAL_LIMIT    = 19'd8192;
  localparam logic [18:0] SEARCH_LIMIT = 19'd65536;
  localparam logic [18:0] TRAIN_LIMIT  = 19'd32768;
  localparam logic [18:0] SHORT_LIMIT  = 19'd16384;

  logic [18:0] words;
  logic        started;
  logic        searched;
  logic        checking;
  logic        retrained;
  logic [3:0]  spacing_held;

  // lock check: no miss at half dlev, and the main tap the largest weight
  function automatic logic [5:0] magnitude(input logic signed [6:0] weight);
    return weight < 0 ? 6'(-weight) : 6'(weight);
  endfunction

  logic check_pass;

  assign check_pass = misses == '0 && weight_0 > 7'sd0 && magnitude(weight_0) > magnitude(weight_m1)
                      && magnitude(weight_0) > magnitude(weight_p1);

  always_ff @(posedge clk_word or posedge reset) begin
    if (reset) begin
      status       <= RESET;
      words        <= '0;
      started      <= 1'b0;
      searched     <= 1'b0;
      checking     <= 1'b0;
      retrained    <= 1'b0;
      spacing_held <= '0;
      cal_start    <= 1'b0;
      search_start <= 1'b0;
      lms_load     <= 1'b0;
      lms_train    <= 1'b0;
      lms_check    <= 1'b0;
    end else begin
      cal_start    <= 1'b0;
      search_start <= 1'b0;
      lms_load     <= 1'b0;
      lms_train    <= 1'b0;
      lms_check    <= 1'b0;
      words        <= words + 19'd1;

      case (status)
        RESET: begin
          status    <= CALIBRATE;
          words     <= '0;
          lms_load  <= 1'b1;
          cal_start <= 1'b1;
        end

        CALIBRATE: begin
          if (cal_done) begin
            words <= '0;
            if (rail != '0) begin
              status <= CAL_FAIL;
            end else if (spacing_force) begin
              status       <= TRAIN;
              spacing_held <= spacing_host;
              lms_load     <= 1'b1;
              started      <= 1'b1;
            end else begin
              status       <= SEARCH;
              searched     <= 1'b1;
              search_start <= 1'b1;
            end
          end else if (words == CAL_LIMIT) begin
            status <= CAL_TIMEOUT;
          end
        end

        // the main LMS goes on from the search's weights, or starts from the start weights
        SEARCH: begin
          if (search_done) begin
            status       <= TRAIN;
            words        <= '0;
            spacing_held <= spacing_found;
            started      <= 1'b1;
          end else if (words == SEARCH_LIMIT) begin
            status <= SEARCH_TIMEOUT;
          end
        end

        TRAIN, RETRAIN: begin
          if (started) begin
            started   <= 1'b0;
            lms_train <= 1'b1;
          end else if (lms_done) begin
            status    <= RECALIBRATE;
            words     <= '0;
            cal_start <= 1'b1;
          end else if (words == TRAIN_LIMIT) begin
            status <= TRAIN_TIMEOUT;
          end
        end

        RECALIBRATE: begin
          if (cal_done) begin
            words <= '0;
            if (rail != '0) begin
              status <= RECAL_FAIL;
            end else begin
              status    <= SHORT_TRAIN;
              lms_train <= 1'b1;
            end
          end else if (words == CAL_LIMIT) begin
            status <= RECAL_TIMEOUT;
          end
        end

        // short LMS, then the lock check; the first failure retrains with c-1 held at zero
        SHORT_TRAIN: begin
          if (lms_done && !checking) begin
            checking  <= 1'b1;
            lms_check <= 1'b1;
          end else if (lms_done) begin
            checking <= 1'b0;
            words    <= '0;
            if (check_pass) begin
              status <= LOCK;
            end else if (!retrained) begin
              status    <= RETRAIN;
              retrained <= 1'b1;
              lms_load  <= 1'b1;
              started   <= 1'b1;
            end else begin
              status <= LOCK_FAIL;
            end
          end else if (words == SHORT_LIMIT) begin
            status <= SHORT_TIMEOUT;
          end
        end

        default: words <= words;
      endcase
    end
  end

  assign locked    = status == LOCK;
  assign freeze_m1 = retrained;

  // engine hand-over
  logic searching;
  logic calibrating;

  assign searching   = status == SEARCH;
  assign calibrating = status == CALIBRATE || status == RECALIBRATE;
  assign cal_short   = calibrating;
  assign spacing     = searching ? spacing_found
                     : (status == RESET || status == CALIBRATE) ? spacing_host : spacing_held;

  // An LMS from the start weights runs lms_blocks, one from trained weights short_blocks.
  always_comb begin
    case (status)
      SEARCH:      blocks = search_first ? lms_blocks : search_blocks;
      TRAIN:       blocks = searched ? short_blocks : lms_blocks;
      SHORT_TRAIN: blocks = short_blocks;
      default:     blocks = lms_blocks;
    endcase
  end

  // thresholds
  function automatic logic [7:0] data_threshold(input logic [7:0] trim_code, input logic [6:0] tap,
                                                input logic positive);
    logic signed [9:0] value;
    value = positive ? 10'(signed'(trim_code)) + 10'(tap) : 10'(signed'(trim_code)) - 10'(tap);
    if (value > 10'sd127)
      return 8'h7f;
    else if (value < -10'sd128)
      return 8'h80;
    else
      return value[7:0];
  endfunction

  always_comb begin
    if (calibrating) begin
      thr = thr_cal;
    end else begin
      thr[0] = data_threshold(trim_data[0], h1, 1'b1);
      thr[1] = data_threshold(trim_data[1], h1, 1'b0);
      thr[2] = thr_error_even;
      thr[3] = data_threshold(trim_data[2], h1, 1'b1);
      thr[4] = data_threshold(trim_data[3], h1, 1'b0);
      thr[5] = thr_error_odd;
    end
  end

endmodule
