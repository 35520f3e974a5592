* ------------------------------------------------------------------------------
* integrator.sp  copy routing, park and capacitor reset switches
* ------------------------------------------------------------------------------

.subckt integrator ICPY CA CB VRST RTA RTAB RTB RTBB PARK PARKB RST RSTB VDD VSS

* --- routes -------------------------------------------------------------------
* Transmission gates, because at 1.0 V on the capacitor a PMOS with its well
* on VDD passes almost nothing. Routes A and B are identical so that their
* injection cancels over the alternated order.
XMRAN   ICPY   RTA    CA     VSS    sg13_hv_nmos  w=1u   l=0.5u
XMRAP   ICPY   RTAB   CA     VDD    sg13_hv_pmos  w=1u   l=0.5u
XMRBN   ICPY   RTB    CB     VSS    sg13_hv_nmos  w=1u   l=0.5u
XMRBP   ICPY   RTBB   CB     VDD    sg13_hv_pmos  w=1u   l=0.5u

* --- park ---------------------------------------------------------------------
XMPK    ICPY   PARKB  VRST   VDD    sg13_hv_pmos  w=1u   l=0.5u      $ ICPY near VRST

* --- reset --------------------------------------------------------------------
* The off PMOS keep their gate 0.08 VDD above VRST, so they stay reverse-biased
* on CA and CB.
XMSA    CA     RSTB   VRST   VDD    sg13_hv_pmos  w=2u   l=0.5u
XMSB    CB     RSTB   VRST   VDD    sg13_hv_pmos  w=2u   l=0.5u
XMSAB   CA     RSTB   CB     VDD    sg13_hv_pmos  w=2u   l=0.5u      $ equalizes CA and CB

.ends integrator
