readout: integrator, capacitors, followers and accumulator over four-pair records
* ------------------------------------------------------------------------------
* readout.sp  readout path from ICPY to OUTP and OUTN
* ------------------------------------------------------------------------------

.param icpy      = 150n
.param imbalance = 0.01
.param cextra    = 0
.option method=gear reltol=1e-4

* The summing nodes, VCMC and the plates of CS have no DC path. Starting
* values for them and the outputs let the operating point converge. A failed
* one would leave gmin on every node, and the inner nodes of the capacitor
* units would then drain about 40 pA from CA and CB.
.ic v(sump)={vdd/2} v(sumn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2} v(vcmc)=0.63
.ic v(xacc.csal)={vdd/2} v(xacc.csbl)={vdd/2}

* --- supplies, bias and references ----------------------------------------------
vdd     vdd    0      {vdd}
vddf    vddf   0      {vdd}                                          $ followers, for their current
vdda    vdda   0      {vdd}                                          $ accumulator and OTA
vrsts   vrsts  0      {0.92*vdd}
rrsts   vrsts  vrst   10k                                            $ divider output
vocms   vocms  0      {vdd/2}
rocms   vocms  vocm   20k
ifa     vddf   ifa    1u
ifb     vddf   ifb    1u
iota    vdda   iota   1u

* --- readout path -----------------------------------------------------------------
Xint    icpy ca cb vrst rta rtab rtb rtbb park parkb rst rstb vdd 0  integrator
Xcap    ca cb 0  capbank
Xfa     ca fa ifa vddf 0  follower
Xfb     cb fb ifb vddf 0  follower
Xacc    fa fb sump sumn outp outn vocm smpd smpdb smpx smpxb az azb ci cib trf trfb
+       ars arsb rst rstb vdda 0 vcmc vcmr  accumulator
Xota    sump sumn outp outn vcmc iota vdda 0 vcmr  fdota
cextra  cb     0      {cextra}                                       $ capacitor mismatch case
clp     outp   0      2p                                             $ next stage
cln     outn   0      2p

* --- copy current -------------------------------------------------------------------
* Cathodic phase then anodic phase of each pair, 1 us edges. The order bits of
* the record are 0, 1, 1, 0, so the cathodic phase goes to CA, CB, CB, CA.
icopy  icpy    0  pwl(0 0 0.000202 0 0.000203 {icpy} 0.000702 {icpy} 0.000703 0 0.000752 0 0.000753 {icpy*(1-imbalance)} 0.001252 {icpy*(1-imbalance)} 0.001253 0 0.002202 0 0.002203 {icpy} 0.002702 {icpy} 0.002703 0 0.002752 0 0.002753 {icpy*(1-imbalance)} 0.003252 {icpy*(1-imbalance)} 0.003253 0 0.004202 0 0.004203 {icpy} 0.004702 {icpy} 0.004703 0 0.004752 0 0.004753 {icpy*(1-imbalance)} 0.005252 {icpy*(1-imbalance)} 0.005253 0 0.006202 0 0.006203 {icpy} 0.006702 {icpy} 0.006703 0 0.006752 0 0.006753 {icpy*(1-imbalance)} 0.007252 {icpy*(1-imbalance)} 0.007253 0)

* --- controls ---------------------------------------------------------------------
* The sequencer's schedule for one record, each line and its complement at VDD
* levels with 10 ns edges through 1 kOhm. The interphase parks ICPY on VRST, so
* the second capacitor never takes charge left on ICPY by the first.
vrta    rtas    0  pwl(0 0 0.0002005 0 0.00020051 {vdd} 0.000725 {vdd} 0.00072501 0 0.0027505 0 0.00275051 {vdd} 0.003275 {vdd} 0.00327501 0 0.0047505 0 0.00475051 {vdd} 0.005275 {vdd} 0.00527501 0 0.0062005 0 0.00620051 {vdd} 0.006725 {vdd} 0.00672501 0)
rrta    rtas    rta     1k
vrtab   rtabs   0  pwl(0 {vdd} 0.0002005 {vdd} 0.00020051 0 0.000725 0 0.00072501 {vdd} 0.0027505 {vdd} 0.00275051 0 0.003275 0 0.00327501 {vdd} 0.0047505 {vdd} 0.00475051 0 0.005275 0 0.00527501 {vdd} 0.0062005 {vdd} 0.00620051 0 0.006725 0 0.00672501 {vdd})
rrtab   rtabs   rtab    1k

