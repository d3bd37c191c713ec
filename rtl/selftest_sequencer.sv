// Self-test sequencer

`timescale 1ns/1ps

module selftest_sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic st_start,
  input  logic hi_flag,
  input  logic lo_flag,
  output logic en,
  output logic sample,
  output logic sel_vi,
  output logic sel_vim,
  output logic st_done,
  output logic st_pass
);

  localparam int SettleCycles = 16;
  localparam int SampleCycles = 4;

  typedef enum logic [2:0] {
    Idle,
    OpenVi,
    SettleVi,
    SampleVi,
    OpenVim,
    SettleVim,
    SampleVim,
    Done
  } state_t;

  state_t     state, state_next;
  logic [4:0] count, count_next;
  logic       start_meta, start_sync, start_prev, start_rise;
  logic       fail_vi, fail_vim;
  logic       fail_vi_next, fail_vim_next;
  logic       flag_seen;

  // Synchronize st_start and find its rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_meta <= 1'b0;
      start_sync <= 1'b0;
      start_prev <= 1'b0;
    end else begin
      start_meta <= st_start;
      start_sync <= start_meta;
      start_prev <= start_sync;
    end
  end

  assign start_rise = start_sync & ~start_prev;
  assign flag_seen  = hi_flag | lo_flag;

  // Pick the next state and cycle count
  always_comb begin
    state_next = state;
    count_next = count + 5'd1;
    case (state)
      Idle:      count_next = '0;
      OpenVi:    begin state_next = SettleVi; count_next = '0; end
      SettleVi:  if (count == 5'(SettleCycles - 1)) begin state_next = SampleVi; count_next = '0; end
      SampleVi:  if (count == 5'(SampleCycles - 1)) begin state_next = OpenVim; count_next = '0; end
      OpenVim:   begin state_next = SettleVim; count_next = '0; end
      SettleVim: if (count == 5'(SettleCycles - 1)) begin state_next = SampleVim; count_next = '0; end
      SampleVim: if (count == 5'(SampleCycles - 1)) begin state_next = Done; count_next = '0; end
      Done:      count_next = '0;
      default:   begin state_next = Idle; count_next = '0; end
    endcase
    if (start_rise) begin
      state_next = OpenVi;
      count_next = '0;
    end
  end

  // Step the sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= Idle;
      count <= '0;
    end else begin
      state <= state_next;
      count <= count_next;
    end
  end

  // Collect flags from the sampled cycles
  // A flag read at an edge holds the decision of the cycle that the edge ends.
  always_comb begin
    fail_vi_next  = fail_vi;
    fail_vim_next = fail_vim;
    if (start_rise) begin
      fail_vi_next  = 1'b0;
      fail_vim_next = 1'b0;
    end else if (state == SampleVi) begin
      fail_vi_next  = fail_vi | flag_seen;
    end else if (state == SampleVim) begin
      fail_vim_next = fail_vim | flag_seen;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fail_vi  <= 1'b0;
      fail_vim <= 1'b0;
    end else begin
      fail_vi  <= fail_vi_next;
      fail_vim <= fail_vim_next;
    end
  end

  // Register the outputs so that the mux and the enable never glitch
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en      <= 1'b0;
      sel_vi  <= 1'b0;
      sel_vim <= 1'b0;
      st_done <= 1'b0;
      st_pass <= 1'b0;
    end else begin
      en      <= state_next != Idle && state_next != Done;
      sel_vi  <= state_next == SettleVi || state_next == SampleVi;
      sel_vim <= state_next == SettleVim || state_next == SampleVim;
      st_done <= state_next == Done;
      st_pass <= state_next == Done && !fail_vi_next && !fail_vim_next;
    end
  end

  // Gate the comparator clock to the sampled cycles
  // sample changes on the falling edge, while clk is low, so that clk AND sample carries only
  // whole pulses. It looks one edge ahead: it rises before the first sampled cycle and falls
  // after the last one.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) sample <= 1'b0;
    else        sample <= state_next == SampleVi || state_next == SampleVim;
  end

endmodule
