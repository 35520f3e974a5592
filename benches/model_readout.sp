model_readout: accumulator residue of a balanced record, for the model
* ------------------------------------------------------------------------------
* model_readout.sp  readout on held plates, one record from reset
* ------------------------------------------------------------------------------

* Run by nakim/modelbench.py in the run folder, which holds readout.spice
* (the top cell without its sink, copy, integrator and bank, with CA and CB
* as ports) and plate.spice (the plate level of a balanced record at one
* current).  Both plates sit on one source, so every pair reads zero and
* the record's reading is what the accumulator adds: its switch charge and
* autozero residue.  The sequencer's co-simulation runs once a deck, so the
* bench runs the deck once for each current.

.include header.spice
.include cells.spice
.include readout.spice
.include plate.spice
.include stimulator.inc
.include dac.inc

* --- stimulator -----------------------------------------------------------------
* The readout has no sink, so a resistor gives SNKD and the DAC's node a load.
Vamplitude  amplitude    0          150u
Vimbalance  imbalance    0          0
RSNKD       snkd         0          10k
RSNKG       snkg         0          1meg

* --- readout on held plates ---------------------------------------------------------
* The plates follow VDD through its ramp and then hold their level.
Bplate      plate        0          v = {plate} * v(vdd) / {vdd}
Xreadout    vdd vddd 0 plate plate clk rstn cath anod outp outn valid readout
Xnext       outp outn 0 next_stage

.save v(valid) v(outp) v(outn) i(vel) v(cath) v(anod)

.control
set wr_singlescale
set wr_vecnames
tran 5u 8.15m uic
wrdata readout.txt v(valid) v(outp) v(outn) i(vel) v(cath) v(anod)
.endc

.end
