integrator_alone: charge that routes A and B put on their capacitors as they open
* ------------------------------------------------------------------------------
* integrator_alone.sp  route injection onto CA and CB at two capacitor levels
* ------------------------------------------------------------------------------

* Each route opens in its own copy of the cell, at the same instant.  CA and CB
* are held at the level by sources, which stand in for the 50 pF capacitors, so
* the injected charge is the charge that the source takes.  ICPY sits on the
* level through 1 MOhm, a high-impedance node like the copy's drain.

.param tedge = 5n
.param topen = 2u

* --- supplies and static controls ------------------------------------------------
VDD    VDD    0      {vdd}
VRST   VRST   0      {0.92*vdd}
VHIGH  HIGH   0      {vdd}
VLOW   LOW    0      0
VLEVA  LEVA   0      1.0
VLEVB  LEVB   0      2.5

* --- route gates: close from the start, open at topen, 1 kOhm drive -------------
VON    ONSRC  0      pwl(0 {vdd} {topen} {vdd} {topen+tedge} 0)
VOFF   OFFSRC 0      pwl(0 0 {topen} 0 {topen+tedge} {vdd})
RON    ONSRC  ON     1k
ROFF   OFFSRC OFF    1k

* --- route A at 1.0 V --------------------------------------------------------------
VCA1   CA1    LEVA   0
VCB1   CB1    LEVA   0
RCP1   LEVA   ICPY1  1meg
XA1    ICPY1 CA1 CB1 VRST ON OFF LOW HIGH LOW HIGH LOW HIGH VDD 0  integrator

* --- route B at 1.0 V --------------------------------------------------------------
VCA2   CA2    LEVA   0
VCB2   CB2    LEVA   0
RCP2   LEVA   ICPY2  1meg
XB1    ICPY2 CA2 CB2 VRST LOW HIGH ON OFF LOW HIGH LOW HIGH VDD 0  integrator

* --- route A at 2.5 V --------------------------------------------------------------
VCA3   CA3    LEVB   0
VCB3   CB3    LEVB   0
RCP3   LEVB   ICPY3  1meg
XA2    ICPY3 CA3 CB3 VRST ON OFF LOW HIGH LOW HIGH LOW HIGH VDD 0  integrator

* --- route B at 2.5 V --------------------------------------------------------------
VCA4   CA4    LEVB   0
VCB4   CB4    LEVB   0
RCP4   LEVB   ICPY4  1meg
XB2    ICPY4 CA4 CB4 VRST LOW HIGH ON OFF LOW HIGH LOW HIGH VDD 0  integrator

.control
save i(vca1) i(vcb2) i(vca3) i(vcb4)
tran 0.5n 2.5u 0 1n

* --- charge taken by each capacitor source --------------------------------------
* The window opens once the routes have settled, and the current found there
* (leakage) is taken out over the window.
meas tran ia1 find i(vca1) at=1.9u
meas tran ib1 find i(vcb2) at=1.9u
meas tran ia2 find i(vca3) at=1.9u
meas tran ib2 find i(vcb4) at=1.9u
meas tran qa1 integ i(vca1) from=1.9u to=2.4u
meas tran qb1 integ i(vcb2) from=1.9u to=2.4u
meas tran qa2 integ i(vca3) from=1.9u to=2.4u
meas tran qb2 integ i(vcb4) from=1.9u to=2.4u

let qa_1v0 = (qa1 - ia1*0.5u)*1e15
let qb_1v0 = (qb1 - ib1*0.5u)*1e15
let qa_2v5 = (qa2 - ia2*0.5u)*1e15
let qb_2v5 = (qb2 - ib2*0.5u)*1e15
let diff_1v0 = abs(qa_1v0 - qb_1v0)
let diff_2v5 = abs(qa_2v5 - qb_2v5)
let worst = diff_1v0
if diff_2v5 > diff_1v0
  let worst = diff_2v5
end
echo "qa_1v0_fc = $&qa_1v0"
echo "qb_1v0_fc = $&qb_1v0"
echo "qa_2v5_fc = $&qa_2v5"
echo "qb_2v5_fc = $&qb_2v5"
echo "injection_diff_fc = $&worst"
.endc

.end
