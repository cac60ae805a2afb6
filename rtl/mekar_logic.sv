// MEKAR training logic
//
// Every register runs on clk_word. The rst pin clears the logic asynchronously while the demux
// divider holds clk_word stopped, and the logic leaves reset on the second clk_word edge once
// the clock runs. A host restart goes through the same synchroniser but leaves the register
// block alone, so the host's settings survive it.
module mekar_logic (
  input  logic        clk_word,
  input  logic        rst,
  input  logic [7:0]  dout,
  input  logic [1:0]  eout,

  // host port
  input  logic [5:0]  host_address,
  input  logic        host_write,
  input  logic [15:0] host_write_data,
  output logic [15:0] host_read_data,

  // codes to the slice
  output logic [6:0]  tap_m1,
  output logic [6:0]  tap_0,
  output logic [6:0]  tap_p1,
  output logic [3:0]  spacing,
  output logic        cal_short,
  output logic [7:0]  thr_ehp,
  output logic [7:0]  thr_ehn,
  output logic [7:0]  thr_ee,
  output logic [7:0]  thr_ohp,
  output logic [7:0]  thr_ohn,
  output logic [7:0]  thr_oe,
  output logic [5:0]  amp_e,
  output logic [5:0]  amp_o,

  // data and state
  output logic [15:0] word,
  output logic        word_valid,
  output logic [15:0] prbs_pattern,
  output logic [3:0]  status,
  output logic        locked
);

  // reset synchronisers
  logic [1:0] register_sync;
  logic [1:0] core_sync;
  logic       register_reset;
  logic       core_reset;
  logic       restart;

  always_ff @(posedge clk_word or posedge rst) begin
    if (rst) begin
      register_sync <= 2'b11;
      core_sync     <= 2'b11;
    end else begin
      register_sync <= {register_sync[0], 1'b0};
      core_sync     <= {core_sync[0], restart};
    end
  end

  assign register_reset = register_sync[1];
  assign core_reset     = core_sync[1];

  // input capture
  logic [7:0] dout_word;
  logic [1:0] eout_word;

  always_ff @(posedge clk_word or posedge core_reset) begin
    if (core_reset) begin
      dout_word <= '0;
      eout_word <= '0;
    end else begin
      dout_word <= dout;
      eout_word <= eout;
    end
  end

  // sign and magnitude codes
  function automatic logic signed [6:0] from_code(input logic [6:0] code);
    return code[6] ? -7'(signed'({1'b0, code[5:0]})) : 7'(signed'({1'b0, code[5:0]}));
  endfunction

  function automatic logic [6:0] to_code(input logic signed [6:0] value);
    logic [5:0] magnitude;
    magnitude = value < 0 ? 6'(-value) : 6'(value);
    return {value < 0, magnitude};
  endfunction

  // amplifier codes: two's complement from -31 to 31 in, sign and magnitude out
  function automatic logic [5:0] to_amp_code(input logic signed [5:0] value);
    logic [4:0] magnitude;
    magnitude = value < 0 ? 5'(-value) : 5'(value);
    return {value < 0, magnitude};
  endfunction

  // register block
  logic [6:0]        start_m1, start_0, start_p1, start_h1, swing, dlev;
  logic [3:0]        spacing_host;
  logic              spacing_force;
  logic              prbs_mode, prbs_clear;
  logic [2:0]        lms_step;
  logic [9:0]        block_words, scan_words;
  logic [11:0]       lms_blocks, short_blocks, search_blocks;
  logic [7:0]        cal_words, settle_words;
  logic [3:0]        latency_words;
  logic [5:0][7:0]   thr, thr_next, thr_cal, trim;
  logic              cal_short_next;
  logic [3:0]        status_next;
  logic [7:0]        rail;
  logic [1:0][5:0]   amp;
  logic [1:0]        amp_write;
  logic [5:0]        amp_host;
  logic [15:0]       prbs_errors;
  logic [6:0]        search_level;
  logic [11:0]       search_misses;
  logic [6:0]        h1;

  regs registers (
    .clk_word      (clk_word),
    .reset         (register_reset),
    .address       (host_address),
    .write         (host_write),
    .write_data    (host_write_data),
    .read_data     (host_read_data),
    .restart       (restart),
    .start_m1      (start_m1),
    .start_0       (start_0),
    .start_p1      (start_p1),
    .start_h1      (start_h1),
    .swing         (swing),
    .spacing_host  (spacing_host),
    .spacing_force (spacing_force),
    .prbs_mode     (prbs_mode),
    .prbs_clear    (prbs_clear),
    .lms_step      (lms_step),
    .block_words   (block_words),
    .lms_blocks    (lms_blocks),
    .short_blocks  (short_blocks),
    .search_blocks (search_blocks),
    .scan_words    (scan_words),
    .cal_words     (cal_words),
    .settle_words  (settle_words),
    .latency_words (latency_words),
    .amp_write     (amp_write),
    .amp_host      (amp_host),
    .status        (status),
    .tap_m1        (tap_m1),
    .tap_0         (tap_0),
    .tap_p1        (tap_p1),
    .h1            (h1),
    .dlev          (dlev),
    .spacing       (spacing),
    .cal_short     (cal_short),
    .thr           (thr),
    .trim          (trim),
    .amp           (amp),
    .prbs_errors   (prbs_errors),
    .search_level  (search_level),
    .search_misses (search_misses),
    .rail          (rail)
  );

  // offset calibration
  logic cal_start, cal_done;

  offset_cal calibration (
    .clk_word      (clk_word),
    .reset         (core_reset),
    .start         (cal_start),
    .settle_words  (settle_words),
    .latency_words (latency_words),
    .count_words   (cal_words),
    .dout          (dout_word),
    .eout          (eout_word),
    .amp_write     (amp_write),
    .amp_host      (amp_host),
    .thr           (thr_cal),
    .trim          (trim),
    .amp           (amp),
    .rail          (rail),
    .done          (cal_done)
  );

  // LMS and scans
  logic signed [6:0] weight_m1, weight_0, weight_p1;
  logic [7:0]        thr_error_even, thr_error_odd;
  logic [11:0]       misses;
  logic [11:0]       blocks;
  logic [6:0]        level;
  logic              sequence_load, sequence_train, sequence_check;
  logic              search_load, search_train, search_scan;
  logic              freeze_m1;
  logic              lms_done;

  // the lock check scans at half dlev, the search at its own level
  assign level = sequence_check ? {1'b0, dlev[6:1]} : search_level;

  lms training (
    .clk_word      (clk_word),
    .reset         (core_reset),
    .load          (sequence_load | search_load),
    .train         (sequence_train | search_train),
    .scan          (search_scan | sequence_check),
    .blocks        (blocks),
    .level         (level),
    .step          (lms_step),
    .block_words   (block_words),
    .scan_words    (scan_words),
    .settle_words  (settle_words),
    .latency_words (latency_words),
    .swing         (swing),
    .freeze_m1     (freeze_m1),
    .start_m1      (from_code(start_m1)),
    .start_0       (from_code(start_0)),
    .start_p1      (from_code(start_p1)),
    .start_h1      (start_h1),
    .trim_even     (trim[2]),
    .trim_odd      (trim[5]),
    .dout_late     (dout_word[7:4]),
    .dout_first    (dout_word[0]),
    .eout          (eout_word),
    .tap_m1        (weight_m1),
    .tap_0         (weight_0),
    .tap_p1        (weight_p1),
    .h1            (h1),
    .dlev          (dlev),
    .thr_even      (thr_error_even),
    .thr_odd       (thr_error_odd),
    .misses        (misses),
    .done          (lms_done)
  );

  assign tap_m1 = to_code(weight_m1);
  assign tap_0  = to_code(weight_0);
  assign tap_p1 = to_code(weight_p1);

  // spacing search
  logic       search_start, search_done, search_first;
  logic [3:0] spacing_found;

  spacing_search search (
    .clk_word       (clk_word),
    .reset          (core_reset),
    .start          (search_start),
    .spacing_host   (spacing_host),
    .dlev           (dlev),
    .lms_done       (lms_done),
    .misses         (misses),
    .lms_load       (search_load),
    .lms_train      (search_train),
    .lms_scan       (search_scan),
    .first_training (search_first),
    .level          (search_level),
    .spacing        (spacing_found),
    .best_misses    (search_misses),
    .done           (search_done)
  );

  // bring-up sequence
  sequencer control (
    .clk_word       (clk_word),
    .reset          (core_reset),
    .spacing_force  (spacing_force),
    .spacing_host   (spacing_host),
    .lms_blocks     (lms_blocks),
    .short_blocks   (short_blocks),
    .search_blocks  (search_blocks),
    .cal_done       (cal_done),
    .rail           (rail),
    .search_done    (search_done),
    .search_first   (search_first),
    .spacing_found  (spacing_found),
    .lms_done       (lms_done),
    .misses         (misses),
    .weight_m1      (weight_m1),
    .weight_0       (weight_0),
    .weight_p1      (weight_p1),
    .thr_cal        (thr_cal),
    .trim_data      ({trim[4], trim[3], trim[1], trim[0]}),
    .h1             (h1),
    .thr_error_even (thr_error_even),
    .thr_error_odd  (thr_error_odd),
    .cal_start      (cal_start),
    .search_start   (search_start),
    .lms_load       (sequence_load),
    .lms_train      (sequence_train),
    .lms_check      (sequence_check),
    .freeze_m1      (freeze_m1),
    .blocks         (blocks),
    .cal_short      (cal_short_next),
    .spacing        (spacing),
    .thr            (thr_next),
    .status         (status_next),
    .locked         (locked)
  );

  // The thresholds and amplifier codes leave through a register, so the DACs see no glitch and
  // the sums behind them get a whole word; every step is followed by a settling wait of many
  // words anyway. The calibration short and the status go through the same register, so that
  // all of them change on the same word.
  always_ff @(posedge clk_word or posedge core_reset) begin
    if (core_reset) begin
      thr       <= '0;
      amp_e     <= '0;
      amp_o     <= '0;
      cal_short <= 1'b0;
      status    <= '0;
    end else begin
      thr       <= thr_next;
      amp_e     <= to_amp_code(amp[0]);
      amp_o     <= to_amp_code(amp[1]);
      cal_short <= cal_short_next;
      status    <= status_next;
    end
  end

  assign thr_ehp = thr[0];
  assign thr_ehn = thr[1];
  assign thr_ee  = thr[2];
  assign thr_ohp = thr[3];
  assign thr_ohn = thr[4];
  assign thr_oe  = thr[5];

  // received word and pattern
  gearbox gear (
    .clk_word   (clk_word),
    .reset      (core_reset),
    .dout       (dout_word),
    .word       (word),
    .word_valid (word_valid)
  );

  prbs pattern_check (
    .clk_word (clk_word),
    .reset    (core_reset),
    .enable   (word_valid),
    .mode     (prbs_mode),
    .received (word),
    .check    (locked),
    .clear    (prbs_clear),
    .pattern  (prbs_pattern),
    .errors   (prbs_errors)
  );

endmodule
