v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 120 -80 100 -80 {}
L 4 120 -40 100 -40 {}
L 4 120 0 100 0 {}
L 4 120 40 100 40 {}
L 4 120 80 100 80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vdd dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vss dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=ref dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=fdiv dir=in}
B 5 117.5 -82.5 122.5 -77.5 {name=up dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=upb dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=dn dir=out}
B 5 117.5 37.5 122.5 42.5 {name=dnb dir=out}
B 5 117.5 77.5 122.5 82.5 {name=lead dir=out}
T {vdd} -95 -86 0 0 0.2 0.2 {}
T {vss} -95 -46 0 0 0.2 0.2 {}
T {ref} -95 -6 0 0 0.2 0.2 {}
T {fdiv} -95 34 0 0 0.2 0.2 {}
T {up} 95 -86 0 1 0.2 0.2 {}
T {upb} 95 -46 0 1 0.2 0.2 {}
T {dn} 95 -6 0 1 0.2 0.2 {}
T {dnb} 95 34 0 1 0.2 0.2 {}
T {lead} 95 74 0 1 0.2 0.2 {}
T {@symname} -30 -140 0 0 0.2 0.2 {}
T {@name} -30 125 0 0 0.2 0.2 {}
