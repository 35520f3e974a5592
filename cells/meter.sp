* ------------------------------------------------------------------------------
* meter.sp  charge-imbalance meter, top cell
* ------------------------------------------------------------------------------

.include $ROOT/cells/sequencer.sp

.subckt meter VDD VDDD VSS SNKD SNKG CLK RSTN CATH ANOD OUTP OUTN VALID

* --- reference and bias ----------------------------------------------------------
Xreference  VBP VDD VSS                                             reference
Xbias       VBP IAMPS IAMPC IFOLA IFOLB IOTA VREFX VOCM VRST VDD VSS  bias

* --- sink and copy ---------------------------------------------------------------
Xsink       SNKD SNKG VXS GCS VREFX PARK PARKB VDD VSS              sink
Xamp_sink   GCS VREFX VXS IAMPS VDD VSS                             rcamp
Xcopy       ICPY SNKG VXS VXC GCC VREFX PARK PARKB VDD VSS          copy
Xcopywell   VXC VDD VSS                                             copywell
Xamp_copy   GCC VXS VXC IAMPC VDD VSS                               rcamp

* --- integrator and followers -----------------------------------------------------
Xintegrator ICPY CA CB VRST RTA RTAB RTB RTBB PARK PARKB RST RSTB VDD VSS  integrator
Xcapbank    CA CB VSS                                               capbank
Xfollow_a   CA FA IFOLA VDD VSS                                     follower
Xfollow_b   CB FB IFOLB VDD VSS                                     follower

* --- accumulator ------------------------------------------------------------------
Xaccum      FA FB SUMP SUMN OUTP OUTN VOCM SMPD SMPDB SMPX SMPXB AZ AZB CI CIB TRF TRFB ARS ARSB VDD VSS VCMC VCMR  accumulator
Xota        SUMP SUMN OUTP OUTN VCMC IOTA VDD VSS VCMR              fdota

* --- sequencer and level shifters ------------------------------------------------------
Xsequencer  CLK RSTN CATH ANOD LRTA LRTB LPARK LRST LSMPD LSMPX LAZ LCI LTRF LARS VALID VDDD VSS  sequencer
Xshift_rta  LRTA  RTA  RTAB  VDDD VDD VSS                           levelshift
Xshift_rtb  LRTB  RTB  RTBB  VDDD VDD VSS                           levelshift
Xshift_park LPARK PARK PARKB VDDD VDD VSS                           levelshift
Xshift_rst  LRST  RST  RSTB  VDDD VDD VSS                           levelshift
Xshift_smpd LSMPD SMPD SMPDB VDDD VDD VSS                           levelshift
Xshift_smpx LSMPX SMPX SMPXB VDDD VDD VSS                           levelshift
Xshift_az   LAZ   AZ   AZB   VDDD VDD VSS                           levelshift
Xshift_ci   LCI   CI   CIB   VDDD VDD VSS                           levelshift
Xshift_trf  LTRF  TRF  TRFB  VDDD VDD VSS                           levelshift
Xshift_ars  LARS  ARS  ARSB  VDDD VDD VSS                           levelshift

.ends meter
