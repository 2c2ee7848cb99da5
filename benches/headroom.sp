* witness-pulse saturation margins of the cascode and the follower sink
.include ../build/netlist/witness_pulse.spice

* SUPPLY AND ENABLES
vsup sup 0 {vdd}
rsup sup vdd 0.2
ven en_src 0 {vdd}
ren en_src core_en 1k
rdet det_en 0 1k
ratt att_en 0 1k

* SOURCE AND LOAD
rsig rf_in 0 50
rtest test_in 0 50
xdut rf_in out test_in det_ref det_out core_en det_en att_en vdd 0 witness_pulse
cload out 0 150f

.control
op
let iref_ua = v(xdut.xref.vr) / 5.9e3 * 1e6

* CASCODE
* Device probes name schematic instances, so this bench runs on the schematic only.
let m1_vds_v = v(xdut.xcore.d1)
let m2_vds_v = v(xdut.xcore.d2) - v(xdut.xcore.d1)
let m1_margin_v = m1_vds_v - @n.xdut.xcore.xm1.nsg13_lv_nmos[vdss]
let m2_margin_v = m2_vds_v - @n.xdut.xcore.xm2.nsg13_lv_nmos[vdss]
let margin_v = m1_margin_v * (m1_margin_v le m2_margin_v) + m2_margin_v * (m2_margin_v lt m1_margin_v)

* FOLLOWER SINK
let sink_headroom_v = v(out) - @n.xdut.xcore.xms.nsg13_lv_nmos[vdss]
print iref_ua m1_margin_v m2_margin_v margin_v sink_headroom_v
.endc
.end
