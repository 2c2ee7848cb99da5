* gate MIM of the lna_core schematic
.include ../circuits/lna_core.spice

* Cm is read from the schematic of lna_core, because an extracted core is flat
* and renumbered and no probe can find its MIM there. LVS holds the drawn MIM
* to the schematic size within 1 %.

vsup vdd 0 {vdd}
xcore g pk out iref_core iref_sf 0 0 0 act_b hold vdd 0 lna_core

.control
op
let cm = @c.xcore.xcm.c1[capacitance]
echo "cm = $&cm"
.endc
.end
