// Gate-level bench of the routed iselp_cal (the flow's 6_final.v, the kit's functional cell models):
// reset, enable, one search to the lock against a comparator model, then a VCD of a window while
// locked with the 16 MHz clock running at the port, for meas/flow.py's locked power (OpenSTA
// read_vcd). Ends with the line
//   RESULT locked=L code=C target=T gclk_edges=G output_changes=O window_ns=W
// where G counts gclk's rising edges (the clock gate's output, which every flop hangs under) and
// O the output changes, both inside the window; meas/flow.py requires L = 1, C = T, G = 0, O = 0.
// The VCD's file name comes from +vcd=FILE.
`timescale 1ns / 1ps
module tb_locked;
  localparam real TCLK   = 62.5;   // 16 MHz bench clock, ns
  localparam real T_CMP  = 20.0;   // comparator decision after cmp_clk rises, ns
  localparam int  TARGET = 37;     // the code the comparator model locks to (mid-range, both bit values)
  localparam int  SEARCH_CLKS = 2 + 32 + 32 + 6 * 57 + 1;  // en synchroniser .. locked (RTL defaults)
  localparam real WINDOW = 10_000.0;  // the locked window in the VCD, ns (160 clocks)

  logic clk = 1'b0;
  logic rst_n, en, cal;   // unknown until the reset below drives them
  logic cmp = 1'b0;
  wire [5:0] code;
  wire boost, pol, rep_en, rep_rst, rep_pre, rep_chop, cmp_clk, locked, range_err;

  always #(TCLK / 2) clk = ~clk;

  iselp_cal dut (.clk, .rst_n, .en, .cal, .cmp, .code, .boost, .pol, .rep_en, .rep_rst, .rep_pre,
                 .rep_chop, .cmp_clk, .locked, .range_err);

  // comparator model (as tests/logic/cal_tb.svh): cmp = 1 while the code is at or below the target
  logic [5:0] code_at_cmp;
  always @(posedge cmp_clk) begin
    code_at_cmp = code;
    #(T_CMP) cmp = (code_at_cmp <= TARGET);
  end

  // inside the window: gated clock edges and output changes
  bit in_window = 1'b0;
  int gclk_edges = 0, output_changes = 0;
  wire [14:0] outs = {code, boost, pol, rep_en, rep_rst, rep_pre, rep_chop, cmp_clk, locked, range_err};
  always @(posedge dut.gclk) if (in_window) gclk_edges++;
  always @(outs) if (in_window) output_changes++;

  string vcd;
  int clks;
  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) vcd = "locked.vcd";
    // the asynchronous clears act on an event: rst_n driven low after time 0
    #(TCLK * 1.1);
    rst_n = 1'b0;
    en = 1'b0;
    cal = 1'b0;
    #(TCLK * 4.3);
    rst_n = 1'b1;
    #(TCLK * 2.4);
    en = 1'b1;
    // one search to the lock (cold start: no valid code after rst_n)
    clks = 0;
    while (locked !== 1'b1 && clks < SEARCH_CLKS + 16) begin
      @(posedge clk);
      clks++;
    end
    repeat (16) @(posedge clk);
    #(TCLK * 0.25);
    // the locked window: every net of the routed netlist, clk running at the port
    $dumpfile(vcd);
    $dumpvars(0, dut);
    in_window = 1'b1;
    #(WINDOW);
    in_window = 1'b0;
    $dumpflush;
    $display("lock after %0d clocks", clks);
    $display("RESULT locked=%0d code=%0d target=%0d gclk_edges=%0d output_changes=%0d window_ns=%0d",
             locked === 1'b1, code, TARGET, gclk_edges, output_changes, $rtoi(WINDOW));
    $finish;
  end
endmodule
