// Host registers in the reg_clk domain. Writes land in shadow registers and
// reach the div64 domain as one word through a handshake; the status word
// returns the same way. Reads are combinational on reg_addr.
module register_block (
  input  logic       reg_clk,
  input  logic       reg_rst_n,
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  input  logic       clk,
  input  logic       rst_n,
  output logic       run,
  output logic       manual,
  output logic [3:0] manual_band,
  output logic [7:0] manual_trim,
  output logic [1:0] manual_gain,
  output logic       lol_clear,
  input  logic       lock,
  input  logic       lol,
  input  logic       ref_fail,
  input  logic       trim_limit,
  input  logic [2:0] step,
  input  logic [3:0] band,
  input  logic [7:0] trim,
  input  logic [1:0] gain,
  input  logic [7:0] count
);

  localparam logic [2:0] AddressControl = 3'd0;
  localparam logic [2:0] AddressBand    = 3'd1;
  localparam logic [2:0] AddressTrim    = 3'd2;
  localparam logic [2:0] AddressStatus  = 3'd3;
  localparam logic [2:0] AddressCount   = 3'd4;
  localparam logic [2:0] AddressGain    = 3'd5;

  // control word: run, manual, lol_clear, band, trim, gain
  localparam int ControlWidth = 17;
  localparam logic [ControlWidth-1:0] ControlReset = {1'b1, 1'b0, 1'b0, 4'd8, 8'd128, 2'd2};

  // status word: lock, lol, ref_fail, trim_limit, step, band, trim, gain, count
  localparam int StatusWidth = 29;
  localparam logic [StatusWidth-1:0] StatusReset = {4'b0000, 3'd0, 4'd8, 8'd128, 2'd2, 8'd0};

  // shadow registers
  logic       shadow_run;
  logic       shadow_manual;
  logic       shadow_lol_clear;
  logic [3:0] shadow_band;
  logic [7:0] shadow_trim;
  logic [1:0] shadow_gain;
  logic       dirty;
  logic       control_busy;

  always_ff @(posedge reg_clk or negedge reg_rst_n) begin
    if (!reg_rst_n) begin
      shadow_run       <= 1'b1;
      shadow_manual    <= 1'b0;
      shadow_lol_clear <= 1'b0;
      shadow_band      <= 4'd8;
      shadow_trim      <= 8'd128;
      shadow_gain      <= 2'd2;
      dirty            <= 1'b0;
    end else begin
      // a word is taken by the handshake on the cycle it is sent
      if (dirty && !control_busy) begin
        dirty            <= 1'b0;
        shadow_lol_clear <= 1'b0;
      end
      if (reg_we) begin
        dirty <= 1'b1;
        case (reg_addr)
          AddressControl: begin
            shadow_run       <= reg_wdata[0];
            shadow_manual    <= reg_wdata[1];
            shadow_lol_clear <= reg_wdata[2] || shadow_lol_clear && control_busy;
          end
          AddressBand: shadow_band <= reg_wdata[3:0];
          AddressTrim: shadow_trim <= reg_wdata;
          AddressGain: shadow_gain <= reg_wdata[1:0];
          default: ;
        endcase
      end
    end
  end

  logic [ControlWidth-1:0] control_word;
  logic                    control_load;

  bus_sync #(.Width(ControlWidth), .ResetValue(ControlReset)) control_sync (
    .source_clk(reg_clk), .source_rst_n(reg_rst_n),
    .source_data({shadow_run, shadow_manual, shadow_lol_clear, shadow_band, shadow_trim, shadow_gain}),
    .source_send(dirty), .source_busy(control_busy),
    .target_clk(clk), .target_rst_n(rst_n),
    .target_data(control_word), .target_load(control_load)
  );

  assign {run, manual} = control_word[16:15];
  assign manual_band   = control_word[13:10];
  assign manual_trim   = control_word[9:2];
  assign manual_gain   = control_word[1:0];
  assign lol_clear     = control_load && control_word[14];

  // status back to the host, resent whenever the handshake is free
  logic [StatusWidth-1:0] status_word;

  bus_sync #(.Width(StatusWidth), .ResetValue(StatusReset)) status_sync (
    .source_clk(clk), .source_rst_n(rst_n),
    .source_data({lock, lol, ref_fail, trim_limit, step, band, trim, gain, count}),
    .source_send(1'b1), .source_busy(),
    .target_clk(reg_clk), .target_rst_n(reg_rst_n),
    .target_data(status_word), .target_load()
  );

  logic       read_lock;
  logic       read_lol;
  logic       read_ref_fail;
  logic       read_trim_limit;
  logic [2:0] read_step;
  logic [3:0] read_band;
  logic [7:0] read_trim;
  logic [1:0] read_gain;
  logic [7:0] read_count;

  assign {read_lock, read_lol, read_ref_fail, read_trim_limit, read_step,
          read_band, read_trim, read_gain, read_count} = status_word;

  // reads
  always_comb begin
    case (reg_addr)
      AddressControl: reg_rdata = {6'd0, shadow_manual, shadow_run};
      AddressBand:    reg_rdata = {4'd0, read_band};
      AddressTrim:    reg_rdata = read_trim;
      AddressStatus:  reg_rdata = {1'b0, read_step, read_trim_limit, read_ref_fail, read_lol, read_lock};
      AddressCount:   reg_rdata = read_count;
      AddressGain:    reg_rdata = {6'd0, read_gain};
      default:        reg_rdata = 8'd0;
    endcase
  end

endmodule
