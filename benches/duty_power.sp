* witness-pulse average supply power in the duty-cycled mode
.include ../build/netlist/witness_pulse.spice
.param slot_width=20n period=200n
.csparam period=period

* SUPPLY AND MODE
vsup sup 0 {vdd}
rsup sup vdd 0.2
ven en_src 0 {vdd}
ren en_src core_en 1k
vduty duty_src 0 {vdd}
rduty duty_src duty 1k
rdet det_en 0 1k
ratt att_en 0 1k

* SLOT
* The operating point is taken with the slot open, and the first slot closes
* at slot_width.
vslot slot_src 0 pulse({vdd} 0 {slot_width} 50p 50p {period - slot_width - 50p} {period})
rslot slot_src slot 100

* SOURCE AND LOAD
rsig rf_in 0 50
rtest test_in 0 50
xdut rf_in out test_in det_ref det_out core_en det_en att_en slot duty vdd 0 witness_pulse
cload out 0 150f

.control
save i(vsup) v(sup) v(xdut.xref.vr)
let t_end = 5 * period
tran 0.1n $&t_end 0 0.5n
let iref_ua = v(xdut.xref.vr) / 5.15e3 * 1e6
let t_off = period - 10n
meas tran iref_off find iref_ua at=$&t_off

* Three whole periods after two to settle. The power between slots is read
* from 50 to 10 ns before the last period ends, so the slot is shorter than
* the period less 50 ns.
let t_settled = 2 * period
meas tran supply_a avg i(vsup) from=$&t_settled to=$&t_end
meas tran supply_v avg v(sup) from=$&t_settled to=$&t_end
let off_from = t_end - 50n
let off_to = t_end - 10n
meas tran off_a avg i(vsup) from=$&off_from to=$&off_to
let duty_power_mw = -supply_a * supply_v * 1e3
let off_power_mw = -off_a * supply_v * 1e3
print duty_power_mw off_power_mw
.endc
.end
