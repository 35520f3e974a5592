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
* other two show them open, and it opens at once with its request. Eight delay
* cells give a gap of about 3 ns at every corner.
xdrta1  rta_d1  RTA     VDDD VSS sg13g2_dlygate4sd3_1
xdrta2  rta_d2  rta_d1  VDDD VSS sg13g2_dlygate4sd3_1
xdrta3  rta_d3  rta_d2  VDDD VSS sg13g2_dlygate4sd3_1
xdrta4  rta_d4  rta_d3  VDDD VSS sg13g2_dlygate4sd3_1
xdrta5  rta_d5  rta_d4  VDDD VSS sg13g2_dlygate4sd3_1
xdrta6  rta_d6  rta_d5  VDDD VSS sg13g2_dlygate4sd3_1
xdrta7  rta_d7  rta_d6  VDDD VSS sg13g2_dlygate4sd3_1
xdrta8  rta_d   rta_d7  VDDD VSS sg13g2_dlygate4sd3_1

xdrtb1  rtb_d1  RTB     VDDD VSS sg13g2_dlygate4sd3_1
xdrtb2  rtb_d2  rtb_d1  VDDD VSS sg13g2_dlygate4sd3_1
xdrtb3  rtb_d3  rtb_d2  VDDD VSS sg13g2_dlygate4sd3_1
xdrtb4  rtb_d4  rtb_d3  VDDD VSS sg13g2_dlygate4sd3_1
xdrtb5  rtb_d5  rtb_d4  VDDD VSS sg13g2_dlygate4sd3_1
xdrtb6  rtb_d6  rtb_d5  VDDD VSS sg13g2_dlygate4sd3_1
xdrtb7  rtb_d7  rtb_d6  VDDD VSS sg13g2_dlygate4sd3_1
xdrtb8  rtb_d   rtb_d7  VDDD VSS sg13g2_dlygate4sd3_1

xdpark1 park_d1 PARK    VDDD VSS sg13g2_dlygate4sd3_1
xdpark2 park_d2 park_d1 VDDD VSS sg13g2_dlygate4sd3_1
xdpark3 park_d3 park_d2 VDDD VSS sg13g2_dlygate4sd3_1
xdpark4 park_d4 park_d3 VDDD VSS sg13g2_dlygate4sd3_1
xdpark5 park_d5 park_d4 VDDD VSS sg13g2_dlygate4sd3_1
xdpark6 park_d6 park_d5 VDDD VSS sg13g2_dlygate4sd3_1
xdpark7 park_d7 park_d6 VDDD VSS sg13g2_dlygate4sd3_1
xdpark8 park_d  park_d7 VDDD VSS sg13g2_dlygate4sd3_1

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
