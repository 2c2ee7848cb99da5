* witness-pulse wake-up from a slot in the duty-cycled mode
.include ../build/netlist/witness_pulse.spice
.param t_fall=10n t_rise=80n
.csparam t_fall=t_fall t_rise=t_rise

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
* High from the operating point, so the first 10 ns are continuous operation
* and give the steady amplitude. The slot then closes for 70 ns and opens at
* t_rise.
vslot slot_src 0 pwl(0 {vdd} {t_fall} {vdd} {t_fall + 50p} 0 {t_rise - 25p} 0 {t_rise + 25p} {vdd})
rslot slot_src slot 100
cslot slot 0 5f

* TONE
* -40 dBm available from 50 ohm at 4 GHz
vsig src 0 sin(0 6.325m 4g)
rsig src rf_in 50
rtest test_in 0 50
xdut rf_in out test_in det_ref det_out core_en det_en att_en slot duty vdd 0 witness_pulse
cload out 0 150f

.control
save v(out) v(src) v(xdut.xref.vr)
* 20 ns after the slot opens, the span of the 80 windows below
let t_end = t_rise + 20n
tran 2p $&t_end 0 5p
let iref_ua = v(xdut.xref.vr) / 5.15e3 * 1e6
meas tran iref_steady find iref_ua at=9n

* AMPLITUDE AT 4 GHZ
* One I/Q product a period of the tone, so the envelope has a point every
* 0.25 ns and the DC level of out drops out.
let w = 2 * pi * 4e9 * time
let out_c = v(out) * cos(w)
let out_s = v(out) * sin(w)
* The steady amplitude from the last 4 ns before the slot closes
let ref_from = t_fall - 4n
meas tran ref_c integ out_c from=$&ref_from to=$&t_fall
meas tran ref_s integ out_s from=$&ref_from to=$&t_fall
let steady = 2 * sqrt(ref_c * ref_c + ref_s * ref_s) / 4n
let period = 0.25n
let start = t_rise
let windows = 80
let envelope_db = vector(windows)
let k = 0
while k < windows
  let t1 = start + k * period
  let t2 = t1 + period
  meas tran c1 integ out_c from=$&t1 to=$&t2
  meas tran s1 integ out_s from=$&t1 to=$&t2
  let envelope_db[k] = 20 * log10(2 * sqrt(c1 * c1 + s1 * s1) / period / steady)
  let k = k + 1
end

* WAKE-UP TIME
* The end of the last window whose amplitude lies more than 1 dB from the
* steady one, from the slot's 50 % point at t_rise. 20 ns means that the
* amplitude never settled in the window.
let last = -1
let k = 0
while k < windows
  if abs(envelope_db[k]) > 1
    let last = k
  end
  let k = k + 1
end
let wake_ns = (last + 1) * 0.25
wrdata envelope.txt envelope_db
let final_db = envelope_db[windows - 1]
let steady_mv = steady * 1e3
print iref_steady steady_mv final_db wake_ns
.endc
.end
