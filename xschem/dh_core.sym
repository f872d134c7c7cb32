v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* dh_core.sym   symbol of the dh_core leaf
* ---------------------------------------------------------------------------
* make_schematics.py generated this file from leaves.py; edit the tables there and rerun it.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -70 100 -70 {}
L 4 -100 70 100 70 {}
L 4 -100 -70 -100 70 {}
L 4 100 -70 100 70 {}
L 7 -100 -60 -120 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vdd dir=inout}
T {vdd} -95 -66 0 0 0.2 0.2 {}
L 7 -100 -40 -120 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vss dir=inout}
T {vss} -95 -46 0 0 0.2 0.2 {}
L 7 -100 -20 -120 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=core_i dir=inout}
T {core_i} -95 -26 0 0 0.2 0.2 {}
L 7 -100 0 -120 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vr dir=in}
T {vr} -95 -6 0 0 0.2 0.2 {}
L 7 -100 20 -120 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=n0 dir=inout}
T {n0} -95 14 0 0 0.2 0.2 {}
L 7 -100 40 -120 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=nfb dir=inout}
T {nfb} -95 34 0 0 0.2 0.2 {}
L 7 -100 60 -120 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=outp dir=inout}
T {outp} -95 54 0 0 0.2 0.2 {}
T {@symname} 0 -100 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -120 0 0 0.2 0.2 {}
