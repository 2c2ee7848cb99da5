v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname l=@l"
template="name=x1 l=1n"
default_schematic=ignore
}
V {}
S {}
E {}
L 4 -40 0 -30 0 {}
L 4 30 0 40 0 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=inout}
A 4 -22.5 0 7.5 180 180 {}
A 4 -7.5 0 7.5 180 180 {}
A 4 7.5 0 7.5 180 180 {}
A 4 22.5 0 7.5 180 180 {}
T {@name} -25 -25 0 0 0.2 0.2 {}
T {l=@l} -25 10 0 0 0.2 0.2 {}
