// Carries a multi-bit value between clock domains with a toggle handshake.
// The source holds the value in a register from the request toggle until
// the acknowledge returns, so the destination always loads a settled word.
module bus_sync #(
  parameter int          Width = 8,
  parameter logic [Width-1:0] ResetValue = '0
) (
  input  logic             source_clk,
  input  logic             source_rst_n,
  input  logic [Width-1:0] source_data,
  input  logic             source_send,
  output logic             source_busy,
  input  logic             target_clk,
  input  logic             target_rst_n,
  output logic [Width-1:0] target_data,
  output logic             target_load
);

  logic [Width-1:0] held;
  logic             request;
  logic             acknowledge;
  logic             acknowledge_sync;
  logic             request_sync;

  // source side
  sync_bit acknowledge_synchroniser (
    .clk(source_clk), .rst_n(source_rst_n), .in(acknowledge), .out(acknowledge_sync)
  );

  assign source_busy = request != acknowledge_sync;

  always_ff @(posedge source_clk or negedge source_rst_n) begin
    if (!source_rst_n) begin
      held    <= ResetValue;
      request <= 1'b0;
    end else if (source_send && !source_busy) begin
      held    <= source_data;
      request <= ~request;
    end
  end

  // target side
  sync_bit request_synchroniser (
    .clk(target_clk), .rst_n(target_rst_n), .in(request), .out(request_sync)
  );

  always_ff @(posedge target_clk or negedge target_rst_n) begin
    if (!target_rst_n) begin
      target_data <= ResetValue;
      acknowledge <= 1'b0;
      target_load <= 1'b0;
    end else begin
      target_load <= 1'b0;
      if (request_sync != acknowledge) begin
        target_data <= held;
        acknowledge <= request_sync;
        target_load <= 1'b1;
      end
    end
  end

endmodule
