* M1 as a two-port at its operating point in the amplifier
.include ../circuits/lna_core.spice

* The copy of M1 takes its size from xm1 of the lna_core schematic by device
* probe, since LVS holds the drawing to that schematic and an extracted core
* is renumbered. The placeholder sizes are replaced before the copy is
* analysed, and the model compares the copy with xm1 from the echoed values.
* The core itself is disabled and shares no node with the copy.
.param m1_w=1u m1_l=1u m1_ng=1 m1_m=1
vsup vdd 0 {vdd}
xcore g pk out iref_core iref_sf 0 0 0 act_b hold vdd 0 lna_core
xdev drain gate 0 0 sg13_lv_nmos w={m1_w} l={m1_l} ng={m1_ng} m={m1_m}

.control
op
let w = @n.xcore.xm1.nsg13_lv_nmos[w]
let l = @n.xcore.xm1.nsg13_lv_nmos[l]
let nf = @n.xcore.xm1.nsg13_lv_nmos[nf]
let mult = @n.xcore.xm1.nsg13_lv_nmos[mult]
echo "xm1_w = $&w"
echo "xm1_l = $&l"
echo "xm1_nf = $&nf"
echo "xm1_mult = $&mult"
alterparam m1_w = $&w
alterparam m1_l = $&l
alterparam m1_ng = $&nf
alterparam m1_m = $&mult
reset

* COPY AT THE AMPLIFIER'S OPERATING POINT
op
let copy_w = @n.xdev.nsg13_lv_nmos[w]
let copy_l = @n.xdev.nsg13_lv_nmos[l]
let copy_nf = @n.xdev.nsg13_lv_nmos[nf]
let copy_mult = @n.xdev.nsg13_lv_nmos[mult]
let ids = @n.xdev.nsg13_lv_nmos[ids]
let gm = @n.xdev.nsg13_lv_nmos[gm]
let cgs = @n.xdev.nsg13_lv_nmos[cgs]
let cgg = @n.xdev.nsg13_lv_nmos[cgg]
let cgsol = @n.xdev.nsg13_lv_nmos[cgsol]
let cgdol = @n.xdev.nsg13_lv_nmos[cgdol]
echo "copy_w = $&copy_w"
echo "copy_l = $&copy_l"
echo "copy_nf = $&copy_nf"
echo "copy_mult = $&copy_mult"
echo "ids = $&ids"
echo "gm = $&gm"
echo "cgs = $&cgs"
echo "cgg = $&cgg"
echo "cgsol = $&cgsol"
echo "cgdol = $&cgdol"
.endc

* The sense network and its analyses come after the copy's control section,
* so that they run on the copy at its own size.
.include two_port_noise.inc
.end
