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
Xamp_sink   GCS VREFX VXS IAMPS PARK VDD VSS                        rcamp
Xcopy       ICPY SNKG VXS VXC GCC VREFX PARK PARKB VDD VSS          copy
Xcopywell   VXC VDD VSS                                             copywell
Xamp_copy   GCC VXS VXC IAMPC PARK VDD VSS                          rcamp

* --- integrator and followers -----------------------------------------------------
Xintegrator ICPY CA CB VRST RTA RTAB RTB RTBB PARK PARKB RST RSTB VDD VSS  integrator
Xcapbank    CA CB VSS                                               capbank
Xfollow_a   CA FA IFOLA VDD VSS                                     follower
Xfollow_b   CB FB IFOLB VDD VSS                                     follower

* --- accumulator ------------------------------------------------------------------
Xaccum      FA FB SUMP SUMN OUTP OUTN VOCM SMPD SMPDB SMPX SMPXB AZ AZB CI CIB TRF TRFB ARS ARSB RST RSTB VDD VSS VCMC VCMR  accumulator
Xota        SUMP SUMN OUTP OUTN VCMC IOTA VDD VSS VCMR              fdota

* --- sequencer and level shifters ------------------------------------------------------
Xsequencer  CLK RSTN CATH ANOD QRTA QRTB QPARK LRST LSMPD LSMPX LAZ LCI LTRF LARS VALID VDDD VSS  sequencer
Xnonoverlap QRTA QRTB QPARK LRTA LRTB LPARK VDDD VSS                nonoverlap
Xshift_rta  LRTA  RTA  RTAB  VDDD VDD VSS POR VSS VDD               levelshift
Xshift_rtb  LRTB  RTB  RTBB  VDDD VDD VSS POR VSS VDD               levelshift
Xshift_park LPARK PARK PARKB VDDD VDD VSS POR VDD VSS               levelshift
Xshift_rst  LRST  RST  RSTB  VDDD VDD VSS POR VDD VSS               levelshift
Xshift_smpd LSMPD SMPD SMPDB VDDD VDD VSS POR VSS VDD               levelshift
Xshift_smpx LSMPX SMPX SMPXB VDDD VDD VSS POR VSS VDD               levelshift
Xshift_az   LAZ   AZ   AZB   VDDD VDD VSS POR VDD VSS               levelshift
Xshift_ci   LCI   CI   CIB   VDDD VDD VSS POR VSS VDD               levelshift
Xshift_trf  LTRF  TRF  TRFB  VDDD VDD VSS POR VSS VDD               levelshift
Xshift_ars  LARS  ARS  ARSB  VDDD VDD VSS POR VDD VSS               levelshift

* --- power-on hold --------------------------------------------------------------
* POR is high while VDDD is under about 0.6 V and holds every shifter at the
* line's level in the sequencer's reset.
Xpor        VDDD POR VDD VSS                                        por

* --- estimated wire loads ------------------------------------------------------
* Lines between cells, at about 0.1 fF/um of route over a floorplan with the
* capacitor bank beside the copy and the followers.
CWICPY      ICPY   VSS    50f                                       $ copy to integrator
CWCA        CA     VSS    100f                                      $ bank to integrator and follower
CWCB        CB     VSS    100f
CWFA        FA     VSS    50f                                       $ followers to accumulator
CWFB        FB     VSS    50f
CWVXS       VXS    VSS    50f                                       $ sink to copy and amplifiers
CWGCS       GCS    VSS    20f
CWGCC       GCC    VSS    20f
CWREFX      VREFX  VSS    100f                                      $ references from the bias cell
CWOCM       VOCM   VSS    100f
CWVRST      VRST   VSS    100f
CWIAMPS     IAMPS  VSS    50f                                       $ bias currents
CWIAMPC     IAMPC  VSS    50f
CWIFOLA     IFOLA  VSS    50f
CWIFOLB     IFOLB  VSS    50f
CWIOTA      IOTA   VSS    50f
CWRTA       RTA    VSS    30f                                       $ switch lines from the shifters
CWRTAB      RTAB   VSS    30f
CWRTB       RTB    VSS    30f
CWRTBB      RTBB   VSS    30f
CWPARK      PARK   VSS    30f
CWPARKB     PARKB  VSS    30f
CWRST       RST    VSS    30f
CWRSTB      RSTB   VSS    30f
CWSMPD      SMPD   VSS    30f
CWSMPDB     SMPDB  VSS    30f
CWSMPX      SMPX   VSS    30f
CWSMPXB     SMPXB  VSS    30f
CWAZ        AZ     VSS    30f
CWAZB       AZB    VSS    30f
CWCI        CI     VSS    30f
CWCIB       CIB    VSS    30f
CWTRF       TRF    VSS    30f
CWTRFB      TRFB   VSS    30f
CWARS       ARS    VSS    30f
CWARSB      ARSB   VSS    30f

.ends meter
