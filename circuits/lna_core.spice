.subckt lna_core g pk out iref_core iref_sf core_en slot duty act_b hold vdd vss

* INPUT DEVICE AND CASCODE
xm1 d1 g vss vss sg13_lv_nmos w=160u l=0.13u ng=100            ; 5 mA, Cgs near 0.3 pF so the L-match can step the gate up; fingers of 1.6 um as Mb
xm2 d2 casg d1 vss sg13_lv_nmos w=320u l=0.13u ng=64      ; twice M1's width: lower Vdsat and Vgs leave the drain stack room at 1.08 V
xrl d2 pk vss rppd w=20u l=5u b=0                              ; 69 ohm: I*RL 0.39 V at ff, 85 C, 1.08 V leaves M1 and M2 near 0.1 V each

* GATE BIAS
xmb iref_core iref_core vss vss sg13_lv_nmos w=9.6u l=0.13u ng=6  ; six fingers of M1 spread through its array, 330 uA to about 5 mA
xcb iref_core vss cap_cmim w=20u l=20u                         ; 0.6 pF shunts mirror noise off the gate
xrg g gr vss rhigh w=0.5u l=7u b=0                      ; 19 kohm, far above the source seen at the gate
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
xrr casg rr vss rhigh w=0.5u l=10u b=0                      ; 27 kohm, so that xmoff_r can turn the replica off
xcr vss casg_r vss vss sg13_lv_nmos w=3u l=2u ng=1            ; about 90 fF: xrr's pole on xm1r's gate sits far under casg's, so the replica loop does not ring
xrcas rtop casg vss rppd w=1u l=2.6u b=0                         ; 0.75 kohm and xmhr: 0.17 to 0.40 mA into the replica
xcasc casg vss cap_cmim w=20u l=20u                            ; cascode gate AC ground

* OUTPUT FOLLOWER
xcc d2 sfg cap_cmim w=25u l=25u                                ; 0.94 pF, ten times the follower input
xrsf vdd sfg vss rhigh w=0.5u l=15u b=0                        ; 40 kohm bias of the follower gate at vdd
xmsf fd sfg out vss sg13_lv_nmos w=160u l=0.13u ng=32         ; gm near 30 mS, pole into 150 fF near 25 GHz
xms out iref_sf vss vss sg13_lv_nmos w=180u l=0.5u ng=60       ; 1:60 sink of 3 um fingers as the diode's, long for low gds
xmsd sd iref_sf vss vss sg13_lv_nmos w=3u l=0.5u ng=1     ; sink mirror diode from 50 uA
xcs iref_sf vss cap_cmim w=10u l=10u                           ; sink gate AC ground

* ENABLE
xmi_p enb core_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; minimum inverter, drives three small gates
xmi_n enb core_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; minimum inverter
xmoff_b iref_core enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1   ; parks the core bias at vss when off
xmoff_s iref_sf enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1     ; parks the sink bias at vss when off
xmoff_r casg_r enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1      ; parks xm1r's gate when off, with the replica's header open

* SLOT GATE
* act = core_en and (slot or not duty). slot reaches the switches through
* gates alone, because slots are nanoseconds long and unrelated to the clock.
xsl_p slot_b slot vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; minimum inverter, PMOS twice the NMOS for even edges
xsl_n slot_b slot vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; minimum inverter
xrun_pa run duty vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; NAND of 1 um, drives one NAND input
xrun_pb run slot_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; as xrun_pa
xrun_na run duty rn vss sg13_lv_nmos w=1u l=0.13u ng=1  ; series pair at the PMOS width for even edges
xrun_nb rn slot_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; as xrun_na
xact_pa act_n core_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; NAND of 2 um, drives xac, xmpd and the delay
xact_pb act_n run vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; as xact_pa
xact_na act_n core_en an vss sg13_lv_nmos w=2u l=0.13u ng=1  ; series pair at the PMOS width
xact_nb an run vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; as xact_na
xac_p act act_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2            ; drives about 0.2 pF of NMOS switch gates
xac_n act act_n vss vss sg13_lv_nmos w=4u l=0.13u ng=1  ; half the PMOS
xab_p act_b act vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12          ; drives about 0.5 pF of PMOS switch gates in 0.1 ns
xab_n act_b act vss vss sg13_lv_nmos w=24u l=0.13u ng=6  ; half the PMOS

* SLOT SWITCHES
* Nothing is placed in M1's source, where 1 ohm cost 0.4 dB of gain. M1 stops
* when casg is pulled to vss, and its gate stays on Cdc. The follower is
* switched at its drain, which has 0.4 V to spare, and not at the sink, whose
* headroom is the least in the design. Mb discharges iref_core between slots,
* and xp_core restores it within t_d.
xmpd casg act_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1            ; recharged through xrcas in about 1 ns when the slot opens
xmrs rr hold casg_r vdd sg13_lv_pmos w=1u l=0.13u ng=1            ; holds xm1r's gate while casg is low
xmhr rtop act_b vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10         ; the replica draws nothing between slots
xmhf fd act_b vdd vdd sg13_lv_pmos w=200u l=0.13u ng=50          ; about 10 ohm: 0.12 dB of gain at tt, twice as wide saved 0.06 dB
xmsw_n iref_sf act sd vss sg13_lv_nmos w=10u l=0.13u ng=2        ; opens the sink diode, so iref_sf floats on xcs and xms between slots
xmsw_p iref_sf act_b sd vdd sg13_lv_pmos w=10u l=0.13u ng=2  ; as xmsw_n: 1.08 V leaves either half little gate drive near 0.55 V

* HOLD
* hold is high from the slot's end until t_d after the next slot opens. While
* it is high the follower gate is clamped to vdd, its DC value, as d2 falls,
* and M1's gate and xm1r's gate are cut from their legs, which settle first.
xrdl act_n dl vss rhigh w=0.5u l=3u b=0                         ; 8 kohm with xcdl: t_d near 1 ns at tt
xcdl dl vss cap_cmim w=8u l=8u                                  ; 0.1 pF
xdl_p actd dl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; minimum inverter on the slow delay node
xdl_n actd dl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; minimum inverter
xlt_pa late_b act vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; minimum NAND, drives one NAND input
xlt_pb late_b actd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; as xlt_pa
xlt_na late_b act ln vss sg13_lv_nmos w=1u l=0.13u ng=1  ; series pair at the PMOS width
xlt_nb ln actd vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; as xlt_na
xhd_pa hold_b core_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; NAND of 2 um, drives the clamp, xmsg_n and xho
xhd_pb hold_b late_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; as xhd_pa
xhd_na hold_b core_en hn vss sg13_lv_nmos w=2u l=0.13u ng=1  ; series pair at the PMOS width
xhd_nb hn late_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; as xhd_na
xho_p hold hold_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; drives xmsg_p, xmrs and the reference's gate switches
xho_n hold hold_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; half the PMOS
xmcl sfg hold_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1           ; 8 um cost 0.07 dB of gain in continuous operation
xmsg_n iref_core hold_b gr vss sg13_lv_nmos w=4u l=0.13u ng=1    ; in series with xrg: 1 um doubled the gate's 63 ns settling at ss_cold, where iref_core sits at 0.7 V
xmsg_p iref_core hold gr vdd sg13_lv_pmos w=4u l=0.13u ng=1  ; as xmsg_n
.ends lna_core
