* ------------------------------------------------------------------------------
* rcamp.sp  PMOS-input folded-cascode error amplifier
* ------------------------------------------------------------------------------

.subckt rcamp OUT INP INN IBIAS PARK VDD VSS

* --- bias ---------------------------------------------------------------------
* RCN lifts the cascode gate 0.4 V above the sink gate, so the folding nodes
* sit near 0.4 V and the output keeps 60 dB down to about 0.6 V.
XRCN   IBIAS  NB     VSS         rhigh        w=0.5u l=135u         $ 400 kOhm
XMBN   NB     NB     VSS    VSS  sg13_hv_nmos w=4u   l=4u   m=4     $ 1 uA reference diode
XMBM   PB     NB     VSS    VSS  sg13_hv_nmos w=4u   l=4u           $ 0.25 uA
XMBP   PB     PB     VDD    VDD  sg13_hv_pmos w=4u   l=4u

* --- input pair ---------------------------------------------------------------
* Degeneration brings the transconductance under 1 uS, so a small capacitor
* sets the unity gain, and the slew rate stays near 1 V/us.
XMTL   TAIL   PB     VDD    VDD  sg13_hv_pmos w=4u   l=4u   m=2     $ 0.5 uA tail
XRDP   TAIL   SP     VSS         rhigh        w=0.5u l=338u         $ 1 MOhm
XRDN   TAIL   SN     VSS         rhigh        w=0.5u l=338u
XMIP   FP     INP    SP     VDD  sg13_hv_pmos w=10u  l=2u           $ weak inversion at 0.25 uA
XMIN   FN     INN    SN     VDD  sg13_hv_pmos w=10u  l=2u

* --- folding sinks and cascodes -----------------------------------------------
XMSP   FP     NB     VSS    VSS  sg13_hv_nmos w=4u   l=4u   m=2     $ 0.5 uA
XMSN   FN     NB     VSS    VSS  sg13_hv_nmos w=4u   l=4u   m=2
XMCP   DP     IBIAS  FP     VSS  sg13_hv_nmos w=4u   l=1u
XMCN   OUT    IBIAS  FN     VSS  sg13_hv_nmos w=4u   l=1u

* --- cascoded mirror load -----------------------------------------------------
XMLP   YP     YP     VDD    VDD  sg13_hv_pmos w=4u   l=4u
XMLN   YN     YP     VDD    VDD  sg13_hv_pmos w=4u   l=4u
XMKP   DP     DP     YP     VDD  sg13_hv_pmos w=4u   l=1u
XMKN   OUT    DP     YN     VDD  sg13_hv_pmos w=4u   l=1u

* --- output park --------------------------------------------------------------
* While the cascode gate is parked the output is parked on VSS too. Left free,
* it drifts towards a rail for as long as the park lasts, 950 us before the
* first phase of a pair and 50 us before the second, and its line then kicks
* the two phase starts by different amounts.
XMPO   OUT    PARK   VSS    VSS  sg13_hv_nmos w=1u   l=0.5u

.ends rcamp
