* test attenuator: arm resistances, tester's DC resistance and off-state load
.param att_on=1

* SUPPLY AND ENABLE
vsup vdd 0 {vdd}
vatt att_src 0 {vdd * att_on}
ratt att_src att_en 1k

* TESTER AND RF_IN
* rf_in is open in test mode. The probe drives it only for the off-state load.
vtone tone 0 dc 0.1 ac 0
rtone tone test_in 50
iprobe 0 rf_in dc 0 ac 0
xatt test_in rf_in att_en vdd 0 attenuator

.control
* NOMINAL
* The tester forces 0.1 V through 50 ohm. The arm resistances are read with
* 1 mV instead, near the 0 V DC that test_in has under the tone.
op
let r_test = v(test_in) / ((v(tone) - v(test_in)) / 50)
print r_test
alter vtone dc = 1m
op
let chain = (v(tone) - v(test_in)) / 50
let r_s1 = (v(test_in) - v(xatt.se)) / chain
let r_se = (v(xatt.se) - v(rf_in)) / chain
let r_sh = (v(rf_in) - v(xatt.sh)) / chain
let r_s2 = v(xatt.sh) / chain
print r_s1 r_se r_sh r_s2
alter vtone dc = 0.1

* MISMATCH STEPS
* Each step moves one parameter of one device: the threshold up and down by
* 5 mV, and the mobility factor, the drawn length or width, or a resistor's
* body length by 2 %. The model scales the change to the kit's sigma.
set threshold_step = 5e-3
set relative_step = 1.02
echo "threshold_step = $threshold_step"
echo "relative_step = $relative_step"

foreach part xs1 xs2
  set name = {$part}_delvto_up
  alter @n.xatt.{$part}.nsg13_lv_nmos[delvto] = $threshold_step
  op
  let r_test = v(test_in) / ((v(tone) - v(test_in)) / 50)
  echo "{$name}_r_test = $&r_test"
  alter vtone dc = 1m
  op
  let chain = (v(tone) - v(test_in)) / 50
  let r_s1 = (v(test_in) - v(xatt.se)) / chain
  let r_se = (v(xatt.se) - v(rf_in)) / chain
  let r_sh = (v(rf_in) - v(xatt.sh)) / chain
  let r_s2 = v(xatt.sh) / chain
  echo "{$name}_r_s1 = $&r_s1"
  echo "{$name}_r_se = $&r_se"
  echo "{$name}_r_sh = $&r_sh"
  echo "{$name}_r_s2 = $&r_s2"
  alter vtone dc = 0.1
  set name = {$part}_delvto_down
  alter @n.xatt.{$part}.nsg13_lv_nmos[delvto] = -$threshold_step
  op
  let r_test = v(test_in) / ((v(tone) - v(test_in)) / 50)
  echo "{$name}_r_test = $&r_test"
  alter vtone dc = 1m
  op
  let chain = (v(tone) - v(test_in)) / 50
  let r_s1 = (v(test_in) - v(xatt.se)) / chain
  let r_se = (v(xatt.se) - v(rf_in)) / chain
  let r_sh = (v(rf_in) - v(xatt.sh)) / chain
  let r_s2 = v(xatt.sh) / chain
  echo "{$name}_r_s1 = $&r_s1"
  echo "{$name}_r_se = $&r_se"
  echo "{$name}_r_sh = $&r_sh"
  echo "{$name}_r_s2 = $&r_s2"
  alter vtone dc = 0.1
  alter @n.xatt.{$part}.nsg13_lv_nmos[delvto] = 0
  foreach knob factuo l w
    set name = {$part}_{$knob}
    alter @n.xatt.{$part}.nsg13_lv_nmos[{$knob}] = @n.xatt.{$part}.nsg13_lv_nmos[{$knob}] * $relative_step
    op
    let r_test = v(test_in) / ((v(tone) - v(test_in)) / 50)
    echo "{$name}_r_test = $&r_test"
    alter vtone dc = 1m
    op
    let chain = (v(tone) - v(test_in)) / 50
    let r_s1 = (v(test_in) - v(xatt.se)) / chain
    let r_se = (v(xatt.se) - v(rf_in)) / chain
    let r_sh = (v(rf_in) - v(xatt.sh)) / chain
    let r_s2 = v(xatt.sh) / chain
    echo "{$name}_r_s1 = $&r_s1"
    echo "{$name}_r_se = $&r_se"
    echo "{$name}_r_sh = $&r_sh"
    echo "{$name}_r_s2 = $&r_s2"
    alter vtone dc = 0.1
    alter @n.xatt.{$part}.nsg13_lv_nmos[{$knob}] = @n.xatt.{$part}.nsg13_lv_nmos[{$knob}] / $relative_step
  end
end

foreach part xrse xrsh
  set name = {$part}_body
  alter @n.xatt.{$part}.nr1[l] = @n.xatt.{$part}.nr1[l] * $relative_step
  op
  let r_test = v(test_in) / ((v(tone) - v(test_in)) / 50)
  echo "{$name}_r_test = $&r_test"
  alter vtone dc = 1m
  op
  let chain = (v(tone) - v(test_in)) / 50
  let r_s1 = (v(test_in) - v(xatt.se)) / chain
  let r_se = (v(xatt.se) - v(rf_in)) / chain
  let r_sh = (v(rf_in) - v(xatt.sh)) / chain
  let r_s2 = v(xatt.sh) / chain
  echo "{$name}_r_s1 = $&r_s1"
  echo "{$name}_r_se = $&r_se"
  echo "{$name}_r_sh = $&r_sh"
  echo "{$name}_r_s2 = $&r_s2"
  alter vtone dc = 0.1
  alter @n.xatt.{$part}.nr1[l] = @n.xatt.{$part}.nr1[l] / $relative_step
end

* OFF STATE AT 4 GHZ
* The load that the switched-off attenuator puts on rf_in in normal mode,
* with test_in on the tester's 50 ohm.
alterparam att_on = 0
reset
alter vtone dc = 0
alter iprobe ac = 1
ac lin 1 4g 4g
let y_off = 1 / v(rf_in)
let off_g = real(y_off)
let off_c = imag(y_off) / (2 * pi * 4e9)
print off_g off_c
.endc
.end
