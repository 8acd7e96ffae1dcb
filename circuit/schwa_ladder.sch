v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FEEDBACK LADDER} -40 -240 0 0 0.3 0.3 {}
T {16 segments of 4 unit strips in series: 6.96 MOhm at tt} -40 -200 0 0 0.2 0.2 {}
T {unit 1.8u x 137u: 246 um2 a strip, so the tap-16 ratio sigma is 0.16% from the kit's rhigh mismatch} -40 -180 0 0 0.2 0.2 {}
T {the segment below tap nK runs nK, nK_1, nK_2, nK_3 (o_1 to o_3 below out); the drawing interleaves them about one centroid} -40 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RS[63:0] w=1.8e-6 l=137e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=p1 lab=n1_3,n1_2,n1_1,n1,n2_3,n2_2,n2_1,n2,n3_3,n3_2,n3_1,n3,n4_3,n4_2,n4_1,n4,n5_3,n5_2,n5_1,n5,n6_3,n6_2,n6_1,n6,n7_3,n7_2,n7_1,n7,n8_3,n8_2,n8_1,n8,n9_3,n9_2,n9_1,n9,n10_3,n10_2,n10_1,n10,n11_3,n11_2,n11_1,n11,n12_3,n12_2,n12_1,n12,n13_3,n13_2,n13_1,n13,n14_3,n14_2,n14_1,n14,n15_3,n15_2,n15_1,n15,o_3,o_2,o_1,out}
C {lab_pin.sym} 0 30 0 0 {name=p2 lab=vcm,n1_3,n1_2,n1_1,n1,n2_3,n2_2,n2_1,n2,n3_3,n3_2,n3_1,n3,n4_3,n4_2,n4_1,n4,n5_3,n5_2,n5_1,n5,n6_3,n6_2,n6_1,n6,n7_3,n7_2,n7_1,n7,n8_3,n8_2,n8_1,n8,n9_3,n9_2,n9_1,n9,n10_3,n10_2,n10_1,n10,n11_3,n11_2,n11_1,n11,n12_3,n12_2,n12_1,n12,n13_3,n13_2,n13_1,n13,n14_3,n14_2,n14_1,n14,n15_3,n15_2,n15_1,n15,o_3,o_2,o_1}

T {CONTROL INVERTERS} 160 -240 0 0 0.3 0.3 {}
T {minimum size, they only swing TG gates} 160 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MPI[6:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=p3 lab=vdd}
C {lab_pin.sym} 220 -100 0 0 {name=p4 lab=vdd}
C {lab_pin.sym} 180 -100 0 0 {name=p5 lab=tap4,tap3,tap2,tap1,tap0,cal,follow}
C {lab_pin.sym} 220 -70 0 0 {name=p6 lab=tap4_b,tap3_b,tap2_b,tap1_b,tap0_b,cal_b,follow_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MNI[6:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=p7 lab=tap4_b,tap3_b,tap2_b,tap1_b,tap0_b,cal_b,follow_b}
C {lab_pin.sym} 180 100 0 0 {name=p8 lab=tap4,tap3,tap2,tap1,tap0,cal,follow}
C {lab_pin.sym} 220 130 0 0 {name=p9 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=p10 lab=vss}

T {KELVIN TAPS} 360 -240 0 0 0.3 0.3 {}
T {gain 16, 8, 4, 2, 1 at n1, n2, n4, n8, out} 360 -200 0 0 0.2 0.2 {}
T {2/0.13 a side: 125 kOhm at worst, 0.55 V at ss, 1.08 V and -40 C, where 0.5 um gave 500 kOhm} 360 -180 0 0 0.2 0.2 {}
T {not wider: at gain 1 an 8 um tap took 1.2 dB off the gain margin with the ADC switch open at slow_cold, and width adds to inn} 360 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MPT[4:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=p11 lab=inn}
C {lab_pin.sym} 420 -100 0 0 {name=p12 lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=p13 lab=tap4_b,tap3_b,tap2_b,tap1_b,tap0_b}
C {lab_pin.sym} 420 -70 0 0 {name=p14 lab=n1,n2,n4,n8,out}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MNT[4:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=p15 lab=inn}
C {lab_pin.sym} 380 100 0 0 {name=p16 lab=tap4,tap3,tap2,tap1,tap0}
C {lab_pin.sym} 420 130 0 0 {name=p17 lab=n1,n2,n4,n8,out}
C {lab_pin.sym} 420 100 0 0 {name=p18 lab=vss}

T {CALIBRATION SWITCH} 560 -240 0 0 0.3 0.3 {}
T {holds inn on vcm in the open-loop phase} 560 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MPC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=p19 lab=inn}
C {lab_pin.sym} 620 -100 0 0 {name=p20 lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=p21 lab=cal_b}
C {lab_pin.sym} 620 -70 0 0 {name=p22 lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=p23 lab=inn}
C {lab_pin.sym} 580 100 0 0 {name=p24 lab=cal}
C {lab_pin.sym} 620 130 0 0 {name=p25 lab=vcm}
C {lab_pin.sym} 620 100 0 0 {name=p26 lab=vss}

