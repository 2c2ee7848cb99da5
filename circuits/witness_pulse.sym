v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname input_network=@input_network"
template="name=x1 input_network=1"
}
V {}
S {}
E {}
L 4 -100 -70 100 -70 {}
L 4 -100 100 100 100 {}
L 4 -100 -70 -100 100 {}
L 4 100 -70 100 100 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 100 -20 120 -20 {}
L 4 100 0 120 0 {}
L 4 100 20 120 20 {}
L 4 0 -90 0 -70 {}
L 4 0 100 0 120 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=rf_in dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=out dir=out}
B 5 -122.5 -22.5 -117.5 -17.5 {name=test_in dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=det_ref dir=out}
B 5 117.5 17.5 122.5 22.5 {name=det_out dir=out}
B 5 -122.5 -2.5 -117.5 2.5 {name=core_en dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=det_en dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=att_en dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=slot dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=duty dir=in}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {rf_in} -95 -46 0 0 0.2 0.2 {}
T {test_in} -95 -26 0 0 0.2 0.2 {}
T {core_en} -95 -6 0 0 0.2 0.2 {}
T {det_en} -95 14 0 0 0.2 0.2 {}
T {att_en} -95 34 0 0 0.2 0.2 {}
T {slot} -95 54 0 0 0.2 0.2 {}
T {duty} -95 74 0 0 0.2 0.2 {}
T {out} 95 -26 0 1 0.2 0.2 {}
T {det_ref} 95 -6 0 1 0.2 0.2 {}
T {det_out} 95 14 0 1 0.2 0.2 {}
T {vdd} 5 -67 0 0 0.2 0.2 {}
T {vss} 5 84 0 0 0.2 0.2 {}
T {@symname} -95 -92 0 0 0.25 0.25 {}
T {@name} -95 104 0 0 0.25 0.25 {}
T {input_network=@input_network} -95 124 0 0 0.2 0.2 {}
