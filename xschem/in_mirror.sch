v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* in_mirror.sch   schematic of the in_mirror leaf
* ---------------------------------------------------------------------------
* make_schematics.py generated this file from leaves.py; edit the tables there and rerun it.
}
G {}
K {}
V {}
S {}
E {}
N 20 30 20 60 {lab=iin}
N -20 0 -60 0 {lab=iin}
N 20 -30 20 -60 {lab=vdd}
N 20 0 100 0 {lab=vdd}
N 420 30 420 60 {lab=n0}
N 380 0 340 0 {lab=iin}
N 420 -30 420 -60 {lab=vdd}
N 420 0 500 0 {lab=vdd}
C {iopin.sym} -340 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 40 0 0 {name=p2 lab=iin}
C {opin.sym} -340 80 0 0 {name=p3 lab=n0}
C {lab_pin.sym} 20 60 0 1 {name=l1 sig_type=std_logic lab=iin}
C {lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=iin}
C {lab_pin.sym} 20 -60 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1A
l=10u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 60 0 1 {name=l5 sig_type=std_logic lab=n0}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=iin}
C {lab_pin.sym} 420 -60 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M1B
l=10u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {in_mirror: PMOS diode of the sensor input and its copy into n0} -400 -280 0 0 0.5 0.5 {}
T {make_schematics.py generated this file from leaves.py; edit the tables there and rerun it.} -400 -230 0 0 0.3 0.3 {layer=8}
T {50 um2 sets the copy error
near 1%} -60 120 0 0 0.25 0.25 {layer=4}
T {1:1 copy of the sensor current
into n0} 340 120 0 0 0.25 0.25 {layer=4}
