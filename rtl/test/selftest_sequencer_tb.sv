// Self-test sequencer testbench

`timescale 1ns/1ps

module selftest_sequencer_tb;

  localparam real Period = 1000.0;
  localparam int OpenCycles = 1;
  localparam int SettleCycles = 16;
  localparam int SampleCycles = 4;
  localparam int PhaseCycles = OpenCycles + SettleCycles + SampleCycles;
  localparam int TestCycles = 2 * PhaseCycles;
  localparam int WatchdogCycles = 50000;
  localparam int RandomCycles = 6000;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic st_start = 1'b0;
  logic hi_flag = 1'b0;
  logic lo_flag = 1'b0;
  logic en, sample, sel_vi, sel_vim, st_done, st_pass;

  selftest_sequencer dut (.*);

  int    failures = 0;
  int    checks = 0;
  int    cycles = 0;
  string case_name = "power-up";

  // Reference model
  // The model counts steps from the edge that starts a test. Step s is the cycle after that
  // edge plus s, and the flags read at the edge that ends a sampled step belong to its phase.
  logic [2:0] start_history = '0;
  bit         busy = 0;
  bit         done = 0;
  bit         fail_vi = 0;
  bit         fail_vim = 0;
  int         step = 0;

  // Flags for each step of the running test: bit 1 is hi_flag, bit 0 is lo_flag
  logic [1:0] flag_plan [TestCycles];

  // Cycle counts of the outputs, taken from the design
  int count_en, count_sample, count_vi, count_vim, count_en_rises;
  logic en_before = 1'b0;

  function automatic int offset_of(int s);
    return s % PhaseCycles;
  endfunction

  function automatic bit is_sampled(int s);
    return offset_of(s) >= OpenCycles + SettleCycles;
  endfunction

  function automatic bit is_open(int s);
    return offset_of(s) < OpenCycles;
  endfunction

  function automatic int phase_of(int s);
    return s / PhaseCycles;
  endfunction

  task automatic model_reset();
    start_history = '0;
    busy = 0;
    done = 0;
    fail_vi = 0;
    fail_vim = 0;
    step = 0;
  endtask

  // Advance the model by one rising edge
  // st_start passes two flip-flops, so a level first seen at edge k starts the test at edge k + 2.
  task automatic model_edge();
    bit start;
    bit flag;
    if (rst_n !== 1'b1) begin
      model_reset();
      return;
    end
    start = start_history[1] && !start_history[2];
    start_history = {start_history[1:0], st_start};
    flag = (hi_flag === 1'b1) || (lo_flag === 1'b1);

    if (busy && is_sampled(step)) begin
      if (phase_of(step) == 0) fail_vi = fail_vi || flag;
      else fail_vim = fail_vim || flag;
    end

    if (start) begin
      busy = 1;
      done = 0;
      step = 0;
      fail_vi = 0;
      fail_vim = 0;
    end else if (busy) begin
      step++;
      if (step == TestCycles) begin
        busy = 0;
        done = 1;
      end
    end
  endtask

  // sample changes on the falling edge and looks one edge ahead, so while clk is low it tells
  // whether the step after the next rising edge is sampled
  function automatic bit sample_expected();
    bit next_start;
    if (clk === 1'b1) return busy && is_sampled(step);
    next_start = start_history[1] && !start_history[2];
    return !next_start && busy && step + 1 < TestCycles && is_sampled(step + 1);
  endfunction

  // Outputs the model expects, in the order en, sample, sel_vi, sel_vim, st_done, st_pass
  function automatic logic [5:0] expected_outputs();
    logic closed;
    closed = busy && !is_open(step);
    return {busy,
            sample_expected(),
            closed && phase_of(step) == 0,
            closed && phase_of(step) == 1,
            done,
            done && !fail_vi && !fail_vim};
  endfunction

  task automatic report_failure(string text);
    failures++;
    $display("FAIL %s: cycle %0d, %s", case_name, cycles, text);
  endtask

  // Compare every output with the model and with the mux rules
  task automatic check();
    string names [6] = '{"en", "sample", "sel_vi", "sel_vim", "st_done", "st_pass"};
    logic [5:0] want, got;
    want = expected_outputs();
    got = {en, sample, sel_vi, sel_vim, st_done, st_pass};
    checks++;
    for (int i = 0; i < 6; i++)
      if (got[5 - i] !== want[5 - i])
        report_failure($sformatf("%s expected %b, got %b", names[i], want[5 - i], got[5 - i]));

    if (sel_vi === 1'b1 && sel_vim === 1'b1) report_failure("sel_vi and sel_vim both high");
    if (sample === 1'b1 && sel_vi !== 1'b1 && sel_vim !== 1'b1) report_failure("sample high with the mux open");
    if ((sel_vi === 1'b1 || sel_vim === 1'b1) && en !== 1'b1) report_failure("mux closed with the enable low");

    count_en += en === 1'b1;
    count_sample += sample === 1'b1;
    count_vi += sel_vi === 1'b1;
    count_vim += sel_vim === 1'b1;
    count_en_rises += en === 1'b1 && en_before !== 1'b1;
    en_before = en;
  endtask

  // Clock
  // Each check waits 1 ns after the falling edge, for the flip-flop that it clocks.
  task automatic tick();
    #(Period / 2) clk = 1'b1;
    model_edge();
    cycles++;
    #(Period / 2) clk = 1'b0;
    #1 check();
  endtask

  // Hold clk high for several periods in one cycle
  task automatic tick_stretched(int periods);
    #(Period / 2) clk = 1'b1;
    model_edge();
    cycles++;
    repeat (periods) begin
      #(Period / 2) hi_flag = ~hi_flag;
      #(Period / 2) check();
    end
    hi_flag = 1'b0;
    #(Period / 2) clk = 1'b0;
    #1 check();
  endtask

  task automatic run(int count);
    repeat (count) tick();
  endtask

  // Flags of the running test come from the plan, and stay as set while idle or done
  task automatic drive_flags();
    if (busy) {hi_flag, lo_flag} = flag_plan[step];
  endtask

  task automatic clear_plan();
    foreach (flag_plan[s]) flag_plan[s] = 2'b00;
  endtask

  task automatic clear_counts();
    count_en = 0;
    count_sample = 0;
    count_vi = 0;
    count_vim = 0;
    count_en_rises = 0;
  endtask

  task automatic begin_case(string name);
    case_name = name;
    $display("case: %s", name);
  endtask

  // Pulse st_start for one cycle and wait for the test to begin
  task automatic start_test();
    st_start = 1'b1;
    drive_flags();
    tick();
    st_start = 1'b0;
    repeat (2) begin
      drive_flags();
      tick();
    end
    if (!(busy && step == 0)) report_failure("the model did not start a test");
  endtask

  task automatic advance_to(int target);
    while (busy && step < target) begin
      drive_flags();
      tick();
    end
  endtask

  task automatic finish_test();
    advance_to(TestCycles);
    {hi_flag, lo_flag} = 2'b00;
    run(3);
  endtask

  // Check the verdict against the case, for the design and for the model
  task automatic expect_verdict(bit pass);
    if (st_done !== 1'b1 || st_pass !== pass)
      report_failure($sformatf("verdict st_done %b st_pass %b, the case needs st_done 1 st_pass %b",
                               st_done, st_pass, pass));
    if (!done || (!fail_vi && !fail_vim) != pass)
      report_failure("the model's verdict disagrees with the case");
  endtask

  task automatic expect_count(string name, int got, int want);
    if (got != want) report_failure($sformatf("%s high for %0d cycles, not %0d", name, got, want));
  endtask

  task automatic reset_now();
    rst_n = 1'b0;
    model_reset();
    #1 check();
  endtask

  task automatic release_reset();
    #(Period / 4) rst_n = 1'b1;
    #(Period / 4);
  endtask

  task automatic reset_design();
    #(Period / 4);
    reset_now();
    run(2);
    release_reset();
    run(3);
  endtask

  // Stop the simulation if a case hangs
  initial begin
    #(Period * WatchdogCycles);
    $display("watchdog: the bench ran past %0d cycles", WatchdogCycles);
    $finish;
  end

  initial begin
    integer     seed;
    logic [1:0] flag;
    string      flag_name, phase_name;

    clear_plan();
    clear_counts();

    // Reset before the first check, as the registers start unknown
    begin_case("reset");
    reset_design();

    // plain start
    begin_case("plain start");
    run(4);
    clear_counts();
    start_test();
    finish_test();
    expect_verdict(1);
    expect_count("en", count_en, TestCycles);
    expect_count("sample", count_sample, 2 * SampleCycles);
    expect_count("sel_vi", count_vi, SettleCycles + SampleCycles);
    expect_count("sel_vim", count_vim, SettleCycles + SampleCycles);
    expect_count("rises of en", count_en_rises, 1);

    // one flag in one sampled cycle
    for (int phase = 0; phase < 2; phase++)
      for (int position = 0; position < SampleCycles; position++)
        for (int which = 0; which < 2; which++) begin
          flag_name = which ? "hi" : "lo";
          phase_name = phase ? "V_im" : "V_i";
          begin_case($sformatf("%s flag in sampled cycle %0d of %s", flag_name, position, phase_name));
          clear_plan();
          flag_plan[phase * PhaseCycles + OpenCycles + SettleCycles + position] = which ? 2'b10 : 2'b01;
          start_test();
          finish_test();
          expect_verdict(0);
        end

    // flags outside the sampled cycles
    for (int which = 0; which < 2; which++) begin
      flag_name = which ? "hi" : "lo";
      begin_case($sformatf("%s flag in every open and settle cycle", flag_name));
      flag = which ? 2'b10 : 2'b01;
      clear_plan();
      for (int s = 0; s < TestCycles; s++)
        if (!is_sampled(s)) flag_plan[s] = flag;
      {hi_flag, lo_flag} = flag;
      run(2);
      start_test();
      advance_to(TestCycles);
      {hi_flag, lo_flag} = flag;
      run(4);
      expect_verdict(1);
      {hi_flag, lo_flag} = 2'b00;
    end

    // start during a test
    begin_case("start in the V_im settle cycles after a V_i flag");
    clear_plan();
    flag_plan[OpenCycles + SettleCycles + 1] = 2'b10;
    start_test();
    advance_to(PhaseCycles + 8);
    start_test();
    clear_plan();
    finish_test();
    expect_verdict(1);

    begin_case("start at the last V_i sampled cycle, flags high");
    clear_plan();
    for (int s = OpenCycles + SettleCycles; s < PhaseCycles; s++) flag_plan[s] = 2'b11;
    start_test();
    advance_to(PhaseCycles - 3);
    start_test();
    clear_plan();
    finish_test();
    expect_verdict(1);

    begin_case("start after a failed test");
    clear_plan();
    flag_plan[PhaseCycles + OpenCycles + SettleCycles] = 2'b01;
    start_test();
    finish_test();
    expect_verdict(0);
    clear_plan();
    start_test();
    finish_test();
    expect_verdict(1);

    // reset during a test
    begin_case("reset in the V_im sampled cycles, clk low");
    clear_plan();
    flag_plan[OpenCycles + SettleCycles] = 2'b11;
    start_test();
    advance_to(TestCycles - 2);
    #(Period / 4);
    reset_now();
    run(3);
    release_reset();
    run(6);
    clear_plan();
    start_test();
    finish_test();
    expect_verdict(1);

    begin_case("reset in the V_i settle cycles, clk high");
    clear_plan();
    start_test();
    advance_to(OpenCycles + 5);
    #(Period / 2) clk = 1'b1;
    model_edge();
    cycles++;
    #(Period / 4);
    reset_now();
    #(Period / 4 - 1) clk = 1'b0;
    #1 check();
    run(2);
    release_reset();
    run(4);

    begin_case("reset after a passed test");
    clear_plan();
    start_test();
    finish_test();
    expect_verdict(1);
    #(Period / 4);
    reset_now();
    run(2);
    release_reset();
    run(4);

    // A start held high through reset counts as a new start once reset is released,
    // because the synchroniser resets low.
    begin_case("start held high through reset");
    clear_plan();
    start_test();
    advance_to(10);
    st_start = 1'b1;
    run(4);
    #(Period / 4);
    reset_now();
    run(2);
    release_reset();
    run(3);
    if (!(busy && step == 0)) report_failure("the model did not restart after reset");
    st_start = 1'b0;
    finish_test();
    expect_verdict(1);

    // clock stopped
    begin_case("clk stopped low in the V_i settle cycles, then high in a V_im sampled cycle");
    clear_plan();
    start_test();
    advance_to(OpenCycles + 7);
    repeat (50) begin
      #(Period) {hi_flag, lo_flag} = {lo_flag, ~hi_flag};
      check();
    end
    {hi_flag, lo_flag} = 2'b00;
    #(Period / 2);
    check();
    advance_to(PhaseCycles + OpenCycles + SettleCycles + 1);
    tick_stretched(50);
    finish_test();
    expect_verdict(1);

    begin_case("clk stopped low in a V_i sampled cycle with a flag");
    clear_plan();
    flag_plan[OpenCycles + SettleCycles + 2] = 2'b10;
    start_test();
    advance_to(OpenCycles + SettleCycles + 2);
    hi_flag = 1'b1;
    repeat (40) #(Period) check();
    finish_test();
    expect_verdict(0);

    // st_start held high
    begin_case("st_start held high");
    clear_plan();
    clear_counts();
    st_start = 1'b1;
    run(3);
    run(TestCycles + 30);
    expect_verdict(1);
    st_start = 1'b0;
    run(5);
    expect_verdict(1);
    expect_count("rises of en", count_en_rises, 1);
    expect_count("en", count_en, TestCycles);

    // random inputs with a fixed seed
    begin_case("random inputs, seed 20261");
    seed = 20261;
    for (int n = 0; n < RandomCycles; n++) begin
      hi_flag = ($random(seed) & 7) == 0;
      lo_flag = ($random(seed) & 7) == 0;
      if (($random(seed) & 63) == 0) st_start = ~st_start;
      if (($random(seed) & 511) == 0) begin
        #(Period / 4);
        reset_now();
        run(1 + ($random(seed) & 1));
        release_reset();
      end
      if (($random(seed) & 255) == 0) tick_stretched(1 + ($random(seed) & 7));
      else tick();
    end
    st_start = 1'b0;
    {hi_flag, lo_flag} = 2'b00;
    run(TestCycles + 5);

    $display("%0d checks in %0d cycles", checks, cycles);
    $display("failures = %0d", failures);
    $display("end of sequencer bench");
    $finish;
  end

endmodule
