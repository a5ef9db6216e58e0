v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -800 -580 0 0 {name=p1 lab=vcp}
C {devices/opin.sym} -800 -560 0 0 {name=p2 lab=vctrl}
C {devices/ipin.sym} -800 -540 0 0 {name=p3 lab=pre}
C {devices/ipin.sym} -800 -530 0 0 {name=p14 lab=iso}
C {devices/ipin.sym} -800 -520 0 0 {name=p4 lab=tap0}
C {devices/ipin.sym} -800 -500 0 0 {name=p5 lab=tap1}
C {devices/ipin.sym} -800 -480 0 0 {name=p6 lab=tap2}
C {devices/ipin.sym} -800 -460 0 0 {name=p7 lab=tap3}
C {devices/ipin.sym} -800 -440 0 0 {name=p8 lab=tap4}
C {devices/ipin.sym} -800 -420 0 0 {name=p9 lab=tap5}
C {devices/ipin.sym} -800 -400 0 0 {name=p10 lab=tap6}
C {devices/ipin.sym} -800 -380 0 0 {name=p11 lab=tap7}
C {devices/iopin.sym} -800 -360 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -800 -340 0 0 {name=p13 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=1e-6 l=6.9e-6 model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=n1}
T {w=1u l=6.9u: 10.37k at tt, with MCB 31/32 of 10.8k for the sample cycles} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=39 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l3 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 360 30 0 0 {name=l4 sig_type=std_logic lab=n1}
T {39 x 900 um2: 52.8 pF, Metal5 plate on n1, MIM top plate switched to vss} 390 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C2 model=cap_cmim w=38.2e-6 l=38.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l5 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 720 30 0 0 {name=l6 sig_type=std_logic lab=vss}
T {38.2u square: 2.2 pF} 750 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1080 0 0 0 {name=R3 w=1e-6 l=10.1e-6 model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l7 sig_type=std_logic lab=r3a}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l8 sig_type=std_logic lab=vctrl}
T {w=1u l=10.1u: 15.1k, with its switch 31/32 of 17k at tt} 1110 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=C3 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l9 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {18.2u square: 0.50 pF, VCO adds 50 fF} 1470 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l12 sig_type=std_logic lab=preb}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l13 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {drives the PMOS switch gates} 1830 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 0 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -30 0 1 {name=l15 sig_type=std_logic lab=preb}
C {devices/lab_pin.sym} 2180 30 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l17 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 2180 0 0 1 {name=l18 sig_type=std_logic lab=vss}
T {pre inverter} 2190 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=MP2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2540 30 0 1 {name=l20 sig_type=std_logic lab=prei}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l21 sig_type=std_logic lab=preb}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {drives eight NAND inputs and the NMOS switch gates} 2550 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 0 0 0 {name=MN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 -30 0 1 {name=l23 sig_type=std_logic lab=prei}
C {devices/lab_pin.sym} 2900 30 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2860 0 0 0 {name=l25 sig_type=std_logic lab=preb}
C {devices/lab_pin.sym} 2900 0 0 1 {name=l26 sig_type=std_logic lab=vss}
T {second inverter} 2910 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 0 0 0 {name=MGA0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3260 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3260 30 0 1 {name=l28 sig_type=std_logic lab=gate0}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l29 sig_type=std_logic lab=tap0}
C {devices/lab_pin.sym} 3260 0 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {NAND of tap0 and pre} 3270 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MGB0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 290 0 1 {name=l32 sig_type=std_logic lab=gate0}
C {devices/lab_pin.sym} -20 260 0 0 {name=l33 sig_type=std_logic lab=prei}
C {devices/lab_pin.sym} 20 260 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {NAND} 30 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 260 0 0 {name=MGC0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 230 0 1 {name=l35 sig_type=std_logic lab=gate0}
C {devices/lab_pin.sym} 380 290 0 1 {name=l36 sig_type=std_logic lab=stack0}
C {devices/lab_pin.sym} 340 260 0 0 {name=l37 sig_type=std_logic lab=tap0}
C {devices/lab_pin.sym} 380 260 0 1 {name=l38 sig_type=std_logic lab=vss}
T {NAND} 390 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=MGD0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 230 0 1 {name=l39 sig_type=std_logic lab=stack0}
C {devices/lab_pin.sym} 740 290 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 260 0 0 {name=l41 sig_type=std_logic lab=prei}
C {devices/lab_pin.sym} 740 260 0 1 {name=l42 sig_type=std_logic lab=vss}
T {NAND} 750 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 260 0 0 {name=MDP0 l=0.13u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 290 0 1 {name=l44 sig_type=std_logic lab=leg0}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l45 sig_type=std_logic lab=gate0}
C {devices/lab_pin.sym} 1100 260 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {about 30 Ohm, 1.3 percent of the leg, equal to MDN} 1110 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 260 0 0 {name=MDN0 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l47 sig_type=std_logic lab=leg0}
C {devices/lab_pin.sym} 1460 290 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l49 sig_type=std_logic lab=gate0}
C {devices/lab_pin.sym} 1460 260 0 1 {name=l50 sig_type=std_logic lab=vss}
T {about 30 Ohm, 1.3 percent of the leg} 1470 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=MGA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l52 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l53 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {NAND of tap1 and pre} 1830 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 260 0 0 {name=MGB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 230 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 290 0 1 {name=l56 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 2140 260 0 0 {name=l57 sig_type=std_logic lab=prei}
C {devices/lab_pin.sym} 2180 260 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {NAND} 2190 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 260 0 0 {name=MGC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 230 0 1 {name=l59 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 2540 290 0 1 {name=l60 sig_type=std_logic lab=stack1}
C {devices/lab_pin.sym} 2500 260 0 0 {name=l61 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 2540 260 0 1 {name=l62 sig_type=std_logic lab=vss}
T {NAND} 2550 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 260 0 0 {name=MGD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 230 0 1 {name=l63 sig_type=std_logic lab=stack1}
C {devices/lab_pin.sym} 2900 290 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2860 260 0 0 {name=l65 sig_type=std_logic lab=prei}
C {devices/lab_pin.sym} 2900 260 0 1 {name=l66 sig_type=std_logic lab=vss}
T {NAND} 2910 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 260 0 0 {name=MDP1 l=0.13u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3260 230 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3260 290 0 1 {name=l68 sig_type=std_logic lab=leg1}
C {devices/lab_pin.sym} 3220 260 0 0 {name=l69 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 3260 260 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {about 30 Ohm, 1.3 percent of the leg, equal to MDN} 3270 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MDN1 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l71 sig_type=std_logic lab=leg1}
C {devices/lab_pin.sym} 20 550 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 520 0 0 {name=l73 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 20 520 0 1 {name=l74 sig_type=std_logic lab=vss}
T {about 30 Ohm, 1.3 percent of the leg} 30 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 520 0 0 {name=MGA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 490 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 550 0 1 {name=l76 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 340 520 0 0 {name=l77 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 380 520 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {NAND of tap2 and pre} 390 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 520 0 0 {name=MGB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 490 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 550 0 1 {name=l80 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 700 520 0 0 {name=l81 sig_type=std_logic lab=prei}
C {devices/lab_pin.sym} 740 520 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {NAND} 750 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 520 0 0 {name=MGC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 490 0 1 {name=l83 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 1100 550 0 1 {name=l84 sig_type=std_logic lab=stack2}
C {devices/lab_pin.sym} 1060 520 0 0 {name=l85 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 1100 520 0 1 {name=l86 sig_type=std_logic lab=vss}
T {NAND} 1110 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 520 0 0 {name=MGD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 490 0 1 {name=l87 sig_type=std_logic lab=stack2}
C {devices/lab_pin.sym} 1460 550 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l89 sig_type=std_logic lab=prei}
C {devices/lab_pin.sym} 1460 520 0 1 {name=l90 sig_type=std_logic lab=vss}
T {NAND} 1470 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 520 0 0 {name=MDP2 l=0.13u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l92 sig_type=std_logic lab=leg2}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l93 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {about 30 Ohm, 1.3 percent of the leg, equal to MDN} 1830 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 520 0 0 {name=MDN2 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 490 0 1 {name=l95 sig_type=std_logic lab=leg2}
C {devices/lab_pin.sym} 2180 550 0 1 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 520 0 0 {name=l97 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 2180 520 0 1 {name=l98 sig_type=std_logic lab=vss}
T {about 30 Ohm, 1.3 percent of the leg} 2190 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 520 0 0 {name=MGA3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 490 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2540 550 0 1 {name=l100 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 2500 520 0 0 {name=l101 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 2540 520 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {NAND of tap3 and pre} 2550 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 520 0 0 {name=MGB3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 490 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2900 550 0 1 {name=l104 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 2860 520 0 0 {name=l105 sig_type=std_logic lab=prei}
C {devices/lab_pin.sym} 2900 520 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {NAND} 2910 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 520 0 0 {name=MGC3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3260 490 0 1 {name=l107 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 3260 550 0 1 {name=l108 sig_type=std_logic lab=stack3}
C {devices/lab_pin.sym} 3220 520 0 0 {name=l109 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 3260 520 0 1 {name=l110 sig_type=std_logic lab=vss}
T {NAND} 3270 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MGD3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l111 sig_type=std_logic lab=stack3}
C {devices/lab_pin.sym} 20 810 0 1 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 780 0 0 {name=l113 sig_type=std_logic lab=prei}
C {devices/lab_pin.sym} 20 780 0 1 {name=l114 sig_type=std_logic lab=vss}
T {NAND} 30 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 780 0 0 {name=MDP3 l=0.13u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 750 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 810 0 1 {name=l116 sig_type=std_logic lab=leg3}
C {devices/lab_pin.sym} 340 780 0 0 {name=l117 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 380 780 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {about 30 Ohm, 1.3 percent of the leg, equal to MDN} 390 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 780 0 0 {name=MDN3 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 750 0 1 {name=l119 sig_type=std_logic lab=leg3}
C {devices/lab_pin.sym} 740 810 0 1 {name=l120 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 780 0 0 {name=l121 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 740 780 0 1 {name=l122 sig_type=std_logic lab=vss}
T {about 30 Ohm, 1.3 percent of the leg} 750 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 780 0 0 {name=MGA4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 750 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 810 0 1 {name=l124 sig_type=std_logic lab=gate4}
C {devices/lab_pin.sym} 1060 780 0 0 {name=l125 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 1100 780 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {NAND of tap4 and pre} 1110 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 780 0 0 {name=MGB4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 750 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 810 0 1 {name=l128 sig_type=std_logic lab=gate4}
C {devices/lab_pin.sym} 1420 780 0 0 {name=l129 sig_type=std_logic lab=prei}
C {devices/lab_pin.sym} 1460 780 0 1 {name=l130 sig_type=std_logic lab=vdd}
T {NAND} 1470 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 780 0 0 {name=MGC4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l131 sig_type=std_logic lab=gate4}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l132 sig_type=std_logic lab=stack4}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l133 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l134 sig_type=std_logic lab=vss}
T {NAND} 1830 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 780 0 0 {name=MGD4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 750 0 1 {name=l135 sig_type=std_logic lab=stack4}
C {devices/lab_pin.sym} 2180 810 0 1 {name=l136 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 780 0 0 {name=l137 sig_type=std_logic lab=prei}
C {devices/lab_pin.sym} 2180 780 0 1 {name=l138 sig_type=std_logic lab=vss}
T {NAND} 2190 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 780 0 0 {name=MDP4 l=0.13u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 750 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2540 810 0 1 {name=l140 sig_type=std_logic lab=leg4}
C {devices/lab_pin.sym} 2500 780 0 0 {name=l141 sig_type=std_logic lab=gate4}
C {devices/lab_pin.sym} 2540 780 0 1 {name=l142 sig_type=std_logic lab=vdd}
T {about 30 Ohm, 1.3 percent of the leg, equal to MDN} 2550 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 780 0 0 {name=MDN4 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 750 0 1 {name=l143 sig_type=std_logic lab=leg4}
C {devices/lab_pin.sym} 2900 810 0 1 {name=l144 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2860 780 0 0 {name=l145 sig_type=std_logic lab=gate4}
C {devices/lab_pin.sym} 2900 780 0 1 {name=l146 sig_type=std_logic lab=vss}
T {about 30 Ohm, 1.3 percent of the leg} 2910 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 780 0 0 {name=MGA5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3260 750 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3260 810 0 1 {name=l148 sig_type=std_logic lab=gate5}
C {devices/lab_pin.sym} 3220 780 0 0 {name=l149 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} 3260 780 0 1 {name=l150 sig_type=std_logic lab=vdd}
T {NAND of tap5 and pre} 3270 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MGB5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l152 sig_type=std_logic lab=gate5}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l153 sig_type=std_logic lab=prei}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l154 sig_type=std_logic lab=vdd}
T {NAND} 30 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1040 0 0 {name=MGC5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1010 0 1 {name=l155 sig_type=std_logic lab=gate5}
C {devices/lab_pin.sym} 380 1070 0 1 {name=l156 sig_type=std_logic lab=stack5}
C {devices/lab_pin.sym} 340 1040 0 0 {name=l157 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} 380 1040 0 1 {name=l158 sig_type=std_logic lab=vss}
T {NAND} 390 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1040 0 0 {name=MGD5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1010 0 1 {name=l159 sig_type=std_logic lab=stack5}
C {devices/lab_pin.sym} 740 1070 0 1 {name=l160 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l161 sig_type=std_logic lab=prei}
C {devices/lab_pin.sym} 740 1040 0 1 {name=l162 sig_type=std_logic lab=vss}
T {NAND} 750 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1040 0 0 {name=MDP5 l=0.13u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1010 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 1070 0 1 {name=l164 sig_type=std_logic lab=leg5}
C {devices/lab_pin.sym} 1060 1040 0 0 {name=l165 sig_type=std_logic lab=gate5}
C {devices/lab_pin.sym} 1100 1040 0 1 {name=l166 sig_type=std_logic lab=vdd}
T {about 30 Ohm, 1.3 percent of the leg, equal to MDN} 1110 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1040 0 0 {name=MDN5 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1010 0 1 {name=l167 sig_type=std_logic lab=leg5}
C {devices/lab_pin.sym} 1460 1070 0 1 {name=l168 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1040 0 0 {name=l169 sig_type=std_logic lab=gate5}
C {devices/lab_pin.sym} 1460 1040 0 1 {name=l170 sig_type=std_logic lab=vss}
T {about 30 Ohm, 1.3 percent of the leg} 1470 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1040 0 0 {name=MGA6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l172 sig_type=std_logic lab=gate6}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l173 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} 1820 1040 0 1 {name=l174 sig_type=std_logic lab=vdd}
T {NAND of tap6 and pre} 1830 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1040 0 0 {name=MGB6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 1010 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 1070 0 1 {name=l176 sig_type=std_logic lab=gate6}
C {devices/lab_pin.sym} 2140 1040 0 0 {name=l177 sig_type=std_logic lab=prei}
C {devices/lab_pin.sym} 2180 1040 0 1 {name=l178 sig_type=std_logic lab=vdd}
T {NAND} 2190 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1040 0 0 {name=MGC6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 1010 0 1 {name=l179 sig_type=std_logic lab=gate6}
C {devices/lab_pin.sym} 2540 1070 0 1 {name=l180 sig_type=std_logic lab=stack6}
C {devices/lab_pin.sym} 2500 1040 0 0 {name=l181 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} 2540 1040 0 1 {name=l182 sig_type=std_logic lab=vss}
T {NAND} 2550 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1040 0 0 {name=MGD6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 1010 0 1 {name=l183 sig_type=std_logic lab=stack6}
C {devices/lab_pin.sym} 2900 1070 0 1 {name=l184 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2860 1040 0 0 {name=l185 sig_type=std_logic lab=prei}
C {devices/lab_pin.sym} 2900 1040 0 1 {name=l186 sig_type=std_logic lab=vss}
T {NAND} 2910 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 1040 0 0 {name=MDP6 l=0.13u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3260 1010 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3260 1070 0 1 {name=l188 sig_type=std_logic lab=leg6}
C {devices/lab_pin.sym} 3220 1040 0 0 {name=l189 sig_type=std_logic lab=gate6}
C {devices/lab_pin.sym} 3260 1040 0 1 {name=l190 sig_type=std_logic lab=vdd}
T {about 30 Ohm, 1.3 percent of the leg, equal to MDN} 3270 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MDN6 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l191 sig_type=std_logic lab=leg6}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l192 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l193 sig_type=std_logic lab=gate6}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l194 sig_type=std_logic lab=vss}
T {about 30 Ohm, 1.3 percent of the leg} 30 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1300 0 0 {name=MGA7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1270 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1330 0 1 {name=l196 sig_type=std_logic lab=gate7}
C {devices/lab_pin.sym} 340 1300 0 0 {name=l197 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 380 1300 0 1 {name=l198 sig_type=std_logic lab=vdd}
T {NAND of tap7 and pre} 390 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1300 0 0 {name=MGB7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1270 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 1330 0 1 {name=l200 sig_type=std_logic lab=gate7}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l201 sig_type=std_logic lab=prei}
C {devices/lab_pin.sym} 740 1300 0 1 {name=l202 sig_type=std_logic lab=vdd}
T {NAND} 750 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1300 0 0 {name=MGC7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1270 0 1 {name=l203 sig_type=std_logic lab=gate7}
C {devices/lab_pin.sym} 1100 1330 0 1 {name=l204 sig_type=std_logic lab=stack7}
C {devices/lab_pin.sym} 1060 1300 0 0 {name=l205 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 1100 1300 0 1 {name=l206 sig_type=std_logic lab=vss}
T {NAND} 1110 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1300 0 0 {name=MGD7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1270 0 1 {name=l207 sig_type=std_logic lab=stack7}
C {devices/lab_pin.sym} 1460 1330 0 1 {name=l208 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l209 sig_type=std_logic lab=prei}
C {devices/lab_pin.sym} 1460 1300 0 1 {name=l210 sig_type=std_logic lab=vss}
T {NAND} 1470 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1300 0 0 {name=MDP7 l=0.13u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l212 sig_type=std_logic lab=leg7}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l213 sig_type=std_logic lab=gate7}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l214 sig_type=std_logic lab=vdd}
T {about 30 Ohm, 1.3 percent of the leg, equal to MDN} 1830 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1300 0 0 {name=MDN7 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 1270 0 1 {name=l215 sig_type=std_logic lab=leg7}
C {devices/lab_pin.sym} 2180 1330 0 1 {name=l216 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 1300 0 0 {name=l217 sig_type=std_logic lab=gate7}
C {devices/lab_pin.sym} 2180 1300 0 1 {name=l218 sig_type=std_logic lab=vss}
T {about 30 Ohm, 1.3 percent of the leg} 2190 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 1300 0 0 {name=RL0 w=1e-6 l=8.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1270 0 0 {name=l219 sig_type=std_logic lab=leg0}
C {devices/lab_pin.sym} 2520 1330 0 0 {name=l220 sig_type=std_logic lab=node0}
T {2R: w=1u l=8.5u, 2.25k} 2550 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2880 1300 0 0 {name=RL1 w=1e-6 l=8.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2880 1270 0 0 {name=l221 sig_type=std_logic lab=leg1}
C {devices/lab_pin.sym} 2880 1330 0 0 {name=l222 sig_type=std_logic lab=node1}
T {2R: w=1u l=8.5u, 2.25k} 2910 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3240 1300 0 0 {name=RL2 w=1e-6 l=8.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3240 1270 0 0 {name=l223 sig_type=std_logic lab=leg2}
C {devices/lab_pin.sym} 3240 1330 0 0 {name=l224 sig_type=std_logic lab=node2}
T {2R: w=1u l=8.5u, 2.25k} 3270 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1560 0 0 {name=RL3 w=1e-6 l=8.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l225 sig_type=std_logic lab=leg3}
C {devices/lab_pin.sym} 0 1590 0 0 {name=l226 sig_type=std_logic lab=node3}
T {2R: w=1u l=8.5u, 2.25k} 30 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 1560 0 0 {name=RL4 w=1e-6 l=8.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 1530 0 0 {name=l227 sig_type=std_logic lab=leg4}
C {devices/lab_pin.sym} 360 1590 0 0 {name=l228 sig_type=std_logic lab=node4}
T {2R: w=1u l=8.5u, 2.25k} 390 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1560 0 0 {name=RL5 w=1e-6 l=8.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1530 0 0 {name=l229 sig_type=std_logic lab=leg5}
C {devices/lab_pin.sym} 720 1590 0 0 {name=l230 sig_type=std_logic lab=node5}
T {2R: w=1u l=8.5u, 2.25k} 750 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 1560 0 0 {name=RL6 w=1e-6 l=8.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1530 0 0 {name=l231 sig_type=std_logic lab=leg6}
C {devices/lab_pin.sym} 1080 1590 0 0 {name=l232 sig_type=std_logic lab=node6}
T {2R: w=1u l=8.5u, 2.25k} 1110 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 1560 0 0 {name=RL7 w=1e-6 l=8.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 1530 0 0 {name=l233 sig_type=std_logic lab=leg7}
C {devices/lab_pin.sym} 1440 1590 0 0 {name=l234 sig_type=std_logic lab=node7}
T {2R: w=1u l=8.5u, 2.25k} 1470 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1560 0 0 {name=RS0 w=1e-6 l=8.7e-6 model=rppd body=vss b=0 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1530 0 0 {name=l235 sig_type=std_logic lab=node0}
C {devices/lab_pin.sym} 1800 1590 0 0 {name=l236 sig_type=std_logic lab=node1}
T {R: two units 2.3 percent long, 1.15k} 1830 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2160 1560 0 0 {name=RS1 w=1e-6 l=8.7e-6 model=rppd body=vss b=0 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 2160 1530 0 0 {name=l237 sig_type=std_logic lab=node1}
C {devices/lab_pin.sym} 2160 1590 0 0 {name=l238 sig_type=std_logic lab=node2}
T {R: two units 2.3 percent long, 1.15k} 2190 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 1560 0 0 {name=RS2 w=1e-6 l=8.7e-6 model=rppd body=vss b=0 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1530 0 0 {name=l239 sig_type=std_logic lab=node2}
C {devices/lab_pin.sym} 2520 1590 0 0 {name=l240 sig_type=std_logic lab=node3}
T {R: two units 2.3 percent long, 1.15k} 2550 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2880 1560 0 0 {name=RS3 w=1e-6 l=8.7e-6 model=rppd body=vss b=0 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 2880 1530 0 0 {name=l241 sig_type=std_logic lab=node3}
C {devices/lab_pin.sym} 2880 1590 0 0 {name=l242 sig_type=std_logic lab=node4}
T {R: two units 2.3 percent long, 1.15k} 2910 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3240 1560 0 0 {name=RS4 w=1e-6 l=8.7e-6 model=rppd body=vss b=0 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 3240 1530 0 0 {name=l243 sig_type=std_logic lab=node4}
C {devices/lab_pin.sym} 3240 1590 0 0 {name=l244 sig_type=std_logic lab=node5}
T {R: two units 2.3 percent long, 1.15k} 3270 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=RS5 w=1e-6 l=8.7e-6 model=rppd body=vss b=0 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 0 1790 0 0 {name=l245 sig_type=std_logic lab=node5}
C {devices/lab_pin.sym} 0 1850 0 0 {name=l246 sig_type=std_logic lab=node6}
T {R: two units 2.3 percent long, 1.15k} 30 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 1820 0 0 {name=RS6 w=1e-6 l=8.7e-6 model=rppd body=vss b=0 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 360 1790 0 0 {name=l247 sig_type=std_logic lab=node6}
C {devices/lab_pin.sym} 360 1850 0 0 {name=l248 sig_type=std_logic lab=node7}
T {R: two units 2.3 percent long, 1.15k} 390 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1820 0 0 {name=RLT w=1e-6 l=8.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1790 0 0 {name=l249 sig_type=std_logic lab=node0}
C {devices/lab_pin.sym} 720 1850 0 0 {name=l250 sig_type=std_logic lab=term}
T {2R termination} 750 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1820 0 0 {name=MDT l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1790 0 1 {name=l251 sig_type=std_logic lab=term}
C {devices/lab_pin.sym} 1100 1850 0 1 {name=l252 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 1820 0 0 {name=l253 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 1820 0 1 {name=l254 sig_type=std_logic lab=vss}
T {always on: a leg at 0, carries no current with pre low} 1110 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1820 0 0 {name=MPP l=0.13u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1790 0 1 {name=l255 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 1850 0 1 {name=l256 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 1420 1820 0 0 {name=l257 sig_type=std_logic lab=preb}
C {devices/lab_pin.sym} 1460 1820 0 1 {name=l258 sig_type=std_logic lab=vdd}
T {same as a leg driver; cuts the string with pre low} 1470 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1820 0 0 {name=RP w=1e-6 l=4.95e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1790 0 0 {name=l259 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 1800 1850 0 0 {name=l260 sig_type=std_logic lab=node7}
T {w=1u l=4.95u: 1.34k, with MPP 1.2 x the ladder source} 1830 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2160 1820 0 0 {name=RQ w=1e-6 l=4.95e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2160 1790 0 0 {name=l261 sig_type=std_logic lab=node7}
C {devices/lab_pin.sym} 2160 1850 0 0 {name=l262 sig_type=std_logic lab=rbot}
T {as RP} 2190 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1820 0 0 {name=MNQ l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 1790 0 1 {name=l263 sig_type=std_logic lab=rbot}
C {devices/lab_pin.sym} 2540 1850 0 1 {name=l264 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2500 1820 0 0 {name=l265 sig_type=std_logic lab=prei}
C {devices/lab_pin.sym} 2540 1820 0 1 {name=l266 sig_type=std_logic lab=vss}
T {same as a leg driver} 2550 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1820 0 0 {name=MNA l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 1790 0 1 {name=l267 sig_type=std_logic lab=passn}
C {devices/lab_pin.sym} 2900 1850 0 1 {name=l268 sig_type=std_logic lab=node7}
C {devices/lab_pin.sym} 2860 1820 0 0 {name=l269 sig_type=std_logic lab=prei}
C {devices/lab_pin.sym} 2900 1820 0 1 {name=l270 sig_type=std_logic lab=vss}
T {ladder to the NMOS side, its leakage goes to a rail} 2910 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 1820 0 0 {name=MPA l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3260 1790 0 1 {name=l271 sig_type=std_logic lab=passn}
C {devices/lab_pin.sym} 3260 1850 0 1 {name=l272 sig_type=std_logic lab=node7}
C {devices/lab_pin.sym} 3220 1820 0 0 {name=l273 sig_type=std_logic lab=preb}
C {devices/lab_pin.sym} 3260 1820 0 1 {name=l274 sig_type=std_logic lab=vdd}
T {pairs with MNA} 3270 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MNB l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l275 sig_type=std_logic lab=passp}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l276 sig_type=std_logic lab=node7}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l277 sig_type=std_logic lab=prei}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l278 sig_type=std_logic lab=vss}
T {ladder to the PMOS side} 30 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2080 0 0 {name=MPB l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 2050 0 1 {name=l279 sig_type=std_logic lab=passp}
C {devices/lab_pin.sym} 380 2110 0 1 {name=l280 sig_type=std_logic lab=node7}
C {devices/lab_pin.sym} 340 2080 0 0 {name=l281 sig_type=std_logic lab=preb}
C {devices/lab_pin.sym} 380 2080 0 1 {name=l282 sig_type=std_logic lab=vdd}
T {40u: the high taps pass here, its leakage goes to a rail} 390 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2080 0 0 {name=MPG l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 2050 0 1 {name=l283 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 2110 0 1 {name=l284 sig_type=std_logic lab=passn}
C {devices/lab_pin.sym} 700 2080 0 0 {name=l285 sig_type=std_logic lab=prei}
C {devices/lab_pin.sym} 740 2080 0 1 {name=l286 sig_type=std_logic lab=vdd}
T {pulls the NMOS side to vdd with pre low} 750 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2080 0 0 {name=MNG l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 2050 0 1 {name=l287 sig_type=std_logic lab=passp}
C {devices/lab_pin.sym} 1100 2110 0 1 {name=l288 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 2080 0 0 {name=l289 sig_type=std_logic lab=preb}
C {devices/lab_pin.sym} 1100 2080 0 1 {name=l290 sig_type=std_logic lab=vss}
T {pulls the PMOS side to vss with pre low} 1110 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2080 0 0 {name=MN6 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 2050 0 1 {name=l291 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1460 2110 0 1 {name=l292 sig_type=std_logic lab=passn}
C {devices/lab_pin.sym} 1420 2080 0 0 {name=l293 sig_type=std_logic lab=prei}
C {devices/lab_pin.sym} 1460 2080 0 1 {name=l294 sig_type=std_logic lab=vss}
T {30u: 300 ns settling on C1 at the low taps} 1470 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2080 0 0 {name=MP6 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2050 0 1 {name=l295 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1820 2110 0 1 {name=l296 sig_type=std_logic lab=passp}
C {devices/lab_pin.sym} 1780 2080 0 0 {name=l297 sig_type=std_logic lab=preb}
C {devices/lab_pin.sym} 1820 2080 0 1 {name=l298 sig_type=std_logic lab=vdd}
T {20u: finishes the high taps; its drain junction is most of the leakage with pre low} 1830 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2080 0 0 {name=MN7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 2050 0 1 {name=l299 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2180 2110 0 1 {name=l300 sig_type=std_logic lab=passn}
C {devices/lab_pin.sym} 2140 2080 0 0 {name=l301 sig_type=std_logic lab=prei}
C {devices/lab_pin.sym} 2180 2080 0 1 {name=l302 sig_type=std_logic lab=vss}
T {4u: C2 only} 2190 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 2080 0 0 {name=MP7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 2050 0 1 {name=l303 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2540 2110 0 1 {name=l304 sig_type=std_logic lab=passp}
C {devices/lab_pin.sym} 2500 2080 0 0 {name=l305 sig_type=std_logic lab=preb}
C {devices/lab_pin.sym} 2540 2080 0 1 {name=l306 sig_type=std_logic lab=vdd}
T {2u: pairs with MN7, small junction} 2550 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2880 2080 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2880 2050 0 0 {name=l307 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2880 2110 0 0 {name=l308 sig_type=std_logic lab=vss}
T {pump and DAC route, 10f} 2910 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3240 2080 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 3240 2050 0 0 {name=l309 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 3240 2110 0 0 {name=l310 sig_type=std_logic lab=vss}
T {route to VCO, 10f} 3270 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2340 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 2310 0 0 {name=l311 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l312 sig_type=std_logic lab=vss}
T {C1 array bus, 5f} 30 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 2340 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 360 2310 0 0 {name=l313 sig_type=std_logic lab=node7}
C {devices/lab_pin.sym} 360 2370 0 0 {name=l314 sig_type=std_logic lab=vss}
T {ladder output, 10f} 390 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 2340 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 720 2310 0 0 {name=l315 sig_type=std_logic lab=passn}
C {devices/lab_pin.sym} 720 2370 0 0 {name=l316 sig_type=std_logic lab=vss}
T {NMOS side of the switches, 10f} 750 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 2340 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1080 2310 0 0 {name=l317 sig_type=std_logic lab=passp}
C {devices/lab_pin.sym} 1080 2370 0 0 {name=l318 sig_type=std_logic lab=vss}
T {PMOS side of the switches, 10f} 1110 2380 0 0 0.2 0.2 {}
T {Third-order passive loop filter with an 8-bit precharge ladder, V(k) = VDD (0.3125 + 0.375 k/256)} -800 -900 0 0 0.3 0.3 {}
T {Junction areas are left to the model (as=0, computed from w and ng)} -800 -870 0 0 0.3 0.3 {}
T {iso high opens C1 to vss and R3 from vcp, so C2 alone holds vcp and vctrl sees no switch} -800 -840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MPI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l1001 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l1002 sig_type=std_logic lab=isob}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l1003 sig_type=std_logic lab=iso}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l1004 sig_type=std_logic lab=vdd}
T {iso inverter, drives the NMOS gates} 30 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2600 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 2570 0 1 {name=l1005 sig_type=std_logic lab=isob}
C {devices/lab_pin.sym} 380 2630 0 1 {name=l1006 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 2600 0 0 {name=l1007 sig_type=std_logic lab=iso}
C {devices/lab_pin.sym} 380 2600 0 1 {name=l1008 sig_type=std_logic lab=vss}
T {iso inverter} 390 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2600 0 0 {name=MPI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 2570 0 1 {name=l1009 sig_type=std_logic lab=iso}
C {devices/lab_pin.sym} 740 2630 0 1 {name=l1010 sig_type=std_logic lab=isoi}
C {devices/lab_pin.sym} 700 2600 0 0 {name=l1011 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 2600 0 1 {name=l1012 sig_type=std_logic lab=vdd}
T {always-on pass gate: isoi switches with isob, so the NMOS and PMOS charges cancel} 750 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2600 0 0 {name=MNI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 2570 0 1 {name=l1013 sig_type=std_logic lab=iso}
C {devices/lab_pin.sym} 1100 2630 0 1 {name=l1014 sig_type=std_logic lab=isoi}
C {devices/lab_pin.sym} 1060 2600 0 0 {name=l1015 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 2600 0 1 {name=l1016 sig_type=std_logic lab=vss}
T {pass gate with MPI2} 1110 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2600 0 0 {name=MCB l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 2570 0 1 {name=l1017 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 1460 2630 0 1 {name=l1018 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 2600 0 0 {name=l1019 sig_type=std_logic lab=isob}
C {devices/lab_pin.sym} 1460 2600 0 1 {name=l1020 sig_type=std_logic lab=vss}
T {C1 iso switch, 67 to 108 Ohm over corners, under 1.1 percent of R1} 1470 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2600 0 0 {name=MCD l=0.13u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2570 0 1 {name=l1021 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 1820 2630 0 1 {name=l1022 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 1780 2600 0 0 {name=l1023 sig_type=std_logic lab=isod}
C {devices/lab_pin.sym} 1820 2600 0 1 {name=l1024 sig_type=std_logic lab=vss}
T {takes back the part of the MCB charge that lands on cb, sized by the step run} 1830 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2600 0 0 {name=MNS3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 2570 0 1 {name=l1025 sig_type=std_logic lab=r3a}
C {devices/lab_pin.sym} 2180 2630 0 1 {name=l1026 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2140 2600 0 0 {name=l1027 sig_type=std_logic lab=isob}
C {devices/lab_pin.sym} 2180 2600 0 1 {name=l1028 sig_type=std_logic lab=vss}
T {R3 iso switch at the vcp end, half its charge lands on C2 while az is high} 2190 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 2600 0 0 {name=MPS3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 2570 0 1 {name=l1029 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2540 2630 0 1 {name=l1030 sig_type=std_logic lab=r3a}
C {devices/lab_pin.sym} 2500 2600 0 0 {name=l1031 sig_type=std_logic lab=isoi}
C {devices/lab_pin.sym} 2540 2600 0 1 {name=l1032 sig_type=std_logic lab=vdd}
T {pairs with MNS3} 2550 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 2600 0 0 {name=MND3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 2570 0 1 {name=l1033 sig_type=std_logic lab=r3a}
C {devices/lab_pin.sym} 2900 2630 0 1 {name=l1034 sig_type=std_logic lab=r3a}
C {devices/lab_pin.sym} 2860 2600 0 0 {name=l1035 sig_type=std_logic lab=isod}
C {devices/lab_pin.sym} 2900 2600 0 1 {name=l1036 sig_type=std_logic lab=vss}
T {half-size dummy on r3a, turns on after MNS3 is off} 2910 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 2600 0 0 {name=MPD3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3260 2570 0 1 {name=l1037 sig_type=std_logic lab=r3a}
C {devices/lab_pin.sym} 3260 2630 0 1 {name=l1038 sig_type=std_logic lab=r3a}
C {devices/lab_pin.sym} 3220 2600 0 0 {name=l1039 sig_type=std_logic lab=isodb}
C {devices/lab_pin.sym} 3260 2600 0 1 {name=l1040 sig_type=std_logic lab=vdd}
T {half-size dummy for MPS3 on r3a} 3270 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2860 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 2830 0 0 {name=l1041 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 0 2890 0 0 {name=l1042 sig_type=std_logic lab=vss}
T {C1 top plate to switch, 5f} 30 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 2860 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 360 2830 0 0 {name=l1043 sig_type=std_logic lab=r3a}
C {devices/lab_pin.sym} 360 2890 0 0 {name=l1044 sig_type=std_logic lab=vss}
T {switch to R3, 3f} 390 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 2860 0 0 {name=CW9 model=cparasitic C=270f spiceprefix=X}
C {devices/lab_pin.sym} 720 2830 0 0 {name=l1045 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 720 2890 0 0 {name=l1046 sig_type=std_logic lab=vss}
T {Metal5 plate of C1 to substrate, 38000 um2 at 7.1 aF/um2} 750 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2860 0 0 {name=MPI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 2830 0 1 {name=l1100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 2890 0 1 {name=l1101 sig_type=std_logic lab=isod}
C {devices/lab_pin.sym} 1060 2860 0 0 {name=l1102 sig_type=std_logic lab=isob}
C {devices/lab_pin.sym} 1100 2860 0 1 {name=l1103 sig_type=std_logic lab=vdd}
T {isob inverter: the dummies turn on after the switches are off} 1110 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2860 0 0 {name=MNI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 2830 0 1 {name=l1104 sig_type=std_logic lab=isod}
C {devices/lab_pin.sym} 1460 2890 0 1 {name=l1105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 2860 0 0 {name=l1106 sig_type=std_logic lab=isob}
C {devices/lab_pin.sym} 1460 2860 0 1 {name=l1107 sig_type=std_logic lab=vss}
T {isob inverter} 1470 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2860 0 0 {name=MPI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2830 0 1 {name=l1108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 2890 0 1 {name=l1109 sig_type=std_logic lab=isodb}
C {devices/lab_pin.sym} 1780 2860 0 0 {name=l1110 sig_type=std_logic lab=isoi}
C {devices/lab_pin.sym} 1820 2860 0 1 {name=l1111 sig_type=std_logic lab=vdd}
T {isoi inverter for the PMOS dummy} 1830 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2860 0 0 {name=MNI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 2830 0 1 {name=l1112 sig_type=std_logic lab=isodb}
C {devices/lab_pin.sym} 2180 2890 0 1 {name=l1113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 2860 0 0 {name=l1114 sig_type=std_logic lab=isoi}
C {devices/lab_pin.sym} 2180 2860 0 1 {name=l1115 sig_type=std_logic lab=vss}
T {isoi inverter} 2190 2900 0 0 0.2 0.2 {}
