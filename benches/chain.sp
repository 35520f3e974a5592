chain: seven four-pair records at 150 and 15 uA
* ------------------------------------------------------------------------------
* chain.sp  whole meter, every transfer record from reset
* ------------------------------------------------------------------------------

.include $ROOT/cells/meter.sp
.include $ROOT/benches/stimulator.inc
.include $ROOT/benches/dac.inc

Xmeter vdd vddd 0 snkd snkg clk rstn cath anod outp outn valid meter
Xnext  outp outn 0 next_stage

* --- records ------------------------------------------------------------------
* One transient holds each distinct record of the transfer rows once:
*   1  +1 %    150 uA   first after reset
*   2  -1 %    150 uA
*   3  -0.5 %  150 uA
*   4   0      150 uA
*   5  +0.5 %  150 uA
*   6  +1 %    15 uA
*   7  -1 %    15 uA
* The values step 400 us before each record's first flag.
Vamplitude  amplitude    0          pwl(0 150u {tfirst+39.6m} 150u {tfirst+39.601m} 15u)
Vimbalance  imbalance    0          pwl(0 0.01 {tfirst+7.6m} 0.01 {tfirst+7.601m} -0.01
+                                   {tfirst+15.6m} -0.01 {tfirst+15.601m} -0.005
+                                   {tfirst+23.6m} -0.005 {tfirst+23.601m} 0
+                                   {tfirst+31.6m} 0 {tfirst+31.601m} 0.005
+                                   {tfirst+39.6m} 0.005 {tfirst+39.601m} 0.01
+                                   {tfirst+47.6m} 0.01 {tfirst+47.601m} -0.01)

.option method=gear
.save v(valid) v(outp) v(outn) i(vel) v(cath) v(anod) v(xmeter.icpy) v(xmeter.vrst) v(xmeter.ca) v(xmeter.cb) v(snkd) v(xmeter.trf)

.control
set wr_singlescale
set wr_vecnames
tran 5u 56.15m uic
wrdata chain.txt v(valid) v(outp) v(outn) i(vel) v(cath) v(anod) v(xmeter.icpy) v(xmeter.vrst) v(xmeter.ca) v(xmeter.cb) v(snkd) v(xmeter.trf)
.endc

.end
