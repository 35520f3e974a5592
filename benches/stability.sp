stability: loop gains of the cascode loops and of the accumulator
* ------------------------------------------------------------------------------
* stability.sp  loop gain of every feedback loop, broken at its amplifier
* ------------------------------------------------------------------------------

.param swing = 0
.param drain = 1.0
.option method=gear

* ==============================================================================
* Bias
* ==============================================================================
* Every stage below has its own reference and bias cells, connected as in the
* meter, so the amplifiers run on the currents and levels of the corner. A
* bias output that the stage does not use feeds an NMOS diode like the one of
* its consumer.

.subckt biaschain IAMPS IAMPC IFOLA IFOLB IOTA VREFX VOCM VRST VDD VSS
Xreference VBP    VDD    VSS    reference
Xbias      VBP    IAMPS  IAMPC  IFOLA  IFOLB  IOTA   VREFX  VOCM   VRST   VDD    VSS  bias
.ends biaschain

.subckt biasload IN VSS
XMD    IN     IN     VSS    VSS  sg13_hv_nmos w=2u l=2u
.ends biasload

VDD    VDD    0      {vdd}

* ==============================================================================
* Sink and copy cascode loops
* ==============================================================================
.include $ROOT/benches/dac.inc

* Four independent stages: the sink loop and the copy loop, each broken at
* its amplifier's inverting input, at 15 uA and at 150 uA. The electrode is
* RS from a rail that puts SNKD at the drain level for the nominal current,
* and ICPY sits on a capacitor level. The run takes every loop at SNKD 1.0 V
* and 3.5 V, the ends of the ratio rows' range.

* --- levels -------------------------------------------------------------------
VPARK  PARK   0      0
VPARKB PARKB  0      {vdd}
VRL1   RAIL1  0      {drain + 15u*10k}
VRL2   RAIL2  0      {drain + 150u*10k}
VCP1   CAP1   0      2.9
VCP2   CAP2   0      2.4

* --- sink loop at 15 uA -------------------------------------------------------
XBC1   IAS1   IAC1   IFA1   IFB1   IOT1   VREFX1 VOCM1  VRST1  VDD 0 biaschain
XLF1   IFA1   0      biasload
XLG1   IFB1   0      biasload
XLO1   IOT1   0      biasload
IDAC1  VDD    IDAC1  1.5u
XDAC1  SNKG1  IDAC1  0      0      dac
RS1    RAIL1  SNKD1  10k
XSNK1  SNKD1  SNKG1  VXS1   GCS1   VREFX1 PARK PARKB VDD 0 sink
XCPY1  CAP1   SNKG1  VXS1   VXC1   GCC1   VREFX1 PARK PARKB VDD 0 copy
XCW1   VXC1   VDD    0      copywell
VBRK1  INN1   VXS1   dc 0 ac 1
VMB1   IAS1   IASM1  0                                               $ bias current meter
XAMS1  GCS1   VREFX1 INN1   IASM1  PARK VDD    0      rcamp
XAMC1  GCC1   VXS1   VXC1   IAC1   PARK VDD    0      rcamp

* --- copy loop at 15 uA -------------------------------------------------------
XBC2   IAS2   IAC2   IFA2   IFB2   IOT2   VREFX2 VOCM2  VRST2  VDD 0 biaschain
XLF2   IFA2   0      biasload
XLG2   IFB2   0      biasload
XLO2   IOT2   0      biasload
IDAC2  VDD    IDAC2  1.5u
XDAC2  SNKG2  IDAC2  0      0      dac
RS2    RAIL1  SNKD2  10k
XSNK2  SNKD2  SNKG2  VXS2   GCS2   VREFX2 PARK PARKB VDD 0 sink
XCPY2  CAP1   SNKG2  VXS2   VXC2   GCC2   VREFX2 PARK PARKB VDD 0 copy
XCW2   VXC2   VDD    0      copywell
VBRK2  INN2   VXC2   dc 0 ac 1
XAMS2  GCS2   VREFX2 VXS2   IAS2   PARK VDD    0      rcamp
XAMC2  GCC2   VXS2   INN2   IAC2   PARK VDD    0      rcamp

