* ------------------------------------------------------------------------------
* follower.sp  isolated NMOS source follower with current sink
* ------------------------------------------------------------------------------

.subckt follower IN OUT IBIAS VDD VSS

* --- follower -----------------------------------------------------------------
* The p-well is tied to OUT to remove the body effect, which would otherwise
* change the gain by several percent between the two read levels.
XMF     VDD    IN     OUT    OUT    sg13_hv_nmos  w=200u l=1u   ng=20  $ weak inversion, Vgs 0.55 V at ss 0 C
XISO    OUT    VDD    VSS           isolbox       w=40u  l=16u         $ well of XMF

* --- sink ---------------------------------------------------------------------
XMB     IBIAS  IBIAS  VSS    VSS    sg13_hv_nmos  w=20u  l=2u   ng=2   $ 1 uA diode
XMS     OUT    IBIAS  VSS    VSS    sg13_hv_nmos  w=20u  l=2u   ng=2   $ Vdsat below 0.1 V

.ends follower