vrtb    rtbs    0  pwl(0 0 0.0007505 0 0.00075051 {vdd} 0.001275 {vdd} 0.00127501 0 0.0022005 0 0.00220051 {vdd} 0.002725 {vdd} 0.00272501 0 0.0042005 0 0.00420051 {vdd} 0.004725 {vdd} 0.00472501 0 0.0067505 0 0.00675051 {vdd} 0.007275 {vdd} 0.00727501 0)
rrtb    rtbs    rtb     1k
vrtbb   rtbbs   0  pwl(0 {vdd} 0.0007505 {vdd} 0.00075051 0 0.001275 0 0.00127501 {vdd} 0.0022005 {vdd} 0.00220051 0 0.002725 0 0.00272501 {vdd} 0.0042005 {vdd} 0.00420051 0 0.004725 0 0.00472501 {vdd} 0.0067505 {vdd} 0.00675051 0 0.007275 0 0.00727501 {vdd})
rrtbb   rtbbs   rtbb    1k

vpark   parks   0  pwl(0 {vdd} 0.0002 {vdd} 0.00020001 0 0.000726 0 0.00072601 {vdd} 0.00075 {vdd} 0.00075001 0 0.0013 0 0.00130001 {vdd} 0.0022 {vdd} 0.00220001 0 0.002726 0 0.00272601 {vdd} 0.00275 {vdd} 0.00275001 0 0.0033 0 0.00330001 {vdd} 0.0042 {vdd} 0.00420001 0 0.004726 0 0.00472601 {vdd} 0.00475 {vdd} 0.00475001 0 0.0053 0 0.00530001 {vdd} 0.0062 {vdd} 0.00620001 0 0.006726 0 0.00672601 {vdd} 0.00675 {vdd} 0.00675001 0 0.0073 0 0.00730001 {vdd} 1 {vdd} 1.00000001 0)
rpark   parks   park    1k
vparkb  parkbs  0  pwl(0 0 0.0002 0 0.00020001 {vdd} 0.000726 {vdd} 0.00072601 0 0.00075 0 0.00075001 {vdd} 0.0013 {vdd} 0.00130001 0 0.0022 0 0.00220001 {vdd} 0.002726 {vdd} 0.00272601 0 0.00275 0 0.00275001 {vdd} 0.0033 {vdd} 0.00330001 0 0.0042 0 0.00420001 {vdd} 0.004726 {vdd} 0.00472601 0 0.00475 0 0.00475001 {vdd} 0.0053 {vdd} 0.00530001 0 0.0062 0 0.00620001 {vdd} 0.006726 {vdd} 0.00672601 0 0.00675 0 0.00675001 {vdd} 0.0073 {vdd} 0.00730001 0 1 0 1.00000001 {vdd})
rparkb  parkbs  parkb   1k

vrst    rsts    0  pwl(0 {vdd} 0.00018 {vdd} 0.00018001 0 0.001575 0 0.00157501 {vdd} 0.00205 {vdd} 0.00205001 0 0.003575 0 0.00357501 {vdd} 0.00405 {vdd} 0.00405001 0 0.005575 0 0.00557501 {vdd} 0.00605 {vdd} 0.00605001 0 0.007575 0 0.00757501 {vdd} 0.00805 {vdd} 0.00805001 0)
rrst    rsts    rst     1k
vrstb   rstbs   0  pwl(0 0 0.00018 0 0.00018001 {vdd} 0.001575 {vdd} 0.00157501 0 0.00205 0 0.00205001 {vdd} 0.003575 {vdd} 0.00357501 0 0.00405 0 0.00405001 {vdd} 0.005575 {vdd} 0.00557501 0 0.00605 0 0.00605001 {vdd} 0.007575 {vdd} 0.00757501 0 0.00805 0 0.00805001 {vdd})
rrstb   rstbs   rstb    1k