* --- sink loop at 150 uA ------------------------------------------------------
XBC3   IAS3   IAC3   IFA3   IFB3   IOT3   VREFX3 VOCM3  VRST3  VDD 0 biaschain
XLF3   IFA3   0      biasload
XLG3   IFB3   0      biasload
XLO3   IOT3   0      biasload
IDAC3  VDD    IDAC3  15u
XDAC3  SNKG3  IDAC3  0      0      dac
RS3    RAIL2  SNKD3  10k
XSNK3  SNKD3  SNKG3  VXS3   GCS3   VREFX3 PARK PARKB VDD 0 sink
XCPY3  CAP2   SNKG3  VXS3   VXC3   GCC3   VREFX3 PARK PARKB VDD 0 copy
XCW3   VXC3   VDD    0      copywell
VBRK3  INN3   VXS3   dc 0 ac 1
XAMS3  GCS3   VREFX3 INN3   IAS3   PARK VDD    0      rcamp
XAMC3  GCC3   VXS3   VXC3   IAC3   PARK VDD    0      rcamp

* --- copy loop at 150 uA ------------------------------------------------------
XBC4   IAS4   IAC4   IFA4   IFB4   IOT4   VREFX4 VOCM4  VRST4  VDD 0 biaschain
XLF4   IFA4   0      biasload
XLG4   IFB4   0      biasload
XLO4   IOT4   0      biasload
IDAC4  VDD    IDAC4  15u
XDAC4  SNKG4  IDAC4  0      0      dac
RS4    RAIL2  SNKD4  10k
XSNK4  SNKD4  SNKG4  VXS4   GCS4   VREFX4 PARK PARKB VDD 0 sink
XCPY4  CAP2   SNKG4  VXS4   VXC4   GCC4   VREFX4 PARK PARKB VDD 0 copy
XCW4   VXC4   VDD    0      copywell
VBRK4  INN4   VXC4   dc 0 ac 1
XAMS4  GCS4   VREFX4 VXS4   IAS4   PARK VDD    0      rcamp
XAMC4  GCC4   VXS4   INN4   IAC4   PARK VDD    0      rcamp


* ==============================================================================
* Accumulator loops
* ==============================================================================
* The differential and common-mode loops in the transfer phase, and the
* differential loop in the autozero phase. The followers hold FA and FB from
* VRST, the level of CA and CB at the start of a record, and OUTP and OUTN
* carry the sampling input of the next stage.

* --- controls -----------------------------------------------------------------
von     on     0      {vdd}
voff    off    0      0

* --- differential loop, transfer phase, broken at the OTA inputs --------------
* The series sources put the AC test signal between each summing node and its
* OTA input. A DC offset of swing between them moves the differential output
* by -swing, to read the gain across the output range.
XBC5    ias5   iac5   ifa5   ifb5   iota5  vrefx5 vocm5  vrst5  vdd 0 biaschain
XLS5    ias5   0      biasload
XLC5    iac5   0      biasload
Xfa5    vrst5  fa5    ifa5   vdd    0      follower
Xfb5    vrst5  fb5    ifb5   vdd    0      follower
Xacc5   fa5 fb5 sump5 sumn5 outp5 outn5 vocm5 off on off on off on on off on off off on off on
+       vdd 0 vcmc5 vcmr5  accumulator
Xota5   dm_inp dm_inn outp5 outn5 vcmc5 iota5 vdd 0 vcmr5  fdota
vinjp   dm_inp sump5  dc {-swing/2} ac -0.5
vinjn   dm_inn sumn5  dc {swing/2}  ac 0.5
cl5p    outp5  0      2p                                             $ next stage
cl5n    outn5  0      2p

