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
* lasts. The sink is four long devices in series, about 0.1 uA.
XMPS   SN     VBP    VDD    VDD    sg13_hv_pmos w=4u    l=4u     ng=1
XMNS1  SN     VDD    NS1    VSS    sg13_hv_nmos w=0.15u l=100u   ng=1
XMNS2  NS1    VDD    NS2    VSS    sg13_hv_nmos w=0.15u l=100u   ng=1
XMNS3  NS2    VDD    NS3    VSS    sg13_hv_nmos w=0.15u l=100u   ng=1
XMNS4  NS3    VDD    VSS    VSS    sg13_hv_nmos w=0.15u l=100u   ng=1
XMST   NG     SN     VDD    VDD    sg13_hv_pmos w=1u    l=1u     ng=1

.ends reference
