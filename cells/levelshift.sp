* ------------------------------------------------------------------------------
* levelshift.sp  VDDD to VDD control shifter, true and complement
* ------------------------------------------------------------------------------

.subckt levelshift IN OUT OUTB VDDD VDD VSS POR HOLD HOLDB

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

* --- hold while VDDD is low ---------------------------------------------------

* POR is high while VDDD is too low to drive the latch. MH2 then pulls N2 to
* HOLD and MH1 pulls N1 to HOLDB, so OUT takes the level of HOLD. That level is
* the line's level in the sequencer's reset, so the latch keeps it as VDDD
* comes up and POR falls.
XMH1   N1     POR    HOLDB  VSS    sg13_hv_nmos w=1u    l=0.45u  ng=1  $ beats a 0.5/1 load with VDD on its gate
XMH2   N2     POR    HOLD   VSS    sg13_hv_nmos w=1u    l=0.45u  ng=1

* --- outputs ------------------------------------------------------------------

* Both outputs are taken from N2, so OUT and OUTB move together. A switch then
* turns on up to 0.5 ns after the other lines turn off, never before, and the
* sequencer's break-before-make gaps survive the shift.
XMN3   OUTB   N2     VSS    VSS    sg13_hv_nmos w=1u    l=0.45u  ng=1
XMP3   OUTB   N2     VDD    VDD    sg13_hv_pmos w=2u    l=0.45u  ng=1
XMN4   OUT    OUTB   VSS    VSS    sg13_hv_nmos w=1u    l=0.45u  ng=1
XMP4   OUT    OUTB   VDD    VDD    sg13_hv_pmos w=2u    l=0.45u  ng=1

.ends levelshift
