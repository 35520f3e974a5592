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
+ [rta_q rtb_q park_q rst_q smpd_q smpx_q az_q ci_q trf_q ars_q valid_q]
+ seq_out

xbrta   RTA   rta_q   VDDD VSS sg13g2_buf_2
xbrtb   RTB   rtb_q   VDDD VSS sg13g2_buf_2
xbpark  PARK  park_q  VDDD VSS sg13g2_buf_2
xbrst   RST   rst_q   VDDD VSS sg13g2_buf_2
xbsmpd  SMPD  smpd_q  VDDD VSS sg13g2_buf_2
xbsmpx  SMPX  smpx_q  VDDD VSS sg13g2_buf_2
xbaz    AZ    az_q    VDDD VSS sg13g2_buf_2
xbci    CI    ci_q    VDDD VSS sg13g2_buf_2
xbtrf   TRF   trf_q   VDDD VSS sg13g2_buf_2
xbars   ARS   ars_q   VDDD VSS sg13g2_buf_2
xbvalid VALID valid_q VDDD VSS sg13g2_buf_4

.ends sequencer
