* ------------------------------------------------------------------------------
* sink.sp  stimulus sink under a regulated cascode
* ------------------------------------------------------------------------------

.subckt sink SNKD SNKG VXS GCS VREFX PARK PARKB VDD VSS

* --- sink and cascode ---------------------------------------------------------
* MCS sits in its own p-well tied to VXS. At 3 V of drain, impact ionization
* sends about 1% of its drain current to the bulk, and that current must
* return through MSNK to be copied.
XMSNK  VXS    SNKG   VSS    VSS  sg13_hv_nmos w=10u  l=1u   m=1000 $ weak inversion at 150 uA
XMCS   SNKD   GS     VXS    VXS  sg13_hv_nmos w=10u  l=0.5u m=40   $ gate under 1.05 V at ss, 150 uA
XWS    VXS    VDD    VSS         isolbox      w=55u  l=16u          $ MCS well

* --- cascode gate switch ------------------------------------------------------
* Between phases the cascode gate is parked on VSS, below its clamped source,
* because an amplifier offset or the cascode's own subthreshold current would
* otherwise draw electrode charge through the VXS clamp, unseen.
XMGN   GCS    PARKB  GS     VSS  sg13_hv_nmos w=2u   l=0.5u
XMGP   GCS    PARK   GS     VDD  sg13_hv_pmos w=2u   l=0.5u
XMGK   GS     PARK   VSS    VSS  sg13_hv_nmos w=1u   l=0.5u

* --- compensation -------------------------------------------------------------
* The capacitor sits on the parked side of the switch, so every phase starts
* with it on VREFX whatever the amplifier output did between phases.
XCC    GS     VSS                cap_cmim     w=18u  l=18u          $ 0.49 pF

* --- estimated wire loads -----------------------------------------------------
CWG    SNKG   VSS    0.3p                                           $ gate line to the copy
CWX    VXS    VSS    50f

.ends sink
