* load of the cascode drain as a noise current
.include ../build/netlist/witness_pulse.spice

* RL and Lpk from d2 to vdd, with d2 held at its voltage in the amplifier so
* that the rppd sits at its own bias. The sense output carries the
* short-circuit current at d2. The model passes RL's size from the lna_core
* schematic.
.param rl_w=1u rl_l=1u drain_dc=0
vsup vdd 0 {vdd}
vdrain d2 0 dc {drain_dc} ac 1
xrl d2 pk 0 rppd w={rl_w} l={rl_l} b=0
xlpk pk vdd coil l={lpk}
hsense sense 0 vdrain 1

.control
set wr_singlescale
set wr_vecnames
op
let load_i = -i(vdrain)
echo "load_i = $&load_i"
noise v(sense) vdrain lin 20 3.1g 5g
setplot previous
wrdata load_noise.txt onoise_spectrum
.endc
.end
