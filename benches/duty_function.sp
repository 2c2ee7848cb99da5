* witness-pulse whole circuit with its mode controller in the duty-cycled mode: pulse bursts inside slots
.include ../build/netlist/witness_pulse.spice
.param period=1.125n sigma=56.27p amp=20m
.param slot_start=3u slot_period=200n slot_width=20n lead=5n burst=9n
.func hat(x) {(1 - x * x / (sigma * sigma)) * exp(-x * x / (2 * sigma * sigma))}
.func since_slot(t) {t - slot_start - slot_period * floor((t - slot_start) / slot_period)}
.func in_burst(t) {(t > slot_start) * (since_slot(t) >= lead) * (since_slot(t) < lead + burst)}
.csparam slot_start=slot_start slot_period=slot_period lead=lead burst=burst

* SUPPLY
vsup sup 0 pwl(0 0 1u {vdd})
rsup sup vdd 0.2

* CLOCK AND REQUESTS
* duty_req rises with lna_en, so the controller decides when the mode begins.
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n 9.5n 20n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 1.2u 0 1.2005u {vdd})
rrst rst_src rst_n 100
vlna lna_src 0 pwl(0 0 1.5u 0 1.5005u {vdd})
rlna lna_src lna_en 100
rreq test_req 0 100
vduty_req duty_req_src 0 pwl(0 0 1.5u 0 1.5005u {vdd})
rduty_req duty_req_src duty_req 100

* MODE CONTROLLER
.model to_logic adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd})
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/mode_ctrl_cosim.vvp"]
ain [clk rst_n lna_en test_req duty_req] [d_clk d_rst_n d_lna_en d_test_req d_duty_req] to_logic
actrl [d_clk d_rst_n d_lna_en d_test_req d_duty_req] [d_core_en d_det_en d_att_en d_test_ready d_duty] controller
aout [d_core_en d_det_en d_att_en d_test_ready d_duty] [core_drv det_drv att_drv ready_drv duty_drv] to_analog
rcore core_drv core_en 1k
rdet det_drv det_en 1k
ratt att_drv att_en 1k
rready ready_drv test_ready 1k
cready test_ready 0 10f
rduty duty_drv duty 1k

* SLOTS
* 20 ns every 200 ns from the receiver's slot timing, running from power-up
* whether or not the mode is on.
vslot slot_src 0 pulse(0 {vdd} {slot_start} 50p 50p {slot_width - 50p} {slot_period})
rslot slot_src slot 100

* BURSTS
* Eight bi-phase pulses, 9 ns, starting lead after each slot opens.
bsig src 0 v = {in_burst(time) * amp * (hat(since_slot(time) - lead - 2 * period * floor((since_slot(time) - lead) / (2 * period)) - 0.4n) - hat(since_slot(time) - lead - 2 * period * floor((since_slot(time) - lead) / (2 * period)) - 0.4n - period))}
rsig src rf_in 50
rtest test_in 0 50
xdut rf_in out test_in det_ref det_out core_en det_en att_en slot duty vdd 0 witness_pulse
cload out 0 150f

.control
save v(out) v(src) v(duty) v(sup) v(xdut.xref.vr)
tran 10p 4u 0 1n
let iref_ua = v(xdut.xref.vr) / 5.15e3 * 1e6
meas tran iref_end find iref_ua at=2.9u
meas tran supply_v find v(sup) at=2.9u
let half = supply_v / 2
meas tran t_duty when v(duty)=$&half rise=1
let duty_us = t_duty * 1e6

* FOURIER COMPONENT AT 4 GHZ
* Summed over the bursts of slots 3 to 5, after the mode has run for two slots.
* Each burst window is 36 periods of 4 GHz. out's DC level is taken off with
* the window's own integral of the carrier, on the same time points, because
* the step grows between pulses and the DC would otherwise leak into the sum.
let w = 2 * pi * 4e9 * time
let carrier_c = cos(w)
let carrier_s = sin(w)
let out_c = v(out) * carrier_c
let out_s = v(out) * carrier_s
let src_c = v(src) * carrier_c
let src_s = v(src) * carrier_s
let oc = 0
let os = 0
let sc = 0
let ss = 0
let k = 2
while k < 5
  let t1 = slot_start + k * slot_period + lead
  let t2 = t1 + burst
  meas tran out_dc avg v(out) from=$&t1 to=$&t2
  meas tran cc1 integ carrier_c from=$&t1 to=$&t2
  meas tran cs1 integ carrier_s from=$&t1 to=$&t2
  meas tran oc1 integ out_c from=$&t1 to=$&t2
  meas tran os1 integ out_s from=$&t1 to=$&t2
  meas tran sc1 integ src_c from=$&t1 to=$&t2
  meas tran ss1 integ src_s from=$&t1 to=$&t2
  let oc = oc + oc1 - out_dc * cc1
  let os = os + os1 - out_dc * cs1
  let sc = sc + sc1
  let ss = ss + ss1
  let k = k + 1
end
let gain_4g_db = 10 * log10((oc * oc + os * os) / (sc * sc + ss * ss)) + 6.0206
print duty_us gain_4g_db
.endc
.end
