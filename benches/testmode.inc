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
vtone tone 0 dc 0 sin(0 0 4g)
rtone tone test_in 50
xdut rf_in out test_in det_ref det_out core_en det_en att_en vdd 0 witness_pulse
cload out 0 150f

.control
* NORMAL MODE AC GAIN
* A, the resistance at tt, the slope and the mode offset are constants of the
* tester procedure, taken once from the design at tt. The slope is the 4 GHz
* gain's fall per percent of source resistance (0.0565 dB), and the mode offset
* is the small-signal estimate less the AC gain (18.412 less 18.067 dB), which
* the switched-off attenuator on rf_in costs in normal mode.
echo "v1 = 24e-3" > testmode.txt
echo "att_ratio = 0.2507" >> testmode.txt
echo "r_nominal = 265.5" >> testmode.txt
echo "slope_db_per_pct = 0.0565" >> testmode.txt
echo "mode_offset_db = -0.345" >> testmode.txt
op
let iref_ua = v(xdut.xref.vr) / 5.15e3 * 1e6
print iref_ua
ac lin 3 3.9g 4.1g
let gain = db(2 * v(out))
meas ac gain_ac_db find gain at=4g
echo "gain_ac_db = $&gain_ac_db" >> testmode.txt

* TEST MODE
alterparam test_mode = 1
reset

* DC RESISTANCE OF TEST_IN
alter vtone dc = 0.1
op
let r_test = v(test_in) / ((v(tone) - v(test_in)) / 50)
echo "r_test = $&r_test" >> testmode.txt
alter vtone dc = 0

* TONE LEVELS
* Tone off, then V1/4, V1/2, V1 and 2 V1, where V1 of 24 mV puts -40 dBm at
* the amplifier input through the attenuator. Each level settles 150 ns.
* Gear at a 10 ps step damped the tone and read det_ref 0.95 % low, so the
* tone runs use the trapezoidal rule at 2 ps.
option reltol=1e-5 method=trap
tran 2p 170n 0 2p
meas tran ref_off avg v(det_ref) from=150n to=170n
meas tran out_off avg v(det_out) from=150n to=170n
echo "ref_off = $&ref_off" >> testmode.txt
echo "out_off = $&out_off" >> testmode.txt

alter @vtone[sin] = [ 0 6e-3 4g ]
tran 2p 170n 0 2p
meas tran ref_1 avg v(det_ref) from=150n to=170n
echo "ref_1 = $&ref_1" >> testmode.txt

alter @vtone[sin] = [ 0 12e-3 4g ]
tran 2p 170n 0 2p
meas tran ref_2 avg v(det_ref) from=150n to=170n
echo "ref_2 = $&ref_2" >> testmode.txt

alter @vtone[sin] = [ 0 24e-3 4g ]
tran 2p 170n 0 2p
meas tran ref_3 avg v(det_ref) from=150n to=170n
meas tran out_3 avg v(det_out) from=150n to=170n
echo "ref_3 = $&ref_3" >> testmode.txt
echo "out_3 = $&out_3" >> testmode.txt

alter @vtone[sin] = [ 0 48e-3 4g ]
tran 2p 170n 0 2p
meas tran ref_4 avg v(det_ref) from=150n to=170n
echo "ref_4 = $&ref_4" >> testmode.txt
.endc
