v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The noise model sets input_network=0 to leave Cdc and La out,
and then drives g itself.} -760 100 0 0 0.25 0.25 {layer=4}
T {Routing between blocks, which is not drawn. The gate strap and the core's own
output wiring are in the extracted core, so g has no estimate here, while out
keeps one for its run to the detector and the next stage.} 220 340 0 0 0.25 0.25 {layer=4}
T {la, lpk, cdc_w and cdc_l are global parameters, set with their reasons in
witness_pulse_netlist.sch, which is the schematic to netlist (make netlist).} -940 -520 0 0 0.25 0.25 {layer=4}
N -670 -30 -560 -30 {lab=a}
N -480 -30 -220 -30 {lab=g}
N 20 -10 100 -10 {lab=pk}
C {ipin.sym} -940 -420 0 0 {name=p1 lab=rf_in}
C {ipin.sym} -940 -380 0 0 {name=p2 lab=test_in}
C {ipin.sym} -940 -340 0 0 {name=p3 lab=core_en}
C {ipin.sym} -940 -300 0 0 {name=p4 lab=det_en}
C {ipin.sym} -940 -260 0 0 {name=p5 lab=att_en}
C {ipin.sym} -940 -220 0 0 {name=p11 lab=slot}
C {ipin.sym} -940 -180 0 0 {name=p12 lab=duty}
C {opin.sym} -800 -420 0 0 {name=p6 lab=out}
C {opin.sym} -800 -380 0 0 {name=p7 lab=det_ref}
C {opin.sym} -800 -340 0 0 {name=p8 lab=det_out}
C {iopin.sym} -800 -300 0 0 {name=p9 lab=vdd}
C {iopin.sym} -800 -260 0 0 {name=p10 lab=vss}
C {code_shown.sym} -760 -100 0 0 {name=if_input only_toplevel=false value=".if (input_network)"}
C {sg13g2_pr/cap_cmim.sym} -700 -30 3 0 {name=cdc model=cap_cmim w=\{cdc_w\} l=\{cdc_l\} m=1 spiceprefix=x}
C {lab_pin.sym} -730 -30 0 0 {name=l1 lab=rf_in}
C {lab_wire.sym} -615 -30 0 0 {name=l2 lab=a}
C {coil.sym} -520 -30 0 0 {name=xla l=\{la\}}
C {lab_wire.sym} -350 -30 0 0 {name=l3 lab=g}
C {code_shown.sym} -760 40 0 0 {name=endif_input only_toplevel=false value=".endif"}
C {lna_core.sym} -100 0 0 0 {name=xcore}
C {lab_pin.sym} 20 10 0 1 {name=l4 lab=out}
C {lab_pin.sym} -220 -10 0 0 {name=l5 lab=iref_core}
C {lab_pin.sym} -220 10 0 0 {name=l6 lab=iref_sf}
C {lab_pin.sym} -220 30 0 0 {name=l7 lab=core_en}
C {lab_pin.sym} -100 -80 1 0 {name=l8 lab=vdd}
C {lab_pin.sym} -100 120 3 0 {name=l9 lab=vss}
C {lab_pin.sym} -220 50 0 0 {name=l40 lab=slot}
C {lab_pin.sym} -220 70 0 0 {name=l41 lab=duty}
C {lab_pin.sym} 20 30 0 1 {name=l42 lab=act_b}
C {lab_pin.sym} 20 50 0 1 {name=l43 lab=hold}
C {lab_wire.sym} 60 -10 0 0 {name=l10 lab=pk}
C {coil.sym} 100 -50 3 0 {name=xlpk l=\{lpk\}}
C {lab_pin.sym} 100 -90 1 0 {name=l11 lab=vdd}
C {beta_ref.sym} -100 280 0 0 {name=xref}
C {lab_pin.sym} 20 250 0 1 {name=l12 lab=iref_core}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=iref_sf}
C {lab_pin.sym} 20 290 0 1 {name=l14 lab=iref_det_a}
C {lab_pin.sym} 20 310 0 1 {name=l15 lab=iref_det_b}
C {lab_pin.sym} -220 280 0 0 {name=l16 lab=det_en}
C {lab_pin.sym} -220 300 0 0 {name=l44 lab=act_b}
C {lab_pin.sym} -220 320 0 0 {name=l45 lab=hold}
C {lab_pin.sym} -100 200 1 0 {name=l17 lab=vdd}
C {lab_pin.sym} -100 360 3 0 {name=l18 lab=vss}
C {attenuator.sym} -500 -300 0 0 {name=xatt}
C {lab_pin.sym} -600 -310 0 0 {name=l19 lab=test_in}
C {lab_pin.sym} -400 -300 0 1 {name=l20 lab=rf_in}
C {lab_pin.sym} -600 -290 0 0 {name=l21 lab=att_en}
C {lab_pin.sym} -500 -360 1 0 {name=l22 lab=vdd}
C {lab_pin.sym} -500 -240 3 0 {name=l23 lab=vss}
C {env_detector.sym} 380 -300 0 0 {name=xdet_ref}
C {lab_pin.sym} 280 -310 0 0 {name=l24 lab=test_in}
C {lab_pin.sym} 480 -300 0 1 {name=l25 lab=det_ref}
C {lab_pin.sym} 280 -290 0 0 {name=l26 lab=iref_det_a}
C {lab_pin.sym} 380 -360 1 0 {name=l27 lab=vdd}
C {lab_pin.sym} 380 -240 3 0 {name=l28 lab=vss}
C {env_detector.sym} 380 0 0 0 {name=xdet_out}
C {lab_pin.sym} 280 -10 0 0 {name=l29 lab=out}
C {lab_pin.sym} 480 0 0 1 {name=l30 lab=det_out}
C {lab_pin.sym} 280 10 0 0 {name=l31 lab=iref_det_b}
C {lab_pin.sym} 380 -60 1 0 {name=l32 lab=vdd}
C {lab_pin.sym} 380 60 3 0 {name=l33 lab=vss}
C {capa.sym} 260 260 0 0 {name=cw_rf m=1 value=20f}
C {lab_pin.sym} 260 230 1 0 {name=l34 lab=rf_in}
C {lab_pin.sym} 260 290 3 0 {name=l35 lab=vss}
C {capa.sym} 380 260 0 0 {name=cw_out m=1 value=15f}
C {lab_pin.sym} 380 230 1 0 {name=l36 lab=out}
C {lab_pin.sym} 380 290 3 0 {name=l37 lab=vss}
C {capa.sym} 500 260 0 0 {name=cw_test m=1 value=20f}
C {lab_pin.sym} 500 230 1 0 {name=l38 lab=test_in}
C {lab_pin.sym} 500 290 3 0 {name=l39 lab=vss}
