// Sequencer's gain rule alone: prints the code that gain_for gives for every
// count difference from 0 to 80 and every mid count from 24 under the target
// to 56 over it, with the high count below the mid one and above it.
`timescale 1ns / 1ps

module gain_rule_sequencer;

  // ports left open: only its function is called
  sequencer dut ();

  initial begin
    for (int difference = 0; difference <= 80; difference++) begin
      for (int excess = -24; excess <= 56; excess++) begin
        $display("gain %0d %0d %0d %0d", difference, excess,
                 dut.gain_for(12'(2048 + excess), 12'(2048 + excess - difference)),
                 dut.gain_for(12'(2048 + excess), 12'(2048 + excess + difference)));
      end
    end
    $display("done");
    $finish;
  end

endmodule
