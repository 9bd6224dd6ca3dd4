// Reset test of the IP's pins, around the real-number model (iselp_model; +model_params=FILE).
// tests/logic/tb_reset.sv holds the logic alone to its outputs; this one holds the IP's pins:
// code, locked and range_err known, and voutp, voutn numbers (not NaN, not infinite).
//   1. Every logic input unknown and the clock stopped unknown; then rst_n = 0 alone: code,
//      locked and range_err read 0, the outputs numbers.
//   2. A seeded random run of NACT actions: en and cal toggled, rst_n pulsed, the clock stopped
//      low or high for 40 periods, between clock edges; waits of 1 to 60 clocks, or of 450 to 520
//      so that searches complete against the model's own comparator. After the first reset no
//      pin is ever unknown or not a number (checked on every pin change and clock edge), and no
//      clock edge passes the gate while locked or off.
// Ends with "RESULT failures=N x_outputs=M": M unknown pins and non-numbers, N every failure
// (M included). A watchdog counts clocks.
`timescale 1ns / 1ps

module iselp_reset_tb;
  localparam real TCLK = 62.5;         // 16 MHz, ns
  localparam real VIN = 4e-3;          // DC differential input, V
  localparam int NACT = 40;            // random actions
  localparam int WATCHDOG_CLKS = 40000;

  real vcm = 0.6, vref = 1.2, vdda = 1.8, vssa = 0.0, vccd = 1.8;
  real vinp = 0.6 + VIN / 2.0, vinn = 0.6 - VIN / 2.0;
  real voutp, voutn;
  logic clk, clk_run = 1'b0;
  logic rst_n, en, cal;  // unknown until driven
  logic locked, range_err;
  logic [5:0] code;

  always #(TCLK / 2.0) if (clk_run) clk = ~clk;

  iselp_model u_model (.vinp, .vinn, .voutp, .voutn, .vcm, .vref, .clk, .rst_n, .en, .cal, .locked,
                       .range_err, .code, .vdda, .vssa, .vccd);

  int errors = 0, x_outputs = 0, gated_edges = 0;
  bit x_check = 1'b0;

  `define CHECK(cond, msg) \
    if (!(cond)) begin errors++; $display("ERROR %.1f ns: %s", $realtime, msg); end

  // (Icarus 13's $isunknown of a concatenation reads 1 for known bits: the reduction is used)
  function automatic bit pins_unknown();
    return (^{code, locked, range_err}) === 1'bx;
  endfunction
  function automatic bit bad_real(input real v);  // NaN or infinite
    return (v != v) || (v - v != 0.0);
  endfunction
  function automatic bit pins_bad();
    return pins_unknown() || bad_real(voutp) || bad_real(voutn);
  endfunction

  always @(code or locked or range_err or clk) if (x_check && pins_bad()) begin
    x_outputs++;
    if (x_outputs < 10) $display("ERROR %.1f ns: pins code=%b locked=%b range_err=%b voutp=%g voutn=%g",
                                 $realtime, code, locked, range_err, voutp, voutn);
  end
  always @(posedge u_model.u_cal.gclk) if (locked === 1'b1 || en === 1'b0) begin
    gated_edges++;
    if (gated_edges < 10) $display("ERROR %.1f ns: gated clock edge with locked=%b en=%b",
                                   $realtime, locked, en);
  end

  int n_locks = 0, n_starts = 0;
  always @(posedge locked) n_locks++;
  always @(posedge u_model.u_cal.rep_en) n_starts++;

  int clk_count = 0;  // the watchdog counts clock edges, or the bench's steps while stopped
  always @(posedge clk) clk_count++;
  initial begin
    wait (clk_count >= WATCHDOG_CLKS);
    $display("ERROR watchdog: not finished after %0d clocks", WATCHDOG_CLKS);
    errors++;
    finish_bench();
  end

  task automatic finish_bench();
    $display("RESULT failures=%0d x_outputs=%0d", errors + x_outputs + gated_edges, x_outputs);
    $finish;
  endtask

  integer seed = 20240612;  // fixed seed
  function automatic int rnd(input int n);
    return $unsigned($random(seed)) % n;
  endfunction

  task automatic clks(input int n);
    repeat (n) @(posedge clk);
  endtask

  initial begin
    int r;
    // 1. every logic input unknown, the clock stopped unknown; then rst_n low alone
    clk = 1'bx;
    #100;
    rst_n = 1'b0;
    #1;
    `CHECK({code, locked, range_err} === 8'b0,
           $sformatf("pins with rst_n low and every other input unknown: code=%b locked=%b range_err=%b",
                     code, locked, range_err))
    `CHECK(!bad_real(voutp) && !bad_real(voutn),
           $sformatf("outputs not numbers with rst_n low: voutp=%g voutn=%g", voutp, voutn))
    x_check = 1'b1;
    en = 1'b0;
    cal = 1'b0;
    clk = 1'b0;
    clk_run = 1'b1;
    clks(3);
    rst_n = 1'b1;
    clks(3);
    // 2. the random run
    for (int i = 0; i < NACT; i++) begin
      r = rnd(100);
      #(TCLK * (rnd(97) / 97.0));
      if (r < 45) en = ~en;
      else if (r < 70) cal = ~cal;
      else if (r < 80) begin
        rst_n = 1'b0;
        #13;
        rst_n = 1'b1;
      end else if (r < 90) begin
        clk_run = 1'b0;
        #(TCLK * 40);
        clk_run = 1'b1;
      end
      clks((rnd(4) == 0) ? 450 + rnd(71) : 1 + rnd(60));
    end
    $display("random run: %0d searches started, %0d locks", n_starts, n_locks);
    `CHECK(n_starts >= 5 && n_locks >= 3, "the random run reached too few searches and locks")
    finish_bench();
  end
endmodule
