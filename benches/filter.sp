loop filter bench

vdd vdd 0 {vdd}
xbias vdd 0 0 ib_vco ib_cp ib_cml1 ib_cml2 ib_cml3 vlo vmid vhi bias
vvco ib_vco 0 0.5
vcp ib_cp 0 0.5
vcml1 ib_cml1 0 0.5
vcml2 ib_cml2 0 0.5
vcml3 ib_cml3 0 0.5

* control levels through kit inverters
vsel0_drive sel0_drive 0 pwl(0 0 0.5u 0 0.50004u {vdd})
vsel1_drive sel1_drive 0 pwl(0 {vdd} 0.5u {vdd} 0.50004u 0)
vlow low 0 0
xsel0 sel0 sel0_drive vdd 0 sg13g2_inv_1
xsel1 sel1 sel1_drive vdd 0 sg13g2_inv_1
xcal cal low vdd 0 sg13g2_inv_1
xcal_n cal_n vdd vdd 0 sg13g2_inv_1
xsel_n sel_n low vdd 0 sg13g2_inv_1

* preset from vlo to vhi
* each filter drives an oscillator core whose tank nodes are held at vdd
xpreset vdd 0 in vctrl cal sel0 sel1 vlo vmid vhi lpf
xvco vdd 0 vdd vdd vctrl vco_bias vco_core
ivco vdd vco_bias 100u

* preset from vhi down to vmid
xdown vdd 0 down_in down_vctrl cal low sel0 vlo vmid vhi lpf
xvco_down vdd 0 vdd vdd down_vctrl vco_bias_down vco_core
ivco_down vdd vco_bias_down 100u

* impedance, switch off
xac vdd 0 ac_in ac_vctrl cal_n sel_n sel_n vlo vmid vhi lpf
xvco_ac vdd 0 vdd vdd ac_vctrl vco_bias_ac vco_core
ivco_ac vdd vco_bias_ac 100u
iac 0 ac_in dc 0 ac 1
* the hold conductance is taken out of the measured admittance below
rhold ac_in vmid 10meg

* leakage with the switch off, at both ends of the control range
xleak_lo vdd 0 leak_lo leak_lo_vctrl cal_n sel_n sel_n vlo vmid vhi lpf
vleak_lo leak_lo 0 0.3
xleak_hi vdd 0 leak_hi leak_hi_vctrl cal_n sel_n sel_n vlo vmid vhi lpf
vleak_hi leak_hi 0 0.9

.control
op
let leak_lo = abs(i(vleak_lo))
let leak_hi = abs(i(vleak_hi))
let leak = leak_lo > leak_hi ? leak_lo : leak_hi
let leak_na = leak * 1e9
echo "leak_na = $&leak_na"

* branch time constants from the node ratios
ac dec 50 1k 1g
let zero_phase = ph(v(xac.zero) / v(ac_in))
let third_phase = ph(v(ac_vctrl) / v(ac_in))
let gain = mag(v(ac_vctrl))
let phase = 180 / pi * ph(v(ac_vctrl))
meas ac zero_frequency when zero_phase=-0.785398 cross=1
meas ac third_frequency when third_phase=-0.785398 cross=1
meas ac gain_1mhz find gain at=1e6
meas ac phase_1mhz find phase at=1e6
let tau_zero = 1 / (2 * pi * zero_frequency)
let tau_third = 1 / (2 * pi * third_frequency)
let zero_khz = zero_frequency / 1e3
let third_mhz = third_frequency / 1e6
let z_1mhz = gain_1mhz / 1e3
set tau_zero = $&tau_zero
set tau_third = $&tau_third
echo "zero_khz = $&zero_khz"
echo "r3c3_mhz = $&third_mhz"
echo "z_1mhz_kohm = $&z_1mhz"
echo "phase_1mhz_deg = $&phase_1mhz"

* poles of vctrl over the input current: roots of a0 + a1 s + a2 s^2
ac lin 1 10k 10k
let s = 2 * pi * frequency * j(1)
let reduced = (1 + s * $tau_zero) * (1 + s * $tau_third) * (1 / v(ac_in) - 1e-7) / s
let a0 = real(reduced)
set a0 = $&a0
ac lin 1 3meg 3meg
let omega = 2 * pi * real(frequency)
let s = omega * j(1)
let reduced = (1 + s * $tau_zero) * (1 + s * $tau_third) * (1 / v(ac_in) - 1e-7) / s
let a1 = imag(reduced) / omega
let a2 = ($a0 - real(reduced)) / omega^2
let root = sqrt(a1^2 - 4 * $a0 * a2)
let pole2_mhz = (a1 - root) / (2 * a2) / (2 * pi * 1e6)
let pole3_mhz = (a1 + root) / (2 * a2) / (2 * pi * 1e6)
let c_total_pf = $a0 * 1e12
echo "c_total_pf = $&c_total_pf"
echo "pole2_mhz = $&pole2_mhz"
echo "pole3_mhz = $&pole3_mhz"

* preset from vlo to vhi
tran 5n 8u
meas tran vhi_end find v(vhi) at=7.9u
let target = vhi_end - 6e-3
meas tran zero_settled when v(xpreset.zero)=$&target rise=1
meas tran vctrl_settled when v(vctrl)=$&target rise=1
let settled = zero_settled > vctrl_settled ? zero_settled : vctrl_settled
let settle_us = (settled - 0.5u) * 1e6
echo "settle_us = $&settle_us"
meas tran vmid_end find v(vmid) at=7.9u
let target = vmid_end + 6e-3
meas tran down_settled when v(xdown.zero)=$&target fall=1
let down_settle_us = (down_settled - 0.5u) * 1e6
echo "down_settle_us = $&down_settle_us"

.endc
.end
