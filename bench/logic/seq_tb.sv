// Self-checking testbench of the wake-up sequencer around the regulator model.
`timescale 1ns / 1ps

module seq_tb;

  localparam int OFF_CYCLES     = 8;
  localparam int BIAS_CYCLES    = 8;
  localparam int PG_RISE_CYCLES = 8;
  localparam int PG_FALL_CYCLES = 8;
  localparam int SYNC           = 2;  // flops in each input synchroniser
  localparam real CLOCK_NS      = 250.0;

  logic clk = 1'b0;
  logic rst_n;                       // unknown until the first reset
  logic pd = 1'b1;
  logic vin_ok = 1'b1;
  logic load_dip = 1'b0;
  logic glitch = 1'b0;
  logic bok, cmp;
  logic en, ss_rel, pg;

  int failures = 0;
  string scenario = "power-up";
  logic checking = 1'b0;             // set at the first reset
  int seed = 7;

  blevreg_seq dut (
    .clk, .rst_n, .pd, .bok, .cmp, .en, .ss_rel, .pg
  );

  blevreg_model model (
    .en, .ss_rel, .vin_ok, .load_dip, .glitch, .bok, .cmp
  );

  // CLOCK, 4 MHZ
  // Rising edges fall 5 ns past a 10 ns mark, away from the stimulus and the model steps.
  initial begin
    #5;
    forever begin
      clk = 1'b1;
      #(CLOCK_NS / 2);
      clk = 1'b0;
      #(CLOCK_NS / 2);
    end
  end

  function automatic real now_us();
    return $realtime / 1000.0;
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.3f us, %s: %s", now_us(), scenario, what);
  endtask

  // REFERENCE MODEL
  // Expected outputs rebuilt at every rising edge from the sampled inputs, with two-flop
  // synchronisers on bok, cmp and the release of power-down.
  logic exp_en = 1'b0, exp_ss_rel = 1'b0, exp_pg = 1'b0;
  logic [SYNC-1:0] bok_pipe = '0, cmp_pipe = '0;
  int release_edges = 0;   // rising edges since power-down ended, up to SYNC
  int off_edges = 0;       // rising edges with en low, up to OFF_CYCLES
  int bias_edges = 0;      // run of synchronised bok high with en high
  int pg_edges = 0;        // run of synchronised cmp disagreeing with pg

  always @(posedge pd or negedge rst_n) begin
    release_edges = 0;
    exp_en = 1'b0;
    exp_ss_rel = 1'b0;
    exp_pg = 1'b0;
    bias_edges = 0;
    pg_edges = 0;
    if (rst_n !== 1'b1) begin
      bok_pipe = '0;
      cmp_pipe = '0;
      off_edges = 0;
    end
  end

  always @(posedge clk) begin : reference
    logic run, en_before, ss_rel_before, pg_before, bok_synced, cmp_synced, off_done;

    if (rst_n === 1'b1) begin
      run = (release_edges >= SYNC) && !pd;
      en_before = exp_en;
      ss_rel_before = exp_ss_rel;
      pg_before = exp_pg;
      bok_synced = bok_pipe[SYNC-1];
      cmp_synced = cmp_pipe[SYNC-1];
      off_done = (off_edges >= OFF_CYCLES);

      bok_pipe = {bok_pipe[SYNC-2:0], bok};
      cmp_pipe = {cmp_pipe[SYNC-2:0], cmp};
      if (!pd && release_edges < SYNC)
        release_edges++;
      if (en_before)
        off_edges = 0;
      else if (!off_done)
        off_edges++;

      if (run) begin
        if (off_done)
          exp_en = 1'b1;

        if (!en_before || !bok_synced) begin
          bias_edges = 0;
          exp_ss_rel = 1'b0;
        end else if (bias_edges == BIAS_CYCLES - 1) begin
          exp_ss_rel = 1'b1;
        end else begin
          bias_edges++;
        end

        if (!ss_rel_before || !bok_synced) begin
          pg_edges = 0;
          exp_pg = 1'b0;
        end else if (cmp_synced == pg_before) begin
          pg_edges = 0;
        end else if (pg_edges == (pg_before ? PG_FALL_CYCLES : PG_RISE_CYCLES) - 1) begin
          pg_edges = 0;
          exp_pg = cmp_synced;
        end else begin
          pg_edges++;
        end
      end
    end
  end

  // RUN LENGTHS FOR THE RULE CHECKS
  // Counted at rising edges from the raw inputs and the outputs as they stood before the edge.
  int run_edges = 0;       // pd low and rst_n high
  int en_low_edges = 0;    // en low and rst_n high, since en last fell
  int en_high_edges = 0;
  int ss_rel_high_edges = 0;
  int bok_high_edges = 0, bok_low_edges = 0;
  int cmp_high_edges = 0, cmp_low_edges = 0;
  logic [15:0] bok_history = '0, cmp_history = '0;  // bit 0 at the latest edge

  always @(posedge clk) begin
    run_edges         = (rst_n === 1'b1 && !pd) ? run_edges + 1 : 0;
    en_low_edges      = (rst_n !== 1'b1 || en) ? 0 : en_low_edges + 1;
    en_high_edges     = en ? en_high_edges + 1 : 0;
    ss_rel_high_edges = ss_rel ? ss_rel_high_edges + 1 : 0;
    bok_high_edges    = bok ? bok_high_edges + 1 : 0;
    bok_low_edges     = bok ? 0 : bok_low_edges + 1;
    cmp_high_edges    = cmp ? cmp_high_edges + 1 : 0;
    cmp_low_edges     = cmp ? 0 : cmp_low_edges + 1;
    bok_history       = {bok_history[14:0], bok};
    cmp_history       = {cmp_history[14:0], cmp};
  end

  // Longest run of a value among the latest edges, for outputs that follow a synchroniser.
  function automatic int longest_run(input logic [15:0] history, input logic value, input int edges);
    int run = 0, longest = 0;
    for (int i = 0; i < edges; i++) begin
      run = (history[i] === value) ? run + 1 : 0;
      longest = (run > longest) ? run : longest;
    end
    return longest;
  endfunction

  always @(negedge rst_n)
    en_low_edges = 0;

  // OUTPUTS AT ONCE ON POWER-DOWN
  logic off_event = 1'b0;  // pd or reset asserted since the last falling edge

  task automatic check_off(input string cause);
    off_event = 1'b1;
    #1;
    if (checking && (en !== 1'b0 || ss_rel !== 1'b0 || pg !== 1'b0))
      fail($sformatf("en %b ss_rel %b pg %b 1 ns after %s, expected all low", en, ss_rel, pg, cause));
  endtask

  always @(posedge pd) check_off("pd rose");
  always @(negedge rst_n) check_off("rst_n fell");

  // CHECKS AT EVERY FALLING EDGE
  // A rule that stays broken is counted once, when it breaks.
  localparam int RULES = 15;
  logic [RULES-1:0] broken = '0;
  logic en_was = 1'b0, ss_rel_was = 1'b0, pg_was = 1'b0;

  task automatic rule(input int index, input logic ok, input string what);
    if (!ok && !broken[index])
      fail(what);
    broken[index] = !ok;
  endtask

  always @(negedge clk) begin
    if (checking) begin
      // reference
      rule(0, en === exp_en, $sformatf("en is %b, reference %b", en, exp_en));
      rule(1, ss_rel === exp_ss_rel, $sformatf("ss_rel is %b, reference %b", ss_rel, exp_ss_rel));
      rule(2, pg === exp_pg, $sformatf("pg is %b, reference %b", pg, exp_pg));

      // off
      rule(3, !(pd || rst_n !== 1'b1) || (!en && !ss_rel && !pg),
           "an output is high in power-down");
      rule(4, (!ss_rel || en) && (!pg || ss_rel), "ss_rel without en, or pg without ss_rel");

      // enable
      if (en && !en_was)
        rule(5, en_low_edges >= OFF_CYCLES + 1,
             $sformatf("en rose after only %0d clocks off", en_low_edges - 1));
      rule(6, en || !(run_edges >= SYNC + 1 && en_low_edges >= OFF_CYCLES + 1),
           "en still low after power-down ended and the off time passed");

      // soft-start release
      if (ss_rel && !ss_rel_was)
        rule(7, longest_run(bok_history, 1'b1, BIAS_CYCLES + SYNC) >= BIAS_CYCLES,
             $sformatf("ss_rel rose after bok had been high %0d clocks",
                       longest_run(bok_history, 1'b1, BIAS_CYCLES + SYNC)));
      rule(8, ss_rel || !(run_edges > 0 && en_high_edges >= BIAS_CYCLES + SYNC + 1
                          && bok_high_edges >= BIAS_CYCLES + SYNC + 1),
           "ss_rel still low with en and bok high");
      rule(9, !(ss_rel || pg) || bok_low_edges < SYNC + 1,
           "ss_rel or pg high with bok low for 3 clocks");

      // power good
      if (pg && !pg_was)
        rule(10, longest_run(cmp_history, 1'b1, PG_RISE_CYCLES + SYNC) >= PG_RISE_CYCLES,
             $sformatf("pg rose after cmp had been high %0d clocks",
                       longest_run(cmp_history, 1'b1, PG_RISE_CYCLES + SYNC)));
      if (!pg && pg_was && !off_event && !pd && rst_n === 1'b1 && bok_low_edges < SYNC + 1)
        rule(11, longest_run(cmp_history, 1'b0, PG_FALL_CYCLES + SYNC) >= PG_FALL_CYCLES,
             $sformatf("pg fell after cmp had been low %0d clocks",
                       longest_run(cmp_history, 1'b0, PG_FALL_CYCLES + SYNC)));
      rule(12, pg || !(run_edges > 0 && ss_rel_high_edges >= PG_RISE_CYCLES + SYNC + 1
                       && cmp_high_edges >= PG_RISE_CYCLES + SYNC + 1 && bok_high_edges > SYNC),
           "pg still low with ss_rel and cmp high");
      rule(13, !pg || cmp_low_edges < PG_FALL_CYCLES + SYNC + 1,
           "pg still high with cmp low");

      // known outputs
      rule(14, (^{en, ss_rel, pg}) !== 1'bx, $sformatf("unknown output en %b ss_rel %b pg %b",
                                                      en, ss_rel, pg));
    end
    en_was = en;
    ss_rel_was = ss_rel;
    pg_was = pg;
    off_event = 1'b0;
  end

  // EVENT TIMES
  real t_en_fall = 0.0, t_bok_rise = 0.0, t_ss_rel_rise = 0.0, t_cmp_rise = 0.0;
  int pg_falls = 0, cmp_falls = 0;

  always @(negedge en) t_en_fall = now_us();
  always @(posedge bok) t_bok_rise = now_us();
  always @(posedge ss_rel) t_ss_rel_rise = now_us();
  always @(posedge cmp) t_cmp_rise = now_us();
  always @(negedge cmp) cmp_falls++;
  always @(negedge pg) pg_falls++;

  // STIMULUS HELPERS
  // Stimulus moves 10 ns after a falling edge, so it never races the checks.
  task automatic clocks(input int count);
    repeat (count) @(negedge clk);
    #10;
  endtask

  task automatic wait_us(input real time_us);
    clocks(int'($ceil(time_us * 1000.0 / CLOCK_NS)));
  endtask

  typedef enum {EN, SS_REL, PG, BOK, CMP} signal_t;

  function automatic logic signal_value(input signal_t name);
    case (name)
      EN:      return en;
      SS_REL:  return ss_rel;
      PG:      return pg;
      BOK:     return bok;
      default: return cmp;
    endcase
  endfunction

  function automatic string signal_name(input signal_t name);
    case (name)
      EN:      return "en";
      SS_REL:  return "ss_rel";
      PG:      return "pg";
      BOK:     return "bok";
      default: return "cmp";
    endcase
  endfunction

  // Waits for a signal to reach a value, and fails when it has not within the time given.
  task automatic wait_for(input signal_t name, input logic value, input real timeout_us);
    real start;
    start = now_us();
    while (signal_value(name) !== value && now_us() - start < timeout_us)
      @(negedge clk);
    if (signal_value(name) !== value)
      fail($sformatf("%s not %b within %0.1f us", signal_name(name), value, timeout_us));
    #10;
  endtask

  function automatic int random_below(input int limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  // Each wake-up gets its own soft-start tau, 1.5 to 3 us, so cmp trips 4 to 8 us after ss_rel.
  task automatic new_soft_start();
    model.tau_ss_us = 1.5 + 0.01 * random_below(151);
  endtask

  // From pd low, waits for the whole wake-up and checks the soft start on the way.
  task automatic wake_up();
    wait_for(EN, 1'b1, 5.0);
    wait_for(SS_REL, 1'b1, 10.0);
    wait_for(CMP, 1'b1, 10.0);
    if (t_cmp_rise - t_ss_rel_rise < 3.5 || t_cmp_rise - t_ss_rel_rise > 8.5)
      fail($sformatf("model tripped cmp %0.2f us after ss_rel, outside 3.5 to 8.5 us",
                     t_cmp_rise - t_ss_rel_rise));
    wait_for(PG, 1'b1, 5.0);
    clocks(8);
  endtask

  task automatic power_cycle();
    pd = 1'b1;
    wait_us(3.0);
    new_soft_start();
    pd = 1'b0;
    wake_up();
  endtask

  // The load step holds vout below the trip for about the time given.
  task automatic dip(input real time_us, input logic pg_must_fall);
    int falls_before;
    int cmp_falls_before;
    falls_before = pg_falls;
    cmp_falls_before = cmp_falls;
    load_dip = 1'b1;
    #(time_us * 1000.0);
    load_dip = 1'b0;
    clocks(PG_FALL_CYCLES + 4);
    if (cmp_falls == cmp_falls_before)
      fail("cmp did not fall in the dip");
    if (pg_must_fall && pg_falls == falls_before)
      fail($sformatf("pg stayed high in a %0.2f us dip", time_us));
    if (!pg_must_fall && pg_falls > falls_before)
      fail($sformatf("pg fell in a %0.2f us dip", time_us));
    wait_for(PG, 1'b1, 5.0);
    clocks(4);
  endtask

  // Comparator noise: pulses of the inverted output, their widths and gaps in 10 ns steps.
  task automatic chatter(input real time_us, input int pulse_max_ns, input int gap_min_ns,
                         input int gap_max_ns);
    real stop;
    stop = now_us() + time_us;
    while (now_us() < stop) begin
      glitch = 1'b1;
      #(10 * (1 + random_below(pulse_max_ns / 10)));
      glitch = 1'b0;
      #(gap_min_ns + 10 * random_below((gap_max_ns - gap_min_ns) / 10 + 1));
    end
    clocks(1);
  endtask

  typedef enum {OFF_COUNT, BIAS_START, BIAS_COUNT, SOFT_START, PG_RISE_COUNT, POWER_GOOD,
                PG_FALL_COUNT} state_t;

  function automatic string state_name(input state_t state);
    case (state)
      OFF_COUNT:     return "off count";
      BIAS_START:    return "bias start";
      BIAS_COUNT:    return "bias count";
      SOFT_START:    return "soft start";
      PG_RISE_COUNT: return "pg rise count";
      POWER_GOOD:    return "power good";
      default:       return "pg fall count";
    endcase
  endfunction

  function automatic logic in_state(input state_t state);
    case (state)
      OFF_COUNT:     return !pd && !en;
      BIAS_START:    return en && !bok;
      BIAS_COUNT:    return bok && !ss_rel;
      SOFT_START:    return ss_rel && !cmp;
      PG_RISE_COUNT: return cmp && !pg;
      POWER_GOOD:    return pg && cmp;
      default:       return pg && !cmp;
    endcase
  endfunction

  // Brings a regulator in power good to the state given, through a fresh power cycle where needed.
  task automatic enter_state(input state_t state);
    enter(state);
    if (!in_state(state))
      fail({"not in ", state_name(state), " after entering it"});
  endtask

  task automatic enter(input state_t state);
    case (state)
      POWER_GOOD: begin
        wait_us(2.0);
        return;
      end
      PG_FALL_COUNT: begin
        load_dip = 1'b1;
        wait_for(CMP, 1'b0, 1.0);
        clocks(PG_FALL_CYCLES / 2 + SYNC);
        return;
      end
      OFF_COUNT: begin
        pd = 1'b1;
        clocks(OFF_CYCLES / 2);
        pd = 1'b0;
        clocks(2);
        return;
      end
      default: ;
    endcase

    pd = 1'b1;
    wait_us(3.0);
    new_soft_start();
    pd = 1'b0;
    case (state)
      BIAS_START: begin
        wait_for(EN, 1'b1, 5.0);
        wait_us(1.0);
      end
      BIAS_COUNT: begin
        wait_for(BOK, 1'b1, 5.0);
        clocks(BIAS_CYCLES / 2 + SYNC);
      end
      SOFT_START: begin
        wait_for(SS_REL, 1'b1, 10.0);
        wait_us(2.0);
      end
      default: begin
        wait_for(SS_REL, 1'b1, 10.0);
        wait_for(CMP, 1'b1, 10.0);
        clocks(PG_RISE_CYCLES / 2 + SYNC);
      end
    endcase
  endtask

  task automatic bok_lost_in(input state_t state);
    scenario = {"bok lost in ", state_name(state)};
    power_cycle();
    enter_state(state);
    vin_ok = 1'b0;
    wait_us(1.0);
    if (ss_rel || pg)
      fail("clamp still open or pg still high without bok");
    vin_ok = 1'b1;
    wake_up();
    if (t_ss_rel_rise < t_bok_rise)
      fail("ss_rel rose before the returning bok");
  endtask

  task automatic power_down_in(input state_t state);
    scenario = {"power-down in ", state_name(state)};
    power_cycle();
    enter_state(state);
    pd = 1'b1;
    load_dip = 1'b0;
    wait_us(3.0);
    new_soft_start();
    pd = 1'b0;
    wake_up();
  endtask

  // The pulse lasts two clocks, well inside the minimum off time.
  task automatic short_pd_in(input state_t state);
    scenario = {"short pd pulse in ", state_name(state)};
    power_cycle();
    enter_state(state);
    pd = 1'b1;
    load_dip = 1'b0;
    clocks(2);
    new_soft_start();
    pd = 1'b0;
    wait_for(EN, 1'b1, 5.0);
    if (now_us() - t_en_fall < OFF_CYCLES * CLOCK_NS / 1000.0)
      fail($sformatf("en off for only %0.2f us after a short pd pulse", now_us() - t_en_fall));
    wake_up();
  endtask

  task automatic reset_in(input state_t state);
    scenario = {"reset in ", state_name(state)};
    power_cycle();
    enter_state(state);
    rst_n = 1'b0;
    load_dip = 1'b0;
    wait_us(1.0);
    rst_n = 1'b1;
    new_soft_start();
    wake_up();
  endtask

  // SEQUENCES

  initial begin
    // power-up
    #100;
    rst_n = 1'b0;
    checking = 1'b1;
    wait_us(1.0);
    rst_n = 1'b1;
    wait_us(2.0);
    new_soft_start();
    pd = 1'b0;
    wake_up();

    // load-step dips
    scenario = "dip shorter than the pg fall count";
    dip(1.0, 1'b0);
    dip(1.7, 1'b0);
    scenario = "dip longer than the pg fall count";
    dip(2.5, 1'b1);
    dip(5.0, 1'b1);

    // comparator chatter
    scenario = "cmp chatter after pg";
    begin
      int falls_before;
      falls_before = pg_falls;
      chatter(30.0, 1200, 300, 2000);
      if (pg_falls != falls_before)
        fail("pg fell in chatter of low runs up to 1.2 us");
    end
    scenario = "cmp chatter before the trip";
    pd = 1'b1;
    wait_us(3.0);
    model.tau_ss_us = 3.0;
    pd = 1'b0;
    wait_for(SS_REL, 1'b1, 10.0);
    #200;
    chatter(4.5, 1500, 300, 1000);
    if (pg)
      fail("pg rose in chatter of high runs up to 1.5 us");
    wait_for(PG, 1'b1, 10.0);
    scenario = "cmp chatter near the trip";
    chatter(40.0, 3000, 10, 3000);
    wait_for(PG, 1'b1, 5.0);
    clocks(4);

    // supply loss
    scenario = "bok lost after pg";
    vin_ok = 1'b0;
    wait_us(3.0);
    if (ss_rel || pg)
      fail("clamp still open or pg still high without bok");
    vin_ok = 1'b1;
    wake_up();
    for (int index = BIAS_COUNT; index <= PG_RISE_COUNT; index++)
      bok_lost_in(state_t'(index));

    // power-down, short power-down and reset in every state
    for (int index = OFF_COUNT; index <= PG_FALL_COUNT; index++)
      power_down_in(state_t'(index));
    for (int index = OFF_COUNT; index <= PG_FALL_COUNT; index++)
      short_pd_in(state_t'(index));
    for (int index = OFF_COUNT; index <= PG_FALL_COUNT; index++)
      reset_in(state_t'(index));
    scenario = "reset in power-down";
    pd = 1'b1;
    wait_us(1.0);
    rst_n = 1'b0;
    wait_us(1.0);
    rst_n = 1'b1;
    clocks(2);
    pd = 1'b0;
    wake_up();

    $display("failures = %0d", failures);
    $finish;
  end

  // WATCHDOG
  initial begin
    #5ms;
    $fatal(1, "sequence did not finish within 5 ms");
  end

endmodule
