model_record: +1 % record at 150 uA for the model's agreement
* ------------------------------------------------------------------------------
* model_record.sp  whole meter, one record from reset
* ------------------------------------------------------------------------------

* Run by nakim/modelbench.py in the run folder, which holds header.spice,
* cells.spice, the top cell and the sequencer's ngspice view with their paths
* made absolute (meter.spice), and copies of the bench stimulator.

.include header.spice
.include cells.spice
.include meter.spice
.include stimulator.inc
.include dac.inc

Xmeter vdd vddd 0 snkd snkg clk rstn cath anod outp outn valid meter
Xnext  outp outn 0 next_stage

* --- record -------------------------------------------------------------------
Vamplitude  amplitude    0          150u
Vimbalance  imbalance    0          0.01

.save v(valid) v(outp) v(outn) i(vel) v(cath) v(anod)

.control
set wr_singlescale
set wr_vecnames
tran 5u 8.15m uic
wrdata record.txt v(valid) v(outp) v(outn) i(vel) v(cath) v(anod)
.endc

.end
