// ==== npf_seq_tb.sv      self-checking testbench of the sequencer ====

`timescale 1ps / 1ps

module npf_seq_tb;

  // ---------------------------------------------------------------------------
  // Settings
  // ---------------------------------------------------------------------------

  localparam int NEAR_PS      = 10;
  localparam int CHECK_PS     = 1;
  localparam int MIN_PERIOD   = 4000;
  localparam int MAX_PERIOD   = 10000;
  localparam int EDGE_CAP     = 400;
  localparam int READY_CYCLES = 8;
  localparam int SHOWN        = 20;

  // both clocks, each n_settle and n_ready corner, each target mode
  localparam int DIRECTED     = 54;

  typedef enum int {POWER_DOWN, SETTLE, FILTERING, READY} mode_t;

  // cut and release placement against the clock
  typedef enum int {BEFORE_EDGE, AT_EDGE, AFTER_EDGE, ANYWHERE} place_t;

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------

  // Inputs are driven by the main process at time zero, not by declaration
  // initialisers. An initialiser gives clear_n no falling edge, so the flops
  // would stay unknown in simulation while a real flop is held clear.
  logic       clk;
  logic       rst_n;
  logic       en_req;
  logic [5:0] n_settle;
  logic [5:0] n_ready;
  logic       en;
  logic       pre;
  logic       lo_en;
  logic       ready;

  npf_seq dut (
      .clk     (clk),
      .rst_n   (rst_n),
      .en_req  (en_req),
      .n_settle(n_settle),
      .n_ready (n_ready),
      .en      (en),
      .pre     (pre),
      .lo_en   (lo_en),
      .ready   (ready)
  );

  // ---------------------------------------------------------------------------
  // Bench state
  // ---------------------------------------------------------------------------

  int unsigned seed  = 20240611;
  int unsigned random_state;
  int          cases = 2000;

  int failures;
  int cases_run;
  int checks;
  int posedges;

  int  period_ps;
  int  start_delay_ps;
  bit  free_clock;
  bit  clock_on;
  time next_edge;

  int cut_hits     [4][4];
  int release_hits [4];
  int forks;
  int pulses;

  // ---------------------------------------------------------------------------
  // Reference model
  // ---------------------------------------------------------------------------

  // A release at the same instant as a rising clock edge may or may not be
  // seen by the first synchroniser flop, so two candidate histories are kept
  // until an output tells them apart.
  int cand_mode  [2];
  int cand_sync  [2];
  int cand_count [2];
  bit cand_live  [2];

  // A counting mode lasts at least one cycle, so a setting of 0 acts as 1.
  function automatic int cycles_needed(logic [5:0] setting);
    return (setting == 6'd0) ? 1 : int'(setting);
  endfunction

  function automatic bit powered();
    return rst_n === 1'b1 && en_req === 1'b1;
  endfunction

  function automatic void copy_candidate(int from, int to);
    cand_mode[to]  = cand_mode[from];
    cand_sync[to]  = cand_sync[from];
    cand_count[to] = cand_count[from];
    cand_live[to]  = 1'b1;
  endfunction

  function automatic void model_start(int mode);
    cand_mode[0]  = mode;
    cand_sync[0]  = 0;
    cand_count[0] = 0;
    cand_live[0]  = 1'b1;
    cand_live[1]  = 1'b0;
  endfunction

  function automatic void model_clear();
    model_start(POWER_DOWN);
  endfunction

  function automatic void model_release();
    model_start(SETTLE);
  endfunction

  function automatic void model_step(int i);
    if (cand_mode[i] == POWER_DOWN)
      return;
    if (cand_sync[i] < 2) begin
      cand_sync[i]++;
      return;
    end

    cand_count[i]++;
    case (cand_mode[i])
      SETTLE:
        if (cand_count[i] >= cycles_needed(n_settle)) begin
          cand_mode[i]  = FILTERING;
          cand_count[i] = 0;
        end
      FILTERING:
        if (cand_count[i] >= cycles_needed(n_ready)) begin
          cand_mode[i]  = READY;
          cand_count[i] = 0;
        end
      default: ;
    endcase
  endfunction

  function automatic void model_posedge(bit racing_release);
    if (racing_release) begin
      copy_candidate(0, 1);
      model_step(0);
      forks++;
    end else begin
      for (int i = 0; i < 2; i++)
        if (cand_live[i])
          model_step(i);
    end
  endfunction

  function automatic string mode_name(int mode);
    case (mode)
      POWER_DOWN: return "power-down";
      SETTLE:     return "settle";
      FILTERING:  return "filter settling";
      default:    return "ready";
    endcase
  endfunction

  function automatic string place_name(int place);
    case (place)
      BEFORE_EDGE: return "just before an edge";
      AT_EDGE:     return "at an edge";
      AFTER_EDGE:  return "just after an edge";
      default:     return "between edges";
    endcase
  endfunction

  // en, pre, lo_en, ready
  function automatic logic [3:0] expected(int i);
    bit lo_on;
    bit ready_on;
    lo_on    = cand_mode[i] == FILTERING || cand_mode[i] == READY;
    ready_on = cand_mode[i] == READY;
    return {powered(), !lo_on, lo_on, ready_on};
  endfunction

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  task automatic check(string event_name);
    logic [3:0] seen;
    bit         match [2];
    bit         any;

    seen = {en, pre, lo_en, ready};
    checks++;
    any = 1'b0;
    for (int i = 0; i < 2; i++) begin
      match[i] = cand_live[i] && (seen === expected(i));
      any |= match[i];
    end

    if (any) begin
      for (int i = 0; i < 2; i++)
        if (!match[i])
          cand_live[i] = 1'b0;
      if (!cand_live[0]) begin
        copy_candidate(1, 0);
        cand_live[1] = 1'b0;
      end
    end else begin
      failures++;
      if (failures <= SHOWN)
        $display("MISMATCH case %0d at %0t ps after %s: en pre lo_en ready = %b, expected %b (mode %s, n_settle %0d, n_ready %0d)",
                 cases_run, $time, event_name, seen, expected(0), mode_name(cand_mode[0]),
                 n_settle, n_ready);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Clock generator
  // ---------------------------------------------------------------------------

  function automatic time next_posedge();
    return clk ? next_edge + period_ps / 2 : next_edge;
  endfunction

  task automatic toggle_clock(bit racing_release);
    clk = ~clk;
    next_edge += period_ps / 2;
    if (clk) begin
      posedges++;
      if (powered())
        model_posedge(racing_release);
    end
  endtask

  // Edges strictly before the given time are applied and checked.
  task automatic run_to(time target);
    while (clock_on && next_edge < target) begin
      #(next_edge - $time);
      toggle_clock(1'b0);
      #(CHECK_PS);
      check(clk ? "rising clock edge" : "falling clock edge");
    end
    if (target > $time)
      #(target - $time);
  endtask

  task automatic run_posedge();
    run_to(next_posedge() + CHECK_PS);
  endtask

  // The gated clock stops low with EN and restarts start_delay_ps after it.
  task automatic set_clock(bit free);
    free_clock = free;
    if (free && !clock_on) begin
      clock_on  = 1'b1;
      clk       = 1'b0;
      next_edge = $time + $urandom_range(NEAR_PS, period_ps / 2);
    end else if (!free && clock_on && !powered()) begin
      clock_on = 1'b0;
      clk      = 1'b0;
      #(CHECK_PS);
      check("clock stopped");
    end
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  task automatic drive(logic new_en_req, logic new_rst_n, string event_name);
    bit was_on;
    bit now_on;

    was_on = powered();
    en_req = new_en_req;
    rst_n  = new_rst_n;
    now_on = powered();

    if (was_on && !now_on) begin
      model_clear();
      if (!free_clock) begin
        clock_on = 1'b0;
        clk      = 1'b0;
      end
    end else if (!was_on && now_on) begin
      model_release();
      if (!free_clock) begin
        clock_on  = 1'b1;
        clk       = 1'b0;
        next_edge = $time + start_delay_ps;
      end
    end

    // edge at this very instant
    if (clock_on && next_edge == $time)
      toggle_clock(!was_on && now_on);

    #(CHECK_PS);
    check(event_name);
  endtask

  function automatic time placed(place_t place);
    time edge_time;
    time earliest;
    edge_time = next_posedge();
    earliest  = $time + NEAR_PS;
    case (place)
      BEFORE_EDGE: return edge_time - NEAR_PS;
      AT_EDGE:     return edge_time;
      AFTER_EDGE:  return $time - CHECK_PS + NEAR_PS;
      default:
        if (edge_time - NEAR_PS > earliest)
          return earliest + $urandom_range(0, int'(edge_time - NEAR_PS - earliest));
        else
          return edge_time - NEAR_PS;
    endcase
  endfunction

  // 0, 1 and 63, or a random value
  function automatic logic [5:0] corner_setting(int index);
    case (index)
      0:       return 6'd0;
      1:       return 6'd1;
      default: return 6'd63;
    endcase
  endfunction

  function automatic logic [5:0] pick_setting(int directed);
    if (directed >= 0)
      return corner_setting(directed);
    if ($urandom_range(0, 3) == 0)
      return corner_setting($urandom_range(0, 2));
    return $urandom_range(0, 63);
  endfunction

  // rst_n or en_req pulses that must leave the outputs in power-down
  task automatic power_down_pulses();
    repeat ($urandom_range(1, 3)) begin
      run_to($time + $urandom_range(NEAR_PS, 2 * period_ps));
      if (rst_n && !en_req) begin
        drive(1'b0, 1'b0, "rst_n fall in power-down");
        run_to($time + $urandom_range(NEAR_PS, period_ps));
        drive(1'b0, 1'b1, "rst_n rise in power-down");
      end else if (!rst_n && en_req) begin
        drive(1'b0, 1'b0, "en_req fall in reset");
        run_to($time + $urandom_range(NEAR_PS, period_ps));
        drive(1'b1, 1'b0, "en_req rise in reset");
      end else begin
        drive(1'b1, 1'b0, "en_req rise in reset");
        run_to($time + $urandom_range(NEAR_PS, period_ps));
        drive(1'b0, 1'b0, "en_req fall in reset");
      end
      pulses++;
    end
  endtask

  task automatic release_burst(place_t place);
    if (!rst_n && !en_req) begin
      if ($urandom_range(0, 1))
        drive(1'b0, 1'b1, "rst_n rise in power-down");
      else
        drive(1'b1, 1'b0, "en_req rise in reset");
      run_to($time + $urandom_range(NEAR_PS, period_ps));
    end

    if (free_clock) begin
      run_to(placed(place));
    end else begin
      // The gated clock cannot start ahead of EN, so a release can only lead
      // the first edge or coincide with it.
      run_to($time + $urandom_range(NEAR_PS, 3 * period_ps));
      case (place)
        BEFORE_EDGE: start_delay_ps = NEAR_PS;
        AT_EDGE:     start_delay_ps = 0;
        AFTER_EDGE:  start_delay_ps = NEAR_PS;
        default:     start_delay_ps = $urandom_range(NEAR_PS, period_ps);
      endcase
    end

    release_hits[place]++;
    if (!en_req)
      drive(1'b1, 1'b1, "en_req rise");
    else
      drive(1'b1, 1'b1, "rst_n rise");
  endtask

  // ---------------------------------------------------------------------------
  // One burst
  // ---------------------------------------------------------------------------

  task automatic run_case(int index);
    bit     directed;
    mode_t  target;
    place_t release_place;
    place_t cut_place;
    bit     cut_by_reset;
    int     guard;
    int     length;
    int     steps;

    directed = index < DIRECTED;

    // settings and clock in power-down
    period_ps = 2 * $urandom_range(MIN_PERIOD / 2, MAX_PERIOD / 2);
    set_clock(directed ? index % 2 : $urandom_range(0, 2) == 0);
    if (!en_req) begin
      n_settle = pick_setting(directed ? (index / 2) % 3 : -1);
      n_ready  = pick_setting(directed ? (index / 6) % 3 : -1);
      #(CHECK_PS);
      check("settings changed");
    end

    if (!directed && $urandom_range(0, 3) == 0)
      power_down_pulses();

    // release
    release_place = directed ? place_t'((index / 2) % 4) : place_t'($urandom_range(0, 3));
    release_burst(release_place);

    // walk into the target mode
    target = directed ? mode_t'(1 + (index / 18) % 3) : mode_t'($urandom_range(1, 3));
    guard = 0;
    while (cand_mode[0] != target && guard < EDGE_CAP) begin
      run_posedge();
      guard++;
    end
    if (cand_mode[0] != target) begin
      failures++;
      $display("MISMATCH case %0d: mode %s not reached in %0d rising edges", cases_run,
               mode_name(target), EDGE_CAP);
    end

    case (target)
      SETTLE:    length = 2 + cycles_needed(n_settle);
      FILTERING: length = cycles_needed(n_ready);
      default:   length = READY_CYCLES;
    endcase
    steps = $urandom_range(0, length - 1);
    for (int i = 0; i < steps && cand_mode[0] == target; i++)
      run_posedge();

    // cut
    cut_place    = place_t'($urandom_range(0, 3));
    cut_by_reset = $urandom_range(0, 3) == 0;
    run_to(placed(cut_place));
    cut_hits[cand_mode[0]][cut_place]++;
    if (cut_by_reset)
      drive(1'b1, 1'b0, "rst_n fall");
    else
      drive(1'b0, 1'b1, "en_req fall");

    // power-down gap
    run_to($time + $urandom_range(1, 12) * period_ps + $urandom_range(0, period_ps));
    if (cut_by_reset && $urandom_range(0, 1))
      drive(1'b0, 1'b0, "en_req fall in reset");

    cases_run++;
  endtask

  // ---------------------------------------------------------------------------
  // Main
  // ---------------------------------------------------------------------------

  initial begin
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("cases=%d", cases));
    random_state = seed;
    void'($urandom(random_state));

    // power-up in reset
    clk       = 1'b0;
    rst_n     = 1'b0;
    en_req    = 1'b0;
    n_settle  = 6'd16;
    n_ready   = 6'd24;
    period_ps = MAX_PERIOD;
    model_clear();

    #(CHECK_PS);
    check("power-up");
    drive(1'b0, 1'b1, "rst_n rise at power-up");

    for (int index = 0; index < cases; index++)
      run_case(index);

    // coverage of cuts and releases
    for (int mode = SETTLE; mode <= READY; mode++)
      for (int place = BEFORE_EDGE; place <= ANYWHERE; place++)
        if (cut_hits[mode][place] == 0) begin
          failures++;
          $display("MISMATCH no cut in %s %s", mode_name(mode), place_name(place));
        end
    for (int place = BEFORE_EDGE; place <= ANYWHERE; place++)
      if (release_hits[place] == 0) begin
        failures++;
        $display("MISMATCH no release %s", place_name(place));
      end

    for (int mode = SETTLE; mode <= READY; mode++)
      $display("cuts in %s: %0d before, %0d at, %0d after and %0d between edges", mode_name(mode),
               cut_hits[mode][BEFORE_EDGE], cut_hits[mode][AT_EDGE], cut_hits[mode][AFTER_EDGE],
               cut_hits[mode][ANYWHERE]);
    $display("seed %0d, %0d checks, %0d rising edges, %0d racing releases, %0d power-down pulses",
             seed, checks, posedges, forks, pulses);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases_run);
    $finish;
  end

endmodule
