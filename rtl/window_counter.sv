// Counts div64 cycles inside a reference window and watches the reference.
// A start, or an idle engine with monitor set, toggles the request to the
// reference domain. The window's open level and its served toggle return
// through two-flop synchronisers, so a count can be one cycle long or short.
// A window still outstanding after twice its nominal length raises late.
module window_counter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        long_window,
  input  logic        monitor,
  output logic        busy,
  output logic        done,
  output logic [11:0] count,
  output logic        late,
  output logic        request,
  output logic        request_long,
  input  logic        open_sync,
  input  logic        served_sync
);

  // nominal windows are 256 and 2048 logic cycles at 62.5 MHz
  localparam logic [12:0] ShortLimit = 13'd512;
  localparam logic [12:0] LongLimit  = 13'd4096;

  logic [12:0] age;
  logic [12:0] limit;

  assign limit = request_long ? LongLimit : ShortLimit;
  assign late  = busy && (age >= limit);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy         <= 1'b0;
      done         <= 1'b0;
      count        <= '0;
      age          <= '0;
      request      <= 1'b0;
      request_long <= 1'b0;
    end else begin
      done <= 1'b0;
      if (!busy) begin
        if (start || monitor) begin
          busy         <= 1'b1;
          request      <= ~request;
          request_long <= start && long_window;
          count        <= '0;
          age          <= '0;
        end
      end else if (served_sync == request) begin
        busy <= 1'b0;
        done <= 1'b1;
      end else begin
        if (open_sync && count != 12'hfff) count <= count + 12'd1;
        if (age != limit) age <= age + 13'd1;
      end
    end
  end

endmodule
