// The recorded runs' harness (meas/model_records.py runs it with Icarus): the whole real-number
// model (iselp_model, the logic in it) at one parameter set (+model_params=FILE), from reset: en
// rises, the search runs, and once locked it prints
//     lock_code = N, t_lock_us = T, range_err = E
// then, by mode:
//   +mode=cal                 nothing more (the calibration records: the held code only)
//   +mode=tones +tones=FILE   one differential tone after another at the held code, a line of
//                             FILE each:  vpp f_hz settle_ns ts_ns n
//                             the input vpp/2 * sin(2 pi f_hz t) about vcm from t = 0 (vpp peak to
//                             peak, differential), held settle_ns, then n samples of the
//                             differential output ts_ns apart, from t = settle_ns:
//                               tone K vpp f_hz settle_ns ts_ns n
//                               s v                  (n lines, v in volts)
// and "done" at the end. The input is the sine's value at the model's next step (the model takes
// its input once a step, on whole DT_NS = 1 ns), written half a step before it; the output is
// read half a step after a step, so that no sample races the model's step. ts_ns and settle_ns
// are whole nanoseconds: every sample is the output of one step, and a coherent record stays so.
// Steps are counted, not timed: a search that has not locked after LOCK_CLKS clocks prints
// "error: no lock" and stops; a garbled tone line stops the run.
`timescale 1ns / 1ps

module iselp_model_rec;
  localparam real TCLK_NS = 62.5;      // 16 MHz bench clock, as the model bench's harness
  localparam int LOCK_CLKS = 1600;     // 100 us: the cold start is about 25 us
  localparam real HOLD_NS = 20000.0;   // after the lock: the last code's bias settled (tau_bias 0.2 us)
  localparam real PI = 3.141592653589793;

  real vinp, vinn, vcm, vref, vdda, vssa, vccd;
  real voutp, voutn;
  logic clk = 1'b0, rst_n, en = 1'b0, cal = 1'b0;
  logic locked, range_err;
  logic [5:0] code;
  string mode, tones, word;

  always #(TCLK_NS / 2) clk = ~clk;

  iselp_model u_model (.vinp, .vinn, .voutp, .voutn, .vcm, .vref, .clk, .rst_n, .en, .cal, .locked,
                       .range_err, .code, .vdda, .vssa, .vccd);

  // the tone: vd = amp * sin(2 pi f (t - t0)), 0 while amp = 0; written at k + 0.5 ns with its value
  // at the model's step k + 1
  real amp = 0.0, f_in = 0.0, t0 = 0.0;
  initial begin
    vinp = 0.6;
    vinn = 0.6;
    #0.5;
    forever begin
      real vd;
      vd = (amp == 0.0) ? 0.0 : amp * $sin(2.0 * PI * f_in * ($realtime + 0.5 - t0) * 1e-9);
      vinp = vcm + vd / 2.0;
      vinn = vcm - vd / 2.0;
      #1.0;
    end
  end

  // one tone: its header, then n samples ts_ns apart from settle_ns after its start
  task automatic tone(input int k, input real vpp, input real f_hz, input int settle_ns, input int ts_ns,
                      input int n);
    // start on a whole nanosecond: the steps are at whole nanoseconds, this runs half a step after
    #(($rtoi($realtime) + 1) - $realtime);
    t0 = $realtime;
    f_in = f_hz;
    amp = vpp / 2.0;
    $display("tone %0d %.9e %.9e %0d %0d %0d", k, vpp, f_hz, settle_ns, ts_ns, n);
    #(settle_ns + 0.5);
    for (int i = 0; i < n; i++) begin
      $display("s %.12e", voutp - voutn);
      if (i < n - 1) #(ts_ns);
    end
    #0.5;
  endtask

  initial begin
    real t_en, vpp, f_hz;
    int clks, fd, got, k, settle_ns, ts_ns, n;
    string line;
    vcm = 0.6;
    vref = 1.2;
    vdda = 1.8;
    vssa = 0.0;
    void'($value$plusargs("vcm=%f", vcm));
    void'($value$plusargs("vref=%f", vref));
    void'($value$plusargs("vdd=%f", vdda));
    vccd = vdda;
    if (!$value$plusargs("mode=%s", mode) || (mode != "cal" && mode != "tones"))
      $fatal(1, "iselp_model_rec: +mode=cal or +mode=tones");
    fd = 0;
    if (mode == "tones") begin
      if (!$value$plusargs("tones=%s", tones)) $fatal(1, "iselp_model_rec: +tones=FILE");
      fd = $fopen(tones, "r");
      if (fd == 0) $fatal(1, "iselp_model_rec: cannot open %s", tones);
    end
    rst_n = 1'b1;
    #10 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    #100;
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
    $display("lock_code = %0d", code);
    $display("t_lock_us = %.4f", ($realtime - t_en) / 1000.0);
    $display("range_err = %0d", range_err);
    if (mode == "tones") begin
      #(HOLD_NS);
      k = 0;
      while ($fgets(line, fd)) begin
        got = $sscanf(line, "%s", word);
        if (got <= 0 || word.substr(0, 0) == "#") continue;  // a blank line or a comment
        got = $sscanf(line, "%f %f %d %d %d", vpp, f_hz, settle_ns, ts_ns, n);
        if (got != 5 || vpp < 0.0 || f_hz <= 0.0 || settle_ns < 0 || ts_ns < 1 || n < 1) begin
          $display("error: garbled tone line: %s", line);
          $finish;
        end
        tone(k, vpp, f_hz, settle_ns, ts_ns, n);
        k++;
      end
      $fclose(fd);
      if (k == 0) begin
        $display("error: no tone in %s", tones);
        $finish;
      end
    end
    $display("done");
    $finish;
  end
endmodule
