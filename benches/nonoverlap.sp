nonoverlap: break-before-make gaps of the routes and the park
* ------------------------------------------------------------------------------
* nonoverlap.sp  whole meter, route and park hand-overs of the first pair
* ------------------------------------------------------------------------------

.include $ROOT/cells/meter.sp
.include $ROOT/benches/stimulator.inc
.include $ROOT/benches/dac.inc

Xmeter vdd vddd 0 snkd snkg clk rstn cath anod outp outn valid meter

Vamplitude  amplitude    0          150u
Vimbalance  imbalance    0          0

.option method=gear
.save v(xmeter.rta) v(xmeter.rtab) v(xmeter.rtb) v(xmeter.rtbb)
+ v(xmeter.park) v(xmeter.parkb) v(vdd)

* --- gate waveforms -----------------------------------------------------------
* A line closes once its NMOS gate rises past 10 % of VDD or its PMOS gate
* falls past 90 %. The run ends 50 us after the first pair's last hand-over.
* The gaps are a few ns at over 1 ms, so the table keeps 15 digits rather
* than the run's default. ngspice's own default of 9 rounds time to 10 ps there.
.tran 5u {tfirst+tphase+tgap+tphase+75u} uic

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
run
wrdata nonoverlap.txt v(xmeter.rta) v(xmeter.rtab) v(xmeter.rtb) v(xmeter.rtbb)
+ v(xmeter.park) v(xmeter.parkb) v(vdd)
.endc

.end
