* lna_core gate-to-output gain at 4 GHz into the load of the top level
.include ../build/netlist/witness_pulse.spice
.include ../circuits/beta_ref.spice
.include ../circuits/env_detector.spice

* SUPPLY AND ENABLES
vsup sup 0 {vdd}
rsup sup vdd 0.2
ven en_src 0 {vdd}
ren en_src core_en 1k
rdet det_en 0 1k

* BIAS AND LOADS
* The detector on out stays biased off, as in normal mode.
xref iref_core iref_sf iref_det_a iref_det_b det_en act_b hold vdd 0 beta_ref
xlpk pk vdd coil l={lpk}
xdet out det_out iref_det_b vdd 0 env_detector
cload out 0 150f

* GATE DRIVE
* The gate keeps its bias through the core's own Rg, so the drive is AC coupled.
vgate src 0 dc 0 ac 1
cgate src g 1n
xdut g pk out iref_core iref_sf core_en 0 0 act_b hold vdd 0 lna_core

.control
op
let iref_ua = v(xref.vr) / 5.15e3 * 1e6
let drain_dc_v = v(xdut.d2)
let out_dc_v = v(out)
print iref_ua drain_dc_v out_dc_v
ac lin 1 4g 4g
let gain_4g_db = db(v(out) / v(g))
print gain_4g_db
.endc
.end
