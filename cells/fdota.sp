* ------------------------------------------------------------------------------
* fdota.sp  fully differential folded-cascode OTA, PMOS input
* ------------------------------------------------------------------------------

* VCMC steers two sevenths of each folding sink. VCMR is the gate voltage at
* which a unit carries its nominal current, the reference of the
* switched-capacitor CMFB. It comes from a cascoded sink unit whose drain sits
* at the folding-node level, and it also drives the fixed part, so the CMFB
* settles with VCMC within a few millivolts of VCMR.

.subckt fdota INP INN OUTP OUTN VCMC IBIAS VDD VSS VCMR

* --- bias ---------------------------------------------------------------------
XMNB    IBIAS  IBIAS  VSS    VSS    sg13_hv_nmos  w=2u   l=2u   m=4   $ 1 uA diode, IC about 1
XMPR    VCMR   VBP    VDD    VDD    sg13_hv_pmos  w=6u   l=2u   m=1   $ 0.25 uA
XMNRC   VCMR   VCN    SINKR  VSS    sg13_hv_nmos  w=4u   l=1u   m=1
XMNR    SINKR  VCMR   VSS    VSS    sg13_hv_nmos  w=2u   l=2u   m=1   $ sink unit at the folding-node drain level
XMNP    VBP    IBIAS  VSS    VSS    sg13_hv_nmos  w=2u   l=2u   m=2
XMPB    VBP    VBP    VDD    VDD    sg13_hv_pmos  w=6u   l=2u   m=2   $ 0.5 uA diode
XMPN    VCN    VBP    VDD    VDD    sg13_hv_pmos  w=6u   l=2u   m=1
XMNCB1  VCN    VCN    NCB    VSS    sg13_hv_nmos  w=1u   l=8u   m=1   $ long diode in two, sinks 0.25 V below it
XMNCB2  NCB    VCN    VSS    VSS    sg13_hv_nmos  w=1u   l=8u   m=1
XMNCP   VCP    IBIAS  VSS    VSS    sg13_hv_nmos  w=2u   l=2u   m=1
XMPCB1  VCP    VCP    PCB    VDD    sg13_hv_pmos  w=1u   l=8u   m=1   $ long diode in two
XMPCB2  PCB    VCP    VDD    VDD    sg13_hv_pmos  w=1u   l=8u   m=1

* --- input pair ---------------------------------------------------------------
XMPT    TAIL   VBP    VDD    VDD    sg13_hv_pmos  w=6u   l=2u   m=8   $ 2 uA tail
XMP1    FOLDN  INP    TAIL   VDD    sg13_hv_pmos  w=40u  l=1u   ng=4  $ weak inversion at 1 uA
XMP2    FOLDP  INN    TAIL   VDD    sg13_hv_pmos  w=40u  l=1u   ng=4

* --- folding sinks ------------------------------------------------------------
* The fixed part carries more than the pair's 1 uA, so a folding node stays
* held when VCMC rails low after a sampling kick. With VCMC low the sink is
* 0.5 uA short of the pair and the top source together, the CMFB's reach for
* raising the outputs under mismatch.
XMNFN   FOLDN  VCMR   VSS    VSS    sg13_hv_nmos  w=2u   l=2u   m=5   $ fixed 1.25 uA
XMNKN   FOLDN  VCMC   VSS    VSS    sg13_hv_nmos  w=2u   l=2u   m=2   $ CMFB 0.5 uA
XMNFP   FOLDP  VCMR   VSS    VSS    sg13_hv_nmos  w=2u   l=2u   m=5
XMNKP   FOLDP  VCMC   VSS    VSS    sg13_hv_nmos  w=2u   l=2u   m=2

* --- cascodes and output ------------------------------------------------------
XMNON   OUTN   VCN    FOLDN  VSS    sg13_hv_nmos  w=8u   l=1u   m=1
XMNOP   OUTP   VCN    FOLDP  VSS    sg13_hv_nmos  w=8u   l=1u   m=1
XMPON   OUTN   VCP    TOPN   VDD    sg13_hv_pmos  w=12u  l=1u   ng=2
XMPOP   OUTP   VCP    TOPP   VDD    sg13_hv_pmos  w=12u  l=1u   ng=2
XMPSN   TOPN   VBP    VDD    VDD    sg13_hv_pmos  w=6u   l=2u   m=3   $ 0.75 uA
XMPSP   TOPP   VBP    VDD    VDD    sg13_hv_pmos  w=6u   l=2u   m=3

.ends fdota
