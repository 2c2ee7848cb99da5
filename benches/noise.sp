* witness-pulse noise 3.1 to 5 GHz, 50 ohm source at 290 K
.include ../build/netlist/witness_pulse.spice

* SUPPLY AND ENABLES
vsup sup 0 {vdd}
rsup sup vdd 0.2
ven en_src 0 {vdd}
ren en_src core_en 1k
rdet det_en 0 1k
ratt att_en 0 1k

* SOURCE AND LOAD
* The source resistor is held at 290 K whatever the corner. ngspice 45 takes a
* resistor's temp as an offset from 300.15 K for noise, so -10.15 gives 290 K
* (checked at -20, 27 and 85 C).
vsig src 0 dc 0 ac 1
rsig src rf_in 50 temp=-10.15
rtest test_in 0 50
xdut rf_in out test_in det_ref det_out core_en det_en att_en 0 0 vdd 0 witness_pulse
cload out 0 150f

.control
op
let iref_ua = v(xdut.xref.vr) / 5.15e3 * 1e6
print iref_ua
noise v(out) vsig lin 41 3.1g 5g
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
