model_hold: leakage of the held capacitor plates
* ------------------------------------------------------------------------------
* model_hold.sp  CA and CB held by 0 V sources with every switch open
* ------------------------------------------------------------------------------

* Run by nakim/modelbench.py in the run folder beside header.spice and
* cells.spice.  The current that holds each plate is what it leaks at the
* corner's temperature.  The default abstol of 1 pA would bury it, so the
* deck tightens abstol and feeds VRST and the switch lines from sources.
* The capacitor bank is left out: with it, the held current reads about
* 0.4 pA of rounding in steps of 14 fA, against a few fA from the switches
* at 27 C.

.include header.spice
.include cells.spice
.option abstol=1e-17

VDD    VDD    0      {vdd}
VRST   VRST   0      {0.92*vdd}
VOFF   OFF    0      0
VON    ON     0      {vdd}
VHOLD  HOLD   0      {0.6*vdd}
VHA    HOLD   CA     0
VHB    HOLD   CB     0

XINT   ICPY   CA     CB     VRST   OFF    ON     OFF    ON     ON     OFF    OFF    ON     VDD 0 integrator

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
dc vhold 0.8 3.6 0.05
wrdata hold.txt i(vha) i(vhb)
.endc

.end
