* ------------------------------------------------------------------------------
* copy.sp  1:1000 sink copy under a regulated cascode
* ------------------------------------------------------------------------------

.subckt copy ICPY SNKG VXS VXC GCC VREFX PARK PARKB VDD VSS

* --- copy and cascode ---------------------------------------------------------
XMCPY  VXC    SNKG   VSS    VSS  sg13_hv_nmos w=10u  l=4u          $ one sink unit
XMCC   ICPY   GC     VXC    VXC  sg13_hv_nmos w=4u   l=1u          $ own well (copywell), as MCS

* --- cascode gate switch ------------------------------------------------------
* Parked on VSS like the sink's cascode, so both phases start alike.
XMGN   GCC    PARKB  GC     VSS  sg13_hv_nmos w=1u   l=0.5u
XMGP   GCC    PARK   GC     VDD  sg13_hv_pmos w=1u   l=0.5u
XMGK   GC     PARK   VSS    VSS  sg13_hv_nmos w=1u   l=0.5u

* --- compensation -------------------------------------------------------------
XCC    GC     VSS                cap_cmim     w=14u  l=14u          $ unity gain under the VXC pole

* --- clamps -------------------------------------------------------------------
XMKS   VXS    PARK   VREFX  VSS  sg13_hv_nmos w=1u   l=0.5u         $ matched pair
XMKC   VXC    PARK   VREFX  VSS  sg13_hv_nmos w=1u   l=0.5u

.ends copy
