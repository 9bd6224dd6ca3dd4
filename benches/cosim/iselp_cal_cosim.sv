// Bench-only wrapper of iselp_cal for ngspice's d_cosim (Icarus): one input vector and one
// output vector, bits mapped MSB first (the first node in the instance's bracket is the top
// bit). Not product RTL.
//
//   din  = {clk, rst_n, en, cal, cmp}                                                    (5 bits)
//   dout = {code[5:0], boost, pol, rep_en, rep_rst, rep_pre, rep_chop, cmp_clk, locked,
//           range_err}                                                                  (15 bits)
//
// Icarus's engine runs once per ngspice process, so the logic exists only in a run's first
// analysis; a bench applies the held code to a later analysis in a run of its own, with the
// logic's held-state model (spice/iselp_cal_held.spice).
`timescale 1ns / 1ps

module iselp_cal_cosim (
    input  wire [4:0]  din,
    output wire [14:0] dout
);
  wire [5:0] code;
  wire boost, pol, rep_en, rep_rst, rep_pre, rep_chop, cmp_clk, locked, range_err;

  // ISELP_CAL_PARAMS: parameter overrides for a recorded run (rtl/logic.mk), empty otherwise
`ifndef ISELP_CAL_PARAMS
`define ISELP_CAL_PARAMS
`endif
  iselp_cal #(`ISELP_CAL_PARAMS) u_cal (
      .clk(din[4]), .rst_n(din[3]), .en(din[2]), .cal(din[1]), .cmp(din[0]),
      .code, .boost, .pol, .rep_en, .rep_rst, .rep_pre, .rep_chop, .cmp_clk, .locked, .range_err
  );

  assign dout = {code, boost, pol, rep_en, rep_rst, rep_pre, rep_chop, cmp_clk, locked, range_err};
endmodule
