residual: balanced and 1 % records at 15 uA
* ------------------------------------------------------------------------------
* residual.sp  whole meter, balanced record and its calibration
* ------------------------------------------------------------------------------

.include $ROOT/cells/meter.sp
.include $ROOT/benches/stimulator.inc
.include $ROOT/benches/dac.inc

Xmeter vdd vddd 0 snkd snkg clk rstn cath anod outp outn valid meter

* --- records ------------------------------------------------------------------
* balanced, then +1 % as the calibration, at 15 uA.
* The values step 400 us before each record's first flag.
Vamplitude  amplitude    0          pwl(0 15u 7.701m 15u 7.702m 15u)
Vimbalance  imbalance    0          pwl(0 0 7.701m 0 7.702m 0.01)

.option method=gear reltol=1e-4
.save v(valid) v(outp) v(outn) i(vel) v(cath) v(anod)

.control
set wr_singlescale
set wr_vecnames
tran 5u 15.65m uic
wrdata residual.txt v(valid) v(outp) v(outn) i(vel) v(cath) v(anod)
.endc

.end
