reference start-up on three supply ramps
* ------------------------------------------------------------------------------
* startup.sp  reference start-up on 1 us, 10 us and 1 ms supply ramps
* ------------------------------------------------------------------------------

.option method=gear

* --- ramps --------------------------------------------------------------------

* Three copies of the reference and bias block, each on its own supply. Every
* ramp starts at 5 us from 0 V.
VDD1   VDD1   0      pwl(0 0 5u 0 {5u+1u} {vdd})
VDD2   VDD2   0      pwl(0 0 5u 0 {5u+10u} {vdd})
VDD3   VDD3   0      pwl(0 0 5u 0 {5u+1m} {vdd})

* --- copy 1, 1us ramp ----------------------------------------------------------

XREF1  VBP1   VDD1   0      reference
XBIAS1 VBP1   IAS1   IAC1   IFA1   IFB1   IOT1   VREFX1 VOCM1  VRST1
+        VDD1   0      bias

* consumers' bias diodes, IAMPS through the 0 V meter
VIAS1  IAS1   DAS1   0
XDAS1  DAS1   DAS1   0      0      sg13_hv_nmos w=2u l=2u
XDAC1  IAC1   IAC1   0      0      sg13_hv_nmos w=2u l=2u
XDFA1  IFA1   IFA1   0      0      sg13_hv_nmos w=2u l=2u
XDFB1  IFB1   IFB1   0      0      sg13_hv_nmos w=2u l=2u
XDOT1  IOT1   IOT1   0      0      sg13_hv_nmos w=2u l=2u

* estimated gate and wire loads on the reference lines
CREFX1 VREFX1 0      1p
COCM1  VOCM1  0      1p
CRST1  VRST1  0      1p

* --- copy 2, 10us ramp ---------------------------------------------------------

XREF2  VBP2   VDD2   0      reference
XBIAS2 VBP2   IAS2   IAC2   IFA2   IFB2   IOT2   VREFX2 VOCM2  VRST2
+        VDD2   0      bias

* consumers' bias diodes, IAMPS through the 0 V meter
VIAS2  IAS2   DAS2   0
XDAS2  DAS2   DAS2   0      0      sg13_hv_nmos w=2u l=2u
XDAC2  IAC2   IAC2   0      0      sg13_hv_nmos w=2u l=2u
XDFA2  IFA2   IFA2   0      0      sg13_hv_nmos w=2u l=2u
XDFB2  IFB2   IFB2   0      0      sg13_hv_nmos w=2u l=2u
XDOT2  IOT2   IOT2   0      0      sg13_hv_nmos w=2u l=2u

* estimated gate and wire loads on the reference lines
CREFX2 VREFX2 0      1p
COCM2  VOCM2  0      1p
CRST2  VRST2  0      1p

* --- copy 3, 1ms ramp ----------------------------------------------------------

XREF3  VBP3   VDD3   0      reference
XBIAS3 VBP3   IAS3   IAC3   IFA3   IFB3   IOT3   VREFX3 VOCM3  VRST3
+        VDD3   0      bias

* consumers' bias diodes, IAMPS through the 0 V meter
VIAS3  IAS3   DAS3   0
XDAS3  DAS3   DAS3   0      0      sg13_hv_nmos w=2u l=2u
XDAC3  IAC3   IAC3   0      0      sg13_hv_nmos w=2u l=2u
XDFA3  IFA3   IFA3   0      0      sg13_hv_nmos w=2u l=2u
XDFB3  IFB3   IFB3   0      0      sg13_hv_nmos w=2u l=2u
XDOT3  IOT3   IOT3   0      0      sg13_hv_nmos w=2u l=2u

* estimated gate and wire loads on the reference lines
CREFX3 VREFX3 0      1p
COCM3  VOCM3  0      1p
CRST3  VRST3  0      1p

* --- run ----------------------------------------------------------------------

.control
save v(vdd1) v(vdd2) v(vdd3) i(vias1) i(vias2) i(vias3) i(vdd1)
set wr_singlescale
set wr_vecnames
tran 20n 1.205m 0 200n
wrdata startup.txt v(vdd1) v(vdd2) v(vdd3) i(vias1) i(vias2) i(vias3) i(vdd1)
.endc

.end
