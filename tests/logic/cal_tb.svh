// Shared parts of the iselp_cal benches, included inside each bench module: the clock (which
// the bench may stop), the DUT with its default parameters, a comparator model, monitors, a
// watchdog (the bench sets WATCHDOG_CLKS) and tasks. Every bench ends with "RESULT failures=N x_outputs=M" and $finish.
//
// Comparator model: on each cmp_clk rise it compares the code on the pins with `target` and,
// T_CMP later, drives cmp = 1 when code <= target (Gm still too small: keep the bit), then holds
// until the next rise, as the StrongARM and its NAND latch do. A search must end at `target`.

localparam real TCLK  = 62.5;   // 16 MHz bench clock, ns
localparam real T_CMP = 20.0;   // comparator decision time, ns

// timing of one search in clocks, from the RTL's defaults
localparam int BOOST = 32, CM = 32, SETTLE = 32, PRE = 8, NINT = 16;
localparam int TRIAL = SETTLE + PRE + NINT + 1;
localparam int SEARCH = 2 + BOOST + CM + 6 * TRIAL + 1;  // en synchroniser .. locked
localparam int WAKE = 2 + BOOST + 44 + 1;

logic clk = 1'b0, clk_run = 1'b1;
`ifdef CAL_TB_OFF_AT_POWER_UP
logic rst_n = 1'b1, en = 1'b0, cal = 1'b0;  // known from time 0: set before any process starts
`else
logic rst_n, en, cal;  // unknown until power_on_reset drives them
`endif
logic cmp = 1'b0;
logic [5:0] code;
logic boost, pol, rep_en, rep_rst, rep_pre, rep_chop, cmp_clk, locked, range_err;
int target = 0;
int errors = 0, x_outputs = 0;
bit x_check = 1'b0;  // on once the first reset has been applied

always #(TCLK / 2) if (clk_run) clk = ~clk;

iselp_cal dut (.*);

// ---- comparator model
logic [5:0] code_at_cmp;
always @(posedge cmp_clk) begin
  code_at_cmp = code;
  #(T_CMP) cmp = (code_at_cmp <= target);
end

`define CHECK(cond, msg) \
  if (!(cond)) begin errors++; $display("ERROR %.1f ns: %s", $realtime, msg); end

// ---- monitors
wire [14:0] outs = {code, boost, pol, rep_en, rep_rst, rep_pre, rep_chop, cmp_clk, locked, range_err};

// no unknown output once reset has been applied, on every change and every clock edge
always @(outs or clk) if (x_check && $isunknown(outs)) begin
  x_outputs++;
  if (x_outputs < 10) $display("ERROR %.1f ns: unknown output %b", $realtime, outs);
end

