v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* iw_dac.sch   schematic of the iw_dac leaf
* ---------------------------------------------------------------------------
* make_schematics.py generated this file from leaves.py; edit the tables there and rerun it.
}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -60 {lab=nfb}
N -20 0 -60 0 {lab=vbnc}
N 20 30 20 60 {lab=xw}
N 20 0 100 0 {lab=vss}
N 420 -30 420 -60 {lab=xw}
N 380 0 340 0 {lab=vbn}
N 420 30 420 60 {lab=mb_1}
N 420 0 500 0 {lab=vss}
N 420 130 420 100 {lab=mb_1}
N 380 160 340 160 {lab=vbn}
N 420 190 420 220 {lab=mb_2}
N 420 160 500 160 {lab=vss}
N 420 290 420 260 {lab=mb_2}
N 380 320 340 320 {lab=vbn}
N 420 350 420 380 {lab=mb_3}
N 420 320 500 320 {lab=vss}
N 420 450 420 420 {lab=mb_3}
N 380 480 340 480 {lab=vbn}
N 420 510 420 540 {lab=mb_4}
N 420 480 500 480 {lab=vss}
N 420 610 420 580 {lab=mb_4}
N 380 640 340 640 {lab=vbn}
N 420 670 420 700 {lab=mb_5}
N 420 640 500 640 {lab=vss}
N 420 770 420 740 {lab=mb_5}
N 380 800 340 800 {lab=vbn}
N 420 830 420 860 {lab=mb_6}
N 420 800 500 800 {lab=vss}
N 420 930 420 900 {lab=mb_6}
N 380 960 340 960 {lab=vbn}
N 420 990 420 1020 {lab=mb_7}
N 420 960 500 960 {lab=vss}
N 420 1090 420 1060 {lab=mb_7}
N 380 1120 340 1120 {lab=vbn}
N 420 1150 420 1180 {lab=mb_8}
N 420 1120 500 1120 {lab=vss}
N 420 1250 420 1220 {lab=mb_8}
N 380 1280 340 1280 {lab=vbn}
N 420 1310 420 1340 {lab=mb_9}
N 420 1280 500 1280 {lab=vss}
N 420 1410 420 1380 {lab=mb_9}
N 380 1440 340 1440 {lab=vbn}
N 420 1470 420 1500 {lab=mb_10}
N 420 1440 500 1440 {lab=vss}
N 420 1570 420 1540 {lab=mb_10}
N 380 1600 340 1600 {lab=vbn}
N 420 1630 420 1660 {lab=mb_11}
N 420 1600 500 1600 {lab=vss}
N 420 1730 420 1700 {lab=mb_11}
N 380 1760 340 1760 {lab=vbn}
N 420 1790 420 1820 {lab=vss}
N 420 1760 500 1760 {lab=vss}
N 820 -30 820 -60 {lab=xw}
N 780 0 740 0 {lab=g0}
N 820 30 820 60 {lab=mu0_1}
N 820 0 900 0 {lab=vss}
N 820 130 820 100 {lab=mu0_1}
N 780 160 740 160 {lab=g0}
N 820 190 820 220 {lab=mu0_2}
N 820 160 900 160 {lab=vss}
N 820 290 820 260 {lab=mu0_2}
N 780 320 740 320 {lab=g0}
N 820 350 820 380 {lab=mu0_3}
N 820 320 900 320 {lab=vss}
N 820 450 820 420 {lab=mu0_3}
N 780 480 740 480 {lab=g0}
N 820 510 820 540 {lab=mu0_4}
N 820 480 900 480 {lab=vss}
N 820 610 820 580 {lab=mu0_4}
N 780 640 740 640 {lab=g0}
N 820 670 820 700 {lab=mu0_5}
N 820 640 900 640 {lab=vss}
N 820 770 820 740 {lab=mu0_5}
N 780 800 740 800 {lab=g0}
N 820 830 820 860 {lab=mu0_6}
N 820 800 900 800 {lab=vss}
N 820 930 820 900 {lab=mu0_6}
N 780 960 740 960 {lab=g0}
N 820 990 820 1020 {lab=mu0_7}
N 820 960 900 960 {lab=vss}
N 820 1090 820 1060 {lab=mu0_7}
N 780 1120 740 1120 {lab=g0}
N 820 1150 820 1180 {lab=mu0_8}
N 820 1120 900 1120 {lab=vss}
N 820 1250 820 1220 {lab=mu0_8}
N 780 1280 740 1280 {lab=g0}
N 820 1310 820 1340 {lab=mu0_9}
N 820 1280 900 1280 {lab=vss}
N 820 1410 820 1380 {lab=mu0_9}
N 780 1440 740 1440 {lab=g0}
N 820 1470 820 1500 {lab=mu0_10}
N 820 1440 900 1440 {lab=vss}
N 820 1570 820 1540 {lab=mu0_10}
N 780 1600 740 1600 {lab=g0}
N 820 1630 820 1660 {lab=mu0_11}
N 820 1600 900 1600 {lab=vss}
N 820 1730 820 1700 {lab=mu0_11}
N 780 1760 740 1760 {lab=g0}
N 820 1790 820 1820 {lab=vss}
N 820 1760 900 1760 {lab=vss}
N 1220 -30 1220 -60 {lab=vbn}
N 1180 0 1140 0 {lab=w0}
N 1220 30 1220 60 {lab=g0}
N 1220 0 1300 0 {lab=vss}
N 1620 30 1620 60 {lab=vss}
N 1580 0 1540 0 {lab=w0}
N 1620 -30 1620 -60 {lab=g0}
N 1620 0 1700 0 {lab=vbnc}
N 2020 -30 2020 -60 {lab=xw}
N 1980 0 1940 0 {lab=g1}
N 2020 30 2020 60 {lab=mu1_1}
N 2020 0 2100 0 {lab=vss}
N 2020 130 2020 100 {lab=mu1_1}
N 1980 160 1940 160 {lab=g1}
N 2020 190 2020 220 {lab=mu1_2}
N 2020 160 2100 160 {lab=vss}
N 2020 290 2020 260 {lab=mu1_2}
N 1980 320 1940 320 {lab=g1}
N 2020 350 2020 380 {lab=mu1_3}
N 2020 320 2100 320 {lab=vss}
N 2020 450 2020 420 {lab=mu1_3}
N 1980 480 1940 480 {lab=g1}
N 2020 510 2020 540 {lab=mu1_4}
N 2020 480 2100 480 {lab=vss}
N 2020 610 2020 580 {lab=mu1_4}
N 1980 640 1940 640 {lab=g1}
N 2020 670 2020 700 {lab=mu1_5}
N 2020 640 2100 640 {lab=vss}
N 2020 770 2020 740 {lab=mu1_5}
N 1980 800 1940 800 {lab=g1}
N 2020 830 2020 860 {lab=mu1_6}
N 2020 800 2100 800 {lab=vss}
N 2020 930 2020 900 {lab=mu1_6}
N 1980 960 1940 960 {lab=g1}
N 2020 990 2020 1020 {lab=mu1_7}
N 2020 960 2100 960 {lab=vss}
N 2020 1090 2020 1060 {lab=mu1_7}
N 1980 1120 1940 1120 {lab=g1}
N 2020 1150 2020 1180 {lab=mu1_8}
N 2020 1120 2100 1120 {lab=vss}
N 2020 1250 2020 1220 {lab=mu1_8}
N 1980 1280 1940 1280 {lab=g1}
N 2020 1310 2020 1340 {lab=mu1_9}
N 2020 1280 2100 1280 {lab=vss}
N 2020 1410 2020 1380 {lab=mu1_9}
N 1980 1440 1940 1440 {lab=g1}
N 2020 1470 2020 1500 {lab=mu1_10}
N 2020 1440 2100 1440 {lab=vss}
N 2020 1570 2020 1540 {lab=mu1_10}
N 1980 1600 1940 1600 {lab=g1}
N 2020 1630 2020 1660 {lab=mu1_11}
N 2020 1600 2100 1600 {lab=vss}
N 2020 1730 2020 1700 {lab=mu1_11}
N 1980 1760 1940 1760 {lab=g1}
N 2020 1790 2020 1820 {lab=vss}
N 2020 1760 2100 1760 {lab=vss}
N 2420 -30 2420 -60 {lab=vbn}
N 2380 0 2340 0 {lab=w1}
N 2420 30 2420 60 {lab=g1}
N 2420 0 2500 0 {lab=vss}
N 2820 30 2820 60 {lab=vss}
N 2780 0 2740 0 {lab=w1}
N 2820 -30 2820 -60 {lab=g1}
N 2820 0 2900 0 {lab=vbnc}
N 3220 -30 3220 -60 {lab=xw}
N 3180 0 3140 0 {lab=g2}
N 3220 30 3220 60 {lab=mu2_1}
N 3220 0 3300 0 {lab=vss}
N 3220 130 3220 100 {lab=mu2_1}
N 3180 160 3140 160 {lab=g2}
N 3220 190 3220 220 {lab=mu2_2}
N 3220 160 3300 160 {lab=vss}
N 3220 290 3220 260 {lab=mu2_2}
N 3180 320 3140 320 {lab=g2}
N 3220 350 3220 380 {lab=mu2_3}
N 3220 320 3300 320 {lab=vss}
N 3220 450 3220 420 {lab=mu2_3}
N 3180 480 3140 480 {lab=g2}
N 3220 510 3220 540 {lab=mu2_4}
N 3220 480 3300 480 {lab=vss}
N 3220 610 3220 580 {lab=mu2_4}
N 3180 640 3140 640 {lab=g2}
N 3220 670 3220 700 {lab=mu2_5}
N 3220 640 3300 640 {lab=vss}
N 3220 770 3220 740 {lab=mu2_5}
N 3180 800 3140 800 {lab=g2}
N 3220 830 3220 860 {lab=mu2_6}
N 3220 800 3300 800 {lab=vss}
N 3220 930 3220 900 {lab=mu2_6}
N 3180 960 3140 960 {lab=g2}
N 3220 990 3220 1020 {lab=mu2_7}
N 3220 960 3300 960 {lab=vss}
N 3220 1090 3220 1060 {lab=mu2_7}
N 3180 1120 3140 1120 {lab=g2}
N 3220 1150 3220 1180 {lab=mu2_8}
N 3220 1120 3300 1120 {lab=vss}
N 3220 1250 3220 1220 {lab=mu2_8}
N 3180 1280 3140 1280 {lab=g2}
N 3220 1310 3220 1340 {lab=mu2_9}
N 3220 1280 3300 1280 {lab=vss}
N 3220 1410 3220 1380 {lab=mu2_9}
N 3180 1440 3140 1440 {lab=g2}
N 3220 1470 3220 1500 {lab=mu2_10}
N 3220 1440 3300 1440 {lab=vss}
N 3220 1570 3220 1540 {lab=mu2_10}
N 3180 1600 3140 1600 {lab=g2}
N 3220 1630 3220 1660 {lab=mu2_11}
N 3220 1600 3300 1600 {lab=vss}
N 3220 1730 3220 1700 {lab=mu2_11}
N 3180 1760 3140 1760 {lab=g2}
N 3220 1790 3220 1820 {lab=vss}
N 3220 1760 3300 1760 {lab=vss}
N 3620 -30 3620 -60 {lab=vbn}
N 3580 0 3540 0 {lab=w2}
N 3620 30 3620 60 {lab=g2}
N 3620 0 3700 0 {lab=vss}
N 4020 30 4020 60 {lab=vss}
N 3980 0 3940 0 {lab=w2}
N 4020 -30 4020 -60 {lab=g2}
N 4020 0 4100 0 {lab=vbnc}
C {iopin.sym} -340 0 0 0 {name=p1 lab=vss}
C {iopin.sym} -340 40 0 0 {name=p2 lab=vbn}
C {ipin.sym} -340 80 0 0 {name=p3 lab=vbnc}
C {ipin.sym} -340 120 0 0 {name=p4 lab=w0}
C {ipin.sym} -340 160 0 0 {name=p5 lab=w1}
C {ipin.sym} -340 200 0 0 {name=p6 lab=w2}
C {opin.sym} -340 240 0 0 {name=p7 lab=nfb}
C {lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=nfb}
C {lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 20 60 0 1 {name=l3 sig_type=std_logic lab=xw}
C {lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MC
l=1u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -60 0 1 {name=l5 sig_type=std_logic lab=xw}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 60 0 1 {name=l7 sig_type=std_logic lab=mb_1}
C {lab_pin.sym} 500 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MB_1
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 100 0 1 {name=l9 sig_type=std_logic lab=mb_1}
C {lab_pin.sym} 340 160 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 220 0 1 {name=l11 sig_type=std_logic lab=mb_2}
C {lab_pin.sym} 500 160 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=MB_2
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 260 0 1 {name=l13 sig_type=std_logic lab=mb_2}
C {lab_pin.sym} 340 320 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 380 0 1 {name=l15 sig_type=std_logic lab=mb_3}
C {lab_pin.sym} 500 320 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MB_3
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 420 0 1 {name=l17 sig_type=std_logic lab=mb_3}
C {lab_pin.sym} 340 480 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 540 0 1 {name=l19 sig_type=std_logic lab=mb_4}
C {lab_pin.sym} 500 480 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=MB_4
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 580 0 1 {name=l21 sig_type=std_logic lab=mb_4}
C {lab_pin.sym} 340 640 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 700 0 1 {name=l23 sig_type=std_logic lab=mb_5}
C {lab_pin.sym} 500 640 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 640 0 0 {name=MB_5
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 740 0 1 {name=l25 sig_type=std_logic lab=mb_5}
C {lab_pin.sym} 340 800 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 860 0 1 {name=l27 sig_type=std_logic lab=mb_6}
C {lab_pin.sym} 500 800 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MB_6
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 900 0 1 {name=l29 sig_type=std_logic lab=mb_6}
C {lab_pin.sym} 340 960 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 1020 0 1 {name=l31 sig_type=std_logic lab=mb_7}
C {lab_pin.sym} 500 960 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 960 0 0 {name=MB_7
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1060 0 1 {name=l33 sig_type=std_logic lab=mb_7}
C {lab_pin.sym} 340 1120 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 1180 0 1 {name=l35 sig_type=std_logic lab=mb_8}
C {lab_pin.sym} 500 1120 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1120 0 0 {name=MB_8
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1220 0 1 {name=l37 sig_type=std_logic lab=mb_8}
C {lab_pin.sym} 340 1280 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 1340 0 1 {name=l39 sig_type=std_logic lab=mb_9}
C {lab_pin.sym} 500 1280 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1280 0 0 {name=MB_9
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1380 0 1 {name=l41 sig_type=std_logic lab=mb_9}
C {lab_pin.sym} 340 1440 0 0 {name=l42 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 1500 0 1 {name=l43 sig_type=std_logic lab=mb_10}
C {lab_pin.sym} 500 1440 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1440 0 0 {name=MB_10
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1540 0 1 {name=l45 sig_type=std_logic lab=mb_10}
C {lab_pin.sym} 340 1600 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 1660 0 1 {name=l47 sig_type=std_logic lab=mb_11}
C {lab_pin.sym} 500 1600 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MB_11
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1700 0 1 {name=l49 sig_type=std_logic lab=mb_11}
C {lab_pin.sym} 340 1760 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 1820 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1760 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1760 0 0 {name=MB_12
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -60 0 1 {name=l53 sig_type=std_logic lab=xw}
C {lab_pin.sym} 740 0 0 0 {name=l54 sig_type=std_logic lab=g0}
C {lab_pin.sym} 820 60 0 1 {name=l55 sig_type=std_logic lab=mu0_1}
C {lab_pin.sym} 900 0 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MU0_1
l=10u
w=0.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 100 0 1 {name=l57 sig_type=std_logic lab=mu0_1}
C {lab_pin.sym} 740 160 0 0 {name=l58 sig_type=std_logic lab=g0}
C {lab_pin.sym} 820 220 0 1 {name=l59 sig_type=std_logic lab=mu0_2}
C {lab_pin.sym} 900 160 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=MU0_2
l=10u
w=0.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 260 0 1 {name=l61 sig_type=std_logic lab=mu0_2}
C {lab_pin.sym} 740 320 0 0 {name=l62 sig_type=std_logic lab=g0}
C {lab_pin.sym} 820 380 0 1 {name=l63 sig_type=std_logic lab=mu0_3}
C {lab_pin.sym} 900 320 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=MU0_3
l=10u
w=0.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 420 0 1 {name=l65 sig_type=std_logic lab=mu0_3}
C {lab_pin.sym} 740 480 0 0 {name=l66 sig_type=std_logic lab=g0}
C {lab_pin.sym} 820 540 0 1 {name=l67 sig_type=std_logic lab=mu0_4}
C {lab_pin.sym} 900 480 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=MU0_4
l=10u
w=0.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 580 0 1 {name=l69 sig_type=std_logic lab=mu0_4}
C {lab_pin.sym} 740 640 0 0 {name=l70 sig_type=std_logic lab=g0}
C {lab_pin.sym} 820 700 0 1 {name=l71 sig_type=std_logic lab=mu0_5}
C {lab_pin.sym} 900 640 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 640 0 0 {name=MU0_5
l=10u
w=0.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 740 0 1 {name=l73 sig_type=std_logic lab=mu0_5}
C {lab_pin.sym} 740 800 0 0 {name=l74 sig_type=std_logic lab=g0}
C {lab_pin.sym} 820 860 0 1 {name=l75 sig_type=std_logic lab=mu0_6}
C {lab_pin.sym} 900 800 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MU0_6
l=10u
w=0.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 900 0 1 {name=l77 sig_type=std_logic lab=mu0_6}
C {lab_pin.sym} 740 960 0 0 {name=l78 sig_type=std_logic lab=g0}
C {lab_pin.sym} 820 1020 0 1 {name=l79 sig_type=std_logic lab=mu0_7}
C {lab_pin.sym} 900 960 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 960 0 0 {name=MU0_7
l=10u
w=0.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1060 0 1 {name=l81 sig_type=std_logic lab=mu0_7}
C {lab_pin.sym} 740 1120 0 0 {name=l82 sig_type=std_logic lab=g0}
C {lab_pin.sym} 820 1180 0 1 {name=l83 sig_type=std_logic lab=mu0_8}
C {lab_pin.sym} 900 1120 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1120 0 0 {name=MU0_8
l=10u
w=0.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1220 0 1 {name=l85 sig_type=std_logic lab=mu0_8}
C {lab_pin.sym} 740 1280 0 0 {name=l86 sig_type=std_logic lab=g0}
C {lab_pin.sym} 820 1340 0 1 {name=l87 sig_type=std_logic lab=mu0_9}
C {lab_pin.sym} 900 1280 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1280 0 0 {name=MU0_9
l=10u
w=0.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1380 0 1 {name=l89 sig_type=std_logic lab=mu0_9}
C {lab_pin.sym} 740 1440 0 0 {name=l90 sig_type=std_logic lab=g0}
C {lab_pin.sym} 820 1500 0 1 {name=l91 sig_type=std_logic lab=mu0_10}
C {lab_pin.sym} 900 1440 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1440 0 0 {name=MU0_10
l=10u
w=0.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1540 0 1 {name=l93 sig_type=std_logic lab=mu0_10}
C {lab_pin.sym} 740 1600 0 0 {name=l94 sig_type=std_logic lab=g0}
C {lab_pin.sym} 820 1660 0 1 {name=l95 sig_type=std_logic lab=mu0_11}
C {lab_pin.sym} 900 1600 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=MU0_11
l=10u
w=0.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1700 0 1 {name=l97 sig_type=std_logic lab=mu0_11}
C {lab_pin.sym} 740 1760 0 0 {name=l98 sig_type=std_logic lab=g0}
C {lab_pin.sym} 820 1820 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 1760 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1760 0 0 {name=MU0_12
l=10u
w=0.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -60 0 1 {name=l101 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1140 0 0 0 {name=l102 sig_type=std_logic lab=w0}
C {lab_pin.sym} 1220 60 0 1 {name=l103 sig_type=std_logic lab=g0}
C {lab_pin.sym} 1300 0 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MS0N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 60 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 0 0 0 {name=l106 sig_type=std_logic lab=w0}
C {lab_pin.sym} 1620 -60 0 1 {name=l107 sig_type=std_logic lab=g0}
C {lab_pin.sym} 1700 0 0 1 {name=l108 sig_type=std_logic lab=vbnc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MS0P
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -60 0 1 {name=l109 sig_type=std_logic lab=xw}
C {lab_pin.sym} 1940 0 0 0 {name=l110 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2020 60 0 1 {name=l111 sig_type=std_logic lab=mu1_1}
C {lab_pin.sym} 2100 0 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MU1_1
l=10u
w=1.6u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 100 0 1 {name=l113 sig_type=std_logic lab=mu1_1}
C {lab_pin.sym} 1940 160 0 0 {name=l114 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2020 220 0 1 {name=l115 sig_type=std_logic lab=mu1_2}
C {lab_pin.sym} 2100 160 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 160 0 0 {name=MU1_2
l=10u
w=1.6u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 260 0 1 {name=l117 sig_type=std_logic lab=mu1_2}
C {lab_pin.sym} 1940 320 0 0 {name=l118 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2020 380 0 1 {name=l119 sig_type=std_logic lab=mu1_3}
C {lab_pin.sym} 2100 320 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 320 0 0 {name=MU1_3
l=10u
w=1.6u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 420 0 1 {name=l121 sig_type=std_logic lab=mu1_3}
C {lab_pin.sym} 1940 480 0 0 {name=l122 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2020 540 0 1 {name=l123 sig_type=std_logic lab=mu1_4}
C {lab_pin.sym} 2100 480 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 480 0 0 {name=MU1_4
l=10u
w=1.6u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 580 0 1 {name=l125 sig_type=std_logic lab=mu1_4}
C {lab_pin.sym} 1940 640 0 0 {name=l126 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2020 700 0 1 {name=l127 sig_type=std_logic lab=mu1_5}
C {lab_pin.sym} 2100 640 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 640 0 0 {name=MU1_5
l=10u
w=1.6u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 740 0 1 {name=l129 sig_type=std_logic lab=mu1_5}
C {lab_pin.sym} 1940 800 0 0 {name=l130 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2020 860 0 1 {name=l131 sig_type=std_logic lab=mu1_6}
C {lab_pin.sym} 2100 800 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MU1_6
l=10u
w=1.6u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 900 0 1 {name=l133 sig_type=std_logic lab=mu1_6}
C {lab_pin.sym} 1940 960 0 0 {name=l134 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2020 1020 0 1 {name=l135 sig_type=std_logic lab=mu1_7}
C {lab_pin.sym} 2100 960 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 960 0 0 {name=MU1_7
l=10u
w=1.6u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 1060 0 1 {name=l137 sig_type=std_logic lab=mu1_7}
C {lab_pin.sym} 1940 1120 0 0 {name=l138 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2020 1180 0 1 {name=l139 sig_type=std_logic lab=mu1_8}
C {lab_pin.sym} 2100 1120 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1120 0 0 {name=MU1_8
l=10u
w=1.6u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 1220 0 1 {name=l141 sig_type=std_logic lab=mu1_8}
C {lab_pin.sym} 1940 1280 0 0 {name=l142 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2020 1340 0 1 {name=l143 sig_type=std_logic lab=mu1_9}
C {lab_pin.sym} 2100 1280 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1280 0 0 {name=MU1_9
l=10u
w=1.6u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 1380 0 1 {name=l145 sig_type=std_logic lab=mu1_9}
C {lab_pin.sym} 1940 1440 0 0 {name=l146 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2020 1500 0 1 {name=l147 sig_type=std_logic lab=mu1_10}
C {lab_pin.sym} 2100 1440 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1440 0 0 {name=MU1_10
l=10u
w=1.6u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 1540 0 1 {name=l149 sig_type=std_logic lab=mu1_10}
C {lab_pin.sym} 1940 1600 0 0 {name=l150 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2020 1660 0 1 {name=l151 sig_type=std_logic lab=mu1_11}
C {lab_pin.sym} 2100 1600 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1600 0 0 {name=MU1_11
l=10u
w=1.6u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 1700 0 1 {name=l153 sig_type=std_logic lab=mu1_11}
C {lab_pin.sym} 1940 1760 0 0 {name=l154 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2020 1820 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1760 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1760 0 0 {name=MU1_12
l=10u
w=1.6u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -60 0 1 {name=l157 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2340 0 0 0 {name=l158 sig_type=std_logic lab=w1}
C {lab_pin.sym} 2420 60 0 1 {name=l159 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2500 0 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MS1N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 60 0 1 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 0 0 0 {name=l162 sig_type=std_logic lab=w1}
C {lab_pin.sym} 2820 -60 0 1 {name=l163 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2900 0 0 1 {name=l164 sig_type=std_logic lab=vbnc}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MS1P
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3220 -60 0 1 {name=l165 sig_type=std_logic lab=xw}
C {lab_pin.sym} 3140 0 0 0 {name=l166 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3220 60 0 1 {name=l167 sig_type=std_logic lab=mu2_1}
C {lab_pin.sym} 3300 0 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MU2_1
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 100 0 1 {name=l169 sig_type=std_logic lab=mu2_1}
C {lab_pin.sym} 3140 160 0 0 {name=l170 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3220 220 0 1 {name=l171 sig_type=std_logic lab=mu2_2}
C {lab_pin.sym} 3300 160 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 160 0 0 {name=MU2_2
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 260 0 1 {name=l173 sig_type=std_logic lab=mu2_2}
C {lab_pin.sym} 3140 320 0 0 {name=l174 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3220 380 0 1 {name=l175 sig_type=std_logic lab=mu2_3}
C {lab_pin.sym} 3300 320 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 320 0 0 {name=MU2_3
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 420 0 1 {name=l177 sig_type=std_logic lab=mu2_3}
C {lab_pin.sym} 3140 480 0 0 {name=l178 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3220 540 0 1 {name=l179 sig_type=std_logic lab=mu2_4}
C {lab_pin.sym} 3300 480 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 480 0 0 {name=MU2_4
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 580 0 1 {name=l181 sig_type=std_logic lab=mu2_4}
C {lab_pin.sym} 3140 640 0 0 {name=l182 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3220 700 0 1 {name=l183 sig_type=std_logic lab=mu2_5}
C {lab_pin.sym} 3300 640 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 640 0 0 {name=MU2_5
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 740 0 1 {name=l185 sig_type=std_logic lab=mu2_5}
C {lab_pin.sym} 3140 800 0 0 {name=l186 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3220 860 0 1 {name=l187 sig_type=std_logic lab=mu2_6}
C {lab_pin.sym} 3300 800 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 800 0 0 {name=MU2_6
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 900 0 1 {name=l189 sig_type=std_logic lab=mu2_6}
C {lab_pin.sym} 3140 960 0 0 {name=l190 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3220 1020 0 1 {name=l191 sig_type=std_logic lab=mu2_7}
C {lab_pin.sym} 3300 960 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 960 0 0 {name=MU2_7
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 1060 0 1 {name=l193 sig_type=std_logic lab=mu2_7}
C {lab_pin.sym} 3140 1120 0 0 {name=l194 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3220 1180 0 1 {name=l195 sig_type=std_logic lab=mu2_8}
C {lab_pin.sym} 3300 1120 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1120 0 0 {name=MU2_8
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 1220 0 1 {name=l197 sig_type=std_logic lab=mu2_8}
C {lab_pin.sym} 3140 1280 0 0 {name=l198 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3220 1340 0 1 {name=l199 sig_type=std_logic lab=mu2_9}
C {lab_pin.sym} 3300 1280 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1280 0 0 {name=MU2_9
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 1380 0 1 {name=l201 sig_type=std_logic lab=mu2_9}
C {lab_pin.sym} 3140 1440 0 0 {name=l202 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3220 1500 0 1 {name=l203 sig_type=std_logic lab=mu2_10}
C {lab_pin.sym} 3300 1440 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1440 0 0 {name=MU2_10
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 1540 0 1 {name=l205 sig_type=std_logic lab=mu2_10}
C {lab_pin.sym} 3140 1600 0 0 {name=l206 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3220 1660 0 1 {name=l207 sig_type=std_logic lab=mu2_11}
C {lab_pin.sym} 3300 1600 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1600 0 0 {name=MU2_11
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 1700 0 1 {name=l209 sig_type=std_logic lab=mu2_11}
C {lab_pin.sym} 3140 1760 0 0 {name=l210 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3220 1820 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3300 1760 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1760 0 0 {name=MU2_12
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3620 -60 0 1 {name=l213 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3540 0 0 0 {name=l214 sig_type=std_logic lab=w2}
C {lab_pin.sym} 3620 60 0 1 {name=l215 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3700 0 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=MS2N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 60 0 1 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3940 0 0 0 {name=l218 sig_type=std_logic lab=w2}
C {lab_pin.sym} 4020 -60 0 1 {name=l219 sig_type=std_logic lab=g2}
C {lab_pin.sym} 4100 0 0 1 {name=l220 sig_type=std_logic lab=vbnc}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=MS2P
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {iw_dac: cascoded Iwidth sink, 1.0 nA plus code x 0.25 nA} -400 -280 0 0 0.5 0.5 {}
T {make_schematics.py generated this file from leaves.py; edit the tables there and rerun it.} -400 -230 0 0 0.3 0.3 {layer=8}
T {cascode at 5 nA/um for the 2
nA setting} -60 120 0 0 0.25 0.25 {layer=4}
T {1.0 nA base} 340 1880 0 0 0.25 0.25 {layer=4}
T {1 x 0.25 nA, switched at its
gates} 740 1880 0 0 0.25 0.25 {layer=4}
T {gate line to vbn} 1140 120 0 0 0.25 0.25 {layer=4}
T {gate line to vss, n-well on
vbnc} 1540 120 0 0 0.25 0.25 {layer=4}
T {2 x 0.25 nA, switched at its
gates} 1940 1880 0 0 0.25 0.25 {layer=4}
T {gate line to vbn} 2340 120 0 0 0.25 0.25 {layer=4}
T {gate line to vss, n-well on
vbnc} 2740 120 0 0 0.25 0.25 {layer=4}
T {4 x 0.25 nA, switched at its
gates} 3140 1880 0 0 0.25 0.25 {layer=4}
T {gate line to vbn} 3540 120 0 0 0.25 0.25 {layer=4}
T {gate line to vss, n-well on
vbnc} 3940 120 0 0 0.25 0.25 {layer=4}
