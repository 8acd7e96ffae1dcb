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

T {INPUT} -40 -640 0 0 0.3 0.3 {}
T {nine cascoded 4/10 units and the diode unit MD share the 1 uA; every 4/10 unit is two 2/10 halves, drawn symmetrically about the mirror column's centre} -40 -610 0 0 0.2 0.2 {}
T {MF 1/16 with its gate on vss holds ibias one PMOS source-gate drop above vss, 0.55 V to 0.66 V: 4 Ut over vdss for MNC0 at ff 85 C and 0.4 V below vdd at 1.08 V} -40 -590 0 0 0.2 0.2 {}
T {its nwell on vdd raises the drop most where vdd is highest, which narrows the spread over corners; a gate drop stacked on mirror_gate spread 0.24 V and left 0.29 V} -40 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=MF l=16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 0 {name=p7 lab=ibias}
C {lab_pin.sym} -20 -480 0 0 {name=p8 lab=vss}
C {lab_pin.sym} 20 -480 0 0 {name=p9 lab=vdd}
C {lab_pin.sym} 20 -450 0 0 {name=p10 lab=mirror_gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=MD[1:0] l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 0 {name=p11 lab=mirror_gate}
C {lab_pin.sym} -20 -180 0 0 {name=p12 lab=mirror_gate}
C {lab_pin.sym} 20 -180 0 0 {name=p13 lab=vss}
C {lab_pin.sym} 20 -150 0 0 {name=p14 lab=vss}
T {MNC0 is nine 2.22/1 units, 11% wider than MNC1, so that its drain matches MNC1 at ff 85 C where MNC1 sees twice its drain voltage} -40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -300 0 0 {name=MNC0[8:0] l=1u w=2.22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -330 0 0 {name=p15 lab=ibias}
C {lab_pin.sym} 100 -300 0 0 {name=p16 lab=cascode_gate}
C {lab_pin.sym} 140 -300 0 0 {name=p17 lab=vss}
C {lab_pin.sym} 140 -270 0 0 {name=p18 lab=input_drain}
T {units 4/10 rather than 1/10: their lower vdss keeps MN0 and MN1 4 Ut clear at ff 85 C with 0.9 uA} -40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -180 0 0 {name=MN0[17:0] l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -210 0 0 {name=p19 lab=input_drain}
C {lab_pin.sym} 100 -180 0 0 {name=p20 lab=mirror_gate}
C {lab_pin.sym} 140 -180 0 0 {name=p21 lab=vss}
C {lab_pin.sym} 140 -150 0 0 {name=p22 lab=vss}

T {NMOS LEGS} 280 -640 0 0 0.3 0.3 {}
T {0.1 uA each into the PMOS reference and the cascode bias} 280 -610 0 0 0.2 0.2 {}
T {MNC1 2/1 as two 1/1 halves either side of MNC0's centre: a 1 um cascode has less vdss than 2 um, which MNC1 needs under pbias at ss, 1.08 V, 85 C and 1.1 uA} 280 -590 0 0 0.2 0.2 {}
T {MN2 is not cascoded: pcas at 0.45 V (1.08 V) has no room for two devices, and its 7% to 23% excess moves pcas by a few mV, which the width of MP2 offsets} 280 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -300 0 0 {name=MNC1[1:0] l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -330 0 0 {name=p23 lab=pbias}
C {lab_pin.sym} 300 -300 0 0 {name=p24 lab=cascode_gate}
C {lab_pin.sym} 340 -300 0 0 {name=p25 lab=vss}
C {lab_pin.sym} 340 -270 0 0 {name=p26 lab=reference_drain}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -180 0 0 {name=MN1[1:0] l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -210 0 0 {name=p27 lab=reference_drain}
C {lab_pin.sym} 300 -180 0 0 {name=p28 lab=mirror_gate}
C {lab_pin.sym} 340 -180 0 0 {name=p29 lab=vss}
C {lab_pin.sym} 340 -150 0 0 {name=p30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -180 0 0 {name=MN2[1:0] l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -210 0 0 {name=p31 lab=pcas}
C {lab_pin.sym} 500 -180 0 0 {name=p32 lab=mirror_gate}
C {lab_pin.sym} 540 -180 0 0 {name=p33 lab=vss}
C {lab_pin.sym} 540 -150 0 0 {name=p34 lab=vss}

T {PMOS REFERENCE} 680 -640 0 0 0.3 0.3 {}
T {a plain diode copy of the unit source: gate and drain together keep it deep in saturation at every corner,} 680 -610 0 0 0.2 0.2 {}
T {where a cascoded copy would split one Vsg of about 0.4 V between two devices; L 10u holds the copy within 3%} 680 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -500 0 0 {name=MP1 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -530 0 0 {name=p35 lab=vdd}
C {lab_pin.sym} 700 -500 0 0 {name=p36 lab=pbias}
C {lab_pin.sym} 740 -500 0 0 {name=p37 lab=vdd}
C {lab_pin.sym} 740 -470 0 0 {name=p38 lab=pbias}

T {CASCODE BIAS} 920 -640 0 0 0.3 0.3 {}
T {MP2 0.56/15 diode puts pcas near 0.61 V at tt and 0.45 V at 1.08 V; 0.56 um offsets the excess current of MN2} 920 -610 0 0 0.2 0.2 {}
T {MP3 0.53/30 feeds half the current of MP2 to MB} 920 -590 0 0 0.2 0.2 {}
T {MB 0.15/39 in strong inversion sets cascode_gate so that the mirror drains sit at 0.23 V to 0.32 V, to first order free of the threshold:} 920 -570 0 0 0.2 0.2 {}
T {4 Ut over vdss for MN0 and MN1 at ff 85 C, and for MNC1 under pbias at ss, 1.08 V, 85 C} 920 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -500 0 0 {name=MP2 l=15u w=0.56u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -530 0 0 {name=p43 lab=vdd}
C {lab_pin.sym} 940 -500 0 0 {name=p44 lab=pcas}
C {lab_pin.sym} 980 -500 0 0 {name=p45 lab=vdd}
C {lab_pin.sym} 980 -470 0 0 {name=p46 lab=pcas}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -500 0 0 {name=MP3 l=30u w=0.53u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 0 {name=p47 lab=vdd}
C {lab_pin.sym} 1080 -500 0 0 {name=p48 lab=pcas}
C {lab_pin.sym} 1120 -500 0 0 {name=p49 lab=vdd}
C {lab_pin.sym} 1120 -470 0 0 {name=p50 lab=cascode_gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=MB l=39u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=p51 lab=cascode_gate}
C {lab_pin.sym} 1080 -300 0 0 {name=p52 lab=cascode_gate}
C {lab_pin.sym} 1120 -300 0 0 {name=p53 lab=vss}
C {lab_pin.sym} 1120 -270 0 0 {name=p54 lab=vss}

T {POWER-DOWN} 1300 -640 0 0 0.3 0.3 {}
T {en low pulls pbias and pcas to vdd and sinks the input current to vss} 1300 -610 0 0 0.2 0.2 {}
T {MP3 then turns off and MB and MD discharge cascode_gate and mirror_gate} 1300 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -500 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -530 0 0 {name=p55 lab=vdd}
C {lab_pin.sym} 1320 -500 0 0 {name=p56 lab=en_slow}
C {lab_pin.sym} 1360 -500 0 0 {name=p57 lab=vdd}
C {lab_pin.sym} 1360 -470 0 0 {name=p58 lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -380 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -410 0 0 {name=p59 lab=vdd}
C {lab_pin.sym} 1320 -380 0 0 {name=p60 lab=en_slow}
C {lab_pin.sym} 1360 -380 0 0 {name=p61 lab=vdd}
C {lab_pin.sym} 1360 -350 0 0 {name=p62 lab=pcas}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -180 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -210 0 0 {name=p63 lab=ibias}
C {lab_pin.sym} 1320 -180 0 0 {name=p64 lab=en_b}
C {lab_pin.sym} 1360 -180 0 0 {name=p65 lab=vss}
C {lab_pin.sym} 1360 -150 0 0 {name=p66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -380 0 0 {name=MI1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 -410 0 0 {name=p67 lab=vdd}
C {lab_pin.sym} 1560 -380 0 0 {name=p68 lab=en}
C {lab_pin.sym} 1600 -380 0 0 {name=p69 lab=vdd}
C {lab_pin.sym} 1600 -350 0 0 {name=p70 lab=en_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -180 0 0 {name=MI2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 -210 0 0 {name=p71 lab=en_b}
C {lab_pin.sym} 1560 -180 0 0 {name=p72 lab=en}
C {lab_pin.sym} 1600 -180 0 0 {name=p73 lab=vss}
C {lab_pin.sym} 1600 -150 0 0 {name=p74 lab=vss}
T {0.15/4 inverters release the switches over 4 ns to 8 ns at tt, not on the en buffer's 0.24 ns edge, which stalled the solver} 1560 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -380 0 0 {name=MI3 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 -410 0 0 {name=p75 lab=vdd}
C {lab_pin.sym} 1720 -380 0 0 {name=p76 lab=en_b}
C {lab_pin.sym} 1760 -380 0 0 {name=p77 lab=vdd}
C {lab_pin.sym} 1760 -350 0 0 {name=p78 lab=en_slow}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -180 0 0 {name=MI4 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 -210 0 0 {name=p79 lab=en_slow}
C {lab_pin.sym} 1720 -180 0 0 {name=p80 lab=en_b}
C {lab_pin.sym} 1760 -180 0 0 {name=p81 lab=vss}
C {lab_pin.sym} 1760 -150 0 0 {name=p82 lab=vss}

