stability: loop gains of the cascode loops and of the accumulator
* ------------------------------------------------------------------------------
* stability.sp  loop gain of every feedback loop, broken at its amplifier
* ------------------------------------------------------------------------------

.param swing = 0
.option method=gear reltol=1e-4

* ==============================================================================
* Sink and copy cascode loops
* ==============================================================================
.include $ROOT/benches/dac.inc

* Four independent stages: the sink loop and the copy loop, each broken at
* its amplifier's inverting input, at 15 uA and at 150 uA. The electrode is
* RS from a rail set for the drain level, and ICPY sits on a capacitor level.

* --- supplies and references --------------------------------------------------
VDD    VDD    0      {vdd}
VRS    VRSRC  0      {0.1*vdd}
VPARK  PARK   0      0
VPARKB PARKB  0      {vdd}
VRL1   RAIL1  0      3.55
VRL2   RAIL2  0      3.2
VCP1   CAP1   0      2.9
VCP2   CAP2   0      2.4

* --- sink loop at 15 uA -------------------------------------------------------
IDAC1  VDD    IDAC1  1.5u
XDAC1  SNKG1  IDAC1  0      0      dac
RREF1  VRSRC  VREFX1 100k
IBS1   VDD    IBS1   1u
IBC1   VDD    IBC1   1u
RS1    RAIL1  SNKD1  10k
XSNK1  SNKD1  SNKG1  VXS1   GCS1   VREFX1 PARK PARKB VDD 0 sink
XCPY1  CAP1   SNKG1  VXS1   VXC1   GCC1   VREFX1 PARK PARKB VDD 0 copy
XCW1   VXC1   VDD    0      copywell
VBRK1  INN1   VXS1   dc 0 ac 1
VAMP1  VDD    VDDA1  0
XAMS1  GCS1   VREFX1 INN1   IBS1   VDDA1  0      rcamp
XAMC1  GCC1   VXS1   VXC1   IBC1   VDD    0      rcamp

* --- copy loop at 15 uA -------------------------------------------------------
IDAC2  VDD    IDAC2  1.5u
XDAC2  SNKG2  IDAC2  0      0      dac
RREF2  VRSRC  VREFX2 100k
IBS2   VDD    IBS2   1u
IBC2   VDD    IBC2   1u
RS2    RAIL1  SNKD2  10k
XSNK2  SNKD2  SNKG2  VXS2   GCS2   VREFX2 PARK PARKB VDD 0 sink
XCPY2  CAP1   SNKG2  VXS2   VXC2   GCC2   VREFX2 PARK PARKB VDD 0 copy
XCW2   VXC2   VDD    0      copywell
VBRK2  INN2   VXC2   dc 0 ac 1
XAMS2  GCS2   VREFX2 VXS2   IBS2   VDD    0      rcamp
XAMC2  GCC2   VXS2   INN2   IBC2   VDD    0      rcamp

* --- sink loop at 150 uA ------------------------------------------------------
IDAC3  VDD    IDAC3  15u
XDAC3  SNKG3  IDAC3  0      0      dac
RREF3  VRSRC  VREFX3 100k
IBS3   VDD    IBS3   1u
IBC3   VDD    IBC3   1u
RS3    RAIL2  SNKD3  10k
XSNK3  SNKD3  SNKG3  VXS3   GCS3   VREFX3 PARK PARKB VDD 0 sink
XCPY3  CAP2   SNKG3  VXS3   VXC3   GCC3   VREFX3 PARK PARKB VDD 0 copy
XCW3   VXC3   VDD    0      copywell
VBRK3  INN3   VXS3   dc 0 ac 1
XAMS3  GCS3   VREFX3 INN3   IBS3   VDD    0      rcamp
XAMC3  GCC3   VXS3   VXC3   IBC3   VDD    0      rcamp

* --- copy loop at 150 uA ------------------------------------------------------
IDAC4  VDD    IDAC4  15u
XDAC4  SNKG4  IDAC4  0      0      dac
RREF4  VRSRC  VREFX4 100k
IBS4   VDD    IBS4   1u
IBC4   VDD    IBC4   1u
RS4    RAIL2  SNKD4  10k
XSNK4  SNKD4  SNKG4  VXS4   GCS4   VREFX4 PARK PARKB VDD 0 sink
XCPY4  CAP2   SNKG4  VXS4   VXC4   GCC4   VREFX4 PARK PARKB VDD 0 copy
XCW4   VXC4   VDD    0      copywell
VBRK4  INN4   VXC4   dc 0 ac 1
XAMS4  GCS4   VREFX4 VXS4   IBS4   VDD    0      rcamp
XAMC4  GCC4   VXS4   INN4   IBC4   VDD    0      rcamp


* ==============================================================================
* Accumulator differential and common-mode loops in the transfer phase
* ==============================================================================

