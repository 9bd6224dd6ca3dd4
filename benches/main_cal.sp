* main, run 1: the whole circuit from reset, calibrated by its logic in d_cosim
*
* Run by meas/main_bench.py after spice/iselp.spice, the core, the replica, the logic's d_cosim
* model and benches/fixture.spice (the top level x1 with its pins). rst_n rises at 0.5 us, en at
* 1 us (cal = 0, no valid code: a cold start); the logic searches the DAC code against the
* replica and raises locked at about 25 us at every corner (the search counts clocks; the run
* ends at 28 us). Prints t_lock_us (en to locked) and, at the end of the run, the
* code and range_err that the logic holds, and the bias node and output offset that run 2 must
* reproduce at the same code (the same mismatch draw). trace.dat holds the replica's plates, the
* comparator's clock and the decision the logic reads, for the traced search (meas.trace, WR-1).

* input: steady at the common mode, through the fixture's 1 kohm per side
vsrcn srcn 0 dc {vcm}
vsrcd srcp srcn dc 0

.meas tran tlock when v(locked)='vccd/2' rise=1
.meas tran t_lock_us param='(tlock - t_en) * 1e6'
.meas tran held_bias_v find v(x1.bias) at=27.9u
.meas tran held_offset_mv find par('(v(voutp) - v(voutn)) * 1e3') at=27.9u
* the bias reference's core and the DAC's gates: run 2 starts its operating point from them (the
* reference has a second, zero-current operating point, which a plain .op can find)
.meas tran held_ng_v find v(x1.xbch.xbias.ng) at=27.9u
.meas tran held_pg_v find v(x1.xbch.xbias.pg) at=27.9u
.meas tran held_iref_v find v(x1.xbch.iref) at=27.9u
.tran 2n 28u 0 5n

.control
set num_threads=1
run
let n = length(time) - 1
let vh = v(vccd)[n]
let code = 0
foreach b 5 4 3 2 1 0
  let code = code * 2 + (v(code$b)[n] gt vh / 2)
end
let range_err = v(range_err)[n] gt vh / 2
print code range_err
wrdata trace.dat v(x1.rep_p, x1.rep_n) v(x1.cmp_clk) v(x1.cmp_l)
* batch mode would run the .tran card again after this block
quit
.endc
