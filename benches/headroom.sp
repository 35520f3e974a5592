headroom: +5 % record at 150 uA, capacitor and follower levels
* ------------------------------------------------------------------------------
* headroom.sp  whole meter, lowest node levels at 5 % imbalance
* ------------------------------------------------------------------------------

.include $ROOT/cells/meter.sp
.include $ROOT/benches/stimulator.inc
.include $ROOT/benches/dac.inc

Xmeter vdd vddd 0 snkd snkg clk rstn cath anod outp outn valid meter
Xnext  outp outn 0 next_stage

* --- record -------------------------------------------------------------------
Vamplitude  amplitude    0          150u
Vimbalance  imbalance    0          0.05

* --- capacitance of a second bank ---------------------------------------------
* A spare bank, apart from the meter, is ramped over the CA range during the
* reset so that the charge into CA and CB can be taken from their steps.  Its
* own mismatch draw differs from the meter's bank by far less than the copy's.
Vprobe      probe_source 0          pwl(0 2.8 150u 2.8 450u 1.0)
Vprobe_sense probe_source probe_drive 0
Rprobe      probe_drive  probe_ca   1k
Xprobe      probe_ca     0          0            capbank

.option method=gear
.save v(valid) v(outp) v(outn) i(vel) v(cath) v(anod) v(xmeter.ca) v(xmeter.cb) v(xmeter.fa) v(xmeter.fb) v(probe_ca) i(vprobe_sense)

.control
set wr_singlescale
set wr_vecnames
tran 5u 8.15m uic
wrdata headroom.txt v(valid) v(outp) v(outn) i(vel) v(cath) v(anod) v(xmeter.ca) v(xmeter.cb) v(xmeter.fa) v(xmeter.fb) v(probe_ca) i(vprobe_sense)
.endc

.end