vsmpd   smpds   0  pwl(0 0 0.003375 0 0.00337501 {vdd} 0.00345 {vdd} 0.00345001 0 0.005375 0 0.00537501 {vdd} 0.00545 {vdd} 0.00545001 0)
rsmpd   smpds   smpd    1k
vsmpdb  smpdbs  0  pwl(0 {vdd} 0.003375 {vdd} 0.00337501 0 0.00345 0 0.00345001 {vdd} 0.005375 {vdd} 0.00537501 0 0.00545 0 0.00545001 {vdd})
rsmpdb  smpdbs  smpdb   1k

vsmpx   smpxs   0  pwl(0 0 0.001375 0 0.00137501 {vdd} 0.00145 {vdd} 0.00145001 0 0.007375 0 0.00737501 {vdd} 0.00745 {vdd} 0.00745001 0)
rsmpx   smpxs   smpx    1k
vsmpxb  smpxbs  0  pwl(0 {vdd} 0.001375 {vdd} 0.00137501 0 0.00145 0 0.00145001 {vdd} 0.007375 {vdd} 0.00737501 0 0.00745 0 0.00745001 {vdd})
rsmpxb  smpxbs  smpxb   1k

vaz     azs     0  pwl(0 0 0.00135 0 0.00135001 {vdd} 0.001425 {vdd} 0.00142501 0 0.00335 0 0.00335001 {vdd} 0.003425 {vdd} 0.00342501 0 0.00535 0 0.00535001 {vdd} 0.005425 {vdd} 0.00542501 0 0.00735 0 0.00735001 {vdd} 0.007425 {vdd} 0.00742501 0)
raz     azs     az      1k
vazb    azbs    0  pwl(0 {vdd} 0.00135 {vdd} 0.00135001 0 0.001425 0 0.00142501 {vdd} 0.00335 {vdd} 0.00335001 0 0.003425 0 0.00342501 {vdd} 0.00535 {vdd} 0.00535001 0 0.005425 0 0.00542501 {vdd} 0.00735 {vdd} 0.00735001 0 0.007425 0 0.00742501 {vdd})
razb    azbs    azb     1k

vci     cis     0  pwl(0 {vdd} 0.001325 {vdd} 0.00132501 0 0.001475 0 0.00147501 {vdd} 0.003325 {vdd} 0.00332501 0 0.003475 0 0.00347501 {vdd} 0.005325 {vdd} 0.00532501 0 0.005475 0 0.00547501 {vdd} 0.007325 {vdd} 0.00732501 0 0.007475 0 0.00747501 {vdd} 1 {vdd} 1.00000001 0)
rci     cis     ci      1k
vcib    cibs    0  pwl(0 0 0.001325 0 0.00132501 {vdd} 0.001475 {vdd} 0.00147501 0 0.003325 0 0.00332501 {vdd} 0.003475 {vdd} 0.00347501 0 0.005325 0 0.00532501 {vdd} 0.005475 {vdd} 0.00547501 0 0.007325 0 0.00732501 {vdd} 0.007475 {vdd} 0.00747501 0 1 0 1.00000001 {vdd})
rcib    cibs    cib     1k

vtrf    trfs    0  pwl(0 0 0.0015 0 0.00150001 {vdd} 0.00155 {vdd} 0.00155001 0 0.0035 0 0.00350001 {vdd} 0.00355 {vdd} 0.00355001 0 0.0055 0 0.00550001 {vdd} 0.00555 {vdd} 0.00555001 0 0.0075 0 0.00750001 {vdd} 0.00755 {vdd} 0.00755001 0)
rtrf    trfs    trf     1k
vtrfb   trfbs   0  pwl(0 {vdd} 0.0015 {vdd} 0.00150001 0 0.00155 0 0.00155001 {vdd} 0.0035 {vdd} 0.00350001 0 0.00355 0 0.00355001 {vdd} 0.0055 {vdd} 0.00550001 0 0.00555 0 0.00555001 {vdd} 0.0075 {vdd} 0.00750001 0 0.00755 0 0.00755001 {vdd})
rtrfb   trfbs   trfb    1k

