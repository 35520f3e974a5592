scale: +1 % and -1 % records at 15 and 150 uA
* ------------------------------------------------------------------------------
* scale.sp  whole meter, gain at both ends of the range
* ------------------------------------------------------------------------------

.include $ROOT/cells/meter.sp
.include $ROOT/benches/stimulator.inc
.include $ROOT/benches/dac.inc

Xmeter vdd vddd 0 snkd snkg clk rstn cath anod outp outn valid meter
Xnext  outp outn 0 next_stage

* --- records ------------------------------------------------------------------
* +1 % and -1 % at 15 uA, then at 150 uA.
* The values step 400 us before each record's first flag.
Vamplitude  amplitude    0          pwl(0 15u {tfirst+15.6m} 15u {tfirst+15.601m} 150u)
Vimbalance  imbalance    0          pwl(0 0.01 {tfirst+7.6m} 0.01 {tfirst+7.601m} -0.01
+                                   {tfirst+15.6m} -0.01 {tfirst+15.601m} 0.01
+                                   {tfirst+23.6m} 0.01 {tfirst+23.601m} -0.01)

.option method=gear reltol=1e-4
.save v(valid) v(outp) v(outn) i(vel) v(cath) v(anod)

.control
set wr_singlescale
set wr_vecnames
tran 5u 32.15m uic
wrdata scale.txt v(valid) v(outp) v(outn) i(vel) v(cath) v(anod)
.endc

.end
