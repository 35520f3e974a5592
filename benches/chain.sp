chain: +1 % and -1 % four-pair records at 150 uA
* ------------------------------------------------------------------------------
* chain.sp  whole meter, two records from reset
* ------------------------------------------------------------------------------

.include $ROOT/cells/meter.sp
.include $ROOT/benches/stimulator.inc
.include $ROOT/benches/dac.inc

Xmeter vdd vddd 0 snkd snkg clk rstn cath anod outp outn valid meter
Xnext  outp outn 0 next_stage

* --- records ------------------------------------------------------------------
* +1 % then -1 % at 150 uA; the first record follows reset.
* The values step 400 us before each record's first flag.
Vamplitude  amplitude    0          150u
Vimbalance  imbalance    0          pwl(0 0.01 {tfirst+7.6m} 0.01 {tfirst+7.601m} -0.01)

.option method=gear reltol=1e-4
.save v(valid) v(outp) v(outn) i(vel) v(cath) v(anod) v(xmeter.icpy) v(xmeter.vrst) v(xmeter.ca) v(xmeter.cb) v(snkd) v(xmeter.trf)

.control
set wr_singlescale
set wr_vecnames
tran 5u 16.15m uic
wrdata chain.txt v(valid) v(outp) v(outn) i(vel) v(cath) v(anod) v(xmeter.icpy) v(xmeter.vrst) v(xmeter.ca) v(xmeter.cb) v(snkd) v(xmeter.trf)
.endc

.end
