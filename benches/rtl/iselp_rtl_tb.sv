// Sign-off bench of the calibration logic around the real-number model: iselp_model (the whole
// IP, rtl/iselp_cal.sv joined to iselp_model_analog) with a 16 MHz clock, vcm 0.6 V, vref 1.2 V,
// vdda 1.8 V and a DC differential input of VIN. Self-checking; ends with
//     RESULT failures=N x_outputs=M
// where x_outputs counts unknown digital pins (code, locked, range_err) and NaN or infinite
// analog outputs after the first reset, and failures counts every failed check, x_outputs and
// gated clock edges while locked or off included.
//
// The model's parameters come from +model_params=FILE. The expected code is the lock condition's
// from a reference run in the bench: a second copy of the analog model alone (iselp_model_analog,
// the same file), its replica driven by the bench with the logic's timing (the RTL header's:
// precharge, N clocks of integration with the chop at N/2, the plates read where cmp_clk rises)
// at each code from 0 to 63, after the logic's settle window, in ascending order. The lock
// condition's code at an offset vos_cmp is the largest code whose ramp has not reached zero
// at the comparator's clock (ramp + vos_cmp > 0: cmp = 1, keep the bit), or 0 when even code
// 0's has. The ramps must fall with the code. The reference follows the model's replica as the
// model changes; it steps the code by 1, the search by up to 32 from either side, each leaving a
// bias residue of exp(-2.5 us / tau_bias) of its step when the integration starts. So the held
// code may also be the lock condition's neighbour where the ramp between them lies within
// TIE = 33 * exp(-2.5 us / tau_bias) of a code's step from -vos_cmp (0.02 at tau_bias = 0.34 us):
// the reference cannot tell which is right there. The bench stops when TIE exceeds 0.1.
//
// Every run starts with rst_n low while en and cal are unknown: code, locked and range_err must
// read 0. The reference runs while the IP is held in reset. +cases=all (the default) then runs:
//   cold     en rises: one search of six compares, locked within 40 us of en, the held
//            code equal to the lock condition's, range_err as the code is or is not at 0 or 63;
//            10 us later the output equals H0*VIN within 0.1%, H0 = 1/(g + (g + 1/A0)/A0) the
//            DC gain of the two integrators with g = gmb_ratio (small signal; the pairs' tanh
//            law moves it by about (VIN/VL)^2/A0, far below the tolerance)
//   warm     en low for 20 us (power-down), then high one ns after a clock edge (the slowest
//            phase): no search (rep_en stays low), the code unchanged throughout, locked within
//            5 us of en, and the output back at H0*VIN
//   cal      cal rises while locked: locked falls at once, one search runs, the same code returns,
//            locked rises within 40 us; cal falls: no new search
//   abort_a  no valid code (rst_n pulsed), en dropped at five points of the first search (in the
//            boost, in the common-mode settling, in trial 1's integration, in trial 4's settle
//            window, and half a clock into trial 6's cmp_clk pulse, before its deciding edge):
//            the pins carry the reset code 0, never the trial, with locked and range_err low; the
//            next en runs a full search to the lock condition's code
//   abort_b  a valid code held, cal rises and en drops at the same five points of that search
//            (the comparator's offset raised by ABORT_VOS meanwhile, so that the search heads for
//            another code and a trial held would show): the pins return to the held code; cal
//            falls while en is low, and the next en is a warm wake on the held code
//   offset   vos_cmp set to 0, +1 mV and -1 mV (the cmp_offset row's sigma limit) in the model
//            (its variable VOS_CMP, written by the bench, as in abort_b), a cal search at each:
//            each held code equals the lock condition's at its offset and lies within 1 of the
//            zero-offset one; then the file's vos_cmp and its code again
// +cases=cold runs the cold start alone; with +limit=63 (or +limit=0) the file must put the lock
// beyond code 63 (or below code 0), and the search must end at that code with range_err high.
// A watchdog counts clocks: a bench that has not finished after WATCHDOG_CLKS fails.
`timescale 1ns / 1ps

module iselp_rtl_tb;
  localparam real TCLK = 62.5;           // 16 MHz, ns
  localparam real VIN = 4e-3;            // DC differential input, V: small against the pairs' VL
  localparam real T_COLD_NS = 40_000.0;  // the specification's cold start
  localparam real T_WARM_NS = 5_000.0;   // the specification's warm wake
  localparam int LOCK_CLKS = 800;        // 50 us: the longest wait for locked
  localparam int SETTLE_OUT_CLKS = 160;  // 10 us: the output's settling before its check
  localparam int PD_CLKS = 320;          // 20 us of power-down
  localparam real GAIN_TOL = 1e-3;       // the output against H0*VIN
  localparam real ABORT_VOS = 20e-3;     // V: about 5 codes of ramp at the typical corner
  localparam int WATCHDOG_CLKS = 30000;  // 1.9 ms; the full run takes about 13000 clocks
  // the logic's windows in clocks (its defaults; checked against it at the start)
  localparam int BOOST = 32, CM = 32, SETTLE = 32, PRE = 8, NINT = 16;
  localparam real TIE_MAX = 0.1;         // of a code's step: the reference no longer predicts

  // ---- supplies, input and the IP
  real vcm = 0.6, vref = 1.2, vdda = 1.8, vssa = 0.0, vccd = 1.8;
  real vinp = 0.6 + VIN / 2.0, vinn = 0.6 - VIN / 2.0;
  real voutp, voutn;
  logic clk = 1'b0, rst_n, en, cal;  // unknown until the reset
  logic locked, range_err;
  logic [5:0] code;

  always #(TCLK / 2.0) clk = ~clk;

  iselp_model u_model (.vinp, .vinn, .voutp, .voutn, .vcm, .vref, .clk, .rst_n, .en, .cal, .locked,
                       .range_err, .code, .vdda, .vssa, .vccd);

  int errors = 0, x_outputs = 0;
  bit x_check = 1'b0;  // on once the first reset has been applied

  `define CHECK(cond, msg) \
    if (!(cond)) begin errors++; $display("ERROR %.1f ns: %s", $realtime, msg); end

  // ---- the file's figures that the bench uses itself (the model reads the whole file)
  real P_GMB, P_A0, P_VOS_CMP, P_TAU_BIAS;

  task automatic load_params(input string path);
    string line, key, eq;
    real v;
    int fd, n;
    bit [3:0] seen = '0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "iselp_rtl_tb: cannot open %s", path);
    while ($fgets(line, fd)) begin
      n = $sscanf(line, "%s", key);
      if (n <= 0 || key.substr(0, 0) == "#") continue;
      n = $sscanf(line, "%s %s %f", key, eq, v);
      if (n != 3 || eq != "=") $fatal(1, "iselp_rtl_tb: %s: garbled line: %s", path, line);
      if (key == "gmb_ratio")    begin P_GMB = v;     seen[0] = 1; end
      else if (key == "a0")      begin P_A0 = v;      seen[1] = 1; end
      else if (key == "vos_cmp") begin P_VOS_CMP = v; seen[2] = 1; end
      else if (key == "tau_bias") begin P_TAU_BIAS = v; seen[3] = 1; end
    end
    $fclose(fd);
    if (seen != '1) $fatal(1, "iselp_rtl_tb: %s: parameters missing (mask read %b)", path, seen);
  endtask

  // the DC gain of the two integrators (small signal)
  function automatic real dc_gain();
    return 1.0 / (P_GMB + (P_GMB + 1.0 / P_A0) / P_A0);
  endfunction

  // ---- the reference: the analog model alone (iselp_model_analog, the same parameters), its
  // replica run by the bench with the logic's timing at every code from 0 to 63: bias on for
  // BOOST + CM clocks, then for each code SETTLE clocks, PRE of precharge (rep_pre = rep_rst = 1),
  // NINT of integration (rep_rst = 0, rep_chop rising after NINT/2), and the plates read on the
  // edge where cmp_clk rises, where the model's comparator reads them
  logic ref_en = 1'b0, ref_rep_en = 1'b0, ref_rst = 1'b0, ref_pre = 1'b0, ref_chop = 1'b0;
  logic ref_cmp_clk = 1'b0, ref_cmp;
  logic [5:0] ref_code = '0;
  real ref_voutp, ref_voutn;
  real ramp[64];  // V: the plates at the comparator's clock, by code

  iselp_model_analog u_ref (.vinp, .vinn, .voutp(ref_voutp), .voutn(ref_voutn), .vcm, .vref,
                            .en(ref_en), .code(ref_code), .boost(1'b0), .pol(1'b0),
                            .rep_en(ref_rep_en), .rep_rst(ref_rst), .rep_pre(ref_pre),
                            .rep_chop(ref_chop), .cmp_clk(ref_cmp_clk), .cmp(ref_cmp), .vdda, .vssa);

  task automatic reference_ramps();
    @(posedge clk);
    ref_en <= 1'b1;
    ref_rep_en <= 1'b1;
    ref_rst <= 1'b1;
    clks(BOOST + CM);
    for (int c = 0; c < 64; c++) begin
      ref_code <= 6'(c);
      clks(SETTLE);
      ref_pre <= 1'b1;
      clks(PRE);
      ref_pre <= 1'b0;
      ref_rst <= 1'b0;
      clks(NINT / 2);
      ref_chop <= 1'b1;
      clks(NINT / 2);
      ramp[c] = u_ref.vr;
      ref_cmp_clk <= 1'b1;
      clks(1);
      ref_cmp_clk <= 1'b0;
      ref_rst <= 1'b1;
      ref_chop <= 1'b0;
    end
    ref_en <= 1'b0;
    ref_rep_en <= 1'b0;
  endtask

  // the comparator's decision at a code: 1 while the ramp has not reached zero (keep the bit)
  function automatic bit cmp_at(input int c, input real vos_cmp);
    return (ramp[c] + vos_cmp) > 0.0;
  endfunction

  // the lock condition's code at a comparator offset: the largest code whose ramp has not reached
  // zero, 0 if none
  function automatic int lock_code(input real vos_cmp);
    lock_code = 0;
    for (int c = 0; c < 64; c++) if (cmp_at(c, vos_cmp)) lock_code = c;
  endfunction

  // the reference's tie band, of a code's step (header)
  function automatic real tie();
    return 33.0 * $exp(-(SETTLE + PRE) * TCLK * 1e-9 / P_TAU_BIAS);
  endfunction

  // a held code against the lock condition's code `want` at the model's present offset: equal,
  // or its neighbour with the ramp between them within the tie band of -vos_cmp
  function automatic bit lock_ok(input logic [5:0] held, input int want);
    int hi;
    real vos, step;
    if (held === 6'(want)) return 1'b1;
    if ($isunknown(held) || (held != want + 1 && held + 1 != want)) return 1'b0;
    hi = (held > want) ? held : want;
    vos = u_model.u_ana.VOS_CMP;
    step = ramp[hi - 1] - ramp[hi];
    return (ramp[hi] + vos) <= tie() * step && (ramp[hi] + vos) >= -tie() * step;
  endfunction

  // ---- monitors
  function automatic bit bad_real(input real v);  // NaN or infinite
    return (v != v) || (v - v != 0.0);
  endfunction

  // (Icarus 13's $isunknown of a concatenation reads 1 for known bits: the reduction is used)
  function automatic bit pins_unknown();
    return (^{code, locked, range_err}) === 1'bx;
  endfunction
  always @(code or locked or range_err or clk) if (x_check && pins_unknown()) begin
    x_outputs++;
    if (x_outputs < 10) $display("ERROR %.1f ns: unknown output code=%b locked=%b range_err=%b",
                                 $realtime, code, locked, range_err);
  end
  always @(posedge clk) if (x_check && (bad_real(voutp) || bad_real(voutn))) begin
    x_outputs++;
    if (x_outputs < 10) $display("ERROR %.1f ns: output not a number: voutp=%g voutn=%g",
                                 $realtime, voutp, voutn);
  end

  // no clock edge through the gate while locked or off
  int gated_edges = 0;
  always @(posedge u_model.u_cal.gclk) if (locked === 1'b1 || en === 1'b0) begin
    gated_edges++;
    if (gated_edges < 10) $display("ERROR %.1f ns: gated clock edge with locked=%b en=%b",
                                   $realtime, locked, en);
  end

  // activity of the logic's analog controls, and the code's changes (the bench clears them)
  int n_search = 0, n_cmp = 0, n_boost = 0, n_code = 0, n_cmp_total = 0, n_search_total = 0;
  real t_lock_rise = -1.0;
  always @(posedge u_model.u_cal.rep_en) begin n_search++; n_search_total++; end
  always @(posedge u_model.u_cal.cmp_clk) begin n_cmp++; n_cmp_total++; end
  always @(posedge u_model.u_cal.boost) n_boost++;
  always @(code) n_code++;
  always @(posedge locked) t_lock_rise = $realtime;

  // watchdog by clock count
  initial begin
    repeat (WATCHDOG_CLKS) @(posedge clk);
    $display("ERROR watchdog: not finished after %0d clocks", WATCHDOG_CLKS);
    errors++;
    finish_bench();
  end

  task automatic finish_bench();
    $display("searches=%0d compares=%0d gated_edges=%0d", n_search_total, n_cmp_total, gated_edges);
    $display("RESULT failures=%0d x_outputs=%0d", errors + x_outputs + gated_edges, x_outputs);
    $finish;
  endtask

  // ---- tasks
  task automatic clks(input int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic clear_counts();
    n_search = 0;
    n_cmp = 0;
    n_boost = 0;
    n_code = 0;
    t_lock_rise = -1.0;
  endtask

  // wait up to n clocks for locked; returns the time from t0 to its rise in ns, or -1
  task automatic wait_locked(input int n, input real t0, output real t_ns);
    t_ns = -1.0;
    for (int i = 0; i < n; i++) begin
      @(posedge clk);
      #1;
      if (locked === 1'b1) begin
        t_ns = t_lock_rise - t0;
        break;
      end
    end
  endtask

  // the differential output against H0*VIN, once settled
  task automatic check_output(input string tag);
    real vo, want;
    clks(SETTLE_OUT_CLKS);
    vo = voutp - voutn;
    want = dc_gain() * (vinp - vinn);
    `CHECK(vo / want > 1.0 - GAIN_TOL && vo / want < 1.0 + GAIN_TOL,
           $sformatf("%s: output %.6f mV, expected %.6f mV (H0 %.6f times the input)", tag,
                     vo * 1e3, want * 1e3, dc_gain()))
    $display("%s: output %.6f mV, H0*VIN %.6f mV", tag, vo * 1e3, want * 1e3);
  endtask

  // a search (cold start or cal) that has begun at t0: one search, six compares, locked within
  // 40 us, the expected code and range_err
  task automatic check_search(input real t0, input int want, input string tag);
    real t_ns;
    wait_locked(LOCK_CLKS, t0, t_ns);
    `CHECK(t_ns >= 0.0, $sformatf("%s: no lock within %0d clocks", tag, LOCK_CLKS))
    `CHECK(t_ns <= T_COLD_NS, $sformatf("%s: locked %.3f us after the start, limit %.1f us", tag,
                                         t_ns / 1000.0, T_COLD_NS / 1000.0))
    `CHECK(n_search == 1 && n_cmp == 6,
           $sformatf("%s: %0d searches and %0d compares, expected one of six", tag, n_search, n_cmp))
    `CHECK(lock_ok(code, want), $sformatf("%s: held code %0d, the lock condition gives %0d", tag, code, want))
    `CHECK(range_err === (code == 0 || code == 63),
           $sformatf("%s: range_err %b at code %0d", tag, range_err, code))
    $display("%s: code %0d (lock condition %0d%s), range_err %b, locked after %.3f us", tag, code, want,
             (code !== 6'(want) && lock_ok(code, want)) ? ", a tie" : "", range_err, t_ns / 1000.0);
  endtask

  // en rises 0.37 of a period after a clock edge; a search (cold start) to `want` expected
  task automatic cold_start(input int want, input string tag);
    real t0;
    @(posedge clk);
    #(TCLK * 0.37);
    clear_counts();
    en = 1'b1;
    t0 = $realtime;
    check_search(t0, want, tag);
  endtask

  // en rises one ns after a clock edge (the slowest phase); a warm wake on `want` expected
  task automatic warm_wake(input int want, input string tag);
    real t0, t_ns;
    @(posedge clk);
    #1;
    clear_counts();
    en = 1'b1;
    t0 = $realtime;
    wait_locked(LOCK_CLKS, t0, t_ns);
    `CHECK(t_ns >= 0.0, $sformatf("%s: no lock within %0d clocks", tag, LOCK_CLKS))
    `CHECK(t_ns <= T_WARM_NS, $sformatf("%s: locked %.3f us after en, limit %.1f us", tag,
                                         t_ns / 1000.0, T_WARM_NS / 1000.0))
    `CHECK(n_search == 0 && n_cmp == 0 && u_model.u_cal.rep_en === 1'b0,
           $sformatf("%s: a warm wake ran %0d searches and %0d compares", tag, n_search, n_cmp))
    `CHECK(n_boost == 1, $sformatf("%s: %0d boost pulses, expected 1", tag, n_boost))
    `CHECK(n_code == 0 && code === 6'(want),
           $sformatf("%s: code %0d after %0d changes, expected %0d held", tag, code, n_code, want))
    `CHECK(range_err === (want == 0 || want == 63), $sformatf("%s: range_err %b", tag, range_err))
    $display("%s: code %0d, no search, locked after %.3f us", tag, code, t_ns / 1000.0);
  endtask

  // cal rises while locked: locked falls at once, one search to `want`; cal falls: none
  task automatic cal_search(input int want, input string tag);
    real t0;
    @(posedge clk);
    #(TCLK * 0.61);
    `CHECK(locked === 1'b1, {tag, ": not locked before cal"})
    clear_counts();
    cal = 1'b1;
    t0 = $realtime;
    #1;
    `CHECK(locked === 1'b0, {tag, ": locked did not fall at once with cal"})
    check_search(t0, want, tag);
    #(TCLK * 0.3);
    cal = 1'b0;
    clear_counts();
    clks(32);
    `CHECK(locked === 1'b1 && n_search == 0 && lock_ok(code, want),
           $sformatf("%s: after cal fell: locked %b, %0d searches, code %0d", tag, locked, n_search, code))
  endtask

  task automatic power_down(input int n);
    #(TCLK * 0.23);
    en = 1'b0;
    #1;
    `CHECK(locked === 1'b0, "locked did not fall with en")
    clks(n);
  endtask

  // en dropped at drop point k of the search that has just begun (on the pins: rep_en high
  // then); the drop must land inside the search; returns the trial code on the pins then
  localparam int NPOINTS = 5;
  function automatic string point_name(input int k);
    case (k)
      0: return "boost";
      1: return "common-mode settling";
      2: return "trial 1 integrating";
      3: return "trial 4 settling";
      default: return "trial 6 compare (cmp_clk high)";
    endcase
  endfunction

  task automatic drop_at(input int k, output logic [5:0] trial);
    wait (u_model.u_cal.rep_en === 1'b1);
    case (k)
      0: clks(10);
      1: clks(50);
      2: begin wait (u_model.u_cal.rep_rst === 1'b0); clks(8); end
      3: begin repeat (3) @(negedge u_model.u_cal.cmp_clk); clks(10); end
      default: repeat (6) @(posedge u_model.u_cal.cmp_clk);
    endcase
    #(TCLK * 0.5);
    trial = code;
    `CHECK(u_model.u_cal.rep_en === 1'b1 && locked === 1'b0,
           $sformatf("drop at %s: not inside a search", point_name(k)))
    en = 1'b0;
    #1;
  endtask

  // ---- the cases
  initial begin
    string path, cases;
    int c0, c_abort, limit, h_zero, h_pos, h_neg;
    logic [5:0] trial;
    bit rerr0, limit_case;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "iselp_rtl_tb: no +model_params=FILE");
    if (!$value$plusargs("cases=%s", cases)) cases = "all";
    if (cases != "all" && cases != "cold") $fatal(1, "iselp_rtl_tb: +cases=all or +cases=cold");
    if (u_model.u_cal.BOOST_CLKS != BOOST || u_model.u_cal.CM_CLKS != CM ||
        u_model.u_cal.SETTLE_CLKS != SETTLE || u_model.u_cal.PRE_CLKS != PRE ||
        u_model.u_cal.INT_CLKS != NINT)
      $fatal(1, "iselp_rtl_tb: the logic's windows differ from the bench's");
    load_params(path);
    if (tie() > TIE_MAX)
      $fatal(1, "iselp_rtl_tb: tau_bias %g s leaves a tie band of %.3f of a code (limit %.1f)",
             P_TAU_BIAS, tie(), TIE_MAX);
    limit_case = $value$plusargs("limit=%d", limit);
    if (limit_case && limit != 0 && limit != 63) $fatal(1, "iselp_rtl_tb: +limit=0 or +limit=63");

    // reset: rst_n low with every other input unknown, then known inputs
    #70;
    rst_n = 1'b0;
    #1;
    x_check = 1'b1;
    `CHECK({code, locked, range_err} === 8'b0,
           $sformatf("pins in reset with unknown inputs: code=%b locked=%b range_err=%b", code, locked, range_err))
    en = 1'b0;
    cal = 1'b0;

    // the reference ramps (the IP held in reset meanwhile), and the lock condition's code
    reference_ramps();
    c0 = lock_code(P_VOS_CMP);
    $display("lock condition: code %0d (ramp at the comparator's clock: %.4f mV at code 0, %.4f mV at %0d, %.4f mV at %0d, %.4f mV at 63; vos_cmp %.4f mV)",
             c0, ramp[0] * 1e3, ramp[c0] * 1e3, c0, ramp[c0 + (c0 < 63)] * 1e3, c0 + (c0 < 63),
             ramp[63] * 1e3, P_VOS_CMP * 1e3);
    for (int c = 1; c < 64; c++)
      `CHECK(ramp[c] < ramp[c - 1], $sformatf("reference: the ramp at code %0d (%.4f mV) not below code %0d's",
                                               c, ramp[c] * 1e3, c - 1))
    if (limit_case) begin
      if (limit == 63) begin
        `CHECK(cmp_at(63, P_VOS_CMP), $sformatf("%s does not put the lock beyond code 63", path))
      end else begin
        `CHECK(!cmp_at(0, P_VOS_CMP), $sformatf("%s does not put the lock below code 0", path))
      end
      `CHECK(c0 == limit, $sformatf("the lock condition gives code %0d, not the limit %0d", c0, limit))
    end
    clks(3);
    rst_n = 1'b1;
    clks(3);

    // cold start
    cold_start(c0, "cold");
    if (lock_ok(code, c0)) c0 = code;  // a tie's neighbour is the code that the rest must keep
    rerr0 = range_err;
    check_output("cold");
    if (cases == "cold") finish_bench();

    // warm wake
    power_down(PD_CLKS);
    warm_wake(c0, "warm");
    check_output("warm");

    // cal
    cal_search(c0, "cal");

    // en dropped in the first search after a reset (no valid code)
    for (int k = 0; k < NPOINTS; k++) begin
      #(TCLK * 0.3);
      rst_n = 1'b0;
      en = 1'b0;
      #(TCLK * 2);
      rst_n = 1'b1;
      clks(3);
      #(TCLK * 0.37);
      en = 1'b1;
      drop_at(k, trial);
      `CHECK(code === 6'd0 && locked === 1'b0 && range_err === 1'b0,
             $sformatf("abort_a at %s: trial %0d, then code %0d locked %b range_err %b, expected code 0, both low",
                       point_name(k), trial, code, locked, range_err))
      clks(80);
      `CHECK(code === 6'd0, $sformatf("abort_a at %s: code %0d in power-down", point_name(k), code))
      cold_start(c0, $sformatf("abort_a at %s, next en", point_name(k)));
    end

    // en dropped in a cal search (a valid code held), the search heading for another code
    c_abort = lock_code(P_VOS_CMP + ABORT_VOS);
    `CHECK(c_abort != c0, $sformatf("abort_b: offset %.1f mV leaves the code at %0d", ABORT_VOS * 1e3, c0))
    for (int k = 0; k < NPOINTS; k++) begin
      u_model.u_ana.VOS_CMP = P_VOS_CMP + ABORT_VOS;
      @(posedge clk);
      #(TCLK * 0.61);
      cal = 1'b1;
      drop_at(k, trial);
      `CHECK(code === 6'(c0) && locked === 1'b0 && range_err === rerr0,
             $sformatf("abort_b at %s: trial %0d, then code %0d locked %b range_err %b, expected code %0d held",
                       point_name(k), trial, code, locked, range_err, c0))
      #(TCLK * 0.4);
      cal = 1'b0;
      u_model.u_ana.VOS_CMP = P_VOS_CMP;
      clks(80);
      warm_wake(c0, $sformatf("abort_b at %s (trial %0d), next en", point_name(k), trial));
    end

    // comparator offset: 0, +1 mV, -1 mV, then the file's again; the held codes compared
    u_model.u_ana.VOS_CMP = 0.0;
    cal_search(lock_code(0.0), "offset 0 mV");
    h_zero = $isunknown(code) ? -100 : int'(code);
    u_model.u_ana.VOS_CMP = 1e-3;
    cal_search(lock_code(1e-3), "offset +1 mV");
    h_pos = $isunknown(code) ? -100 : int'(code);
    u_model.u_ana.VOS_CMP = -1e-3;
    cal_search(lock_code(-1e-3), "offset -1 mV");
    h_neg = $isunknown(code) ? -100 : int'(code);
    `CHECK(h_pos - h_zero <= 1 && h_zero - h_pos <= 1 &&
           h_neg - h_zero <= 1 && h_zero - h_neg <= 1,
           $sformatf("offset: held codes %0d (+1 mV) and %0d (-1 mV) against %0d at zero offset",
                     h_pos, h_neg, h_zero))
    u_model.u_ana.VOS_CMP = P_VOS_CMP;
    cal_search(c0, "offset back to the file's");
    finish_bench();
  end
endmodule
