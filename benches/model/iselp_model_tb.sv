// The model bench's harness (meas/model_bench.py runs it with Icarus): the real-number model
// at one corner's parameters (+model_params=FILE), in one of two modes:
//   +mode=cal       the whole model (iselp_model, the logic in it) from reset: en rises, the
//                   search runs; prints lock_code, t_lock_us, range_err, then the response at
//                   the held code
//   +mode=code +code=N   the analog model alone at a fixed code (no logic): the response
// The response: a differential input of AMP_V about vcm at each frequency of the sweep, after
// a settling time, correlated with sine and cosine over whole periods: one line a frequency,
//   point f_hz re im       (H = vout/vin, differential)
// fc, f0 and Q follow from these points (meas.response.lowpass).
// Steps are counted, not timed: a search that has not locked after LOCK_CLKS clocks prints
// "error: no lock" and stops.
`timescale 1ns / 1ps

module iselp_model_tb;
  localparam real TCLK_NS = 62.5;      // 16 MHz bench clock
  localparam int LOCK_CLKS = 1600;     // 100 us: the cold start is about 25 us
  localparam real AMP_V = 2e-3;        // small signal: 2 mV against the pairs' linear range (tens of mV)
  localparam real PI = 3.141592653589793;

  real vinp, vinn, vcm, vref, vdda, vssa, vccd;
  real voutp_m, voutn_m, voutp_a, voutn_a;
  logic clk = 1'b0, rst_n, en = 1'b0, cal = 1'b0;
  logic locked, range_err;
  logic [5:0] code_m, code_a;
  logic cmp_a;
  string mode;
  int fixed_code;

  always #(TCLK_NS / 2) clk = ~clk;

  iselp_model u_model (.vinp, .vinn, .voutp(voutp_m), .voutn(voutn_m), .vcm, .vref, .clk, .rst_n,
                       .en, .cal, .locked, .range_err, .code(code_m), .vdda, .vssa, .vccd);

  // the analog alone, at a fixed code, its replica idle
  logic en_a = 1'b0;
  iselp_model_analog u_ana (.vinp, .vinn, .voutp(voutp_a), .voutn(voutn_a), .vcm, .vref, .en(en_a),
                            .code(code_a), .boost(1'b0), .pol(1'b0), .rep_en(1'b0), .rep_rst(1'b1),
                            .rep_pre(1'b0), .rep_chop(1'b0), .cmp_clk(1'b0), .cmp(cmp_a), .vdda, .vssa);

  // the differential output of the instance that the mode selects
  function automatic real vout();
    return (mode == "cal") ? (voutp_m - voutn_m) : (voutp_a - voutn_a);
  endfunction

  // differential input: amp * sin(2 pi f t) about vcm (f = 0: amp, DC)
  real f_in = 0.0, t0 = 0.0;
  always #(0.5) begin
    real vd;
    vd = (f_in == 0.0) ? AMP_V : AMP_V * $sin(2.0 * PI * f_in * ($realtime - t0) * 1e-9);
    vinp = vcm + vd / 2.0;
    vinn = vcm - vd / 2.0;
  end

  // correlate the output with sine and cosine over n_per whole periods, sampled every 0.5 ns
  task automatic measure(input real f_hz);
    real settle_ns, span_ns, s_sin, s_cos, ph, per_ns;
    int n_per, n;
    per_ns = 1e9 / f_hz;
    f_in = f_hz;
    t0 = $realtime;
    settle_ns = (4000.0 > 2.0 * per_ns) ? 4000.0 : 2.0 * per_ns;
    n_per = $rtoi($ceil(2000.0 / per_ns));
    span_ns = n_per * per_ns;
    #(settle_ns);
    // start on a whole period from t0
    #((($rtoi(($realtime - t0) / per_ns) + 1) * per_ns) - ($realtime - t0));
    s_sin = 0.0;
    s_cos = 0.0;
    n = $rtoi(span_ns / 0.5);
    for (int k = 0; k < n; k++) begin
      ph = 2.0 * PI * f_hz * ($realtime - t0) * 1e-9;
      s_sin += vout() * $sin(ph);
      s_cos += vout() * $cos(ph);
      #(0.5);
    end
    // vout = |H| amp sin(ph + phi): re(H) = 2 <vout sin> / amp, im(H) = 2 <vout cos> / amp
    $display("point %.6e %.9e %.9e", f_hz, 2.0 * s_sin / n / AMP_V, 2.0 * s_cos / n / AMP_V);
  endtask

  initial begin
    real t_en, fr;
    int clks;
    vcm = 0.6;
    vref = 1.2;
    vdda = 1.8;
    vssa = 0.0;
    vccd = 1.8;
    void'($value$plusargs("vcm=%f", vcm));
    void'($value$plusargs("vref=%f", vref));
    void'($value$plusargs("vdd=%f", vdda));
    vccd = vdda;
    if (!$value$plusargs("mode=%s", mode) || (mode != "cal" && mode != "code"))
      $fatal(1, "iselp_model_tb: +mode=cal or +mode=code");
    fixed_code = 0;
    if (mode == "code" && !$value$plusargs("code=%d", fixed_code)) $fatal(1, "iselp_model_tb: +code=N");
    if (fixed_code < 0 || fixed_code > 63) $fatal(1, "iselp_model_tb: code %0d outside 0..63", fixed_code);
    code_a = fixed_code[5:0];
    f_in = 0.0;
    rst_n = 1'b1;
    #10 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    #100;
    if (mode == "cal") begin
      @(negedge clk);
      en = 1'b1;
      t_en = $realtime;
      clks = 0;
      while (locked !== 1'b1 && clks < LOCK_CLKS) begin
        @(posedge clk);
        clks++;
      end
      if (locked !== 1'b1) begin
        $display("error: no lock after %0d clocks", LOCK_CLKS);
        $finish;
      end
      $display("lock_code = %0d", code_m);
      $display("t_lock_us = %.4f", ($realtime - t_en) / 1000.0);
      $display("range_err = %0d", range_err);
    end else begin
      en_a = 1'b1;
    end
    #20000;  // bias and nodes settled
    // the sweep: 50 kHz for the passband (|H| within 1e-5 of H(0), 4 degrees of phase, for a
    // 1 MHz Butterworth), then 0.5 to 2 MHz, 40 points a decade, around the -3 dB and -90 degree
    // crossings
    measure(5e4);
    for (int k = 0; k <= 24; k++) begin
      fr = 5e5 * $pow(10.0, k / 40.0);
      measure(fr);
    end
    $display("done");
    $finish;
  end
endmodule
