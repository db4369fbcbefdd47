// Opens a window of 512 or 4096 reference cycles on each request toggle
module reference_window (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic request,
  input  logic long_window,
  output logic open,
  output logic served
);

  logic        request_sync;
  logic [11:0] remaining;

  sync_bit request_synchroniser (
    .clk(ref_clk), .rst_n(rst_n), .in(request), .out(request_sync)
  );

  // long_window is set with the request toggle and held until served, so it
  // is settled by the time the synchronised toggle opens the window
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      open      <= 1'b0;
      served    <= 1'b0;
      remaining <= '0;
    end else if (!open) begin
      if (request_sync != served) begin
        open      <= 1'b1;
        remaining <= long_window ? 12'd4095 : 12'd511;
      end
    end else if (remaining == '0) begin
      open   <= 1'b0;
      served <= ~served;
    end else begin
      remaining <= remaining - 12'd1;
    end
  end

endmodule
