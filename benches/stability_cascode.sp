stability: loop gain of the sink and copy cascode loops
* ------------------------------------------------------------------------------
* stability_cascode.sp  sink and copy cascode loop gain
* ------------------------------------------------------------------------------

.include $ROOT/benches/dac.inc

* Four independent stages: the sink loop and the copy loop, each broken at
* its amplifier's inverting input, at 15 uA and at 150 uA. The electrode is
* RS from a rail set for the drain level, and ICPY sits on a capacitor level.

* --- supplies and references --------------------------------------------------
VDD    VDD    0      {vdd}
VRS    VRSRC  0      {0.1*vdd}
VPARK  PARK   0      0
VPARKB PARKB  0      {vdd}
VRL1   RAIL1  0      3.55
VRL2   RAIL2  0      3.2
VCP1   CAP1   0      2.9
VCP2   CAP2   0      2.4

* --- sink loop at 15 uA -------------------------------------------------------
IDAC1  VDD    IDAC1  1.5u
XDAC1  SNKG1  IDAC1  0      0      dac
RREF1  VRSRC  VREFX1 100k
IBS1   VDD    IBS1   1u
IBC1   VDD    IBC1   1u
RS1    RAIL1  SNKD1  10k
XSNK1  SNKD1  SNKG1  VXS1   GCS1   VREFX1 PARK PARKB VDD 0 sink
XCPY1  CAP1   SNKG1  VXS1   VXC1   GCC1   VREFX1 PARK PARKB VDD 0 copy
VBRK1  INN1   VXS1   dc 0 ac 1
VAMP1  VDD    VDDA1  0
XAMS1  GCS1   VREFX1 INN1   IBS1   VDDA1  0      rcamp
XAMC1  GCC1   VXS1   VXC1   IBC1   VDD    0      rcamp

* --- copy loop at 15 uA -------------------------------------------------------
IDAC2  VDD    IDAC2  1.5u
XDAC2  SNKG2  IDAC2  0      0      dac
RREF2  VRSRC  VREFX2 100k
IBS2   VDD    IBS2   1u
IBC2   VDD    IBC2   1u
RS2    RAIL1  SNKD2  10k
XSNK2  SNKD2  SNKG2  VXS2   GCS2   VREFX2 PARK PARKB VDD 0 sink
XCPY2  CAP1   SNKG2  VXS2   VXC2   GCC2   VREFX2 PARK PARKB VDD 0 copy
VBRK2  INN2   VXC2   dc 0 ac 1
XAMS2  GCS2   VREFX2 VXS2   IBS2   VDD    0      rcamp
XAMC2  GCC2   VXS2   INN2   IBC2   VDD    0      rcamp

* --- sink loop at 150 uA ------------------------------------------------------
IDAC3  VDD    IDAC3  15u
XDAC3  SNKG3  IDAC3  0      0      dac
RREF3  VRSRC  VREFX3 100k
IBS3   VDD    IBS3   1u
IBC3   VDD    IBC3   1u
RS3    RAIL2  SNKD3  10k
XSNK3  SNKD3  SNKG3  VXS3   GCS3   VREFX3 PARK PARKB VDD 0 sink
XCPY3  CAP2   SNKG3  VXS3   VXC3   GCC3   VREFX3 PARK PARKB VDD 0 copy
VBRK3  INN3   VXS3   dc 0 ac 1
XAMS3  GCS3   VREFX3 INN3   IBS3   VDD    0      rcamp
XAMC3  GCC3   VXS3   VXC3   IBC3   VDD    0      rcamp

* --- copy loop at 150 uA ------------------------------------------------------
IDAC4  VDD    IDAC4  15u
XDAC4  SNKG4  IDAC4  0      0      dac
RREF4  VRSRC  VREFX4 100k
IBS4   VDD    IBS4   1u
IBC4   VDD    IBC4   1u
RS4    RAIL2  SNKD4  10k
XSNK4  SNKD4  SNKG4  VXS4   GCS4   VREFX4 PARK PARKB VDD 0 sink
XCPY4  CAP2   SNKG4  VXS4   VXC4   GCC4   VREFX4 PARK PARKB VDD 0 copy
VBRK4  INN4   VXC4   dc 0 ac 1
XAMS4  GCS4   VREFX4 VXS4   IBS4   VDD    0      rcamp
XAMC4  GCC4   VXS4   INN4   IBC4   VDD    0      rcamp

