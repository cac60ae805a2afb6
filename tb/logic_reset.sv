// Reset test of the logic in Icarus
`timescale 1ns / 1ps

module logic_reset;

  logic        clk_word = 1'b0;
  logic        rst = 1'b0;
  logic        running = 1'b0;
  logic [7:0]  dout = 8'h5a;
  logic [1:0]  eout = 2'b01;
  logic [5:0]  host_address = '0;
  logic        host_write = 1'b0;
  logic [15:0] host_write_data = '0;
  logic [15:0] host_read_data;
  logic [6:0]  tap_m1, tap_0, tap_p1;
  logic [3:0]  spacing;
  logic        cal_short;
  logic [7:0]  thr_ehp, thr_ehn, thr_ee, thr_ohp, thr_ohn, thr_oe;
  logic [5:0]  amp_e, amp_o;
  logic [15:0] word, prbs_pattern;
  logic        word_valid;
  logic [3:0]  status;
  logic        locked;

  mekar_logic dut (.*);

  always #2 if (running) clk_word = ~clk_word;

  always @(negedge clk_word) begin
    dout <= {dout[6:0], dout[7] ^ dout[5]};
    eout <= ~eout;
  end

  // every output bit once
  logic [139:0] outputs;

  assign outputs = {host_read_data, tap_m1, tap_0, tap_p1, spacing, cal_short, thr_ehp, thr_ehn,
                    thr_ee, thr_ohp, thr_ohn, thr_oe, amp_e, amp_o, word, word_valid, prbs_pattern,
                    status, locked};

  int unknowns = 0;
  int checked = 0;

  task automatic check(input string when);
    int missing;
    missing = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        missing++;
    unknowns += missing;
    checked += $bits(outputs);
    $display("%s: %0d of %0d output bits unknown", when, missing, $bits(outputs));
  endtask

  initial begin
    // rst while the divider holds clk_word stopped
    #5 rst = 1'b1;
    #20 check("in reset");
    rst = 1'b0;
    #20 check("after reset, clock still stopped");

    // the divider runs
    running = 1'b1;
    #40 check("ten words after reset");

    $display("unknowns = %0d", unknowns);
    $display("checked = %0d", checked);
    $finish;
  end

endmodule
