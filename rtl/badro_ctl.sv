// Start-up counter: clk_ok rises on the eighth clock edge after reset and the count then holds.
module badro_ctl (
  input  logic clk,
  input  logic rst,
  output logic clk_ok
);

  // STATE
  logic [2:0] cnt;   // edges seen, saturates at 7
  logic       full;  // cnt == 7

  assign full = &cnt;

  // COUNTER
  // edges 1..7 step cnt to 7; edge 8 sets clk_ok; no bit toggles after that
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      cnt    <= '0;
      clk_ok <= 1'b0;
    end else begin
      if (!full) cnt <= cnt + 3'd1;
      clk_ok <= full;
    end
  end

endmodule
