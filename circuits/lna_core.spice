.subckt lna_core g pk out iref_core iref_sf core_en vdd vss

* INPUT DEVICE AND CASCODE
xm1 d1 g vss vss sg13_lv_nmos w=160u l=0.13u ng=100            ; 5 mA, Cgs near 0.3 pF so the L-match can step the gate up; fingers of 1.6 um as Mb
xm2 d2 iref_core d1 vss sg13_lv_nmos w=160u l=0.13u ng=32      ; same density as M1, low Vdsat at 5 mA
xrl d2 pk vss rppd w=20u l=5.7u b=0                            ; 78 ohm: I*RL 0.38 V at tt leaves M2 60 mV at ff, 85 C, 1.08 V

* GATE AND CASCODE BIAS
xmb nb nb vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1             ; one finger of M1, mirrors 60 uA to about 5 mA
xrc iref_core nb vss rppd w=0.5u l=11u b=0                     ; 5.7 kohm lifts the cascode gate 0.34 V above the mirror
xcb nb vss cap_cmim w=20u l=20u                                ; 0.6 pF shunts mirror noise off the gate
xrg g nb vss rhigh w=0.5u l=7u b=0                             ; 19 kohm, far above the source seen at the gate
xcm g vss cap_cmim w=8u l=8u                                   ; 0.1 pF, brings Cb to the F_p minimum
xcasc iref_core vss cap_cmim w=20u l=20u                       ; cascode gate AC ground

* OUTPUT FOLLOWER
xcc d2 sfg cap_cmim w=25u l=25u                                ; 0.94 pF, ten times the follower input
xrsf vdd sfg vss rhigh w=0.5u l=15u b=0                        ; 40 kohm bias of the follower gate at vdd
xmsf vdd sfg out vss sg13_lv_nmos w=160u l=0.13u ng=32         ; gm near 30 mS, pole into 150 fF near 25 GHz
xms out iref_sf vss vss sg13_lv_nmos w=180u l=0.5u ng=60       ; 1:60 sink of 3 um fingers as the diode's, long for low gds
xmsd iref_sf iref_sf vss vss sg13_lv_nmos w=3u l=0.5u ng=1     ; sink mirror diode from 50 uA
xcs iref_sf vss cap_cmim w=10u l=10u                           ; sink gate AC ground

* ENABLE
xmi_p enb core_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; minimum inverter, drives two small gates
xmi_n enb core_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; minimum inverter
xmoff_b iref_core enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1   ; parks the core bias at vss when off
xmoff_s iref_sf enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1     ; parks the sink bias at vss when off
.ends lna_core
