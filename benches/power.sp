* witness-pulse supply power, normal mode, test circuit off
.include ../build/netlist/witness_pulse.spice

* SUPPLY AND ENABLES
vsup sup 0 pwl(0 0 1u {vdd})
rsup sup vdd 0.2
ven en_src 0 pwl(0 0 1u {vdd})
ren en_src core_en 1k
rdet det_en 0 1k
ratt att_en 0 1k

* SOURCE AND LOAD
rsig rf_in 0 50
rtest test_in 0 50
xdut rf_in out test_in det_ref det_out core_en det_en att_en 0 0 vdd 0 witness_pulse
cload out 0 150f

.control
tran 2n 4u
meas tran supply_a avg i(vsup) from=3u to=4u
meas tran supply_v avg v(sup) from=3u to=4u
meas tran vr_v avg v(xdut.xref.vr) from=3u to=4u
let power_mw = -supply_a * supply_v * 1e3
let iref_ua = vr_v / 5.15e3 * 1e6
print power_mw iref_ua
.endc
.end
