supply_order: control lines with VDD up before VDDD, then the first phase
* ------------------------------------------------------------------------------
* supply_order.sp  whole meter, VDD before VDDD, out of reset
* ------------------------------------------------------------------------------

.include $ROOT/cells/meter.sp
.include $ROOT/benches/dac.inc

Xmeter vdd vddd 0 snkd snkg clk rstn cath anod outp outn valid meter

* --- timing -------------------------------------------------------------------
* VDD rises from 5 us to 10 us and VDDD from 50 us to 55 us. The clock starts
* once VDDD is up, and RSTN and the first flag follow with the spacing of the
* bench stimulator: ten clocks of reset before the first flag.
.param tperiod   = 50u
.param tlogic    = 50u
.param tclock    = 100u
.param treset    = 110u
.param tfirst    = 651u
.param tphase    = 500u
.param tstop     = {tfirst + 150u}

.option method=gear

* --- supplies -----------------------------------------------------------------
Vsupply     vdd_source   0          pwl(0 0 5u 0 10u {vdd})
Rsupply     vdd_source   vdd        1
Vlogic      vddd_source  0          pwl(0 0 {tlogic} 0 {tlogic+5u} {vddd})
Rlogic      vddd_source  vddd       1

* --- logic inputs at VDDD, 10 ns edges, 1 kOhm source --------------------------
Vclock      clk_source   0          pulse(0 {vddd} {tclock} 10n 10n {tperiod/2-10n} {tperiod})
Rclock      clk_source   clk        1k
Vreset      rstn_source  0          pwl(0 0 {treset} 0 {treset+10n} {vddd})
Rreset      rstn_source  rstn       1k
Vcathodic   cath_source  0          pwl(0 0 {tfirst} 0 {tfirst+10n} {vddd})
Rcathodic   cath_source  cath       1k
Vanodic     anod         0          0

* --- DAC and electrode for the first cathodic phase at 150 uA -----------------
Vcath_shape cath_shape   0          pwl(0 0 {tfirst+200n} 0 {tfirst+700n} 1)
Bdac        0            idac       i = 150u/10*v(cath_shape)
Bdacoff     dac_off      0          v = v(cath) < {vddd/2} ? 1 : 0
Xdac        snkg         idac       dac_off      0            dac
Vrail       rail         0          3.6
Rs          rail         electrode  10k
Cw          electrode    snkd       100n
Rw          electrode    snkd       1meg

.save v(vdd) v(vddd) v(rstn) v(cath)
+ v(xmeter.rta) v(xmeter.rtab) v(xmeter.rtb) v(xmeter.rtbb) v(xmeter.park) v(xmeter.parkb)
+ v(xmeter.rst) v(xmeter.rstb) v(xmeter.smpd) v(xmeter.smpdb) v(xmeter.smpx) v(xmeter.smpxb)
+ v(xmeter.az) v(xmeter.azb) v(xmeter.ci) v(xmeter.cib) v(xmeter.trf) v(xmeter.trfb)
+ v(xmeter.ars) v(xmeter.arsb)

* Steps of at most 0.1 us: with ngspice's own step control the slow corner
* stopped in the VDD ramp with a timestep too small in the sink well's diode.
.tran 1u {tstop} 0 0.1u uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata supply_order.txt v(vdd) v(vddd) v(rstn) v(cath)
+ v(xmeter.rta) v(xmeter.rtab) v(xmeter.rtb) v(xmeter.rtbb) v(xmeter.park) v(xmeter.parkb)
+ v(xmeter.rst) v(xmeter.rstb) v(xmeter.smpd) v(xmeter.smpdb) v(xmeter.smpx) v(xmeter.smpxb)
+ v(xmeter.az) v(xmeter.azb) v(xmeter.ci) v(xmeter.cib) v(xmeter.trf) v(xmeter.trfb)
+ v(xmeter.ars) v(xmeter.arsb)
.endc

.end
