v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* bias_dist.sch   schematic of the bias_dist leaf
* ---------------------------------------------------------------------------
* make_schematics.py generated this file from leaves.py; edit the tables there and rerun it.
}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -60 {lab=iref}
N -20 0 -60 0 {lab=iref}
N 20 30 20 60 {lab=vbn}
N 20 0 100 0 {lab=vss}
N 420 -30 420 -60 {lab=vbn}
N 380 0 340 0 {lab=vbn}
N 420 30 420 60 {lab=mref_1}
N 420 0 500 0 {lab=vss}
N 420 130 420 100 {lab=mref_1}
N 380 160 340 160 {lab=vbn}
N 420 190 420 220 {lab=mref_2}
N 420 160 500 160 {lab=vss}
N 420 290 420 260 {lab=mref_2}
N 380 320 340 320 {lab=vbn}
N 420 350 420 380 {lab=mref_3}
N 420 320 500 320 {lab=vss}
N 420 450 420 420 {lab=mref_3}
N 380 480 340 480 {lab=vbn}
N 420 510 420 540 {lab=mref_4}
N 420 480 500 480 {lab=vss}
N 420 610 420 580 {lab=mref_4}
N 380 640 340 640 {lab=vbn}
N 420 670 420 700 {lab=mref_5}
N 420 640 500 640 {lab=vss}
N 420 770 420 740 {lab=mref_5}
N 380 800 340 800 {lab=vbn}
N 420 830 420 860 {lab=mref_6}
N 420 800 500 800 {lab=vss}
N 420 930 420 900 {lab=mref_6}
N 380 960 340 960 {lab=vbn}
N 420 990 420 1020 {lab=mref_7}
N 420 960 500 960 {lab=vss}
N 420 1090 420 1060 {lab=mref_7}
N 380 1120 340 1120 {lab=vbn}
N 420 1150 420 1180 {lab=mref_8}
N 420 1120 500 1120 {lab=vss}
N 420 1250 420 1220 {lab=mref_8}
N 380 1280 340 1280 {lab=vbn}
N 420 1310 420 1340 {lab=mref_9}
N 420 1280 500 1280 {lab=vss}
N 420 1410 420 1380 {lab=mref_9}
N 380 1440 340 1440 {lab=vbn}
N 420 1470 420 1500 {lab=mref_10}
N 420 1440 500 1440 {lab=vss}
N 420 1570 420 1540 {lab=mref_10}
N 380 1600 340 1600 {lab=vbn}
N 420 1630 420 1660 {lab=mref_11}
N 420 1600 500 1600 {lab=vss}
N 420 1730 420 1700 {lab=mref_11}
N 380 1760 340 1760 {lab=vbn}
N 420 1790 420 1820 {lab=vss}
N 420 1760 500 1760 {lab=vss}
N 820 30 820 60 {lab=vbp}
N 780 0 740 0 {lab=vbp}
N 820 -30 820 -60 {lab=vdd}
N 820 0 900 0 {lab=vdd}
N 1220 -30 1220 -60 {lab=vbp}
N 1180 0 1140 0 {lab=vbn}
N 1220 30 1220 60 {lab=mpn_1}
N 1220 0 1300 0 {lab=vss}
N 1220 130 1220 100 {lab=mpn_1}
N 1180 160 1140 160 {lab=vbn}
N 1220 190 1220 220 {lab=mpn_2}
N 1220 160 1300 160 {lab=vss}
N 1220 290 1220 260 {lab=mpn_2}
N 1180 320 1140 320 {lab=vbn}
N 1220 350 1220 380 {lab=mpn_3}
N 1220 320 1300 320 {lab=vss}
N 1220 450 1220 420 {lab=mpn_3}
N 1180 480 1140 480 {lab=vbn}
N 1220 510 1220 540 {lab=mpn_4}
N 1220 480 1300 480 {lab=vss}
N 1220 610 1220 580 {lab=mpn_4}
N 1180 640 1140 640 {lab=vbn}
N 1220 670 1220 700 {lab=mpn_5}
N 1220 640 1300 640 {lab=vss}
N 1220 770 1220 740 {lab=mpn_5}
N 1180 800 1140 800 {lab=vbn}
N 1220 830 1220 860 {lab=mpn_6}
N 1220 800 1300 800 {lab=vss}
N 1220 930 1220 900 {lab=mpn_6}
N 1180 960 1140 960 {lab=vbn}
N 1220 990 1220 1020 {lab=mpn_7}
N 1220 960 1300 960 {lab=vss}
N 1220 1090 1220 1060 {lab=mpn_7}
N 1180 1120 1140 1120 {lab=vbn}
N 1220 1150 1220 1180 {lab=mpn_8}
N 1220 1120 1300 1120 {lab=vss}
N 1220 1250 1220 1220 {lab=mpn_8}
N 1180 1280 1140 1280 {lab=vbn}
N 1220 1310 1220 1340 {lab=mpn_9}
N 1220 1280 1300 1280 {lab=vss}
N 1220 1410 1220 1380 {lab=mpn_9}
N 1180 1440 1140 1440 {lab=vbn}
N 1220 1470 1220 1500 {lab=mpn_10}
N 1220 1440 1300 1440 {lab=vss}
N 1220 1570 1220 1540 {lab=mpn_10}
N 1180 1600 1140 1600 {lab=vbn}
N 1220 1630 1220 1660 {lab=mpn_11}
N 1220 1600 1300 1600 {lab=vss}
N 1220 1730 1220 1700 {lab=mpn_11}
N 1180 1760 1140 1760 {lab=vbn}
N 1220 1790 1220 1820 {lab=vss}
N 1220 1760 1300 1760 {lab=vss}
N 1620 30 1620 60 {lab=vbnc}
N 1580 0 1540 0 {lab=vbp}
N 1620 -30 1620 -60 {lab=vdd}
N 1620 0 1700 0 {lab=vdd}
N 2020 -30 2020 -60 {lab=vbnc}
N 1980 0 1940 0 {lab=vbnc}
N 2020 30 2020 60 {lab=ycas}
N 2020 0 2100 0 {lab=vss}
N 2420 -30 2420 -60 {lab=ycas}
N 2380 0 2340 0 {lab=ycas}
N 2420 30 2420 60 {lab=mcd_1}
N 2420 0 2500 0 {lab=vss}
N 2420 130 2420 100 {lab=mcd_1}
N 2380 160 2340 160 {lab=ycas}
N 2420 190 2420 220 {lab=mcd_2}
N 2420 160 2500 160 {lab=vss}
N 2420 290 2420 260 {lab=mcd_2}
N 2380 320 2340 320 {lab=ycas}
N 2420 350 2420 380 {lab=mcd_3}
N 2420 320 2500 320 {lab=vss}
N 2420 450 2420 420 {lab=mcd_3}
N 2380 480 2340 480 {lab=ycas}
N 2420 510 2420 540 {lab=mcd_4}
N 2420 480 2500 480 {lab=vss}
N 2420 610 2420 580 {lab=mcd_4}
N 2380 640 2340 640 {lab=ycas}
N 2420 670 2420 700 {lab=mcd_5}
N 2420 640 2500 640 {lab=vss}
N 2420 770 2420 740 {lab=mcd_5}
N 2380 800 2340 800 {lab=ycas}
N 2420 830 2420 860 {lab=mcd_6}
N 2420 800 2500 800 {lab=vss}
N 2420 930 2420 900 {lab=mcd_6}
N 2380 960 2340 960 {lab=ycas}
N 2420 990 2420 1020 {lab=mcd_7}
N 2420 960 2500 960 {lab=vss}
N 2420 1090 2420 1060 {lab=mcd_7}
N 2380 1120 2340 1120 {lab=ycas}
N 2420 1150 2420 1180 {lab=mcd_8}
N 2420 1120 2500 1120 {lab=vss}
N 2420 1250 2420 1220 {lab=mcd_8}
N 2380 1280 2340 1280 {lab=ycas}
N 2420 1310 2420 1340 {lab=mcd_9}
N 2420 1280 2500 1280 {lab=vss}
N 2420 1410 2420 1380 {lab=mcd_9}
N 2380 1440 2340 1440 {lab=ycas}
N 2420 1470 2420 1500 {lab=mcd_10}
N 2420 1440 2500 1440 {lab=vss}
N 2420 1570 2420 1540 {lab=mcd_10}
N 2380 1600 2340 1600 {lab=ycas}
N 2420 1630 2420 1660 {lab=mcd_11}
N 2420 1600 2500 1600 {lab=vss}
N 2420 1730 2420 1700 {lab=mcd_11}
N 2380 1760 2340 1760 {lab=ycas}
N 2420 1790 2420 1820 {lab=vss}
N 2420 1760 2500 1760 {lab=vss}
C {iopin.sym} -340 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -340 80 0 0 {name=p3 lab=iref}
C {iopin.sym} -340 120 0 0 {name=p4 lab=vbn}
C {iopin.sym} -340 160 0 0 {name=p5 lab=vbnc}
C {iopin.sym} -340 200 0 0 {name=p6 lab=vbp}
C {lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 60 0 1 {name=l3 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MRC
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -60 0 1 {name=l5 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 60 0 1 {name=l7 sig_type=std_logic lab=mref_1}
C {lab_pin.sym} 500 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MREF_1
l=10u
w=16u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 100 0 1 {name=l9 sig_type=std_logic lab=mref_1}
C {lab_pin.sym} 340 160 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 220 0 1 {name=l11 sig_type=std_logic lab=mref_2}
C {lab_pin.sym} 500 160 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=MREF_2
l=10u
w=16u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 260 0 1 {name=l13 sig_type=std_logic lab=mref_2}
C {lab_pin.sym} 340 320 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 380 0 1 {name=l15 sig_type=std_logic lab=mref_3}
C {lab_pin.sym} 500 320 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MREF_3
l=10u
w=16u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 420 0 1 {name=l17 sig_type=std_logic lab=mref_3}
C {lab_pin.sym} 340 480 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 540 0 1 {name=l19 sig_type=std_logic lab=mref_4}
C {lab_pin.sym} 500 480 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=MREF_4
l=10u
w=16u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 580 0 1 {name=l21 sig_type=std_logic lab=mref_4}
C {lab_pin.sym} 340 640 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 700 0 1 {name=l23 sig_type=std_logic lab=mref_5}
C {lab_pin.sym} 500 640 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 640 0 0 {name=MREF_5
l=10u
w=16u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 740 0 1 {name=l25 sig_type=std_logic lab=mref_5}
C {lab_pin.sym} 340 800 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 860 0 1 {name=l27 sig_type=std_logic lab=mref_6}
C {lab_pin.sym} 500 800 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MREF_6
l=10u
w=16u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 900 0 1 {name=l29 sig_type=std_logic lab=mref_6}
C {lab_pin.sym} 340 960 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 1020 0 1 {name=l31 sig_type=std_logic lab=mref_7}
C {lab_pin.sym} 500 960 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 960 0 0 {name=MREF_7
l=10u
w=16u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1060 0 1 {name=l33 sig_type=std_logic lab=mref_7}
C {lab_pin.sym} 340 1120 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 1180 0 1 {name=l35 sig_type=std_logic lab=mref_8}
C {lab_pin.sym} 500 1120 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1120 0 0 {name=MREF_8
l=10u
w=16u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1220 0 1 {name=l37 sig_type=std_logic lab=mref_8}
C {lab_pin.sym} 340 1280 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 1340 0 1 {name=l39 sig_type=std_logic lab=mref_9}
C {lab_pin.sym} 500 1280 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1280 0 0 {name=MREF_9
l=10u
w=16u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1380 0 1 {name=l41 sig_type=std_logic lab=mref_9}
C {lab_pin.sym} 340 1440 0 0 {name=l42 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 1500 0 1 {name=l43 sig_type=std_logic lab=mref_10}
C {lab_pin.sym} 500 1440 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1440 0 0 {name=MREF_10
l=10u
w=16u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1540 0 1 {name=l45 sig_type=std_logic lab=mref_10}
C {lab_pin.sym} 340 1600 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 1660 0 1 {name=l47 sig_type=std_logic lab=mref_11}
C {lab_pin.sym} 500 1600 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MREF_11
l=10u
w=16u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1700 0 1 {name=l49 sig_type=std_logic lab=mref_11}
C {lab_pin.sym} 340 1760 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 1820 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1760 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1760 0 0 {name=MREF_12
l=10u
w=16u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 60 0 1 {name=l53 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 740 0 0 0 {name=l54 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 -60 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 0 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPB
l=10u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -60 0 1 {name=l57 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1140 0 0 0 {name=l58 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 60 0 1 {name=l59 sig_type=std_logic lab=mpn_1}
C {lab_pin.sym} 1300 0 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MPN_1
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 100 0 1 {name=l61 sig_type=std_logic lab=mpn_1}
C {lab_pin.sym} 1140 160 0 0 {name=l62 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 220 0 1 {name=l63 sig_type=std_logic lab=mpn_2}
C {lab_pin.sym} 1300 160 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 160 0 0 {name=MPN_2
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 260 0 1 {name=l65 sig_type=std_logic lab=mpn_2}
C {lab_pin.sym} 1140 320 0 0 {name=l66 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 380 0 1 {name=l67 sig_type=std_logic lab=mpn_3}
C {lab_pin.sym} 1300 320 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 0 0 {name=MPN_3
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 420 0 1 {name=l69 sig_type=std_logic lab=mpn_3}
C {lab_pin.sym} 1140 480 0 0 {name=l70 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 540 0 1 {name=l71 sig_type=std_logic lab=mpn_4}
C {lab_pin.sym} 1300 480 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=MPN_4
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 580 0 1 {name=l73 sig_type=std_logic lab=mpn_4}
C {lab_pin.sym} 1140 640 0 0 {name=l74 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 700 0 1 {name=l75 sig_type=std_logic lab=mpn_5}
C {lab_pin.sym} 1300 640 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 640 0 0 {name=MPN_5
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 740 0 1 {name=l77 sig_type=std_logic lab=mpn_5}
C {lab_pin.sym} 1140 800 0 0 {name=l78 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 860 0 1 {name=l79 sig_type=std_logic lab=mpn_6}
C {lab_pin.sym} 1300 800 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MPN_6
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 900 0 1 {name=l81 sig_type=std_logic lab=mpn_6}
C {lab_pin.sym} 1140 960 0 0 {name=l82 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 1020 0 1 {name=l83 sig_type=std_logic lab=mpn_7}
C {lab_pin.sym} 1300 960 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=MPN_7
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1060 0 1 {name=l85 sig_type=std_logic lab=mpn_7}
C {lab_pin.sym} 1140 1120 0 0 {name=l86 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 1180 0 1 {name=l87 sig_type=std_logic lab=mpn_8}
C {lab_pin.sym} 1300 1120 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1120 0 0 {name=MPN_8
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1220 0 1 {name=l89 sig_type=std_logic lab=mpn_8}
C {lab_pin.sym} 1140 1280 0 0 {name=l90 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 1340 0 1 {name=l91 sig_type=std_logic lab=mpn_9}
C {lab_pin.sym} 1300 1280 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1280 0 0 {name=MPN_9
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1380 0 1 {name=l93 sig_type=std_logic lab=mpn_9}
C {lab_pin.sym} 1140 1440 0 0 {name=l94 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 1500 0 1 {name=l95 sig_type=std_logic lab=mpn_10}
C {lab_pin.sym} 1300 1440 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1440 0 0 {name=MPN_10
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1540 0 1 {name=l97 sig_type=std_logic lab=mpn_10}
C {lab_pin.sym} 1140 1600 0 0 {name=l98 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 1660 0 1 {name=l99 sig_type=std_logic lab=mpn_11}
C {lab_pin.sym} 1300 1600 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MPN_11
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1700 0 1 {name=l101 sig_type=std_logic lab=mpn_11}
C {lab_pin.sym} 1140 1760 0 0 {name=l102 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 1820 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1760 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1760 0 0 {name=MPN_12
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 60 0 1 {name=l105 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1540 0 0 0 {name=l106 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1620 -60 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 0 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPC
l=10u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -60 0 1 {name=l109 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1940 0 0 0 {name=l110 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2020 60 0 1 {name=l111 sig_type=std_logic lab=ycas}
C {lab_pin.sym} 2100 0 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MCC
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -60 0 1 {name=l113 sig_type=std_logic lab=ycas}
C {lab_pin.sym} 2340 0 0 0 {name=l114 sig_type=std_logic lab=ycas}
C {lab_pin.sym} 2420 60 0 1 {name=l115 sig_type=std_logic lab=mcd_1}
C {lab_pin.sym} 2500 0 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MCD_1
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 100 0 1 {name=l117 sig_type=std_logic lab=mcd_1}
C {lab_pin.sym} 2340 160 0 0 {name=l118 sig_type=std_logic lab=ycas}
C {lab_pin.sym} 2420 220 0 1 {name=l119 sig_type=std_logic lab=mcd_2}
C {lab_pin.sym} 2500 160 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 160 0 0 {name=MCD_2
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 260 0 1 {name=l121 sig_type=std_logic lab=mcd_2}
C {lab_pin.sym} 2340 320 0 0 {name=l122 sig_type=std_logic lab=ycas}
C {lab_pin.sym} 2420 380 0 1 {name=l123 sig_type=std_logic lab=mcd_3}
C {lab_pin.sym} 2500 320 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 320 0 0 {name=MCD_3
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 420 0 1 {name=l125 sig_type=std_logic lab=mcd_3}
C {lab_pin.sym} 2340 480 0 0 {name=l126 sig_type=std_logic lab=ycas}
C {lab_pin.sym} 2420 540 0 1 {name=l127 sig_type=std_logic lab=mcd_4}
C {lab_pin.sym} 2500 480 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 480 0 0 {name=MCD_4
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 580 0 1 {name=l129 sig_type=std_logic lab=mcd_4}
C {lab_pin.sym} 2340 640 0 0 {name=l130 sig_type=std_logic lab=ycas}
C {lab_pin.sym} 2420 700 0 1 {name=l131 sig_type=std_logic lab=mcd_5}
C {lab_pin.sym} 2500 640 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 640 0 0 {name=MCD_5
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 740 0 1 {name=l133 sig_type=std_logic lab=mcd_5}
C {lab_pin.sym} 2340 800 0 0 {name=l134 sig_type=std_logic lab=ycas}
C {lab_pin.sym} 2420 860 0 1 {name=l135 sig_type=std_logic lab=mcd_6}
C {lab_pin.sym} 2500 800 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=MCD_6
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 900 0 1 {name=l137 sig_type=std_logic lab=mcd_6}
C {lab_pin.sym} 2340 960 0 0 {name=l138 sig_type=std_logic lab=ycas}
C {lab_pin.sym} 2420 1020 0 1 {name=l139 sig_type=std_logic lab=mcd_7}
C {lab_pin.sym} 2500 960 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 960 0 0 {name=MCD_7
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 1060 0 1 {name=l141 sig_type=std_logic lab=mcd_7}
C {lab_pin.sym} 2340 1120 0 0 {name=l142 sig_type=std_logic lab=ycas}
C {lab_pin.sym} 2420 1180 0 1 {name=l143 sig_type=std_logic lab=mcd_8}
C {lab_pin.sym} 2500 1120 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1120 0 0 {name=MCD_8
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 1220 0 1 {name=l145 sig_type=std_logic lab=mcd_8}
C {lab_pin.sym} 2340 1280 0 0 {name=l146 sig_type=std_logic lab=ycas}
C {lab_pin.sym} 2420 1340 0 1 {name=l147 sig_type=std_logic lab=mcd_9}
C {lab_pin.sym} 2500 1280 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1280 0 0 {name=MCD_9
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 1380 0 1 {name=l149 sig_type=std_logic lab=mcd_9}
C {lab_pin.sym} 2340 1440 0 0 {name=l150 sig_type=std_logic lab=ycas}
C {lab_pin.sym} 2420 1500 0 1 {name=l151 sig_type=std_logic lab=mcd_10}
C {lab_pin.sym} 2500 1440 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1440 0 0 {name=MCD_10
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 1540 0 1 {name=l153 sig_type=std_logic lab=mcd_10}
C {lab_pin.sym} 2340 1600 0 0 {name=l154 sig_type=std_logic lab=ycas}
C {lab_pin.sym} 2420 1660 0 1 {name=l155 sig_type=std_logic lab=mcd_11}
C {lab_pin.sym} 2500 1600 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1600 0 0 {name=MCD_11
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 1700 0 1 {name=l157 sig_type=std_logic lab=mcd_11}
C {lab_pin.sym} 2340 1760 0 0 {name=l158 sig_type=std_logic lab=ycas}
C {lab_pin.sym} 2420 1820 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 1760 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1760 0 0 {name=MCD_12
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {bias_dist: cascoded NMOS reference diode from iref and the vbp and vbnc lines} -400 -280 0 0 0.5 0.5 {}
T {make_schematics.py generated this file from leaves.py; edit the tables there and rerun it.} -400 -230 0 0 0.3 0.3 {layer=8}
T {diode on top, 5 nA/um like
every cascode} -60 120 0 0 0.25 0.25 {layer=4}
T {80 units take the 5 nA
reference} 340 1880 0 0 0.25 0.25 {layer=4}
T {vbp diode for 2.5 nA sources} 740 120 0 0 0.25 0.25 {layer=4}
T {2.5 nA into the vbp diode, no
cascode so it starts from vbn
alone} 1140 1880 0 0 0.25 0.25 {layer=4}
T {2.5 nA for the cascode bias} 1540 120 0 0 0.25 0.25 {layer=4}
T {replica of MRC at 2.5 nA} 1940 120 0 0 0.25 0.25 {layer=4}
T {replica of MREF at 2.5 nA, so
vbnc tracks iref} 2340 1880 0 0 0.25 0.25 {layer=4}
