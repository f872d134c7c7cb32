v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* bias_dist.sym   symbol of the bias_dist leaf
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
B 5 -122.5 -12.5 -117.5 -7.5 {name=iref dir=inout}
T {iref} -95 -16 0 0 0.2 0.2 {}
L 7 -100 10 -120 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vbn dir=inout}
T {vbn} -95 4 0 0 0.2 0.2 {}
L 7 -100 30 -120 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=vbnc dir=inout}
T {vbnc} -95 24 0 0 0.2 0.2 {}
L 7 -100 50 -120 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=vbp dir=inout}
T {vbp} -95 44 0 0 0.2 0.2 {}
T {@symname} 0 -90 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -110 0 0 0.2 0.2 {}
