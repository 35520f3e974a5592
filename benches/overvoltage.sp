overvoltage: SNKD device stress at the bridge reversals, electrode at steady state
* ------------------------------------------------------------------------------
* overvoltage.sp  drain stress of the sink stack with a standing imbalance
* ------------------------------------------------------------------------------

.include $ROOT/benches/stimulator.inc
.include $ROOT/benches/dac.inc

* --- sink, copy and their amplifiers -------------------------------------------
* The block alone, with bias currents and VREFX from the bench and PARK driven
* as the sequencer drives it. They rise with VDD, after VDDD (benches/stimulator.inc).
Xsink       snkd snkg vxs gcs vrefx park parkb vdd 0                sink
Xamp_sink   gcs vrefx vxs ibs park vdd 0                           rcamp
Xcopy       icpy snkg vxs vxc gcc vrefx park parkb vdd 0            copy
Xcopywell   vxc vdd 0                                               copywell
Xamp_copy   gcc vxs vxc ibc park vdd 0                             rcamp
Ibs         vdd          ibs        1u
Ibc         vdd          ibc        1u
Vrefx_src   vrefx_src    0          pwl(0 0 {tramp} 0 {tvdd} {0.1*vdd})
Rrefx       vrefx_src    vrefx      100k
Vcap        icpy_src     0          pwl(0 0 {tramp} 0 {tvdd} {0.8*vdd})
Rcap        icpy_src     icpy       10k

* --- park -----------------------------------------------------------------------
* PARK falls with each flag and rises at the first falling clock edge after the
* flag falls, 24 us later.
.param tlag = 24u
Vpark_src   park_src     0          pwl(0 0 {tramp} 0 {tvdd} {vdd}
+                                   {tfirst} {vdd} {tfirst+10n} 0
+                                   {tfirst+tphase+tlag} 0 {tfirst+tphase+tlag+10n} {vdd}
+                                   {tfirst+tphase+tgap} {vdd} {tfirst+tphase+tgap+10n} 0
+                                   {tfirst+2*tphase+tgap+tlag} 0 {tfirst+2*tphase+tgap+tlag+10n} {vdd}
+                                   {tfirst+tpair} {vdd} {tfirst+tpair+10n} 0)
Rpark       park_src     park       1k
Bparkb      parkb_src    0          v = v(vdd) - v(park_src)
Rparkb      parkb_src    parkb      1k

* --- one pair at 150 uA with a standing imbalance -----------------------------
Vamplitude  amplitude    0          150u
Vimbalance  imbalance    0          {standing}

* --- electrode at its periodic steady state ------------------------------------
* With RW CW = 100 ms against the 2 ms pair, the electrode voltage before a pair
* is V0 = (dVc exp(-(T - tc)/tau) - dVa exp(-(T - ta)/tau)) / (1 - exp(-T/tau)),
* each phase taken as a step at its centre (tc, ta after the pair start).
.param tau_el = 0.1
.param dv_cath = {150u*tphase/100n}
.param v_start = {dv_cath*(exp(-(tpair - tphase/2)/tau_el)
+ - (1 - standing)*exp(-(tpair - tphase - tgap - tphase/2)/tau_el))/(1 - exp(-tpair/tau_el))}
.ic v(el2)=3.6 v(electrode)={3.6 - v_start}

* --- compliance -----------------------------------------------------------------
* The sink is in regulation while its loop holds VXS on VREFX. Each phase
* starts with the cascode gate parked on VSS, and the loop takes about 10 us
* to pick up the current, so a phase is judged from one clock after its flag.
.param tsettle = 50u
.csparam cathodic_from = {tfirst + tsettle}
.csparam cathodic_to   = {tfirst + tphase}
.csparam anodic_from   = {tfirst + tphase + tgap + tsettle}
.csparam anodic_to     = {tfirst + 2*tphase + tgap}

.option method=gear
.save v(snkd) v(cath) v(vdd) v(xsink.nq) v(xsink.np) v(xsink.vg2) v(xsink.vpl) v(xsink.gs) v(vxs) v(vrefx)

* The run covers the anodic reversal of the pair and the cathodic reversal of
* the next, 2 ms after the first flag.
.control
set wr_singlescale
set wr_vecnames
tran 1u 2.65m uic
wrdata overvoltage.txt v(snkd) v(cath) v(xsink.nq) v(xsink.np) v(xsink.vg2) v(xsink.vpl) v(xsink.gs) v(vxs)

* lowest VXS - VREFX in each phase
let regulation = v(vxs) - v(vrefx)
meas tran low_cathodic min regulation from=$&cathodic_from to=$&cathodic_to
meas tran low_anodic   min regulation from=$&anodic_from to=$&anodic_to
let cathodic_mv = low_cathodic*1e3
let anodic_mv = low_anodic*1e3
echo "compliance_cathodic_mv = $&cathodic_mv"
echo "compliance_anodic_mv = $&anodic_mv"
if low_cathodic < low_anodic
  echo "compliance_mv = $&cathodic_mv"
else
  echo "compliance_mv = $&anodic_mv"
end
.endc

.end
