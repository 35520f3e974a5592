* ------------------------------------------------------------------------------
* accumulator.sp  switched-capacitor accumulator with sign swap and CMFB
* ------------------------------------------------------------------------------

* SUMP goes to the OTA's non-inverting input and SUMN to its inverting input,
* so CSA (on FA after SMPD) feeds OUTP through CIP on SUMN. VCMC drives the
* OTA's common-mode control input, and VCMR is the OTA's reference for it.
* The CMFB capacitors CR are refreshed between VOCM and VCMR while CI is on,
* and shared with CC while AZ is on. Through the hold after reset or a
* discard, where both RST and ARS are on, CC and CR are set directly to
* VOCM - VCMR, so the first transfer after the hold already has its common
* mode.

.subckt accumulator FA FB SUMP SUMN OUTP OUTN VOCM SMPD SMPDB SMPX SMPXB
+ AZ AZB CI CIB TRF TRFB ARS ARSB RST RSTB VDD VSS VCMC VCMR

* --- sampling capacitors -----------------------------------------------------
XCSA    SUMN   CSAL   cap_cmim  w=73.03u l=73.03u                    $ 8.01 pF, top plate on the summing node
XCSB    SUMP   CSBL   cap_cmim  w=73.03u l=73.03u

* --- sampling with sign swap -------------------------------------------------
XMDAN   CSAL   SMPD   FA     VSS    sg13_hv_nmos  w=2u   l=0.5u
XMDAP   CSAL   SMPDB  FA     VDD    sg13_hv_pmos  w=2u   l=0.5u
XMDBN   CSBL   SMPD   FB     VSS    sg13_hv_nmos  w=2u   l=0.5u
XMDBP   CSBL   SMPDB  FB     VDD    sg13_hv_pmos  w=2u   l=0.5u
XMXAN   CSAL   SMPX   FB     VSS    sg13_hv_nmos  w=2u   l=0.5u
XMXAP   CSAL   SMPXB  FB     VDD    sg13_hv_pmos  w=2u   l=0.5u
XMXBN   CSBL   SMPX   FA     VSS    sg13_hv_nmos  w=2u   l=0.5u
XMXBP   CSBL   SMPXB  FA     VDD    sg13_hv_pmos  w=2u   l=0.5u

* --- transfer -----------------------------------------------------------------
XMTN    CSAL   TRF    CSBL   VSS    sg13_hv_nmos  w=2u   l=0.5u
XMTP    CSAL   TRFB   CSBL   VDD    sg13_hv_pmos  w=2u   l=0.5u

* --- integrating capacitors ---------------------------------------------------
XCIP    SUMN   CIOP   cap_cmim  w=25.1u  l=25.1u                     $ 0.95 pF, G g = 8.4 with g = 0.992
XCIN    SUMP   CION   cap_cmim  w=25.1u  l=25.1u
XMCPN   CIOP   CI     OUTP   VSS    sg13_hv_nmos  w=1u   l=0.5u
XMCPP   CIOP   CIB    OUTP   VDD    sg13_hv_pmos  w=1u   l=0.5u
XMCNN   CION   CI     OUTN   VSS    sg13_hv_nmos  w=1u   l=0.5u
XMCNP   CION   CIB    OUTN   VDD    sg13_hv_pmos  w=1u   l=0.5u

* --- accumulator reset --------------------------------------------------------
XMRPN   CIOP   ARS    VOCM   VSS    sg13_hv_nmos  w=1u   l=0.5u
XMRPP   CIOP   ARSB   VOCM   VDD    sg13_hv_pmos  w=1u   l=0.5u
XMRNN   CION   ARS    VOCM   VSS    sg13_hv_nmos  w=1u   l=0.5u
XMRNP   CION   ARSB   VOCM   VDD    sg13_hv_pmos  w=1u   l=0.5u

* --- autozero -----------------------------------------------------------------
XMAPN   OUTP   AZ     SUMN   VSS    sg13_hv_nmos  w=1u   l=0.5u
XMAPP   OUTP   AZB    SUMN   VDD    sg13_hv_pmos  w=1u   l=0.5u
XMANN   OUTN   AZ     SUMP   VSS    sg13_hv_nmos  w=1u   l=0.5u
XMANP   OUTN   AZB    SUMP   VDD    sg13_hv_pmos  w=1u   l=0.5u

