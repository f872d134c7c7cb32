v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* dh_core.sch   schematic of the dh_core leaf
* ---------------------------------------------------------------------------
* make_schematics.py generated this file from leaves.py; edit the tables there and rerun it.
}
G {}
K {}
V {}
S {}
E {}
N 20 30 20 60 {lab=outp}
N -20 0 -60 0 {lab=outp}
N 20 -30 20 -60 {lab=vdd}
N 20 0 100 0 {lab=vdd}
N 420 -30 420 -60 {lab=outp}
N 380 0 340 0 {lab=n0}
N 420 30 420 60 {lab=m3_1}
N 420 0 500 0 {lab=vss}
N 420 130 420 100 {lab=m3_1}
N 380 160 340 160 {lab=n0}
N 420 190 420 220 {lab=m3_2}
N 420 160 500 160 {lab=vss}
N 420 290 420 260 {lab=m3_2}
N 380 320 340 320 {lab=n0}
N 420 350 420 380 {lab=m3_3}
N 420 320 500 320 {lab=vss}
N 420 450 420 420 {lab=m3_3}
N 380 480 340 480 {lab=n0}
N 420 510 420 540 {lab=m3_4}
N 420 480 500 480 {lab=vss}
N 420 610 420 580 {lab=m3_4}
N 380 640 340 640 {lab=n0}
N 420 670 420 700 {lab=m3_5}
N 420 640 500 640 {lab=vss}
N 420 770 420 740 {lab=m3_5}
N 380 800 340 800 {lab=n0}
N 420 830 420 860 {lab=m3_6}
N 420 800 500 800 {lab=vss}
N 420 930 420 900 {lab=m3_6}
N 380 960 340 960 {lab=n0}
N 420 990 420 1020 {lab=m3_7}
N 420 960 500 960 {lab=vss}
N 420 1090 420 1060 {lab=m3_7}
N 380 1120 340 1120 {lab=n0}
N 420 1150 420 1180 {lab=x3}
N 420 1120 500 1120 {lab=vss}
N 820 -30 820 -60 {lab=x3}
N 780 0 740 0 {lab=vbnc}
N 820 30 820 60 {lab=x5}
N 820 0 900 0 {lab=vss}
N 1220 -30 1220 -60 {lab=x5}
N 1180 0 1140 0 {lab=vbn}
N 1220 30 1220 60 {lab=m5_1}
N 1220 0 1300 0 {lab=vss}
N 1220 130 1220 100 {lab=m5_1}
N 1180 160 1140 160 {lab=vbn}
N 1220 190 1220 220 {lab=m5_2}
N 1220 160 1300 160 {lab=vss}
N 1220 290 1220 260 {lab=m5_2}
N 1180 320 1140 320 {lab=vbn}
N 1220 350 1220 380 {lab=m5_3}
N 1220 320 1300 320 {lab=vss}
N 1220 450 1220 420 {lab=m5_3}
N 1180 480 1140 480 {lab=vbn}
N 1220 510 1220 540 {lab=m5_4}
N 1220 480 1300 480 {lab=vss}
N 1220 610 1220 580 {lab=m5_4}
N 1180 640 1140 640 {lab=vbn}
N 1220 670 1220 700 {lab=m5_5}
N 1220 640 1300 640 {lab=vss}
N 1220 770 1220 740 {lab=m5_5}
N 1180 800 1140 800 {lab=vbn}
N 1220 830 1220 860 {lab=m5_6}
N 1220 800 1300 800 {lab=vss}
N 1220 930 1220 900 {lab=m5_6}
N 1180 960 1140 960 {lab=vbn}
N 1220 990 1220 1020 {lab=m5_7}
N 1220 960 1300 960 {lab=vss}
N 1220 1090 1220 1060 {lab=m5_7}
N 1180 1120 1140 1120 {lab=vbn}
N 1220 1150 1220 1180 {lab=m5_8}
N 1220 1120 1300 1120 {lab=vss}
N 1220 1250 1220 1220 {lab=m5_8}
N 1180 1280 1140 1280 {lab=vbn}
N 1220 1310 1220 1340 {lab=m5_9}
N 1220 1280 1300 1280 {lab=vss}
N 1220 1410 1220 1380 {lab=m5_9}
N 1180 1440 1140 1440 {lab=vbn}
N 1220 1470 1220 1500 {lab=m5_10}
N 1220 1440 1300 1440 {lab=vss}
N 1220 1570 1220 1540 {lab=m5_10}
N 1180 1600 1140 1600 {lab=vbn}
N 1220 1630 1220 1660 {lab=m5_11}
N 1220 1600 1300 1600 {lab=vss}
N 1220 1730 1220 1700 {lab=m5_11}
N 1180 1760 1140 1760 {lab=vbn}
N 1220 1790 1220 1820 {lab=vss}
N 1220 1760 1300 1760 {lab=vss}
N 1620 30 1620 60 {lab=f7}
N 1580 0 1540 0 {lab=f7}
N 1620 -30 1620 -60 {lab=vdd}
N 1620 0 1700 0 {lab=vdd}
N 2020 -30 2020 -60 {lab=f7}
N 1980 0 1940 0 {lab=n0}
N 2020 30 2020 60 {lab=m6_1}
N 2020 0 2100 0 {lab=vss}
N 2020 130 2020 100 {lab=m6_1}
N 1980 160 1940 160 {lab=n0}
N 2020 190 2020 220 {lab=m6_2}
N 2020 160 2100 160 {lab=vss}
N 2020 290 2020 260 {lab=m6_2}
N 1980 320 1940 320 {lab=n0}
N 2020 350 2020 380 {lab=m6_3}
N 2020 320 2100 320 {lab=vss}
N 2020 450 2020 420 {lab=m6_3}
N 1980 480 1940 480 {lab=n0}
N 2020 510 2020 540 {lab=m6_4}
N 2020 480 2100 480 {lab=vss}
N 2020 610 2020 580 {lab=m6_4}
N 1980 640 1940 640 {lab=n0}
N 2020 670 2020 700 {lab=m6_5}
N 2020 640 2100 640 {lab=vss}
N 2020 770 2020 740 {lab=m6_5}
N 1980 800 1940 800 {lab=n0}
N 2020 830 2020 860 {lab=m6_6}
N 2020 800 2100 800 {lab=vss}
N 2020 930 2020 900 {lab=m6_6}
N 1980 960 1940 960 {lab=n0}
N 2020 990 2020 1020 {lab=m6_7}
N 2020 960 2100 960 {lab=vss}
N 2020 1090 2020 1060 {lab=m6_7}
N 1980 1120 1940 1120 {lab=n0}
N 2020 1150 2020 1180 {lab=nfb}
N 2020 1120 2100 1120 {lab=vss}
N 2420 30 2420 60 {lab=n0}
N 2380 0 2340 0 {lab=f7}
N 2420 -30 2420 -60 {lab=vdd}
N 2420 0 2500 0 {lab=vdd}
C {iopin.sym} -340 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -340 80 0 0 {name=p3 lab=vbn}
C {ipin.sym} -340 120 0 0 {name=p4 lab=vbnc}
C {iopin.sym} -340 160 0 0 {name=p5 lab=n0}
C {iopin.sym} -340 200 0 0 {name=p6 lab=nfb}
C {iopin.sym} -340 240 0 0 {name=p7 lab=outp}
C {lab_pin.sym} 20 60 0 1 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 -60 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M4
l=10u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -60 0 1 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=n0}
C {lab_pin.sym} 420 60 0 1 {name=l7 sig_type=std_logic lab=m3_1}
C {lab_pin.sym} 500 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3_1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 100 0 1 {name=l9 sig_type=std_logic lab=m3_1}
C {lab_pin.sym} 340 160 0 0 {name=l10 sig_type=std_logic lab=n0}
C {lab_pin.sym} 420 220 0 1 {name=l11 sig_type=std_logic lab=m3_2}
C {lab_pin.sym} 500 160 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=M3_2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 260 0 1 {name=l13 sig_type=std_logic lab=m3_2}
C {lab_pin.sym} 340 320 0 0 {name=l14 sig_type=std_logic lab=n0}
C {lab_pin.sym} 420 380 0 1 {name=l15 sig_type=std_logic lab=m3_3}
C {lab_pin.sym} 500 320 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=M3_3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 420 0 1 {name=l17 sig_type=std_logic lab=m3_3}
C {lab_pin.sym} 340 480 0 0 {name=l18 sig_type=std_logic lab=n0}
C {lab_pin.sym} 420 540 0 1 {name=l19 sig_type=std_logic lab=m3_4}
C {lab_pin.sym} 500 480 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=M3_4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 580 0 1 {name=l21 sig_type=std_logic lab=m3_4}
C {lab_pin.sym} 340 640 0 0 {name=l22 sig_type=std_logic lab=n0}
C {lab_pin.sym} 420 700 0 1 {name=l23 sig_type=std_logic lab=m3_5}
C {lab_pin.sym} 500 640 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 640 0 0 {name=M3_5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 740 0 1 {name=l25 sig_type=std_logic lab=m3_5}
C {lab_pin.sym} 340 800 0 0 {name=l26 sig_type=std_logic lab=n0}
C {lab_pin.sym} 420 860 0 1 {name=l27 sig_type=std_logic lab=m3_6}
C {lab_pin.sym} 500 800 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M3_6
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 900 0 1 {name=l29 sig_type=std_logic lab=m3_6}
C {lab_pin.sym} 340 960 0 0 {name=l30 sig_type=std_logic lab=n0}
C {lab_pin.sym} 420 1020 0 1 {name=l31 sig_type=std_logic lab=m3_7}
C {lab_pin.sym} 500 960 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 960 0 0 {name=M3_7
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1060 0 1 {name=l33 sig_type=std_logic lab=m3_7}
C {lab_pin.sym} 340 1120 0 0 {name=l34 sig_type=std_logic lab=n0}
C {lab_pin.sym} 420 1180 0 1 {name=l35 sig_type=std_logic lab=x3}
C {lab_pin.sym} 500 1120 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1120 0 0 {name=M3_8
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -60 0 1 {name=l37 sig_type=std_logic lab=x3}
C {lab_pin.sym} 740 0 0 0 {name=l38 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 820 60 0 1 {name=l39 sig_type=std_logic lab=x5}
C {lab_pin.sym} 900 0 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M5C
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -60 0 1 {name=l41 sig_type=std_logic lab=x5}
C {lab_pin.sym} 1140 0 0 0 {name=l42 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 60 0 1 {name=l43 sig_type=std_logic lab=m5_1}
C {lab_pin.sym} 1300 0 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5_1
l=10u
w=16u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 100 0 1 {name=l45 sig_type=std_logic lab=m5_1}
C {lab_pin.sym} 1140 160 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 220 0 1 {name=l47 sig_type=std_logic lab=m5_2}
C {lab_pin.sym} 1300 160 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 160 0 0 {name=M5_2
l=10u
w=16u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 260 0 1 {name=l49 sig_type=std_logic lab=m5_2}
C {lab_pin.sym} 1140 320 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 380 0 1 {name=l51 sig_type=std_logic lab=m5_3}
C {lab_pin.sym} 1300 320 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 0 0 {name=M5_3
l=10u
w=16u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 420 0 1 {name=l53 sig_type=std_logic lab=m5_3}
C {lab_pin.sym} 1140 480 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 540 0 1 {name=l55 sig_type=std_logic lab=m5_4}
C {lab_pin.sym} 1300 480 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=M5_4
l=10u
w=16u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 580 0 1 {name=l57 sig_type=std_logic lab=m5_4}
C {lab_pin.sym} 1140 640 0 0 {name=l58 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 700 0 1 {name=l59 sig_type=std_logic lab=m5_5}
C {lab_pin.sym} 1300 640 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 640 0 0 {name=M5_5
l=10u
w=16u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 740 0 1 {name=l61 sig_type=std_logic lab=m5_5}
C {lab_pin.sym} 1140 800 0 0 {name=l62 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 860 0 1 {name=l63 sig_type=std_logic lab=m5_6}
C {lab_pin.sym} 1300 800 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M5_6
l=10u
w=16u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 900 0 1 {name=l65 sig_type=std_logic lab=m5_6}
C {lab_pin.sym} 1140 960 0 0 {name=l66 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 1020 0 1 {name=l67 sig_type=std_logic lab=m5_7}
C {lab_pin.sym} 1300 960 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=M5_7
l=10u
w=16u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1060 0 1 {name=l69 sig_type=std_logic lab=m5_7}
C {lab_pin.sym} 1140 1120 0 0 {name=l70 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 1180 0 1 {name=l71 sig_type=std_logic lab=m5_8}
C {lab_pin.sym} 1300 1120 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1120 0 0 {name=M5_8
l=10u
w=16u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1220 0 1 {name=l73 sig_type=std_logic lab=m5_8}
C {lab_pin.sym} 1140 1280 0 0 {name=l74 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 1340 0 1 {name=l75 sig_type=std_logic lab=m5_9}
C {lab_pin.sym} 1300 1280 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1280 0 0 {name=M5_9
l=10u
w=16u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1380 0 1 {name=l77 sig_type=std_logic lab=m5_9}
C {lab_pin.sym} 1140 1440 0 0 {name=l78 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 1500 0 1 {name=l79 sig_type=std_logic lab=m5_10}
C {lab_pin.sym} 1300 1440 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1440 0 0 {name=M5_10
l=10u
w=16u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1540 0 1 {name=l81 sig_type=std_logic lab=m5_10}
C {lab_pin.sym} 1140 1600 0 0 {name=l82 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 1660 0 1 {name=l83 sig_type=std_logic lab=m5_11}
C {lab_pin.sym} 1300 1600 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=M5_11
l=10u
w=16u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1700 0 1 {name=l85 sig_type=std_logic lab=m5_11}
C {lab_pin.sym} 1140 1760 0 0 {name=l86 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 1820 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1760 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1760 0 0 {name=M5_12
l=10u
w=16u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 60 0 1 {name=l89 sig_type=std_logic lab=f7}
C {lab_pin.sym} 1540 0 0 0 {name=l90 sig_type=std_logic lab=f7}
C {lab_pin.sym} 1620 -60 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 0 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M7
l=10u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -60 0 1 {name=l93 sig_type=std_logic lab=f7}
C {lab_pin.sym} 1940 0 0 0 {name=l94 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2020 60 0 1 {name=l95 sig_type=std_logic lab=m6_1}
C {lab_pin.sym} 2100 0 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M6_1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 100 0 1 {name=l97 sig_type=std_logic lab=m6_1}
C {lab_pin.sym} 1940 160 0 0 {name=l98 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2020 220 0 1 {name=l99 sig_type=std_logic lab=m6_2}
C {lab_pin.sym} 2100 160 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 160 0 0 {name=M6_2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 260 0 1 {name=l101 sig_type=std_logic lab=m6_2}
C {lab_pin.sym} 1940 320 0 0 {name=l102 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2020 380 0 1 {name=l103 sig_type=std_logic lab=m6_3}
C {lab_pin.sym} 2100 320 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 320 0 0 {name=M6_3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 420 0 1 {name=l105 sig_type=std_logic lab=m6_3}
C {lab_pin.sym} 1940 480 0 0 {name=l106 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2020 540 0 1 {name=l107 sig_type=std_logic lab=m6_4}
C {lab_pin.sym} 2100 480 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 480 0 0 {name=M6_4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 580 0 1 {name=l109 sig_type=std_logic lab=m6_4}
C {lab_pin.sym} 1940 640 0 0 {name=l110 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2020 700 0 1 {name=l111 sig_type=std_logic lab=m6_5}
C {lab_pin.sym} 2100 640 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 640 0 0 {name=M6_5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 740 0 1 {name=l113 sig_type=std_logic lab=m6_5}
C {lab_pin.sym} 1940 800 0 0 {name=l114 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2020 860 0 1 {name=l115 sig_type=std_logic lab=m6_6}
C {lab_pin.sym} 2100 800 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=M6_6
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 900 0 1 {name=l117 sig_type=std_logic lab=m6_6}
C {lab_pin.sym} 1940 960 0 0 {name=l118 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2020 1020 0 1 {name=l119 sig_type=std_logic lab=m6_7}
C {lab_pin.sym} 2100 960 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 960 0 0 {name=M6_7
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 1060 0 1 {name=l121 sig_type=std_logic lab=m6_7}
C {lab_pin.sym} 1940 1120 0 0 {name=l122 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2020 1180 0 1 {name=l123 sig_type=std_logic lab=nfb}
C {lab_pin.sym} 2100 1120 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1120 0 0 {name=M6_8
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 60 0 1 {name=l125 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2340 0 0 0 {name=l126 sig_type=std_logic lab=f7}
C {lab_pin.sym} 2420 -60 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 0 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M9
l=10u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {dh_core: dual-Heaviside core, output branch M3 to M5 and feedback branch M6, M7, M9} -400 -280 0 0 0.5 0.5 {}
T {make_schematics.py generated this file from leaves.py; edit the tables there and rerun it.} -400 -230 0 0 0.3 0.3 {layer=8}
T {Igain diode, copied by
out_stage} -60 120 0 0 0.25 0.25 {layer=4}
T {eight in series keep its
current at the fold to pA} 340 1240 0 0 0.25 0.25 {layer=4}
T {cascode of the Igain sink} 740 120 0 0 0.25 0.25 {layer=4}
T {Igain 5 nA} 1140 1880 0 0 0.25 0.25 {layer=4}
T {Iwidth diode, matched to M9} 1540 120 0 0 0.25 0.25 {layer=4}
T {eight in series keep its
current at the fold to pA} 1940 1240 0 0 0.25 0.25 {layer=4}
T {feeds Iwidth back into n0} 2340 120 0 0 0.25 0.25 {layer=4}
