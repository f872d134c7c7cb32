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
L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
L 7 -100 -50 -120 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=vdd dir=inout}
T {vdd} -95 -56 0 0 0.2 0.2 {}
L 7 -100 -30 -120 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vss dir=inout}
T {vss} -95 -36 0 0 0.2 0.2 {}
L 7 -100 -10 -120 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=core_i dir=inout}
T {core_i} -95 -16 0 0 0.2 0.2 {}
L 7 -100 10 -120 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=n0 dir=inout}
T {n0} -95 4 0 0 0.2 0.2 {}
L 7 -100 30 -120 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=nfb dir=inout}
T {nfb} -95 24 0 0 0.2 0.2 {}
L 7 -100 50 -120 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=outp dir=inout}
T {outp} -95 44 0 0 0.2 0.2 {}
T {@symname} 0 -90 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -110 0 0 0.2 0.2 {}
