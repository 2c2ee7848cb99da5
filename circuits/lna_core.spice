.subckt lna_core g pk out iref_core iref_sf core_en vdd vss

* INPUT DEVICE AND CASCODE
xm1 d1 g vss vss sg13_lv_nmos w=160u l=0.13u ng=100            ; 5 mA, Cgs near 0.3 pF so the L-match can step the gate up; fingers of 1.6 um as Mb
xm2 d2 casg d1 vss sg13_lv_nmos w=320u l=0.13u ng=64      ; twice M1's width: lower Vdsat and Vgs leave the drain stack room at 1.08 V
xrl d2 pk vss rppd w=20u l=5u b=0                              ; 69 ohm: I*RL 0.39 V at ff, 85 C, 1.08 V leaves M1 and M2 near 0.1 V each

* GATE BIAS
xmb iref_core iref_core vss vss sg13_lv_nmos w=9.6u l=0.13u ng=6  ; six fingers of M1 spread through its array, 330 uA to about 5 mA
xcb iref_core vss cap_cmim w=20u l=20u                         ; 0.6 pF shunts mirror noise off the gate
xrg g iref_core vss rhigh w=0.5u l=7u b=0                      ; 19 kohm, far above the source seen at the gate
xcm g vss cap_cmim w=4u l=4u                                   ; 27 fF, brings Cb to the F_p minimum with the drawn gate strap

* CASCODE GATE
* The gate is taken from a replica of the drain stack. xm1r takes the gate of
* the diode xm2r through xrr and runs in triode under it, so casg sits one Vgs
* of M2 above a triode drop that follows the kit's NMOS over process and
* temperature, and M1 keeps 87 to 105 mV at 1.08 V and 85 C. The replica
* current rises with vdd, so M1 still takes about half of a supply rise. A PMOS
* leg of the reference cannot feed casg, which sits 0.13 to 0.19 V under vdd at
* 1.08 V against a saturation voltage of 0.14 to 0.21 V.
xm2r casg casg r1 vss sg13_lv_nmos w=9.6u l=0.13u ng=6         ; six fingers at about twice M2's density: Vgs near M2's plus 30 to 80 mV
xm1r r1 casg_r vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1        ; one finger of M1 drawn in its array: r1 at 0.25 to 0.39 V
xrr casg casg_r vss rhigh w=0.5u l=10u b=0                      ; 27 kohm, so that xmoff_r can turn the replica off
xcr vss casg_r vss vss sg13_lv_nmos w=3u l=2u ng=1            ; about 90 fF: xrr's pole on xm1r's gate sits far under casg's, so the replica loop does not ring
xrcas vdd casg vss rppd w=1u l=2.8u b=0                         ; 0.8 kohm: 0.17 to 0.40 mA into the replica
xcasc casg vss cap_cmim w=20u l=20u                            ; cascode gate AC ground

* OUTPUT FOLLOWER
xcc d2 sfg cap_cmim w=25u l=25u                                ; 0.94 pF, ten times the follower input
xrsf vdd sfg vss rhigh w=0.5u l=15u b=0                        ; 40 kohm bias of the follower gate at vdd
xmsf vdd sfg out vss sg13_lv_nmos w=160u l=0.13u ng=32         ; gm near 30 mS, pole into 150 fF near 25 GHz
xms out iref_sf vss vss sg13_lv_nmos w=180u l=0.5u ng=60       ; 1:60 sink of 3 um fingers as the diode's, long for low gds
xmsd iref_sf iref_sf vss vss sg13_lv_nmos w=3u l=0.5u ng=1     ; sink mirror diode from 50 uA
xcs iref_sf vss cap_cmim w=10u l=10u                           ; sink gate AC ground

* ENABLE
xmi_p enb core_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; minimum inverter, drives three small gates
xmi_n enb core_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; minimum inverter
xmoff_b iref_core enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1   ; parks the core bias at vss when off
xmoff_s iref_sf enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1     ; parks the sink bias at vss when off
xmoff_r casg_r enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1      ; parks xm1r's gate, so the replica draws only what xrr passes when off
.ends lna_core
