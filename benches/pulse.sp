* witness-pulse whole circuit with its mode controller: power-up, pulse train, test request
.include ../build/netlist/witness_pulse.spice
.param period=1.125n sigma=56.27p amp=20m t_on=2.2u t_off=2.3u
.func hat(x) {(1 - x * x / (sigma * sigma)) * exp(-x * x / (2 * sigma * sigma))}

* SUPPLY
vsup sup 0 pwl(0 0 1u {vdd})
rsup sup vdd 0.2

* CLOCK AND REQUESTS
* 50 MHz, the fastest clock the controller sees, so the settling count is
* checked at its shortest.
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n 9.5n 20n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 1.2u 0 1.2005u {vdd})
rrst rst_src rst_n 100
vlna lna_src 0 pwl(0 0 1.5u 0 1.5005u {vdd} 2.4u {vdd} 2.4005u 0)
rlna lna_src lna_en 100
vreq req_src 0 pwl(0 0 2.4u 0 2.4005u {vdd})
rreq req_src test_req 100
rduty_req duty_req 0 100

* MODE CONTROLLER
* A single threshold, because a clock that passes through unknown would give
* Icarus two rising edges.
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
rduty duty_drv duty 1k
cready test_ready 0 10f

* BI-PHASE PULSE TRAIN
* Alternate polarity every 1.125 ns, so the lines fall on odd multiples of
* 444 MHz and 4 GHz is the ninth.
bsig src 0 v = {(time > t_on) * (time < t_off) * amp * (hat(time - t_on - 2 * period * floor((time - t_on) / (2 * period)) - 0.4n) - hat(time - t_on - 2 * period * floor((time - t_on) / (2 * period)) - 0.4n - period))}
vmark mark 0 pwl(0 0 {t_on} 0 {t_on + 1p} 1)
rmark mark 0 1k
rsig src rf_in 50
rtest test_in 0 50
xdut rf_in out test_in det_ref det_out core_en det_en att_en 0 duty vdd 0 witness_pulse
cload out 0 150f

.control
* The step limit is 1 ns, not 10 ps. Truncation-error control still takes steps
* of about 5 ps on average across the pulse window, and the run is twelve times
* shorter.
tran 10p 5.2u 0 1n
let iref_ua = v(xdut.xref.vr) / 5.15e3 * 1e6
meas tran iref_end find iref_ua at=2.2u

* FOURIER COMPONENT AT 4 GHZ
* Twenty whole pattern periods, after the input network has settled.
let w = 2 * pi * 4e9 * time
let out_c = v(out) * cos(w)
let out_s = v(out) * sin(w)
let src_c = v(src) * cos(w)
let src_s = v(src) * sin(w)
meas tran oc integ out_c from=2.25u to=2.295u
meas tran os integ out_s from=2.25u to=2.295u
meas tran sc integ src_c from=2.25u to=2.295u
meas tran ss integ src_s from=2.25u to=2.295u
let gain_4g_db = 10 * log10((oc * oc + os * os) / (sc * sc + ss * ss)) + 6.0206
print gain_4g_db

* TEST REQUEST FROM LNA_EN LOW
meas tran supply_v find v(sup) at=4u
let half = supply_v / 2
meas tran t_ready when v(test_ready)=$&half rise=1
meas tran ref_ready find v(det_ref) at=t_ready
meas tran out_ready find v(det_out) at=t_ready
meas tran ref_final avg v(det_ref) from=5.1u to=5.2u
meas tran out_final avg v(det_out) from=5.1u to=5.2u
let ref_step = abs(ref_ready - ref_final)
let out_step = abs(out_ready - out_final)
let det_unsettled_uv = 1e6 * (ref_step * (ref_step ge out_step) + out_step * (out_step gt ref_step))
let ready_us = t_ready * 1e6
print ready_us det_unsettled_uv
.endc
.end
