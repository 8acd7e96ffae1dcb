v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by schwa_trimdac_sch.py beside this file: edit the script, not this schematic} -400 -960 0 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vcm}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=pbias}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=pcas}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=t5}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=t4}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=t3}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=t2}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=t1}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=t0}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=search}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=ld1}
C {iopin.sym} -400 -140 0 0 {name=p14 lab=ld2}
T {GM REPLICA} -200 -560 0 0 0 0.3 0.3 {}
T {one bias unit, 0.1 uA, same source and cascode as the op-amp tail} -200 -520 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -420 0 0 {name=MRT l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -450 0 0 {name=p15 lab=vdd}
C {lab_pin.sym} -180 -420 0 0 {name=p16 lab=pbias}
C {lab_pin.sym} -140 -390 0 0 {name=p17 lab=rt}
C {lab_pin.sym} -140 -420 0 0 {name=p18 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -340 0 0 {name=MRTC l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -370 0 0 {name=p19 lab=rt}
C {lab_pin.sym} -180 -340 0 0 {name=p20 lab=pcas}
C {lab_pin.sym} -140 -310 0 0 {name=p21 lab=tail}
C {lab_pin.sym} -140 -340 0 0 {name=p22 lab=vdd}
T {pair at 50 nA a side: W/L 1.7, the op-amp pair's current density, so gm/I tracks gm1 over corners} -200 -500 0 0 0 0.2 0.2 {}
T {84 um2 a device, offset sigma near 0.3 mV against the 40 mV drive} -200 -480 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -240 0 0 {name=MRA l=7u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -270 0 0 {name=p23 lab=tail}
C {lab_pin.sym} -180 -240 0 0 {name=p24 lab=vcm}
C {lab_pin.sym} -140 -210 0 0 {name=p25 lab=da}
C {lab_pin.sym} -140 -240 0 0 {name=p26 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -240 0 0 {name=MRB l=7u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -270 0 0 {name=p27 lab=tail}
C {lab_pin.sym} 20 -240 0 0 {name=p28 lab=vdiv}
C {lab_pin.sym} 60 -210 0 0 {name=p29 lab=x}
C {lab_pin.sym} 60 -240 0 0 {name=p30 lab=tail}
T {SUBTRACTING MIRROR} -200 -140 0 0 0 0.3 0.3 {}
T {w/l 1/80 keeps the diode above 4 Ut at 85 C, 320 um2 for 0.5% of the difference} -200 -100 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 0 0 0 {name=MNA l=160u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -30 0 0 {name=p31 lab=da}
C {lab_pin.sym} -180 0 0 0 {name=p32 lab=da}
C {lab_pin.sym} -140 30 0 0 {name=p33 lab=vss}
C {lab_pin.sym} -140 0 0 0 {name=p34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 0 0 0 {name=MNX l=160u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -30 0 0 {name=p35 lab=x}
C {lab_pin.sym} 20 0 0 0 {name=p36 lab=da}
C {lab_pin.sym} 60 30 0 0 {name=p37 lab=vss}
C {lab_pin.sym} 60 0 0 0 {name=p38 lab=vss}
T {UNIT REFERENCE} 240 -560 0 0 0 0.3 0.3 {}
T {41 units at the units' drain level plus 8 diode units share the difference current} 240 -520 0 0 0 0.2 0.2 {}
T {MLS lifts x one gate drop above nref, so the 41 stay saturated where nref is below 4 Ut} 240 -500 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=MR[40:0] l=80u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=p39 lab=x}
C {lab_pin.sym} 260 0 0 0 {name=p40 lab=nref}
C {lab_pin.sym} 300 30 0 0 {name=p41 lab=vss}
C {lab_pin.sym} 300 0 0 0 {name=p42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -240 0 0 {name=MLS l=40u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -270 0 0 {name=p43 lab=x}
C {lab_pin.sym} 260 -240 0 0 {name=p44 lab=x}
C {lab_pin.sym} 300 -210 0 0 {name=p45 lab=nref}
C {lab_pin.sym} 300 -240 0 0 {name=p46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MRD[7:0] l=80u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=p47 lab=nref}
C {lab_pin.sym} 460 0 0 0 {name=p48 lab=nref}
C {lab_pin.sym} 500 30 0 0 {name=p49 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=p50 lab=vss}
T {DAC UNITS} 640 -560 0 0 0 0.3 0.3 {}
T {1 nA units, w/l 0.5u/80u: 40 um2 for about 2.4% current sigma at -40 C; 1u/80u raised the step 6% at fast_hot} 640 -520 0 0 0 0.2 0.2 {}
T {t5 and t4 steer three equal segments of 16 units, so a major step sets 16 units against 15} 640 -500 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=MUT1[15:0] l=80u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=p51 lab=gt1}
C {lab_pin.sym} 660 0 0 0 {name=p52 lab=nref}
C {lab_pin.sym} 700 30 0 0 {name=p53 lab=vss}
C {lab_pin.sym} 700 0 0 0 {name=p54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MUT2[15:0] l=80u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=p55 lab=gt2}
C {lab_pin.sym} 820 0 0 0 {name=p56 lab=nref}
C {lab_pin.sym} 860 30 0 0 {name=p57 lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=p58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MUT3[15:0] l=80u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=p59 lab=gt3}
C {lab_pin.sym} 980 0 0 0 {name=p60 lab=nref}
C {lab_pin.sym} 1020 30 0 0 {name=p61 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=p62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=MU3[7:0] l=80u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 0 {name=p63 lab=g3}
C {lab_pin.sym} 1140 0 0 0 {name=p64 lab=nref}
C {lab_pin.sym} 1180 30 0 0 {name=p65 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=p66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 0 0 0 {name=MU2[3:0] l=80u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 0 {name=p67 lab=g2}
C {lab_pin.sym} 1300 0 0 0 {name=p68 lab=nref}
C {lab_pin.sym} 1340 30 0 0 {name=p69 lab=vss}
C {lab_pin.sym} 1340 0 0 0 {name=p70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 0 0 0 {name=MU1[1:0] l=80u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=p71 lab=g1}
C {lab_pin.sym} 1460 0 0 0 {name=p72 lab=nref}
C {lab_pin.sym} 1500 30 0 0 {name=p73 lab=vss}
C {lab_pin.sym} 1500 0 0 0 {name=p74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 0 0 0 {name=MU0 l=80u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -30 0 0 {name=p75 lab=g0}
C {lab_pin.sym} 1620 0 0 0 {name=p76 lab=nref}
C {lab_pin.sym} 1660 30 0 0 {name=p77 lab=vss}
C {lab_pin.sym} 1660 0 0 0 {name=p78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MUH l=80u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=p79 lab=gh}
C {lab_pin.sym} 1780 0 0 0 {name=p80 lab=nref}
C {lab_pin.sym} 1820 30 0 0 {name=p81 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=p82 lab=vss}
T {STEERING SWITCHES} 640 -440 0 0 0 0.3 0.3 {}
T {minimum gate area because on-switch gate leakage feeds the group node at 85 C} 640 -400 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -300 0 0 {name=MSA[6:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -330 0 0 {name=p83 lab=ld1}
C {lab_pin.sym} 660 -300 0 0 {name=p84 lab=st3,t5,st1,t3,t2,t1,t0}
C {lab_pin.sym} 700 -270 0 0 {name=p85 lab=gt3,gt2,gt1,g3,g2,g1,g0}
C {lab_pin.sym} 700 -300 0 0 {name=p86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -300 0 0 {name=MSB[6:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -330 0 0 {name=p87 lab=ld2}
C {lab_pin.sym} 820 -300 0 0 {name=p88 lab=st3_b,t5_b,st1_b,t3_b,t2_b,t1_b,t0_b}
C {lab_pin.sym} 860 -270 0 0 {name=p89 lab=gt3,gt2,gt1,g3,g2,g1,g0}
C {lab_pin.sym} 860 -300 0 0 {name=p90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=MHA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=p91 lab=ld2}
C {lab_pin.sym} 980 -300 0 0 {name=p92 lab=search}
C {lab_pin.sym} 1020 -270 0 0 {name=p93 lab=gh}
C {lab_pin.sym} 1020 -300 0 0 {name=p94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -300 0 0 {name=MHB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -330 0 0 {name=p95 lab=vdd}
C {lab_pin.sym} 1140 -300 0 0 {name=p96 lab=search_b}
C {lab_pin.sym} 1180 -270 0 0 {name=p97 lab=gh}
C {lab_pin.sym} 1180 -300 0 0 {name=p98 lab=vss}
T {half unit: on ld2 while search is high, else steered to vdd} 640 -220 0 0 0 0.2 0.2 {}
T {LOGIC INVERTERS} 1800 -560 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -420 0 0 {name=MPI[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -450 0 0 {name=p99 lab=vdd}
C {lab_pin.sym} 1820 -420 0 0 {name=p100 lab=t5,st1_b,st3_b,t3,t2,t1,t0,search}
C {lab_pin.sym} 1860 -390 0 0 {name=p101 lab=t5_b,st1,st3,t3_b,t2_b,t1_b,t0_b,search_b}
C {lab_pin.sym} 1860 -420 0 0 {name=p102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 -300 0 0 {name=MNI[7:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -330 0 0 {name=p103 lab=t5_b,st1,st3,t3_b,t2_b,t1_b,t0_b,search_b}
C {lab_pin.sym} 1820 -300 0 0 {name=p104 lab=t5,st1_b,st3_b,t3,t2,t1,t0,search}
C {lab_pin.sym} 1860 -270 0 0 {name=p105 lab=vss}
C {lab_pin.sym} 1860 -300 0 0 {name=p106 lab=vss}
T {SEGMENT DECODER} 2200 -560 0 0 0 0.3 0.3 {}
T {st1 = t5 or t4, st3 = t5 and t4; the middle segment follows t5 itself} 2200 -520 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -420 0 0 {name=MPO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -450 0 0 {name=p107 lab=vdd}
C {lab_pin.sym} 2220 -420 0 0 {name=p108 lab=t5}
C {lab_pin.sym} 2260 -390 0 0 {name=p109 lab=nor_mid}
C {lab_pin.sym} 2260 -420 0 0 {name=p110 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -420 0 0 {name=MPO2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -450 0 0 {name=p111 lab=nor_mid}
C {lab_pin.sym} 2380 -420 0 0 {name=p112 lab=t4}
C {lab_pin.sym} 2420 -390 0 0 {name=p113 lab=st1_b}
C {lab_pin.sym} 2420 -420 0 0 {name=p114 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -300 0 0 {name=MNO[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -330 0 0 {name=p115 lab=st1_b}
C {lab_pin.sym} 2220 -300 0 0 {name=p116 lab=t5,t4}
C {lab_pin.sym} 2260 -270 0 0 {name=p117 lab=vss}
C {lab_pin.sym} 2260 -300 0 0 {name=p118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -420 0 0 {name=MPD[1:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -450 0 0 {name=p119 lab=vdd}
C {lab_pin.sym} 2540 -420 0 0 {name=p120 lab=t5,t4}
C {lab_pin.sym} 2580 -390 0 0 {name=p121 lab=st3_b}
C {lab_pin.sym} 2580 -420 0 0 {name=p122 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -300 0 0 {name=MND1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -330 0 0 {name=p123 lab=st3_b}
C {lab_pin.sym} 2540 -300 0 0 {name=p124 lab=t5}
C {lab_pin.sym} 2580 -270 0 0 {name=p125 lab=nand_mid}
C {lab_pin.sym} 2580 -300 0 0 {name=p126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 -300 0 0 {name=MND2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 -330 0 0 {name=p127 lab=nand_mid}
C {lab_pin.sym} 2700 -300 0 0 {name=p128 lab=t4}
C {lab_pin.sym} 2740 -270 0 0 {name=p129 lab=vss}
C {lab_pin.sym} 2740 -300 0 0 {name=p130 lab=vss}
T {DRIVE DIVIDER} 1800 -200 0 0 0 0.3 0.3 {}
T {ten equal rhigh segments of 0.4 MOhm: vdiv = vcm - vcm/10} 1800 -160 0 0 0 0.2 0.2 {}
T {MF opens the foot when the replica is off, which cuts the divider current with en low} 1800 -140 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1840 -40 0 0 {name=RD[9:0] w=0.5e-6 l=135e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 -70 0 0 {name=p131 lab=vcm,vdiv,d2,d3,d4,d5,d6,d7,d8,d9}
C {lab_pin.sym} 1840 -10 0 0 {name=p132 lab=vdiv,d2,d3,d4,d5,d6,d7,d8,d9,foot}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 40 0 0 {name=MF l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 10 0 0 {name=p133 lab=foot}
C {lab_pin.sym} 1940 40 0 0 {name=p134 lab=da}
C {lab_pin.sym} 1980 70 0 0 {name=p135 lab=vss}
C {lab_pin.sym} 1980 40 0 0 {name=p136 lab=vss}