* --- summing-node ballast -----------------------------------------------------
* The OTA rails while its loop is open between CI and AZ. When the loop closes
* again, the ballast divides the kick that reaches the summing nodes, and with
* them the floating plates of CS, to keep CSAL and CSBL inside the rails.
XCBP    SUMP   VSS    cap_cmim  w=51.6u  l=51.6u                     $ 4 pF
XCBN    SUMN   VSS    cap_cmim  w=51.6u  l=51.6u

* --- common-mode feedback -----------------------------------------------------
XCCP    VCMC   OUTP   cap_cmim  w=12.9u  l=12.9u                     $ 0.25 pF sense
XCCN    VCMC   OUTN   cap_cmim  w=12.9u  l=12.9u
XCRP    CRPC   CRPO   cap_cmim  w=25.8u  l=25.8u                     $ 1 pF refresh, four times CC to settle within a record
XCRN    CRNC   CRNO   cap_cmim  w=25.8u  l=25.8u
XMKPC   CRPC   AZ     VCMC   VSS    sg13_hv_nmos  w=0.5u l=0.5u     $ VCMC below 1 V, NMOS alone
XMKNC   CRNC   AZ     VCMC   VSS    sg13_hv_nmos  w=0.5u l=0.5u
XMKD    VCMC   AZB    VCMC   VSS    sg13_hv_nmos  w=0.5u l=0.5u     $ takes back the channel charge left on VCMC
XMKPON  CRPO   AZ     OUTP   VSS    sg13_hv_nmos  w=1u   l=0.5u
XMKPOP  CRPO   AZB    OUTP   VDD    sg13_hv_pmos  w=1u   l=0.5u
XMKNON  CRNO   AZ     OUTN   VSS    sg13_hv_nmos  w=1u   l=0.5u
XMKNOP  CRNO   AZB    OUTN   VDD    sg13_hv_pmos  w=1u   l=0.5u
XMFPC   CRPC   CI     VCMR   VSS    sg13_hv_nmos  w=1u   l=0.5u
XMFNC   CRNC   CI     VCMR   VSS    sg13_hv_nmos  w=1u   l=0.5u
XMFPON  CRPO   CI     VOCM   VSS    sg13_hv_nmos  w=1u   l=0.5u
XMFPOP  CRPO   CIB    VOCM   VDD    sg13_hv_pmos  w=1u   l=0.5u
XMFNON  CRNO   CI     VOCM   VSS    sg13_hv_nmos  w=1u   l=0.5u
XMFNOP  CRNO   CIB    VOCM   VDD    sg13_hv_pmos  w=1u   l=0.5u

* --- common-mode preset -------------------------------------------------------
* Two switches in series, on RST and on ARS, so the preset acts in the hold
* alone and never at a record's first sampling, whose kick would drag VOCM
* and be stored. AZ is on through the hold, so the OTA sits in unity feedback
* and the outputs only take its common-mode current error.
XMPVC1  VCMC   RST    PVC    VSS    sg13_hv_nmos  w=0.5u l=0.5u
XMPVC2  PVC    ARS    VCMR   VSS    sg13_hv_nmos  w=0.5u l=0.5u
XMPPN1  OUTP   RST    PPO    VSS    sg13_hv_nmos  w=1u   l=0.5u
XMPPP1  OUTP   RSTB   PPO    VDD    sg13_hv_pmos  w=1u   l=0.5u
XMPPN2  PPO    ARS    VOCM   VSS    sg13_hv_nmos  w=1u   l=0.5u
XMPPP2  PPO    ARSB   VOCM   VDD    sg13_hv_pmos  w=1u   l=0.5u
XMPNN1  OUTN   RST    PNO    VSS    sg13_hv_nmos  w=1u   l=0.5u
XMPNP1  OUTN   RSTB   PNO    VDD    sg13_hv_pmos  w=1u   l=0.5u
XMPNN2  PNO    ARS    VOCM   VSS    sg13_hv_nmos  w=1u   l=0.5u
XMPNP2  PNO    ARSB   VOCM   VDD    sg13_hv_pmos  w=1u   l=0.5u

* --- estimated wire loads -----------------------------------------------------
CWSP    SUMP   VSS    50f
CWSN    SUMN   VSS    50f
CWAL    CSAL   VSS    150f                                           $ with bottom plate of CS
CWBL    CSBL   VSS    150f
CWOP    OUTP   VSS    50f
CWON    OUTN   VSS    50f

.ends accumulator
