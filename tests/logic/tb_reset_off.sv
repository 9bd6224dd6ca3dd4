`timescale 1ns / 1ps
module tb_reset_off;
  localparam int WATCHDOG_CLKS = 4000;
  localparam int TARGET = 37;           // unequal halves: 100101
  `define CAL_TB_OFF_AT_POWER_UP        // rst_n = 1, en = 0, cal = 0 as declared values
  `include "cal_tb.svh"

  initial begin
    target = TARGET;

    // RST_N PULSE, EN LOW
    #10;
    rst_n = 1'b0;
    #1;
    x_check = 1'b1;
    #199;
    rst_n = 1'b1;

    // OUTPUTS CLEAR WITH EN LOW
    #100;
    `CHECK(outs === 15'b0, $sformatf("outputs %b 100 ns after rst_n rose, en low from time 0", outs))
    #2000;
    `CHECK(outs === 15'b0, $sformatf("outputs %b 2 us later, en still low", outs))

    // FIRST SEARCH
    enable_and_lock(1'b1, TARGET, "first en after the reset");
    finish_bench();
  end

endmodule
