v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -520 0 0 {name=p5 lab=out}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=pbias}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=pcas}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=ld1}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=ld2}

T {TAIL} -40 -640 0 0 0.3 0.3 {}
T {4 sources of 0.092 uA (0.92/10, narrowed unit), wide-swing cascoded} -40 -610 0 0 0.2 0.2 {}
T {The tail runs at 0.37 uA so that the wide pair keeps gm1 at its old value.} -40 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MT[3:0] l=10u w=0.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=p10 lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=p11 lab=pbias}
C {lab_pin.sym} 20 -500 0 0 {name=p12 lab=vdd}
C {lab_pin.sym} 20 -470 0 0 {name=p13 lab=tail_source}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -380 0 0 {name=MTC[3:0] l=2u w=0.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -410 0 0 {name=p14 lab=tail_source}
C {lab_pin.sym} -20 -380 0 0 {name=p15 lab=pcas}
C {lab_pin.sym} 20 -380 0 0 {name=p16 lab=vdd}
C {lab_pin.sym} 20 -350 0 0 {name=p17 lab=tail}

T {INPUT PAIR} 200 -640 0 0 0.3 0.3 {}
T {2 x 4.8/3 a side: the W/L of 2 x 8.4/5.25 at a third of the gate area, so gm1 and the} 200 -610 0 0 0.2 0.2 {}
T {upper common-mode limit stay put. At gain 1 the tail follows out, and the gate capacitance on inp} 200 -590 0 0 0.2 0.2 {}
T {(cgs and cgb, both to tail) feeds that back into inp through the source resistance on sin} 200 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -380 0 0 {name=M1[1:0] l=3u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -410 0 0 {name=p18 lab=tail}
C {lab_pin.sym} 220 -380 0 0 {name=p19 lab=inp}
C {lab_pin.sym} 260 -380 0 0 {name=p20 lab=tail}
C {lab_pin.sym} 260 -350 0 0 {name=p21 lab=ld2}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -380 0 0 {name=M2[1:0] l=3u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -410 0 0 {name=p22 lab=tail}
C {lab_pin.sym} 420 -380 0 0 {name=p23 lab=inn}
C {lab_pin.sym} 460 -380 0 0 {name=p24 lab=tail}
C {lab_pin.sym} 460 -350 0 0 {name=p25 lab=ld1}

T {DEGENERATED MIRROR LOAD} 200 -240 0 0 0.3 0.3 {}
T {300 squares of rhigh under each device, 0.5 MOhm and 75 mV at tt:} 200 -210 0 0 0.2 0.2 {}
T {the mirror's noise falls by (1 + gm R) squared, and M4 keeps 0.15 V of drain at ff hot with slow passives} 200 -190 0 0 0.2 0.2 {}
T {0.9 pF across each resistor keeps the ld1 pole above the loop crossover} 200 -170 0 0 0.2 0.2 {}
T {0.8/2.5 runs near the second stage's current density, so ld1 follows ld2 over temperature and M4's drain error stays small;} 200 -300 0 0 0.2 0.2 {}
T {its small gate keeps the ld1 pole where the 3/3 device had it} 200 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -100 0 0 {name=M3 l=2.5u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -130 0 0 {name=p26 lab=ld1}
C {lab_pin.sym} 420 -100 0 0 {name=p27 lab=ld1}
C {lab_pin.sym} 460 -100 0 0 {name=p28 lab=vss}
C {lab_pin.sym} 460 -70 0 0 {name=p29 lab=source_in}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -100 0 0 {name=M4 l=2.5u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -130 0 0 {name=p30 lab=ld2}
C {lab_pin.sym} 220 -100 0 0 {name=p31 lab=ld1}
C {lab_pin.sym} 260 -100 0 0 {name=p32 lab=vss}
C {lab_pin.sym} 260 -70 0 0 {name=p33 lab=source_out}
C {sg13g2_pr/rhigh.sym} 460 20 0 0 {name=R3 w=0.5e-6 l=150e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 -10 0 0 {name=p34 lab=source_in}
C {lab_pin.sym} 460 50 0 0 {name=p35 lab=vss}
C {sg13g2_pr/rhigh.sym} 260 20 0 0 {name=R4 w=0.5e-6 l=150e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -10 0 0 {name=p36 lab=source_out}
C {lab_pin.sym} 260 50 0 0 {name=p37 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 20 0 0 {name=C3 model=cap_cmim w=24.5e-6 l=24.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 -10 0 0 {name=p38 lab=source_in}
C {lab_pin.sym} 560 50 0 0 {name=p39 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 20 0 0 {name=C4 model=cap_cmim w=24.5e-6 l=24.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -10 0 0 {name=p40 lab=source_out}
C {lab_pin.sym} 360 50 0 0 {name=p41 lab=vss}

T {SECOND STAGE} 880 -640 0 0 0.3 0.3 {}
T {30 unit sources give 3 uA, plain so that out reaches vdd - 0.3 V} 880 -610 0 0 0.2 0.2 {}
T {self-cascode M5 and M5B, gates on ld2} 880 -590 0 0 0.2 0.2 {}
T {M5 2/0.5: narrow and short, so ld2 sits at 0.25 V at fast_hot,} 880 -30 0 0 0.2 0.2 {}
T {room for the degenerated mirror under it} 880 -10 0 0 0.2 0.2 {}
T {M5B 9.75/1.5: lower threshold, midpoint near 0.09 V, and a third less gate on ld2 than 13/2,} 880 10 0 0 0.2 0.2 {}
T {so M5B cascodes M5 and the Rz pole on ld2 stays clear of crossover} 880 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -500 0 0 {name=MP[29:0] l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -530 0 0 {name=p54 lab=vdd}
C {lab_pin.sym} 900 -500 0 0 {name=p55 lab=pbias}
C {lab_pin.sym} 940 -500 0 0 {name=p56 lab=vdd}
C {lab_pin.sym} 940 -470 0 0 {name=p57 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -220 0 0 {name=M5B l=1.5u w=9.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -250 0 0 {name=p58 lab=out}
C {lab_pin.sym} 900 -220 0 0 {name=p59 lab=ld2}
C {lab_pin.sym} 940 -220 0 0 {name=p60 lab=vss}
C {lab_pin.sym} 940 -190 0 0 {name=p61 lab=midpoint}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -100 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -130 0 0 {name=p76 lab=midpoint}
C {lab_pin.sym} 900 -100 0 0 {name=p77 lab=ld2}
C {lab_pin.sym} 940 -100 0 0 {name=p78 lab=vss}
C {lab_pin.sym} 940 -70 0 0 {name=p79 lab=vss}

T {COMPENSATION} 1120 -640 0 0 0.3 0.3 {}
T {Cc 17.5 um square, 0.46 pF, bottom plate on out: GBW above 1 MHz at slow_hot with ibias at 0.9 uA} 1120 -610 0 0 0.2 0.2 {}
T {Rz 400 squares of rppd, 102 kOhm: the zero sits above crossover, so the loop gain falls through it.} 1120 -590 0 0 0.2 0.2 {}
T {Above the zero the gain flattens near gm1 Rz, which sets the gain margin with the ADC switch open} 1120 -570 0 0 0.2 0.2 {}
T {(slow_cold, ibias 1.1 uA). A smaller Rz costs phase margin at fast_hot with the switch closed.} 1120 -550 0 0 0.2 0.2 {}
T {rppd moves 10% over corners where rhigh moves twofold, so one Rz suits ss cold and ff hot} 1120 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1160 -420 0 0 {name=RZ[1:0] w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -450 0 0 {name=p62 lab=ld2,z1}
C {lab_pin.sym} 1160 -390 0 0 {name=p63 lab=z1,zero}
C {sg13g2_pr/cap_cmim.sym} 1160 -330 0 0 {name=CC model=cap_cmim w=17.5e-6 l=17.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 -360 0 0 {name=p64 lab=zero}
C {lab_pin.sym} 1160 -300 0 0 {name=p65 lab=out}

T {INPUT CAPACITOR} 1400 -640 0 0 0.3 0.3 {}
T {18 um square, 0.49 pF: against the pair's 120 fF on inp it divides what the tail returns} 1400 -610 0 0 0.2 0.2 {}
T {through a 1 MOhm source by five. Input pole 0.27 MHz at 1 MOhm, 2.7 MHz at 100 kOhm} 1400 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 -500 0 0 {name=CIN model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -530 0 0 {name=p66 lab=inp}
C {lab_pin.sym} 1440 -470 0 0 {name=p67 lab=vss}
