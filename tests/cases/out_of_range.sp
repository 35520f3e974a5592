* ------------------------------------------------------------------------------
* out_of_range.sp  devices at and beyond the hv models' valid range
* ------------------------------------------------------------------------------

.subckt out_of_range A B VDD VSS
XN1    A      B      VSS    VSS    sg13_hv_nmos w=0.3u  l=0.45u  ng=1
XN2    A      B      VSS    VSS    sg13_hv_nmos w=20u   l=10u    ng=2
XP1    A      B      VDD    VDD    sg13_hv_pmos w=10u   l=0.4u
XN3    A      B      VSS    VSS    sg13_hv_nmos w=0.15u l=100u   ng=1
XP2    A      B      VDD    VDD    sg13_hv_pmos w=40u   l=1u
XN4    A      B      VSS    VSS    sg13_hv_nmos w=2u    l=0.4u
XP3    A      B      VDD    VDD    sg13_hv_pmos w=1u    l=16u    m=4
.ends out_of_range
