v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* out_stage.sch   schematic of the out_stage leaf
* ---------------------------------------------------------------------------
* make_schematics.py generated this file from leaves.py; edit the tables there and rerun it.
}
G {}
K {}
V {}
S {}
E {}
N 20 30 20 60 {lab=ns}
N -20 0 -60 0 {lab=outp}
N 20 -30 20 -60 {lab=vdd}
N 20 0 100 0 {lab=vdd}
N 420 -30 420 -60 {lab=ns}
N 380 0 340 0 {lab=vbnc}
N 420 30 420 60 {lab=xo}
N 420 0 500 0 {lab=vss}
N 820 -30 820 -60 {lab=xo}
N 780 0 740 0 {lab=vbn}
N 820 30 820 60 {lab=mos_1}
N 820 0 900 0 {lab=vss}
N 820 130 820 100 {lab=mos_1}
N 780 160 740 160 {lab=vbn}
N 820 190 820 220 {lab=mos_2}
N 820 160 900 160 {lab=vss}
N 820 290 820 260 {lab=mos_2}
N 780 320 740 320 {lab=vbn}
N 820 350 820 380 {lab=mos_3}
N 820 320 900 320 {lab=vss}
N 820 450 820 420 {lab=mos_3}
N 780 480 740 480 {lab=vbn}
N 820 510 820 540 {lab=mos_4}
N 820 480 900 480 {lab=vss}
N 820 610 820 580 {lab=mos_4}
N 780 640 740 640 {lab=vbn}
N 820 670 820 700 {lab=mos_5}
N 820 640 900 640 {lab=vss}
N 820 770 820 740 {lab=mos_5}
N 780 800 740 800 {lab=vbn}
N 820 830 820 860 {lab=mos_6}
N 820 800 900 800 {lab=vss}
N 820 930 820 900 {lab=mos_6}
N 780 960 740 960 {lab=vbn}
N 820 990 820 1020 {lab=mos_7}
N 820 960 900 960 {lab=vss}
N 820 1090 820 1060 {lab=mos_7}
N 780 1120 740 1120 {lab=vbn}
N 820 1150 820 1180 {lab=mos_8}
N 820 1120 900 1120 {lab=vss}
N 820 1250 820 1220 {lab=mos_8}
N 780 1280 740 1280 {lab=vbn}
N 820 1310 820 1340 {lab=mos_9}
N 820 1280 900 1280 {lab=vss}
N 820 1410 820 1380 {lab=mos_9}
N 780 1440 740 1440 {lab=vbn}
N 820 1470 820 1500 {lab=mos_10}
N 820 1440 900 1440 {lab=vss}
N 820 1570 820 1540 {lab=mos_10}
N 780 1600 740 1600 {lab=vbn}
N 820 1630 820 1660 {lab=mos_11}
N 820 1600 900 1600 {lab=vss}
N 820 1730 820 1700 {lab=mos_11}
N 780 1760 740 1760 {lab=vbn}
N 820 1790 820 1820 {lab=vss}
N 820 1760 900 1760 {lab=vss}
N 1220 30 1220 60 {lab=mi1p}
N 1180 0 1140 0 {lab=vbp}
N 1220 -30 1220 -60 {lab=vdd}
N 1220 0 1300 0 {lab=vdd}
N 1620 30 1620 60 {lab=nb}
N 1580 0 1540 0 {lab=ns}
N 1620 -30 1620 -60 {lab=mi1p}
N 1620 0 1700 0 {lab=vdd}
N 2020 -30 2020 -60 {lab=nb}
N 1980 0 1940 0 {lab=ns}
N 2020 30 2020 60 {lab=mi1n}
N 2020 0 2100 0 {lab=vss}
N 2420 -30 2420 -60 {lab=mi1n}
N 2380 0 2340 0 {lab=vbn}
N 2420 30 2420 60 {lab=mi1k_1}
N 2420 0 2500 0 {lab=vss}
N 2420 130 2420 100 {lab=mi1k_1}
N 2380 160 2340 160 {lab=vbn}
N 2420 190 2420 220 {lab=mi1k_2}
N 2420 160 2500 160 {lab=vss}
N 2420 290 2420 260 {lab=mi1k_2}
N 2380 320 2340 320 {lab=vbn}
N 2420 350 2420 380 {lab=mi1k_3}
N 2420 320 2500 320 {lab=vss}
N 2420 450 2420 420 {lab=mi1k_3}
N 2380 480 2340 480 {lab=vbn}
N 2420 510 2420 540 {lab=mi1k_4}
N 2420 480 2500 480 {lab=vss}
N 2420 610 2420 580 {lab=mi1k_4}
N 2380 640 2340 640 {lab=vbn}
N 2420 670 2420 700 {lab=mi1k_5}
N 2420 640 2500 640 {lab=vss}
N 2420 770 2420 740 {lab=mi1k_5}
N 2380 800 2340 800 {lab=vbn}
N 2420 830 2420 860 {lab=mi1k_6}
N 2420 800 2500 800 {lab=vss}
N 2420 930 2420 900 {lab=mi1k_6}
N 2380 960 2340 960 {lab=vbn}
N 2420 990 2420 1020 {lab=mi1k_7}
N 2420 960 2500 960 {lab=vss}
N 2420 1090 2420 1060 {lab=mi1k_7}
N 2380 1120 2340 1120 {lab=vbn}
N 2420 1150 2420 1180 {lab=mi1k_8}
N 2420 1120 2500 1120 {lab=vss}
N 2420 1250 2420 1220 {lab=mi1k_8}
N 2380 1280 2340 1280 {lab=vbn}
N 2420 1310 2420 1340 {lab=mi1k_9}
N 2420 1280 2500 1280 {lab=vss}
N 2420 1410 2420 1380 {lab=mi1k_9}
N 2380 1440 2340 1440 {lab=vbn}
N 2420 1470 2420 1500 {lab=mi1k_10}
N 2420 1440 2500 1440 {lab=vss}
N 2420 1570 2420 1540 {lab=mi1k_10}
N 2380 1600 2340 1600 {lab=vbn}
N 2420 1630 2420 1660 {lab=mi1k_11}
N 2420 1600 2500 1600 {lab=vss}
N 2420 1730 2420 1700 {lab=mi1k_11}
N 2380 1760 2340 1760 {lab=vbn}
N 2420 1790 2420 1820 {lab=vss}
N 2420 1760 2500 1760 {lab=vss}
N 2820 30 2820 60 {lab=mi2p}
N 2780 0 2740 0 {lab=vbp}
N 2820 -30 2820 -60 {lab=vdd}
N 2820 0 2900 0 {lab=vdd}
N 3220 30 3220 60 {lab=out}
N 3180 0 3140 0 {lab=nb}
N 3220 -30 3220 -60 {lab=mi2p}
N 3220 0 3300 0 {lab=vdd}
N 3620 -30 3620 -60 {lab=out}
N 3580 0 3540 0 {lab=nb}
N 3620 30 3620 60 {lab=mi2n}
N 3620 0 3700 0 {lab=vss}
N 4020 -30 4020 -60 {lab=mi2n}
N 3980 0 3940 0 {lab=vbn}
N 4020 30 4020 60 {lab=mi2k_1}
N 4020 0 4100 0 {lab=vss}
N 4020 130 4020 100 {lab=mi2k_1}
N 3980 160 3940 160 {lab=vbn}
N 4020 190 4020 220 {lab=mi2k_2}
N 4020 160 4100 160 {lab=vss}
N 4020 290 4020 260 {lab=mi2k_2}
N 3980 320 3940 320 {lab=vbn}
N 4020 350 4020 380 {lab=mi2k_3}
N 4020 320 4100 320 {lab=vss}
N 4020 450 4020 420 {lab=mi2k_3}
N 3980 480 3940 480 {lab=vbn}
N 4020 510 4020 540 {lab=mi2k_4}
N 4020 480 4100 480 {lab=vss}
N 4020 610 4020 580 {lab=mi2k_4}
N 3980 640 3940 640 {lab=vbn}
N 4020 670 4020 700 {lab=mi2k_5}
N 4020 640 4100 640 {lab=vss}
N 4020 770 4020 740 {lab=mi2k_5}
N 3980 800 3940 800 {lab=vbn}
N 4020 830 4020 860 {lab=mi2k_6}
N 4020 800 4100 800 {lab=vss}
N 4020 930 4020 900 {lab=mi2k_6}
N 3980 960 3940 960 {lab=vbn}
N 4020 990 4020 1020 {lab=mi2k_7}
N 4020 960 4100 960 {lab=vss}
N 4020 1090 4020 1060 {lab=mi2k_7}
N 3980 1120 3940 1120 {lab=vbn}
N 4020 1150 4020 1180 {lab=mi2k_8}
N 4020 1120 4100 1120 {lab=vss}
N 4020 1250 4020 1220 {lab=mi2k_8}
N 3980 1280 3940 1280 {lab=vbn}
N 4020 1310 4020 1340 {lab=mi2k_9}
N 4020 1280 4100 1280 {lab=vss}
N 4020 1410 4020 1380 {lab=mi2k_9}
N 3980 1440 3940 1440 {lab=vbn}
N 4020 1470 4020 1500 {lab=mi2k_10}
N 4020 1440 4100 1440 {lab=vss}
N 4020 1570 4020 1540 {lab=mi2k_10}
N 3980 1600 3940 1600 {lab=vbn}
N 4020 1630 4020 1660 {lab=mi2k_11}
N 4020 1600 4100 1600 {lab=vss}
N 4020 1730 4020 1700 {lab=mi2k_11}
N 3980 1760 3940 1760 {lab=vbn}
N 4020 1790 4020 1820 {lab=vss}
N 4020 1760 4100 1760 {lab=vss}
C {iopin.sym} -340 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -340 80 0 0 {name=p3 lab=outp}
C {ipin.sym} -340 120 0 0 {name=p4 lab=vbn}
C {ipin.sym} -340 160 0 0 {name=p5 lab=vbnc}
C {ipin.sym} -340 200 0 0 {name=p6 lab=vbp}
C {opin.sym} -340 240 0 0 {name=p7 lab=out}
C {lab_pin.sym} 20 60 0 1 {name=l1 sig_type=std_logic lab=ns}
C {lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 -60 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MO1
l=10u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -60 0 1 {name=l5 sig_type=std_logic lab=ns}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 420 60 0 1 {name=l7 sig_type=std_logic lab=xo}
C {lab_pin.sym} 500 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MOC
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -60 0 1 {name=l9 sig_type=std_logic lab=xo}
C {lab_pin.sym} 740 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 60 0 1 {name=l11 sig_type=std_logic lab=mos_1}
C {lab_pin.sym} 900 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MOS_1
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 100 0 1 {name=l13 sig_type=std_logic lab=mos_1}
C {lab_pin.sym} 740 160 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 220 0 1 {name=l15 sig_type=std_logic lab=mos_2}
C {lab_pin.sym} 900 160 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=MOS_2
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 260 0 1 {name=l17 sig_type=std_logic lab=mos_2}
C {lab_pin.sym} 740 320 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 380 0 1 {name=l19 sig_type=std_logic lab=mos_3}
C {lab_pin.sym} 900 320 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=MOS_3
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 420 0 1 {name=l21 sig_type=std_logic lab=mos_3}
C {lab_pin.sym} 740 480 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 540 0 1 {name=l23 sig_type=std_logic lab=mos_4}
C {lab_pin.sym} 900 480 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=MOS_4
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 580 0 1 {name=l25 sig_type=std_logic lab=mos_4}
C {lab_pin.sym} 740 640 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 700 0 1 {name=l27 sig_type=std_logic lab=mos_5}
C {lab_pin.sym} 900 640 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 640 0 0 {name=MOS_5
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 740 0 1 {name=l29 sig_type=std_logic lab=mos_5}
C {lab_pin.sym} 740 800 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 860 0 1 {name=l31 sig_type=std_logic lab=mos_6}
C {lab_pin.sym} 900 800 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MOS_6
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 900 0 1 {name=l33 sig_type=std_logic lab=mos_6}
C {lab_pin.sym} 740 960 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 1020 0 1 {name=l35 sig_type=std_logic lab=mos_7}
C {lab_pin.sym} 900 960 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 960 0 0 {name=MOS_7
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1060 0 1 {name=l37 sig_type=std_logic lab=mos_7}
C {lab_pin.sym} 740 1120 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 1180 0 1 {name=l39 sig_type=std_logic lab=mos_8}
C {lab_pin.sym} 900 1120 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1120 0 0 {name=MOS_8
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1220 0 1 {name=l41 sig_type=std_logic lab=mos_8}
C {lab_pin.sym} 740 1280 0 0 {name=l42 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 1340 0 1 {name=l43 sig_type=std_logic lab=mos_9}
C {lab_pin.sym} 900 1280 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1280 0 0 {name=MOS_9
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1380 0 1 {name=l45 sig_type=std_logic lab=mos_9}
C {lab_pin.sym} 740 1440 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 1500 0 1 {name=l47 sig_type=std_logic lab=mos_10}
C {lab_pin.sym} 900 1440 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1440 0 0 {name=MOS_10
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1540 0 1 {name=l49 sig_type=std_logic lab=mos_10}
C {lab_pin.sym} 740 1600 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 1660 0 1 {name=l51 sig_type=std_logic lab=mos_11}
C {lab_pin.sym} 900 1600 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=MOS_11
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1700 0 1 {name=l53 sig_type=std_logic lab=mos_11}
C {lab_pin.sym} 740 1760 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 1820 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 1760 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1760 0 0 {name=MOS_12
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 60 0 1 {name=l57 sig_type=std_logic lab=mi1p}
C {lab_pin.sym} 1140 0 0 0 {name=l58 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 -60 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 0 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MI1S
l=10u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 60 0 1 {name=l61 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1540 0 0 0 {name=l62 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1620 -60 0 1 {name=l63 sig_type=std_logic lab=mi1p}
C {lab_pin.sym} 1700 0 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MI1P
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -60 0 1 {name=l65 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1940 0 0 0 {name=l66 sig_type=std_logic lab=ns}
C {lab_pin.sym} 2020 60 0 1 {name=l67 sig_type=std_logic lab=mi1n}
C {lab_pin.sym} 2100 0 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MI1N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -60 0 1 {name=l69 sig_type=std_logic lab=mi1n}
C {lab_pin.sym} 2340 0 0 0 {name=l70 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2420 60 0 1 {name=l71 sig_type=std_logic lab=mi1k_1}
C {lab_pin.sym} 2500 0 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MI1K_1
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 100 0 1 {name=l73 sig_type=std_logic lab=mi1k_1}
C {lab_pin.sym} 2340 160 0 0 {name=l74 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2420 220 0 1 {name=l75 sig_type=std_logic lab=mi1k_2}
C {lab_pin.sym} 2500 160 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 160 0 0 {name=MI1K_2
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 260 0 1 {name=l77 sig_type=std_logic lab=mi1k_2}
C {lab_pin.sym} 2340 320 0 0 {name=l78 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2420 380 0 1 {name=l79 sig_type=std_logic lab=mi1k_3}
C {lab_pin.sym} 2500 320 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 320 0 0 {name=MI1K_3
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 420 0 1 {name=l81 sig_type=std_logic lab=mi1k_3}
C {lab_pin.sym} 2340 480 0 0 {name=l82 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2420 540 0 1 {name=l83 sig_type=std_logic lab=mi1k_4}
C {lab_pin.sym} 2500 480 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 480 0 0 {name=MI1K_4
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 580 0 1 {name=l85 sig_type=std_logic lab=mi1k_4}
C {lab_pin.sym} 2340 640 0 0 {name=l86 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2420 700 0 1 {name=l87 sig_type=std_logic lab=mi1k_5}
C {lab_pin.sym} 2500 640 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 640 0 0 {name=MI1K_5
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 740 0 1 {name=l89 sig_type=std_logic lab=mi1k_5}
C {lab_pin.sym} 2340 800 0 0 {name=l90 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2420 860 0 1 {name=l91 sig_type=std_logic lab=mi1k_6}
C {lab_pin.sym} 2500 800 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=MI1K_6
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 900 0 1 {name=l93 sig_type=std_logic lab=mi1k_6}
C {lab_pin.sym} 2340 960 0 0 {name=l94 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2420 1020 0 1 {name=l95 sig_type=std_logic lab=mi1k_7}
C {lab_pin.sym} 2500 960 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 960 0 0 {name=MI1K_7
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 1060 0 1 {name=l97 sig_type=std_logic lab=mi1k_7}
C {lab_pin.sym} 2340 1120 0 0 {name=l98 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2420 1180 0 1 {name=l99 sig_type=std_logic lab=mi1k_8}
C {lab_pin.sym} 2500 1120 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1120 0 0 {name=MI1K_8
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 1220 0 1 {name=l101 sig_type=std_logic lab=mi1k_8}
C {lab_pin.sym} 2340 1280 0 0 {name=l102 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2420 1340 0 1 {name=l103 sig_type=std_logic lab=mi1k_9}
C {lab_pin.sym} 2500 1280 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1280 0 0 {name=MI1K_9
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 1380 0 1 {name=l105 sig_type=std_logic lab=mi1k_9}
C {lab_pin.sym} 2340 1440 0 0 {name=l106 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2420 1500 0 1 {name=l107 sig_type=std_logic lab=mi1k_10}
C {lab_pin.sym} 2500 1440 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1440 0 0 {name=MI1K_10
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 1540 0 1 {name=l109 sig_type=std_logic lab=mi1k_10}
C {lab_pin.sym} 2340 1600 0 0 {name=l110 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2420 1660 0 1 {name=l111 sig_type=std_logic lab=mi1k_11}
C {lab_pin.sym} 2500 1600 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1600 0 0 {name=MI1K_11
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 1700 0 1 {name=l113 sig_type=std_logic lab=mi1k_11}
C {lab_pin.sym} 2340 1760 0 0 {name=l114 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2420 1820 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 1760 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1760 0 0 {name=MI1K_12
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 60 0 1 {name=l117 sig_type=std_logic lab=mi2p}
C {lab_pin.sym} 2740 0 0 0 {name=l118 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2820 -60 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2900 0 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MI2S
l=10u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3220 60 0 1 {name=l121 sig_type=std_logic lab=out}
C {lab_pin.sym} 3140 0 0 0 {name=l122 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3220 -60 0 1 {name=l123 sig_type=std_logic lab=mi2p}
C {lab_pin.sym} 3300 0 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MI2P
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3620 -60 0 1 {name=l125 sig_type=std_logic lab=out}
C {lab_pin.sym} 3540 0 0 0 {name=l126 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3620 60 0 1 {name=l127 sig_type=std_logic lab=mi2n}
C {lab_pin.sym} 3700 0 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=MI2N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 -60 0 1 {name=l129 sig_type=std_logic lab=mi2n}
C {lab_pin.sym} 3940 0 0 0 {name=l130 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4020 60 0 1 {name=l131 sig_type=std_logic lab=mi2k_1}
C {lab_pin.sym} 4100 0 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=MI2K_1
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 100 0 1 {name=l133 sig_type=std_logic lab=mi2k_1}
C {lab_pin.sym} 3940 160 0 0 {name=l134 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4020 220 0 1 {name=l135 sig_type=std_logic lab=mi2k_2}
C {lab_pin.sym} 4100 160 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 160 0 0 {name=MI2K_2
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 260 0 1 {name=l137 sig_type=std_logic lab=mi2k_2}
C {lab_pin.sym} 3940 320 0 0 {name=l138 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4020 380 0 1 {name=l139 sig_type=std_logic lab=mi2k_3}
C {lab_pin.sym} 4100 320 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 320 0 0 {name=MI2K_3
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 420 0 1 {name=l141 sig_type=std_logic lab=mi2k_3}
C {lab_pin.sym} 3940 480 0 0 {name=l142 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4020 540 0 1 {name=l143 sig_type=std_logic lab=mi2k_4}
C {lab_pin.sym} 4100 480 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 480 0 0 {name=MI2K_4
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 580 0 1 {name=l145 sig_type=std_logic lab=mi2k_4}
C {lab_pin.sym} 3940 640 0 0 {name=l146 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4020 700 0 1 {name=l147 sig_type=std_logic lab=mi2k_5}
C {lab_pin.sym} 4100 640 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 640 0 0 {name=MI2K_5
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 740 0 1 {name=l149 sig_type=std_logic lab=mi2k_5}
C {lab_pin.sym} 3940 800 0 0 {name=l150 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4020 860 0 1 {name=l151 sig_type=std_logic lab=mi2k_6}
C {lab_pin.sym} 4100 800 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 800 0 0 {name=MI2K_6
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 900 0 1 {name=l153 sig_type=std_logic lab=mi2k_6}
C {lab_pin.sym} 3940 960 0 0 {name=l154 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4020 1020 0 1 {name=l155 sig_type=std_logic lab=mi2k_7}
C {lab_pin.sym} 4100 960 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 960 0 0 {name=MI2K_7
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 1060 0 1 {name=l157 sig_type=std_logic lab=mi2k_7}
C {lab_pin.sym} 3940 1120 0 0 {name=l158 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4020 1180 0 1 {name=l159 sig_type=std_logic lab=mi2k_8}
C {lab_pin.sym} 4100 1120 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1120 0 0 {name=MI2K_8
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 1220 0 1 {name=l161 sig_type=std_logic lab=mi2k_8}
C {lab_pin.sym} 3940 1280 0 0 {name=l162 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4020 1340 0 1 {name=l163 sig_type=std_logic lab=mi2k_9}
C {lab_pin.sym} 4100 1280 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1280 0 0 {name=MI2K_9
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 1380 0 1 {name=l165 sig_type=std_logic lab=mi2k_9}
C {lab_pin.sym} 3940 1440 0 0 {name=l166 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4020 1500 0 1 {name=l167 sig_type=std_logic lab=mi2k_10}
C {lab_pin.sym} 4100 1440 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1440 0 0 {name=MI2K_10
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 1540 0 1 {name=l169 sig_type=std_logic lab=mi2k_10}
C {lab_pin.sym} 3940 1600 0 0 {name=l170 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4020 1660 0 1 {name=l171 sig_type=std_logic lab=mi2k_11}
C {lab_pin.sym} 4100 1600 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1600 0 0 {name=MI2K_11
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 1700 0 1 {name=l173 sig_type=std_logic lab=mi2k_11}
C {lab_pin.sym} 3940 1760 0 0 {name=l174 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4020 1820 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4100 1760 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1760 0 0 {name=MI2K_12
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {out_stage: Igain copy against a 2.5 nA sink and two current-starved inverters} -400 -280 0 0 0.5 0.5 {}
T {make_schematics.py generated this file from leaves.py; edit the tables there and rerun it.} -400 -230 0 0 0.3 0.3 {layer=8}
T {copy of Igain, matched to M4} -60 120 0 0 0.25 0.25 {layer=4}
T {cascode of the sink} 340 120 0 0 0.25 0.25 {layer=4}
T {2.5 nA sink, half of Igain} 740 1880 0 0 0.25 0.25 {layer=4}
T {2.5 nA source limit} 1140 120 0 0 0.25 0.25 {layer=4}
T {small switch} 1540 120 0 0 0.25 0.25 {layer=4}
T {small switch} 1940 120 0 0 0.25 0.25 {layer=4}
T {2.5 nA sink limit} 2340 1880 0 0 0.25 0.25 {layer=4}
T {2.5 nA source limit} 2740 120 0 0 0.25 0.25 {layer=4}
T {small switch} 3140 120 0 0 0.25 0.25 {layer=4}
T {small switch} 3540 120 0 0 0.25 0.25 {layer=4}
T {2.5 nA sink limit} 3940 1880 0 0 0.25 0.25 {layer=4}
