// Reset test of badro_ctl: from unknown inputs and state, clk_ok is never X or Z once reset was asserted.
`timescale 1ns / 1ps

module badro_ctl_reset_tb;

  localparam real HALF   = 15258.789;  // 32.768 kHz
  localparam real SETTLE = 0.1;
  localparam int  RUNS   = 3;

  // Every copy starts with clk and rst unknown, and is reset its own way
  //   0: long reset while clk is still unknown, then the clock starts under reset
  //   1: a 2 ns reset pulse while clk is still unknown
  //   2: clock running with rst unknown, then reset between edges
  logic [RUNS-1:0] clk;
  logic [RUNS-1:0] rst;
  wire  [RUNS-1:0] clk_ok;
  bit   [RUNS-1:0] armed = '0;  // first reset assertion seen

  int samples  = 0;
  int failures = 0;

  for (genvar run = 0; run < RUNS; run++) begin : copy
    badro_ctl dut (
      .clk   (clk[run]),
      .rst   (rst[run]),
      .clk_ok(clk_ok[run])
    );

    always @(posedge rst[run]) armed[run] = 1'b1;

    // Sample after every input edge and every output change. Stimulus keeps edges more than
    // SETTLE apart, so none is missed.
    always @(clk[run] or rst[run] or clk_ok[run]) begin
      #(SETTLE);
      if (armed[run]) begin
        samples = samples + 1;
        if ($isunknown(clk_ok[run])) begin
          failures = failures + 1;
          $display("FAIL at %0.3f ns: clk_ok of run %0d is %b, clk %b, rst %b",
                   $realtime, run, clk_ok[run], clk[run], rst[run]);
        end
      end
    end
  end

  // CLOCK
  task automatic clock(input int run, input int edges);
    repeat (edges) begin
      #(HALF) clk[run] = 1'b1;
      #(HALF) clk[run] = 1'b0;
    end
  endtask

  // STIMULUS
  initial begin
    #100 rst[0] = 1'b1;
    #100 clk[0] = 1'b0;
    clock(0, 4);
    #(HALF / 2) rst[0] = 1'b0;
    clock(0, 20);
  end

  initial begin
    #50 rst[1] = 1'b1;
    #2 rst[1] = 1'b0;
    #100 clk[1] = 1'b0;
    clock(1, 20);
  end

  initial begin
    #30 clk[2] = 1'b0;
    clock(2, 3);
    #(HALF / 3) rst[2] = 1'b1;
    #(HALF / 3) rst[2] = 1'b0;
    clock(2, 20);
  end

  // SUMMARY
  initial begin
    #(60.0 * HALF);
    for (int run = 0; run < RUNS; run++)
      if (!armed[run]) begin
        failures = failures + 1;
        $display("FAIL at %0.3f ns: run %0d was never reset", $realtime, run);
      end
    $display("badro_ctl_reset_tb: %0d checks, %0d failures", samples, failures);
    $finish(0);
  end

endmodule
