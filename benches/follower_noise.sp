* source follower and its sink as a two-port at their operating point in the amplifier

* The two-port include names its ports gate and drain. Here the first port is
* the follower's gate (sfg in the core) and the second its source, the output,
* which carries the sink's drain as well. The sink's gate is held at its
* voltage in the amplifier, which leaves out the mirror diode and the
* reference behind it. The model passes the sizes of xmsf and xms from the
* lna_core schematic.
.param sf_w=1u sf_l=1u sf_ng=1 sink_w=1u sink_l=1u sink_ng=1 sink_dc=0.5
vsup vdd 0 {vdd}
vsink sink_g 0 dc {sink_dc}
xsf vdd gate drain 0 sg13_lv_nmos w={sf_w} l={sf_l} ng={sf_ng}
xsink drain sink_g 0 0 sg13_lv_nmos w={sink_w} l={sink_l} ng={sink_ng}

.control
op
let sf_ids = @n.xsf.nsg13_lv_nmos[ids]
let sink_ids = @n.xsink.nsg13_lv_nmos[ids]
echo "sf_ids = $&sf_ids"
echo "sink_ids = $&sink_ids"
.endc

.include two_port_noise.inc
.end
