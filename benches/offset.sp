offset: +1 % record at 150 uA with 10 mV at the accumulator OTA input
* ------------------------------------------------------------------------------
* offset.sp  whole meter with a deliberate accumulator OTA offset
* ------------------------------------------------------------------------------

* build/offset/meter.sp is cells/meter.sp with 10 mV in series with the OTA's
* INP; make mismatch writes it.
.include $ROOT/build/offset/meter.sp
.include $ROOT/benches/stimulator.inc
.include $ROOT/benches/dac.inc

Xmeter vdd vddd 0 snkd snkg clk rstn cath anod outp outn valid meter
Xnext  outp outn 0 next_stage

* --- record -------------------------------------------------------------------
* The first record of the chain bench, so the two can be compared.
Vamplitude  amplitude    0          150u
Vimbalance  imbalance    0          0.01

.option method=gear
.save v(valid) v(outp) v(outn) i(vel) v(cath) v(anod) v(xmeter.sump) v(xmeter.sump_offset)

.control
set wr_singlescale
set wr_vecnames
tran 5u 8.15m uic
wrdata offset.txt v(valid) v(outp) v(outn) i(vel) v(cath) v(anod) v(xmeter.sump) v(xmeter.sump_offset)
.endc

.end
