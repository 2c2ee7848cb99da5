.subckt beta_ref iref_core iref_sf iref_det_a iref_det_b det_en act_b hold vdd vss

* BETA MULTIPLIER
* The NMOS pair has the length of the amplifier's input device, so that
* device's gm times an rppd load tracks this reference. A longer pair matches
* better but tracks 10 to 15 % worse over temperature, so the pair is made
* wide instead and runs in weak inversion.
xn_diode vgn vgn vss vss sg13_lv_nmos w=8u l=0.13u ng=8    ; eight fingers: its offset sets the reference spread
xn_degen ncas vgn vr vss sg13_lv_nmos w=512u l=0.13u ng=512 ; K = 64 raises v(vr) to 0.13 V in weak inversion
xr_beta vr vss vss rppd w=1u l=19.7u b=0                   ; 5.15 kohm sets 25 uA at tt

* Short-channel M2 would follow vdd through DIBL, so its drain is cascoded.
* The cascode gate sits one I*R (about 85 mV) above vgn.
xn_casc vgp vcas ncas vss sg13_lv_nmos w=32u l=0.5u ng=16  ; weak inversion, Vdsat near 0.1 V at 1.08 V
xr_shift vcas vgn vss rppd w=1u l=13u b=0                  ; 3.4 kohm level shift
xp_mirror vcas vgp vdd vdd sg13_lv_pmos w=75u l=3u ng=5    ; 5 fingers of 5 uA, long L for output resistance
xp_diode vgp vgp vdd vdd sg13_lv_pmos w=75u l=3u ng=5      ; matches xp_mirror

* START-UP
xn_sense su vgn vss vss sg13_lv_nmos w=1u l=0.13u ng=1     ; sinks about 3 uA once biased, six times the pull-up
xp_pullup su vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1   ; 0.2 to 0.5 uA
xn_kick vgp su vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1     ; off below 10 nA when biased

* OUTPUT MIRRORS
xp_core pcore gcore vdd vdd sg13_lv_pmos w=975u l=3u ng=65  ; 325 uA into six fingers of Mb, M1 near 5 mA
xp_sf psf gsf vdd vdd sg13_lv_pmos w=150u l=3u ng=10       ; 50 uA

* The detector mirrors keep the main W/L at a third of the length. Their gate
* charge lands on vgp when det_en rises, and the small area holds that kick on
* the core and follower currents near 10 % for about 0.1 us.
xp_det_a iref_det_a gdet vdd vdd sg13_lv_pmos w=10.2u l=1u ng=2 ; 10 uA
xp_det_b iref_det_b gdet vdd vdd sg13_lv_pmos w=10.2u l=1u ng=2 ; 10 uA

* DETECTOR GATE SWITCH
xp_inv den_b det_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1       ; minimum inverter
xn_inv den_b det_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1       ; minimum inverter
xn_pass gdet det_en vgp vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; small gate, little charge on vgp
xp_pass gdet den_b vgp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1        ; completes the transmission gate near vgp
xp_off gdet det_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; gate to vdd, off current below 10 nA

* SLOT SWITCHES
* Between slots the core and follower legs are opened at the drain, and their
* gates are cut from vgp and float. A gate cut off keeps its charge, so the
* legs come back to the same current when the slot opens, and the channel
* charge of xp_core (about 2 pC) never kicks vgp, which recovers in 0.2 us.
xi_act_p act act_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; local inverter for the NMOS halves of the drain switches
xi_act_n act act_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; half the PMOS
xi_hold_p hold_b hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; minimum inverter for the gate switches, which pass no current
xi_hold_n hold_b hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; minimum inverter
xs_core_n pcore act iref_core vss sg13_lv_nmos w=40u l=0.13u ng=8   ; with xs_core_p, 24 to 28 mV off the leg's margin (headroom bench)
xs_core_p pcore act_b iref_core vdd sg13_lv_pmos w=120u l=0.13u ng=24  ; three times the NMOS: at 1.08 V the NMOS half has 0.5 V of gate drive
xs_sf_n psf act iref_sf vss sg13_lv_nmos w=4u l=0.13u ng=1  ; 50 uA: a tenth of the core leg's switch
xs_sf_p psf act_b iref_sf vdd sg13_lv_pmos w=12u l=0.13u ng=2  ; three times the NMOS, as xs_core_p
xg_core_n gcore hold_b vgp vss sg13_lv_nmos w=8u l=0.13u ng=2       ; 46 pF of gate behind it follows vgp within 0.2 mV by the end of power-up at ss_cold
xg_core_p gcore hold vgp vdd sg13_lv_pmos w=8u l=0.13u ng=2  ; as xg_core_n
xg_sf_n gsf hold_b vgp vss sg13_lv_nmos w=1u l=0.13u ng=1  ; 7 pF of gate, a sixth of xp_core's
xg_sf_p gsf hold vgp vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; as xg_sf_n
.ends beta_ref
