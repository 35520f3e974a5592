* The cells of bench residual
* copy, extracted by Magic
.subckt copy ICPY VSS
.ends
* integrator, extracted by Magic
.subckt integrator ICPY VSS
.ends
* capbank, extracted by Magic
.subckt capbank CA CB VSS
.ends
