power: supply power over one pair at 150 uA
* ------------------------------------------------------------------------------
* power.sp  mean VDD and VDDD power over a pair, stimulus excluded
* ------------------------------------------------------------------------------

.include $ROOT/cells/meter.sp
.include $ROOT/benches/stimulator.inc
.include $ROOT/benches/dac.inc

Xmeter vdd vddd 0 snkd snkg clk rstn cath anod outp outn valid meter
Xnext  outp outn 0 next_stage

Vamplitude  amplitude    0          150u
Vimbalance  imbalance    0          0
.option method=gear
.save v(vdd) v(vddd) i(vsupply) i(vlogic) v(cath)

* The stimulus flows from the bench rail through the sink to VSS, so VDD and
* VDDD carry the meter's own current alone.
.control
set wr_singlescale
set wr_vecnames
tran 5u 2.65m uic
wrdata power.txt v(vdd) v(vddd) i(vsupply) i(vlogic) v(cath)
.endc

.end
