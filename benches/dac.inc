* ------------------------------------------------------------------------------
* dac.inc  stimulator DAC stand-in driving the sink gate
* ------------------------------------------------------------------------------

* The bench pushes a tenth of the phase current into IDAC. OFF above 0.6 V
* pulls the diode gate to VSS between phases.
.subckt dac SNKG IDAC OFF VSS
XMDAC  IDAC   IDAC   VSS    VSS  sg13_hv_nmos w=10u  l=4u   m=100  $ 1:10 to the sink
RDAC   IDAC   SNKG   10k                                           $ source impedance
SDAC   IDAC   VSS    OFF    VSS  dacoff
.ends dac

.model dacoff sw vt=0.6 vh=0.1 ron=200 roff=1e12
