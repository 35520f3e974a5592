record_pair: two balanced records at 15 uA
* ------------------------------------------------------------------------------
* record_pair.sp  whole meter, two balanced records from reset
* ------------------------------------------------------------------------------

.include $ROOT/cells/meter.sp
.include $ROOT/benches/stimulator.inc
.include $ROOT/benches/dac.inc

Xmeter vdd vddd 0 snkd snkg clk rstn cath anod outp outn valid meter
Xnext  outp outn 0 next_stage

* --- records ------------------------------------------------------------------
* The first record follows reset and the hold, the second the hold that ends
* the first.
Vamplitude  amplitude    0          15u
Vimbalance  imbalance    0          0

.option method=gear
.save v(valid) v(outp) v(outn) i(vel) v(cath) v(anod)

.control
set wr_singlescale
set wr_vecnames
tran 5u 16.15m uic
wrdata record_pair.txt v(valid) v(outp) v(outn) i(vel) v(cath) v(anod)
.endc

.end
