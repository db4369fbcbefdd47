`timescale 1ns / 1ps
// The reset test holds one copy of the logic for each mix of clocks running,
// stopped low or stopped high, with every other input at 0 or at 1. Each copy
// counts the output bits that are ever X or Z from 50 ns into reset until
// 2 us after its release, reading reg_rdata at every address.
module reset_test;

  localparam int Scenarios = 54;

  for (genvar s = 0; s < Scenarios; s++) begin : scenario
    reset_case #(
      .RefMode(s % 3), .DivMode((s / 3) % 3), .RegMode((s / 9) % 3), .Level(s / 27)
    ) run ();
  end

  initial begin
    #2200;
    $display("reset_cases = %0d", Scenarios);
    $finish;
  end

endmodule

// Clock modes: 0 running, 1 stopped low, 2 stopped high
module reset_case #(
  parameter int RefMode = 0,
  parameter int DivMode = 0,
  parameter int RegMode = 0,
  parameter int Level   = 0
) ();

  logic       rst_n;
  logic       ref_ck = RefMode == 2;
  logic       div64 = DivMode == 2;
  logic       reg_clk = RegMode == 2;
  logic       level = Level != 0;
  logic [2:0] reg_addr;
  logic [7:0] reg_rdata;
  logic [3:0] band;
  logic [7:0] trim;
  logic [1:0] gain;
  logic hold_low, hold_mid, hold_high, fll_en, sample_en, bypass, guard, clear, swap, div_reset;
  logic lock, lol, ref_fail;
  logic [26:0] pins;
  logic [26:0] seen_unknown = '0;
  logic [7:0] rdata_unknown = '0;
  integer unknowns;

  always #4 if (RefMode == 0) ref_ck = ~ref_ck;
  always #8 if (DivMode == 0) div64 = ~div64;
  always #10 if (RegMode == 0) reg_clk = ~reg_clk;

  cobquad_logic dut (
    .rst_n(rst_n), .ref_ck(ref_ck), .div64(div64), .flag(level), .activity(level),
    .qed_out(level), .reg_clk(reg_clk), .reg_we(level), .reg_addr(reg_addr),
    .reg_wdata({8{level}}), .reg_rdata(reg_rdata),
    .band(band), .trim(trim), .gain(gain), .hold_low(hold_low), .hold_mid(hold_mid),
    .hold_high(hold_high), .fll_en(fll_en), .sample_en(sample_en), .bypass(bypass),
    .guard(guard), .clear(clear), .swap(swap), .div_reset(div_reset),
    .lock(lock), .lol(lol), .ref_fail(ref_fail)
  );

  assign pins = {band, trim, gain, hold_low, hold_mid, hold_high, fll_en, sample_en, bypass,
                 guard, clear, swap, div_reset, lock, lol, ref_fail};

  initial begin
    rst_n    = 1'b0;
    reg_addr = {3{level}};
    #50;
    repeat (42) begin
      for (int address = 0; address < 8; address++) begin
        reg_addr = address[2:0];
        #1;
        for (int bit_index = 0; bit_index < 8; bit_index++) begin
          if (reg_rdata[bit_index] !== 1'b0 && reg_rdata[bit_index] !== 1'b1)
            rdata_unknown[bit_index] = 1'b1;
        end
      end
      reg_addr = {3{level}};
      for (int bit_index = 0; bit_index < 27; bit_index++) begin
        if (pins[bit_index] !== 1'b0 && pins[bit_index] !== 1'b1) seen_unknown[bit_index] = 1'b1;
      end
      if ($realtime >= 100.0 && rst_n === 1'b0) rst_n = 1'b1;
      #42;
    end
    unknowns = $countones(seen_unknown) + $countones(rdata_unknown);
    $display("reset_case ref %0d div %0d reg %0d inputs %0d unknowns = %0d",
             RefMode, DivMode, RegMode, Level, unknowns);
  end

endmodule
