v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* ith_dac.sch   schematic of the ith_dac leaf
* ---------------------------------------------------------------------------
* make_schematics.py generated this file from leaves.py; edit the tables there and rerun it.
}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -60 {lab=n0}
N -20 0 -60 0 {lab=vbn}
N 20 30 20 60 {lab=mb_1}
N 20 0 100 0 {lab=vss}
N 20 130 20 100 {lab=mb_1}
N -20 160 -60 160 {lab=vbn}
N 20 190 20 220 {lab=mb_2}
N 20 160 100 160 {lab=vss}
N 20 290 20 260 {lab=mb_2}
N -20 320 -60 320 {lab=vbn}
N 20 350 20 380 {lab=mb_3}
N 20 320 100 320 {lab=vss}
N 20 450 20 420 {lab=mb_3}
N -20 480 -60 480 {lab=vbn}
N 20 510 20 540 {lab=mb_4}
N 20 480 100 480 {lab=vss}
N 20 610 20 580 {lab=mb_4}
N -20 640 -60 640 {lab=vbn}
N 20 670 20 700 {lab=mb_5}
N 20 640 100 640 {lab=vss}
N 20 770 20 740 {lab=mb_5}
N -20 800 -60 800 {lab=vbn}
N 20 830 20 860 {lab=mb_6}
N 20 800 100 800 {lab=vss}
N 20 930 20 900 {lab=mb_6}
N -20 960 -60 960 {lab=vbn}
N 20 990 20 1020 {lab=mb_7}
N 20 960 100 960 {lab=vss}
N 20 1090 20 1060 {lab=mb_7}
N -20 1120 -60 1120 {lab=vbn}
N 20 1150 20 1180 {lab=mb_8}
N 20 1120 100 1120 {lab=vss}
N 20 1250 20 1220 {lab=mb_8}
N -20 1280 -60 1280 {lab=vbn}
N 20 1310 20 1340 {lab=mb_9}
N 20 1280 100 1280 {lab=vss}
N 20 1410 20 1380 {lab=mb_9}
N -20 1440 -60 1440 {lab=vbn}
N 20 1470 20 1500 {lab=mb_10}
N 20 1440 100 1440 {lab=vss}
N 20 1570 20 1540 {lab=mb_10}
N -20 1600 -60 1600 {lab=vbn}
N 20 1630 20 1660 {lab=mb_11}
N 20 1600 100 1600 {lab=vss}
N 20 1730 20 1700 {lab=mb_11}
N -20 1760 -60 1760 {lab=vbn}
N 20 1790 20 1820 {lab=vss}
N 20 1760 100 1760 {lab=vss}
N 420 -30 420 -60 {lab=n0}
N 380 0 340 0 {lab=g0}
N 420 30 420 60 {lab=mu0_1}
N 420 0 500 0 {lab=vss}
N 420 130 420 100 {lab=mu0_1}
N 380 160 340 160 {lab=g0}
N 420 190 420 220 {lab=mu0_2}
N 420 160 500 160 {lab=vss}
N 420 290 420 260 {lab=mu0_2}
N 380 320 340 320 {lab=g0}
N 420 350 420 380 {lab=mu0_3}
N 420 320 500 320 {lab=vss}
N 420 450 420 420 {lab=mu0_3}
N 380 480 340 480 {lab=g0}
N 420 510 420 540 {lab=mu0_4}
N 420 480 500 480 {lab=vss}
N 420 610 420 580 {lab=mu0_4}
N 380 640 340 640 {lab=g0}
N 420 670 420 700 {lab=mu0_5}
N 420 640 500 640 {lab=vss}
N 420 770 420 740 {lab=mu0_5}
N 380 800 340 800 {lab=g0}
N 420 830 420 860 {lab=mu0_6}
N 420 800 500 800 {lab=vss}
N 420 930 420 900 {lab=mu0_6}
N 380 960 340 960 {lab=g0}
N 420 990 420 1020 {lab=mu0_7}
N 420 960 500 960 {lab=vss}
N 420 1090 420 1060 {lab=mu0_7}
N 380 1120 340 1120 {lab=g0}
N 420 1150 420 1180 {lab=mu0_8}
N 420 1120 500 1120 {lab=vss}
N 420 1250 420 1220 {lab=mu0_8}
N 380 1280 340 1280 {lab=g0}
N 420 1310 420 1340 {lab=mu0_9}
N 420 1280 500 1280 {lab=vss}
N 420 1410 420 1380 {lab=mu0_9}
N 380 1440 340 1440 {lab=g0}
N 420 1470 420 1500 {lab=mu0_10}
N 420 1440 500 1440 {lab=vss}
N 420 1570 420 1540 {lab=mu0_10}
N 380 1600 340 1600 {lab=g0}
N 420 1630 420 1660 {lab=mu0_11}
N 420 1600 500 1600 {lab=vss}
N 420 1730 420 1700 {lab=mu0_11}
N 380 1760 340 1760 {lab=g0}
N 420 1790 420 1820 {lab=vss}
N 420 1760 500 1760 {lab=vss}
N 820 -30 820 -60 {lab=vbn}
N 780 0 740 0 {lab=t0}
N 820 30 820 60 {lab=g0}
N 820 0 900 0 {lab=vss}
N 1220 30 1220 60 {lab=vss}
N 1180 0 1140 0 {lab=t0}
N 1220 -30 1220 -60 {lab=g0}
N 1220 0 1300 0 {lab=vbnc}
N 1620 -30 1620 -60 {lab=n0}
N 1580 0 1540 0 {lab=g1}
N 1620 30 1620 60 {lab=mu1_1}
N 1620 0 1700 0 {lab=vss}
N 1620 130 1620 100 {lab=mu1_1}
N 1580 160 1540 160 {lab=g1}
N 1620 190 1620 220 {lab=mu1_2}
N 1620 160 1700 160 {lab=vss}
N 1620 290 1620 260 {lab=mu1_2}
N 1580 320 1540 320 {lab=g1}
N 1620 350 1620 380 {lab=mu1_3}
N 1620 320 1700 320 {lab=vss}
N 1620 450 1620 420 {lab=mu1_3}
N 1580 480 1540 480 {lab=g1}
N 1620 510 1620 540 {lab=mu1_4}
N 1620 480 1700 480 {lab=vss}
N 1620 610 1620 580 {lab=mu1_4}
N 1580 640 1540 640 {lab=g1}
N 1620 670 1620 700 {lab=mu1_5}
N 1620 640 1700 640 {lab=vss}
N 1620 770 1620 740 {lab=mu1_5}
N 1580 800 1540 800 {lab=g1}
N 1620 830 1620 860 {lab=mu1_6}
N 1620 800 1700 800 {lab=vss}
N 1620 930 1620 900 {lab=mu1_6}
N 1580 960 1540 960 {lab=g1}
N 1620 990 1620 1020 {lab=mu1_7}
N 1620 960 1700 960 {lab=vss}
N 1620 1090 1620 1060 {lab=mu1_7}
N 1580 1120 1540 1120 {lab=g1}
N 1620 1150 1620 1180 {lab=mu1_8}
N 1620 1120 1700 1120 {lab=vss}
N 1620 1250 1620 1220 {lab=mu1_8}
N 1580 1280 1540 1280 {lab=g1}
N 1620 1310 1620 1340 {lab=mu1_9}
N 1620 1280 1700 1280 {lab=vss}
N 1620 1410 1620 1380 {lab=mu1_9}
N 1580 1440 1540 1440 {lab=g1}
N 1620 1470 1620 1500 {lab=mu1_10}
N 1620 1440 1700 1440 {lab=vss}
N 1620 1570 1620 1540 {lab=mu1_10}
N 1580 1600 1540 1600 {lab=g1}
N 1620 1630 1620 1660 {lab=mu1_11}
N 1620 1600 1700 1600 {lab=vss}
N 1620 1730 1620 1700 {lab=mu1_11}
N 1580 1760 1540 1760 {lab=g1}
N 1620 1790 1620 1820 {lab=vss}
N 1620 1760 1700 1760 {lab=vss}
N 2020 -30 2020 -60 {lab=vbn}
N 1980 0 1940 0 {lab=t1}
N 2020 30 2020 60 {lab=g1}
N 2020 0 2100 0 {lab=vss}
N 2420 30 2420 60 {lab=vss}
N 2380 0 2340 0 {lab=t1}
N 2420 -30 2420 -60 {lab=g1}
N 2420 0 2500 0 {lab=vbnc}
N 2820 -30 2820 -60 {lab=n0}
N 2780 0 2740 0 {lab=g2}
N 2820 30 2820 60 {lab=mu2_1}
N 2820 0 2900 0 {lab=vss}
N 2820 130 2820 100 {lab=mu2_1}
N 2780 160 2740 160 {lab=g2}
N 2820 190 2820 220 {lab=mu2_2}
N 2820 160 2900 160 {lab=vss}
N 2820 290 2820 260 {lab=mu2_2}
N 2780 320 2740 320 {lab=g2}
N 2820 350 2820 380 {lab=mu2_3}
N 2820 320 2900 320 {lab=vss}
N 2820 450 2820 420 {lab=mu2_3}
N 2780 480 2740 480 {lab=g2}
N 2820 510 2820 540 {lab=mu2_4}
N 2820 480 2900 480 {lab=vss}
N 2820 610 2820 580 {lab=mu2_4}
N 2780 640 2740 640 {lab=g2}
N 2820 670 2820 700 {lab=mu2_5}
N 2820 640 2900 640 {lab=vss}
N 2820 770 2820 740 {lab=mu2_5}
N 2780 800 2740 800 {lab=g2}
N 2820 830 2820 860 {lab=mu2_6}
N 2820 800 2900 800 {lab=vss}
N 2820 930 2820 900 {lab=mu2_6}
N 2780 960 2740 960 {lab=g2}
N 2820 990 2820 1020 {lab=mu2_7}
N 2820 960 2900 960 {lab=vss}
N 2820 1090 2820 1060 {lab=mu2_7}
N 2780 1120 2740 1120 {lab=g2}
N 2820 1150 2820 1180 {lab=mu2_8}
N 2820 1120 2900 1120 {lab=vss}
N 2820 1250 2820 1220 {lab=mu2_8}
N 2780 1280 2740 1280 {lab=g2}
N 2820 1310 2820 1340 {lab=mu2_9}
N 2820 1280 2900 1280 {lab=vss}
N 2820 1410 2820 1380 {lab=mu2_9}
N 2780 1440 2740 1440 {lab=g2}
N 2820 1470 2820 1500 {lab=mu2_10}
N 2820 1440 2900 1440 {lab=vss}
N 2820 1570 2820 1540 {lab=mu2_10}
N 2780 1600 2740 1600 {lab=g2}
N 2820 1630 2820 1660 {lab=mu2_11}
N 2820 1600 2900 1600 {lab=vss}
N 2820 1730 2820 1700 {lab=mu2_11}
N 2780 1760 2740 1760 {lab=g2}
N 2820 1790 2820 1820 {lab=vss}
N 2820 1760 2900 1760 {lab=vss}
N 3220 -30 3220 -60 {lab=vbn}
N 3180 0 3140 0 {lab=t2}
N 3220 30 3220 60 {lab=g2}
N 3220 0 3300 0 {lab=vss}
N 3620 30 3620 60 {lab=vss}
N 3580 0 3540 0 {lab=t2}
N 3620 -30 3620 -60 {lab=g2}
N 3620 0 3700 0 {lab=vbnc}
N 4020 -30 4020 -60 {lab=n0}
N 3980 0 3940 0 {lab=g3}
N 4020 30 4020 60 {lab=mu3_1}
N 4020 0 4100 0 {lab=vss}
N 4020 130 4020 100 {lab=mu3_1}
N 3980 160 3940 160 {lab=g3}
N 4020 190 4020 220 {lab=mu3_2}
N 4020 160 4100 160 {lab=vss}
N 4020 290 4020 260 {lab=mu3_2}
N 3980 320 3940 320 {lab=g3}
N 4020 350 4020 380 {lab=mu3_3}
N 4020 320 4100 320 {lab=vss}
N 4020 450 4020 420 {lab=mu3_3}
N 3980 480 3940 480 {lab=g3}
N 4020 510 4020 540 {lab=mu3_4}
N 4020 480 4100 480 {lab=vss}
N 4020 610 4020 580 {lab=mu3_4}
N 3980 640 3940 640 {lab=g3}
N 4020 670 4020 700 {lab=mu3_5}
N 4020 640 4100 640 {lab=vss}
N 4020 770 4020 740 {lab=mu3_5}
N 3980 800 3940 800 {lab=g3}
N 4020 830 4020 860 {lab=mu3_6}
N 4020 800 4100 800 {lab=vss}
N 4020 930 4020 900 {lab=mu3_6}
N 3980 960 3940 960 {lab=g3}
N 4020 990 4020 1020 {lab=mu3_7}
N 4020 960 4100 960 {lab=vss}
N 4020 1090 4020 1060 {lab=mu3_7}
N 3980 1120 3940 1120 {lab=g3}
N 4020 1150 4020 1180 {lab=mu3_8}
N 4020 1120 4100 1120 {lab=vss}
N 4020 1250 4020 1220 {lab=mu3_8}
N 3980 1280 3940 1280 {lab=g3}
N 4020 1310 4020 1340 {lab=mu3_9}
N 4020 1280 4100 1280 {lab=vss}
N 4020 1410 4020 1380 {lab=mu3_9}
N 3980 1440 3940 1440 {lab=g3}
N 4020 1470 4020 1500 {lab=mu3_10}
N 4020 1440 4100 1440 {lab=vss}
N 4020 1570 4020 1540 {lab=mu3_10}
N 3980 1600 3940 1600 {lab=g3}
N 4020 1630 4020 1660 {lab=mu3_11}
N 4020 1600 4100 1600 {lab=vss}
N 4020 1730 4020 1700 {lab=mu3_11}
N 3980 1760 3940 1760 {lab=g3}
N 4020 1790 4020 1820 {lab=vss}
N 4020 1760 4100 1760 {lab=vss}
N 4420 -30 4420 -60 {lab=vbn}
N 4380 0 4340 0 {lab=t3}
N 4420 30 4420 60 {lab=g3}
N 4420 0 4500 0 {lab=vss}
N 4820 30 4820 60 {lab=vss}
N 4780 0 4740 0 {lab=t3}
N 4820 -30 4820 -60 {lab=g3}
N 4820 0 4900 0 {lab=vbnc}
N 5220 -30 5220 -60 {lab=n0}
N 5180 0 5140 0 {lab=g4}
N 5220 30 5220 60 {lab=mu4_1}
N 5220 0 5300 0 {lab=vss}
N 5220 130 5220 100 {lab=mu4_1}
N 5180 160 5140 160 {lab=g4}
N 5220 190 5220 220 {lab=mu4_2}
N 5220 160 5300 160 {lab=vss}
N 5220 290 5220 260 {lab=mu4_2}
N 5180 320 5140 320 {lab=g4}
N 5220 350 5220 380 {lab=mu4_3}
N 5220 320 5300 320 {lab=vss}
N 5220 450 5220 420 {lab=mu4_3}
N 5180 480 5140 480 {lab=g4}
N 5220 510 5220 540 {lab=mu4_4}
N 5220 480 5300 480 {lab=vss}
N 5220 610 5220 580 {lab=mu4_4}
N 5180 640 5140 640 {lab=g4}
N 5220 670 5220 700 {lab=mu4_5}
N 5220 640 5300 640 {lab=vss}
N 5220 770 5220 740 {lab=mu4_5}
N 5180 800 5140 800 {lab=g4}
N 5220 830 5220 860 {lab=mu4_6}
N 5220 800 5300 800 {lab=vss}
N 5220 930 5220 900 {lab=mu4_6}
N 5180 960 5140 960 {lab=g4}
N 5220 990 5220 1020 {lab=mu4_7}
N 5220 960 5300 960 {lab=vss}
N 5220 1090 5220 1060 {lab=mu4_7}
N 5180 1120 5140 1120 {lab=g4}
N 5220 1150 5220 1180 {lab=mu4_8}
N 5220 1120 5300 1120 {lab=vss}
N 5220 1250 5220 1220 {lab=mu4_8}
N 5180 1280 5140 1280 {lab=g4}
N 5220 1310 5220 1340 {lab=mu4_9}
N 5220 1280 5300 1280 {lab=vss}
N 5220 1410 5220 1380 {lab=mu4_9}
N 5180 1440 5140 1440 {lab=g4}
N 5220 1470 5220 1500 {lab=mu4_10}
N 5220 1440 5300 1440 {lab=vss}
N 5220 1570 5220 1540 {lab=mu4_10}
N 5180 1600 5140 1600 {lab=g4}
N 5220 1630 5220 1660 {lab=mu4_11}
N 5220 1600 5300 1600 {lab=vss}
N 5220 1730 5220 1700 {lab=mu4_11}
N 5180 1760 5140 1760 {lab=g4}
N 5220 1790 5220 1820 {lab=vss}
N 5220 1760 5300 1760 {lab=vss}
N 5620 -30 5620 -60 {lab=vbn}
N 5580 0 5540 0 {lab=t4}
N 5620 30 5620 60 {lab=g4}
N 5620 0 5700 0 {lab=vss}
N 6020 30 6020 60 {lab=vss}
N 5980 0 5940 0 {lab=t4}
N 6020 -30 6020 -60 {lab=g4}
N 6020 0 6100 0 {lab=vbnc}
C {iopin.sym} -340 0 0 0 {name=p1 lab=vss}
C {iopin.sym} -340 40 0 0 {name=p2 lab=vbn}
C {ipin.sym} -340 80 0 0 {name=p3 lab=vbnc}
C {ipin.sym} -340 120 0 0 {name=p4 lab=t0}
C {ipin.sym} -340 160 0 0 {name=p5 lab=t1}
C {ipin.sym} -340 200 0 0 {name=p6 lab=t2}
C {ipin.sym} -340 240 0 0 {name=p7 lab=t3}
C {ipin.sym} -340 280 0 0 {name=p8 lab=t4}
C {opin.sym} -340 320 0 0 {name=p9 lab=n0}
C {lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=n0}
C {lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 60 0 1 {name=l3 sig_type=std_logic lab=mb_1}
C {lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB_1
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 100 0 1 {name=l5 sig_type=std_logic lab=mb_1}
C {lab_pin.sym} -60 160 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 220 0 1 {name=l7 sig_type=std_logic lab=mb_2}
C {lab_pin.sym} 100 160 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MB_2
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 260 0 1 {name=l9 sig_type=std_logic lab=mb_2}
C {lab_pin.sym} -60 320 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 380 0 1 {name=l11 sig_type=std_logic lab=mb_3}
C {lab_pin.sym} 100 320 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MB_3
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 420 0 1 {name=l13 sig_type=std_logic lab=mb_3}
C {lab_pin.sym} -60 480 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 540 0 1 {name=l15 sig_type=std_logic lab=mb_4}
C {lab_pin.sym} 100 480 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MB_4
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 580 0 1 {name=l17 sig_type=std_logic lab=mb_4}
C {lab_pin.sym} -60 640 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 700 0 1 {name=l19 sig_type=std_logic lab=mb_5}
C {lab_pin.sym} 100 640 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MB_5
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 740 0 1 {name=l21 sig_type=std_logic lab=mb_5}
C {lab_pin.sym} -60 800 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 860 0 1 {name=l23 sig_type=std_logic lab=mb_6}
C {lab_pin.sym} 100 800 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MB_6
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 900 0 1 {name=l25 sig_type=std_logic lab=mb_6}
C {lab_pin.sym} -60 960 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1020 0 1 {name=l27 sig_type=std_logic lab=mb_7}
C {lab_pin.sym} 100 960 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MB_7
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1060 0 1 {name=l29 sig_type=std_logic lab=mb_7}
C {lab_pin.sym} -60 1120 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1180 0 1 {name=l31 sig_type=std_logic lab=mb_8}
C {lab_pin.sym} 100 1120 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MB_8
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1220 0 1 {name=l33 sig_type=std_logic lab=mb_8}
C {lab_pin.sym} -60 1280 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1340 0 1 {name=l35 sig_type=std_logic lab=mb_9}
C {lab_pin.sym} 100 1280 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MB_9
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1380 0 1 {name=l37 sig_type=std_logic lab=mb_9}
C {lab_pin.sym} -60 1440 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1500 0 1 {name=l39 sig_type=std_logic lab=mb_10}
C {lab_pin.sym} 100 1440 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MB_10
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1540 0 1 {name=l41 sig_type=std_logic lab=mb_10}
C {lab_pin.sym} -60 1600 0 0 {name=l42 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1660 0 1 {name=l43 sig_type=std_logic lab=mb_11}
C {lab_pin.sym} 100 1600 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MB_11
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1700 0 1 {name=l45 sig_type=std_logic lab=mb_11}
C {lab_pin.sym} -60 1760 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1820 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 1760 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=MB_12
l=10u
w=8u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -60 0 1 {name=l49 sig_type=std_logic lab=n0}
C {lab_pin.sym} 340 0 0 0 {name=l50 sig_type=std_logic lab=g0}
C {lab_pin.sym} 420 60 0 1 {name=l51 sig_type=std_logic lab=mu0_1}
C {lab_pin.sym} 500 0 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MU0_1
l=10u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 100 0 1 {name=l53 sig_type=std_logic lab=mu0_1}
C {lab_pin.sym} 340 160 0 0 {name=l54 sig_type=std_logic lab=g0}
C {lab_pin.sym} 420 220 0 1 {name=l55 sig_type=std_logic lab=mu0_2}
C {lab_pin.sym} 500 160 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=MU0_2
l=10u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 260 0 1 {name=l57 sig_type=std_logic lab=mu0_2}
C {lab_pin.sym} 340 320 0 0 {name=l58 sig_type=std_logic lab=g0}
C {lab_pin.sym} 420 380 0 1 {name=l59 sig_type=std_logic lab=mu0_3}
C {lab_pin.sym} 500 320 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MU0_3
l=10u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 420 0 1 {name=l61 sig_type=std_logic lab=mu0_3}
C {lab_pin.sym} 340 480 0 0 {name=l62 sig_type=std_logic lab=g0}
C {lab_pin.sym} 420 540 0 1 {name=l63 sig_type=std_logic lab=mu0_4}
C {lab_pin.sym} 500 480 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=MU0_4
l=10u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 580 0 1 {name=l65 sig_type=std_logic lab=mu0_4}
C {lab_pin.sym} 340 640 0 0 {name=l66 sig_type=std_logic lab=g0}
C {lab_pin.sym} 420 700 0 1 {name=l67 sig_type=std_logic lab=mu0_5}
C {lab_pin.sym} 500 640 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 640 0 0 {name=MU0_5
l=10u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 740 0 1 {name=l69 sig_type=std_logic lab=mu0_5}
C {lab_pin.sym} 340 800 0 0 {name=l70 sig_type=std_logic lab=g0}
C {lab_pin.sym} 420 860 0 1 {name=l71 sig_type=std_logic lab=mu0_6}
C {lab_pin.sym} 500 800 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MU0_6
l=10u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 900 0 1 {name=l73 sig_type=std_logic lab=mu0_6}
C {lab_pin.sym} 340 960 0 0 {name=l74 sig_type=std_logic lab=g0}
C {lab_pin.sym} 420 1020 0 1 {name=l75 sig_type=std_logic lab=mu0_7}
C {lab_pin.sym} 500 960 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 960 0 0 {name=MU0_7
l=10u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1060 0 1 {name=l77 sig_type=std_logic lab=mu0_7}
C {lab_pin.sym} 340 1120 0 0 {name=l78 sig_type=std_logic lab=g0}
C {lab_pin.sym} 420 1180 0 1 {name=l79 sig_type=std_logic lab=mu0_8}
C {lab_pin.sym} 500 1120 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1120 0 0 {name=MU0_8
l=10u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1220 0 1 {name=l81 sig_type=std_logic lab=mu0_8}
C {lab_pin.sym} 340 1280 0 0 {name=l82 sig_type=std_logic lab=g0}
C {lab_pin.sym} 420 1340 0 1 {name=l83 sig_type=std_logic lab=mu0_9}
C {lab_pin.sym} 500 1280 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1280 0 0 {name=MU0_9
l=10u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1380 0 1 {name=l85 sig_type=std_logic lab=mu0_9}
C {lab_pin.sym} 340 1440 0 0 {name=l86 sig_type=std_logic lab=g0}
C {lab_pin.sym} 420 1500 0 1 {name=l87 sig_type=std_logic lab=mu0_10}
C {lab_pin.sym} 500 1440 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1440 0 0 {name=MU0_10
l=10u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1540 0 1 {name=l89 sig_type=std_logic lab=mu0_10}
C {lab_pin.sym} 340 1600 0 0 {name=l90 sig_type=std_logic lab=g0}
C {lab_pin.sym} 420 1660 0 1 {name=l91 sig_type=std_logic lab=mu0_11}
C {lab_pin.sym} 500 1600 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MU0_11
l=10u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1700 0 1 {name=l93 sig_type=std_logic lab=mu0_11}
C {lab_pin.sym} 340 1760 0 0 {name=l94 sig_type=std_logic lab=g0}
C {lab_pin.sym} 420 1820 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1760 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1760 0 0 {name=MU0_12
l=10u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -60 0 1 {name=l97 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 740 0 0 0 {name=l98 sig_type=std_logic lab=t0}
C {lab_pin.sym} 820 60 0 1 {name=l99 sig_type=std_logic lab=g0}
C {lab_pin.sym} 900 0 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MS0N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 60 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 0 0 0 {name=l102 sig_type=std_logic lab=t0}
C {lab_pin.sym} 1220 -60 0 1 {name=l103 sig_type=std_logic lab=g0}
C {lab_pin.sym} 1300 0 0 1 {name=l104 sig_type=std_logic lab=vbnc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MS0P
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -60 0 1 {name=l105 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1540 0 0 0 {name=l106 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1620 60 0 1 {name=l107 sig_type=std_logic lab=mu1_1}
C {lab_pin.sym} 1700 0 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MU1_1
l=10u
w=0.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 100 0 1 {name=l109 sig_type=std_logic lab=mu1_1}
C {lab_pin.sym} 1540 160 0 0 {name=l110 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1620 220 0 1 {name=l111 sig_type=std_logic lab=mu1_2}
C {lab_pin.sym} 1700 160 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 160 0 0 {name=MU1_2
l=10u
w=0.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 260 0 1 {name=l113 sig_type=std_logic lab=mu1_2}
C {lab_pin.sym} 1540 320 0 0 {name=l114 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1620 380 0 1 {name=l115 sig_type=std_logic lab=mu1_3}
C {lab_pin.sym} 1700 320 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 320 0 0 {name=MU1_3
l=10u
w=0.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 420 0 1 {name=l117 sig_type=std_logic lab=mu1_3}
C {lab_pin.sym} 1540 480 0 0 {name=l118 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1620 540 0 1 {name=l119 sig_type=std_logic lab=mu1_4}
C {lab_pin.sym} 1700 480 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 480 0 0 {name=MU1_4
l=10u
w=0.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 580 0 1 {name=l121 sig_type=std_logic lab=mu1_4}
C {lab_pin.sym} 1540 640 0 0 {name=l122 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1620 700 0 1 {name=l123 sig_type=std_logic lab=mu1_5}
C {lab_pin.sym} 1700 640 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 640 0 0 {name=MU1_5
l=10u
w=0.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 740 0 1 {name=l125 sig_type=std_logic lab=mu1_5}
C {lab_pin.sym} 1540 800 0 0 {name=l126 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1620 860 0 1 {name=l127 sig_type=std_logic lab=mu1_6}
C {lab_pin.sym} 1700 800 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MU1_6
l=10u
w=0.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 900 0 1 {name=l129 sig_type=std_logic lab=mu1_6}
C {lab_pin.sym} 1540 960 0 0 {name=l130 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1620 1020 0 1 {name=l131 sig_type=std_logic lab=mu1_7}
C {lab_pin.sym} 1700 960 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 960 0 0 {name=MU1_7
l=10u
w=0.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1060 0 1 {name=l133 sig_type=std_logic lab=mu1_7}
C {lab_pin.sym} 1540 1120 0 0 {name=l134 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1620 1180 0 1 {name=l135 sig_type=std_logic lab=mu1_8}
C {lab_pin.sym} 1700 1120 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1120 0 0 {name=MU1_8
l=10u
w=0.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1220 0 1 {name=l137 sig_type=std_logic lab=mu1_8}
C {lab_pin.sym} 1540 1280 0 0 {name=l138 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1620 1340 0 1 {name=l139 sig_type=std_logic lab=mu1_9}
C {lab_pin.sym} 1700 1280 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1280 0 0 {name=MU1_9
l=10u
w=0.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1380 0 1 {name=l141 sig_type=std_logic lab=mu1_9}
C {lab_pin.sym} 1540 1440 0 0 {name=l142 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1620 1500 0 1 {name=l143 sig_type=std_logic lab=mu1_10}
C {lab_pin.sym} 1700 1440 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1440 0 0 {name=MU1_10
l=10u
w=0.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1540 0 1 {name=l145 sig_type=std_logic lab=mu1_10}
C {lab_pin.sym} 1540 1600 0 0 {name=l146 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1620 1660 0 1 {name=l147 sig_type=std_logic lab=mu1_11}
C {lab_pin.sym} 1700 1600 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=MU1_11
l=10u
w=0.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1700 0 1 {name=l149 sig_type=std_logic lab=mu1_11}
C {lab_pin.sym} 1540 1760 0 0 {name=l150 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1620 1820 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1760 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1760 0 0 {name=MU1_12
l=10u
w=0.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -60 0 1 {name=l153 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1940 0 0 0 {name=l154 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2020 60 0 1 {name=l155 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2100 0 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MS1N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 60 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 0 0 0 {name=l158 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2420 -60 0 1 {name=l159 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2500 0 0 1 {name=l160 sig_type=std_logic lab=vbnc}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MS1P
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 -60 0 1 {name=l161 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2740 0 0 0 {name=l162 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2820 60 0 1 {name=l163 sig_type=std_logic lab=mu2_1}
C {lab_pin.sym} 2900 0 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MU2_1
l=10u
w=0.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 100 0 1 {name=l165 sig_type=std_logic lab=mu2_1}
C {lab_pin.sym} 2740 160 0 0 {name=l166 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2820 220 0 1 {name=l167 sig_type=std_logic lab=mu2_2}
C {lab_pin.sym} 2900 160 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 160 0 0 {name=MU2_2
l=10u
w=0.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 260 0 1 {name=l169 sig_type=std_logic lab=mu2_2}
C {lab_pin.sym} 2740 320 0 0 {name=l170 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2820 380 0 1 {name=l171 sig_type=std_logic lab=mu2_3}
C {lab_pin.sym} 2900 320 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 320 0 0 {name=MU2_3
l=10u
w=0.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 420 0 1 {name=l173 sig_type=std_logic lab=mu2_3}
C {lab_pin.sym} 2740 480 0 0 {name=l174 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2820 540 0 1 {name=l175 sig_type=std_logic lab=mu2_4}
C {lab_pin.sym} 2900 480 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 480 0 0 {name=MU2_4
l=10u
w=0.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 580 0 1 {name=l177 sig_type=std_logic lab=mu2_4}
C {lab_pin.sym} 2740 640 0 0 {name=l178 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2820 700 0 1 {name=l179 sig_type=std_logic lab=mu2_5}
C {lab_pin.sym} 2900 640 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 640 0 0 {name=MU2_5
l=10u
w=0.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 740 0 1 {name=l181 sig_type=std_logic lab=mu2_5}
C {lab_pin.sym} 2740 800 0 0 {name=l182 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2820 860 0 1 {name=l183 sig_type=std_logic lab=mu2_6}
C {lab_pin.sym} 2900 800 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 800 0 0 {name=MU2_6
l=10u
w=0.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 900 0 1 {name=l185 sig_type=std_logic lab=mu2_6}
C {lab_pin.sym} 2740 960 0 0 {name=l186 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2820 1020 0 1 {name=l187 sig_type=std_logic lab=mu2_7}
C {lab_pin.sym} 2900 960 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 960 0 0 {name=MU2_7
l=10u
w=0.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 1060 0 1 {name=l189 sig_type=std_logic lab=mu2_7}
C {lab_pin.sym} 2740 1120 0 0 {name=l190 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2820 1180 0 1 {name=l191 sig_type=std_logic lab=mu2_8}
C {lab_pin.sym} 2900 1120 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1120 0 0 {name=MU2_8
l=10u
w=0.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 1220 0 1 {name=l193 sig_type=std_logic lab=mu2_8}
C {lab_pin.sym} 2740 1280 0 0 {name=l194 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2820 1340 0 1 {name=l195 sig_type=std_logic lab=mu2_9}
C {lab_pin.sym} 2900 1280 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1280 0 0 {name=MU2_9
l=10u
w=0.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 1380 0 1 {name=l197 sig_type=std_logic lab=mu2_9}
C {lab_pin.sym} 2740 1440 0 0 {name=l198 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2820 1500 0 1 {name=l199 sig_type=std_logic lab=mu2_10}
C {lab_pin.sym} 2900 1440 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1440 0 0 {name=MU2_10
l=10u
w=0.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 1540 0 1 {name=l201 sig_type=std_logic lab=mu2_10}
C {lab_pin.sym} 2740 1600 0 0 {name=l202 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2820 1660 0 1 {name=l203 sig_type=std_logic lab=mu2_11}
C {lab_pin.sym} 2900 1600 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1600 0 0 {name=MU2_11
l=10u
w=0.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 1700 0 1 {name=l205 sig_type=std_logic lab=mu2_11}
C {lab_pin.sym} 2740 1760 0 0 {name=l206 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2820 1820 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 1760 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1760 0 0 {name=MU2_12
l=10u
w=0.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 -60 0 1 {name=l209 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3140 0 0 0 {name=l210 sig_type=std_logic lab=t2}
C {lab_pin.sym} 3220 60 0 1 {name=l211 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3300 0 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MS2N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3620 60 0 1 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3540 0 0 0 {name=l214 sig_type=std_logic lab=t2}
C {lab_pin.sym} 3620 -60 0 1 {name=l215 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3700 0 0 1 {name=l216 sig_type=std_logic lab=vbnc}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MS2P
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4020 -60 0 1 {name=l217 sig_type=std_logic lab=n0}
C {lab_pin.sym} 3940 0 0 0 {name=l218 sig_type=std_logic lab=g3}
C {lab_pin.sym} 4020 60 0 1 {name=l219 sig_type=std_logic lab=mu3_1}
C {lab_pin.sym} 4100 0 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=MU3_1
l=10u
w=1.6u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 100 0 1 {name=l221 sig_type=std_logic lab=mu3_1}
C {lab_pin.sym} 3940 160 0 0 {name=l222 sig_type=std_logic lab=g3}
C {lab_pin.sym} 4020 220 0 1 {name=l223 sig_type=std_logic lab=mu3_2}
C {lab_pin.sym} 4100 160 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 160 0 0 {name=MU3_2
l=10u
w=1.6u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 260 0 1 {name=l225 sig_type=std_logic lab=mu3_2}
C {lab_pin.sym} 3940 320 0 0 {name=l226 sig_type=std_logic lab=g3}
C {lab_pin.sym} 4020 380 0 1 {name=l227 sig_type=std_logic lab=mu3_3}
C {lab_pin.sym} 4100 320 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 320 0 0 {name=MU3_3
l=10u
w=1.6u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 420 0 1 {name=l229 sig_type=std_logic lab=mu3_3}
C {lab_pin.sym} 3940 480 0 0 {name=l230 sig_type=std_logic lab=g3}
C {lab_pin.sym} 4020 540 0 1 {name=l231 sig_type=std_logic lab=mu3_4}
C {lab_pin.sym} 4100 480 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 480 0 0 {name=MU3_4
l=10u
w=1.6u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 580 0 1 {name=l233 sig_type=std_logic lab=mu3_4}
C {lab_pin.sym} 3940 640 0 0 {name=l234 sig_type=std_logic lab=g3}
C {lab_pin.sym} 4020 700 0 1 {name=l235 sig_type=std_logic lab=mu3_5}
C {lab_pin.sym} 4100 640 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 640 0 0 {name=MU3_5
l=10u
w=1.6u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 740 0 1 {name=l237 sig_type=std_logic lab=mu3_5}
C {lab_pin.sym} 3940 800 0 0 {name=l238 sig_type=std_logic lab=g3}
C {lab_pin.sym} 4020 860 0 1 {name=l239 sig_type=std_logic lab=mu3_6}
C {lab_pin.sym} 4100 800 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 800 0 0 {name=MU3_6
l=10u
w=1.6u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 900 0 1 {name=l241 sig_type=std_logic lab=mu3_6}
C {lab_pin.sym} 3940 960 0 0 {name=l242 sig_type=std_logic lab=g3}
C {lab_pin.sym} 4020 1020 0 1 {name=l243 sig_type=std_logic lab=mu3_7}
C {lab_pin.sym} 4100 960 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 960 0 0 {name=MU3_7
l=10u
w=1.6u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 1060 0 1 {name=l245 sig_type=std_logic lab=mu3_7}
C {lab_pin.sym} 3940 1120 0 0 {name=l246 sig_type=std_logic lab=g3}
C {lab_pin.sym} 4020 1180 0 1 {name=l247 sig_type=std_logic lab=mu3_8}
C {lab_pin.sym} 4100 1120 0 1 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1120 0 0 {name=MU3_8
l=10u
w=1.6u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 1220 0 1 {name=l249 sig_type=std_logic lab=mu3_8}
C {lab_pin.sym} 3940 1280 0 0 {name=l250 sig_type=std_logic lab=g3}
C {lab_pin.sym} 4020 1340 0 1 {name=l251 sig_type=std_logic lab=mu3_9}
C {lab_pin.sym} 4100 1280 0 1 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1280 0 0 {name=MU3_9
l=10u
w=1.6u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 1380 0 1 {name=l253 sig_type=std_logic lab=mu3_9}
C {lab_pin.sym} 3940 1440 0 0 {name=l254 sig_type=std_logic lab=g3}
C {lab_pin.sym} 4020 1500 0 1 {name=l255 sig_type=std_logic lab=mu3_10}
C {lab_pin.sym} 4100 1440 0 1 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1440 0 0 {name=MU3_10
l=10u
w=1.6u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 1540 0 1 {name=l257 sig_type=std_logic lab=mu3_10}
C {lab_pin.sym} 3940 1600 0 0 {name=l258 sig_type=std_logic lab=g3}
C {lab_pin.sym} 4020 1660 0 1 {name=l259 sig_type=std_logic lab=mu3_11}
C {lab_pin.sym} 4100 1600 0 1 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1600 0 0 {name=MU3_11
l=10u
w=1.6u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 1700 0 1 {name=l261 sig_type=std_logic lab=mu3_11}
C {lab_pin.sym} 3940 1760 0 0 {name=l262 sig_type=std_logic lab=g3}
C {lab_pin.sym} 4020 1820 0 1 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4100 1760 0 1 {name=l264 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1760 0 0 {name=MU3_12
l=10u
w=1.6u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4420 -60 0 1 {name=l265 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4340 0 0 0 {name=l266 sig_type=std_logic lab=t3}
C {lab_pin.sym} 4420 60 0 1 {name=l267 sig_type=std_logic lab=g3}
C {lab_pin.sym} 4500 0 0 1 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 0 0 0 {name=MS3N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4820 60 0 1 {name=l269 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4740 0 0 0 {name=l270 sig_type=std_logic lab=t3}
C {lab_pin.sym} 4820 -60 0 1 {name=l271 sig_type=std_logic lab=g3}
C {lab_pin.sym} 4900 0 0 1 {name=l272 sig_type=std_logic lab=vbnc}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 0 0 0 {name=MS3P
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5220 -60 0 1 {name=l273 sig_type=std_logic lab=n0}
C {lab_pin.sym} 5140 0 0 0 {name=l274 sig_type=std_logic lab=g4}
C {lab_pin.sym} 5220 60 0 1 {name=l275 sig_type=std_logic lab=mu4_1}
C {lab_pin.sym} 5300 0 0 1 {name=l276 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 0 0 0 {name=MU4_1
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5220 100 0 1 {name=l277 sig_type=std_logic lab=mu4_1}
C {lab_pin.sym} 5140 160 0 0 {name=l278 sig_type=std_logic lab=g4}
C {lab_pin.sym} 5220 220 0 1 {name=l279 sig_type=std_logic lab=mu4_2}
C {lab_pin.sym} 5300 160 0 1 {name=l280 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 160 0 0 {name=MU4_2
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5220 260 0 1 {name=l281 sig_type=std_logic lab=mu4_2}
C {lab_pin.sym} 5140 320 0 0 {name=l282 sig_type=std_logic lab=g4}
C {lab_pin.sym} 5220 380 0 1 {name=l283 sig_type=std_logic lab=mu4_3}
C {lab_pin.sym} 5300 320 0 1 {name=l284 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 320 0 0 {name=MU4_3
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5220 420 0 1 {name=l285 sig_type=std_logic lab=mu4_3}
C {lab_pin.sym} 5140 480 0 0 {name=l286 sig_type=std_logic lab=g4}
C {lab_pin.sym} 5220 540 0 1 {name=l287 sig_type=std_logic lab=mu4_4}
C {lab_pin.sym} 5300 480 0 1 {name=l288 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 480 0 0 {name=MU4_4
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5220 580 0 1 {name=l289 sig_type=std_logic lab=mu4_4}
C {lab_pin.sym} 5140 640 0 0 {name=l290 sig_type=std_logic lab=g4}
C {lab_pin.sym} 5220 700 0 1 {name=l291 sig_type=std_logic lab=mu4_5}
C {lab_pin.sym} 5300 640 0 1 {name=l292 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 640 0 0 {name=MU4_5
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5220 740 0 1 {name=l293 sig_type=std_logic lab=mu4_5}
C {lab_pin.sym} 5140 800 0 0 {name=l294 sig_type=std_logic lab=g4}
C {lab_pin.sym} 5220 860 0 1 {name=l295 sig_type=std_logic lab=mu4_6}
C {lab_pin.sym} 5300 800 0 1 {name=l296 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 800 0 0 {name=MU4_6
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5220 900 0 1 {name=l297 sig_type=std_logic lab=mu4_6}
C {lab_pin.sym} 5140 960 0 0 {name=l298 sig_type=std_logic lab=g4}
C {lab_pin.sym} 5220 1020 0 1 {name=l299 sig_type=std_logic lab=mu4_7}
C {lab_pin.sym} 5300 960 0 1 {name=l300 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 960 0 0 {name=MU4_7
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5220 1060 0 1 {name=l301 sig_type=std_logic lab=mu4_7}
C {lab_pin.sym} 5140 1120 0 0 {name=l302 sig_type=std_logic lab=g4}
C {lab_pin.sym} 5220 1180 0 1 {name=l303 sig_type=std_logic lab=mu4_8}
C {lab_pin.sym} 5300 1120 0 1 {name=l304 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 1120 0 0 {name=MU4_8
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5220 1220 0 1 {name=l305 sig_type=std_logic lab=mu4_8}
C {lab_pin.sym} 5140 1280 0 0 {name=l306 sig_type=std_logic lab=g4}
C {lab_pin.sym} 5220 1340 0 1 {name=l307 sig_type=std_logic lab=mu4_9}
C {lab_pin.sym} 5300 1280 0 1 {name=l308 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 1280 0 0 {name=MU4_9
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5220 1380 0 1 {name=l309 sig_type=std_logic lab=mu4_9}
C {lab_pin.sym} 5140 1440 0 0 {name=l310 sig_type=std_logic lab=g4}
C {lab_pin.sym} 5220 1500 0 1 {name=l311 sig_type=std_logic lab=mu4_10}
C {lab_pin.sym} 5300 1440 0 1 {name=l312 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 1440 0 0 {name=MU4_10
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5220 1540 0 1 {name=l313 sig_type=std_logic lab=mu4_10}
C {lab_pin.sym} 5140 1600 0 0 {name=l314 sig_type=std_logic lab=g4}
C {lab_pin.sym} 5220 1660 0 1 {name=l315 sig_type=std_logic lab=mu4_11}
C {lab_pin.sym} 5300 1600 0 1 {name=l316 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 1600 0 0 {name=MU4_11
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5220 1700 0 1 {name=l317 sig_type=std_logic lab=mu4_11}
C {lab_pin.sym} 5140 1760 0 0 {name=l318 sig_type=std_logic lab=g4}
C {lab_pin.sym} 5220 1820 0 1 {name=l319 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5300 1760 0 1 {name=l320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 1760 0 0 {name=MU4_12
l=10u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5620 -60 0 1 {name=l321 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 5540 0 0 0 {name=l322 sig_type=std_logic lab=t4}
C {lab_pin.sym} 5620 60 0 1 {name=l323 sig_type=std_logic lab=g4}
C {lab_pin.sym} 5700 0 0 1 {name=l324 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 0 0 0 {name=MS4N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6020 60 0 1 {name=l325 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5940 0 0 0 {name=l326 sig_type=std_logic lab=t4}
C {lab_pin.sym} 6020 -60 0 1 {name=l327 sig_type=std_logic lab=g4}
C {lab_pin.sym} 6100 0 0 1 {name=l328 sig_type=std_logic lab=vbnc}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 0 0 0 {name=MS4P
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {ith_dac: Ithresh sink of n0, 2.5 nA plus code x 62.5 pA} -400 -280 0 0 0.5 0.5 {}
T {make_schematics.py generated this file from leaves.py; edit the tables there and rerun it.} -400 -230 0 0 0.3 0.3 {layer=8}
T {2.5 nA base, no cascode so the
n0 fold stays low} -60 1880 0 0 0.25 0.25 {layer=4}
T {1 x 62.5 pA, switched at its
gates} 340 1880 0 0 0.25 0.25 {layer=4}
T {gate line to vbn, its gate
current goes to the bias line} 740 120 0 0 0.25 0.25 {layer=4}
T {gate line to vss when the bit
is low, n-well on vbnc, the
block's highest line} 1140 120 0 0 0.25 0.25 {layer=4}
T {2 x 62.5 pA, switched at its
gates} 1540 1880 0 0 0.25 0.25 {layer=4}
T {gate line to vbn, its gate
current goes to the bias line} 1940 120 0 0 0.25 0.25 {layer=4}
T {gate line to vss when the bit
is low, n-well on vbnc, the
block's highest line} 2340 120 0 0 0.25 0.25 {layer=4}
T {4 x 62.5 pA, switched at its
gates} 2740 1880 0 0 0.25 0.25 {layer=4}
T {gate line to vbn, its gate
current goes to the bias line} 3140 120 0 0 0.25 0.25 {layer=4}
T {gate line to vss when the bit
is low, n-well on vbnc, the
block's highest line} 3540 120 0 0 0.25 0.25 {layer=4}
T {8 x 62.5 pA, switched at its
gates} 3940 1880 0 0 0.25 0.25 {layer=4}
T {gate line to vbn, its gate
current goes to the bias line} 4340 120 0 0 0.25 0.25 {layer=4}
T {gate line to vss when the bit
is low, n-well on vbnc, the
block's highest line} 4740 120 0 0 0.25 0.25 {layer=4}
T {16 x 62.5 pA, switched at its
gates} 5140 1880 0 0 0.25 0.25 {layer=4}
T {gate line to vbn, its gate
current goes to the bias line} 5540 120 0 0 0.25 0.25 {layer=4}
T {gate line to vss when the bit
is low, n-well on vbnc, the
block's highest line} 5940 120 0 0 0.25 0.25 {layer=4}
