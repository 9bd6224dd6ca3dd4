// iselp_model: real-number model of ISELP with the top's pins (spice/iselp.spice, subcircuit iselp).
//
// iselp_model joins the calibration logic as it is (rtl/iselp_cal.sv) to iselp_model_analog, a
// real-number model of the analog blocks. Every signal voltage is differential and referred to
// vcm, whose common mode the CMFBs hold: voutp/voutn = vcm +- vo/2.
//
// Each pair (DTMOS, weak inversion) passes its large-signal law
//     i(v) = Gm * VL * tanh(v / VL)                        Gm its small-signal transconductance
// and each ota's output current follows its sum through the ota's excess (mirror) pole fp and
// sees the ota's output conductance Gm / A0 (finite gain). The filter is two integrators:
//     C1 * dv1/dt = i1 - Gm/A0 * v1,   tau_p * di1/dt = GmA*f(vin) - GmB*f(vo) - i1   (OTA1)
//     C2 * dvo/dt = i2 - Gm/A0 * vo,   tau_p * di2/dt = GmA*f(v1)  - GmB*f(vo) - i2   (OTA2)
// so that w0 = sqrt(GmA*GmB) / sqrt(C1*C2) and Q = sqrt(C2/C1) * sqrt(GmA/GmB) when A0 and fp
// are large.
// The DAC law: the tail current is a whole number of DAC units, so GmA(code) = GM_UNIT *
// (N0 + code - DAC_CURV * code^2), the last term for the pairs leaving weak inversion at the top
// codes when fast and hot; the bias follows a code change with TAU_BIAS and rises from en with TAU_START,
// both fitted to the bias chain's 1% settling with the logic's 2 us boost (the boost pin itself
// is not modelled).
// The replica integrator (one ota, both pairs on the ramp: Gm_r = GmA + GmB) is precharged to
// +Vth while rep_pre, integrates -Vs onto C_R while rep_rst = 0, its input and output swapped at
// rep_chop (so that its offset VOS_R integrates with both signs), and holds while rep_rst = 1:
//     C_R * dvr/dt = ir - Gm/A0 * vr,   tau_p * dir/dt = Gm_r * f(-Vs +- VOS_R) - ir
// C_R is the plates' total while integrating; C_RH is the plates' share alone (as held), the rest
// being the ota's own output nodes behind the switches, which are shorted together while rep_rst.
// Charge is shared where the switches move: as the integration starts (the ota side at zero),
//     vr <- vr * C_RH / C_R,
// and at the chop, where the ota side, at vr, is turned round onto the plates:
//     vr <- vr * (2 * C_RH - C_R) / C_R.
// The lock condition is then Gm_r * Vs * N * Tclk = C_R * Vth less these losses: a ramp that
// has not reached zero at the comparator's clock (Gm too small) gives cmp = 1, which keeps the
// trial bit. The ladder gives Vs = VS_PER_VREF * vref and Vth = R_LADDER * Vs; pol = 1 swaps both
// and inverts the decision.
// The comparator decides on cmp_clk's rise, offset VOS_CMP, T_CMP later.
//
// Left out: the otas' offsets and common-mode loops in the filter (the common mode is held
// ideally), the replica ota's current transient at the chop, noise, and supply dependence other
// than the analog being off below VDD_MIN.
//
// Parameters come from a file of `name = value` lines (the model bench, meas/model_bench.py,
// writes it from block simulations at one corner), named by the plusarg +model_params=FILE; a
// missing file, a missing name or an unknown one stops the simulation. Time steps of DT_NS with
// Heun's rule (two slopes a step).
`timescale 1ns / 1ps

module iselp_model (
    input  real        vinp,
    input  real        vinn,
    output real        voutp,
    output real        voutn,
    input  real        vcm,
    input  real        vref,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cal,
    output logic       locked,
    output logic       range_err,
    output logic [5:0] code,
    input  real        vdda,
    input  real        vssa,
    input  real        vccd
);
  logic cmp, boost, pol, rep_en, rep_rst, rep_pre, rep_chop, cmp_clk;

  iselp_cal u_cal (.clk, .rst_n, .en, .cal, .cmp, .code, .boost, .pol, .rep_en, .rep_rst, .rep_pre,
                   .rep_chop, .cmp_clk, .locked, .range_err);

  iselp_model_analog u_ana (.vinp, .vinn, .voutp, .voutn, .vcm, .vref, .en, .code, .boost, .pol,
                            .rep_en, .rep_rst, .rep_pre, .rep_chop, .cmp_clk, .cmp, .vdda, .vssa);
endmodule

module iselp_model_analog #(
    parameter real DT_NS = 1.0   // integration step (the ota's pole is at tau_p of 2-3 ns)
) (
    input  real        vinp,
    input  real        vinn,
    output real        voutp,
    output real        voutn,
    input  real        vcm,
    input  real        vref,
    input  logic       en,
    input  logic [5:0] code,
    input  logic       boost,
    input  logic       pol,
    input  logic       rep_en,
    input  logic       rep_rst,
    input  logic       rep_pre,
    input  logic       rep_chop,
    input  logic       cmp_clk,
    output logic       cmp,
    input  real        vdda,
    input  real        vssa
);
  localparam real PI = 3.141592653589793;
  localparam real VDD_MIN = 1.5;  // below this supply the analog is taken as off

  // ---- parameters (from the model bench's file)
  real GM_UNIT;      // S: a filter pair's Gm per DAC unit
  real N0;           // DAC units at code 0 (the DAC's offset count and its CTAT share)
  real DAC_CURV;     // per code: Gm's fall below the units' count at high codes
  real GMB_RATIO;    // pair B's Gm over pair A's
  real VL;           // V: a pair's linear range, i(v) = Gm*VL*tanh(v/VL)
  real A0;           // the ota's DC gain, Gm over its output conductance
  real FP;           // Hz: the ota's excess (mirror) pole
  real C1, C2;       // F: differential totals of the two integrating nodes
  real C_R;          // F: the replica's plates while integrating, differential
  real C_RH;         // F: the plates alone, as held (the switches to the ota open)
  real GMR_RATIO;    // the replica ota's Gm over the filter ota's GmA + GmB
  real R_LADDER;     // Vth / Vs
  real VS_PER_VREF;  // Vs / vref
  real VOS_R;        // V: the replica ota's input offset (cancelled by the chop)
  real VOS_CMP;      // V: the comparator's offset in place, after its auto-zero
  real T_CMP;        // s: the comparator's decision time
  real TAU_BIAS;     // s: the bias after a code change
  real TAU_START;    // s: the bias from en (with the logic's boost)

  localparam int NPAR = 19;

  logic [NPAR-1:0] seen = '0;  // the parameters read so far

  // one file line: set the named parameter, and its bit in `seen`; 0 for an unknown name
  function automatic bit set_param(string key, real v);
    if (key == "gm_unit")     begin GM_UNIT = v;     seen[0] = 1; end
    else if (key == "n0")          begin N0 = v;          seen[1] = 1; end
    else if (key == "gmb_ratio")   begin GMB_RATIO = v;   seen[2] = 1; end
    else if (key == "vl")          begin VL = v;          seen[3] = 1; end
    else if (key == "a0")          begin A0 = v;          seen[4] = 1; end
    else if (key == "fp")          begin FP = v;          seen[5] = 1; end
    else if (key == "c1")          begin C1 = v;          seen[6] = 1; end
    else if (key == "c2")          begin C2 = v;          seen[7] = 1; end
    else if (key == "c_r")         begin C_R = v;         seen[8] = 1; end
    else if (key == "gmr_ratio")   begin GMR_RATIO = v;   seen[9] = 1; end
    else if (key == "r_ladder")    begin R_LADDER = v;    seen[10] = 1; end
    else if (key == "vs_per_vref") begin VS_PER_VREF = v; seen[11] = 1; end
    else if (key == "vos_r")       begin VOS_R = v;       seen[12] = 1; end
    else if (key == "vos_cmp")     begin VOS_CMP = v;     seen[13] = 1; end
    else if (key == "t_cmp")       begin T_CMP = v;       seen[14] = 1; end
    else if (key == "tau_bias")    begin TAU_BIAS = v;    seen[15] = 1; end
    else if (key == "tau_start")   begin TAU_START = v;   seen[16] = 1; end
    else if (key == "c_rh")        begin C_RH = v;        seen[17] = 1; end
    else if (key == "dac_curv")    begin DAC_CURV = v;    seen[18] = 1; end
    else return 1'b0;
    return 1'b1;
  endfunction

  initial begin : load
    string path, key, eq, rest;
    real v;
    int fd, n;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "iselp_model: no +model_params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "iselp_model: cannot open %s", path);
    while ($fgets(rest, fd)) begin
      n = $sscanf(rest, "%s", key);
      if (n <= 0 || key.substr(0, 0) == "#") continue;  // a blank line or a comment
      n = $sscanf(rest, "%s %s %f", key, eq, v);
      if (n != 3 || eq != "=") $fatal(1, "iselp_model: %s: garbled line: %s", path, rest);
      if (!set_param(key, v)) $fatal(1, "iselp_model: %s: unknown parameter %s", path, key);
    end
    $fclose(fd);
    if (seen != '1) $fatal(1, "iselp_model: %s: parameters missing (bit mask of those read: %b)", path, seen);
    if (GM_UNIT <= 0 || VL <= 0 || A0 <= 1 || FP <= 0 || C1 <= 0 || C2 <= 0 || C_R <= 0 ||
        C_RH <= 0 || C_RH > C_R || R_LADDER <= 0 || VS_PER_VREF <= 0 || TAU_BIAS <= 0 || TAU_START <= 0 || T_CMP < 0)
      $fatal(1, "iselp_model: %s: a parameter out of its physical range", path);
    if (2.0 * PI * FP * DT_NS * 1e-9 > 1.0)  // Heun's rule on the ota's pole: keep h/tau_p below 1
      $fatal(1, "iselp_model: fp = %g Hz is too fast for a step of %g ns", FP, DT_NS);
  end

  // the DAC law: pair A's Gm at the code on the pins
  function automatic real gm_code();
    return GM_UNIT * (N0 + real'(code) - DAC_CURV * real'(code) * real'(code));
  endfunction

  // a pair's large-signal law
  function automatic real f(input real v);
    return VL * $tanh(v / VL);
  endfunction

  // ---- state: filter nodes v1, vo and the otas' currents i1, i2; replica plates vr and its
  // ota's current ir; the DAC's Gm target g (S, pair A) and the bias level b (0..1)
  real v1 = 0.0, vo = 0.0, i1 = 0.0, i2 = 0.0, vr = 0.0, ir = 0.0, g = 0.0, b = 0.0;
  logic on;
  assign on = en && (vdda - vssa >= VDD_MIN);

  // slopes (per second) of the state {v1, vo, i1, i2, vr, ir, g, b}
  task automatic slopes(input real x1, xo, xi1, xi2, xr, xir, xg, xb, input real vin, vs,
                        input bit integrate, input bit chop,
                        output real d1, dout, di1, di2, dr, dir, dg, db);
    real ga, gb, go, wp, gr;
    wp = 2.0 * PI * FP;
    ga = xb * xg;
    gb = GMB_RATIO * ga;
    go = ga / A0;
    d1 = (xi1 - go * x1) / C1;
    dout = (xi2 - go * xo) / C2;
    di1 = wp * (ga * f(vin) - gb * f(xo) - xi1);
    di2 = wp * (ga * f(x1) - gb * f(xo) - xi2);
    // replica: chop = 0 takes -Vs with its outputs straight, chop = 1 takes +Vs with them
    // crossed; its offset keeps its sign at the input, so it changes sign at the plates
    gr = GMR_RATIO * (ga + gb);
    if (integrate) begin
      dr = (xir - go * xr) / C_R;
      dir = wp * ((chop ? -gr * f(vs + VOS_R) : gr * f(-vs + VOS_R)) - xir);
    end else begin
      dr = 0.0;
      dir = -wp * xir;
    end
    dg = (gm_code() - xg) / TAU_BIAS;
    db = (1.0 - xb) / TAU_START;
  endtask

  logic int_q = 1'b0, chop_q = 1'b0;  // the replica's phase at the last step

  always #(DT_NS) begin : step
    real h, vin, vs, vth;
    real a1, ao, ai1, ai2, ar, air, ag, ab;   // slopes at the step's start
    real b1, bo, bi1, bi2, br, bir, bg, bb;   // slopes at Euler's end point
    bit integrate;
    h = DT_NS * 1e-9;
    vin = vinp - vinn;
    vs = (pol ? -1.0 : 1.0) * VS_PER_VREF * vref;
    vth = R_LADDER * vs;
    integrate = on && rep_en && !rep_rst;
    // charge shared between the plates and the ota's side as the switches move
    if (integrate && !int_q) vr = vr * C_RH / C_R;
    else if (integrate && rep_chop != chop_q) vr = vr * (2.0 * C_RH - C_R) / C_R;
    int_q = integrate;
    chop_q = rep_chop;
    if (!on) begin  // power-down: the bias nodes discharged, the nodes clamped to vcm
      v1 = 0.0; vo = 0.0; i1 = 0.0; i2 = 0.0; vr = 0.0; ir = 0.0; b = 0.0;
      g = gm_code();
    end else begin
      slopes(v1, vo, i1, i2, vr, ir, g, b, vin, vs, integrate, rep_chop,
             a1, ao, ai1, ai2, ar, air, ag, ab);
      slopes(v1 + h * a1, vo + h * ao, i1 + h * ai1, i2 + h * ai2, vr + h * ar, ir + h * air,
             g + h * ag, b + h * ab, vin, vs, integrate, rep_chop,
             b1, bo, bi1, bi2, br, bir, bg, bb);
      v1 += h * (a1 + b1) / 2.0;
      vo += h * (ao + bo) / 2.0;
      i1 += h * (ai1 + bi1) / 2.0;
      i2 += h * (ai2 + bi2) / 2.0;
      vr += h * (ar + br) / 2.0;
      ir += h * (air + bir) / 2.0;
      g += h * (ag + bg) / 2.0;
      b += h * (ab + bb) / 2.0;
      if (rep_en && rep_pre) begin  // precharge from the ladder's Vth taps
        vr = vth;
        ir = 0.0;
      end
    end
    voutp = vcm + vo / 2.0;
    voutn = vcm - vo / 2.0;
  end

  // ---- comparator: decides on cmp_clk's rise, holds until the next; off outside a search
  always @(posedge cmp_clk) begin : decide
    logic d;
    d = ((vr + VOS_CMP) > 0.0) ^ pol;
    #(T_CMP * 1e9) cmp = rep_en ? d : 1'b0;
  end
  always @(negedge rep_en or negedge en) cmp = 1'b0;
  initial cmp = 1'b0;
endmodule
