* core seen from its gate
.include ../build/netlist/witness_pulse.spice
.csparam la=la

* The top level with its input network left out. g is no port of
* witness_pulse, so the gate drive connects to xwp.g, the name that ngspice
* gives the net when it flattens the instance. Without a net g there the drive
* is left on a node of its own, and the model stops the run on its Cin check.

* SUPPLY AND ENABLES
vsup sup 0 {vdd}
rsup sup vdd 0.2
ven en_src 0 {vdd}
ren en_src core_en 1k
ratt att_off 0 1k
rtest test_in 0 50
xwp rf out test_in det_ref det_out core_en 0 att_off 0 0 vdd 0 witness_pulse input_network=0
cload out 0 150f

* GATE DRIVE AND RF_IN WITH THE TEST PATH OFF
vgate gate_src 0 dc 0 ac 1
cgate gate_src xwp.g 1n
vrf rf 0 dc 0 ac 1

* FOLLOWER GATE PROBE
isfg 0 xwp.xcore.sfg dc 0 ac 0

* M1'S DRAIN HOLD
* The hold is 1 aF until the last AC run, where 1 uF holds M1's drain for the
* gate admittance without its Miller part. Net names inside the core survive
* extraction. Without a net d1 the hold changes nothing, and the model stops
* the run on its Miller check.
chold xwp.xcore.d1 0 1e-18

* DC BLOCK AND LA ALONE
vprobe_dc probe_dc 0 dc 0 ac 1
xprobe_dc probe_dc 0 cap_cmim w={cdc_w} l={cdc_l}
vprobe_la probe_la 0 dc 0 ac 1
xprobe_la probe_la 0 coil l={la}

.control
set wr_singlescale
set wr_vecnames

* OPERATING POINT OF THE BLOCKS
op
let m1_vg = v(xwp.g)
let m1_vd = v(xwp.xcore.d1)
let m2_vg = v(xwp.xcore.casg)
let m2_vd = v(xwp.xcore.d2)
let follower_vg = v(xwp.xcore.sfg)
let sink_vg = v(xwp.iref_sf)
let follower_vs = v(out)
echo "m1_vg = $&m1_vg"
echo "m1_vd = $&m1_vd"
echo "m2_vg = $&m2_vg"
echo "m2_vd = $&m2_vd"
echo "follower_vg = $&follower_vg"
echo "sink_vg = $&sink_vg"
echo "follower_vs = $&follower_vs"

* GATE AND NETWORK AT 4 GHZ
ac lin 1 4g 4g
let w = 2 * pi * 4e9
let y_gate = -i(vgate) / v(xwp.g)
let cin = imag(y_gate) / w
let gin = real(y_gate)
let gain_gate = mag(v(out) / v(xwp.g))
let cdc = -imag(i(vprobe_dc)) / w
let z_la = -1 / i(vprobe_la)
let coil_q = imag(z_la) / real(z_la)
let y_rf = -i(vrf)
let g_rf = real(y_rf)
let c_rf = imag(y_rf) / w
echo "la = $&la"
echo "cin = $&cin"
echo "gin = $&gin"
echo "gain_gate = $&gain_gate"
echo "cdc = $&cdc"
echo "coil_q = $&coil_q"
echo "g_rf = $&g_rf"
echo "c_rf = $&c_rf"

* GAINS OVER THE BAND
ac lin 20 3.1g 5g
let gate_gain = mag(v(out) / v(xwp.g))
let follower_gain = mag(v(xwp.xcore.sfg) / v(xwp.g))
let out_re = real(v(out) / v(xwp.xcore.sfg))
let out_im = imag(v(out) / v(xwp.xcore.sfg))
wrdata core_gain.txt gate_gain follower_gain out_re out_im

* FOLLOWER GATE ALONE
* A current into sfg with the gate and rf_in held gives the whole admittance
* of the follower's gate node.
alter @vgate[acmag] = 0
alter @vrf[acmag] = 0
alter @isfg[acmag] = 1
ac lin 20 3.1g 5g
let sfg_re = real(1 / v(xwp.xcore.sfg))
let sfg_im = imag(1 / v(xwp.xcore.sfg))
wrdata follower_node.txt sfg_re sfg_im
alter @vgate[acmag] = 1
alter @vrf[acmag] = 1
alter @isfg[acmag] = 0

* GATE WITH M1'S DRAIN HELD
alter chold 1u
ac lin 1 4g 4g
let y_held = -i(vgate) / v(xwp.g)
let cin_held = imag(y_held) / (2 * pi * 4e9)
let gin_held = real(y_held)
echo "cin_held = $&cin_held"
echo "gin_held = $&gin_held"
.endc
.end
