power: supply power over one pair at 150 uA
* ------------------------------------------------------------------------------
* power.sp  mean VDD and VDDD power over a pair, stimulus excluded
* ------------------------------------------------------------------------------

.include $ROOT/cells/meter.sp
.include $ROOT/benches/stimulator.inc
.include $ROOT/benches/dac.inc

Xmeter vdd vddd 0 snkd snkg clk rstn cath anod outp outn valid meter

Vamplitude  amplitude    0          150u
Vimbalance  imbalance    0          0
.option method=gear reltol=1e-4
.save v(vdd) v(vddd) i(vsupply) i(vlogic)

* The stimulus flows from the bench rail through the sink to VSS, so VDD and
* VDDD carry the meter's own current alone.
.control
tran 5u 2.15m uic
let supply = -v(vdd)*i(vsupply) - v(vddd)*i(vlogic)
meas tran mean_power avg supply from=101u to=2.101m
let supply_uw = mean_power*1e6
echo "supply_uw = $&supply_uw"
.endc

.end
