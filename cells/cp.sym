v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -200 100 -200 {}
L 4 100 -200 100 200 {}
L 4 100 200 -100 200 {}
L 4 -100 200 -100 -200 {}
L 4 -120 -160 -100 -160 {}
L 4 -120 -120 -100 -120 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 -120 120 -100 120 {}
L 4 -120 160 -100 160 {}
L 4 120 -160 100 -160 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=vdd dir=inout}
B 5 -122.5 -122.5 -117.5 -117.5 {name=vss dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=up dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=upb dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=dn dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=dnb dir=in}
B 5 117.5 -162.5 122.5 -157.5 {name=out dir=inout}
B 5 -122.5 77.5 -117.5 82.5 {name=ib dir=inout}
B 5 -122.5 117.5 -117.5 122.5 {name=en dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=bleed_en dir=in}
T {vdd} -95 -166 0 0 0.2 0.2 {}
T {vss} -95 -126 0 0 0.2 0.2 {}
T {up} -95 -86 0 0 0.2 0.2 {}
T {upb} -95 -46 0 0 0.2 0.2 {}
T {dn} -95 -6 0 0 0.2 0.2 {}
T {dnb} -95 34 0 0 0.2 0.2 {}
T {ib} -95 74 0 0 0.2 0.2 {}
T {en} -95 114 0 0 0.2 0.2 {}
T {bleed_en} -95 154 0 0 0.2 0.2 {}
T {out} 95 -166 0 1 0.2 0.2 {}
T {@symname} -30 -220 0 0 0.2 0.2 {}
T {@name} -30 205 0 0 0.2 0.2 {}