* --- common-mode loop, transfer phase, broken at the CMFB input ---------------
XBC6    ias6   iac6   ifa6   ifb6   iota6  vrefx6 vocm6  vrst6  vdd 0 biaschain
XLS6    ias6   0      biasload
XLC6    iac6   0      biasload
Xfa6    vrst6  fa6    ifa6   vdd    0      follower
Xfb6    vrst6  fb6    ifb6   vdd    0      follower
Xacc6   fa6 fb6 sump6 sumn6 outp6 outn6 vocm6 off on off on off on on off on off off on off on
+       vdd 0 vcmca6 vcmr6  accumulator
Xota6   sump6 sumn6 outp6 outn6 vcmco6 iota6 vdd 0 vcmr6  fdota
vinjc   vcmco6 vcmca6 dc 0 ac 1
cl6p    outp6  0      2p
cl6n    outn6  0      2p

* --- differential loop, autozero phase, broken at the OTA inputs --------------
* AZ closes the OTA on itself, and SMPX samples FB and FA onto CS at the same
* time. ARS is on as in the first pair of a record, which adds CI to the load
* of the summing nodes. RST is off, so the common-mode preset is open.
XBC7    ias7   iac7   ifa7   ifb7   iota7  vrefx7 vocm7  vrst7  vdd 0 biaschain
XLS7    ias7   0      biasload
XLC7    iac7   0      biasload
Xfa7    vrst7  fa7    ifa7   vdd    0      follower
Xfb7    vrst7  fb7    ifb7   vdd    0      follower
Xacc7   fa7 fb7 sump7 sumn7 outp7 outn7 vocm7 off on on off on off off on off on on off off on
+       vdd 0 vcmc7 vcmr7  accumulator
Xota7   az_inp az_inn outp7 outn7 vcmc7 iota7 vdd 0 vcmr7  fdota
vinzp   az_inp sump7  dc 0 ac -0.5
vinzn   az_inn sumn7  dc 0 ac 0.5
cl7p    outp7  0      2p
cl7n    outn7  0      2p

* --- DC paths -----------------------------------------------------------------
* Autozero sets the summing nodes in operation. In the transfer phase 10 GOhm
* across each CI does it here, with its pole near 16 Hz, far below the
* crossover.
rdc5p   outp5  sumn5  1e10
rdc5n   outn5  sump5  1e10
rdc6p   outp6  sumn6  1e10
rdc6n   outn6  sump6  1e10

* --- common-mode feedback -----------------------------------------------------
* The switched-capacitor CMFB cannot switch in an AC analysis. CC, the sense
* capacitors, are in the cell and carry the loop at crossover. The refresh,
* CR moved once a pair between VOCM - VCMR and the outputs, stands here as its
* continuous equivalent: 2 ms / 1 pF = 2 GOhm from each output to VCMC, in
* series with a controlled source of VOCM - VCMR, the voltage that CR brings.
* Its only effect is the operating point of VCMC, which would float without
* it. Its pole lies near 0.1 Hz, so it leaves the loop gain at crossover as
* the cell alone gives it.
e5p     r5p    vcmc5  vocm5  vcmr5  1
e5n     r5n    vcmc5  vocm5  vcmr5  1
rq5p    outp5  r5p    2e9
rq5n    outn5  r5n    2e9
e6p     r6p    vcmca6 vocm6  vcmr6  1
e6n     r6n    vcmca6 vocm6  vcmr6  1
rq6p    outp6  r6p    2e9
rq6n    outn6  r6n    2e9
e7p     r7p    vcmc7  vocm7  vcmr7  1
e7n     r7n    vcmc7  vocm7  vcmr7  1
rq7p    outp7  r7p    2e9
rq7n    outn7  r7n    2e9

