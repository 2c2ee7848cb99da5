* envelope detectors at the tester's levels and their mismatch steps
.param v1=24m level=0.906 ref_bias=10u out_bias=10u out_dc=0.57 r_buffer=29
.csparam v1=v1 level=level out_dc=out_dc

* det_ref reads test_in through the switched-on attenuator and the tester's
* 50 ohm. det_out reads out, driven from the buffer's output resistance and
* DC level. level is the det_ref tone, in units of V1, whose test_in amplitude
* det_out gets in every run.

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
iref_bias vdd ref_bias {ref_bias}
iout_bias vdd out_bias {out_bias}

* DET_REF ON TEST_IN
vatt att_src 0 {vdd}
ratt att_src att_en 1k
vtone tone 0 dc 0 ac 1 sin(0 {level * v1} 4g)
rtone tone test_in 50
xatt test_in rf_in att_en vdd 0 attenuator
xdet_ref test_in det_ref ref_bias vdd 0 env_detector

* DET_OUT ON THE BUFFER
vbuffer buffer 0 dc {out_dc} ac 1 sin({out_dc} {level * v1} 4g)
rbuffer buffer out {r_buffer}
cload out 0 150f
xdet_out out det_out out_bias vdd 0 env_detector

.control
* The trapezoidal rule, because gear damps the 4 GHz tone at 10 ps steps and
* reads det_ref about 1 % low. Each reading is taken 40 to 50 ns after the
* tone starts, 0.3 % short of settled, which every reading shares.
option method=trap reltol=1e-5

* EQUAL AMPLITUDES
ac lin 1 4g 4g
let test_gain = mag(v(test_in))
let out_gain = mag(v(out))
let out_drive = level * v1 * test_gain / out_gain
alter @vbuffer[sin] = [ $&out_dc $&out_drive 4g ]
print test_gain out_gain

* TESTER LEVELS
* V1/4, V1/2, V1 and 2 V1 on det_ref
foreach step 1 2 3 4
  let tone = v1 * 2 ^ ($step - 3)
  alter @vtone[sin] = [ 0 $&tone 4g ]
  tran 10p 50n 0 10p
  meas tran ref_off find v(det_ref) at=0
  meas tran ref_on avg v(det_ref) from=40n to=50n
  let reading = ref_off - ref_on
  echo "ref_{$step} = $&reading"
end

* BOTH AT THE AMPLITUDE OF DET_OUT
let tone = level * v1
alter @vtone[sin] = [ 0 $&tone 4g ]
tran 10p 50n 0 10p
meas tran ref_off find v(det_ref) at=0
meas tran ref_on avg v(det_ref) from=40n to=50n
meas tran out_off find v(det_out) at=0
meas tran out_on avg v(det_out) from=40n to=50n
let ref_x = ref_off - ref_on
let out_x = out_off - out_on
echo "ref_x = $&ref_x"
echo "out_x = $&out_x"

* MISMATCH STEPS
* Each run moves one parameter in both detectors, as in the attenuator deck.
* The bias step is the detector current, and the MIM step the coupling
* capacitance.
set threshold_step = 5e-3
set relative_step = 1.02
echo "threshold_step = $threshold_step"
echo "relative_step = $relative_step"

