`timescale 1ns / 1ps
// Bench top: the logic, its reference clock from one toggle a rise, and its
// cell pins and status in one observed word
module logic_bench_top (
  input  logic        rst_n,
  input  logic        ref_toggle,
  input  logic [15:0] ref_half_ps,
  input  logic        div64,
  input  logic        flag,
  input  logic        activity,
  input  logic        qed_out,
  input  logic        reg_clk,
  input  logic        reg_we,
  input  logic [2:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  output logic [7:0]  reg_rdata,
  output logic [30:0] observed
);

  // each toggle is one reference rise; the fall follows half a period later
  logic ref_ck = 1'b0;

  always @(ref_toggle) begin
    ref_ck <= 1'b1;
    ref_ck <= #(ref_half_ps / 1000.0) 1'b0;
  end

  logic [3:0] band;
  logic [7:0] trim;
  logic [1:0] gain;
  logic hold_low, hold_mid, hold_high, fll_en, sample_en, bypass, guard, clear, swap, div_reset;
  logic lock, lol, ref_fail;

  cobquad_logic dut (
    .rst_n(rst_n), .ref_ck(ref_ck), .div64(div64), .flag(flag), .activity(activity),
    .qed_out(qed_out), .reg_clk(reg_clk), .reg_we(reg_we), .reg_addr(reg_addr),
    .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .band(band), .trim(trim), .gain(gain), .hold_low(hold_low), .hold_mid(hold_mid),
    .hold_high(hold_high), .fll_en(fll_en), .sample_en(sample_en), .bypass(bypass),
    .guard(guard), .clear(clear), .swap(swap), .div_reset(div_reset),
    .lock(lock), .lol(lol), .ref_fail(ref_fail)
  );

  // step and trim flag are read inside the sequencer
  assign observed = {lock, lol, ref_fail, dut.steps.trim_limit, dut.steps.step,
                     band, trim, gain, hold_low, hold_mid, hold_high, fll_en, sample_en,
                     bypass, guard, clear, swap, div_reset};

  // latch events that reach the sequencer on a cycle that qualifies lock in step 4
  localparam int SamplingState = 5;
  localparam int QualifyCycles = 32;
  integer qualifying_events = 0;

  always @(posedge div64)
    if (dut.steps.state == SamplingState && dut.steps.qualify == QualifyCycles
        && dut.steps.activity)
      qualifying_events = qualifying_events + 1;

  // time of the observed word's last change, in ns
  realtime changed_at = 0.0;

  always @(observed) changed_at = $realtime;

endmodule
