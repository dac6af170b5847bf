// Behavioural model of the regulator as the sequencer sees it, for the logic testbenches.
`timescale 1ns / 1ps

module blevreg_model #(
  parameter real BIAS_US     = 2.5,    // en to bok, bias start and vin check
  parameter real TAU_SS_US   = 1.5,    // R_ss C_ss of the soft-start clamp
  parameter real TAU_OFF_US  = 0.3,    // clamp and active discharge of vout
  parameter real TAU_LOOP_US = 0.1,    // vout tracking 1.5 ref_ss
  parameter real DIP_V       = 0.15,   // load-step dip below the target
  parameter real TRIP_V      = 1.674,  // comparator trip, 93 % of 1.8 V
  parameter int  CMP_DELAY   = 5       // comparator delay in steps
) (
  input  logic en,
  input  logic ss_rel,
  input  logic vin_ok,    // vin above about 2.7 V
  input  logic load_dip,  // load step held
  input  logic glitch,    // noise that inverts the comparator output
  output logic bok,
  output logic cmp
);

  localparam real STEP_NS = 10.0;

  real ref_ss = 0.0;
  real vout = 0.0;
  real dip = 0.0;
  real bias_ns = 0.0;
  real tau_ss_us = TAU_SS_US;  // the testbench stretches it per wake-up

  logic [CMP_DELAY-1:0] cmp_line = '0;

  function automatic real settle(input real x, input real target, input real tau_us);
    return x + (target - x) * (1.0 - $exp(-STEP_NS / (tau_us * 1000.0)));
  endfunction

  // Steps fall 2 ns after each 10 ns mark, so that model outputs never move on a clock edge
  // of the testbenches (edges at 5 ns past a 10 ns mark) or on a stimulus change (on the marks).
  initial begin
    bok = 1'b0;
    cmp = 1'b0;
    #2;
    forever begin
      step();
      #(STEP_NS);
    end
  end

  task automatic step();
    logic trip;

    // BIAS AND BIAS-GOOD
    if (en && vin_ok)
      bias_ns = bias_ns + STEP_NS;
    else
      bias_ns = 0.0;
    bok = (bias_ns >= BIAS_US * 1000.0);

    // SOFT-START CLAMP
    // ref_ss holds its charge while the clamp is open, even through a loss of vin
    if (en && ss_rel && bok)
      ref_ss = settle(ref_ss, 1.2, tau_ss_us);
    else if (!en || !ss_rel)
      ref_ss = settle(ref_ss, 0.0, TAU_OFF_US);

    // OUTPUT
    if (en && bok && 1.5 * ref_ss > vout)
      vout = settle(vout, 1.5 * ref_ss, TAU_LOOP_US);
    else if (!en || !bok || 1.5 * ref_ss < vout)
      vout = settle(vout, (en && bok) ? 1.5 * ref_ss : 0.0, TAU_OFF_US);
    dip = load_dip ? settle(dip, DIP_V, 0.03) : settle(dip, 0.0, 0.2);

    // POWER-GOOD COMPARATOR
    trip = en && bok && (vout - dip > TRIP_V);
    cmp_line = {cmp_line[CMP_DELAY-2:0], trip ^ glitch};
    cmp = cmp_line[CMP_DELAY-1];
  endtask

endmodule
