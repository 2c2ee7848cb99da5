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
L 4 -100 100 100 100 {}
L 4 -100 -60 -100 100 {}
L 4 100 -60 100 100 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 100 -10 120 -10 {}
L 4 100 10 120 10 {}
L 4 0 -80 0 -60 {}
L 4 0 100 0 120 {}
L 4 -120 50 -100 50 {}
L 4 -120 70 -100 70 {}
L 4 100 30 120 30 {}
L 4 100 50 120 50 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=g dir=in}
B 5 117.5 -12.5 122.5 -7.5 {name=pk dir=inout}
B 5 117.5 7.5 122.5 12.5 {name=out dir=out}
B 5 -122.5 -12.5 -117.5 -7.5 {name=iref_core dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=iref_sf dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=core_en dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=slot dir=in}
B 5 -122.5 67.5 -117.5 72.5 {name=duty dir=in}
B 5 117.5 27.5 122.5 32.5 {name=act_b dir=out}
B 5 117.5 47.5 122.5 52.5 {name=hold dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {g} -95 -36 0 0 0.2 0.2 {}
T {iref_core} -95 -16 0 0 0.2 0.2 {}
T {iref_sf} -95 4 0 0 0.2 0.2 {}
T {core_en} -95 24 0 0 0.2 0.2 {}
T {pk} 95 -16 0 1 0.2 0.2 {}
T {out} 95 4 0 1 0.2 0.2 {}
T {vdd} 5 -57 0 0 0.2 0.2 {}
T {slot} -95 44 0 0 0.2 0.2 {}
T {duty} -95 64 0 0 0.2 0.2 {}
T {act_b} 95 24 0 1 0.2 0.2 {}
T {hold} 95 44 0 1 0.2 0.2 {}
T {vss} 5 84 0 0 0.2 0.2 {}
T {@symname} -95 -82 0 0 0.25 0.25 {}
T {@name} -95 104 0 0 0.25 0.25 {}
