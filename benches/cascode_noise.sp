* M2 as a common-gate two-port at its operating point in the amplifier

* The two-port include names its ports gate and drain. Here its first port is
* M2's source (d1 in the core) and its gate is held at the cascode gate
* voltage, so the noise currents are those of the cascode with its gate at AC
* ground. The bulk stays at vss as in the core. The model passes the sizes of
* xm2 from the lna_core schematic and the voltages of the operating point.
.param m2_w=1u m2_l=1u m2_ng=1 casg_dc=1
vsup vdd 0 {vdd}
vcasg casg 0 dc {casg_dc}
xdev drain casg gate 0 sg13_lv_nmos w={m2_w} l={m2_l} ng={m2_ng}

.control
op
let ids = @n.xdev.nsg13_lv_nmos[ids]
let gm = @n.xdev.nsg13_lv_nmos[gm]
let nf = @n.xdev.nsg13_lv_nmos[nf]
echo "ids = $&ids"
echo "gm = $&gm"
echo "nf = $&nf"
.endc

.include two_port_noise.inc
.end
