model_balanced: balanced records at 150 and 15 uA for make budget-check
* ------------------------------------------------------------------------------
* model_balanced.sp  whole meter, two balanced records from reset
* ------------------------------------------------------------------------------

* Run by nakim/modelbench.py --budget in the run folder beside the files of
* model_record.sp.  The first record is at 150 uA, the second at 15 uA
* after the hold that ends the first.

.include header.spice
.include cells.spice
.include meter.spice
.include stimulator.inc
.include dac.inc

Xmeter vdd vddd 0 snkd snkg clk rstn cath anod outp outn valid meter
Xnext  outp outn 0 next_stage

* --- records ------------------------------------------------------------------
* The amplitude steps in the hold after the first record's fourth pair.
Vamplitude  amplitude    0          pwl(0 150u {tfirst+7.6m} 150u {tfirst+7.601m} 15u)
Vimbalance  imbalance    0          0

.save v(valid) v(outp) v(outn) i(vel) v(cath) v(anod)

.control
set wr_singlescale
set wr_vecnames
tran 5u 16.15m uic
wrdata balanced.txt v(valid) v(outp) v(outn) i(vel) v(cath) v(anod)
.endc

.end
