* witness-pulse reference start-up after a 10 us supply ramp
.include ../build/netlist/witness_pulse.spice

* SUPPLY AND ENABLES
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 1
ven en_src 0 pwl(0 0 10u {vdd})
ren en_src core_en 1k
rdet det_en 0 1k
ratt att_en 0 1k

* SOURCE AND LOAD
rsig rf_in 0 50
rtest test_in 0 50
xdut rf_in out test_in det_ref det_out core_en det_en att_en 0 0 vdd 0 witness_pulse
cload out 0 150f

.control
tran 5n 30u
let vr = v(xdut.xref.vr)
meas tran vr_final avg vr from=28u to=30u
let error = abs(vr / vr_final - 1)

* SETTLING
* Walk back from the end to the last sample outside 1 %.
let last = length(error) - 1
let index = last
while index gt 0
  if error[index] gt 0.01
    break
  end
  let index = index - 1
end
let settle_time = time[index]
let late = settle_time - 10u
let settle_us = 1e6 * abs(late) * (late gt 0)

* DEAD REFERENCE
* A reference that never starts is settled on its own dead value, so a final
* current below half the 25 uA design value counts as unsettled for the whole run.
let iref_ua = vr_final / 5.15e3 * 1e6
if iref_ua lt 12.5
  let settle_us = 1e6 * (time[last] - 10u)
end
print iref_ua settle_us
.endc
.end