vars    arss    0  pwl(0 0 0.00135 0 0.00135001 {vdd} 0.0014 {vdd} 0.00140001 0)
rars    arss    ars     1k
varsb   arsbs   0  pwl(0 {vdd} 0.00135 {vdd} 0.00135001 0 0.0014 0 0.00140001 {vdd})
rarsb   arsbs   arsb    1k

.save v(outp) v(outn) v(ca) v(cb) v(vdd) i(vddf) i(vdda)

.control
set wr_singlescale

* --- excess cathodic charge at 150 uA ----------------------------------------------
tran 0.2u 7.7m 0 2u
let vod = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2 - v(vdd)/2
meas tran pos150 find vod at=7.625m
set pos150 = "$&pos150"
meas tran cmpos150 find vcm at=7.625m
set cmpos150 = "$&cmpos150"
meas tran start150 find vod at=1.49m
set start150 = "$&start150"
meas tran ifol avg i(vddf) from=5.65m to=7.65m
set ifol = "$&ifol"
meas tran iacc avg i(vdda) from=5.65m to=7.65m
set iacc = "$&iacc"
meas tran calow min v(ca) from=0.2m to=7.7m
set calow = "$&calow"

* --- excess anodic charge at 150 uA ------------------------------------------------
alterparam imbalance = -0.01
reset
tran 0.2u 7.7m 0 2u
let vod = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2 - v(vdd)/2
meas tran neg150 find vod at=7.625m
set neg150 = "$&neg150"
meas tran cmneg150 find vcm at=7.625m
set cmneg150 = "$&cmneg150"

* --- balanced, CB 5 % above CA -----------------------------------------------------
alterparam imbalance = 0
alterparam cextra = 2.5p
reset
tran 0.2u 7.7m 0 2u
let vod = v(outp) - v(outn)
meas tran bal150 find vod at=7.625m
set bal150 = "$&bal150"

* --- 15 uA ----------------------------------------------------------------------------
alterparam icpy = 15n
alterparam imbalance = 0.01
alterparam cextra = 0
reset
tran 0.2u 7.7m 0 2u
let vod = v(outp) - v(outn)
meas tran pos15 find vod at=7.625m
set pos15 = "$&pos15"
alterparam imbalance = -0.01
reset
tran 0.2u 7.7m 0 2u
let vod = v(outp) - v(outn)
meas tran neg15 find vod at=7.625m
set neg15 = "$&neg15"
alterparam imbalance = 0
alterparam cextra = 2.5p
reset
tran 0.2u 7.7m 0 2u
let vod = v(outp) - v(outn)
meas tran bal15 find vod at=7.625m
set bal15 = "$&bal15"

* --- figures --------------------------------------------------------------------------
* A record holds four pulse charges of 500 us at 1000 times the copy current.
let q150 = 4*150e-6*500e-6
let q15  = 4*15e-6*500e-6
let gain150 = 1e3*($pos150 - $neg150)/2/(0.01*q150)/1e9
let gain15  = 1e3*($pos15 - $neg15)/2/(0.01*q15)/1e9
let flat = 100*(gain15 - gain150)/gain150
let res150 = 100*$bal150/(gain150*1e6)/q150
let res15  = 100*$bal15/(gain15*1e6)/q15
let cmerr = 1e3*max(abs($cmpos150), abs($cmneg150))
let posmv = 1e3*$pos150
let negmv = 1e3*$neg150
let startmv = 1e3*$start150
let ifolua = -1e6*$ifol
let iaccua = -1e6*$iacc
echo "gain_mv_per_nc = $&gain150"
echo "gain_15u_mv_per_nc = $&gain15"
echo "gain_change_pct = $&flat"
echo "reading_pos_mv = $&posmv"
echo "reading_neg_mv = $&negmv"
echo "record_start_mv = $&startmv"
echo "residual_150u_pct = $&res150"
echo "residual_15u_pct = $&res15"
echo "cm_error_mv = $&cmerr"
echo "ca_lowest_v = $calow"
echo "follower_supply_ua = $&ifolua"
echo "accumulator_supply_ua = $&iaccua"
.endc

.end
