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
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 80 0 100 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=test_in dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=rf_in dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=att_en dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {test_in} -75 -16 0 0 0.2 0.2 {}
T {att_en} -75 4 0 0 0.2 0.2 {}
T {rf_in} 75 -6 0 1 0.2 0.2 {}
T {vdd} 5 -37 0 0 0.2 0.2 {}
T {vss} 5 24 0 0 0.2 0.2 {}
T {@symname} -75 -62 0 0 0.25 0.25 {}
T {@name} -75 44 0 0 0.25 0.25 {}
