// Sequencer's gain rule alone: prints the code that gain_for gives for every
// count difference from 0 to 80, with the mid count both above and below the
// high one.
`timescale 1ns / 1ps

module gain_rule_sequencer;

  logic        clk = 1'b0;
  logic        qed = 1'b0;
  logic        window_start, window_long, window_monitor;
  logic [3:0]  band;
  logic [7:0]  trim;
  logic [1:0]  gain;
  logic        hold_low, hold_mid, hold_high, fll_en, sample_en, bypass, guard, clear;
  logic        swap, lock, lol, ref_fail, trim_limit;
  logic [2:0]  step;
  logic [7:0]  count_byte;

  // held in reset: only its function is called
  sequencer dut (
    .clk(clk), .rst_n(1'b0), .run(1'b0), .manual(1'b0), .manual_band(4'd0),
    .manual_trim(8'd0), .manual_gain(2'd0), .lol_clear(1'b0), .flag(1'b0),
    .activity(1'b0), .qed(qed), .window_start(window_start), .window_long(window_long),
    .window_monitor(window_monitor), .window_busy(1'b0), .window_done(1'b1),
    .window_count(12'd256), .window_late(1'b0), .band(band), .trim(trim), .gain(gain),
    .hold_low(hold_low), .hold_mid(hold_mid), .hold_high(hold_high), .fll_en(fll_en),
    .sample_en(sample_en), .bypass(bypass), .guard(guard), .clear(clear), .swap(swap),
    .lock(lock), .lol(lol), .ref_fail(ref_fail), .trim_limit(trim_limit), .step(step),
    .count_byte(count_byte)
  );

  initial begin
    for (int difference = 0; difference <= 80; difference++) begin
      $display("gain %0d %0d %0d", difference,
               dut.gain_for(12'd2048, 12'd2048 - 12'(difference)),
               dut.gain_for(12'd2048, 12'd2048 + 12'(difference)));
    end
    $display("done");
    $finish;
  end

endmodule
