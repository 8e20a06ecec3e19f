pump up and down current matching over the output range

.param upset=1 dnset=0 bleedon=0

* supply and bias
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ib_vco ib_cp ib_cml1 ib_cml2 ib_cml3 vlo vmid vhi bias
vvco ib_vco 0 0.5
vcml1 ib_cml1 0 0.5
vcml2 ib_cml2 0 0.5
vcml3 ib_cml3 0 0.5

* pfd inputs held low, pump into a stepped source
vref ref 0 0
vfdiv fdiv 0 0
ven en 0 {vdd}
vbleed bleed_en 0 {bleedon*vdd}
vout out 0 0.6
xpc vdd 0 ref fdiv lead out ib_cp en bleed_en pfd_cp

* pump state set in the pfd flops
* A .nodeset on a kit flop's slave latch (net5 follows q, net2 is its complement) is lost in the
* gmin or source stepping that this operating point needs, while .ic holds it through a transient's
* operating point, so each output level is the operating point of a short transient.
.ic v(xpc.xpfd.x1.net5)={upset*vdd} v(xpc.xpfd.x1.net2)={(1-upset)*vdd}
+ v(xpc.xpfd.x2.net5)={dnset*vdd} v(xpc.xpfd.x2.net2)={(1-dnset)*vdd}

* source stepping finds this operating point in less than half the time of gmin stepping
.options gminsteps=0 noopiter klu noinit

.control
let levels = 13
let iup = vector(levels)
let idn = vector(levels)
let ioff = vector(levels)
let half = 0
let run = 0
let k = 0
let level = 0
let current = 0
let up_op = 0
let dn_op = 0
let up_end = 0
let dn_end = 0
let up_low = 0
let up_high = 0
let dn_low = 0
let dn_high = 0

* up flop alone, down flop alone, both clear with the bleed on
while run < 3
  if run = 1
    alterparam upset=0
    alterparam dnset=1
    reset
  end
  if run = 2
    alterparam dnset=0
    alterparam bleedon=1
    reset
  end
  let k = 0
  while k < levels
    let level = 0.3 + 0.05 * k
    alter vout dc = $&level
    * the short run's step limit is its whole length, since only its operating point is read
    if k = levels - 1
      tran 20p 1n
    else
      tran 1p 2p 0 2p
    end

    * current and state at the operating point, and at the last level after 1 ns of free running
    let half = 0.5 * v(vdd)[0]
    let current = i(vout)[0] * 1e6
    let up_op = v(xpc.up)[0]
    let dn_op = v(xpc.dn)[0]
    let up_end = v(xpc.up)[length(time) - 1]
    let dn_end = v(xpc.dn)[length(time) - 1]
    let up_low = up_op lt half or up_end lt half
    let up_high = up_op gt half or up_end gt half
    let dn_low = dn_op lt half or dn_end lt half
    let dn_high = dn_op gt half or dn_end gt half
    if run = 0
      if up_low or dn_high
        echo "Error: up state not held at $&level V: up $&up_op, $&up_end V, dn $&dn_op, $&dn_end V"
        quit 1
      end
      let iup[k] = current
    end
    if run = 1
      if up_high or dn_low
        echo "Error: down state not held at $&level V: up $&up_op, $&up_end V, dn $&dn_op, $&dn_end V"
        quit 1
      end
      let idn[k] = -current
    end
    if run = 2
      if up_high or dn_high
        echo "Error: idle state not held at $&level V: up $&up_op, $&up_end V, dn $&dn_op, $&dn_end V"
        quit 1
      end
      let ioff[k] = -current
    end
    destroy $curplot
    let k = k + 1
  end
  let run = run + 1
end

* a pump that is off in both directions has no mismatch to speak of
let both = iup + idn
let both_low = vecmin(both)
if both_low < 40
  echo "pump current missing: up and down sum to $&both_low uA"
  quit 1
end

let spread = 200 * abs(iup - idn) / both
let worst = vecmax(spread)
let iup_mid = iup[6]
let idn_mid = idn[6]
let ioff_mid = ioff[6]
let ioff_drop = 100 * (ioff_mid - ioff[0]) / ioff_mid
echo "updn_pct = $&worst"
echo "iup_ua = $&iup_mid"
echo "idn_ua = $&idn_mid"
echo "ioff_ua = $&ioff_mid"
echo "ioff_drop_pct = $&ioff_drop"
.endc

.end
