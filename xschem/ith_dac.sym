v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* ith_dac.sym   symbol of the ith_dac leaf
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
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
L 7 -100 -70 -120 -70 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=vss dir=inout}
T {vss} -95 -76 0 0 0.2 0.2 {}
L 7 -100 -50 -120 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=ith_i dir=inout}
T {ith_i} -95 -56 0 0 0.2 0.2 {}
L 7 -100 -30 -120 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vr dir=inout}
T {vr} -95 -36 0 0 0.2 0.2 {}
L 7 -100 -10 -120 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=t0 dir=in}
T {t0} -95 -16 0 0 0.2 0.2 {}
L 7 -100 10 -120 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=t1 dir=in}
T {t1} -95 4 0 0 0.2 0.2 {}
L 7 -100 30 -120 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=t2 dir=in}
T {t2} -95 24 0 0 0.2 0.2 {}
L 7 -100 50 -120 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=t3 dir=in}
T {t3} -95 44 0 0 0.2 0.2 {}
L 7 -100 70 -120 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=t4 dir=in}
T {t4} -95 64 0 0 0.2 0.2 {}
L 7 100 -70 120 -70 {}
B 5 117.5 -72.5 122.5 -67.5 {name=n0 dir=out}
T {n0} 95 -76 0 1 0.2 0.2 {}
T {@symname} 0 -110 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -130 0 0 0.2 0.2 {}
