// Self-checking testbench of badro_ctl against a reference model of the start-up count.
`timescale 1ns / 1ps

// Counter flip-flops watched by the clock-stop check. A gate-level run names every
// flip-flop output of its netlist here.
`ifndef COUNTER_STATE
`define COUNTER_STATE dut.cnt
`endif

module badro_ctl_tb;

  localparam real HALF        = 15258.789;  // 32.768 kHz
  localparam real SETTLE      = 0.1;
  localparam real GUARD       = 1.0;        // least distance of a reset edge from a clk edge
  localparam int  EDGES_TO_OK = 8;

  logic clk = 1'b0;
  logic rst;
  wire  clk_ok;

  int checks   = 0;
  int failures = 0;
  int seed     = 1;

  badro_ctl dut (
    .clk   (clk),
    .rst   (rst),
    .clk_ok(clk_ok)
  );

  always #(HALF) clk = ~clk;

  // REFERENCE MODEL
  // The flag is 1 from the eighth rising clk edge seen with reset released, and 0 in reset.
  int edges  = 0;  // rising clk edges since reset release
  bit armed  = 0;  // first reset seen
  bit frozen = 0;  // count full, counter state must hold
  int resets_after[EDGES_TO_OK + 2];  // resets by edges since release, the last past full

  always @(posedge clk)
    if (rst === 1'b0) edges = edges + 1;

  always @(rst)
    if (rst !== 1'b0) begin
      if (armed) resets_after[edges > EDGES_TO_OK ? EDGES_TO_OK + 1 : edges]++;
      edges  = 0;
      frozen = 0;
      armed  = 1;
    end

  function automatic logic expected_ok();
    return rst === 1'b0 && edges >= EDGES_TO_OK;
  endfunction

  // CHECKS
  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  // Stimulus keeps every clk and rst edge more than SETTLE apart, so no event is missed here.
  always @(clk or rst) begin
    #(SETTLE);
    if (armed) begin
      checks = checks + 1;
      if (clk_ok !== expected_ok())
        fail($sformatf("clk_ok is %b, expected %b, rst %b, %0d edges since reset release",
                       clk_ok, expected_ok(), rst, edges));
      if (expected_ok()) frozen = 1;
    end
  end

  // Once the count is full the clock stops in the latch, so no flip-flop may change until reset.
  always @(`COUNTER_STATE or clk_ok)
    if (frozen && rst === 1'b0)
      fail($sformatf("counter state changed to %b, clk_ok %b, after the count was full",
                     `COUNTER_STATE, clk_ok));

  // STIMULUS
  function automatic real pick(input real low, input real high);
    return low + (high - low) * ($unsigned($random(seed)) % 100001) / 100000.0;
  endfunction

  task automatic rising_edges(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Reset asserted start ns after a clk edge (falling edge when in_high is 0), held over
  // `held` rising edges, and released stop ns after the last edge waited for.
  task automatic reset_pulse(input bit in_high, input real start, input int held, input real stop);
    if (in_high) @(posedge clk);
    else @(negedge clk);
    #(start) rst = 1'b1;
    if (held == 0) begin
      #(stop - start) rst = 1'b0;
    end else begin
      rising_edges(held);
      #(stop) rst = 1'b0;
    end
  endtask

  // A random pulse and a random run of edges after it. A third of the pulses are short.
  task automatic random_step();
    bit  in_high;
    int  held, run;
    real start, stop;
    in_high = $unsigned($random(seed)) % 2;
    held    = $unsigned($random(seed)) % 4;
    run     = $unsigned($random(seed)) % 24;
    if (held == 0) begin
      start = pick(GUARD, HALF - 2.0 * GUARD);
      if ($unsigned($random(seed)) % 3 == 0)
        stop = start + pick(0.5, 5.0);
      else
        stop = pick(start + 0.5, HALF - GUARD);
      if (stop > HALF - GUARD) stop = HALF - GUARD;
    end else begin
      start = pick(GUARD, HALF - GUARD);
      stop  = pick(GUARD, HALF - GUARD);
    end
    reset_pulse(in_high, start, held, stop);
    rising_edges(run);
  endtask

  initial begin
    // Power-up reset held over edges, then a full count and a long run with the count full.
    #1 rst = 1'b1;
    rising_edges(3);
    #(HALF / 2) rst = 1'b0;
    rising_edges(EDGES_TO_OK + 40);

    // Reset from every state and from the full count, in the low and the high clk phase,
    // long and short, held over edges, and straddling one rising edge.
    for (int state = 0; state <= EDGES_TO_OK + 2; state++) begin
      reset_pulse(1'b0, HALF / 3, 0, HALF / 2);
      rising_edges(state);
      reset_pulse(1'b1, HALF / 4, 0, 3.0 * HALF / 4);
      rising_edges(state);
      reset_pulse(1'b0, HALF / 2, 0, HALF / 2 + 0.5);
      rising_edges(state);
      reset_pulse(1'b1, GUARD, 0, GUARD + 0.5);
      rising_edges(state);
      reset_pulse(1'b0, HALF / 2, 3, HALF / 3);
      rising_edges(state);
      reset_pulse(1'b0, HALF - 2.0 * GUARD, 1, 2.0 * GUARD);
      rising_edges(state);
    end
    rising_edges(EDGES_TO_OK + 20);

    // Random pulses from a fixed seed
    repeat (400) random_step();
    rising_edges(EDGES_TO_OK + 20);

    // Every state must have seen a reset, or the bench has not tested it.
    for (int state = 0; state <= EDGES_TO_OK + 1; state++)
      if (resets_after[state] == 0)
        fail($sformatf("no reset was asserted after %0d edges", state));

    $display("badro_ctl_tb: %0d checks, %0d failures", checks, failures);
    $finish(0);
  end

endmodule
