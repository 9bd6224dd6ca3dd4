// iselp_cal: calibration logic of ISELP. One successive-approximation search of the bias DAC
// code against the replica integrator, MSB first; the held code survives power-down.
//
// Clock domains: everything runs on gclk, the root clock gated by a kit clock gate
// (sky130_fd_sc_hd__dlclkp_1) that is open only while there is work to do: a search, a warm
// wake, or a pending cal. Locked or off (en = 0), the flops see no clock edge (DR-4).
//
// Resets:
//   rst_n = 0  clears everything, the held code and its valid flag too (only rst_n does that).
//   en    = 0  clears the mode state (search, wake, locked, replica controls) asynchronously,
//              since the MCU may stop clk in power-down or pulse en low between clock edges;
//              the held code and its valid flag stay. en and cal are synchronised by two
//              flops each (asynchronous assertion, release on gclk) before the FSM acts.
//
// Modes:
//   en rises, valid code, cal = 0   warm wake: boost BOOST_CLKS, wait WAKE_CLKS, locked.
//   en rises, no valid code         search (cold start), then locked.
//   cal rises while enabled         search (cold start), then locked; locked falls at once.
//   search cut short by en = 0      held code unchanged (still invalid if it was invalid).
//
// A search: boost BOOST_CLKS, bias/CM settling CM_CLKS, then six trials, each:
//   code change (first clock of the settle window), settle SETTLE_CLKS,
//   precharge PRE_CLKS (rep_pre = rep_rst = 1), integrate INT_CLKS (rep_rst = 0, rep_chop
//   toggles after INT_CLKS/2), then one cmp_clk pulse of one clock that starts on the edge
//   ending the integration, while the replica's ota still drives C_R (rep_rst = 0): its
//   common-mode feedback holds the plates against the comparator's kickback. The edge that
//   ends the pulse samples cmp (cmp = 1 keeps the trial bit) and parts the ota (rep_rst = 1).
//   The integration time is INT_CLKS clocks, from rep_rst falling to cmp_clk rising.
// A search that ends at code 0 or 63 raises range_err.
//
// cal is a level: each rise is served once (cal_ack), so cal may stay high after the lock
// with the clock gated; it is seen once it has been high for two gated clocks (about 3 clocks
// from a gated state), so a shorter pulse may be ignored. A cal that rises again during a
// search restarts it.
//
// Simulation: the asynchronous clears are nets set in always_comb, which runs once at time 0
// after the flops' processes have started, so a clear low from time 0 reaches them as an edge:
// rst_n low clears every output whatever en is, at any time; en held low from power-up clears
// the mode state. The held code is known only once rst_n has been low.
//
// Outputs are flops (no decode glitches into the analog), except code, a mux between the
// trial and the held code selected by a flop, and locked, which also falls at once on a
// pending cal so that no clock edge passes the gate while locked reads 1.
`timescale 1ns / 1ps

module iselp_cal #(
    parameter int CLK_HZ      = 16_000_000,             // bench clock
    parameter int BOOST_CLKS  = 2 * CLK_HZ / 1_000_000, // 2 us: the bias chain's buffered master (DR-7)
    parameter int CM_CLKS     = 2 * CLK_HZ / 1_000_000, // 2 us bias and common-mode settling
    parameter int SETTLE_CLKS = 2 * CLK_HZ / 1_000_000, // 2 us after each code change (>= 5 tau at ss_cold)
    parameter int PRE_CLKS    = CLK_HZ / 2_000_000,     // 0.5 us precharge of C_R to +Vth
    parameter int INT_CLKS    = 16,                     // N: the lock condition is Gm/C_R = r/(N*Tclk)
    parameter int WAKE_CLKS   = 44                      // warm wake: locked 4.9 us after en, once the
                                                        // tails are within 1% at the slowest corner
                                                        // (ss, -40 C: 4.8 us; WR-5)
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cal,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       boost,
    output logic       pol,
    output logic       rep_en,
    output logic       rep_rst,
    output logic       rep_pre,
    output logic       rep_chop,
    output logic       cmp_clk,
    output logic       locked,
    output logic       range_err
);

  // counter width: enough for the longest window
  function automatic int max2(input int a, input int b);
    return (a > b) ? a : b;
  endfunction
  localparam int MAXW = max2(max2(max2(BOOST_CLKS, CM_CLKS), max2(SETTLE_CLKS, PRE_CLKS)),
                             max2(INT_CLKS, WAKE_CLKS));
  localparam int CW = $clog2(MAXW + 1);

  typedef enum logic [3:0] {
    S_IDLE   = 4'd0,   // enabled, waiting for the en synchroniser (or off)
    S_WBOOST = 4'd1,   // warm wake: boost
    S_WWAIT  = 4'd2,   // warm wake: settle, then locked
    S_LOCKED = 4'd3,   // held code applied, clock gated
    S_CBOOST = 4'd4,   // cold start: boost
    S_CM     = 4'd5,   // cold start: bias and common-mode settling
    S_SETTLE = 4'd6,   // trial: settle window after the code change
    S_PRE    = 4'd7,   // trial: precharge C_R
    S_INT    = 4'd8,   // trial: integrate -Vs for N clocks
    S_CMP    = 4'd9    // trial: cmp_clk pulse, the ota still on C_R; decide at its end
  } state_t;

  // ---- resets (always_comb: see Simulation above) and the clock gate
  logic hold_rst_n;  // held code: rst_n alone
  logic mode_rst_n;  // mode state: rst_n and en
  logic cal_rst_n;   // cal synchroniser and acknowledge: also cleared while cal = 0
  always_comb begin
    hold_rst_n = rst_n;
    mode_rst_n = rst_n & en;
    cal_rst_n  = rst_n & en & cal;
  end

  logic   gclk, cg_en;
  logic   en_s1, en_s2, cal_s1, cal_s2, cal_ack;
  state_t state, state_d;
  logic [CW-1:0] cnt, cnt_d;
  logic [5:0] trial, trial_d, mask, mask_d;
  logic srch, srch_d, ack_d;
  logic locked_q;
  logic boost_d, rep_en_d, rep_rst_d, rep_pre_d, rep_chop_d, cmp_clk_d;

  // held code: cleared by rst_n only
  logic [5:0] held_code, held_code_d;
  logic held_valid, held_valid_d, held_rerr, held_rerr_d;

  logic cal_pend;  // a cal that has risen and not been served yet
  assign cal_pend = cal & ~cal_ack;
  assign cg_en    = rst_n & en & (~locked_q | cal_pend);

  sky130_fd_sc_hd__dlclkp_1 u_cg (.GCLK(gclk), .GATE(cg_en), .CLK(clk));

  // ---- synchronisers (asynchronous assertion, release on gclk)
  always_ff @(posedge gclk or negedge mode_rst_n)
    if (!mode_rst_n) begin
      en_s1 <= 1'b0;
      en_s2 <= 1'b0;
    end else begin
      en_s1 <= 1'b1;
      en_s2 <= en_s1;
    end

  always_ff @(posedge gclk or negedge cal_rst_n)
    if (!cal_rst_n) begin
      cal_s1  <= 1'b0;
      cal_s2  <= 1'b0;
      cal_ack <= 1'b0;
    end else begin
      cal_s1  <= 1'b1;
      cal_s2  <= cal_s1;
      cal_ack <= ack_d;
    end

  // ---- next state
  function automatic logic [CW-1:0] last(input int n);  // counter load for an n-clock window
    return CW'(n - 1);
  endfunction

  always_comb begin
    state_d      = state;
    cnt_d        = (cnt == '0) ? '0 : cnt - 1'b1;
    trial_d      = trial;
    mask_d       = mask;
    srch_d       = srch;
    ack_d        = cal_ack;
    held_code_d  = held_code;
    held_valid_d = held_valid;
    held_rerr_d  = held_rerr;

    if (en_s2 && cal_s2 && !cal_ack) begin
      // cal rose while enabled (or en rose with cal high): a new search, from any mode
      state_d = S_CBOOST;
      cnt_d   = last(BOOST_CLKS);
      trial_d = 6'b100000;
      mask_d  = 6'b100000;
      srch_d  = 1'b1;
      ack_d   = 1'b1;
    end else begin
      case (state)
        S_IDLE:
          if (en_s2) begin
            if (!held_valid) begin  // no code to use: cold start
              state_d = S_CBOOST;
              cnt_d   = last(BOOST_CLKS);
              trial_d = 6'b100000;
              mask_d  = 6'b100000;
              srch_d  = 1'b1;
            end else begin          // warm wake with the held code
              state_d = S_WBOOST;
              cnt_d   = last(BOOST_CLKS);
            end
          end
        S_WBOOST:
          if (cnt == '0) begin
            state_d = S_WWAIT;
            cnt_d   = last(WAKE_CLKS);
          end
        S_WWAIT:
          if (cnt == '0) state_d = S_LOCKED;
        S_LOCKED: ;
        S_CBOOST:
          if (cnt == '0) begin
            state_d = S_CM;
            cnt_d   = last(CM_CLKS);
          end
        S_CM:
          if (cnt == '0) begin
            state_d = S_SETTLE;
            cnt_d   = last(SETTLE_CLKS);
          end
        S_SETTLE:
          if (cnt == '0) begin
            state_d = S_PRE;
            cnt_d   = last(PRE_CLKS);
          end
        S_PRE:
          if (cnt == '0) begin
            state_d = S_INT;
            cnt_d   = last(INT_CLKS);
          end
        S_INT:
          if (cnt == '0) begin
            state_d = S_CMP;
            cnt_d   = '0;           // one clock of cmp_clk
          end
        S_CMP: begin                // the edge that ends the pulse samples cmp
          trial_d = cmp ? trial : (trial & ~mask);
          if (mask == 6'b000001) begin // last bit: the search is complete
            state_d      = S_LOCKED;
            srch_d       = 1'b0;
            held_code_d  = trial_d;
            held_valid_d = 1'b1;
            held_rerr_d  = (trial_d == 6'd0) || (trial_d == 6'd63);
          end else begin            // next bit: code change and a new settle window
            mask_d  = mask >> 1;
            trial_d = trial_d | mask_d;
            state_d = S_SETTLE;
            cnt_d   = last(SETTLE_CLKS);
          end
        end
        default: state_d = S_IDLE;
      endcase
    end

    // registered outputs, decoded from the next state
    boost_d    = (state_d == S_WBOOST) || (state_d == S_CBOOST);
    rep_en_d   = srch_d;
    rep_pre_d  = (state_d == S_PRE);
    rep_rst_d  = srch_d && (state_d != S_INT) && (state_d != S_CMP);
    rep_chop_d = ((state_d == S_INT) && (cnt_d < CW'(INT_CLKS / 2))) || (state_d == S_CMP);
    cmp_clk_d  = (state_d == S_CMP);
  end

  // ---- mode state: cleared by rst_n or en = 0
  always_ff @(posedge gclk or negedge mode_rst_n)
    if (!mode_rst_n) begin
      state    <= S_IDLE;
      cnt      <= '0;
      trial    <= '0;
      mask     <= '0;
      srch     <= 1'b0;
      locked_q <= 1'b0;
      boost    <= 1'b0;
      rep_en   <= 1'b0;
      rep_rst  <= 1'b0;
      rep_pre  <= 1'b0;
      rep_chop <= 1'b0;
      cmp_clk  <= 1'b0;
    end else begin
      state    <= state_d;
      cnt      <= cnt_d;
      trial    <= trial_d;
      mask     <= mask_d;
      srch     <= srch_d;
      locked_q <= (state_d == S_LOCKED);
      boost    <= boost_d;
      rep_en   <= rep_en_d;
      rep_rst  <= rep_rst_d;
      rep_pre  <= rep_pre_d;
      rep_chop <= rep_chop_d;
      cmp_clk  <= cmp_clk_d;
    end

  // ---- held code: replaced only when a search completes; cleared by rst_n alone
  always_ff @(posedge gclk or negedge hold_rst_n)
    if (!hold_rst_n) begin
      held_code  <= '0;
      held_valid <= 1'b0;
      held_rerr  <= 1'b0;
    end else begin
      held_code  <= held_code_d;
      held_valid <= held_valid_d;
      held_rerr  <= held_rerr_d;
    end

  // ---- outputs
  assign code      = srch ? trial : held_code;
  assign range_err = held_rerr & ~srch;
  assign locked    = locked_q & ~cal_pend;
  assign pol       = 1'b0;  // one search: the comparator's offset is held below 1 mV sigma

endmodule
