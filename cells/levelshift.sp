* ------------------------------------------------------------------------------
* levelshift.sp  VDDD to VDD control shifter, true and complement
* ------------------------------------------------------------------------------

.subckt levelshift IN OUT OUTB VDDD VDD VSS

* --- input inverter -----------------------------------------------------------

XMNI   INB    IN     VSS    VSS    sg13_hv_nmos w=1u    l=0.45u  ng=1
XMPI   INB    IN     VDDD   VDDD   sg13_hv_pmos w=3u    l=0.45u  ng=1

* --- latch --------------------------------------------------------------------

* Wide inputs against long, narrow loads, so that 1.08 V of gate drive at ss,
* 0 C still overcomes a load with the whole VDD on its gate.
XMN1   N1     IN     VSS    VSS    sg13_hv_nmos w=4u    l=0.45u  ng=2
XMN2   N2     INB    VSS    VSS    sg13_hv_nmos w=4u    l=0.45u  ng=2
XMP1   N1     N2     VDD    VDD    sg13_hv_pmos w=0.5u  l=1u     ng=1
XMP2   N2     N1     VDD    VDD    sg13_hv_pmos w=0.5u  l=1u     ng=1

* --- outputs ------------------------------------------------------------------

* Both outputs are taken from N2, so OUT and OUTB move together. A switch then
* turns on up to 0.5 ns after the other lines turn off, never before, and the
* sequencer's break-before-make gaps survive the shift.
XMN3   OUTB   N2     VSS    VSS    sg13_hv_nmos w=1u    l=0.45u  ng=1
XMP3   OUTB   N2     VDD    VDD    sg13_hv_pmos w=2u    l=0.45u  ng=1
XMN4   OUT    OUTB   VSS    VSS    sg13_hv_nmos w=1u    l=0.45u  ng=1
XMP4   OUT    OUTB   VDD    VDD    sg13_hv_pmos w=2u    l=0.45u  ng=1

.ends levelshift
