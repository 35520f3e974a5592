late_gate: +1 % record at 150 uA with SNKG released 5 us late
* ------------------------------------------------------------------------------
* late_gate.sp  whole meter against a DAC that breaks the release rule
* ------------------------------------------------------------------------------

.include $ROOT/cells/meter.sp
.include $ROOT/benches/stimulator.inc
.include $ROOT/benches/dac.inc

* The DAC current and its gate release follow each flag's fall 5 us late.
* This later value overrides the stimulator's own.
.param tlate = 5u

Xmeter vdd vddd 0 snkd snkg clk rstn cath anod outp outn valid meter
Xnext  outp outn 0 next_stage

* --- record -------------------------------------------------------------------
* The first record of the chain bench, so the two can be compared.
Vamplitude  amplitude    0          150u
Vimbalance  imbalance    0          0.01

.option method=gear
.save v(valid) v(outp) v(outn) i(vel) v(cath) v(anod)

.control
set wr_singlescale
set wr_vecnames
tran 5u 8.15m uic
wrdata late_gate.txt v(valid) v(outp) v(outn) i(vel) v(cath) v(anod)
.endc

.end
