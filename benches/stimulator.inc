* ------------------------------------------------------------------------------
* stimulator.inc  bench stimulator: supplies, logic inputs, DAC, H-bridge, electrode
* ------------------------------------------------------------------------------

* --- timing -------------------------------------------------------------------
* CLK rises at multiples of 50 us; the flags change 1 us after a rising edge
.param tperiod   = 50u
.param treset    = 60u
.param tfirst    = 601u
.param tphase    = 500u
.param tgap      = 50u
.param tpair     = 2m
.param trecord   = 8m

* --- solver ---------------------------------------------------------------------
* Sparse 1.3, ngspice's default.  KLU's Newton iterations depend on the order
* of the instances: the same extracted copy in Magic's order took 6.6 times as
* many, and KLU ran every record twice as long as Sparse 1.3.
.option sparse

* --- supplies -------------------------------------------------------------------
* Every run starts from power-up (tran uic), because the whole meter has no
* operating point that ngspice finds from a cold guess.  RSTN is held low
* until the reference and the loops have settled, and the sequencer then
* holds its reset for ten clocks before the first flag.  VDDD is up before
* VDD starts, so each level shifter follows a defined input as VDD rises;
* with both ramping together the shifters' latches resolved at a point of the
* ramp set by mismatch (Nakim design failures, 4.6).  The shifters now hold
* the reset state while VDDD is low (benches/supply_order.sp), but the
* whole-chain decks keep this order.
.param tramp     = 5u
.param tvdd      = {2*tramp}
Vsupply     vdd_source   0          pwl(0 0 {tramp} 0 {tvdd} {vdd})
Rsupply     vdd_source   vdd        1
Vlogic      vddd_source  0          pwl(0 0 {tramp} {vddd})
Rlogic      vddd_source  vddd       1

* --- logic inputs at VDDD, 10 ns edges, 1 kOhm source ----------------------------
Vclock      clk_source   0          pulse(0 {vddd} 0 10n 10n {tperiod/2-10n} {tperiod})
Rclock      clk_source   clk        1k
Vreset      rstn_source  0          pwl(0 0 {treset} 0 {treset+10n} {vddd})
Rreset      rstn_source  rstn       1k
Vcathodic   cath_source  0          pulse(0 {vddd} {tfirst} 10n 10n {tphase-10n} {tpair})
Rcathodic   cath_source  cath       1k
Vanodic     anod_source  0          pulse(0 {vddd} {tfirst+tphase+tgap} 10n 10n {tphase-10n} {tpair})
Ranodic     anod_source  anod       1k

* --- DAC stand-in -----------------------------------------------------------------
* The deck sets the phase current and the imbalance of each record as the
* voltages of nodes amplitude (1 V per A) and imbalance, stepped between pairs.
* The DAC output follows each flag 200 ns late with 0.5 us edges; the anodic
* phase carries (1 - imbalance) of the cathodic current. tlate holds the DAC
* current and its gate release that much longer after each flag falls; it is
* zero, as the interface rule asks, except in a deck that shows the rule.
.param tlate     = 0
Vcath_shape cath_shape   0          pulse(0 1 {tfirst+200n} 500n 500n {tphase-1u+tlate} {tpair})
Vanod_shape anod_shape   0          pulse(0 1 {tfirst+tphase+tgap+200n} 500n 500n {tphase-1u+tlate} {tpair})
Vcath_hold  cath_hold    0          pulse(0 1 {tfirst} 10n 10n {tphase-10n+tlate} {tpair})
Vanod_hold  anod_hold    0          pulse(0 1 {tfirst+tphase+tgap} 10n 10n {tphase-10n+tlate} {tpair})
Bdac        0            idac       i = v(amplitude)/10*(v(cath_shape) + (1 - v(imbalance))*v(anod_shape))
Bdacoff     dac_off      0          v = (v(cath_hold) < 0.5 && v(anod_hold) < 0.5) ? 1 : 0
Xdac        snkg         idac       dac_off      0            dac

* --- H-bridge on a fixed 3.6 V rail ------------------------------------------------
* Cathodic: rail to EL2 and EL1 to SNKD.  Anodic: rail to EL1 and EL2 to SNKD.
* The bridge takes the anodic side at each anodic flag and holds it until the
* next cathodic flag, so it is never open.
Vrail       rail         0          3.6
Vbridge     anodic_side  0          pulse(0 1 {tfirst+tphase+tgap-100n} 100n 100n {tpair-tphase-tgap-200n} {tpair})
Scath_rail  rail         el2        0            anodic_side  bridge_inverted
Scath_sink  el1          snkd       0            anodic_side  bridge_inverted
Sanod_rail  rail         el1        anodic_side  0            bridge
Sanod_sink  el2          snkd       anodic_side  0            bridge
.model bridge          sw (vt=0.5  vh=0.1 ron=20 roff=1e13)
.model bridge_inverted sw (vt=-0.5 vh=0.1 ron=20 roff=1e13)

* --- electrode ---------------------------------------------------------------------
* Vel senses the current from EL1 into RS: negative while cathodic.
Vel         el1          el1_sense  0
Rs          el1_sense    electrode  10k
Cw          electrode    el2        100n
Rw          electrode    el2        1meg

* --- next stage ------------------------------------------------------------------
* The reading is taken by a sampling input of about 2 pF on each output.
.subckt next_stage OUTP OUTN VSS
XCP         OUTP         VSS        cap_cmim     w=36.5u l=36.5u
XCN         OUTN         VSS        cap_cmim     w=36.5u l=36.5u
.ends next_stage
