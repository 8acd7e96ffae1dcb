v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Typed out by schwa_comparator_sch.py beside this file: edit the script, not this schematic} -400 -960 0 0 0.2 0.2 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -660 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -580 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -540 0 0 {name=p5 lab=clk}
C {opin.sym} -400 -500 0 0 {name=p6 lab=q}
T {Slow on purpose: a regeneration time constant near 10 ns lets ngspice follow the latch out of balance at large time steps} -400 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MT l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 320 -570 0 0 {name=l8 lab=tail}
C {lab_pin.sym} 280 -600 0 0 {name=l9 lab=clkb}
C {lab_pin.sym} 320 -600 0 0 {name=l10 lab=vdd}
T {MT w/l 0.3u/4u: tail switch, off while clk is low, starved} 340 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -450 0 0 {name=M1A l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -480 0 0 {name=l11 lab=tail}
C {lab_pin.sym} -80 -420 0 0 {name=l12 lab=p1}
C {lab_pin.sym} -120 -450 0 0 {name=l13 lab=inp}
C {lab_pin.sym} -80 -450 0 0 {name=l14 lab=vdd}
T {M1A w/l 0.5u/0.5u: input pair half, small to limit kickback onto out} -60 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -450 0 0 {name=M2A l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -480 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 120 -420 0 0 {name=l16 lab=p2}
C {lab_pin.sym} 80 -450 0 0 {name=l17 lab=inn}
C {lab_pin.sym} 120 -450 0 0 {name=l18 lab=vdd}
T {M2A w/l 0.5u/0.5u: input pair half, small to limit kickback onto out} 140 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -450 0 0 {name=M2B l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -480 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 320 -420 0 0 {name=l20 lab=p2}
C {lab_pin.sym} 280 -450 0 0 {name=l21 lab=inn}
C {lab_pin.sym} 320 -450 0 0 {name=l22 lab=vdd}
T {M2B w/l 0.5u/0.5u: input pair half, small to limit kickback onto out} 340 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -450 0 0 {name=M1B l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -480 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 520 -420 0 0 {name=l24 lab=p1}
C {lab_pin.sym} 480 -450 0 0 {name=l25 lab=inp}
C {lab_pin.sym} 520 -450 0 0 {name=l26 lab=vdd}
T {M1B w/l 0.5u/0.5u: input pair half, small to limit kickback onto out} 540 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M3 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 0 {name=l27 lab=p1}
C {lab_pin.sym} 120 -270 0 0 {name=l28 lab=outa}
C {lab_pin.sym} 80 -300 0 0 {name=l29 lab=outb}
C {lab_pin.sym} 120 -300 0 0 {name=l30 lab=vdd}
T {M3 w/l 0.5u/4u: PMOS half of the latch, long for a slow regeneration} 140 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M4 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l31 lab=p2}
C {lab_pin.sym} 520 -270 0 0 {name=l32 lab=outb}
C {lab_pin.sym} 480 -300 0 0 {name=l33 lab=outa}
C {lab_pin.sym} 520 -300 0 0 {name=l34 lab=vdd}
T {M4 w/l 0.5u/4u: PMOS half of the latch, long for a slow regeneration} 540 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -150 0 0 {name=M5 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -180 0 0 {name=l35 lab=outa}
C {lab_pin.sym} 120 -120 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 80 -150 0 0 {name=l37 lab=outb}
C {lab_pin.sym} 120 -150 0 0 {name=l38 lab=vss}
T {M5 w/l 0.3u/4u: NMOS half of the latch, long for a slow regeneration} 140 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -150 0 0 {name=M6 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 0 {name=l39 lab=outb}
C {lab_pin.sym} 520 -120 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 480 -150 0 0 {name=l41 lab=outa}
C {lab_pin.sym} 520 -150 0 0 {name=l42 lab=vss}
T {M6 w/l 0.3u/4u: NMOS half of the latch, long for a slow regeneration} 540 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -450 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -480 0 0 {name=l43 lab=p1}
C {lab_pin.sym} 920 -420 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 880 -450 0 0 {name=l45 lab=clkb}
C {lab_pin.sym} 920 -450 0 0 {name=l46 lab=vss}
T {MR1 w/l 0.3u/0.13u: discharges p1 while clk is low} 940 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -450 0 0 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -480 0 0 {name=l47 lab=p2}
C {lab_pin.sym} 1120 -420 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 1080 -450 0 0 {name=l49 lab=clkb}
C {lab_pin.sym} 1120 -450 0 0 {name=l50 lab=vss}
T {MR2 w/l 0.3u/0.13u: discharges p2 while clk is low} 1140 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -250 0 0 {name=MR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -280 0 0 {name=l51 lab=outa}
C {lab_pin.sym} 920 -220 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 880 -250 0 0 {name=l53 lab=clkb}
C {lab_pin.sym} 920 -250 0 0 {name=l54 lab=vss}
T {MR3 w/l 0.3u/0.13u: discharges outa while clk is low} 940 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -250 0 0 {name=MR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -280 0 0 {name=l55 lab=outb}
C {lab_pin.sym} 1120 -220 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 1080 -250 0 0 {name=l57 lab=clkb}
C {lab_pin.sym} 1120 -250 0 0 {name=l58 lab=vss}
T {MR4 w/l 0.3u/0.13u: discharges outb while clk is low} 1140 -300 0 0 0.2 0.2 {}
T {Clock inverter as two mirrored halves, so that clk and clkb wiring is symmetric in the layout} 900 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -700 0 0 {name=MCPA l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -730 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 920 -670 0 0 {name=l60 lab=clkb}
C {lab_pin.sym} 880 -700 0 0 {name=l61 lab=clk}
C {lab_pin.sym} 920 -700 0 0 {name=l62 lab=vdd}
T {MCPA w/l 0.5u/0.26u: left half, drives the tail and four reset gates, long for low leakage} 940 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -700 0 0 {name=MCNA l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -730 0 0 {name=l63 lab=clkb}
C {lab_pin.sym} 1120 -670 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 1080 -700 0 0 {name=l65 lab=clk}
C {lab_pin.sym} 1120 -700 0 0 {name=l66 lab=vss}
T {MCNA w/l 0.3u/0.26u: left half, long for low leakage} 1140 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -700 0 0 {name=MCPB l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -730 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1320 -670 0 0 {name=l68 lab=clkb}
C {lab_pin.sym} 1280 -700 0 0 {name=l69 lab=clk}
C {lab_pin.sym} 1320 -700 0 0 {name=l70 lab=vdd}
T {MCPB w/l 0.5u/0.26u: right half, drives the tail and four reset gates, long for low leakage} 1340 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -550 0 0 {name=MCNB l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -580 0 0 {name=l71 lab=clkb}
C {lab_pin.sym} 1320 -520 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1280 -550 0 0 {name=l73 lab=clk}
C {lab_pin.sym} 1320 -550 0 0 {name=l74 lab=vss}
T {MCNB w/l 0.3u/0.26u: right half, long for low leakage} 1340 -600 0 0 0.2 0.2 {}
T {Two inverter stages keep the state-dependent load of the SR latch off outa and outb, where it would read as offset and hysteresis} 1500 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -850 0 0 {name=MAP l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -880 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1520 -820 0 0 {name=l76 lab=sa}
C {lab_pin.sym} 1480 -850 0 0 {name=l77 lab=outa}
C {lab_pin.sym} 1520 -850 0 0 {name=l78 lab=vdd}
T {MAP w/l 0.5u/0.26u: outa inverter, long for low leakage} 1540 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -850 0 0 {name=MAN l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -880 0 0 {name=l79 lab=sa}
C {lab_pin.sym} 1720 -820 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 1680 -850 0 0 {name=l81 lab=outa}
C {lab_pin.sym} 1720 -850 0 0 {name=l82 lab=vss}
T {MAN w/l 0.3u/0.26u: outa inverter, long for low leakage} 1740 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -850 0 0 {name=MBP l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -880 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 2020 -820 0 0 {name=l84 lab=sb}
C {lab_pin.sym} 1980 -850 0 0 {name=l85 lab=outb}
C {lab_pin.sym} 2020 -850 0 0 {name=l86 lab=vdd}
T {MBP w/l 0.5u/0.26u: outb inverter, long for low leakage} 2040 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -850 0 0 {name=MBN l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -880 0 0 {name=l87 lab=sb}
C {lab_pin.sym} 2220 -820 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 2180 -850 0 0 {name=l89 lab=outb}
C {lab_pin.sym} 2220 -850 0 0 {name=l90 lab=vss}
T {MBN w/l 0.3u/0.26u: outb inverter, long for low leakage} 2240 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -850 0 0 {name=MA2P l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -880 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 2520 -820 0 0 {name=l92 lab=ra}
C {lab_pin.sym} 2480 -850 0 0 {name=l93 lab=sa}
C {lab_pin.sym} 2520 -850 0 0 {name=l94 lab=vdd}
T {MA2P w/l 0.5u/0.26u: second outa inverter, long for low leakage} 2540 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -850 0 0 {name=MA2N l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -880 0 0 {name=l95 lab=ra}
C {lab_pin.sym} 2720 -820 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 2680 -850 0 0 {name=l97 lab=sa}
C {lab_pin.sym} 2720 -850 0 0 {name=l98 lab=vss}
T {MA2N w/l 0.3u/0.26u: second outa inverter, long for low leakage} 2740 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -850 0 0 {name=MB2P l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -880 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 3020 -820 0 0 {name=l100 lab=rb}
C {lab_pin.sym} 2980 -850 0 0 {name=l101 lab=sb}
C {lab_pin.sym} 3020 -850 0 0 {name=l102 lab=vdd}
T {MB2P w/l 0.5u/0.26u: second outb inverter, long for low leakage} 3040 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -850 0 0 {name=MB2N l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -880 0 0 {name=l103 lab=rb}
C {lab_pin.sym} 3220 -820 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 3180 -850 0 0 {name=l105 lab=sb}
C {lab_pin.sym} 3220 -850 0 0 {name=l106 lab=vss}
T {MB2N w/l 0.3u/0.26u: second outb inverter, long for low leakage} 3240 -900 0 0 0.2 0.2 {}
T {Unequal halves give the operating point one stable state instead of the balanced one} 1500 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -650 0 0 {name=MQP1 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -680 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1520 -620 0 0 {name=l108 lab=nq}
C {lab_pin.sym} 1480 -650 0 0 {name=l109 lab=ra}
C {lab_pin.sym} 1520 -650 0 0 {name=l110 lab=vdd}
T {MQP1 w/l 0.5u/0.26u: NOR of ra and qb, series PMOS, weaker half} 1540 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -650 0 0 {name=MQP2 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -680 0 0 {name=l111 lab=nq}
C {lab_pin.sym} 1720 -620 0 0 {name=l112 lab=q}
C {lab_pin.sym} 1680 -650 0 0 {name=l113 lab=qb}
C {lab_pin.sym} 1720 -650 0 0 {name=l114 lab=vdd}
T {MQP2 w/l 0.5u/0.26u: NOR of ra and qb, series PMOS, weaker half} 1740 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -500 0 0 {name=MQN1 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -530 0 0 {name=l115 lab=q}
C {lab_pin.sym} 1520 -470 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 1480 -500 0 0 {name=l117 lab=ra}
C {lab_pin.sym} 1520 -500 0 0 {name=l118 lab=vss}
T {MQN1 w/l 1u/0.26u: NOR of ra and qb, stronger half} 1540 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -350 0 0 {name=MQN2 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -380 0 0 {name=l119 lab=q}
C {lab_pin.sym} 1520 -320 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 1480 -350 0 0 {name=l121 lab=qb}
C {lab_pin.sym} 1520 -350 0 0 {name=l122 lab=vss}
T {MQN2 w/l 1u/0.26u: NOR of ra and qb, stronger half} 1540 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -650 0 0 {name=MBP1 l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -680 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2020 -620 0 0 {name=l124 lab=nqb}
C {lab_pin.sym} 1980 -650 0 0 {name=l125 lab=rb}
C {lab_pin.sym} 2020 -650 0 0 {name=l126 lab=vdd}
T {MBP1 w/l 1u/0.26u: NOR of rb and q, series PMOS, stronger half} 2040 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -650 0 0 {name=MBP2 l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -680 0 0 {name=l127 lab=nqb}
C {lab_pin.sym} 2220 -620 0 0 {name=l128 lab=qb}
C {lab_pin.sym} 2180 -650 0 0 {name=l129 lab=q}
C {lab_pin.sym} 2220 -650 0 0 {name=l130 lab=vdd}
T {MBP2 w/l 1u/0.26u: NOR of rb and q, series PMOS, stronger half} 2240 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -500 0 0 {name=MBN1 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -530 0 0 {name=l131 lab=qb}
C {lab_pin.sym} 2020 -470 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 1980 -500 0 0 {name=l133 lab=rb}
C {lab_pin.sym} 2020 -500 0 0 {name=l134 lab=vss}
T {MBN1 w/l 0.5u/0.26u: NOR of rb and q, long for low leakage} 2040 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -350 0 0 {name=MBN2 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -380 0 0 {name=l135 lab=qb}
C {lab_pin.sym} 2020 -320 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 1980 -350 0 0 {name=l137 lab=q}
C {lab_pin.sym} 2020 -350 0 0 {name=l138 lab=vss}
T {MBN2 w/l 0.5u/0.26u: NOR of rb and q, long for low leakage} 2040 -400 0 0 0.2 0.2 {}
