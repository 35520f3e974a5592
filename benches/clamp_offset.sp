clamp_offset: electrode charge through the parked sink with an AMP_S offset
* ------------------------------------------------------------------------------
* clamp_offset.sp  parked sink charge against AMP_S offset
* ------------------------------------------------------------------------------

.include $ROOT/benches/dac.inc

* Two parked stages, one with 3 mV in series with AMP_S's INP, in the sign
* that raises GCS. The charge each draws from its rail over a 950 us gap is
* compared with a 15 uA, 500 us pulse (7.5 nC) by nakim.post.

* --- supplies and references --------------------------------------------------
VDD    VDD    0      {vdd}
VRS    VRSRC  0      {0.1*vdd}
VRST   VRST   0      {0.92*vdd}
VPARK  PARK   0      {vdd}
VPARKB PARKB  0      0
VOFF   OFF    0      {vdd}

* --- without offset -----------------------------------------------------------
VRL1   RAIL1  0      3.6
RS1    RAIL1  SNKD1  10k
IDAC1  VDD    IDAC1  0
XDAC1  SNKG1  IDAC1  OFF    0      dac
RREF1  VRSRC  VREFX1 100k
IBS1   VDD    IBS1   1u
IBC1   VDD    IBC1   1u
XSNK1  SNKD1  SNKG1  VXS1   GCS1   VREFX1 PARK PARKB VDD 0 sink
XCPY1  VRST   SNKG1  VXS1   VXC1   GCC1   VREFX1 PARK PARKB VDD 0 copy
XCW1   VXC1   VDD    0      copywell
XAMS1  GCS1   VREFX1 VXS1   IBS1   PARK VDD    0      rcamp
XAMC1  GCC1   VXS1   VXC1   IBC1   PARK VDD    0      rcamp

* --- with 3 mV offset ---------------------------------------------------------
VRL2   RAIL2  0      3.6
RS2    RAIL2  SNKD2  10k
IDAC2  VDD    IDAC2  0
XDAC2  SNKG2  IDAC2  OFF    0      dac
RREF2  VRSRC  VREFX2 100k
IBS2   VDD    IBS2   1u
IBC2   VDD    IBC2   1u
VOS2   INP2   VREFX2 3m
XSNK2  SNKD2  SNKG2  VXS2   GCS2   VREFX2 PARK PARKB VDD 0 sink
XCPY2  VRST   SNKG2  VXS2   VXC2   GCC2   VREFX2 PARK PARKB VDD 0 copy
XCW2   VXC2   VDD    0      copywell
XAMS2  GCS2   INP2   VXS2   IBS2   PARK VDD    0      rcamp
XAMC2  GCC2   VXS2   VXC2   IBC2   PARK VDD    0      rcamp

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save i(vrl1) i(vrl2)
tran 1u 950u
wrdata clamp_offset.txt i(vrl1) i(vrl2)
.endc

.end
