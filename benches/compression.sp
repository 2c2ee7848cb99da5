* witness-pulse input 1 dB compression at 4 GHz
.include ../build/netlist/witness_pulse.spice
.param pav_dbm=-40
.param vpeak={sqrt(8 * 50 * pwr(10, (pav_dbm - 30) / 10))}

* SUPPLY AND ENABLES
vsup sup 0 {vdd}
rsup sup vdd 0.2
ven en_src 0 {vdd}
ren en_src core_en 1k
rdet det_en 0 1k
ratt att_en 0 1k

* SOURCE AND LOAD
vsig src 0 dc 0 sin(0 {vpeak} 4g)
rsig src rf_in 50
rtest test_in 0 50
xdut rf_in out test_in det_ref det_out core_en det_en att_en 0 0 vdd 0 witness_pulse
cload out 0 150f

.control
op
let iref_ua = v(xdut.xref.vr) / 5.15e3 * 1e6
let out_dc_v = v(out)
let drain_dc_v = v(xdut.xcore.d2)
let irl_v = v(xdut.pk) - v(xdut.xcore.d2)
print iref_ua out_dc_v drain_dc_v irl_v

* POWER STEPS
* Each step settles 4 ns and keeps the last 2 ns (eight periods) for the fit.
shell rm -f steps.txt
foreach pav -40 -38 -36 -34 -32 -30 -28 -26 -24 -22 -20 -18 -16 -14 -12 -10 -8
  alterparam pav_dbm = $pav
  reset
  tran 2p 6n 4n
  wrdata tone$pav v(out)
  echo "$pav tone$pav" >> steps.txt
end
.endc
.end
