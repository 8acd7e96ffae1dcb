v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=en}
C {opin.sym} -400 -520 0 0 {name=p5 lab=pbias}
C {opin.sym} -400 -500 0 0 {name=p6 lab=pcas}

T {INPUT DIODE} -40 -640 0 0 0.3 0.3 {}
T {10 units of 1/10 take the 1 uA, so every leg unit carries 0.1 uA} -40 -610 0 0 0.2 0.2 {}
T {R1 (100 squares, 0.16 V) lifts the cascode gates so the mirror drains sit near 0.17 V} -40 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -480 0 0 {name=R1 w=0.5e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -510 0 0 {name=p7 lab=ibias}
C {lab_pin.sym} 0 -450 0 0 {name=p8 lab=mirror_gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MNC0[9:0] l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=p9 lab=mirror_gate}
C {lab_pin.sym} -20 -300 0 0 {name=p10 lab=ibias}
C {lab_pin.sym} 20 -300 0 0 {name=p11 lab=vss}
C {lab_pin.sym} 20 -270 0 0 {name=p12 lab=input_drain}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=MN0[9:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 0 {name=p13 lab=input_drain}
C {lab_pin.sym} -20 -180 0 0 {name=p14 lab=mirror_gate}
C {lab_pin.sym} 20 -180 0 0 {name=p15 lab=vss}
C {lab_pin.sym} 20 -150 0 0 {name=p16 lab=vss}

T {NMOS LEGS} 200 -640 0 0 0.3 0.3 {}
T {0.1 uA each into the PMOS reference and the cascode bias} 200 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -300 0 0 {name=MNC1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -330 0 0 {name=p17 lab=pbias}
C {lab_pin.sym} 220 -300 0 0 {name=p18 lab=ibias}
C {lab_pin.sym} 260 -300 0 0 {name=p19 lab=vss}
C {lab_pin.sym} 260 -270 0 0 {name=p20 lab=reference_drain}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -180 0 0 {name=MN1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -210 0 0 {name=p21 lab=reference_drain}
C {lab_pin.sym} 220 -180 0 0 {name=p22 lab=mirror_gate}
C {lab_pin.sym} 260 -180 0 0 {name=p23 lab=vss}
C {lab_pin.sym} 260 -150 0 0 {name=p24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -300 0 0 {name=MNC2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -330 0 0 {name=p25 lab=pcas}
C {lab_pin.sym} 420 -300 0 0 {name=p26 lab=ibias}
C {lab_pin.sym} 460 -300 0 0 {name=p27 lab=vss}
C {lab_pin.sym} 460 -270 0 0 {name=p28 lab=cascode_drain}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -180 0 0 {name=MN2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -210 0 0 {name=p29 lab=cascode_drain}
C {lab_pin.sym} 420 -180 0 0 {name=p30 lab=mirror_gate}
C {lab_pin.sym} 460 -180 0 0 {name=p31 lab=vss}
C {lab_pin.sym} 460 -150 0 0 {name=p32 lab=vss}

T {PMOS REFERENCE} 640 -640 0 0 0.3 0.3 {}
T {a copy of the unit source and its cascode, gate taken at the cascode drain} 640 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -500 0 0 {name=MP1 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -530 0 0 {name=p33 lab=vdd}
C {lab_pin.sym} 660 -500 0 0 {name=p34 lab=pbias}
C {lab_pin.sym} 700 -500 0 0 {name=p35 lab=vdd}
C {lab_pin.sym} 700 -470 0 0 {name=p36 lab=reference_source}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -380 0 0 {name=MP1C l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -410 0 0 {name=p37 lab=reference_source}
C {lab_pin.sym} 660 -380 0 0 {name=p38 lab=pcas}
C {lab_pin.sym} 700 -380 0 0 {name=p39 lab=vdd}
C {lab_pin.sym} 700 -350 0 0 {name=p40 lab=pbias}

T {CASCODE BIAS} 880 -640 0 0 0.3 0.3 {}
T {0.5/15 diode puts pcas near 0.62 V, leaving 0.18 V across each unit source} 880 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -500 0 0 {name=MP2 l=15u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -530 0 0 {name=p41 lab=vdd}
C {lab_pin.sym} 900 -500 0 0 {name=p42 lab=pcas}
C {lab_pin.sym} 940 -500 0 0 {name=p43 lab=vdd}
C {lab_pin.sym} 940 -470 0 0 {name=p44 lab=pcas}

T {POWER-DOWN} 1120 -640 0 0 0.3 0.3 {}
T {en low pulls pbias and pcas to vdd and sinks the input current to vss} 1120 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -500 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -530 0 0 {name=p45 lab=vdd}
C {lab_pin.sym} 1140 -500 0 0 {name=p46 lab=en_slow}
C {lab_pin.sym} 1180 -500 0 0 {name=p47 lab=vdd}
C {lab_pin.sym} 1180 -470 0 0 {name=p48 lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -380 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -410 0 0 {name=p49 lab=vdd}
C {lab_pin.sym} 1140 -380 0 0 {name=p50 lab=en_slow}
C {lab_pin.sym} 1180 -380 0 0 {name=p51 lab=vdd}
C {lab_pin.sym} 1180 -350 0 0 {name=p52 lab=pcas}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -180 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -210 0 0 {name=p53 lab=ibias}
C {lab_pin.sym} 1140 -180 0 0 {name=p54 lab=en_b}
C {lab_pin.sym} 1180 -180 0 0 {name=p55 lab=vss}
C {lab_pin.sym} 1180 -150 0 0 {name=p56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -380 0 0 {name=MI1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -410 0 0 {name=p57 lab=vdd}
C {lab_pin.sym} 1380 -380 0 0 {name=p58 lab=en}
C {lab_pin.sym} 1420 -380 0 0 {name=p59 lab=vdd}
C {lab_pin.sym} 1420 -350 0 0 {name=p60 lab=en_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -180 0 0 {name=MI2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -210 0 0 {name=p61 lab=en_b}
C {lab_pin.sym} 1380 -180 0 0 {name=p62 lab=en}
C {lab_pin.sym} 1420 -180 0 0 {name=p63 lab=vss}
C {lab_pin.sym} 1420 -150 0 0 {name=p64 lab=vss}
T {0.15/4 inverters release the switches over 4 ns to 8 ns at tt, not on the en buffer's 0.24 ns edge, which stalled the solver} 1380 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -380 0 0 {name=MI3 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -410 0 0 {name=p71 lab=vdd}
C {lab_pin.sym} 1540 -380 0 0 {name=p72 lab=en_b}
C {lab_pin.sym} 1580 -380 0 0 {name=p73 lab=vdd}
C {lab_pin.sym} 1580 -350 0 0 {name=p74 lab=en_slow}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -180 0 0 {name=MI4 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -210 0 0 {name=p75 lab=en_slow}
C {lab_pin.sym} 1540 -180 0 0 {name=p76 lab=en_b}
C {lab_pin.sym} 1580 -180 0 0 {name=p77 lab=vss}
C {lab_pin.sym} 1580 -150 0 0 {name=p78 lab=vss}

T {WIRE LOADS} 1640 -640 0 0 0.3 0.3 {}
T {estimated wire loads; pbias and pcas run across the core} 1640 -610 0 0 0.2 0.2 {}
C {capa.sym} 1680 -500 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 1680 -530 0 0 {name=p65 lab=mirror_gate}
C {lab_pin.sym} 1680 -470 0 0 {name=p66 lab=vss}
C {capa.sym} 1780 -500 0 0 {name=CW2 m=1 value=10f}
C {lab_pin.sym} 1780 -530 0 0 {name=p67 lab=pbias}
C {lab_pin.sym} 1780 -470 0 0 {name=p68 lab=vss}
C {capa.sym} 1880 -500 0 0 {name=CW3 m=1 value=10f}
C {lab_pin.sym} 1880 -530 0 0 {name=p69 lab=pcas}
C {lab_pin.sym} 1880 -470 0 0 {name=p70 lab=vss}
