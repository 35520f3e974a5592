* ------------------------------------------------------------------------------
* por.sp  VDD-domain detector of a missing VDDD
* ------------------------------------------------------------------------------

.subckt por VDDD POR VDD VSS

* --- sense ----------------------------------------------------------------------
* One long PMOS of 100 um would pass the kit's 10 um length limit, so the
* pull-up is ten in series.
XMPS        PORS   VDDD   VSS    VSS    sg13_hv_nmos w=1u   l=1u      $ takes the load's 0.5 uA from VDDD = 0.55 to 0.7 V
XMPL1       PORS   VSS    PORL1  VDD    sg13_hv_pmos w=0.5u l=10u     $ ten in series, 0.5 uA with VDDD up
XMPL2       PORL1  VSS    PORL2  VDD    sg13_hv_pmos w=0.5u l=10u     $ the only static current
XMPL3       PORL2  VSS    PORL3  VDD    sg13_hv_pmos w=0.5u l=10u
XMPL4       PORL3  VSS    PORL4  VDD    sg13_hv_pmos w=0.5u l=10u
XMPL5       PORL4  VSS    PORL5  VDD    sg13_hv_pmos w=0.5u l=10u
XMPL6       PORL5  VSS    PORL6  VDD    sg13_hv_pmos w=0.5u l=10u
XMPL7       PORL6  VSS    PORL7  VDD    sg13_hv_pmos w=0.5u l=10u
XMPL8       PORL7  VSS    PORL8  VDD    sg13_hv_pmos w=0.5u l=10u
XMPL9       PORL8  VSS    PORL9  VDD    sg13_hv_pmos w=0.5u l=10u
XMPL10      PORL9  VSS    VDD    VDD    sg13_hv_pmos w=0.5u l=10u

* --- buffer ---------------------------------------------------------------------
XMPN1       PORB   PORS   VSS    VSS    sg13_hv_nmos w=1u   l=0.45u
XMPP1       PORB   PORS   VDD    VDD    sg13_hv_pmos w=1u   l=0.45u
XMPN2       POR    PORB   VSS    VSS    sg13_hv_nmos w=2u   l=0.45u
XMPP2       POR    PORB   VDD    VDD    sg13_hv_pmos w=4u   l=0.45u   $ twenty hold gates

.ends por
