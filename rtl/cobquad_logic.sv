// The logic of cobquad holds the start-up sequencer on div64, the
// reference-window counter on ref_ck and the host registers on reg_clk. Each
// domain leaves reset on its own clock. The TSPC dividers are reset straight
// from rst_n, because div64, which they make, clocks the logic's own reset
// release.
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

  logic logic_rst_n;
  logic reference_rst_n;
  logic register_rst_n;

  assign div_reset = !rst_n;

  reset_sync logic_reset (.clk(div64), .rst_n(rst_n), .rst_sync_n(logic_rst_n));
  reset_sync reference_reset (.clk(ref_ck), .rst_n(rst_n), .rst_sync_n(reference_rst_n));
  reset_sync register_reset (.clk(reg_clk), .rst_n(rst_n), .rst_sync_n(register_rst_n));

  // analog levels
  logic flag_sync;
  logic activity_sync;
  logic qed_sync;

  sync_bit flag_synchroniser (.clk(div64), .rst_n(logic_rst_n), .in(flag), .out(flag_sync));
  sync_bit activity_synchroniser (
    .clk(div64), .rst_n(logic_rst_n), .in(activity), .out(activity_sync)
  );
  sync_bit qed_synchroniser (.clk(div64), .rst_n(logic_rst_n), .in(qed_out), .out(qed_sync));

  // reference window
  logic        window_start;
  logic        window_long;
  logic        window_monitor;
  logic        window_busy;
  logic        window_done;
  logic [11:0] window_count;
  logic        window_late;
  logic        request;
  logic        request_long;
  logic        open;
  logic        served;
  logic        open_sync;
  logic        served_sync;

  window_counter counter (
    .clk(div64), .rst_n(logic_rst_n),
    .start(window_start), .long_window(window_long), .monitor(window_monitor),
    .busy(window_busy), .done(window_done), .count(window_count), .late(window_late),
    .request(request), .request_long(request_long),
    .open_sync(open_sync), .served_sync(served_sync)
  );

  reference_window window (
    .ref_clk(ref_ck), .rst_n(reference_rst_n),
    .request(request), .long_window(request_long),
    .open(open), .served(served)
  );

  sync_bit open_synchroniser (.clk(div64), .rst_n(logic_rst_n), .in(open), .out(open_sync));
  sync_bit served_synchroniser (.clk(div64), .rst_n(logic_rst_n), .in(served), .out(served_sync));

  // registers
  logic       run;
  logic       manual;
  logic [3:0] manual_band;
  logic [7:0] manual_trim;
  logic [1:0] manual_gain;
  logic       lol_clear;
  logic       trim_limit;
  logic [2:0] step;
  logic [7:0] count_byte;

  register_block registers (
    .reg_clk(reg_clk), .reg_rst_n(register_rst_n),
    .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .clk(div64), .rst_n(logic_rst_n),
    .run(run), .manual(manual), .manual_band(manual_band), .manual_trim(manual_trim),
    .manual_gain(manual_gain), .lol_clear(lol_clear),
    .lock(lock), .lol(lol), .ref_fail(ref_fail), .trim_limit(trim_limit), .step(step),
    .band(band), .trim(trim), .gain(gain), .count(count_byte)
  );

  sequencer steps (
    .clk(div64), .rst_n(logic_rst_n),
    .run(run), .manual(manual), .manual_band(manual_band), .manual_trim(manual_trim),
    .manual_gain(manual_gain), .lol_clear(lol_clear),
    .flag(flag_sync), .activity(activity_sync), .qed(qed_sync),
    .window_start(window_start), .window_long(window_long), .window_monitor(window_monitor),
    .window_busy(window_busy), .window_done(window_done), .window_count(window_count),
    .window_late(window_late),
    .band(band), .trim(trim), .gain(gain),
    .hold_low(hold_low), .hold_mid(hold_mid), .hold_high(hold_high),
    .fll_en(fll_en), .sample_en(sample_en), .bypass(bypass), .guard(guard),
    .clear(clear), .swap(swap),
    .lock(lock), .lol(lol), .ref_fail(ref_fail), .trim_limit(trim_limit),
    .step(step), .count_byte(count_byte)
  );

endmodule
