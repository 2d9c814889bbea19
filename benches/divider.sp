tultank divider: highest input frequency divided by 8 at the tank's smallest amplitude, and self-oscillation
.param fin=2.1e9 drive=0 damping=0
.csparam vdd={vdd}
.csparam ftank={ftank}
.csparam amp={amp}
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

xdut tankp tankn divout nbias en vdd 0 tultank_divider

* SUPPLY AND ENABLE
vsupply vdd 0 {vdd}
venable enable 0 {vdd}
renable enable en 200

* TANK SOURCE
* At resonance the tank is its parallel resistance, Q times 2 pi f L, about 314 ohm differential for the
* 2 nH, Q 10 inductor at 2.5 GHz. Each pin is driven through half of it from a sine about the tank's
* common mode. The control section sets drive so that the pins carry amp at fin.
vsourcep sourcep 0 dc {tankcm} ac 0.5 sin({tankcm} {drive / 2} {fin} 0 {damping} 0)
vsourcen sourcen 0 dc {tankcm} ac 0.5 180 sin({tankcm} {drive / 2} {fin} 0 {damping} 180)
rsourcep sourcep tankp 157
rsourcen sourcen tankn 157

* BIAS DIODE
* The reference finger of the bias block, fed at the corner's IREF like the macro's pin
vrefsupply refsupply 0 {vdd}
iref refsupply iref {iref}
rrefsource refsupply iref 1meg
crefsource iref 0 1p
xdiode iref nbias 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xlink iref nbias 0 rppd w=0.5u l=0.5u

* DIVOUT LOAD
xnextcell nextcell divout vdd 0 sg13g2_inv_1
cdivout divout 0 20f

.control
set num_threads=1
let half = vdd / 2

* SEARCH
* The grid climbs from the tank's lowest frequency in 500 MHz steps up to the first frequency that
* fails, and three halvings of that step follow, in 16 runs at most. A run settles for 24 input
* periods (the divider locks by its second DIVOUT edge) and must then show nine DIVOUT rising edges,
* each 8 input periods after the one before within a quarter period.
set low = 0
set high = 0
set next = 2.1e9
set halvings = 0
set runs = 0
while $runs lt 16
  let frequency = $next
  let period = 1 / frequency
  let tstart = 24 * period
  let tstop = 97 * period
  let tmax = period / 21

  * drive for amp at the pins
  alterparam fin = $&frequency
  alterparam drive = 0
  alterparam damping = 0
  reset
  ac lin 1 $&frequency $&frequency
  let gain = mag(v(tankp) - v(tankn))
  let drive = amp / gain
  alterparam drive = $&drive
  reset
  save v(divout)
  tran $&tmax $&tstop 0 $&tmax

  * every DIVOUT period in the window
  meas tran level_high max v(divout) from=$&tstart to=$&tstop
  meas tran level_low min v(divout) from=$&tstart to=$&tstop
  let pass = (level_high gt 0.9 * vdd) * (level_low lt 0.1 * vdd)
  let previous = tstart
  foreach edges 1 2 3 4 5 6 7 8 9
    let edge = -1
    meas tran edge when v(divout)=$&half rise=$edges td=$&tstart
    let gap = (edge - previous) / period
    if $edges = 1
      let pass = pass * (gap gt 0) * (gap lt 8.25)
    else
      let pass = pass * (abs(gap - 8) lt 0.25)
    end
    let previous = edge
  end
  if pass gt 0
    echo "divider: divides by 8 at $&frequency Hz"
    set low = $&frequency
  else
    echo "divider: fails at $&frequency Hz"
    set high = $&frequency
  end
  destroy all
  let count = $runs + 1
  set runs = $&count

  * next frequency
  if $high = 0
    let following = $next + 0.5e9
    set next = $&following
  else
    if $low = 0
      break
    end
    if $halvings = 3
      break
    end
    let following = ($low + $high) / 2
    set next = $&following
    let halvings = $halvings + 1
    set halvings = $&halvings
  end
end
let fmax = $low
let fmax_ghz = fmax / 1e9
let margin = fmax / ftank
echo "fmax_ghz = $&fmax_ghz"
echo "margin = $&margin"

* SELF-OSCILLATION
* A sine at the highest tank frequency decays with 1 ns, which starts the divider from its balanced
* operating point. From 15 ns the inputs sit at the common mode and DIVOUT runs at an eighth of the
* first stage's own frequency, read over eight DIVOUT periods.
alterparam fin = $&ftank
alterparam drive = $&amp
alterparam damping = 1e9
reset
save v(divout)
tran 12p 40n 0 12p
let edge = -1
meas tran edge when v(divout)=$&half rise=1 td=15n
let first = edge
let edge = -1
meas tran edge when v(divout)=$&half rise=9 td=15n
let last = edge
if (first gt 0) * (last gt first)
  let self_osc_ghz = 64 / (last - first) / 1e9
  echo "self_osc_ghz = $&self_osc_ghz"
else
  echo "divider: DIVOUT does not run 8 periods from 15 to 40 ns with the inputs at rest"
end
.endc
.end
