* ------------------------------------------------------------------------------
* reference.sp  self-biased current reference with start-up
* ------------------------------------------------------------------------------

.subckt reference VBP VDD VSS

* --- beta multiplier ----------------------------------------------------------

* About 1 uA a branch. MN2 is four units of MN1 over RS, so the current is set
* by RS and the 4:1 gate-voltage difference in weak inversion.
XMP1   NG     VBP    VDD    VDD    sg13_hv_pmos w=4u    l=4u     ng=1
XMP2   VBP    VBP    VDD    VDD    sg13_hv_pmos w=4u    l=4u     ng=1
XMN1   NG     NG     VSS    VSS    sg13_hv_nmos w=10u   l=2u     ng=1
XMN2   VBP    NG     NR     VSS    sg13_hv_nmos w=10u   l=2u     ng=1  m=4
XRS    NR     VSS    VSS           rppd         w=1u    l=220u   b=0

* --- start-up -----------------------------------------------------------------

* MPS copies the reference current into SN against the fixed sink MNS. While
* the current is missing SN is low and MST feeds NG, so a start that collapses
* (at ss, 0 C below about 1.9 V) is retried for as long as the supply ramp
* lasts. The sink is twenty devices of 0.3 um / 10 um in series, the narrowest
* and longest that the models hold, about 0.5 uA, and MPS is two units so that
* it wins by four times. A longer chain would draw less, but ngspice then fails
* the operating point of the stability bench.
XMPS   SN     VBP    VDD    VDD    sg13_hv_pmos w=8u    l=4u     ng=2
XMNS1  SN     NS1    VDD    VSS    startsink
XMNS2  NS1    VSS    VDD    VSS    startsink
XMST   NG     SN     VDD    VDD    sg13_hv_pmos w=1u    l=1u     ng=1

.ends reference

* --- start-up sink section ----------------------------------------------------

* Ten devices in series with their gates on VDD.
.subckt startsink TOP BOTTOM VDD VSS
XM1    TOP    VDD    N1     VSS    sg13_hv_nmos w=0.3u  l=10u    ng=1
XM2    N1     VDD    N2     VSS    sg13_hv_nmos w=0.3u  l=10u    ng=1
XM3    N2     VDD    N3     VSS    sg13_hv_nmos w=0.3u  l=10u    ng=1
XM4    N3     VDD    N4     VSS    sg13_hv_nmos w=0.3u  l=10u    ng=1
XM5    N4     VDD    N5     VSS    sg13_hv_nmos w=0.3u  l=10u    ng=1
XM6    N5     VDD    N6     VSS    sg13_hv_nmos w=0.3u  l=10u    ng=1
XM7    N6     VDD    N7     VSS    sg13_hv_nmos w=0.3u  l=10u    ng=1
XM8    N7     VDD    N8     VSS    sg13_hv_nmos w=0.3u  l=10u    ng=1
XM9    N8     VDD    N9     VSS    sg13_hv_nmos w=0.3u  l=10u    ng=1
XM10   N9     VDD    BOTTOM VSS    sg13_hv_nmos w=0.3u  l=10u    ng=1
.ends startsink