foreach part xrectifier xdiode
  alter @n.xdet_ref.{$part}.nsg13_lv_nmos[delvto] = $threshold_step
  alter @n.xdet_out.{$part}.nsg13_lv_nmos[delvto] = $threshold_step
  tran 10p 50n 0 10p
  meas tran ref_off find v(det_ref) at=0
  meas tran ref_on avg v(det_ref) from=40n to=50n
  meas tran out_off find v(det_out) at=0
  meas tran out_on avg v(det_out) from=40n to=50n
  let ref_x = ref_off - ref_on
  let out_x = out_off - out_on
  echo "{$part}_delvto_up_ref = $&ref_x"
  echo "{$part}_delvto_up_out = $&out_x"
  alter @n.xdet_ref.{$part}.nsg13_lv_nmos[delvto] = -$threshold_step
  alter @n.xdet_out.{$part}.nsg13_lv_nmos[delvto] = -$threshold_step
  tran 10p 50n 0 10p
  meas tran ref_off find v(det_ref) at=0
  meas tran ref_on avg v(det_ref) from=40n to=50n
  meas tran out_off find v(det_out) at=0
  meas tran out_on avg v(det_out) from=40n to=50n
  let ref_x = ref_off - ref_on
  let out_x = out_off - out_on
  echo "{$part}_delvto_down_ref = $&ref_x"
  echo "{$part}_delvto_down_out = $&out_x"
  alter @n.xdet_ref.{$part}.nsg13_lv_nmos[delvto] = 0
  alter @n.xdet_out.{$part}.nsg13_lv_nmos[delvto] = 0
  foreach knob factuo l w
    alter @n.xdet_ref.{$part}.nsg13_lv_nmos[{$knob}] = @n.xdet_ref.{$part}.nsg13_lv_nmos[{$knob}] * $relative_step
    alter @n.xdet_out.{$part}.nsg13_lv_nmos[{$knob}] = @n.xdet_out.{$part}.nsg13_lv_nmos[{$knob}] * $relative_step
    tran 10p 50n 0 10p
    meas tran ref_off find v(det_ref) at=0
    meas tran ref_on avg v(det_ref) from=40n to=50n
    meas tran out_off find v(det_out) at=0
    meas tran out_on avg v(det_out) from=40n to=50n
    let ref_x = ref_off - ref_on
    let out_x = out_off - out_on
    echo "{$part}_{$knob}_ref = $&ref_x"
    echo "{$part}_{$knob}_out = $&out_x"
    alter @n.xdet_ref.{$part}.nsg13_lv_nmos[{$knob}] = @n.xdet_ref.{$part}.nsg13_lv_nmos[{$knob}] / $relative_step
    alter @n.xdet_out.{$part}.nsg13_lv_nmos[{$knob}] = @n.xdet_out.{$part}.nsg13_lv_nmos[{$knob}] / $relative_step
  end
end

alter @n.xdet_ref.xload.nr1[l] = @n.xdet_ref.xload.nr1[l] * $relative_step
alter @n.xdet_out.xload.nr1[l] = @n.xdet_out.xload.nr1[l] * $relative_step
tran 10p 50n 0 10p
meas tran ref_off find v(det_ref) at=0
meas tran ref_on avg v(det_ref) from=40n to=50n
meas tran out_off find v(det_out) at=0
meas tran out_on avg v(det_out) from=40n to=50n
let ref_x = ref_off - ref_on
let out_x = out_off - out_on
echo "xload_body_ref = $&ref_x"
echo "xload_body_out = $&out_x"
alter @n.xdet_ref.xload.nr1[l] = @n.xdet_ref.xload.nr1[l] / $relative_step
alter @n.xdet_out.xload.nr1[l] = @n.xdet_out.xload.nr1[l] / $relative_step

alter @c.xdet_ref.xcouple.c1[scale] = $relative_step
alter @c.xdet_out.xcouple.c1[scale] = $relative_step
tran 10p 50n 0 10p
meas tran ref_off find v(det_ref) at=0
meas tran ref_on avg v(det_ref) from=40n to=50n
meas tran out_off find v(det_out) at=0
meas tran out_on avg v(det_out) from=40n to=50n
let ref_x = ref_off - ref_on
let out_x = out_off - out_on
echo "xcouple_scale_ref = $&ref_x"
echo "xcouple_scale_out = $&out_x"
alter @c.xdet_ref.xcouple.c1[scale] = 1
alter @c.xdet_out.xcouple.c1[scale] = 1

let bias = @iref_bias[dc] * $relative_step
alter iref_bias dc = $&bias
let bias = @iout_bias[dc] * $relative_step
alter iout_bias dc = $&bias
tran 10p 50n 0 10p
meas tran ref_off find v(det_ref) at=0
meas tran ref_on avg v(det_ref) from=40n to=50n
meas tran out_off find v(det_out) at=0
meas tran out_on avg v(det_out) from=40n to=50n
let ref_x = ref_off - ref_on
let out_x = out_off - out_on
echo "bias_current_ref = $&ref_x"
echo "bias_current_out = $&out_x"
.endc
.end
