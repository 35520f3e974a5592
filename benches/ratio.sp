ratio: copy-to-sink current ratio against the sink drain
* ------------------------------------------------------------------------------
* ratio.sp  copy-to-sink ratio over the sink drain range
* ------------------------------------------------------------------------------

.include $ROOT/benches/dac.inc

* Two independent stages share the swept drain through their own 0 V sources.
* ICPY sits on a mid capacitor level for each current.

* --- supplies and references --------------------------------------------------
VDD    VDD    0      {vdd}
VRS    VRSRC  0      {0.1*vdd}
VPARK  PARK   0      0
VPARKB PARKB  0      {vdd}
VDRAIN DRAIN  0      2.25

* --- 15 uA --------------------------------------------------------------------
IDAC1  VDD    IDAC1  1.5u
XDAC1  SNKG1  IDAC1  0      0      dac
RREF1  VRSRC  VREFX1 100k
IBS1   VDD    IBS1   1u
IBC1   VDD    IBC1   1u
VSD1   DRAIN  SNKD1  0
VCP1   CAP1   ICPY1  0
VCAP1  CAP1   0      2.9
XSNK1  SNKD1  SNKG1  VXS1   GCS1   VREFX1 PARK PARKB VDD 0 sink
XCPY1  ICPY1  SNKG1  VXS1   VXC1   GCC1   VREFX1 PARK PARKB VDD 0 copy
XCW1   VXC1   VDD    0      copywell
XAMS1  GCS1   VREFX1 VXS1   IBS1   PARK VDD    0      rcamp
XAMC1  GCC1   VXS1   VXC1   IBC1   PARK VDD    0      rcamp

* --- 150 uA -------------------------------------------------------------------
IDAC2  VDD    IDAC2  15u
XDAC2  SNKG2  IDAC2  0      0      dac
RREF2  VRSRC  VREFX2 100k
IBS2   VDD    IBS2   1u
IBC2   VDD    IBC2   1u
VSD2   DRAIN  SNKD2  0
VCP2   CAP2   ICPY2  0
VCAP2  CAP2   0      2.4
XSNK2  SNKD2  SNKG2  VXS2   GCS2   VREFX2 PARK PARKB VDD 0 sink
XCPY2  ICPY2  SNKG2  VXS2   VXC2   GCC2   VREFX2 PARK PARKB VDD 0 copy
XCW2   VXC2   VDD    0      copywell
XAMS2  GCS2   VREFX2 VXS2   IBS2   PARK VDD    0      rcamp
XAMC2  GCC2   VXS2   VXC2   IBC2   PARK VDD    0      rcamp

.control
save i(vsd1) i(vcp1) i(vsd2) i(vcp2)
set wr_singlescale
set wr_vecnames
set numdgt=15
dc vdrain 1.0 3.5 0.05
wrdata ratio.txt i(vsd1) i(vcp1) i(vsd2) i(vcp2)
.endc

.end
