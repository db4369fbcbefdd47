// Sequencer's gain rule alone: prints the code that gain_for gives for every
// count difference from 0 to 80, with the mid count both above and below the
// high one.
`timescale 1ns / 1ps

module gain_rule_sequencer;

  // ports left open: only its function is called
  sequencer dut ();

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
