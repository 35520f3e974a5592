* ------------------------------------------------------------------------------
* sink.sp  stimulus sink under a regulated cascode
* ------------------------------------------------------------------------------

.subckt sink SNKD SNKG VXS GCS VREFX PARK PARKB VDD VSS

* --- sink and cascode ---------------------------------------------------------
* MCS sits in its own p-well tied to VXS. At 3 V of drain, impact ionization
* sends about 1% of its drain current to the bulk, and that current must
* return through MSNK to be copied.
XMSNK  VXS    SNKG   VSS    VSS  sg13_hv_nmos w=10u  l=4u   m=1000 $ 40 um2 units, copy 1/f noise
XMCS   NP     GS     VXS    VXS  sg13_hv_nmos w=10u  l=0.5u m=40   $ gate under 1.05 V at ss, 150 uA
XWS    VXS    VDD    VSS         isolbox      w=55u  l=16u          $ MCS well

* --- drain protection ---------------------------------------------------------
* At a bridge reversal SNKD rises to the rail plus the electrode voltage, up to
* 6 V with a standing 5 % imbalance, before the sink conducts. MPL holds NP
* below its gate less a threshold, and MPU takes the rest of SNKD. The gate of MPU
* is kicked above VDD by CK1 and CK2 at each fast rise of SNKD and returns to
* VDD through RK within about 5 us. Both conduct in triode during a phase.
* MPU's isolation ring is tied to its own well, because a ring on SNKD
* couples NQ up with every reversal and leaves MPL the whole step.
XMPU   SNKD   VG2    NQ     NQ   sg13_hv_nmos w=10u  l=0.5u ng=2   $ 0.15 V at 150 uA and 1.0 V
XWU    NQ     NQ     VSS         isolbox      w=16u  l=12u          $ NQ may exceed VDD, ring on the well
XMPL   NQ     VPL    NP     NP   sg13_hv_nmos w=10u  l=0.5u ng=2   $ NP under 0.7 VDD less a threshold
XWL    NP     VDD    VSS         isolbox      w=16u  l=12u
XCK1   SNKD   VG2                cap_cmim     w=13u  l=13u          $ 0.26 pF
XCK2   VG2    VSS                cap_cmim     w=23u  l=23u          $ 0.80 pF, kick a quarter of the rise
XRK1   VDD    RK1    VSS         rhigh        w=0.5u l=170u         $ 5 MOhm in ten units
XRK2   RK1    RK2    VSS         rhigh        w=0.5u l=170u
XRK3   RK2    RK3    VSS         rhigh        w=0.5u l=170u
XRK4   RK3    RK4    VSS         rhigh        w=0.5u l=170u
XRK5   RK4    RK5    VSS         rhigh        w=0.5u l=170u
XRK6   RK5    RK6    VSS         rhigh        w=0.5u l=170u
XRK7   RK6    RK7    VSS         rhigh        w=0.5u l=170u
XRK8   RK7    RK8    VSS         rhigh        w=0.5u l=170u
XRK9   RK8    RK9    VSS         rhigh        w=0.5u l=170u
XRK10  RK9    VG2    VSS         rhigh        w=0.5u l=170u

* --- protection gate bias -----------------------------------------------------
* MPL's gate sits at 0.7 VDD rather than on VDD, so that MCS, whose gate is
* parked on VSS, keeps its drain-gate voltage near 2.2 V at 3.6 V of supply.
XRP1   VDD    RP1    VSS         rhigh        w=0.5u l=170u         $ 0.7 uA in ten units
XRP2   RP1    RP2    VSS         rhigh        w=0.5u l=170u
XRP3   RP2    VPL    VSS         rhigh        w=0.5u l=170u
XRP4   VPL    RP4    VSS         rhigh        w=0.5u l=170u
XRP5   RP4    RP5    VSS         rhigh        w=0.5u l=170u
XRP6   RP5    RP6    VSS         rhigh        w=0.5u l=170u
XRP7   RP6    RP7    VSS         rhigh        w=0.5u l=170u
XRP8   RP7    RP8    VSS         rhigh        w=0.5u l=170u
XRP9   RP8    RP9    VSS         rhigh        w=0.5u l=170u
XRP10  RP9    VSS    VSS         rhigh        w=0.5u l=170u
XCP    VPL    VSS                cap_cmim     w=26u  l=26u          $ 1 pF against the kicks through MPL

* --- cascode gate switch ------------------------------------------------------
* Between phases the cascode gate is parked on VSS, below its clamped source,
* because an amplifier offset or the cascode's own subthreshold current would
* otherwise draw electrode charge through the VXS clamp, unseen.
XMGN   GCS    PARKB  GS     VSS  sg13_hv_nmos w=2u   l=0.5u
XMGP   GCS    PARK   GS     VDD  sg13_hv_pmos w=2u   l=0.5u
XMGK   GS     PARK   VSS    VSS  sg13_hv_nmos w=1u   l=0.5u

* --- compensation -------------------------------------------------------------
* The capacitor sits on the parked side of the switch, so every phase starts
* with it on VSS whatever the amplifier output did between phases.
XCC    GS     VSS                cap_cmim     w=18u  l=18u          $ 0.49 pF

* --- estimated wire loads -----------------------------------------------------
CWG    SNKG   VSS    0.3p                                           $ gate line to the copy
CWX    VXS    VSS    50f

.ends sink
