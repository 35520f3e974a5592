* ------------------------------------------------------------------------------
* copywell.sp  isolated well of the copy cascode, junctions only
* ------------------------------------------------------------------------------

* The drawn copy holds this well, but signoff's LVS cannot compare isolbox and
* Magic cannot extract it. The well's junctions and leakage are therefore
* simulated from this schematic-only leaf, placed beside every copy.

.subckt copywell VXC VDD VSS
XWC    VXC    VDD    VSS         isolbox      w=8u   l=7u           $ MCC well
.ends copywell
