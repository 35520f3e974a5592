* ------------------------------------------------------------------------------
* bias.sp  bias current mirrors and reference voltage dividers
* ------------------------------------------------------------------------------

.subckt bias VBP IAMPS IAMPC IFOLA IFOLB IOTA VREFX VOCM VRST VDD VSS

* --- current mirrors ----------------------------------------------------------

* Unit copies of the reference's diode device, about 1 uA into each consumer's
* own NMOS diode.
XMAMPS IAMPS  VBP    VDD    VDD    sg13_hv_pmos w=4u    l=4u     ng=1
XMAMPC IAMPC  VBP    VDD    VDD    sg13_hv_pmos w=4u    l=4u     ng=1
XMFOLA IFOLA  VBP    VDD    VDD    sg13_hv_pmos w=4u    l=4u     ng=1
XMFOLB IFOLB  VBP    VDD    VDD    sg13_hv_pmos w=4u    l=4u     ng=1
XMOTA  IOTA   VBP    VDD    VDD    sg13_hv_pmos w=4u    l=4u     ng=1

* --- VREFX and VOCM divider ---------------------------------------------------

* Twenty 66 kOhm units, 2.5 uA at 3.3 V. VREFX is 2 units above VSS and VOCM
* 10 units.
XRA1   VSS    NA1    VSS           rhigh        w=1u    l=46.5u
XRA2   NA1    VREFX  VSS           rhigh        w=1u    l=46.5u
XRA3   VREFX  NA3    VSS           rhigh        w=1u    l=46.5u
XRA4   NA3    NA4    VSS           rhigh        w=1u    l=46.5u
XRA5   NA4    NA5    VSS           rhigh        w=1u    l=46.5u
XRA6   NA5    NA6    VSS           rhigh        w=1u    l=46.5u
XRA7   NA6    NA7    VSS           rhigh        w=1u    l=46.5u
XRA8   NA7    NA8    VSS           rhigh        w=1u    l=46.5u
XRA9   NA8    NA9    VSS           rhigh        w=1u    l=46.5u
XRA10  NA9    VOCM   VSS           rhigh        w=1u    l=46.5u
XRA11  VOCM   NA11   VSS           rhigh        w=1u    l=46.5u
XRA12  NA11   NA12   VSS           rhigh        w=1u    l=46.5u
XRA13  NA12   NA13   VSS           rhigh        w=1u    l=46.5u
XRA14  NA13   NA14   VSS           rhigh        w=1u    l=46.5u
XRA15  NA14   NA15   VSS           rhigh        w=1u    l=46.5u
XRA16  NA15   NA16   VSS           rhigh        w=1u    l=46.5u
XRA17  NA16   NA17   VSS           rhigh        w=1u    l=46.5u
XRA18  NA17   NA18   VSS           rhigh        w=1u    l=46.5u
XRA19  NA18   NA19   VSS           rhigh        w=1u    l=46.5u
XRA20  NA19   VDD    VSS           rhigh        w=1u    l=46.5u

* --- VRST divider -------------------------------------------------------------

* Twenty-five units, 2.0 uA at 3.3 V, VRST 23 units above VSS. Its 0.1 MOhm
* source resistance recharges CA and CB (100 pF) in about 10 us.
XRB1   VSS    NB1    VSS           rhigh        w=1u    l=46.5u
XRB2   NB1    NB2    VSS           rhigh        w=1u    l=46.5u
XRB3   NB2    NB3    VSS           rhigh        w=1u    l=46.5u
XRB4   NB3    NB4    VSS           rhigh        w=1u    l=46.5u
XRB5   NB4    NB5    VSS           rhigh        w=1u    l=46.5u
XRB6   NB5    NB6    VSS           rhigh        w=1u    l=46.5u
XRB7   NB6    NB7    VSS           rhigh        w=1u    l=46.5u
XRB8   NB7    NB8    VSS           rhigh        w=1u    l=46.5u
XRB9   NB8    NB9    VSS           rhigh        w=1u    l=46.5u
XRB10  NB9    NB10   VSS           rhigh        w=1u    l=46.5u
XRB11  NB10   NB11   VSS           rhigh        w=1u    l=46.5u
XRB12  NB11   NB12   VSS           rhigh        w=1u    l=46.5u
XRB13  NB12   NB13   VSS           rhigh        w=1u    l=46.5u
XRB14  NB13   NB14   VSS           rhigh        w=1u    l=46.5u
XRB15  NB14   NB15   VSS           rhigh        w=1u    l=46.5u
XRB16  NB15   NB16   VSS           rhigh        w=1u    l=46.5u
XRB17  NB16   NB17   VSS           rhigh        w=1u    l=46.5u
XRB18  NB17   NB18   VSS           rhigh        w=1u    l=46.5u
XRB19  NB18   NB19   VSS           rhigh        w=1u    l=46.5u
XRB20  NB19   NB20   VSS           rhigh        w=1u    l=46.5u
XRB21  NB20   NB21   VSS           rhigh        w=1u    l=46.5u
XRB22  NB21   NB22   VSS           rhigh        w=1u    l=46.5u
XRB23  NB22   VRST   VSS           rhigh        w=1u    l=46.5u
XRB24  VRST   NB24   VSS           rhigh        w=1u    l=46.5u
XRB25  NB24   VDD    VSS           rhigh        w=1u    l=46.5u

* --- decoupling ---------------------------------------------------------------

* The clamp switches and the accumulator reset kick VREFX and VOCM, which sit
* behind about 0.1 and 0.3 MOhm. 2 pF on each keeps a kick of 20 fC under
* 10 mV and lets it settle within about 1 us.
XCREFX VREFX  VSS                  cap_cmim     w=36.5u l=36.5u
XCOCM  VOCM   VSS                  cap_cmim     w=36.5u l=36.5u

.ends bias
