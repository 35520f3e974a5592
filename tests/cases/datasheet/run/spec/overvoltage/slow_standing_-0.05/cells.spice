* The cells of bench overvoltage
* copy
.subckt copy ICPY VSS
.ends
