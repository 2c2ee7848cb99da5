* witness-pulse saturation margins of the cascode and the follower sink
.include ../build/netlist/witness_pulse.spice

* SUPPLY AND ENABLES
vsup sup 0 {vdd}
rsup sup vdd 0.2
ven en_src 0 {vdd}
ren en_src core_en 1k
vdet det_src 0 0
rdet det_src det_en 1k
ratt att_en 0 1k

* SOURCE AND LOAD
rsig rf_in 0 50
rtest test_in 0 50
xdut rf_in out test_in det_ref det_out core_en det_en att_en 0 0 vdd 0 witness_pulse
cload out 0 150f

.control
op
let iref_ua = v(xdut.xref.vr) / 5.15e3 * 1e6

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

* REFERENCE MIRRORS
* PSP gives a PMOS its vds and vdss as positive magnitudes. The detector legs
* conduct only with det_en high, so they are read in a second operating point.
let core_leg_v = @n.xdut.xref.xp_core.nsg13_lv_pmos[vds] - @n.xdut.xref.xp_core.nsg13_lv_pmos[vdss]
let sf_leg_v = @n.xdut.xref.xp_sf.nsg13_lv_pmos[vds] - @n.xdut.xref.xp_sf.nsg13_lv_pmos[vdss]
let normal_v = core_leg_v * (core_leg_v le sf_leg_v) + sf_leg_v * (sf_leg_v lt core_leg_v)
print core_leg_v sf_leg_v

* The second op starts a new plot, so the normal-mode figure is carried over.
set normal_leg = $&normal_v
let supply = v(sup)
alter vdet dc = $&supply
op
let det_leg_ua = @n.xdut.xref.xp_det_a.nsg13_lv_pmos[ids] * 1e6
let det_a_leg_v = @n.xdut.xref.xp_det_a.nsg13_lv_pmos[vds] - @n.xdut.xref.xp_det_a.nsg13_lv_pmos[vdss]
let det_b_leg_v = @n.xdut.xref.xp_det_b.nsg13_lv_pmos[vds] - @n.xdut.xref.xp_det_b.nsg13_lv_pmos[vdss]
let normal_v = $normal_leg
let detector_v = det_a_leg_v * (det_a_leg_v le det_b_leg_v) + det_b_leg_v * (det_b_leg_v lt det_a_leg_v)
let mirror_margin_v = normal_v * (normal_v le detector_v) + detector_v * (detector_v lt normal_v)
print det_leg_ua det_a_leg_v det_b_leg_v mirror_margin_v
.endc
.end
