* test-mode small-signal estimate against the normal-mode gain at 4 GHz
.include ../build/netlist/witness_pulse.spice
.param test_mode=0 source_r=50

* The circuit is the one of the test-mode bench, with the tone as a small
* signal and a current probe on out for the buffer's output impedance.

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
vsig src 0 dc 0 ac 1
rsig src rf_in {source_r + 1e12 * test_mode}

* TESTER
vtone tone 0 dc 0 ac 0
rtone tone test_in 50
xdut rf_in out test_in det_ref det_out core_en det_en att_en 0 0 vdd 0 witness_pulse
cload out 0 150f
iprobe 0 out dc 0 ac 0

.control
* NORMAL MODE
ac lin 1 4g 4g
let gain_ac_db = db(2 * v(out))
print gain_ac_db

* GAIN AGAINST SOURCE RESISTANCE
alterparam source_r = 50.5
reset
ac lin 1 4g 4g
let gain_source_db = db(2 * v(out))
print gain_source_db

* TEST MODE
alterparam source_r = 50
alterparam test_mode = 1
reset
alter vsig ac = 0
alter vtone ac = 1
ac lin 1 4g 4g
let out_over_test = mag(v(out) / v(test_in))
print out_over_test

* BUFFER OUTPUT
* DC level of out and its node impedance with the tone off
op
let out_dc = v(out)
print out_dc
alter vtone ac = 0
alter iprobe ac = 1
ac lin 1 4g 4g
let out_re = real(v(out))
let out_im = imag(v(out))
print out_re out_im
.endc
.end
