linearity: records from -1 % to +1 % at 150 uA
* ------------------------------------------------------------------------------
* linearity.sp  whole meter, five imbalances at 150 uA
* ------------------------------------------------------------------------------

.include $ROOT/cells/meter.sp
.include $ROOT/benches/stimulator.inc
.include $ROOT/benches/dac.inc

Xmeter vdd vddd 0 snkd snkg clk rstn cath anod outp outn valid meter
Xnext  outp outn 0 next_stage

* --- records ------------------------------------------------------------------
* -1, -0.5, 0, +0.5 and +1 % at 150 uA.
* The values step 400 us before each record's first flag.
Vamplitude  amplitude    0          150u
Vimbalance  imbalance    0          pwl(0 -0.01 {tfirst+7.6m} -0.01 {tfirst+7.601m} -0.005
+                                   {tfirst+15.6m} -0.005 {tfirst+15.601m} 0
+                                   {tfirst+23.6m} 0 {tfirst+23.601m} 0.005
+                                   {tfirst+31.6m} 0.005 {tfirst+31.601m} 0.01)

.option method=gear reltol=1e-4
.save v(valid) v(outp) v(outn) i(vel) v(cath) v(anod)

.control
set wr_singlescale
set wr_vecnames
tran 5u 40.15m uic
wrdata linearity.txt v(valid) v(outp) v(outn) i(vel) v(cath) v(anod)
.endc

.end
