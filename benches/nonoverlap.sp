nonoverlap: break-before-make gaps of the routes and the park
* ------------------------------------------------------------------------------
* nonoverlap.sp  whole meter, route and park hand-overs of the first pair
* ------------------------------------------------------------------------------

.include $ROOT/cells/meter.sp
.include $ROOT/benches/stimulator.inc
.include $ROOT/benches/dac.inc

Xmeter vdd vddd 0 snkd snkg clk rstn cath anod outp outn valid meter

Vamplitude  amplitude    0          150u
Vimbalance  imbalance    0          0

* --- thresholds ---------------------------------------------------------------
* A line counts as closing once its NMOS gate passes 10 % of VDD or its PMOS
* gate falls past 90 %, and as open only when both are beyond those levels.
Blow        low          0          v = 0.1*v(vdd)
Bhigh       high         0          v = 0.9*v(vdd)

.option method=gear reltol=1e-4
.save v(xmeter.rta) v(xmeter.rtab) v(xmeter.rtb) v(xmeter.rtbb)
+ v(xmeter.park) v(xmeter.parkb) v(low) v(high)

.control
tran 5u 1.2m uic

* --- cathodic start: park opens, route A closes --------------------------------
meas tran park_off1  when v(xmeter.park)=v(low)   fall=1 td=100u
meas tran parkb_off1 when v(xmeter.parkb)=v(high) rise=1 td=100u
meas tran rta_on1    when v(xmeter.rta)=v(low)    rise=1 td=100u
meas tran rtab_on1   when v(xmeter.rtab)=v(high)  fall=1 td=100u

* --- cathodic end: route A opens, park closes ----------------------------------
meas tran rta_off2   when v(xmeter.rta)=v(low)    fall=1 td=620u
meas tran rtab_off2  when v(xmeter.rtab)=v(high)  rise=1 td=620u
meas tran park_on2   when v(xmeter.park)=v(low)   rise=1 td=620u
meas tran parkb_on2  when v(xmeter.parkb)=v(high) fall=1 td=620u

* --- anodic start: park opens, route B closes ----------------------------------
meas tran park_off3  when v(xmeter.park)=v(low)   fall=1 td=640u
meas tran parkb_off3 when v(xmeter.parkb)=v(high) rise=1 td=640u
meas tran rtb_on3    when v(xmeter.rtb)=v(low)    rise=1 td=640u
meas tran rtbb_on3   when v(xmeter.rtbb)=v(high)  fall=1 td=640u

* --- anodic end: route B opens, park closes ------------------------------------
meas tran rtb_off4   when v(xmeter.rtb)=v(low)    fall=1 td=1170u
meas tran rtbb_off4  when v(xmeter.rtbb)=v(high)  rise=1 td=1170u
meas tran park_on4   when v(xmeter.park)=v(low)   rise=1 td=1170u
meas tran parkb_on4  when v(xmeter.parkb)=v(high) fall=1 td=1170u

* --- gaps ----------------------------------------------------------------------
* Earliest closing edge minus latest opening edge, with min and max written
* out as (a + b -+ |a - b|) / 2.
let on1  = (rta_on1 + rtab_on1 - abs(rta_on1 - rtab_on1))/2
let off1 = (park_off1 + parkb_off1 + abs(park_off1 - parkb_off1))/2
let on2  = (park_on2 + parkb_on2 - abs(park_on2 - parkb_on2))/2
let off2 = (rta_off2 + rtab_off2 + abs(rta_off2 - rtab_off2))/2
let on3  = (rtb_on3 + rtbb_on3 - abs(rtb_on3 - rtbb_on3))/2
let off3 = (park_off3 + parkb_off3 + abs(park_off3 - parkb_off3))/2
let on4  = (park_on4 + parkb_on4 - abs(park_on4 - parkb_on4))/2
let off4 = (rtb_off4 + rtbb_off4 + abs(rtb_off4 - rtbb_off4))/2

let gap_route_close_ns = 1e9*((on1 - off1 + on3 - off3 - abs(on1 - off1 - on3 + off3))/2)
let gap_park_close_ns  = 1e9*((on2 - off2 + on4 - off4 - abs(on2 - off2 - on4 + off4))/2)
let gap_ns = (gap_route_close_ns + gap_park_close_ns - abs(gap_route_close_ns - gap_park_close_ns))/2
print gap_route_close_ns gap_park_close_ns gap_ns
.endc

.end
