// ------------------------------------------------------------------------------
// sequencer_tb.sv  self-checking sequencer bench against a schedule model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

  localparam real CLOCK_NS       = 50_000.0;
  localparam real FLAG_NS        = 1_000.0;    // flags change 1 us after a rising edge
  localparam real SAMPLE_NS      = 5_000.0;    // outputs are compared 5 us after each edge
  localparam int  MAX_CLOCKS     = 40_000;     // watchdog; the run takes about 17 300
  localparam int  SEED           = 1;
  localparam int  RANDOM_RECORDS = 60;
  localparam int  NOTED_MAX      = 30;         // failures printed in full

  logic clk;
  logic rstn;
  logic cath = 1'b0;
  logic anod = 1'b0;
  logic rta, rtb, park, rst, smpd, smpx, az, ci, trf, ars, valid;

  sequencer dut (
    .clk, .rstn, .cath, .anod,
    .rta, .rtb, .park, .rst, .smpd, .smpx, .az, .ci, .trf, .ars, .valid
  );

  always begin
    clk = 1'b1;
    #(CLOCK_NS / 2);
    clk = 1'b0;
    #(CLOCK_NS / 2);
  end

  // ============================================================================
  // Tallies
  // ============================================================================

  int failures = 0;
  int checks   = 0;
  int noted    = 0;

  function automatic void check(input bit good, input string what);
    checks++;
    if (!good) begin
      failures++;
      if (noted < NOTED_MAX) begin
        $display("FAIL %0.3f us  %s", $realtime / 1000.0, what);
        noted++;
      end
    end
  endfunction

  function automatic void report_and_finish();
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_count());
  endfunction

  // ============================================================================
  // Reference model
  // ============================================================================

  // The model follows the schedule in half clocks counted from the falling
  // edge at which the pair ends (F0). Falling edges are even, rising edges
  // odd. It keeps no copy of the RTL's registers.

  typedef enum int {HOLD, PHASES, SCHEDULE} mode_t;

  localparam int PHASE_CLOCKS = 10;
  localparam int GAP_CLOCKS   = 2;
  localparam int QUIET_EDGES  = 10;
  localparam int FINISH_HALF  = 12;
  localparam int LAST_HALF    = 32;

  mode_t mode = HOLD;
  int    half;
  int    pair;
  int    quiet;
  int    run_c, run_a;     // falling edges seen high in the current phase
  int    gap;              // low falling edges since the first phase ended
  bit    done_c, done_a;   // phase of this polarity over in this pair
  bit    held_c, held_a;   // route kept until the falling edge after the flag
  bit    valid_due;        // record finished, VALID at the next rising edge

  bit m_rst, m_ci, m_az, m_ars, m_smpd, m_smpx, m_trf, m_valid;

  int discards = 0;

  // ABBA: the order bit is 0, 1, 1, 0 over the pairs of a record
  function automatic bit order_of(input int index);
    return index == 1 || index == 2;
  endfunction

  function automatic string mode_name();
    case (mode)
      HOLD:    return "hold";
      PHASES:  return "phases";
      default: return "schedule";
    endcase
  endfunction

  function automatic bit closed_c();
    return !anod && ((cath && mode == PHASES && !done_c) || held_c);
  endfunction

  function automatic bit closed_a();
    return !cath && ((anod && mode == PHASES && !done_a) || held_a);
  endfunction

  function automatic void model_clear_pair();
    run_c  = 0;
    run_a  = 0;
    gap    = 0;
    done_c = 0;
    done_a = 0;
    held_c = 0;
    held_a = 0;
  endfunction

  function automatic void model_reset();
    mode    = HOLD;
    quiet   = 0;
    pair    = 0;
    half    = 0;
    valid_due = 0;
    model_clear_pair();
    m_rst   = 1;
    m_ci    = 0;
    m_az    = 1;
    m_ars   = 1;
    m_smpd  = 0;
    m_smpx  = 0;
    m_trf   = 0;
    m_valid = 0;
  endfunction

  // Hold entry after the fourth pair at E+6, or at a discard. The routes
  // park at once and the capacitors go into reset. CI stays closed while a
  // transfer or VALID is under way, AZ and ARS rise at the first rising edge
  // with CI open, and SMPD at the falling edge after AZ.
  function automatic void model_enter_hold();
    mode   = HOLD;
    quiet  = 0;
    pair   = 0;
    model_clear_pair();
    m_smpx = 0;
    m_smpd = 0;
  endfunction

  function automatic void model_finish();
    model_enter_hold();
    m_rst     = 1;
    valid_due = 1;
  endfunction

  // RST that fell on the last rising edge of a pair's schedule rises again
  // on the next rising edge.
  function automatic void model_discard();
    if (!(mode == SCHEDULE && half == LAST_HALF))
      m_rst = 1;
    model_enter_hold();
    if (!m_trf) m_ci = 0;
    discards++;
  endfunction

  function automatic bit protocol_error();
    if (cath && anod)
      return 1;
    if ((cath && done_c) || (anod && done_a))
      return 1;
    if ((cath && run_c == PHASE_CLOCKS) || (anod && run_a == PHASE_CLOCKS))
      return 1;
    if (!cath && !anod && (done_c != done_a) && !held_c && !held_a && gap == GAP_CLOCKS)
      return 1;
    return 0;
  endfunction

  function automatic void model_fall();
    case (mode)

      HOLD: begin
        quiet = (cath || anod) ? 0 : quiet + 1;
        if (quiet == QUIET_EDGES) begin
          mode   = PHASES;
          pair   = 0;
          model_clear_pair();
          m_rst  = 0;
          m_smpd = 0;
        end else begin
          if (m_az && !m_ci) m_smpd = 1;
          if (!m_trf && !m_valid && !valid_due) m_ci = 0;
        end
      end

      PHASES: begin
        if (protocol_error()) begin
          model_discard();
        end else begin
          if (cath) begin
            run_c++;
            held_c = 1;
          end else if (held_c) begin
            run_c  = 0;
            held_c = 0;
            done_c = 1;
          end
          if (anod) begin
            run_a++;
            held_a = 1;
          end else if (held_a) begin
            run_a  = 0;
            held_a = 0;
            done_a = 1;
          end
          gap = (!cath && !anod && (done_c || done_a)) ? gap + 1 : 0;
          if (done_c && done_a && !cath && !anod) begin
            mode = SCHEDULE;
            half = 0;
          end
        end
      end

      SCHEDULE: begin
        half++;
        if (cath || anod) begin
          model_discard();
        end else begin
          case (half)
            2:  m_ci = 0;
            4:  if (order_of(pair)) m_smpd = 1; else m_smpx = 1;
            6:  m_az  = 0;
            8:  m_ci  = 1;
            12: m_rst = 1;
            default: ;
          endcase
          if (half == FINISH_HALF && pair == 3) begin
            model_finish();
          end else if (half == LAST_HALF) begin
            mode = PHASES;
            pair = (pair + 1) % 4;
            model_clear_pair();
          end
        end
      end

    endcase
  endfunction

  function automatic void model_rise();
    case (mode)

      HOLD: begin
        m_trf     = 0;
        m_rst     = 1;
        m_valid   = valid_due;
        valid_due = 0;
        if (!m_ci) begin
          m_az  = 1;
          m_ars = 1;
        end
      end

      SCHEDULE: begin
        half++;
        case (half)
          3:  m_az  = 1;
          5:  m_ars = 0;
          7: begin
            m_smpd = 0;
            m_smpx = 0;
          end
          9:  m_trf   = 1;
          11: m_trf   = 0;
          31: m_rst   = 0;
          default: ;
        endcase
      end

      default: ;

    endcase
  endfunction

  always @(negedge rstn) model_reset();

  always @(negedge clk) if (rstn === 1'b1) model_fall();

  always @(posedge clk) if (rstn === 1'b1) model_rise();

  // ============================================================================
  // Comparison with the model
  // ============================================================================

  bit compare_on = 0;

  function automatic void compare_output(input string name, input logic seen, input bit expected);
    check(seen === expected, $sformatf("%s is %b, model %b (mode %s, pair %0d, half %0d)",
                                       name, seen, expected, mode_name(), pair, half));
  endfunction

  function automatic void compare_all();
    bit order;
    bit c, a;
    order = order_of(pair);
    c = closed_c();
    a = closed_a();
    compare_output("RTA",   rta,   order ? a : c);
    compare_output("RTB",   rtb,   order ? c : a);
    compare_output("PARK",  park,  !(c || a));
    compare_output("CI",    ci,    m_ci);
    compare_output("SMPX",  smpx,  m_smpx);
    compare_output("VALID", valid, m_valid);
    compare_output("RST",   rst,   m_rst);
    compare_output("AZ",    az,    m_az);
    compare_output("ARS",   ars,   m_ars);
    compare_output("TRF",   trf,   m_trf);
    compare_output("SMPD",  smpd,  m_smpd);
  endfunction

  always @(clk) begin
    #(SAMPLE_NS);
    if (compare_on && rstn === 1'b1)
      compare_all();
  end

  // ============================================================================
  // Properties of the outputs, independent of the model
  // ============================================================================

  // --- route hand-over --------------------------------------------------------

  // Checked 1 ns after a change, once every input of the route logic has
  // settled, because a zero-delay simulation can show both orders inside one
  // time step.
  always @(rta, rtb, park) begin
    #1;
    if (compare_on)
      check(int'(rta) + int'(rtb) + int'(park) == 1,
            $sformatf("routes overlap or all open: RTA %b RTB %b PARK %b", rta, rtb, park));
  end

  // --- autozero, sampling and transfer ----------------------------------------

  // distinct starting times, so no edge is shared before the first change
  realtime changed_az = -1.0, changed_smpd = -2.0, changed_smpx = -3.0, changed_trf = -4.0;

  always @(az)   changed_az   = $realtime;
  always @(smpd) changed_smpd = $realtime;
  always @(smpx) changed_smpx = $realtime;
  always @(trf)  changed_trf  = $realtime;

  // The rules hold at every edge, hold entries included.
  function automatic bit strobes_judged();
    return compare_on && rstn === 1'b1;
  endfunction

  function automatic void strobe_levels();
    check(!(smpd && smpx), "SMPD and SMPX high together");
    check(!(trf && (smpd || smpx)), "TRF high with a sampling strobe");
    check(!(trf && az), "TRF high with AZ");
    check(!(trf && !ci), "TRF high with CI open");
    check(!(az && ci), "AZ high with CI closed");
  endfunction

  function automatic void strobe_rules(input string name, input realtime moment,
                                       input realtime first, input realtime second, input realtime third);
    strobe_levels();
    check(moment != first && moment != second && moment != third,
          $sformatf("%s changes on the edge of another strobe", name));
  endfunction

  always @(ci) begin
    #1;
    if (strobes_judged()) strobe_levels();
  end

  always @(az) begin
    #1;
    if (strobes_judged()) strobe_rules("AZ", changed_az, changed_smpd, changed_smpx, changed_trf);
  end

  always @(smpd) begin
    #1;
    if (strobes_judged()) strobe_rules("SMPD", changed_smpd, changed_az, changed_smpx, changed_trf);
  end

  always @(smpx) begin
    #1;
    if (strobes_judged()) strobe_rules("SMPX", changed_smpx, changed_az, changed_smpd, changed_trf);
  end

  always @(trf) begin
    #1;
    if (strobes_judged()) strobe_rules("TRF", changed_trf, changed_az, changed_smpd, changed_smpx);
  end

  // --- capacitor reset length -------------------------------------------------

  // Falling edges lie at 25 us plus whole clocks. The reset before a route
  // arms counts the falling edges from its start, RSTN or the last flag fall
  // (whichever is later) up to its release, both ends included.
  realtime reset_start = 0.0;
  int      reset_lengths [$];

  function automatic int falling_edges_between(input realtime from, input realtime to);
    int first, last;
    first = int'($ceil((from - CLOCK_NS / 2) / CLOCK_NS));
    last  = int'($floor((to - CLOCK_NS / 2) / CLOCK_NS));
    return last - first + 1;
  endfunction

  always @(posedge rst)  reset_start = $realtime;
  always @(posedge rstn) if (rst === 1'b1) reset_start = $realtime;

  always @(negedge cath, negedge anod)
    if (rst === 1'b1 && !cath && !anod) reset_start = $realtime;

  always @(negedge rst) begin
    int length;
    if (compare_on && rstn === 1'b1) begin
      length = falling_edges_between(reset_start, $realtime);
      reset_lengths.push_back(length);
      check(length >= QUIET_EDGES,
            $sformatf("capacitor reset of %0d falling edges before a route arms", length));
    end
  end

  // --- order and sign of each record ------------------------------------------

  // The route of each phase is read while its flag is high and noted when
  // the flag falls, the sign of each sampling strobe when it starts. At VALID
  // the last four pairs must read ABBA with the sign -, +, +, -. Each log
  // keeps its last four entries, two bits each.
  localparam logic [1:0] ROUTE_A = 2'd1, ROUTE_B = 2'd2, ROUTE_PARK = 2'd3;
  localparam logic [1:0] MINUS   = 2'd1, PLUS    = 2'd2;
  localparam logic [7:0] ABBA    = {ROUTE_A, ROUTE_B, ROUTE_B, ROUTE_A};
  localparam logic [7:0] BAAB    = {ROUTE_B, ROUTE_A, ROUTE_A, ROUTE_B};
  localparam logic [7:0] SIGNS   = {MINUS, PLUS, PLUS, MINUS};

  logic [7:0] cath_routes = '0;
  logic [7:0] anod_routes = '0;
  logic [7:0] signs       = '0;
  logic [1:0] cath_now    = '0;
  logic [1:0] anod_now    = '0;
  bit         sampling    = 0;
  int         valid_rises = 0;

  function automatic logic [1:0] route_code();
    return rta ? ROUTE_A : rtb ? ROUTE_B : ROUTE_PARK;
  endfunction

  function automatic string route_text(input logic [7:0] log);
    string letters [4] = '{"?", "A", "B", "P"};
    return $sformatf("%s%s%s%s", letters[log[7:6]], letters[log[5:4]], letters[log[3:2]], letters[log[1:0]]);
  endfunction

  function automatic string sign_text(input logic [7:0] log);
    string letters [4] = '{"?", "-", "+", "?"};
    return $sformatf("%s%s%s%s", letters[log[7:6]], letters[log[5:4]], letters[log[3:2]], letters[log[1:0]]);
  endfunction

  always @(clk) begin
    #(SAMPLE_NS);
    if (cath) cath_now = route_code();
    if (anod) anod_now = route_code();
    if ((smpd || smpx) && !rst && !sampling)
      signs = {signs[5:0], smpx ? MINUS : PLUS};
    sampling = (smpd || smpx) && !rst;
  end

  always @(negedge cath) begin
    cath_routes = {cath_routes[5:0], cath_now};
    cath_now = '0;
  end

  always @(negedge anod) begin
    anod_routes = {anod_routes[5:0], anod_now};
    anod_now = '0;
  end

  always @(posedge valid) begin
    valid_rises++;
    if (compare_on) begin
      check(cath_routes == ABBA, {"cathodic routes ", route_text(cath_routes), ", not ABBA"});
      check(anod_routes == BAAB, {"anodic routes ", route_text(anod_routes), ", not BAAB"});
      check(signs == SIGNS, {"sampling signs ", sign_text(signs), ", not -++-"});
    end
  end

  // --- VALID ------------------------------------------------------------------

  // VALID lasts exactly one clock, and the outputs hold the reading while it
  // is high: CI closed, AZ, ARS and TRF low.
  realtime valid_rose = 0.0;

  always @(posedge valid) valid_rose = $realtime;

  always @(negedge valid)
    if (compare_on && rstn === 1'b1)
      check($realtime - valid_rose == CLOCK_NS,
            $sformatf("VALID lasted %0.3f us, one clock expected", ($realtime - valid_rose) / 1000.0));

  always @(clk) begin
    #(SAMPLE_NS);
    if (compare_on && rstn === 1'b1 && valid === 1'b1)
      check(ci && !az && !ars && !trf, $sformatf("VALID with CI %b AZ %b ARS %b TRF %b", ci, az, ars, trf));
  end

  // --- preset before every record ---------------------------------------------

  // The hold state (capacitors in reset, accumulator preset with AZ, ARS and
  // SMPD on, CI, SMPX and TRF off) must last at least seven clocks before
  // each record, with no transfer between it and the record's first one.
  localparam int PRESET_SAMPLES = 14;
  localparam int NO_PRESET      = 1_000;

  int preset_run = 0;
  int transfers  = NO_PRESET;
  int presets    = 0;

  always @(clk) begin
    #(SAMPLE_NS);
    if (compare_on && rstn === 1'b1) begin
      if (rst && ars && az && smpd && !smpx && !ci && !trf && !valid)
        preset_run++;
      else
        preset_run = 0;
      if (preset_run == PRESET_SAMPLES) begin
        transfers = 0;
        presets++;
      end
    end
  end

  always @(posedge trf) begin
    #1;
    if (compare_on && rstn === 1'b1) begin
      check(transfers < 4, "a fifth transfer, or one with no preset before its record");
      transfers++;
    end
  end

  always @(posedge valid) begin
    #1;
    if (compare_on && rstn === 1'b1)
      check(transfers == 4, $sformatf("VALID after %0d transfers since the last preset, 4 expected",
                                       transfers == NO_PRESET ? -1 : transfers));
  end

  // ============================================================================
  // Unknown outputs after reset
  // ============================================================================

  logic [10:0] seen_unknown = '0;
  bit reset_applied = 0;

  function automatic int unknown_count();
    int count;
    count = 0;
    for (int index = 0; index < 11; index++) count += seen_unknown[index];
    return count;
  endfunction

  function automatic void look_for_unknowns();
    logic [10:0] values;
    values = {rta, rtb, park, rst, smpd, smpx, az, ci, trf, ars, valid};
    for (int index = 0; index < 11; index++)
      if ($isunknown(values[index])) seen_unknown[index] = 1'b1;
  endfunction

  always @(clk) begin
    #(SAMPLE_NS);
    if (reset_applied) look_for_unknowns();
  end

  always @(rta, rtb, park, rst, smpd, smpx, az, ci, trf, ars, valid) begin
    #1;
    if (reset_applied) look_for_unknowns();
  end

  // ============================================================================
  // Watchdog
  // ============================================================================

  int clocks = 0;

  always @(posedge clk) begin
    clocks++;
    if (clocks > MAX_CLOCKS) begin
      failures++;
      $display("FAIL watchdog: no end after %0d clocks", MAX_CLOCKS);
      report_and_finish();
      $fatal(1, "watchdog");
    end
  end

  // ============================================================================
  // Stimulus
  // ============================================================================

  // Every task is entered and left 1 us after a rising edge, where the flags
  // may change.

  task automatic flags(input bit cathodic, input bit anodic, input int count);
    cath = cathodic;
    anod = anodic;
    repeat (count) @(posedge clk);
    #(FLAG_NS);
  endtask

  task automatic idle(input int count);
    flags(0, 0, count);
  endtask

  // One pair. gap 0 swaps the flags on one edge. tail is the number of
  // clocks from the second fall (clock E) to the next flag change.
  task automatic run_pair(input bit anodic_first, input int first, input int gap,
                          input int second, input int tail);
    flags(anodic_first ? 0 : 1, anodic_first ? 1 : 0, first);
    if (gap > 0) idle(gap);
    flags(anodic_first ? 1 : 0, anodic_first ? 0 : 1, second);
    idle(tail);
  endtask

  task automatic run_record(input bit [3:0] anodic_first);
    for (int index = 0; index < 4; index++)
      run_pair(anodic_first[index], 10, 1, 10, 19);
  endtask

  // A record that must give exactly one VALID, after the fourth pair
  task automatic good_record(input bit [3:0] anodic_first, input string name);
    int strobes;
    strobes = valid_rises;
    run_record(anodic_first);
    check(valid_rises == strobes + 1, $sformatf("%s: %0d VALID strobes, 1 expected", name, valid_rises - strobes));
  endtask

  // After a protocol error: no VALID, a discard, and then a good record
  // with its VALID.
  task automatic after_error(input int before_valid, input int before_discards, input string name);
    idle(12);
    check(valid_rises == before_valid, $sformatf("%s: VALID after the error", name));
    check(discards == before_discards + 1, $sformatf("%s: the model saw %0d discards, 1 expected",
                                                      name, discards - before_discards));
    good_record(4'b0000, {name, ", next record"});
  endtask

  // --- protocol errors ----------------------------------------------------------

  task automatic error_both_high();
    int valid_mark, discard_mark;
    valid_mark   = valid_rises;
    discard_mark = discards;
    run_pair(0, 10, 1, 10, 19);
    flags(1, 0, 4);
    flags(1, 1, 2);
    idle(0);
    after_error(valid_mark, discard_mark, "both flags high");
  endtask

  task automatic error_repeated_polarity(input bit anodic);
    int valid_mark, discard_mark;
    valid_mark   = valid_rises;
    discard_mark = discards;
    run_pair(0, 10, 1, 10, 19);
    flags(!anodic, anodic, 6);
    idle(1);
    flags(!anodic, anodic, 6);
    idle(0);
    after_error(valid_mark, discard_mark, anodic ? "repeated anodic phase" : "repeated cathodic phase");
  endtask

  task automatic error_long_gap();
    int valid_mark, discard_mark;
    valid_mark   = valid_rises;
    discard_mark = discards;
    run_pair(0, 10, 1, 10, 19);
    run_pair(1, 10, 1, 10, 19);
    run_pair(0, 10, 3, 10, 19);
    after_error(valid_mark, discard_mark, "interphase of 3 clocks");
  endtask

  task automatic error_long_phase(input bit second);
    int valid_mark, discard_mark;
    valid_mark   = valid_rises;
    discard_mark = discards;
    run_pair(0, 10, 1, 10, 19);
    if (second) run_pair(1, 10, 1, 11, 19);
    else        run_pair(1, 11, 1, 10, 19);
    after_error(valid_mark, discard_mark, second ? "second phase of 11 clocks" : "first phase of 11 clocks");
  endtask

  // A new phase tail clocks after clock E of pair `late` (0 to 3)
  task automatic error_early_phase(input int late, input int tail);
    int valid_mark, discard_mark;
    string name;
    name = $sformatf("new phase at E+%0d after pair %0d", tail, late + 1);
    for (int index = 0; index < late; index++)
      run_pair(index[0], 10, 1, 10, 19);
    valid_mark   = valid_rises;
    discard_mark = discards;
    run_pair(late[0], 10, 1, 10, tail);
    flags(1, 0, 5);
    idle(0);
    if (late == 3 && tail >= 7) begin
      // The record finished at E+6 and keeps its VALID. The flag is no
      // protocol error, only a phase in the hold that the hold ignores.
      idle(12);
      check(valid_rises == valid_mark + 1, $sformatf("%s: %0d VALID strobes, 1 expected",
                                                     name, valid_rises - valid_mark));
      check(discards == discard_mark, $sformatf("%s: the model saw a discard", name));
      good_record(4'b0000, {name, ", next record"});
    end else begin
      after_error(valid_mark, discard_mark, name);
    end
  endtask

  // VALID up at E+7 and a flag 1 us later: VALID still lasts a full clock
  task automatic valid_full_clock();
    int valid_mark;
    for (int index = 0; index < 3; index++)
      run_pair(index[0], 10, 1, 10, 19);
    valid_mark = valid_rises;
    run_pair(1, 10, 1, 10, 7);
    check(valid === 1'b1, "VALID high at E+7");
    cath = 1'b1;
    @(negedge clk);
    #(SAMPLE_NS);
    check(valid === 1'b1, "VALID cut by a phase at E+7");
    @(posedge clk);
    #(SAMPLE_NS);
    check(valid === 1'b0, "VALID still high a clock after E+7");
    #(FLAG_NS - SAMPLE_NS + CLOCK_NS);
    flags(1, 0, 2);
    idle(12);
    check(valid_rises == valid_mark + 1, "phase at E+7: VALID strobes other than the record's own");
    good_record(4'b0000, "phase at E+7, next record");
  endtask

  // --- hold release -------------------------------------------------------------

  // A cathodic flag rises after `quiet` quiet falling edges of a hold: after
  // RSTN, after a discard, or after a record's fourth pair, whose hold counts
  // from E+7. A flag that is high at the tenth edge restarts the hold, and a
  // record whose first phase rises in the hold gives no VALID.
  typedef enum int {AFTER_RSTN, AFTER_DISCARD, AFTER_RECORD} entry_t;

  task automatic hold_release(input entry_t entry, input int quiet);
    int strobes, expected;
    string name;
    name = $sformatf("flag after %0d quiet clocks %s", quiet,
                     entry == AFTER_RSTN ? "after RSTN" : entry == AFTER_DISCARD ? "after a discard" : "after a record");
    expected = (quiet >= QUIET_EDGES) ? 1 : 0;
    case (entry)
      AFTER_RSTN: begin
        rstn = 1'b0;
        repeat (2) @(posedge clk);
        #(FLAG_NS);
        rstn = 1'b1;
        idle(quiet);
      end
      AFTER_DISCARD: begin
        run_pair(0, 10, 1, 10, 19);
        flags(1, 1, 2);
        idle(quiet);
      end
      default: begin
        for (int index = 0; index < 3; index++)
          run_pair(index[0], 10, 1, 10, 19);
        strobes = valid_rises;
        run_pair(1, 10, 1, 10, quiet + 7);
        check(valid_rises == strobes + 1, {name, ": no VALID for the record before"});
      end
    endcase
    strobes = valid_rises;
    run_record(4'b0000);
    check(valid_rises == strobes + expected, $sformatf("%s: %0d VALID strobes, %0d expected",
                                                       name, valid_rises - strobes, expected));

    // The pairs after an ignored phase start a record that both flags end
    flags(1, 1, 1);
    idle(12);
    good_record(4'b0110, {name, ", next record"});
  endtask

  // --- boundaries that are no errors --------------------------------------------

  task automatic boundary_record();
    int strobes;
    strobes = valid_rises;
    run_pair(0, 10, 2, 10, 17);
    run_pair(1, 1, 0, 10, 17);
    run_pair(0, 10, 2, 1, 17);
    run_pair(1, 7, 0, 3, 17);
    check(valid_rises == strobes + 1, "phases of 10 clocks, gaps of 2 and E+17: one VALID");
  endtask

  // --- RSTN -----------------------------------------------------------------------

  task automatic reset_in_phase();
    int strobes;
    strobes = valid_rises;
    run_pair(0, 10, 1, 10, 19);
    run_pair(1, 10, 1, 10, 19);
    cath = 1'b1;
    repeat (4) @(posedge clk);
    #(SAMPLE_NS);
    rstn = 1'b0;
    #(FLAG_NS);
    check(park === 1'b1 && rta === 1'b0 && rtb === 1'b0, "RSTN in a phase: route not open at once");
    check(rst === 1'b1 && ars === 1'b1 && valid === 1'b0, "RSTN in a phase: no reset at once");
    repeat (3) @(posedge clk);
    #(FLAG_NS);
    flags(1, 0, 3);
    idle(1);
    #(7 * FLAG_NS);
    rstn = 1'b1;
    @(posedge clk);
    #(FLAG_NS);
    idle(11);
    check(valid_rises == strobes, "RSTN in a phase: VALID for the cut record");
    good_record(4'b0000, "after RSTN in a phase");
  endtask

  // --- fixed-seed records ---------------------------------------------------------

  int seed = SEED;

  function automatic int pick(input int low, input int high);
    return low + ($unsigned($random(seed)) % (high - low + 1));
  endfunction

  // Records of random pairs. One in four has a protocol error of a random
  // kind in a random pair and ends there, and the model judges every output.
  // The gap after each record is long enough for the hold to end.
  task automatic random_records(input int count);
    for (int record = 0; record < count; record++) begin
      int broken, kind, last, strobes;
      broken = (pick(0, 3) == 0) ? pick(0, 3) : -1;
      kind   = pick(0, 4);
      strobes = valid_rises;
      last   = (broken < 0) ? 3 : broken;
      for (int index = 0; index <= last; index++) begin
        bit anodic;
        int first, gap, second, tail;
        anodic = pick(0, 1);
        first  = pick(1, 10);
        gap    = pick(0, 2);
        second = pick(1, 10);
        tail   = pick(17, 22);
        if (index == broken) begin
          case (kind)
            0: second = 11;
            1: gap    = pick(3, 5);
            2: tail   = pick(1, 16);
            3: first  = 11 + pick(0, 3);
            default: ;
          endcase
        end
        if (index == broken && kind == 4) begin
          flags(anodic ? 0 : 1, anodic ? 1 : 0, first);
          flags(1, 1, 1);
          idle(tail);
        end else begin
          run_pair(anodic, first, gap, second, tail);
        end
        if (index == broken && kind == 2) begin
          anodic = pick(0, 1);
          flags(!anodic, anodic, 2);
          idle(0);
        end
      end
      idle(12);
      if (broken < 0)
        check(valid_rises == strobes + 1, $sformatf("random record %0d: %0d VALID strobes, 1 expected",
                                                   record, valid_rises - strobes));
      else if (!(broken == 3 && kind == 2))
        check(valid_rises == strobes, $sformatf("random record %0d: VALID after an error", record));
    end
  endtask

  // ============================================================================
  // Sequence
  // ============================================================================

  initial begin
    rstn = 1'bx;
    #1;
    rstn = 1'b0;
    reset_applied = 1;
    #(3.2 * CLOCK_NS);
    rstn = 1'b1;
    compare_on = 1;
    @(posedge clk);
    #(FLAG_NS);
    idle(11);

    // good records
    good_record(4'b0000, "cathodic first");
    good_record(4'b1111, "anodic first");
    good_record(4'b0110, "mixed order");
    boundary_record();

    // protocol errors
    error_both_high();
    error_repeated_polarity(0);
    error_repeated_polarity(1);
    error_long_gap();
    error_long_phase(0);
    error_long_phase(1);
    error_early_phase(0, 3);
    error_early_phase(1, 16);
    error_early_phase(2, 9);
    for (int tail = 1; tail <= 16; tail++)
      error_early_phase(3, tail);
    valid_full_clock();

    // hold release with a flag rising around the tenth quiet edge
    for (int quiet = 8; quiet <= 10; quiet++) begin
      hold_release(AFTER_RSTN, quiet);
      hold_release(AFTER_DISCARD, quiet);
      hold_release(AFTER_RECORD, quiet);
    end

    // RSTN during a phase
    reset_in_phase();

    // fixed-seed records
    random_records(RANDOM_RECORDS);
    good_record(4'b1001, "last record");

    // reset lengths and presets seen
    check(reset_lengths.size() > 0, "no capacitor reset seen");
    check(presets > RANDOM_RECORDS, $sformatf("%0d presets seen", presets));
    report_and_finish();
    $finish;
  end

endmodule
