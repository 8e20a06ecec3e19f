pump up and down current matching over the output range

.param upon=0 dnon=0 bleedon=0

* supply and bias
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ib_vco ib_cp ib_cml1 ib_cml2 ib_cml3 vlo vmid vhi bias
vvco ib_vco 0 0.5
vcml1 ib_cml1 0 0.5
vcml2 ib_cml2 0 0.5
vcml3 ib_cml3 0 0.5

* static levels through the pfd output stage
vupi upi 0 {upon*vdd}
vdni dni 0 {dnon*vdd}
xd1 upa upi vdd 0 sg13g2_inv_2
xd2 up upa vdd 0 sg13g2_inv_4
xd3 upt upa vdd 0 sg13g2_inv_2
xd4 upb upt vdd 0 sg13g2_inv_4
xd5 dna dni vdd 0 sg13g2_inv_2
xd6 dn dna vdd 0 sg13g2_inv_4
xd7 dnt dna vdd 0 sg13g2_inv_2
xd8 dnb dnt vdd 0 sg13g2_inv_4

* pump into a swept source
ven en 0 {vdd}
vbleed bleed_en 0 {bleedon*vdd}
vout out 0 0.6
xdut vdd 0 up upb dn dnb out ib_cp en bleed_en cp

.control
alterparam upon=1
reset
dc vout 0.3 0.9 0.05
let iup = i(vout) * 1e6

alterparam upon=0
alterparam dnon=1
reset
dc vout 0.3 0.9 0.05
let idn = -i(vout) * 1e6

alterparam dnon=0
alterparam bleedon=1
reset
dc vout 0.3 0.9 0.05
let ioff = -i(vout) * 1e6

* a pump that is off in both directions has no mismatch to speak of
let both = dc1.iup + dc2.idn
let both_low = vecmin(both)
if both_low < 40
  echo "pump current missing: up and down sum to $&both_low uA"
  quit 1
end

let spread = 200 * abs(dc1.iup - dc2.idn) / both
let worst = vecmax(spread)
let iup_mid = dc1.iup[6]
let idn_mid = dc2.idn[6]
let ioff_mid = dc3.ioff[6]
let ioff_drop = 100 * (ioff_mid - dc3.ioff[0]) / ioff_mid
echo "updn_pct = $&worst"
echo "iup_ua = $&iup_mid"
echo "idn_ua = $&idn_mid"
echo "ioff_ua = $&ioff_mid"
echo "ioff_drop_pct = $&ioff_drop"
.endc

.end
