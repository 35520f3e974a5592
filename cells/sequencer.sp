* ------------------------------------------------------------------------------
* sequencer.sp  ngspice view of the sequencer logic
* ------------------------------------------------------------------------------

.subckt sequencer CLK RSTN CATH ANOD RTA RTB PARK RST SMPD SMPX AZ CI TRF ARS
+ VALID VDDD VSS

* --- inputs -------------------------------------------------------------------

.model seq_in adc_bridge (in_low={vddd/2} in_high={vddd/2})

ain [CLK RSTN CATH ANOD] [d_clk d_rstn d_cath d_anod] seq_in

* --- logic --------------------------------------------------------------------

* build/sequencer.vvp comes from rtl/sequencer.sv (make seq)
.model seq_logic d_cosim (simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"])

alogic [d_clk d_rstn d_cath d_anod]
+ [d_rta d_rtb d_park d_rst d_smpd d_smpx d_az d_ci d_trf d_ars d_valid]
+ seq_logic

* --- outputs ------------------------------------------------------------------

.model seq_out dac_bridge (out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=1n t_fall=1n)

aout [d_rta d_rtb d_park d_rst d_smpd d_smpx d_az d_ci d_trf d_ars d_valid]
+ [rta_req rtb_req park_req rst_q smpd_q smpx_q az_q ci_q trf_q ars_q valid_q]
+ seq_out

xbrst   RST   rst_q   VDDD VSS sg13g2_buf_2
xbsmpd  SMPD  smpd_q  VDDD VSS sg13g2_buf_2
xbsmpx  SMPX  smpx_q  VDDD VSS sg13g2_buf_2
xbaz    AZ    az_q    VDDD VSS sg13g2_buf_2
xbci    CI    ci_q    VDDD VSS sg13g2_buf_2
xbtrf   TRF   trf_q   VDDD VSS sg13g2_buf_2
xbars   ARS   ars_q   VDDD VSS sg13g2_buf_2
xbvalid VALID valid_q VDDD VSS sg13g2_buf_4

* --- route non-overlap --------------------------------------------------------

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

xnrta   rta_ok  rtb_d   park_d  VDDD VSS sg13g2_nor2_1
xnrtb   rtb_ok  rta_d   park_d  VDDD VSS sg13g2_nor2_1
xnpark  park_ok rta_d   rtb_d   VDDD VSS sg13g2_nor2_1

xarta   rta_g   rta_req  rta_ok  VDDD VSS sg13g2_and2_1
xartb   rtb_g   rtb_req  rtb_ok  VDDD VSS sg13g2_and2_1
xapark  park_g  park_req park_ok VDDD VSS sg13g2_and2_1

xbrta   RTA     rta_g   VDDD VSS sg13g2_buf_2
xbrtb   RTB     rtb_g   VDDD VSS sg13g2_buf_2
xbpark  PARK    park_g  VDDD VSS sg13g2_buf_2

.ends sequencer