// clock edges inside the gate while locked or off: none
int gated_edges_locked = 0, gated_edges_off = 0;
always @(posedge dut.gclk) begin
  if (locked === 1'b1) begin
    gated_edges_locked++;
    if (gated_edges_locked < 10) $display("ERROR %.1f ns: clock edge while locked", $realtime);
  end
  if (en === 1'b0) begin
    gated_edges_off++;
    if (gated_edges_off < 10) $display("ERROR %.1f ns: clock edge while off (en = 0)", $realtime);
  end
end

// activity counters (the bench clears them)
int n_search = 0, n_cmp = 0, n_boost = 0, boost_len = 0, boost_clks = 0;
always @(posedge rep_en) n_search++;
always @(posedge cmp_clk) n_cmp++;
always @(posedge boost) begin n_boost++; boost_clks = 0; end
always @(posedge clk) if (boost === 1'b1) begin boost_clks++; boost_len = boost_clks; end

// trial sequence, from the outputs sampled on each clock edge (the previous period's values):
// code steady SETTLE clocks before the precharge, PRE clocks of precharge, NINT of integration
// (rep_rst falling to cmp_clk rising) with rep_chop rising after NINT/2, then one cmp_clk period
// with the ota still on C_R (rep_rst = 0), analog on all through the search
int since_change = 0, pre_len = 0, int_len = 0, chop_at = -1, cmp_len = 0;
logic [5:0] code_prev = '0;
logic rep_pre_prev = 0, rep_rst_prev = 0, cmp_clk_prev = 0;
bit seq_check = 1'b1;
always @(posedge clk) if (seq_check && rst_n && en && rep_en === 1'b1) begin
  since_change = (code != code_prev) ? 1 : since_change + 1;
  if (rep_pre) pre_len++;
  if (!rep_rst && !cmp_clk) begin
    int_len++;
    if (rep_chop && chop_at < 0) chop_at = int_len - 1;
  end
  if (cmp_clk) cmp_len++;
  if (rep_pre && !rep_pre_prev) begin
    // the first trial's code is set at the search start, before the boost and CM windows
    `CHECK(since_change - 1 == SETTLE || (since_change - 1 >= SETTLE && code == 6'b100000),
           $sformatf("settle window %0d clocks, expected %0d", since_change - 1, SETTLE))
    `CHECK(rep_rst, "precharge without rep_rst")
  end
  if (!rep_pre && rep_pre_prev) begin
    `CHECK(pre_len == PRE, $sformatf("precharge %0d clocks, expected %0d", pre_len, PRE))
    pre_len = 0;
  end
  if (cmp_clk && !cmp_clk_prev) begin
    `CHECK(int_len == NINT, $sformatf("integration %0d clocks, expected %0d", int_len, NINT))
    `CHECK(chop_at == NINT / 2, $sformatf("chop after %0d clocks, expected %0d", chop_at, NINT / 2))
    int_len = 0;
    chop_at = -1;
  end
  if (!cmp_clk && cmp_clk_prev) begin
    `CHECK(cmp_len == 1, $sformatf("cmp_clk high %0d clocks, expected 1", cmp_len))
    cmp_len = 0;
  end
  `CHECK(!(cmp_clk && (rep_rst || rep_pre)), "cmp_clk outside the end of an integration")
  `CHECK(!(rep_rst && !rep_rst_prev && !cmp_clk_prev), "the ota parted from C_R before the compare")
  `CHECK(pol === 1'b0, "pol is not 0")
  code_prev = code;
  rep_pre_prev = rep_pre;
  rep_rst_prev = rep_rst;
  cmp_clk_prev = cmp_clk;
end else begin
  since_change = 0;
  pre_len = 0;
  int_len = 0;
  chop_at = -1;
  cmp_len = 0;
  code_prev = code;
  rep_pre_prev = 0;
  rep_rst_prev = 1;  // a search starts with rep_rst = 1
  cmp_clk_prev = 0;
end

// ---- tasks
task automatic clks(input int n);
  repeat (n) @(posedge clk);
endtask

task automatic clear_counts();
  n_search = 0;
  n_cmp = 0;
  n_boost = 0;
  boost_len = 0;
endtask

// power-on reset: every output must be 0 and known while rst_n is low
task automatic power_on_reset();
  #(TCLK * 1.1);
  rst_n = 1'b0;
  en = 1'b0;
  cal = 1'b0;
  #(TCLK * 3.3);
  x_check = 1'b1;
  `CHECK(outs === 15'b0, $sformatf("outputs in reset %b, expected all 0", outs))
  #(TCLK * 2.1);
  rst_n = 1'b1;
  #(TCLK * 2.2);
endtask

// wait up to n clocks for locked; returns the clocks taken, or -1
task automatic wait_locked(input int n, output int taken);
  taken = -1;
  for (int i = 1; i <= n; i++) begin
    @(posedge clk);
    #1;
    if (locked === 1'b1) begin
      taken = i;
      break;
    end
  end
endtask

// locked and idle: analog controls off, held code on the pins
task automatic check_locked_idle(input int want_code, input string tag);
  `CHECK(locked === 1'b1, {tag, ": not locked"})
  `CHECK(code === 6'(want_code), $sformatf("%s: code %0d, expected %0d", tag, code, want_code))
  `CHECK(range_err === ((want_code == 0) || (want_code == 63)),
         $sformatf("%s: range_err %b at code %0d", tag, range_err, want_code))
  `CHECK({boost, rep_en, rep_rst, rep_pre, rep_chop, cmp_clk} === 6'b0,
         $sformatf("%s: analog controls %b while locked", tag, {boost, rep_en, rep_rst, rep_pre, rep_chop, cmp_clk}))
endtask

// en rises at a point between clock edges; waits for locked; checks the mode that ran
task automatic enable_and_lock(input bit expect_search, input int want_code, input string tag);
  int taken;
  clear_counts();
  #(TCLK * 0.37);
  en = 1'b1;
  wait_locked(expect_search ? SEARCH + 8 : WAKE + 8, taken);
  `CHECK(taken > 0, {tag, ": no lock"})
  if (expect_search) begin
    `CHECK(n_search == 1 && n_cmp == 6,
           $sformatf("%s: %0d searches and %0d compares, expected a search of 6", tag, n_search, n_cmp))
  end else begin
    `CHECK(n_search == 0 && n_cmp == 0,
           $sformatf("%s: warm wake ran %0d searches, %0d compares", tag, n_search, n_cmp))
    `CHECK(n_boost == 1 && boost_len == BOOST,
           $sformatf("%s: warm wake boost %0d pulses of %0d clocks, expected 1 of %0d", tag, n_boost, boost_len, BOOST))
    `CHECK(taken <= WAKE + 2, $sformatf("%s: warm wake took %0d clocks", tag, taken))
  end
  check_locked_idle(want_code, tag);
endtask

// watchdog: a bench that hangs fails (WATCHDOG_CLKS comes from the bench)
initial begin
  repeat (WATCHDOG_CLKS) @(posedge clk);
  $display("ERROR watchdog");
  errors++;
  finish_bench();
end

task automatic finish_bench();
  $display("RESULT failures=%0d x_outputs=%0d gated_edges_locked=%0d gated_edges_off=%0d",
           errors + x_outputs + gated_edges_locked + gated_edges_off, x_outputs,
           gated_edges_locked, gated_edges_off);
  $finish;
endtask
