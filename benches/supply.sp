* witness-pulse supply to output transfer, normal mode, 1 MHz to 10 GHz
.include ../build/netlist/witness_pulse.spice

* SUPPLY AND ENABLES
* The enable has its own quiet source, so the transfer is that of vdd alone.
vsup sup 0 dc {vdd} ac 0
rsup sup vdd 0.2
ven en_src 0 {vdd}
ren en_src core_en 1k
rdet det_en 0 1k
ratt att_en 0 1k

* SOURCE AND LOAD
* The source resistor is held at 290 K as in the noise bench.
vsig src 0 dc 0 ac 1
rsig src rf_in 50 temp=-10.15
rtest test_in 0 50
xdut rf_in out test_in det_ref det_out core_en det_en att_en 0 0 vdd 0 witness_pulse
cload out 0 150f

.control
set wr_singlescale
set wr_vecnames
op
let iref_ua = v(xdut.xref.vr) / 5.15e3 * 1e6
print iref_ua

* NOISE AND SIGNAL GAIN IN BAND
noise v(out) vsig lin 41 3.1g 5g
setplot noise1
set noise_plot = $curplot
ac lin 41 3.1g 5g
let signal = mag(v(out))
set signal_plot = $curplot

* SUPPLY IN BAND
* The transfer is taken from the vdd pin, so it does not depend on the bench's
* 0.2 ohm.
alter vsig ac = 0
alter vsup ac = 1
ac lin 41 3.1g 5g
let supply = mag(v(out) / v(vdd))
let inoise = {$noise_plot}.inoise_spectrum
let signal = {$signal_plot}.signal
wrdata supply_band.txt inoise signal supply

* SUPPLY CURVE
ac dec 40 1meg 10g
let supply_db = db(v(out) / v(vdd))
let supply_deg = 180 / pi * cph(v(out) / v(vdd))
wrdata supply.txt supply_db supply_deg
meas ac supply_1meg_db find supply_db at=1meg
meas ac supply_10meg_db find supply_db at=10meg
meas ac supply_100meg_db find supply_db at=100meg
meas ac supply_1g_db find supply_db at=1g
meas ac supply_4g_db find supply_db at=4g
meas ac supply_max_db max supply_db
.endc
.end
