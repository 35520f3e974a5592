* ------------------------------------------------------------------------------
* nonoverlap.sp  break-before-make of the route and park lines
* ------------------------------------------------------------------------------

.subckt nonoverlap RTA_REQ RTB_REQ PARK_REQ RTA RTB PARK VDDD VSS

* --- delayed copies of the lines ----------------------------------------------
* Each of RTA, RTB and PARK may close only when the delayed copies of the
* other two show them open, and it opens at once with its request. The delay
* is an RC between two inverters rather than a chain of delay cells, because
* such a chain long enough for the gap took more than half of the simulation
* time of a whole-chain run.
xirta   rta_n   RTA     VDDD VSS sg13g2_inv_1
XRrta   rta_n   rta_rc  VSS      rhigh     w=0.5u l=20u       $ 59 kOhm
XCrta   rta_rc  VSS              cap_cmim  w=7u   l=7u        $ 74 fF, 4.4 ns
xorta   rta_d   rta_rc  VDDD VSS sg13g2_inv_1

xirtb   rtb_n   RTB     VDDD VSS sg13g2_inv_1
XRrtb   rtb_n   rtb_rc  VSS      rhigh     w=0.5u l=20u
XCrtb   rtb_rc  VSS              cap_cmim  w=7u   l=7u
xortb   rtb_d   rtb_rc  VDDD VSS sg13g2_inv_1

xipark  park_n  PARK    VDDD VSS sg13g2_inv_1
XRpark  park_n  park_rc VSS      rhigh     w=0.5u l=20u
XCpark  park_rc VSS              cap_cmim  w=7u   l=7u
xopark  park_d  park_rc VDDD VSS sg13g2_inv_1

* --- gating -------------------------------------------------------------------
xnrta   rta_ok  rtb_d   park_d  VDDD VSS sg13g2_nor2_1
xnrtb   rtb_ok  rta_d   park_d  VDDD VSS sg13g2_nor2_1
xnpark  park_ok rta_d   rtb_d   VDDD VSS sg13g2_nor2_1

xarta   rta_g   RTA_REQ  rta_ok  VDDD VSS sg13g2_and2_1
xartb   rtb_g   RTB_REQ  rtb_ok  VDDD VSS sg13g2_and2_1
xapark  park_g  PARK_REQ park_ok VDDD VSS sg13g2_and2_1

* --- outputs to the level shifters --------------------------------------------
xbrta   RTA     rta_g   VDDD VSS sg13g2_buf_2
xbrtb   RTB     rtb_g   VDDD VSS sg13g2_buf_2
xbpark  PARK    park_g  VDDD VSS sg13g2_buf_2

.ends nonoverlap