* The plates of CS float in the transfer phase. Starting guesses for them, the
* outputs and the summing nodes help the operating point at the fast corner
* and at ss, 0 C, 3.6 V.
.nodeset v(xacc5.csal)={vdd/2} v(xacc5.csbl)={vdd/2} v(xacc6.csal)={vdd/2} v(xacc6.csbl)={vdd/2}
.nodeset v(outp5)={vdd/2} v(outn5)={vdd/2} v(outp6)={vdd/2} v(outn6)={vdd/2} v(outp7)={vdd/2} v(outn7)={vdd/2}
.nodeset v(sump5)={vdd/2} v(sumn5)={vdd/2} v(sump6)={vdd/2} v(sumn6)={vdd/2} v(sump7)={vdd/2} v(sumn7)={vdd/2}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* --- gain across the output swing --------------------------------------------
alterparam swing = -0.25
reset
ac lin 1 1 1
let gain = (v(outp5) - v(outn5)) / (v(dm_inp) - v(dm_inn))
wrdata ota_low.txt gain
alterparam swing = 0
reset
ac lin 1 1 1
let gain = (v(outp5) - v(outn5)) / (v(dm_inp) - v(dm_inn))
wrdata ota_mid.txt gain
alterparam swing = 0.25
reset
ac lin 1 1 1
let gain = (v(outp5) - v(outn5)) / (v(dm_inp) - v(dm_inn))
wrdata ota_high.txt gain

* --- operating point and cascode loops, SNKD at 1.0 V ----------------------------
alterparam swing = 0
alterparam drain = 1.0
reset
op
echo "ibias_amp_a = $&i(vmb1)"
echo "snkd_15u_1v0_v = $&v(snkd1)"
echo "snkd_150u_1v0_v = $&v(snkd3)"
echo "gcs_15u_1v0_v = $&v(gcs1)"
echo "gcs_150u_1v0_v = $&v(gcs3)"
echo "gcc_15u_1v0_v = $&v(gcc2)"
echo "gcc_150u_1v0_v = $&v(gcc4)"
ac dec 40 1 1g
let lg_sink_15u  = -v(vxs1)/v(inn1)
let lg_copy_15u  = -v(vxc2)/v(inn2)
let lg_sink_150u = -v(vxs3)/v(inn3)
let lg_copy_150u = -v(vxc4)/v(inn4)
set lowplot = $curplot

* --- operating point and every loop, SNKD at 3.5 V -------------------------------
alterparam drain = 3.5
reset
op
echo "snkd_15u_3v5_v = $&v(snkd1)"
echo "snkd_150u_3v5_v = $&v(snkd3)"
echo "gcs_15u_3v5_v = $&v(gcs1)"
echo "gcs_150u_3v5_v = $&v(gcs3)"
echo "gcc_15u_3v5_v = $&v(gcc2)"
echo "gcc_150u_3v5_v = $&v(gcc4)"
echo "vcmc_v = $&v(vcmc5)"
ac dec 40 1 1g
let lg_sink_15u_3v5  = -v(vxs1)/v(inn1)
let lg_copy_15u_3v5  = -v(vxc2)/v(inn2)
let lg_sink_150u_3v5 = -v(vxs3)/v(inn3)
let lg_copy_150u_3v5 = -v(vxc4)/v(inn4)
let lg_acc_dm        = -(v(sump5) - v(sumn5))/(v(dm_inp) - v(dm_inn))
let lg_acc_cm        = -v(vcmca6)/v(vcmco6)
let lg_acc_az        = -(v(sump7) - v(sumn7))/(v(az_inp) - v(az_inn))

* The table keeps the bare loop names for SNKD at 1.0 V.
let lg_sink_15u  = {$lowplot}.lg_sink_15u
let lg_copy_15u  = {$lowplot}.lg_copy_15u
let lg_sink_150u = {$lowplot}.lg_sink_150u
let lg_copy_150u = {$lowplot}.lg_copy_150u
wrdata stability.txt lg_sink_15u lg_copy_15u lg_sink_150u lg_copy_150u
+ lg_sink_15u_3v5 lg_copy_15u_3v5 lg_sink_150u_3v5 lg_copy_150u_3v5 lg_acc_dm lg_acc_cm lg_acc_az
.endc

.end
