* source follower and its sink at their operating point in the amplifier

* The follower's gate is driven straight from a source, so the noise at its
* gate takes in the follower and the sink alone. The sink's gate is held at
* its voltage in the amplifier, which leaves out the mirror diode and the
* reference behind it. The model passes the sizes of xmsf and xms from the
* lna_core schematic.
.param sf_w=1u sf_l=1u sf_ng=1 sink_w=1u sink_l=1u sink_ng=1 gate_dc=1 sink_dc=0.5
vsup vdd 0 {vdd}
vgate gate 0 dc {gate_dc} ac 1
vsink sink_g 0 dc {sink_dc}
xsf vdd gate out 0 sg13_lv_nmos w={sf_w} l={sf_l} ng={sf_ng}
xsink out sink_g 0 0 sg13_lv_nmos w={sink_w} l={sink_l} ng={sink_ng}
cload out 0 150f

.control
set wr_singlescale
set wr_vecnames
op
let out_dc = v(out)
let sink_ids = @n.xsink.nsg13_lv_nmos[ids]
echo "out_dc = $&out_dc"
echo "sink_ids = $&sink_ids"
noise v(out) vgate lin 20 3.1g 5g
setplot previous
wrdata follower_noise.txt inoise_spectrum
.endc
.end
