// Self-test sequencer reset test

`timescale 1ns/1ps

module selftest_sequencer_reset_tb;

  localparam real Period = 1000.0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic st_start = 1'b0;
  // Leave the flags unknown throughout, because the comparators' latches power up in either state
  logic hi_flag = 1'bx;
  logic lo_flag = 1'bx;
  logic en, sample, sel_vi, sel_vim, st_done, st_pass;

  selftest_sequencer dut (.*);

  string names [6] = '{"en", "sample", "sel_vi", "sel_vim", "st_done", "st_pass"};
  logic [5:0] unknown_before = '0;
  logic [5:0] unknown_after = '0;

  function automatic logic [5:0] outputs();
    return {en, sample, sel_vi, sel_vim, st_done, st_pass};
  endfunction

  // Mark the outputs that are X or Z now
  task automatic check_after(string when);
    logic [5:0] value;
    value = outputs();
    for (int i = 0; i < 6; i++)
      if (value[5 - i] === 1'bx || value[5 - i] === 1'bz) begin
        if (!unknown_after[5 - i])
          $display("unknown output %s is %b %s", names[i], value[5 - i], when);
        unknown_after[5 - i] = 1'b1;
      end
  endtask

  task automatic tick(string when);
    #(Period / 2) clk = 1'b1;
    #(Period / 2) clk = 1'b0;
    check_after(when);
  endtask

  int unknown_before_count = 0;
  int unknown_after_count = 0;

  initial begin
    logic [5:0] value;

    // Record what the registers hold before reset
    #1;
    value = outputs();
    foreach (value[k]) unknown_before[k] = value[k] === 1'bx || value[k] === 1'bz;
    $display("outputs before reset: %b", outputs());

    // Assert reset with the clock stopped, then clock it
    #(Period / 4) rst_n = 1'b0;
    #1 check_after("just after reset is asserted");
    repeat (3) tick("while reset is held");

    // Release reset and clock it without a start
    #(Period / 4) rst_n = 1'b1;
    #(Period / 4) check_after("just after reset is released");
    repeat (20) tick("after reset, before a start");

    foreach (unknown_before[i]) unknown_before_count += unknown_before[i];
    foreach (unknown_after[i]) unknown_after_count += unknown_after[i];
    $display("unknown_outputs_before_reset = %0d", unknown_before_count);
    $display("unknown_outputs_after_reset = %0d", unknown_after_count);
    $display("end of sequencer reset test");
    $finish;
  end

endmodule
