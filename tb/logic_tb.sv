// Logic testbench around the lane model
module logic_tb;

  `include "mekar_model.svh"

  // register addresses and status codes
  localparam logic [5:0] CONTROL       = 6'h01;
  localparam logic [5:0] SPACING       = 6'h07;
  localparam logic [5:0] SPACING_FORCE = 6'h08;
  localparam logic [5:0] TRIM          = 6'h10;
  localparam logic [5:0] PRBS_MODE     = 6'h16;
  localparam logic [5:0] PRBS_ERRORS   = 6'h17;
  localparam logic [5:0] RAIL          = 6'h22;

  localparam logic [3:0] CALIBRATE   = 4'd1;
  localparam logic [3:0] RECALIBRATE = 4'd4;
  localparam logic [3:0] SEARCH      = 4'd2;
  localparam logic [3:0] TRAIN       = 4'd3;
  localparam logic [3:0] LOCK        = 4'd6;
  localparam logic [3:0] CAL_FAIL    = 4'd8;
  localparam int CAL_LIMIT = 8192;

  localparam int BRING_UP_WORDS = 600000;
  localparam int CHECK_WORDS    = 8000;
  localparam int SEEDS          = 20;
  localparam int SEED_CHECK_WORDS = 2000;
  localparam real RESIDUAL_LIMIT_V = 10e-3;

  // slice and logic
  logic        clk_word = 1'b0;
  logic        rst = 1'b0;
  logic        running = 1'b0;
  logic [7:0]  dout = '0;
  logic [1:0]  eout = '0;
  logic [5:0]  host_address = '0;
  logic        host_write = 1'b0;
  logic [15:0] host_write_data = '0;
  logic [15:0] host_read_data;
  logic [6:0]  tap_m1, tap_0, tap_p1;
  logic [3:0]  spacing;
  logic        cal_short;
  logic [7:0]  thr_ehp, thr_ehn, thr_ee, thr_ohp, thr_ohn, thr_oe;
  logic [15:0] word, prbs_pattern;
  logic        word_valid;
  logic [3:0]  status;
  logic        locked;

  mekar_logic dut (.*);

  // clk_word, 250 MHz
  initial begin
    forever begin
      #2;
      if (running)
        clk_word = ~clk_word;
    end
  end

  function automatic int weight(input logic [6:0] code);
    return code[6] ? -int'(code[5:0]) : int'(code[5:0]);
  endfunction

  function automatic int threshold(input logic [7:0] code);
    return int'(signed'(code));
  endfunction

  function automatic bit on_rail(input logic [7:0] positive, input logic [7:0] negative);
    return positive == negative && (positive == 8'h80 || positive == 8'h7f);
  endfunction

  // one model word per falling edge
  int     words = 0;
  int     assertion_failures = 0;
  logic   model_open = 1'b0;

  always @(negedge clk_word) begin
    int d, e;

    assert (!$isunknown({tap_m1, tap_0, tap_p1, spacing, cal_short}))
      else begin
        $display("assertion: unknown tap, spacing or cal_short code at word %0d", words);
        assertion_failures++;
      end
    assert (!$isunknown({thr_ehp, thr_ehn, thr_ee, thr_ohp, thr_ohn, thr_oe}))
      else begin
        $display("assertion: unknown threshold code at word %0d", words);
        assertion_failures++;
      end
    assert (tap_m1 != 7'h40 && tap_0 != 7'h40 && tap_p1 != 7'h40)
      else begin
        $display("assertion: negative zero tap code at word %0d", words);
        assertion_failures++;
      end
    assert (cal_short == (status == CALIBRATE || status == RECALIBRATE))
      else begin
        $display("assertion: cal_short %0d in status %0d at word %0d", cal_short, status, words);
        assertion_failures++;
      end

    // while calibrating, one phase's data thresholds sit together on a rail
    assert (!cal_short || on_rail(thr_ohp, thr_ohn) || on_rail(thr_ehp, thr_ehn))
      else begin
        $display("assertion: no data threshold pair on a rail during calibration at word %0d", words);
        assertion_failures++;
      end

    if (model_open) begin
      mekar_model_word(weight(tap_m1), weight(tap_0), weight(tap_p1), int'(spacing), int'(cal_short),
                       threshold(thr_ehp), threshold(thr_ehn), threshold(thr_ee),
                       threshold(thr_ohp), threshold(thr_ohn), threshold(thr_oe), d, e);
      assert (d >= 0 && d <= 255 && e >= 0 && e <= 3)
        else begin
          $display("assertion: model returned dout %0d eout %0d at word %0d", d, e, words);
          assertion_failures++;
        end
      dout <= d[7:0];
      eout <= e[1:0];
    end
    words++;
  end

  always @(posedge clk_word) begin
    assert (!$isunknown({status, locked, word_valid, host_read_data}))
      else begin
        $display("assertion: unknown status, valid or read data at word %0d", words);
        assertion_failures++;
      end
  end

  // host port
  task automatic host_put(input logic [5:0] address, input logic [15:0] data);
    @(negedge clk_word);
    host_address    = address;
    host_write_data = data;
    host_write      = 1'b1;
    @(negedge clk_word);
    host_write = 1'b0;
  endtask

  task automatic host_get(input logic [5:0] address, output logic [15:0] data);
    @(negedge clk_word);
    host_address = address;
    @(posedge clk_word);
    @(negedge clk_word);
    data = host_read_data;
  endtask

  task automatic run_words(input int count);
    repeat (count) @(posedge clk_word);
  endtask

  // rst with clk_word stopped, then the clock runs
  task automatic reset_slice();
    if (running)
      @(negedge clk_word);
    running = 1'b0;
    #10 rst = 1'b1;
    #40 rst = 1'b0;
    #10 running = 1'b1;

    // the register block leaves reset on the second edge
    run_words(2);
  endtask

  int noise_seed = 1;

  // Each case opens the lane with the clock stopped and the slice's outputs cleared, so it does not
  // depend on the cases before it.
  task automatic open_lane(input string params, input int prbs_mode, input int mismatch_seed,
                           output bit opened);
    if (running)
      @(negedge clk_word);
    running = 1'b0;

    // let this falling edge's model call finish on the old lane
    #1;
    dout = '0;
    eout = '0;
    if (model_open) begin
      model_open = 1'b0;
      mekar_model_close();
    end
    opened = mekar_model_open(params, noise_seed) == 0;
    if (opened) begin
      mekar_model_prbs(prbs_mode);
      mekar_model_mismatch(mismatch_seed);
      model_open = 1'b1;
    end
  endtask

  // training trace
  int  trace_file = 0;
  int  trace_every = 64;

  task automatic trace_line();
    $fwrite(trace_file, "%.4f,%0d,%0d,%0d,%0d,%0d,%0d,%0d", mekar_model_time_s() * 1e6, status,
            weight(tap_m1), weight(tap_0), weight(tap_p1), spacing, dut.h1, dut.dlev);
    for (int i = 0; i < 6; i++)
      $fwrite(trace_file, ",%0d", threshold(dut.thr[i]));
    for (int i = 0; i < 6; i++)
      $fwrite(trace_file, ",%0d", threshold(dut.trim[i]));
    $fwrite(trace_file, "\n");
  endtask

  // bring-up until lock or a failure code
  int  bring_up_words;
  real bring_up_us;
  bit  searched;

  task automatic bring_up();
    real start_s;
    start_s        = mekar_model_time_s();
    bring_up_words = 0;
    searched       = 0;
    while (status != LOCK && status < CAL_FAIL && bring_up_words < BRING_UP_WORDS) begin
      @(posedge clk_word);
      bring_up_words++;
      if (status == SEARCH)
        searched = 1;
      if (trace_file != 0 && bring_up_words % trace_every == 0)
        trace_line();
    end
    bring_up_us = (mekar_model_time_s() - start_s) * 1e6;
    if (trace_file != 0)
      trace_line();
  endtask

  task automatic prbs_errors(input int count, output int errors);
    logic [15:0] value;
    host_put(PRBS_ERRORS, 16'd0);
    run_words(count);
    host_get(PRBS_ERRORS, value);
    errors = int'(value);
  endtask

  // bits of the logic's own generator that break the recurrence of the mode
  task automatic generator_errors(input bit long, input int count, output int errors);
    bit stream[$];
    int order, tap;
    order  = long ? 31 : 7;
    tap    = long ? 28 : 6;
    errors = 0;
    while (stream.size() < 16 * count) begin
      @(posedge clk_word);
      if (word_valid)
        for (int i = 0; i < 16; i++)
          stream.push_back(prbs_pattern[i]);
    end
    for (int n = 32; n < stream.size(); n++)
      if (stream[n] != (stream[n - order] ^ stream[n - tap]))
        errors++;
  endtask

  // case bookkeeping
  int cases = 0;
  int failures = 0;

  task automatic report(input string name, input bit pass, input string why);
    cases++;
    if (!pass)
      failures++;
    $display("case %s: %s, %s", name, pass ? "pass" : "fail", why);
  endtask

  function automatic string codes_text();
    return $sformatf("taps %0d %0d %0d, h1 %0d, dlev %0d", weight(tap_m1), weight(tap_0), weight(tap_p1),
                     dut.h1, dut.dlev);
  endfunction

  // the main tap must carry the main cursor
  function automatic bit main_largest();
    int pre, main, post;
    pre  = weight(tap_m1);
    main = weight(tap_0);
    post = weight(tap_p1);
    return main > 0 && main >= (pre < 0 ? -pre : pre) && main >= (post < 0 ? -post : post);
  endfunction

  function automatic string lock_text();
    return $sformatf("status %0d after %.1f us", status, bring_up_us);
  endfunction

  // cases
  task automatic case_bring_up(input string corner, input string params);
    bit opened;
    int errors, assertions_before;
    open_lane(params, 0, 0, opened);
    if (!opened) begin
      report({"bring_up_", corner}, 0, {"the lane model could not open ", params});
      return;
    end
    assertions_before = assertion_failures;
    reset_slice();
    bring_up();
    if (status != LOCK) begin
      report({"bring_up_", corner}, 0, {"no lock, ", lock_text()});
      return;
    end
    prbs_errors(CHECK_WORDS, errors);
    report({"bring_up_", corner}, errors == 0 && main_largest() && assertion_failures == assertions_before,
           $sformatf("lock in %.1f us at spacing %0d, %s, %0d PRBS7 errors in %0d bits, %0d assertion failures",
                     bring_up_us, spacing, codes_text(), errors, CHECK_WORDS * 8,
                     assertion_failures - assertions_before));
  endtask

  task automatic case_prbs31(input string params);
    bit opened;
    int errors, crossed, pattern_long, pattern_short, assertions_before;
    open_lane(params, 1, 0, opened);
    if (!opened) begin
      report("prbs31", 0, {"the lane model could not open ", params});
      return;
    end
    assertions_before = assertion_failures;
    reset_slice();
    host_put(PRBS_MODE, 16'd1);
    bring_up();
    if (status != LOCK) begin
      report("prbs31", 0, {"no lock, ", lock_text()});
      return;
    end
    prbs_errors(CHECK_WORDS, errors);
    generator_errors(1, 64, pattern_long);

    // a PRBS7 checker on PRBS31 data must count
    host_put(PRBS_MODE, 16'd0);
    prbs_errors(64, crossed);
    generator_errors(0, 64, pattern_short);
    report("prbs31", errors == 0 && crossed > 0 && pattern_long == 0 && pattern_short == 0 && main_largest()
                     && assertion_failures == assertions_before,
           $sformatf("lock in %.1f us, %s, %0d PRBS31 errors in %0d bits, %0d errors with the PRBS7 checker, %0d and %0d bits off the recurrence in the generator's PRBS31 and PRBS7",
                     bring_up_us, codes_text(), errors, CHECK_WORDS * 8, crossed, pattern_long,
                     pattern_short));
  endtask

  task automatic case_cal_fail(input string params);
    bit opened;
    logic [15:0] rail;
    open_lane(params, 0, 0, opened);
    if (!opened) begin
      report("cal_fail", 0, {"the lane model could not open ", params});
      return;
    end
    mekar_model_set_offset(1, 0.2);
    reset_slice();
    bring_up();
    host_get(RAIL, rail);
    report("cal_fail", status == CAL_FAIL && bring_up_words <= CAL_LIMIT && rail == 16'h0002,
           $sformatf("ehn offset 200 mV ends in status %0d after %0d words (time-out %0d), rail flags %b",
                     status, bring_up_words, CAL_LIMIT, rail[5:0]));
  endtask

  task automatic case_reset_in_lms(input string params);
    bit opened;
    int errors, wait_words;
    bit known;
    open_lane(params, 0, 0, opened);
    if (!opened) begin
      report("reset_in_lms", 0, {"the lane model could not open ", params});
      return;
    end
    reset_slice();
    wait_words = 0;
    while (status != TRAIN && status < CAL_FAIL && wait_words < BRING_UP_WORDS) begin
      @(posedge clk_word);
      wait_words++;
    end
    if (status != TRAIN) begin
      report("reset_in_lms", 0, $sformatf("LMS never started, status %0d", status));
      return;
    end
    run_words(500);

    // rst with the clock stopped clears every output
    @(negedge clk_word);
    running = 1'b0;
    #10 rst = 1'b1;
    #10;
    known = !$isunknown({tap_m1, tap_0, tap_p1, spacing, cal_short, thr_ehp, thr_ehn, thr_ee,
                         thr_ohp, thr_ohn, thr_oe, word, word_valid, status, locked});
    known = known && status == 0 && cal_short == 1'b0 && tap_0 == 7'd0;
    #30 rst = 1'b0;
    #10 running = 1'b1;
    bring_up();
    if (status != LOCK) begin
      report("reset_in_lms", 0, {"no lock after reset, ", lock_text()});
      return;
    end
    prbs_errors(CHECK_WORDS, errors);
    report("reset_in_lms", known && errors == 0 && main_largest(),
           $sformatf("outputs %s during reset, second lock in %.1f us, %s, %0d PRBS7 errors in %0d bits",
                     known ? string'("cleared") : string'("not cleared"), bring_up_us, codes_text(), errors,
                     CHECK_WORDS * 8));
  endtask

  task automatic case_forced_spacing(input string params, input int code);
    bit opened;
    int errors;
    open_lane(params, 0, 0, opened);
    if (!opened) begin
      report("forced_spacing", 0, {"the lane model could not open ", params});
      return;
    end
    reset_slice();
    host_put(SPACING, 16'(code));
    host_put(SPACING_FORCE, 16'd1);
    host_put(CONTROL, 16'd1);
    bring_up();
    if (status != LOCK) begin
      report("forced_spacing", 0, {"no lock, ", lock_text()});
      return;
    end
    prbs_errors(CHECK_WORDS, errors);
    report("forced_spacing", !searched && int'(spacing) == code && errors == 0 && main_largest(),
           $sformatf("code %0d forced, search %s, spacing %0d at lock in %.1f us, %s, %0d PRBS7 errors",
                     code, searched ? "ran" : "skipped", spacing, bring_up_us, codes_text(), errors));
  endtask

  task automatic case_mismatch(input string params);
    bit opened;
    real lsb;
    int good;
    real worst;
    string misses;
    good   = 0;
    worst  = 0.0;
    misses = "";
    lsb    = 0.0;
    for (int seed = 1; seed <= SEEDS; seed++) begin
      real residual, seed_worst;
      logic [15:0] value;
      int errors;
      open_lane(params, 0, seed, opened);
      if (!opened) begin
        report("mismatch", 0, {"the lane model could not open ", params});
        return;
      end
      if (seed == 1)
        lsb = dac_lsb(params);
      reset_slice();
      bring_up();
      errors = 0;
      if (status == LOCK)
        prbs_errors(SEED_CHECK_WORDS, errors);
      seed_worst = 0.0;
      for (int i = 0; i < 6; i++) begin
        host_get(TRIM + 6'(i), value);
        residual = mekar_model_offset(i) - real'(threshold(value[7:0])) * lsb;
        if (residual < 0.0)
          residual = -residual;
        if (residual > seed_worst)
          seed_worst = residual;
      end
      if (seed_worst > worst)
        worst = seed_worst;
      if (status == LOCK && errors == 0 && main_largest() && seed_worst <= RESIDUAL_LIMIT_V)
        good++;
      else
        misses = {misses, $sformatf(" seed %0d (status %0d, %s, %0d PRBS7 errors, residual %.1f mV)",
                                    seed, status, codes_text(), errors, seed_worst * 1e3)};
    end
    report("mismatch", good == SEEDS,
           $sformatf("%0d of %0d seeds lock with no PRBS7 error in %0d bits and every residual offset within %.0f mV, worst %.1f mV%s",
                     good, SEEDS, SEED_CHECK_WORDS * 8, RESIDUAL_LIMIT_V * 1e3, worst * 1e3,
                     misses == "" ? "" : {", misses:", misses}));
  endtask

  // parameter file reading
  function automatic real dac_lsb(input string params);
    int    file;
    string line, key;
    real   value;
    value = 0.0;
    file  = $fopen(params, "r");
    if (file == 0)
      $fatal(1, "cannot read %s", params);
    while ($fgets(line, file) != 0)
      if ($sscanf(line, "%s %f", key, value) == 2 && key == "dac_lsb_v")
        break;
    $fclose(file);
    if (key != "dac_lsb_v")
      $fatal(1, "%s holds no dac_lsb_v", params);
    return value;
  endfunction

  // training mode writes the codes at lock
  task automatic train_once(input string params, input string codes, input string trace);
    int file;
    bit opened;
    open_lane(params, 0, 0, opened);
    if (!opened)
      $fatal(1, "the lane model could not open %s", params);
    if (trace != "") begin
      trace_file = $fopen(trace, "w");
      if (trace_file == 0)
        $fatal(1, "cannot write %s", trace);
      $fwrite(trace_file, "time_us,status,tap_m1,tap_0,tap_p1,spacing,h1,dlev");
      $fwrite(trace_file, ",thr_ehp,thr_ehn,thr_ee,thr_ohp,thr_ohn,thr_oe");
      $fwrite(trace_file, ",trim_ehp,trim_ehn,trim_ee,trim_ohp,trim_ohn,trim_oe\n");
    end
    reset_slice();
    bring_up();
    if (trace_file != 0)
      $fclose(trace_file);

    file = $fopen(codes, "w");
    if (file == 0)
      $fatal(1, "cannot write %s", codes);
    $fwrite(file, "{\n  \"params\": \"%s\",\n", params);
    $fwrite(file, "  \"tap_m1\": %0d,\n  \"tap_0\": %0d,\n  \"tap_p1\": %0d,\n",
            weight(tap_m1), weight(tap_0), weight(tap_p1));
    $fwrite(file, "  \"spacing\": %0d,\n  \"h1\": %0d,\n  \"dlev\": %0d,\n", spacing, dut.h1, dut.dlev);
    $fwrite(file, "  \"thr\": [%0d, %0d, %0d, %0d, %0d, %0d],\n", threshold(thr_ehp),
            threshold(thr_ehn), threshold(thr_ee), threshold(thr_ohp), threshold(thr_ohn),
            threshold(thr_oe));
    $fwrite(file, "  \"trim\": [%0d, %0d, %0d, %0d, %0d, %0d],\n", threshold(dut.trim[0]),
            threshold(dut.trim[1]), threshold(dut.trim[2]), threshold(dut.trim[3]),
            threshold(dut.trim[4]), threshold(dut.trim[5]));
    $fwrite(file, "  \"status\": %0d,\n  \"lock_us\": %.2f\n}\n", status, bring_up_us);
    $fclose(file);

    $display("training on %s: status %0d after %.1f us", params, status, bring_up_us);
    if (status != LOCK)
      $fatal(1, "no lock on %s", params);
  endtask

  initial begin
    string folder, params, codes, trace, typical, only;

    if (!$value$plusargs("noise_seed=%d", noise_seed))
      noise_seed = 1;

    if ($value$plusargs("params=%s", params)) begin
      if (!$value$plusargs("codes=%s", codes))
        $fatal(1, "training needs +codes=FILE");
      if (!$value$plusargs("trace=%s", trace))
        trace = "";
      train_once(params, codes, trace);
    end else begin
      if (!$value$plusargs("params_dir=%s", folder))
        folder = "model/params";
      typical = {folder, "/typical_16db.txt"};

      if (!$value$plusargs("case=%s", only))
        only = "";

      if (only == "" || only == "bring_up_typical")
        case_bring_up("typical", typical);
      if (only == "" || only == "bring_up_slow")
        case_bring_up("slow", {folder, "/slow_16db.txt"});
      if (only == "" || only == "bring_up_fast")
        case_bring_up("fast", {folder, "/fast_16db.txt"});
      if (only == "" || only == "prbs31")
        case_prbs31(typical);
      if (only == "" || only == "cal_fail")
        case_cal_fail(typical);
      if (only == "" || only == "reset_in_lms")
        case_reset_in_lms(typical);
      if (only == "" || only == "forced_spacing")
        case_forced_spacing(typical, 5);
      if (only == "" || only == "mismatch")
        case_mismatch(typical);

      if (assertion_failures != 0)
        $display("assertion failures outside the cases: %0d", assertion_failures);
      $display("failures = %0d", failures + (assertion_failures != 0 ? 1 : 0));
      $display("cases = %0d", cases);
    end

    model_open = 1'b0;
    mekar_model_close();
    $finish(0);
  end

endmodule
