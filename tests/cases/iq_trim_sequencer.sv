// Sequencer through to its trim search, with a comparator level read from
// two 256-bit tables (one a swap level) at the trim code on the pins. Each
// line of +cases=FILE holds the two tables in hex; each case prints its
// trials and its result.
`timescale 1ns / 1ps

module iq_trim_sequencer;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        run = 1'b0;
  logic [255:0] table_first;
  logic [255:0] table_second;
  logic        qed;
  logic        window_start, window_long, window_monitor;
  logic [3:0]  band;
  logic [7:0]  trim;
  logic [1:0]  gain;
  logic        hold_low, hold_mid, hold_high, fll_en, sample_en, bypass, guard, clear;
  logic        swap, lock, lol, ref_fail, trim_limit;
  logic [2:0]  step;
  logic [7:0]  count_byte;

  // trim states of the sequencer's enum
  localparam int TrimState   = 6;
  localparam int LockedState = 7;
  // reset to lock is about 6000 cycles
  localparam int CaseCycles  = 20000;

  always #8 clk = ~clk;

  assign qed = swap ? table_second[trim] : table_first[trim];

  // every window done at once, at the target count; flag and latch clear
  sequencer dut (
    .clk(clk), .rst_n(rst_n), .run(run), .manual(1'b0), .manual_band(4'd0),
    .manual_trim(8'd0), .manual_gain(2'd0), .lol_clear(1'b0), .flag(1'b0),
    .activity(1'b0), .qed(qed), .window_start(window_start), .window_long(window_long),
    .window_monitor(window_monitor), .window_busy(1'b0), .window_done(1'b1),
    .window_count(12'd256), .window_late(1'b0), .band(band), .trim(trim), .gain(gain),
    .hold_low(hold_low), .hold_mid(hold_mid), .hold_high(hold_high), .fll_en(fll_en),
    .sample_en(sample_en), .bypass(bypass), .guard(guard), .clear(clear), .swap(swap),
    .lock(lock), .lol(lol), .ref_fail(ref_fail), .trim_limit(trim_limit), .step(step),
    .count_byte(count_byte)
  );

  // trials as the comparator sees them at each decision
  logic [7:0] second;
  always @(posedge clk) begin
    if (rst_n && dut.state == TrimState && dut.timer == 13'd31) begin
      if (trim !== dut.trim_trial || swap !== dut.trim_pass)
        $display("mismatch pins trim %0d swap %0d, trial %0d pass %0d",
                 trim, swap, dut.trim_trial, dut.trim_pass);
      $display("trial %0d %0d %0d", swap, trim, qed);
      if (dut.trim_pass && dut.trim_stage == 3'd6) second = dut.trim_next;
    end
  end

  integer file, found, cycles;
  string path;

  initial begin
    if (!$value$plusargs("cases=%s", path)) begin
      $display("error: no +cases=FILE");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: cannot open %s", path);
      $finish;
    end
    while (!$feof(file)) begin
      found = $fscanf(file, "%h %h\n", table_first, table_second);
      if (found == 2) begin
        rst_n = 1'b0;
        run = 1'b0;
        repeat (4) @(posedge clk);
        rst_n = 1'b1;
        run = 1'b1;
        cycles = 0;
        while (dut.state != LockedState && cycles < CaseCycles) begin
          @(posedge clk);
          cycles = cycles + 1;
        end
        repeat (3) @(posedge clk);
        if (cycles >= CaseCycles) $display("timeout");
        else $display("result %0d %0d %0d %0d", dut.trim_first, second, trim, trim_limit);
      end
    end
    $fclose(file);
    $display("done");
    $finish;
  end

endmodule
