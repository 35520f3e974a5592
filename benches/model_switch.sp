model_switch: route, park and reset injection and capacitor leakage
* ------------------------------------------------------------------------------
* model_switch.sp  integrator switches on CA through one phase, for the model
* ------------------------------------------------------------------------------

* Run by nakim/modelbench.py in the run folder beside header.spice and
* cells.spice.  An ideal current stands in for the copy, so that the charge
* the switches leave on CA is what remains of its fall once I T is taken
* out.

.include header.spice
.include cells.spice

* --- supplies and bias --------------------------------------------------------
VDD    VDD    0      {vdd}
XREF   VBP    VDD    0      reference
XBIAS  VBP    IAMPS  IAMPC  IFOLA  IFOLB  IOTA  VREFX  VOCM  VRST  VDD 0 bias
XREF2  VBP2   VDD    0      reference
XBIAS2 VBP2   IAMPS2 IAMPC2 IFOLA2 IFOLB2 IOTA2 VREFX2 VOCM2 VRST2 VDD 0 bias

* --- controls at VDD levels, 2 ns edges ----------------------------------------------
* Reset until 20 us; park opens at 40 us and the route closes 100 ns later;
* the route opens at 560 us and park closes 100 ns later.
.param edge = 2n
VRST_C RST    0      pwl(0 {vdd} 20u {vdd} {20u+edge} 0)
VRSTB  RSTB   0      pwl(0 0 20u 0 {20u+edge} {vdd})
VPARK  PARK   0      pwl(0 {vdd} 40u {vdd} {40u+edge} 0 560.1u 0 {560.1u+edge} {vdd})
VPARKB PARKB  0      pwl(0 0 40u 0 {40u+edge} {vdd} 560.1u {vdd} {560.1u+edge} 0)
VRTA   RTA    0      pwl(0 0 40.1u 0 {40.1u+edge} {vdd} 560u {vdd} {560u+edge} 0)
VRTAB  RTAB   0      pwl(0 {vdd} 40.1u {vdd} {40.1u+edge} 0 560u 0 {560u+edge} {vdd})
VOFF   OFF    0      0
VON    ON     0      {vdd}

* --- copy stand-ins: 150 nA and 15 nA for 500.5 us of charge ----------------------------
ICOPY1 ICPY1  0      pulse(0 150n 41u 0.5u 0.5u 500u 1)
ICOPY2 ICPY2  0      pulse(0 15n  41u 0.5u 0.5u 500u 1)

* --- CA and CB as in the top cell, B held open ---------------------------------
XINT1  ICPY1  CA1    CB1    VRST   RTA    RTAB   OFF    ON     PARK   PARKB  RST    RSTB   VDD 0 integrator
XBANK1 CA1    CB1    0      capbank
XFA1   CA1    FA1    IFOLA  VDD    0      follower
XFB1   CB1    FB1    IFOLB  VDD    0      follower
CWA1   CA1    0      100f
CWB1   CB1    0      100f
CWI1   ICPY1  0      50f

XINT2  ICPY2  CA2    CB2    VRST2  RTA    RTAB   OFF    ON     PARK   PARKB  RST    RSTB   VDD 0 integrator
XBANK2 CA2    CB2    0      capbank
XFA2   CA2    FA2    IFOLA2 VDD    0      follower
XFB2   CB2    FB2    IFOLB2 VDD    0      follower
CWA2   CA2    0      100f
CWB2   CB2    0      100f
CWI2   ICPY2  0      50f

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 0.1u 600u
wrdata switch.txt v(vrst) v(ca1) v(cb1) v(vrst2) v(ca2) v(cb2)
.endc

.end
