.include ../build/netlist/witness_pulse.spice
.param test_mode=0

* SUPPLY AND ENABLES
vsup sup 0 {vdd}
rsup sup vdd 0.2
vcore core_src 0 {vdd}
rcore core_src core_en 1k
vdet det_src 0 {vdd * test_mode}
rdet det_src det_en 1k
vatt att_src 0 {vdd * test_mode}
ratt att_src att_en 1k

* ANTENNA SIDE
* The 50 ohm source of the AC gain becomes r_antenna in test mode.
vsig src 0 dc 0 ac 1
rsig src rf_in {50 + (r_antenna - 50) * test_mode}

* TESTER
* The tester's tone source is four sources in series, so that its level can
* step within one transient. Each starts 170 ns after the one before, a whole
* number of tone periods, and adds in phase.
vtone1 tone tone_2 dc 0 sin(0 0 4g 0)
vtone2 tone_2 tone_3 dc 0 sin(0 0 4g 170n)
vtone3 tone_3 tone_4 dc 0 sin(0 0 4g 340n)
vtone4 tone_4 0 dc 0 sin(0 0 4g 510n)
rtone tone test_in 50
xdut rf_in out test_in det_ref det_out core_en det_en att_en 0 0 vdd 0 witness_pulse
cload out 0 150f

.control
* Measured values go to testmode.txt by print, which keeps the seven digits
* of a measure where echo keeps six. 1 uV on a detector reading moves the
* estimate by about 0.001 dB.

* NORMAL MODE AC GAIN
* The tester's constants (A, the resistance at tt, the slope and the mode
* offset) are not set here. The tester reads them from the file that make
* tester-constants writes from the design at tt.
echo "v1 = 30e-3" > testmode.txt
op
let iref_ua = v(xdut.xref.vr) / 5.15e3 * 1e6
print iref_ua
ac lin 3 3.9g 4.1g
let gain = db(2 * v(out))
meas ac gain_ac_db find gain at=4g
print gain_ac_db >> testmode.txt

* TEST MODE
alterparam test_mode = 1
reset

* DC RESISTANCE OF TEST_IN
alter vtone1 dc = 0.1
op
let r_test = v(test_in) / ((v(tone) - v(test_in)) / 50)
print r_test >> testmode.txt
alter vtone1 dc = 0

* TONE OFF
* Nothing moves with the tone off, so this run needs no fine step.
save det_ref det_out
tran 1n 170n 0 1n
meas tran ref_off avg v(det_ref) from=150n to=170n
meas tran out_off avg v(det_out) from=150n to=170n
print ref_off >> testmode.txt
print out_off >> testmode.txt

* TONE LEVELS
* V1/4, V1/2, V1 and 2 V1, where V1 of 30 mV puts about -37 dBm at the
* amplifier input through the attenuator. Each level is held 170 ns and read
* over its last 20 ns, as the tester does. The four sources add 7.5, 7.5, 15
* and 30 mV.
* Gear at a 10 ps step damped the tone and read det_ref 0.95 % low, so the
* tone runs use the trapezoidal rule at an even 3 ps step. Its error grows
* with the square of the step. Against 2 ps, a 3 ps step moved the estimate
* by up to 0.003 dB and a 4 ps step by up to 0.008 dB (antenna on rf_in,
* ff_cold). With reltol at 1e-5, truncation-error control shortened some
* steps, and the uneven steps gave more error than even ones.
option reltol=1e-4 method=trap
alter @vtone1[sin] = [ 0 7.5e-3 4g 0 ]
alter @vtone2[sin] = [ 0 7.5e-3 4g 170n ]
alter @vtone3[sin] = [ 0 15e-3 4g 340n ]
alter @vtone4[sin] = [ 0 30e-3 4g 510n ]
tran 3p 680n 0 3p
meas tran ref_1 avg v(det_ref) from=150n to=170n
meas tran ref_2 avg v(det_ref) from=320n to=340n
meas tran ref_3 avg v(det_ref) from=490n to=510n
meas tran out_3 avg v(det_out) from=490n to=510n
meas tran ref_4 avg v(det_ref) from=660n to=680n
print ref_1 >> testmode.txt
print ref_2 >> testmode.txt
print ref_3 >> testmode.txt
print out_3 >> testmode.txt
print ref_4 >> testmode.txt
.endc
