copy_alone: copy current against the integrator node voltage
* ------------------------------------------------------------------------------
* copy_alone.sp  copy current over the capacitor range
* ------------------------------------------------------------------------------

.include $ROOT/cells/copywell.sp

* The copy without AMP_C. A unit diode sets SNKG, and a replica of MCC with
* its source on VREFX sets GCC through 1 MOhm, so VXC sits near VXS as the
* loop would hold it. ICPY is swept over the range of the capacitor node.

* --- supplies and references --------------------------------------------------
VDD    VDD    0      {vdd}
VREF   VREF   0      {0.1*vdd}
VPARK  PARK   0      0
VPARKB PARKB  0      {vdd}
RREFX  VREF   VREFX  100k
RVXS   VREF   VXS    100k

* --- copy gate and cascode gate -----------------------------------------------
IUNIT  VDD    UNIT   {icopy}
XMU    UNIT   UNIT   0      0    sg13_hv_nmos w=10u  l=4u
RSNKG  UNIT   SNKG   10k
IREP   VDD    REP    {icopy}
XMR    REP    REP    VREF   VREF sg13_hv_nmos w=4u   l=1u
RGCC   REP    GCC    1Meg

* --- copy ---------------------------------------------------------------------
VCP    CAP    ICPY   0
VCAP   CAP    0      2.0
XCPY   ICPY   SNKG   VXS    VXC    GCC    VREFX  PARK   PARKB  VDD    0      copy
XCW    VXC    VDD    0      copywell

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save i(vcp)
dc vcap 1.0 2.9 0.02
wrdata copy_alone.txt i(vcp)
.endc

.end
