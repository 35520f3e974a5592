capbank_alone: CA and CB of the capacitor bank from a 1 MHz AC drive
* ------------------------------------------------------------------------------
* capbank_alone.sp  capacitance of CA and CB, each with the other on VSS
* ------------------------------------------------------------------------------

* Two copies of the bank, so that each capacitor is driven alone and the other
* sits on VSS, which counts their coupling in both.
VCA    DRIVEA  0      dc 0 ac 1
XBANKA DRIVEA  0      0      capbank
VCB    DRIVEB  0      dc 0 ac 1
XBANKB 0       DRIVEB 0      capbank

.control
save i(vca) i(vcb)
ac lin 1 1meg 1meg

* --- capacitance from the drive current -----------------------------------------
let ca = abs(imag(i(vca)))/(2*pi*1e6)
let cb = abs(imag(i(vcb)))/(2*pi*1e6)
let ca_pf = ca*1e12
let cb_pf = cb*1e12
echo "ca_pf = $&ca_pf"
echo "cb_pf = $&cb_pf"

* A bank that is not connected must leave the row without a figure.
if (ca_pf > 1) & (cb_pf > 1)
  let mismatch = abs(ca_pf - cb_pf)/ca_pf*100
  echo "mismatch_pct = $&mismatch"
else
  echo "error: a capacitor of the bank reads below 1 pF"
end
.endc

.end