.control
save v(inn1) v(vxs1) v(inn2) v(vxc2) v(inn3) v(vxs3) v(inn4) v(vxc4)
+ v(snkd1) v(snkd3) v(gcs1) v(gcs3) v(gcc2) v(gcc4) i(vamp1)
op

* --- operating point ----------------------------------------------------------
* The amplifier current adds its IBIAS source to its own supply pin.
let iamp = (i(vamp1) + 1u)*1e6
echo "iamp_ua = $&iamp"
echo "snkd_15u_v = $&v(snkd1)"
echo "snkd_150u_v = $&v(snkd3)"
echo "gcs_15u_v = $&v(gcs1)"
echo "gcs_150u_v = $&v(gcs3)"
echo "gcc_15u_v = $&v(gcc2)"
echo "gcc_150u_v = $&v(gcc4)"

* --- loop gain ----------------------------------------------------------------
ac dec 40 1 1g
let lg_sink_15u  = -v(vxs1)/v(inn1)
let lg_copy_15u  = -v(vxc2)/v(inn2)
let lg_sink_150u = -v(vxs3)/v(inn3)
let lg_copy_150u = -v(vxc4)/v(inn4)

* --- phase margin at the first unity crossing ---------------------------------
* A loop that never falls through unity leaves its margin unprinted, so the
* row fails instead of reading 180 degrees.

let gain_db = db(lg_sink_15u)
let phase_deg = 180/pi*cph(lg_sink_15u)
let dc_db = gain_db[0]
echo "dcgain_sink_15u_db = $&dc_db"
let ugf_sink_15u_hz = -1
meas ac ugf_sink_15u_hz when gain_db=0 fall=1
if ugf_sink_15u_hz > 0
  meas ac phase_sink_15u_deg find phase_deg at=ugf_sink_15u_hz
  let pm = 180 + phase_sink_15u_deg
  echo "pm_sink_15u_deg = $&pm"
else
  echo "error: sink_15u loop gain never crosses unity"
end

let gain_db = db(lg_copy_15u)
let phase_deg = 180/pi*cph(lg_copy_15u)
let dc_db = gain_db[0]
echo "dcgain_copy_15u_db = $&dc_db"
let ugf_copy_15u_hz = -1
meas ac ugf_copy_15u_hz when gain_db=0 fall=1
if ugf_copy_15u_hz > 0
  meas ac phase_copy_15u_deg find phase_deg at=ugf_copy_15u_hz
  let pm = 180 + phase_copy_15u_deg
  echo "pm_copy_15u_deg = $&pm"
else
  echo "error: copy_15u loop gain never crosses unity"
end

let gain_db = db(lg_sink_150u)
let phase_deg = 180/pi*cph(lg_sink_150u)
let dc_db = gain_db[0]
echo "dcgain_sink_150u_db = $&dc_db"
let ugf_sink_150u_hz = -1
meas ac ugf_sink_150u_hz when gain_db=0 fall=1
if ugf_sink_150u_hz > 0
  meas ac phase_sink_150u_deg find phase_deg at=ugf_sink_150u_hz
  let pm = 180 + phase_sink_150u_deg
  echo "pm_sink_150u_deg = $&pm"
else
  echo "error: sink_150u loop gain never crosses unity"
end

let gain_db = db(lg_copy_150u)
let phase_deg = 180/pi*cph(lg_copy_150u)
let dc_db = gain_db[0]
echo "dcgain_copy_150u_db = $&dc_db"
let ugf_copy_150u_hz = -1
meas ac ugf_copy_150u_hz when gain_db=0 fall=1
if ugf_copy_150u_hz > 0
  meas ac phase_copy_150u_deg find phase_deg at=ugf_copy_150u_hz
  let pm = 180 + phase_copy_150u_deg
  echo "pm_copy_150u_deg = $&pm"
else
  echo "error: copy_150u loop gain never crosses unity"
end
.endc

.end
