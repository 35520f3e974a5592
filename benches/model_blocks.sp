model_blocks: block fits of the model at one corner
* ------------------------------------------------------------------------------
* model_blocks.sp  copy, followers, capacitors and noise for the model
* ------------------------------------------------------------------------------

* Run by nakim/modelbench.py in the run folder, which holds header.spice
* (models, corner, options), cells.spice (the cells, the drawn ones
* extracted) and sizes.spice (the accumulator's capacitor sizes).

.include header.spice
.include cells.spice
.include sizes.spice
.include dac.inc

* --- supplies and controls -------------------------------------------------------
VDD    VDD    0      {vdd}
VLOW   PARK   0      0
VHIGH  PARKB  0      {vdd}
VDRAIN DRAIN  0      2.25
VCAP   CAP    0      {0.6*vdd} ac 1

* --- copy stage at 15 uA -----------------------------------------------------------
* The reference and bias cells feed each stage, as in the top cell.
XREF1  VBP1   VDD    0      reference
XBIAS1 VBP1   IAMPS1 IAMPC1 IFOLA1 IFOLB1 IOTA1 VREFX1 VOCM1 VRST1 VDD 0 bias
IDAC1  VDD    IDAC1  1.5u   ac 1
XDAC1  SNKG1  IDAC1  0      0      dac
VSD1   DRAIN  SNKD1  0
VCP1   CAP    ICPY1  0
XSNK1  SNKD1  SNKG1  VXS1   GCS1   VREFX1 PARK   PARKB  VDD 0 sink
XAMS1  GCS1   VREFX1 VXS1   IAMPS1 PARK   VDD    0      rcamp
XCPY1  ICPY1  SNKG1  VXS1   VXC1   GCC1   VREFX1 PARK   PARKB VDD 0 copy
XCW1   VXC1   VDD    0      copywell
XAMC1  GCC1   VXS1   VXC1   IAMPC1 PARK   VDD    0      rcamp

* --- copy stage at 150 uA ----------------------------------------------------------
XREF2  VBP2   VDD    0      reference
XBIAS2 VBP2   IAMPS2 IAMPC2 IFOLA2 IFOLB2 IOTA2 VREFX2 VOCM2 VRST2 VDD 0 bias
IDAC2  VDD    IDAC2  15u    ac 1
XDAC2  SNKG2  IDAC2  0      0      dac
VSD2   DRAIN  SNKD2  0
VCP2   CAP    ICPY2  0
XSNK2  SNKD2  SNKG2  VXS2   GCS2   VREFX2 PARK   PARKB  VDD 0 sink
XAMS2  GCS2   VREFX2 VXS2   IAMPS2 PARK   VDD    0      rcamp
XCPY2  ICPY2  SNKG2  VXS2   VXC2   GCC2   VREFX2 PARK   PARKB VDD 0 copy
XCW2   VXC2   VDD    0      copywell
XAMC2  GCC2   VXS2   VXC2   IAMPC2 PARK   VDD    0      rcamp

* --- copy error for .noise -------------------------------------------------------
* Noise that the DAC puts on SNKG reaches the electrode too, so only the copy
* current less a thousandth of the sink current is meter noise.
HERR1  NERR1  0      poly(2) VCP1 VSD1 0 1 -1m
HERR2  NERR2  0      poly(2) VCP2 VSD2 0 1 -1m

* --- parked sink --------------------------------------------------------------------
* Between phases the sink and copy are parked, the DAC holds SNKG on VSS and
* the bridge leaves SNKD on the rail; whatever the sink still draws is
* charge that the meter never sees.
XREF3  VBP3   VDD    0      reference
XBIAS3 VBP3   IAMPS3 IAMPC3 IFOLA3 IFOLB3 IOTA3 VREFX3 VOCM3 VRST3 VDD 0 bias
VRAIL  RAIL   0      3.6
VSD3   RAIL   SNKD3  0
IDAC3  VDD    IDAC3  0
XDAC3  SNKG3  IDAC3  PARKB  0      dac
XSNK3  SNKD3  SNKG3  VXS3   GCS3   VREFX3 PARKB  PARK   VDD 0 sink
XAMS3  GCS3   VREFX3 VXS3   IAMPS3 PARKB  VDD    0      rcamp
XCPY3  VRST3  SNKG3  VXS3   VXC3   GCC3   VREFX3 PARKB  PARK  VDD 0 copy
XCW3   VXC3   VDD    0      copywell
XAMC3  GCC3   VXS3   VXC3   IAMPC3 PARKB  VDD    0      rcamp

* --- follower transfer -----------------------------------------------------------
VFIN   FIN    0      {0.6*vdd}
XFOL1  FIN    FOUT1  IFOLA1 VDD    0      follower

* --- sampling of FA - FB for .noise ---------------------------------------------------
* Both followers on their bias mirrors from one reference, as in the top cell,
* each tracked onto a Cs through the accumulator's closed sampling switches.
* A noiseless source holds the summing nodes, which the autozeroed OTA holds
* in the meter, so the OTA's own noise is left out.
VFIN4  FIN4   0      {0.6*vdd} ac 1
XREF4  VBP4   VDD    0      reference
XBIAS4 VBP4   IAMPS4 IAMPC4 IFOLA4 IFOLB4 IOTA4 VREFX4 VOCM4 VRST4 VDD 0 bias
XFOLA4 FIN4   FA4    IFOLA4 VDD    0      follower
XFOLB4 FIN4   FB4    IFOLB4 VDD    0      follower
CWFA4  FA4    0      50f
CWFB4  FB4    0      50f
XMSAN  CSAL4  VDD    FA4    0      sg13_hv_nmos  w=2u   l=0.5u
XMSAP  CSAL4  0      FA4    VDD    sg13_hv_pmos  w=2u   l=0.5u
XMSBN  CSBL4  VDD    FB4    0      sg13_hv_nmos  w=2u   l=0.5u
XMSBP  CSBL4  0      FB4    VDD    sg13_hv_pmos  w=2u   l=0.5u
XCSA4  SUM4   CSAL4  cap_cmim w={cs_w} l={cs_l}
XCSB4  SUM4   CSBL4  cap_cmim w={cs_w} l={cs_l}
CWAL4  CSAL4  0      150f
CWBL4  CSBL4  0      150f
VSUM4  SUM4   0      {vdd/2}

* --- capacitor nodes ---------------------------------------------------------------
* Each of CA and CB with its switches, followers and wire load, in hold, and
* weighed by 1 A of AC current at 10 kHz; 1 GOhm sets their DC level.
XINTA  ICPA   CAA    CBA    VRST2  PARK   PARKB  PARK   PARKB  PARKB  PARK   PARK   PARKB VDD 0 integrator
XBANKA CAA    CBA    0      capbank
XFAA   CAA    FAA    IFOLA2 VDD    0      follower
XFBA   CBA    FBA    IFOLB2 VDD    0      follower
CWCAA  CAA    0      100f
CWCBA  CBA    0      100f
RDCA   CAA    VRST2  1g
RDCB   CBA    VRST2  1g
IACA   0      CAA    dc 0 ac 1

XINTB  ICPB   CAB    CBB    VRST3  PARK   PARKB  PARK   PARKB  PARKB  PARK   PARK   PARKB VDD 0 integrator
XBANKB CAB    CBB    0      capbank
XFAB   CAB    FAB    IFOLA3 VDD    0      follower
XFBB   CBB    FBB    IFOLB3 VDD    0      follower
CWCAB  CAB    0      100f
CWCBB  CBB    0      100f
RDCC   CAB    VRST3  1g
RDCD   CBB    VRST3  1g
IACB   0      CBB    dc 0 ac 1

* --- accumulator capacitors ------------------------------------------------------------
XCS    NCS    0      cap_cmim w={cs_w} l={cs_l}
XCI    NCI    0      cap_cmim w={ci_w} l={ci_l}
RDCS   NCS    0      1g
RDCI   NCI    0      1g
IACS   0      NCS    dc 0 ac 1
IACI   0      NCI    dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

op
wrdata levels.txt v(vrst1) v(vocm1) v(vrefx1) i(vsd3) v(icpb)
dc vdrain 1.0 3.5 0.05
wrdata drain.txt i(vsd1) i(vcp1) i(vsd2) i(vcp2)
alter vdrain dc = 2.25
dc vcap 1.0 3.6 0.02
wrdata capacitor.txt i(vsd1) i(vcp1) i(vsd2) i(vcp2)
dc vfin 0.8 3.6 0.01
wrdata follower.txt v(fout1)
ac lin 1 10k 10k
wrdata weigh.txt v(caa) v(cbb) v(ncs) v(nci)

noise v(nerr1) idac1 dec 10 0.1 100meg
setplot previous
wrdata noise_15u.txt onoise_spectrum
setplot const
noise v(nerr2) idac2 dec 10 0.1 100meg
setplot previous
wrdata noise_150u.txt onoise_spectrum
setplot const
noise v(csal4,csbl4) vfin4 dec 10 0.1 100meg
setplot previous
wrdata noise_sampled.txt onoise_spectrum
.endc

.end
