// Register block
//
// The host reads and writes one 16-bit word per clk_word cycle, and read data follows the
// address by one cycle. Writing a code word (taps, h1, spacing) sets the value that training
// starts from or that the host forces, while reading it returns the code applied to the slice
// now. A write to an amplifier code goes to the calibration, which applies it until its next
// search. A write to prbs_errors clears the count, and bit 0 of control restarts the bring-up.
module regs (
  input  logic              clk_word,
  input  logic              reset,
  input  logic [5:0]        address,
  input  logic              write,
  input  logic [15:0]       write_data,
  output logic [15:0]       read_data,

  // settings
  output logic              restart,
  output logic [6:0]        start_m1,
  output logic [6:0]        start_0,
  output logic [6:0]        start_p1,
  output logic [6:0]        start_h1,
  output logic [6:0]        swing,
  output logic [3:0]        spacing_host,
  output logic              spacing_force,
  output logic              prbs_mode,
  output logic              prbs_clear,
  output logic [2:0]        lms_step,
  output logic [9:0]        block_words,
  output logic [11:0]       lms_blocks,
  output logic [11:0]       short_blocks,
  output logic [11:0]       search_blocks,
  output logic [9:0]        scan_words,
  output logic [7:0]        cal_words,
  output logic [7:0]        settle_words,
  output logic [3:0]        latency_words,
  output logic [1:0]        amp_write,
  output logic [5:0]        amp_host,

  // state of the slice
  input  logic [3:0]        status,
  input  logic [6:0]        tap_m1,
  input  logic [6:0]        tap_0,
  input  logic [6:0]        tap_p1,
  input  logic [6:0]        h1,
  input  logic [6:0]        dlev,
  input  logic [3:0]        spacing,
  input  logic              cal_short,
  input  logic [5:0][7:0]   thr,
  input  logic [5:0][7:0]   trim,
  input  logic [1:0][5:0]   amp,
  input  logic [15:0]       prbs_errors,
  input  logic [6:0]        search_level,
  input  logic [11:0]       search_misses,
  input  logic [7:0]        rail
);

  // addresses
  localparam logic [5:0] STATUS        = 6'h00;
  localparam logic [5:0] CONTROL       = 6'h01;
  localparam logic [5:0] TAP_M1        = 6'h02;
  localparam logic [5:0] TAP_0         = 6'h03;
  localparam logic [5:0] TAP_P1        = 6'h04;
  localparam logic [5:0] H1            = 6'h05;
  localparam logic [5:0] DLEV          = 6'h06;
  localparam logic [5:0] SPACING       = 6'h07;
  localparam logic [5:0] SPACING_FORCE = 6'h08;
  localparam logic [5:0] CAL_SHORT     = 6'h09;
  localparam logic [5:0] THR           = 6'h0a;
  localparam logic [5:0] TRIM          = 6'h10;
  localparam logic [5:0] PRBS_MODE     = 6'h16;
  localparam logic [5:0] PRBS_ERRORS   = 6'h17;
  localparam logic [5:0] LMS_STEP      = 6'h18;
  localparam logic [5:0] BLOCK_WORDS   = 6'h19;
  localparam logic [5:0] LMS_BLOCKS    = 6'h1a;
  localparam logic [5:0] SHORT_BLOCKS  = 6'h1b;
  localparam logic [5:0] SEARCH_BLOCKS = 6'h1c;
  localparam logic [5:0] SCAN_WORDS    = 6'h1d;
  localparam logic [5:0] CAL_WORDS     = 6'h1e;
  localparam logic [5:0] SETTLE_WORDS  = 6'h1f;
  localparam logic [5:0] LATENCY_WORDS = 6'h20;
  localparam logic [5:0] SEARCH_LEVEL  = 6'h21;
  localparam logic [5:0] RAIL          = 6'h22;
  localparam logic [5:0] SWING         = 6'h23;
  localparam logic [5:0] SEARCH_MISSES = 6'h24;
  localparam logic [5:0] AMP_TRIM_EVEN = 6'h25;
  localparam logic [5:0] AMP_TRIM_ODD  = 6'h26;

  // Data level's target, in threshold steps. The linear range does not bind: 0.9 of the amplifier's
  // 1 dB range at fast (195 mV at its input) through its gain (2.13) is 183 steps of 2.04 mV at the
  // slicer input, beyond the 8-bit threshold word. The threshold range binds instead, 127 steps less
  // room for h1 (24 steps) and for a slicer's trim (14 steps).
  localparam int THRESHOLD_STEPS = 127;
  localparam int H1_ROOM_STEPS   = 24;
  localparam int TRIM_ROOM_STEPS = 14;
  localparam logic [6:0] SWING_RESET = 7'(THRESHOLD_STEPS - H1_ROOM_STEPS - TRIM_ROOM_STEPS);

  // writes
  always_ff @(posedge clk_word or posedge reset) begin
    if (reset) begin
      restart       <= 1'b0;
      start_m1      <= 7'd0;
      start_0       <= 7'd63;
      start_p1      <= 7'd0;
      start_h1      <= 7'd0;
      swing         <= SWING_RESET;
      spacing_host  <= 4'd8;
      spacing_force <= 1'b0;
      prbs_mode     <= 1'b0;
      prbs_clear    <= 1'b0;
      lms_step      <= 3'd1;
      block_words   <= 10'd64;
      lms_blocks    <= 12'd96;
      short_blocks  <= 12'd32;
      search_blocks <= 12'd8;
      scan_words    <= 10'd128;
      cal_words     <= 8'd32;
      settle_words  <= 8'd20;
      latency_words <= 4'd6;
      amp_write     <= '0;
      amp_host      <= '0;
    end else begin
      restart      <= write && address == CONTROL && write_data[0];
      prbs_clear   <= write && address == PRBS_ERRORS;
      amp_write[0] <= write && address == AMP_TRIM_EVEN;
      amp_write[1] <= write && address == AMP_TRIM_ODD;
      amp_host     <= write_data[5:0];

      if (write) begin
        case (address)
          TAP_M1:        start_m1      <= write_data[6:0];
          TAP_0:         start_0       <= write_data[6:0];
          TAP_P1:        start_p1      <= write_data[6:0];
          H1:            start_h1      <= write_data[6:0];
          SWING:         swing         <= write_data[6:0];
          SPACING:       spacing_host  <= write_data[3:0];
          SPACING_FORCE: spacing_force <= write_data[0];
          PRBS_MODE:     prbs_mode     <= write_data[0];
          LMS_STEP:      lms_step      <= write_data[2:0];
          BLOCK_WORDS:   block_words   <= write_data[9:0];
          LMS_BLOCKS:    lms_blocks    <= write_data[11:0];
          SHORT_BLOCKS:  short_blocks  <= write_data[11:0];
          SEARCH_BLOCKS: search_blocks <= write_data[11:0];
          SCAN_WORDS:    scan_words    <= write_data[9:0];
          CAL_WORDS:     cal_words     <= write_data[7:0];
          SETTLE_WORDS:  settle_words  <= write_data[7:0];
          LATENCY_WORDS: latency_words <= write_data[3:0];
          default: ;
        endcase
      end
    end
  end

  // write bits no register holds
  logic unused_write_bits;

  assign unused_write_bits = ^write_data[15:12];

  // reads
  logic [15:0] read_next;

  always_comb begin
    read_next = '0;
    case (address)
      STATUS:        read_next = {12'd0, status};
      TAP_M1:        read_next = {9'd0, tap_m1};
      TAP_0:         read_next = {9'd0, tap_0};
      TAP_P1:        read_next = {9'd0, tap_p1};
      H1:            read_next = {9'd0, h1};
      DLEV:          read_next = {9'd0, dlev};
      SPACING:       read_next = {12'd0, spacing};
      SPACING_FORCE: read_next = {15'd0, spacing_force};
      CAL_SHORT:     read_next = {15'd0, cal_short};
      PRBS_MODE:     read_next = {15'd0, prbs_mode};
      PRBS_ERRORS:   read_next = prbs_errors;
      LMS_STEP:      read_next = {13'd0, lms_step};
      BLOCK_WORDS:   read_next = {6'd0, block_words};
      LMS_BLOCKS:    read_next = {4'd0, lms_blocks};
      SHORT_BLOCKS:  read_next = {4'd0, short_blocks};
      SEARCH_BLOCKS: read_next = {4'd0, search_blocks};
      SCAN_WORDS:    read_next = {6'd0, scan_words};
      CAL_WORDS:     read_next = {8'd0, cal_words};
      SETTLE_WORDS:  read_next = {8'd0, settle_words};
      LATENCY_WORDS: read_next = {12'd0, latency_words};
      SEARCH_LEVEL:  read_next = {9'd0, search_level};
      RAIL:          read_next = {8'd0, rail};
      SWING:         read_next = {9'd0, swing};
      SEARCH_MISSES: read_next = {4'd0, search_misses};
      AMP_TRIM_EVEN: read_next = {10'd0, amp[0]};
      AMP_TRIM_ODD:  read_next = {10'd0, amp[1]};
      default: begin
        if (address >= THR && address < THR + 6'd6)
          read_next = {8'd0, thr[3'(address - THR)]};
        else if (address >= TRIM && address < TRIM + 6'd6)
          read_next = {8'd0, trim[3'(address - TRIM)]};
      end
    endcase
  end

  always_ff @(posedge clk_word or posedge reset) begin
    if (reset)
      read_data <= '0;
    else
      read_data <= read_next;
  end

endmodule
