bias cell bench

* supplies
vdd vdd 0 {vdd}
vpd pd 0 0

* outputs held at a diode level
.param vload=0.5
xdut vdd 0 pd ib_vco ib_cp ib_cml1 ib_cml2 ib_cml3 vlo vmid vhi bias
vvco ib_vco 0 {vload}
vcp ib_cp 0 {vload}
vcml1 ib_cml1 0 {vload}
vcml2 ib_cml2 0 {vload}
vcml3 ib_cml3 0 {vload}
cvlo vlo 0 50f
cvmid vmid 0 50f
cvhi vhi 0 50f

* filter R1 geometry, for the product of pump current and R1
xr1 r1 0 0 rppd w=1u l=52.35u m=1 b=0
vr1 r1 0 0.1

* powered down copy
vdd_off vdd_off 0 {vdd}
xoff vdd_off 0 vdd_off off_vco off_cp off_cml1 off_cml2 off_cml3 off_lo off_mid off_hi bias
voff1 off_vco 0 {vload}
voff2 off_cp 0 {vload}
voff3 off_cml1 0 {vload}
voff4 off_cml2 0 {vload}
voff5 off_cml3 0 {vload}

* copy started by a supply ramp
vdd_ramp vdd_ramp 0 pwl(0 0 1u {vdd})
xramp vdd_ramp 0 0 ramp_vco ramp_cp ramp_cml1 ramp_cml2 ramp_cml3 ramp_lo ramp_mid ramp_hi bias
vramp ramp_vco 0 {vload}
vramp2 ramp_cp 0 {vload}
vramp3 ramp_cml1 0 {vload}
vramp4 ramp_cml2 0 {vload}
vramp5 ramp_cml3 0 {vload}

* copy woken from power-down
vpd_wake pd_wake 0 pwl(0 {vdd} 2u {vdd} 2.00005u 0)
xwake vdd 0 pd_wake wake_vco wake_cp wake_cml1 wake_cml2 wake_cml3 wake_lo wake_mid wake_hi bias
vwake wake_vco 0 {vload}
vwake2 wake_cp 0 {vload}
vwake3 wake_cml1 0 {vload}
vwake4 wake_cml2 0 {vload}
vwake5 wake_cml3 0 {vload}

.control
op
let supply = v(vdd)
let ib_vco = i(vvco) * 1e6
let ib_cp = i(vcp) * 1e6
let ib_cml1 = i(vcml1) * 1e6
let ib_cml2 = i(vcml2) * 1e6
let ib_cml3 = i(vcml3) * 1e6
let delivered = ib_vco + ib_cp + ib_cml1 + ib_cml2 + ib_cml3
let total = -i(vdd) * 1e6
let power = total * supply * 1e-3
let overhead = total - delivered
let r1 = 0.1 / (-i(vr1))
let icp_r1 = 5 * ib_cp * r1 * 1e-3
let vr = v(xdut.vr)
let standby = -i(vdd_off) - i(voff1) - i(voff2) - i(voff3) - i(voff4) - i(voff5)
let standby = standby * 1e6
echo "ib_vco_ua = $&ib_vco"
echo "ib_cp_ua = $&ib_cp"
echo "ib_cml1_ua = $&ib_cml1"
echo "ib_cml2_ua = $&ib_cml2"
echo "ib_cml3_ua = $&ib_cml3"
echo "vr_v = $&vr"
echo "vlo_v = $&v(vlo)"
echo "vmid_v = $&v(vmid)"
echo "vhi_v = $&v(vhi)"
echo "icp_r1_mv = $&icp_r1"
echo "power_mw = $&power"
echo "overhead_ua = $&overhead"
echo "pd_supply_ua = $&standby"

* output compliance
set nominal = ( $&ib_vco $&ib_cp $&ib_cml1 $&ib_cml2 $&ib_cml3 )
set sources = ( vvco vcp vcml1 vcml2 vcml3 )
set compliance = 0
foreach level 0.4 0.7
  alterparam vload = $level
  reset
  op
  let index = 1
  foreach source $sources
    let change = 100 * abs(i($source) * 1e6 / $nominal[$&index] - 1)
    if change > $compliance
      set compliance = $&change
    end
    let index = index + 1
  end
end
echo "compliance_pct = $compliance"
alterparam vload = 0.5
reset

* start-up and wake-up
tran 5n 6u
let settled = 0.95e-6 * $nominal[1]
meas tran startup_time when i(vramp)=$&settled cross=1
meas tran wake_time when i(vwake)=$&settled cross=1
let startup_us = startup_time * 1e6
let wake_us = (wake_time - 2u) * 1e6
echo "startup_us = $&startup_us"
echo "wake_us = $&wake_us"

.endc
.end