* --- supply, bias and references ---------------------------------------------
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
Xota1   dm_inp dm_inn outp1 outn1 vcmc1 ib1 vdd 0 vcmr1  fdota
ib1     vdd    ib1    1u
vinjp   dm_inp   sump1  dc {-swing/2} ac -0.5
vinjn   dm_inn   sumn1  dc {swing/2}  ac 0.5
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
* --- gain across the output swing --------------------------------------------
alterparam swing = -0.25
reset
ac lin 1 1 1
let gain = db((v(outp1) - v(outn1)) / (v(dm_inp) - v(dm_inn)))
set gain_low = "$&gain"
alterparam swing = 0
reset
ac lin 1 1 1
let gain = db((v(outp1) - v(outn1)) / (v(dm_inp) - v(dm_inn)))
set gain_mid = "$&gain"
alterparam swing = 0.25
reset
ac lin 1 1 1
let gain = db((v(outp1) - v(outn1)) / (v(dm_inp) - v(dm_inn)))
set gain_high = "$&gain"
let gain_min = min($gain_low, min($gain_mid, $gain_high))
echo "gain at -0.25, 0 and +0.25 V of swing: $gain_low $gain_mid $gain_high dB"
echo "ota_gain_db = $&gain_min"

* --- loop gains ---------------------------------------------------------------
alterparam swing = 0
reset
op

* --- operating point ----------------------------------------------------------
* The amplifier current adds its IBIAS source to its own supply pin.
let iamp = (i(vamp1) + 1u)*1e6
echo "iamp_ua = $&iamp"
echo "snkd_15u_v = $&v(snkd1)"
echo "snkd_150u_v = $&v(snkd3)"
echo "gcs_15u_v = $&v(gcs1)"
echo "gcs_150u_v = $&v(gcs3)"
echo "gcc_15u_v = $&v(gcc2)"
echo "gcc_150u_v = $&v(gcc4)"

ac dec 40 1 1g

* --- cascode loops ------------------------------------------------------------
let lg_sink_15u  = -v(vxs1)/v(inn1)
let lg_copy_15u  = -v(vxc2)/v(inn2)
let lg_sink_150u = -v(vxs3)/v(inn3)
let lg_copy_150u = -v(vxc4)/v(inn4)

* --- phase margin at the first unity crossing ---------------------------------
* A loop that never falls through unity leaves its margin unprinted, so the
* row fails instead of reading 180 degrees.

let gain_db = db(lg_sink_15u)
let phase_deg = 180/pi*cph(lg_sink_15u)
let dc_db = gain_db[0]
echo "dcgain_sink_15u_db = $&dc_db"
let ugf_sink_15u_hz = -1
meas ac ugf_sink_15u_hz when gain_db=0 fall=1
if ugf_sink_15u_hz > 0
  meas ac phase_sink_15u_deg find phase_deg at=ugf_sink_15u_hz
  let pm = 180 + phase_sink_15u_deg
  echo "pm_sink_15u_deg = $&pm"
else
  echo "error: sink_15u loop gain never crosses unity"
end

let gain_db = db(lg_copy_15u)
let phase_deg = 180/pi*cph(lg_copy_15u)
let dc_db = gain_db[0]
echo "dcgain_copy_15u_db = $&dc_db"
let ugf_copy_15u_hz = -1
meas ac ugf_copy_15u_hz when gain_db=0 fall=1
if ugf_copy_15u_hz > 0
  meas ac phase_copy_15u_deg find phase_deg at=ugf_copy_15u_hz
  let pm = 180 + phase_copy_15u_deg
  echo "pm_copy_15u_deg = $&pm"
else
  echo "error: copy_15u loop gain never crosses unity"
end

let gain_db = db(lg_sink_150u)
let phase_deg = 180/pi*cph(lg_sink_150u)
let dc_db = gain_db[0]
echo "dcgain_sink_150u_db = $&dc_db"
let ugf_sink_150u_hz = -1
meas ac ugf_sink_150u_hz when gain_db=0 fall=1
if ugf_sink_150u_hz > 0
  meas ac phase_sink_150u_deg find phase_deg at=ugf_sink_150u_hz
  let pm = 180 + phase_sink_150u_deg
  echo "pm_sink_150u_deg = $&pm"
else
  echo "error: sink_150u loop gain never crosses unity"
end

let gain_db = db(lg_copy_150u)
let phase_deg = 180/pi*cph(lg_copy_150u)
let dc_db = gain_db[0]
echo "dcgain_copy_150u_db = $&dc_db"
let ugf_copy_150u_hz = -1
meas ac ugf_copy_150u_hz when gain_db=0 fall=1
if ugf_copy_150u_hz > 0
  meas ac phase_copy_150u_deg find phase_deg at=ugf_copy_150u_hz
  let pm = 180 + phase_copy_150u_deg
  echo "pm_copy_150u_deg = $&pm"
else
  echo "error: copy_150u loop gain never crosses unity"
end

* --- accumulator loops --------------------------------------------------------
let tdm = -(v(sump1) - v(sumn1)) / (v(dm_inp) - v(dm_inn))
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
