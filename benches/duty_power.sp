* witness-pulse average supply power in the duty-cycled mode
.include ../build/netlist/witness_pulse.spice
.param slot_width=20n period=200n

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
tran 0.1n 1u 0 0.5n
let iref_ua = v(xdut.xref.vr) / 5.15e3 * 1e6
meas tran iref_off find iref_ua at=190n

* Three whole periods after two to settle
meas tran supply_a avg i(vsup) from=400n to=1u
meas tran supply_v avg v(sup) from=400n to=1u
meas tran off_a avg i(vsup) from=950n to=990n
let duty_power_mw = -supply_a * supply_v * 1e3
let off_power_mw = -off_a * supply_v * 1e3
print duty_power_mw off_power_mw
.endc
.end
