stability: accumulator differential and common-mode loops in the transfer phase
* ------------------------------------------------------------------------------
* stability_accumulator.sp  accumulator loop gains, broken at the OTA
* ------------------------------------------------------------------------------

.param swing = 0
.option method=gear reltol=1e-4

* --- supply, bias and references ---------------------------------------------
vdd     vdd    0      {vdd}
vocmsrc vocms  0      {vdd/2}
rocm    vocms  vocm   20k                                            $ divider output
vfol    fol    0      {vdd/2}                                        $ follower outputs, unused while CS floats

* --- controls in the transfer phase ------------------------------------------
von     on     0      {vdd}
voff    off    0      0

* --- differential loop, broken at the OTA inputs -----------------------------
* The series sources put the AC test signal between each summing node and its
* OTA input. A DC offset of swing between them moves the differential output
* by -swing, to read the gain across the output range.
Xacc1   fol fol sump1 sumn1 outp1 outn1 vocm off on off on off on on off on off off on
+       vdd 0 vcmc1 vcmr1  accumulator
Xota1   inp1 inn1 outp1 outn1 vcmc1 ib1 vdd 0 vcmr1  fdota
ib1     vdd    ib1    1u
vinjp   inp1   sump1  dc {-swing/2} ac -0.5
vinjn   inn1   sumn1  dc {swing/2}  ac 0.5
cl1p    outp1  0      1p                                             $ next stage
cl1n    outn1  0      1p

* --- common-mode loop, broken at the CMFB input ------------------------------
Xacc2   fol fol sump2 sumn2 outp2 outn2 vocm off on off on off on on off on off off on
+       vdd 0 vcmca2 vcmr2  accumulator
Xota2   sump2 sumn2 outp2 outn2 vcmco2 ib2 vdd 0 vcmr2  fdota
ib2     vdd    ib2    1u
vinjc   vcmco2 vcmca2 dc 0 ac 1
cl2p    outp2  0      1p
cl2n    outn2  0      1p

* --- DC paths -----------------------------------------------------------------
* Autozero sets the summing nodes in operation. Here 10 GOhm across each CI
* does it, with its pole near 16 Hz, far below the crossover.
rdc1p   outp1  sumn1  1e10
rdc1n   outn1  sump1  1e10
rdc2p   outp2  sumn2  1e10
rdc2n   outn2  sump2  1e10

* The switched-capacitor CMFB acts through CC at all times. Its refresh, CR
* moved once a pair between VOCM - VCMR and the outputs, is taken as its
* continuous equivalent: 2 ms / 1 pF = 2 GOhm from each output to VCMC in
* series with VOCM - VCMR.
e1p     r1p    vcmc1  vocm   vcmr1  1
e1n     r1n    vcmc1  vocm   vcmr1  1
rq1p    outp1  r1p    2e9
rq1n    outn1  r1n    2e9
e2p     r2p    vcmca2 vocm   vcmr2  1
e2n     r2n    vcmca2 vocm   vcmr2  1
rq2p    outp2  r2p    2e9
rq2n    outn2  r2n    2e9

* The plates of CS float in the transfer phase. Starting guesses for them and
* the outputs help the operating point at the fast corner.
.nodeset v(xacc1.csal)={vdd/2} v(xacc1.csbl)={vdd/2} v(xacc2.csal)={vdd/2} v(xacc2.csbl)={vdd/2}
.nodeset v(outp1)={vdd/2} v(outn1)={vdd/2} v(outp2)={vdd/2} v(outn2)={vdd/2}

.control
set wr_singlescale
* --- gain across the output swing --------------------------------------------
alterparam swing = -0.25
reset
ac lin 1 1 1
let gain = db((v(outp1) - v(outn1)) / (v(inp1) - v(inn1)))
set gain_low = "$&gain"
alterparam swing = 0
reset
ac lin 1 1 1
let gain = db((v(outp1) - v(outn1)) / (v(inp1) - v(inn1)))
set gain_mid = "$&gain"
alterparam swing = 0.25
reset
ac lin 1 1 1
let gain = db((v(outp1) - v(outn1)) / (v(inp1) - v(inn1)))
set gain_high = "$&gain"
let gain_min = min($gain_low, min($gain_mid, $gain_high))
echo "gain at -0.25, 0 and +0.25 V of swing: $gain_low $gain_mid $gain_high dB"
echo "ota_gain_db = $&gain_min"

* --- loop gains ---------------------------------------------------------------
alterparam swing = 0
reset
op
print v(outp1) v(outn1) v(vcmc1) v(vcmr1) v(outp2) v(outn2) v(vcmca2)
ac dec 40 1 1g
let tdm = -(v(sump1) - v(sumn1)) / (v(inp1) - v(inn1))
let tcm = -v(vcmca2) / v(vcmco2)
let dbdm = db(tdm)
let dbcm = db(tcm)
let phdm = 180/pi*cph(tdm)
let phcm = 180/pi*cph(tcm)
meas ac fu_dm when dbdm=0 fall=1
meas ac fu_cm when dbcm=0 fall=1
meas ac ph_dm find phdm at=fu_dm
meas ac ph_cm find phcm at=fu_cm
let pmdm = 180 + ph_dm
let pmcm = 180 + ph_cm
let fudm = fu_dm/1e3
let fucm = fu_cm/1e3
echo "pm_acc_dm_deg = $&pmdm"
echo "pm_acc_cm_deg = $&pmcm"
echo "ugf_acc_dm_khz = $&fudm"
echo "ugf_acc_cm_khz = $&fucm"
.endc

.end