T {INPUT SELECT} 760 -240 0 0 0.3 0.3 {}
T {inp on vcm while follow is high, on sin after calibration} 760 -200 0 0 0.2 0.2 {}
T {sin switch 4/0.13 a side, 63 kOhm at worst: at 0.5/0.13 its 500 kOhm near mid-supply at ss, 1.08 V} 960 -180 0 0 0.2 0.2 {}
T {and -40 C cost more gain-1 margin at 0.55 V than the tap did. The follow switch conducts only at vcm} 960 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MPV l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=p27 lab=inp}
C {lab_pin.sym} 820 -100 0 0 {name=p28 lab=vdd}
C {lab_pin.sym} 780 -100 0 0 {name=p29 lab=follow_b}
C {lab_pin.sym} 820 -70 0 0 {name=p30 lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNV l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=p31 lab=inp}
C {lab_pin.sym} 780 100 0 0 {name=p32 lab=follow}
C {lab_pin.sym} 820 130 0 0 {name=p33 lab=vcm}
C {lab_pin.sym} 820 100 0 0 {name=p34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MPS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=p35 lab=inp}
C {lab_pin.sym} 1020 -100 0 0 {name=p36 lab=vdd}
C {lab_pin.sym} 980 -100 0 0 {name=p37 lab=follow}
C {lab_pin.sym} 1020 -70 0 0 {name=p38 lab=sin}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MNS l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=p39 lab=inp}
C {lab_pin.sym} 980 100 0 0 {name=p40 lab=follow_b}
C {lab_pin.sym} 1020 130 0 0 {name=p41 lab=sin}
C {lab_pin.sym} 1020 100 0 0 {name=p42 lab=vss}

T {LEAD CAPACITOR} 1160 -240 0 0 0.3 0.3 {}
T {18u square, 0.49 pF: carries feedback past the ladder's substrate capacitance at gains 2 to 16} 1160 -200 0 0 0.2 0.2 {}
T {and, of the sizes tried on the extracted ladder, settles the ADC's hold capacitor soonest at gain 16} 1160 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CL model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=p43 lab=out}
C {lab_pin.sym} 1200 30 0 0 {name=p44 lab=inn}

C {iopin.sym} -300 -400 0 0 {name=p51 lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p52 lab=vss}
C {iopin.sym} -300 -360 0 0 {name=p53 lab=out}
C {iopin.sym} -300 -340 0 0 {name=p54 lab=inn}
C {iopin.sym} -300 -320 0 0 {name=p55 lab=inp}
C {iopin.sym} -300 -300 0 0 {name=p56 lab=sin}
C {iopin.sym} -300 -280 0 0 {name=p57 lab=vcm}
C {ipin.sym} -300 -260 0 0 {name=p58 lab=tap4}
C {ipin.sym} -300 -240 0 0 {name=p59 lab=tap3}
C {ipin.sym} -300 -220 0 0 {name=p60 lab=tap2}
C {ipin.sym} -300 -200 0 0 {name=p61 lab=tap1}
C {ipin.sym} -300 -180 0 0 {name=p62 lab=tap0}
C {ipin.sym} -300 -160 0 0 {name=p63 lab=cal}
C {ipin.sym} -300 -140 0 0 {name=p64 lab=follow}
