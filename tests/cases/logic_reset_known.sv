// Stand-in for cobquad_logic with known unknowns, for the reset test's own test.
// In every case band is X, trim is Z and reg_rdata is X at address 5 (20 bits).
// lock comes from a flop on div64 without reset, so it stays X while div64 is
// stopped (36 cases); lol is X while the other inputs are high (27 cases);
// ref_fail is X after the reset's release (54 cases). The total is 1197.
module cobquad_logic (
  input  logic       rst_n,
  input  logic       ref_ck,
  input  logic       div64,
  input  logic       flag,
  input  logic       activity,
  input  logic       qed_out,
  input  logic       reg_clk,
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic [3:0] band,
  output logic [7:0] trim,
  output logic [1:0] gain,
  output logic       hold_low,
  output logic       hold_mid,
  output logic       hold_high,
  output logic       fll_en,
  output logic       sample_en,
  output logic       bypass,
  output logic       guard,
  output logic       clear,
  output logic       swap,
  output logic       div_reset,
  output logic       lock,
  output logic       lol,
  output logic       ref_fail
);

  logic unreset;

  always_ff @(posedge div64) unreset <= 1'b0;

  assign reg_rdata = reg_addr == 3'd5 ? 8'bx : 8'd0;
  assign band      = 4'bx;
  assign trim      = 8'bz;
  assign gain      = 2'd2;
  assign {hold_low, hold_mid, hold_high, fll_en, sample_en, bypass, guard, clear, swap} = 9'b010001010;
  assign div_reset = !rst_n;
  assign lock      = unreset;
  assign lol       = flag ? 1'bx : 1'b0;
  assign ref_fail  = rst_n ? 1'bx : 1'b0;

endmodule
