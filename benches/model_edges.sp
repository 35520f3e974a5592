model_edges: phase-start settling of the sink and copy loops, for the model
* ------------------------------------------------------------------------------
* model_edges.sp  sink and copy through one balanced pair
* ------------------------------------------------------------------------------

* Run by nakim/modelbench.py in the run folder beside header.spice,
* cells.spice and meter.spice (for the sequencer's view).  The bench
* stimulator drives the sink through its bridge and electrode, and the
* sequencer parks and releases the loops as in the top cell.  An ideal
* source moves ICPY down each phase's ramp, so the copy's charge of each
* phase against the DC ratio at the phase's SNKD and the output factor over
* the ramp is what the loops lose or gain at the phase edges.  The sequencer's co-simulation runs once a deck, so the bench runs
* the deck once for each current, which edges_current.spice sets.

.include header.spice
.include cells.spice
.include meter.spice
.include stimulator.inc
.include dac.inc
.include edges_current.spice

* --- one balanced pair ---------------------------------------------------------------
Vimbalance  imbalance    0          0

* --- sink and copy as in the top cell ------------------------------------------------
Xreference  VBP VDD 0                                               reference
Xbias       VBP IAMPS IAMPC IFOLA IFOLB IOTA VREFX VOCM VRST VDD 0  bias
Xsink       snkd snkg VXS GCS VREFX PARK PARKB VDD 0                sink
Xamp_sink   GCS VREFX VXS IAMPS PARK VDD 0                          rcamp
Xcopy       ICPY snkg VXS VXC GCC VREFX PARK PARKB VDD 0            copy
Xcopywell   VXC VDD 0                                               copywell
Xamp_copy   GCC VXS VXC IAMPC PARK VDD 0                            rcamp
Xsequencer  clk rstn cath anod QRTA QRTB QPARK LRST LSMPD LSMPX LAZ LCI LTRF LARS VALID vddd 0  sequencer
Xnonoverlap QRTA QRTB QPARK LRTA LRTB LPARK vddd 0                  nonoverlap
Xshift_park LPARK PARK PARKB vddd vdd 0 POR vdd 0                   levelshift
Xpor        vddd POR vdd 0                                          por

CWVXS       VXS    0      50f
CWGCS       GCS    0      20f
CWGCC       GCC    0      20f
CWREFX      VREFX  0      100f
CWIAMPS     IAMPS  0      50f
CWIAMPC     IAMPC  0      50f
CWPARK      PARK   0      30f
CWPARKB     PARKB  0      30f

* --- copy output on the plate's ramp ----------------------------------------------------
* ICPY falls through each phase as its plate does at the design ratio and
* 50 pF, and is back at VRST 21 us after the flag falls, as park leaves it.
Vramp       ramp         0          pwl(0 0 {tfirst} 0 {tfirst+tphase} 1 {tfirst+tphase+20u} 1
+                                       {tfirst+tphase+21u} 0 {tfirst+tphase+tgap} 0 {tfirst+2*tphase+tgap} 1
+                                       {tfirst+2*tphase+tgap+20u} 1 {tfirst+2*tphase+tgap+21u} 0)
Blevel      level        0          v = v(vrst) - v(amplitude) * {tphase} * 1e-3 / 50p * v(ramp)
VCP         level        ICPY       0

.save i(vel) i(vcp) v(snkd) v(level) v(cath) v(anod)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
* The pair ends at tfirst + 2 tphase + tgap, 1.651 ms; 40 us after it the
* anodic window closes.
tran 1u 1.8m uic
wrdata edges.txt i(vel) i(vcp) v(snkd) v(level) v(cath) v(anod)
.endc

.end
