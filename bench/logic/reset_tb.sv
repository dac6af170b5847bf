// Reset test of the wake-up sequencer, with every input unknown until reset has been asserted.
`timescale 1ns / 1ps

module reset_tb;

  localparam real CLOCK_NS = 250.0;
  localparam int REPORTED = 10;      // unknown samples described, the rest only counted

  logic clk;                         // every input starts unknown
  logic rst_n;
  logic pd;
  logic inputs_known = 1'b0;
  logic clock_running = 1'b0;
  logic vin_ok = 1'b1;
  logic model_bok, model_cmp;
  wire bok, cmp;
  logic en, ss_rel, pg;

  int unknown_outputs = 0;
  int samples = 0;
  logic checking = 1'b0;

  assign bok = inputs_known ? model_bok : 1'bx;
  assign cmp = inputs_known ? model_cmp : 1'bx;

  blevreg_seq dut (
    .clk, .rst_n, .pd, .bok, .cmp, .en, .ss_rel, .pg
  );

  blevreg_model model (
    .en, .ss_rel, .vin_ok, .load_dip(1'b0), .glitch(1'b0), .bok(model_bok), .cmp(model_cmp)
  );

  // CLOCK
  // Unknown while stopped, edges 5 ns past a 10 ns mark while running.
  initial begin
    clk = 1'bx;
    #5;
    forever begin
      clk = clock_running ? 1'b1 : 1'bx;
      #(CLOCK_NS / 2);
      clk = clock_running ? 1'b0 : 1'bx;
      #(CLOCK_NS / 2);
    end
  end

  // SAMPLING
  task automatic sample();
    logic [2:0] outputs;
    if (checking) begin
      samples++;
      outputs = {en, ss_rel, pg};
      foreach (outputs[i])
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
          unknown_outputs++;
          if (unknown_outputs <= REPORTED)
            $display("UNKNOWN at %0.3f us: en %b ss_rel %b pg %b", $realtime / 1000.0, en, ss_rel, pg);
        end
    end
  endtask

  // every 10 ns, and at every output change in between
  initial begin
    #3;
    forever begin
      sample();
      #10;
    end
  end

  always @(en or ss_rel or pg)
    sample();

  // Checking starts 1 ns after the first reset edge, the outputs' asynchronous clear.
  initial begin
    @(negedge rst_n);
    #1;
    checking = 1'b1;
  end

  // Asserts reset with every input unknown, then makes the inputs known and releases it.
  task automatic reset_from_unknown(input logic pd_at_release);
    rst_n = 1'b0;
    #1000;
    pd = 1'bx;
    inputs_known = 1'b0;
    clock_running = 1'b0;
    #1000;
    clock_running = 1'b1;
    #1000;
    pd = pd_at_release;
    inputs_known = 1'b1;
    #1000;
    rst_n = 1'b1;
  endtask

  initial begin
    // power-up, with the reset input unknown too
    #100;
    reset_from_unknown(1'b1);
    #2000;
    pd = 1'b0;
    #30000;

    // reset from power good, released with pd low
    reset_from_unknown(1'b0);
    #30000;

    // reset from the soft start, released in power-down
    pd = 1'b1;
    #3000;
    pd = 1'b0;
    wait (ss_rel === 1'b1);
    #1005;  // back onto the 10 ns marks, away from the clock edge that raised ss_rel
    reset_from_unknown(1'b1);
    #2000;
    pd = 1'b0;
    #30000;

    // a run with no samples has checked nothing
    if (samples == 0)
      $fatal(1, "no output was sampled");
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #1ms;
    $fatal(1, "reset test did not finish within 1 ms");
  end

endmodule
