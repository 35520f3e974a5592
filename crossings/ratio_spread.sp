ratio_spread: copy-to-sink ratio of one stage at 15 and 150 uA
* ------------------------------------------------------------------------------
* ratio_spread.sp  one sink and copy swept at both currents
* ------------------------------------------------------------------------------

.include $ROOT/benches/dac.inc

* The stage of the ratio bench, kept alone so that both currents see the same
* mismatch draw.  The ratio bench runs each current in a stage of its own,
* whose draws differ, so its two ratios cannot be set against each other
* under mismatch.  ICPY sits on a mid capacitor level for each current.

* --- supplies and references --------------------------------------------------
VDD    VDD    0      {vdd}
VRS    VRSRC  0      {0.1*vdd}
VPARK  PARK   0      0
VPARKB PARKB  0      {vdd}
VDRAIN DRAIN  0      2.25

* --- stage ----------------------------------------------------------------------
IDAC   VDD    IDAC   1.5u
XDAC   SNKG   IDAC   0      0      dac
RREF   VRSRC  VREFX  100k
IBS    VDD    IBS    1u
IBC    VDD    IBC    1u
VSD    DRAIN  SNKD   0
VCP    CAP    ICPY   0
VCAP   CAP    0      2.9
XSNK   SNKD   SNKG   VXS    GCS    VREFX  PARK PARKB VDD 0 sink
XCPY   ICPY   SNKG   VXS    VXC    GCC    VREFX PARK PARKB VDD 0 copy
XCW    VXC    VDD    0      copywell
XAMS   GCS    VREFX  VXS    IBS    PARK VDD    0      rcamp
XAMC   GCC    VXS    VXC    IBC    PARK VDD    0      rcamp

.control
save i(vsd) i(vcp)
set wr_singlescale
set wr_vecnames
set numdgt=15

* --- 15 uA, then 150 uA on the same devices --------------------------------------
dc vdrain 1.0 3.5 0.05
wrdata ratio_15u.txt i(vsd) i(vcp)
alter idac dc = 15u
alter vcap dc = 2.4
dc vdrain 1.0 3.5 0.05
wrdata ratio_150u.txt i(vsd) i(vcp)
.endc

.end
