* The cells of bench ratio
* copy, extracted by Magic
.subckt copy ICPY VSS
.ends
* sink
.subckt sink SNKD VSS
.ends
