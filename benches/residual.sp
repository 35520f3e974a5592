residual: balanced record at 15 uA
* ------------------------------------------------------------------------------
* residual.sp  whole meter, balanced record at 15 uA
* ------------------------------------------------------------------------------

.include $ROOT/cells/meter.sp
.include $ROOT/benches/stimulator.inc
.include $ROOT/benches/dac.inc

Xmeter vdd vddd 0 snkd snkg clk rstn cath anod outp outn valid meter
Xnext  outp outn 0 next_stage

* --- record -------------------------------------------------------------------
Vamplitude  amplitude    0          15u
Vimbalance  imbalance    0          0

.option method=gear
.save v(valid) v(outp) v(outn) i(vel) v(cath) v(anod)

.control
set wr_singlescale
set wr_vecnames
tran 5u 8.15m uic
wrdata residual.txt v(valid) v(outp) v(outn) i(vel) v(cath) v(anod)
.endc

.end
