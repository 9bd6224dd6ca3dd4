// A 40 ns en low pulse between clock edges (the MCU's shortest power-down): locked falls during
// the pulse, then a warm wake runs (boost for BOOST clocks) and locked rises again with the same
// code. Pulses land while locked (clock gated), during a warm wake, and during a cal search
// (with cal still high the search runs again; with cal low the old code wakes).
`timescale 1ns / 1ps
module tb_pulse;
  localparam int WATCHDOG_CLKS = 200000;  // the bench fails if it has not finished by then
  `include "cal_tb.svh"

  real ofs_list[] = '{2.0, 10.0, 15.0, 21.0};  // 40 ns pulses ending before the next edge
  bit saw_unlock;
  // a 40 ns en low pulse starting `ofs` ns after a clock rising edge
  task automatic en_pulse(input real ofs, input string tag);
    @(posedge clk);
    #(ofs);
    saw_unlock = 1'b0;
    en = 1'b0;
    #20;
    saw_unlock = (locked === 1'b0);
    `CHECK(saw_unlock, {tag, ": locked did not fall during the en pulse"})
    `CHECK({boost, rep_en, cmp_clk} === 3'b0, {tag, ": analog controls on during the en pulse"})
    #20;
    en = 1'b1;
  endtask

  // after a pulse: a warm wake with the held code
  task automatic expect_wake(input int want, input string tag);
    int taken;
    clear_counts();
    wait_locked(WAKE + 8, taken);
    `CHECK(taken > 0, {tag, ": no lock after the pulse"})
    `CHECK(n_search == 0 && n_cmp == 0, {tag, ": a search ran after the pulse"})
    `CHECK(n_boost == 1 && boost_len == BOOST,
           $sformatf("%s: boost %0d pulses of %0d clocks, expected 1 of %0d", tag, n_boost, boost_len, BOOST))
    check_locked_idle(want, tag);
  endtask

  initial begin
    int taken;
    power_on_reset();
    target = 37;
    enable_and_lock(1'b1, 37, "first search");
    // while locked (clock gated), at several places between edges
    foreach (ofs_list[i]) begin
      clks(20);
      en_pulse(ofs_list[i], $sformatf("locked, %.1f ns after the edge", ofs_list[i]));
      expect_wake(37, $sformatf("wake after pulse at %.1f ns", ofs_list[i]));
    end
    // during a warm wake, at every clock of it
    for (int k = 1; k <= WAKE; k++) begin
      clks(5);
      en_pulse(8.0, "wake start");
      clks(k);
      en_pulse(12.5 + (k % 3) * 3.0, $sformatf("warm wake, clock %0d", k));
      expect_wake(37, $sformatf("wake after a pulse in a wake, clock %0d", k));
    end
    // during a cal search, cal released before the pulse ends: the old code wakes
    for (int k = 30; k < SEARCH; k += 37) begin
      target = 11;
      clear_counts();
      cal = 1'b1;
      clks(k);
      cal = 1'b0;
      en_pulse(15.0, $sformatf("cal search, clock %0d", k));
      expect_wake(37, $sformatf("wake after a pulse in a cal search, clock %0d", k));
    end
    // during a cal search with cal still high: the search runs again, and locks on the target
    target = 11;
    cal = 1'b1;
    clks(150);
    en_pulse(15.0, "cal search, cal high");
    clear_counts();
    wait_locked(SEARCH + 8, taken);
    `CHECK(taken > 0 && n_search == 1 && n_cmp == 6, "cal high through a pulse: no new search")
    check_locked_idle(11, "search after a pulse with cal high");
    cal = 1'b0;
    clks(10);
    en_pulse(18.0, "locked on the new code");
    expect_wake(11, "wake on the new code");
    finish_bench();
  end

endmodule
