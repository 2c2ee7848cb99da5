* witness-pulse two-port stability, 10 MHz to 30 GHz
.include ../build/netlist/witness_pulse.spice

* SUPPLY AND ENABLES
vsup sup 0 {vdd}
rsup sup vdd 0.2
ven en_src 0 {vdd}
ren en_src core_en 1k
rdet det_en 0 1k
ratt att_en 0 1k

* PORTS
* Port 2 reaches the follower output through a bench DC block, so the 50 ohm
* port does not move the output's operating point.
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 p2 0 dc 0 ac 0 portnum 2 z0 50
cblock p2 out 10n
rtest test_in 0 50
xdut rf_in out test_in det_ref det_out core_en det_en att_en 0 0 vdd 0 witness_pulse
cload out 0 150f

.control
op
let iref_ua = v(xdut.xref.vr) / 5.15e3 * 1e6
print iref_ua
* 200 points a decade, because a 40-point sweep stepped over a notch of mu
* near 330 MHz that the replica's gate loop made at ff_wcs_cold.
sp dec 200 10meg 30g
let Rbase = 50
wrs2p stability.s2p
.endc
.end
