* witness-pulse small-signal gain into 150 fF
.include ../build/netlist/witness_pulse.spice

* SUPPLY AND ENABLES
vsup sup 0 {vdd}
rsup sup vdd 0.2
ven en_src 0 {vdd}
ren en_src core_en 1k
rdet det_en 0 1k
ratt att_en 0 1k

* SOURCE AND LOAD
vsig src 0 dc 0 ac 1
rsig src rf_in 50
rtest test_in 0 50
xdut rf_in out test_in det_ref det_out core_en det_en att_en 0 0 vdd 0 witness_pulse
cload out 0 150f

.control
op
let iref_ua = v(xdut.xref.vr) / 5.15e3 * 1e6
print iref_ua
ac lin 39 3.1g 5g
let gain_db = db(2 * v(out))
wrdata gain.txt gain_db
meas ac gain_4g_db find gain_db at=4g
meas ac gain_max_db max gain_db
meas ac gain_min_db min gain_db
let rise = gain_max_db - gain_4g_db
let fall = gain_4g_db - gain_min_db
let flatness_db = rise * (rise ge fall) + fall * (fall gt rise)
print flatness_db
.endc
.end
