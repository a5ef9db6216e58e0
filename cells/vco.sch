v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -1400 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -600 -1360 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -600 -1320 0 0 {name=p3 lab=band0}
C {devices/ipin.sym} -600 -1280 0 0 {name=p4 lab=band1}
C {devices/ipin.sym} -600 -1240 0 0 {name=p5 lab=band2}
C {devices/ipin.sym} -600 -1200 0 0 {name=p6 lab=band3}
C {devices/ipin.sym} -600 -1160 0 0 {name=p7 lab=band4}
C {devices/ipin.sym} -600 -1120 0 0 {name=p8 lab=band5}
C {devices/ipin.sym} -600 -1080 0 0 {name=p9 lab=ib_vco}
C {devices/opin.sym} -600 -1040 0 0 {name=p10 lab=vco_out}
C {devices/iopin.sym} -600 -1000 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -600 -960 0 0 {name=p12 lab=vss}
T {Three current-starved stages with a 6-bit binary cap bank. Band code 0 is the slowest band and 63 the fastest.} -600 -1560 0 0 0.4 0.4 {}
T {Junction areas come from the kit model (as=0 lets it compute them from w and ng). Cw* are estimated wire loads.} -600 -1510 0 0 0.3 0.3 {}
T {V-TO-I} 0 -1320 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1200 0 0 {name=MIB l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1230 0 0 {name=l1 lab=ib_vco}
C {devices/lab_pin.sym} 20 -1170 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l3 lab=ib_vco}
C {devices/lab_pin.sym} 20 -1200 0 0 {name=l4 lab=vss}
T {diode for 20 uA, W/L=20 keeps Vgs low} 50 -1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -1200 0 0 {name=MTF l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -1230 0 0 {name=l5 lab=vbp0}
C {devices/lab_pin.sym} 270 -1170 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 230 -1200 0 0 {name=l7 lab=ib_vco}
C {devices/lab_pin.sym} 270 -1200 0 0 {name=l8 lab=vss}
T {fixed part of the ring current, 1:1} 300 -1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -1200 0 0 {name=M1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -1230 0 0 {name=l9 lab=vbp0}
C {devices/lab_pin.sym} 520 -1170 0 0 {name=l10 lab=src1}
C {devices/lab_pin.sym} 480 -1200 0 0 {name=l11 lab=vctrl}
C {devices/lab_pin.sym} 520 -1200 0 0 {name=l12 lab=vss}
T {follower, rising gm offsets the ring's compression} 550 -1160 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 750 -1200 0 0 {name=RS w=0.5u l=9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 750 -1230 0 0 {name=l13 lab=src1}
C {devices/lab_pin.sym} 750 -1170 0 0 {name=l14 lab=vss}
T {sets Kvco near 0.31 f per volt} 780 -1160 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 950 -1200 0 0 {name=Cw1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 950 -1230 0 0 {name=l15 lab=vctrl}
C {devices/lab_pin.sym} 950 -1170 0 0 {name=l16 lab=vss}
T {STARVING BIAS} 0 -920 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=MPD l=0.5u w=10u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -830 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 20 -770 0 0 {name=l18 lab=vbp0}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l19 lab=vbp0}
C {devices/lab_pin.sym} 20 -800 0 0 {name=l20 lab=vdd}
T {W/L=40: low Vgs keeps M1 saturated at the top of the window} 50 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -800 0 0 {name=MP2 l=0.5u w=10u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -830 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 270 -770 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 230 -800 0 0 {name=l23 lab=vbp0}
C {devices/lab_pin.sym} 270 -800 0 0 {name=l24 lab=vdd}
T {m=4: doubles the current to speed the restart} 300 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -800 0 0 {name=MND l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -830 0 0 {name=l25 lab=vbn}
C {devices/lab_pin.sym} 520 -770 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 480 -800 0 0 {name=l27 lab=vbn}
C {devices/lab_pin.sym} 520 -800 0 0 {name=l28 lab=vss}
T {unit of the N starving mirror} 550 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -800 0 0 {name=MN3 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -830 0 0 {name=l29 lab=vbp}
C {devices/lab_pin.sym} 770 -770 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 730 -800 0 0 {name=l31 lab=vbn}
C {devices/lab_pin.sym} 770 -800 0 0 {name=l32 lab=vss}
T {copies the current to MPD2} 800 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -800 0 0 {name=MPD2 l=0.5u w=5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -830 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1020 -770 0 0 {name=l34 lab=vbp}
C {devices/lab_pin.sym} 980 -800 0 0 {name=l35 lab=vbp}
C {devices/lab_pin.sym} 1020 -800 0 0 {name=l36 lab=vdd}
T {unit of the P starving mirror} 1050 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1250 -800 0 0 {name=Cw2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1250 -830 0 0 {name=l37 lab=vbp}
C {devices/lab_pin.sym} 1250 -770 0 0 {name=l38 lab=vss}
T {line to three stages} 1280 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1400 -800 0 0 {name=Cw3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1400 -830 0 0 {name=l39 lab=vbn}
C {devices/lab_pin.sym} 1400 -770 0 0 {name=l40 lab=vss}
T {line to three stages} 1430 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1550 -800 0 0 {name=Cw4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1550 -830 0 0 {name=l41 lab=vbp0}
C {devices/lab_pin.sym} 1550 -770 0 0 {name=l42 lab=vss}
T {ENABLE} 0 -520 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -460 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -490 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l44 lab=enb}
C {devices/lab_pin.sym} -20 -460 0 0 {name=l45 lab=en}
C {devices/lab_pin.sym} 20 -460 0 0 {name=l46 lab=vdd}
T {inverter for enb, minimum} 50 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -320 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l47 lab=enb}
C {devices/lab_pin.sym} 20 -290 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l49 lab=en}
C {devices/lab_pin.sym} 20 -320 0 0 {name=l50 lab=vss}
T {minimum} 50 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -400 0 0 {name=MOFFP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -430 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 270 -370 0 0 {name=l52 lab=vbp}
C {devices/lab_pin.sym} 230 -400 0 0 {name=l53 lab=en}
C {devices/lab_pin.sym} 270 -400 0 0 {name=l54 lab=vdd}
T {en=0 turns every P starving device off} 300 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -400 0 0 {name=MOFFN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -430 0 0 {name=l55 lab=vbn}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l57 lab=enb}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l58 lab=vss}
T {en=0 turns every N starving device off} 550 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -400 0 0 {name=MHOLD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -430 0 0 {name=l59 lab=n1}
C {devices/lab_pin.sym} 770 -370 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 730 -400 0 0 {name=l61 lab=enb}
C {devices/lab_pin.sym} 770 -400 0 0 {name=l62 lab=vss}
T {holds n1 low while stopped} 800 -360 0 0 0.25 0.25 {}
T {vbp0 stays biased while en=0, so the ring restarts as soon as vbn and vbp settle.} 0 -240 0 0 0.3 0.3 {}
T {RING} 0 -20 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MSP1 l=0.5u w=5u ng=1 m=15 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 20 130 0 0 {name=l64 lab=tp1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l65 lab=vbp}
C {devices/lab_pin.sym} 20 100 0 0 {name=l66 lab=vdd}
T {L=0.5u for flicker, m sets the starving current} 50 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MIP1 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l67 lab=tp1}
C {devices/lab_pin.sym} 20 280 0 0 {name=l68 lab=n1}
C {devices/lab_pin.sym} -20 250 0 0 {name=l69 lab=n3}
C {devices/lab_pin.sym} 20 250 0 0 {name=l70 lab=vdd}
T {L=min: the bank's fixed load needs the speed} 50 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MIN1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l71 lab=n1}
C {devices/lab_pin.sym} 20 430 0 0 {name=l72 lab=tn1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l73 lab=n3}
C {devices/lab_pin.sym} 20 400 0 0 {name=l74 lab=vss}
T {half of MIP for a centred trip point} 50 440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=MSN1 l=0.5u w=2u ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 520 0 0 {name=l75 lab=tn1}
C {devices/lab_pin.sym} 20 580 0 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} -20 550 0 0 {name=l77 lab=vbn}
C {devices/lab_pin.sym} 20 550 0 0 {name=l78 lab=vss}
T {L=0.5u for flicker, m sets the starving current} 50 590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 100 0 0 {name=MSP2 l=0.5u w=5u ng=1 m=15 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 370 70 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 370 130 0 0 {name=l80 lab=tp2}
C {devices/lab_pin.sym} 330 100 0 0 {name=l81 lab=vbp}
C {devices/lab_pin.sym} 370 100 0 0 {name=l82 lab=vdd}
T {as MSP1} 400 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 250 0 0 {name=MIP2 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 370 220 0 0 {name=l83 lab=tp2}
C {devices/lab_pin.sym} 370 280 0 0 {name=l84 lab=n2}
C {devices/lab_pin.sym} 330 250 0 0 {name=l85 lab=n1}
C {devices/lab_pin.sym} 370 250 0 0 {name=l86 lab=vdd}
T {as MIP1} 400 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 400 0 0 {name=MIN2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 370 370 0 0 {name=l87 lab=n2}
C {devices/lab_pin.sym} 370 430 0 0 {name=l88 lab=tn2}
C {devices/lab_pin.sym} 330 400 0 0 {name=l89 lab=n1}
C {devices/lab_pin.sym} 370 400 0 0 {name=l90 lab=vss}
T {as MIN1} 400 440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 550 0 0 {name=MSN2 l=0.5u w=2u ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 370 520 0 0 {name=l91 lab=tn2}
C {devices/lab_pin.sym} 370 580 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 330 550 0 0 {name=l93 lab=vbn}
C {devices/lab_pin.sym} 370 550 0 0 {name=l94 lab=vss}
T {as MSN1} 400 590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=MSP3 l=0.5u w=5u ng=1 m=15 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 720 130 0 0 {name=l96 lab=tp3}
C {devices/lab_pin.sym} 680 100 0 0 {name=l97 lab=vbp}
C {devices/lab_pin.sym} 720 100 0 0 {name=l98 lab=vdd}
T {as MSP1} 750 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 250 0 0 {name=MIP3 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 220 0 0 {name=l99 lab=tp3}
C {devices/lab_pin.sym} 720 280 0 0 {name=l100 lab=n3}
C {devices/lab_pin.sym} 680 250 0 0 {name=l101 lab=n2}
C {devices/lab_pin.sym} 720 250 0 0 {name=l102 lab=vdd}
T {as MIP1} 750 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MIN3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 0 {name=l103 lab=n3}
C {devices/lab_pin.sym} 720 430 0 0 {name=l104 lab=tn3}
C {devices/lab_pin.sym} 680 400 0 0 {name=l105 lab=n2}
C {devices/lab_pin.sym} 720 400 0 0 {name=l106 lab=vss}
T {as MIN1} 750 440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 550 0 0 {name=MSN3 l=0.5u w=2u ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 520 0 0 {name=l107 lab=tn3}
C {devices/lab_pin.sym} 720 580 0 0 {name=l108 lab=vss}
C {devices/lab_pin.sym} 680 550 0 0 {name=l109 lab=vbn}
C {devices/lab_pin.sym} 720 550 0 0 {name=l110 lab=vss}
T {as MSN1} 750 590 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1100 250 0 0 {name=Cw5 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1100 220 0 0 {name=l111 lab=n1}
C {devices/lab_pin.sym} 1100 280 0 0 {name=l112 lab=vss}
T {ring node} 1130 290 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1250 250 0 0 {name=Cw6 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1250 220 0 0 {name=l113 lab=n2}
C {devices/lab_pin.sym} 1250 280 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 250 0 0 {name=Cw7 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1400 220 0 0 {name=l115 lab=n3}
C {devices/lab_pin.sym} 1400 280 0 0 {name=l116 lab=vss}
T {BAND CAPACITORS} 0 730 0 0 0.5 0.5 {}
T {Bits 2 to 5 are spread over the three nodes, which keeps the period linear in the code. Bits 0 and 1 sit on n3 alone.} 0 770 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 850 0 0 {name=CB03 model=cap_cmim w=1.14u l=1.14u m=3 spiceprefix=X}
C {devices/lab_pin.sym} 0 820 0 0 {name=l117 lab=n3}
C {devices/lab_pin.sym} 0 880 0 0 {name=l118 lab=cb03}
T {minimum cmim, about 1 % of the ring per unit} 30 890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MS03 l=0.13u w=0.3u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l120 lab=cb03}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l121 lab=band0}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l122 lab=vdd}
T {band=0 ties it to vdd, narrow for low off load} 50 1040 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 250 850 0 0 {name=CB13 model=cap_cmim w=1.14u l=1.14u m=6 spiceprefix=X}
C {devices/lab_pin.sym} 250 820 0 0 {name=l123 lab=n3}
C {devices/lab_pin.sym} 250 880 0 0 {name=l124 lab=cb13}
T {m=6} 280 890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1000 0 0 {name=MS13 l=0.13u w=0.3u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 970 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 270 1030 0 0 {name=l126 lab=cb13}
C {devices/lab_pin.sym} 230 1000 0 0 {name=l127 lab=band1}
C {devices/lab_pin.sym} 270 1000 0 0 {name=l128 lab=vdd}
T {m=6} 300 1040 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 500 850 0 0 {name=CB21 model=cap_cmim w=1.14u l=1.14u m=4 spiceprefix=X}
C {devices/lab_pin.sym} 500 820 0 0 {name=l129 lab=n1}
C {devices/lab_pin.sym} 500 880 0 0 {name=l130 lab=cb21}
T {m=4} 530 890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1000 0 0 {name=MS21 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 970 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 520 1030 0 0 {name=l132 lab=cb21}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l133 lab=band2}
C {devices/lab_pin.sym} 520 1000 0 0 {name=l134 lab=vdd}
T {m=4} 550 1040 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 750 850 0 0 {name=CB22 model=cap_cmim w=1.14u l=1.14u m=4 spiceprefix=X}
C {devices/lab_pin.sym} 750 820 0 0 {name=l135 lab=n2}
C {devices/lab_pin.sym} 750 880 0 0 {name=l136 lab=cb22}
T {m=4} 780 890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1000 0 0 {name=MS22 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 970 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 770 1030 0 0 {name=l138 lab=cb22}
C {devices/lab_pin.sym} 730 1000 0 0 {name=l139 lab=band2}
C {devices/lab_pin.sym} 770 1000 0 0 {name=l140 lab=vdd}
T {m=4} 800 1040 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 850 0 0 {name=CB23 model=cap_cmim w=1.14u l=1.14u m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1000 820 0 0 {name=l141 lab=n3}
C {devices/lab_pin.sym} 1000 880 0 0 {name=l142 lab=cb23}
T {m=4} 1030 890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=MS23 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l144 lab=cb23}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l145 lab=band2}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l146 lab=vdd}
T {m=4} 1050 1040 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1250 850 0 0 {name=CB31 model=cap_cmim w=1.14u l=1.14u m=8 spiceprefix=X}
C {devices/lab_pin.sym} 1250 820 0 0 {name=l147 lab=n1}
C {devices/lab_pin.sym} 1250 880 0 0 {name=l148 lab=cb31}
T {m=8} 1280 890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1000 0 0 {name=MS31 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 970 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 1270 1030 0 0 {name=l150 lab=cb31}
C {devices/lab_pin.sym} 1230 1000 0 0 {name=l151 lab=band3}
C {devices/lab_pin.sym} 1270 1000 0 0 {name=l152 lab=vdd}
T {m=8} 1300 1040 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1500 850 0 0 {name=CB32 model=cap_cmim w=1.14u l=1.14u m=8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 820 0 0 {name=l153 lab=n2}
C {devices/lab_pin.sym} 1500 880 0 0 {name=l154 lab=cb32}
T {m=8} 1530 890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=MS32 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l156 lab=cb32}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l157 lab=band3}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l158 lab=vdd}
T {m=8} 1550 1040 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1750 850 0 0 {name=CB33 model=cap_cmim w=1.14u l=1.14u m=8 spiceprefix=X}
C {devices/lab_pin.sym} 1750 820 0 0 {name=l159 lab=n3}
C {devices/lab_pin.sym} 1750 880 0 0 {name=l160 lab=cb33}
T {m=8} 1780 890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1000 0 0 {name=MS33 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 970 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1770 1030 0 0 {name=l162 lab=cb33}
C {devices/lab_pin.sym} 1730 1000 0 0 {name=l163 lab=band3}
C {devices/lab_pin.sym} 1770 1000 0 0 {name=l164 lab=vdd}
T {m=8} 1800 1040 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2000 850 0 0 {name=CB41 model=cap_cmim w=1.14u l=1.14u m=16 spiceprefix=X}
C {devices/lab_pin.sym} 2000 820 0 0 {name=l165 lab=n1}
C {devices/lab_pin.sym} 2000 880 0 0 {name=l166 lab=cb41}
T {m=16} 2030 890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=MS41 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l168 lab=cb41}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l169 lab=band4}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=l170 lab=vdd}
T {m=16} 2050 1040 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2250 850 0 0 {name=CB42 model=cap_cmim w=1.14u l=1.14u m=16 spiceprefix=X}
C {devices/lab_pin.sym} 2250 820 0 0 {name=l171 lab=n2}
C {devices/lab_pin.sym} 2250 880 0 0 {name=l172 lab=cb42}
T {m=16} 2280 890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 1000 0 0 {name=MS42 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 970 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 2270 1030 0 0 {name=l174 lab=cb42}
C {devices/lab_pin.sym} 2230 1000 0 0 {name=l175 lab=band4}
C {devices/lab_pin.sym} 2270 1000 0 0 {name=l176 lab=vdd}
T {m=16} 2300 1040 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2500 850 0 0 {name=CB43 model=cap_cmim w=1.14u l=1.14u m=16 spiceprefix=X}
C {devices/lab_pin.sym} 2500 820 0 0 {name=l177 lab=n3}
C {devices/lab_pin.sym} 2500 880 0 0 {name=l178 lab=cb43}
T {m=16} 2530 890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1000 0 0 {name=MS43 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 970 0 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 2520 1030 0 0 {name=l180 lab=cb43}
C {devices/lab_pin.sym} 2480 1000 0 0 {name=l181 lab=band4}
C {devices/lab_pin.sym} 2520 1000 0 0 {name=l182 lab=vdd}
T {m=16} 2550 1040 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2750 850 0 0 {name=CB51 model=cap_cmim w=1.14u l=1.14u m=32 spiceprefix=X}
C {devices/lab_pin.sym} 2750 820 0 0 {name=l183 lab=n1}
C {devices/lab_pin.sym} 2750 880 0 0 {name=l184 lab=cb51}
T {m=32} 2780 890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 1000 0 0 {name=MS51 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2770 970 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 2770 1030 0 0 {name=l186 lab=cb51}
C {devices/lab_pin.sym} 2730 1000 0 0 {name=l187 lab=band5}
C {devices/lab_pin.sym} 2770 1000 0 0 {name=l188 lab=vdd}
T {m=32} 2800 1040 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3000 850 0 0 {name=CB52 model=cap_cmim w=1.14u l=1.14u m=32 spiceprefix=X}
C {devices/lab_pin.sym} 3000 820 0 0 {name=l189 lab=n2}
C {devices/lab_pin.sym} 3000 880 0 0 {name=l190 lab=cb52}
T {m=32} 3030 890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1000 0 0 {name=MS52 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 970 0 0 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 3020 1030 0 0 {name=l192 lab=cb52}
C {devices/lab_pin.sym} 2980 1000 0 0 {name=l193 lab=band5}
C {devices/lab_pin.sym} 3020 1000 0 0 {name=l194 lab=vdd}
T {m=32} 3050 1040 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3250 850 0 0 {name=CB53 model=cap_cmim w=1.14u l=1.14u m=32 spiceprefix=X}
C {devices/lab_pin.sym} 3250 820 0 0 {name=l195 lab=n3}
C {devices/lab_pin.sym} 3250 880 0 0 {name=l196 lab=cb53}
T {m=32} 3280 890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 1000 0 0 {name=MS53 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3270 970 0 0 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 3270 1030 0 0 {name=l198 lab=cb53}
C {devices/lab_pin.sym} 3230 1000 0 0 {name=l199 lab=band5}
C {devices/lab_pin.sym} 3270 1000 0 0 {name=l200 lab=vdd}
T {m=32} 3300 1040 0 0 0.25 0.25 {}
T {LEVEL RESTORER} 0 1180 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MRP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l202 lab=rs}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l203 lab=n1}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l204 lab=vdd}
T {small load on the ring} 50 1340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1450 0 0 {name=MRN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1420 0 0 {name=l205 lab=rs}
C {devices/lab_pin.sym} 20 1480 0 0 {name=l206 lab=vss}
C {devices/lab_pin.sym} -20 1450 0 0 {name=l207 lab=n1}
C {devices/lab_pin.sym} 20 1450 0 0 {name=l208 lab=vss}
T {as MRP1} 50 1490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1300 0 0 {name=MRP2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 1270 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 270 1330 0 0 {name=l210 lab=vco_out}
C {devices/lab_pin.sym} 230 1300 0 0 {name=l211 lab=rs}
C {devices/lab_pin.sym} 270 1300 0 0 {name=l212 lab=vdd}
T {drives divider, counter and outbuf} 300 1340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1450 0 0 {name=MRN2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 1420 0 0 {name=l213 lab=vco_out}
C {devices/lab_pin.sym} 270 1480 0 0 {name=l214 lab=vss}
C {devices/lab_pin.sym} 230 1450 0 0 {name=l215 lab=rs}
C {devices/lab_pin.sym} 270 1450 0 0 {name=l216 lab=vss}
T {as MRP2} 300 1490 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 1300 0 0 {name=Cw8 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 500 1270 0 0 {name=l217 lab=rs}
C {devices/lab_pin.sym} 500 1330 0 0 {name=l218 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 650 1300 0 0 {name=Cw9 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 650 1270 0 0 {name=l219 lab=vco_out}
C {devices/lab_pin.sym} 650 1330 0 0 {name=l220 lab=vss}
T {route to the divider} 680 1340 0 0 0.25 0.25 {}
