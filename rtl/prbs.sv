// PRBS7 and PRBS31 generator and self-synchronising checker
//
// The generator and the checker share one recurrence, b[n] = b[n-order] ^ b[n-tap], with
// order 7, tap 6 or order 31, tap 28, and bit 0 of a word is the earliest bit. The checker
// predicts each received bit from the bits it has received before, so it needs no seed and
// locks after one register length; every line error then shows as three bit errors.
module prbs (
  input  logic        clk_word,
  input  logic        reset,
  input  logic        enable,
  input  logic        mode,
  input  logic [15:0] received,
  input  logic        check,
  input  logic        clear,
  output logic [15:0] pattern,
  output logic [15:0] errors
);

  function automatic logic feedback(input logic [3:0] stages, input logic long);
    return long ? stages[3] ^ stages[2] : stages[1] ^ stages[0];
  endfunction

  // sixteen steps of the generator
  function automatic logic [46:0] generate_word(input logic [30:0] start, input logic long);
    logic [30:0] stages;
    logic [15:0] bits;
    stages = start;
    for (int i = 0; i < 16; i++) begin
      bits[i] = feedback({stages[30], stages[27], stages[6], stages[5]}, long);
      stages  = {stages[29:0], bits[i]};
    end

    // A PRBS7 register of zeros left behind by PRBS31 would lock up, so we refill it.
    if (!long && stages[6:0] == 7'd0)
      stages[0] = 1'b1;
    return {stages, bits};
  endfunction

  // generator
  logic [30:0] state;
  logic [30:0] state_next;
  logic [15:0] pattern_next;

  assign {state_next, pattern_next} = generate_word(state, mode);

  always_ff @(posedge clk_word or posedge reset) begin
    if (reset) begin
      state   <= '1;
      pattern <= '0;
    end else if (enable) begin
      state   <= state_next;
      pattern <= pattern_next;
    end
  end

  // checker
  logic [30:0] history;
  logic [30:0] history_next;
  logic [4:0]  miss_count;
  logic [1:0]  primed;

  // received bits in time order, the 31 before this word first
  logic [46:0] stream;
  logic [15:0] misses;

  always_comb begin
    for (int j = 0; j < 31; j++)
      stream[j] = history[30 - j];
    stream[46:31] = received;
  end

  // Every prediction uses received bits only, so the sixteen checks run side by side.
  always_comb begin
    for (int i = 0; i < 16; i++)
      misses[i] = stream[31 + i]
                  ^ feedback({stream[i], stream[i + 3], stream[i + 24], stream[i + 25]}, mode);
  end

  always_comb begin
    for (int j = 0; j < 31; j++)
      history_next[j] = stream[46 - j];
  end

  // error counter
  // The misses of a word are counted one word later and added the word after, so that the
  // predictions, the population count and the sum each have a clock period.
  logic [15:0] word_misses;
  logic [4:0]  word_count;
  logic [1:0]  counted;
  logic [16:0] sum;

  assign miss_count = 5'($countones(word_misses));
  assign sum        = {1'b0, errors} + {12'd0, word_count};

  always_ff @(posedge clk_word or posedge reset) begin
    if (reset) begin
      history     <= '0;
      primed      <= '0;
      errors      <= '0;
      word_misses <= '0;
      word_count  <= '0;
      counted     <= '0;
    end else begin
      if (enable)
        history <= history_next;

      word_misses <= misses;
      word_count  <= miss_count;
      counted     <= {counted[0], 1'b0};
      if (clear || !check) begin
        primed  <= '0;
        errors  <= '0;
        counted <= '0;
      end else begin
        if (counted[1])
          errors <= sum[16] ? 16'hffff : sum[15:0];
        if (enable) begin
          if (primed != 2'd2)
            primed <= primed + 2'd1;
          else
            counted[0] <= 1'b1;
        end
      end
    end
  end

endmodule
