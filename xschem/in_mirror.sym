v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* in_mirror.sym   symbol of the in_mirror leaf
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
L 4 -100 -20 100 -20 {}
L 4 -100 20 100 20 {}
L 4 -100 -20 -100 20 {}
L 4 100 -20 100 20 {}
L 7 -100 -10 -120 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=vdd dir=inout}
T {vdd} -95 -16 0 0 0.2 0.2 {}
L 7 -100 10 -120 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=iin dir=inout}
T {iin} -95 4 0 0 0.2 0.2 {}
L 7 100 -10 120 -10 {}
B 5 117.5 -12.5 122.5 -7.5 {name=n0 dir=out}
T {n0} 95 -16 0 1 0.2 0.2 {}
T {@symname} 0 -50 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -70 0 0 0.2 0.2 {}
