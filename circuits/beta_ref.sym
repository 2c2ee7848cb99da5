v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
default_schematic=ignore
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 100 -30 120 -30 {}
L 4 100 -10 120 -10 {}
L 4 100 10 120 10 {}
L 4 100 30 120 30 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 117.5 -32.5 122.5 -27.5 {name=iref_core dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=iref_sf dir=out}
B 5 117.5 7.5 122.5 12.5 {name=iref_det_a dir=out}
B 5 117.5 27.5 122.5 32.5 {name=iref_det_b dir=out}
B 5 -122.5 -2.5 -117.5 2.5 {name=det_en dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=act_b dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=hold dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {det_en} -95 -6 0 0 0.2 0.2 {}
T {act_b} -95 14 0 0 0.2 0.2 {}
T {hold} -95 34 0 0 0.2 0.2 {}
T {iref_core} 95 -36 0 1 0.2 0.2 {}
T {iref_sf} 95 -16 0 1 0.2 0.2 {}
T {iref_det_a} 95 4 0 1 0.2 0.2 {}
T {iref_det_b} 95 24 0 1 0.2 0.2 {}
T {vdd} 5 -57 0 0 0.2 0.2 {}
T {vss} 5 44 0 0 0.2 0.2 {}
T {@symname} -95 -82 0 0 0.25 0.25 {}
T {@name} -95 64 0 0 0.25 0.25 {}
