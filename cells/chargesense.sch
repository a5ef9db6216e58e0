v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -800 -580 0 0 {name=p1 lab=vcp}
C {devices/ipin.sym} -800 -560 0 0 {name=p2 lab=az}
C {devices/ipin.sym} -800 -540 0 0 {name=p3 lab=strobe}
C {devices/opin.sym} -800 -520 0 0 {name=p4 lab=residue}
C {devices/iopin.sym} -800 -500 0 0 {name=p5 lab=ib_cmp}
C {devices/iopin.sym} -800 -480 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -800 -460 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ib_cmp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ib_cmp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {diode for the 5 uA of ib_cmp, two units} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MBM l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 380 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 0 0 0 {name=l7 sig_type=std_logic lab=ib_cmp}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {one unit, 2.5 uA into the PMOS diode} 390 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MBP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 30 0 1 {name=l10 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 700 0 0 0 {name=l11 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {PMOS diode, unit of the stage loads} 750 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=CPB model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l13 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {150 fF: holds pb against the kick of the load drains} 1110 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MPX l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l16 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l17 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {weak: with CX sets Td, about 1.3 ns at tt, short so the decision comes before the next edge's pump at 500 MHz} 1470 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l19 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l21 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l22 sig_type=std_logic lab=vss}
T {empties xd while the strobe is high} 1830 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2160 0 0 0 {name=CX model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2160 -30 0 0 {name=l23 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 2160 30 0 0 {name=l24 sig_type=std_logic lab=vss}
T {sets Td with MPX} 2190 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=MPDL6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2540 30 0 1 {name=l26 sig_type=std_logic lab=sdl}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l27 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {decision clock sdl} 2550 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 0 0 0 {name=MNDL6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 -30 0 1 {name=l29 sig_type=std_logic lab=sdl}
C {devices/lab_pin.sym} 2900 30 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2860 0 0 0 {name=l31 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 2900 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {decision clock sdl} 2910 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 0 0 0 {name=MPSRP1a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3260 -30 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3260 30 0 1 {name=l34 sig_type=std_logic lab=armb_x}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l35 sig_type=std_logic lab=sdl}
C {devices/lab_pin.sym} 3260 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {SR latch, set once the strobe is high} 3270 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPSRP1b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l37 sig_type=std_logic lab=armb_x}
C {devices/lab_pin.sym} 20 290 0 1 {name=l38 sig_type=std_logic lab=armb}
C {devices/lab_pin.sym} -20 260 0 0 {name=l39 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 20 260 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {SR latch, set once the strobe is high} 30 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 260 0 0 {name=MNSRP1a l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 230 0 1 {name=l41 sig_type=std_logic lab=armb}
C {devices/lab_pin.sym} 380 290 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 260 0 0 {name=l43 sig_type=std_logic lab=sdl}
C {devices/lab_pin.sym} 380 260 0 1 {name=l44 sig_type=std_logic lab=vss}
T {SR latch, set once the strobe is high} 390 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=MNSRP1b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 230 0 1 {name=l45 sig_type=std_logic lab=armb}
C {devices/lab_pin.sym} 740 290 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 260 0 0 {name=l47 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 740 260 0 1 {name=l48 sig_type=std_logic lab=vss}
T {SR latch, set once the strobe is high} 750 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 260 0 0 {name=MPSRP2a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 290 0 1 {name=l50 sig_type=std_logic lab=arm_x}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l51 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 1100 260 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {SR latch, cleared by az} 1110 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 260 0 0 {name=MPSRP2b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l53 sig_type=std_logic lab=arm_x}
C {devices/lab_pin.sym} 1460 290 0 1 {name=l54 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l55 sig_type=std_logic lab=armb}
C {devices/lab_pin.sym} 1460 260 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {SR latch, cleared by az} 1470 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=MNSRP2a l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l57 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l59 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l60 sig_type=std_logic lab=vss}
T {SR latch, cleared by az} 1830 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 260 0 0 {name=MNSRP2b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 230 0 1 {name=l61 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 2180 290 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 260 0 0 {name=l63 sig_type=std_logic lab=armb}
C {devices/lab_pin.sym} 2180 260 0 1 {name=l64 sig_type=std_logic lab=vss}
T {SR latch, cleared by az} 2190 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 260 0 0 {name=MPCLRa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 230 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2540 290 0 1 {name=l66 sig_type=std_logic lab=clr_x}
C {devices/lab_pin.sym} 2500 260 0 0 {name=l67 sig_type=std_logic lab=armb}
C {devices/lab_pin.sym} 2540 260 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {clears q once sdl has fallen} 2550 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 260 0 0 {name=MPCLRb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 230 0 1 {name=l69 sig_type=std_logic lab=clr_x}
C {devices/lab_pin.sym} 2900 290 0 1 {name=l70 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 2860 260 0 0 {name=l71 sig_type=std_logic lab=sdl}
C {devices/lab_pin.sym} 2900 260 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {clears q once sdl has fallen} 2910 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 260 0 0 {name=MNCLRa l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3260 230 0 1 {name=l73 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 3260 290 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 260 0 0 {name=l75 sig_type=std_logic lab=armb}
C {devices/lab_pin.sym} 3260 260 0 1 {name=l76 sig_type=std_logic lab=vss}
T {clears q once sdl has fallen} 3270 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNCLRb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l77 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 20 550 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 520 0 0 {name=l79 sig_type=std_logic lab=sdl}
C {devices/lab_pin.sym} 20 520 0 1 {name=l80 sig_type=std_logic lab=vss}
T {clears q once sdl has fallen} 30 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 520 0 0 {name=MPSR1a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 490 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 550 0 1 {name=l82 sig_type=std_logic lab=q_x}
C {devices/lab_pin.sym} 340 520 0 0 {name=l83 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 380 520 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {SR latch q: set by az, cleared after the decision} 390 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 520 0 0 {name=MPSR1b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 490 0 1 {name=l85 sig_type=std_logic lab=q_x}
C {devices/lab_pin.sym} 740 550 0 1 {name=l86 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 700 520 0 0 {name=l87 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 740 520 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {SR latch q: set by az, cleared after the decision} 750 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 520 0 0 {name=MNSR1a l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 490 0 1 {name=l89 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1100 550 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 520 0 0 {name=l91 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 1100 520 0 1 {name=l92 sig_type=std_logic lab=vss}
T {SR latch q: set by az, cleared after the decision} 1110 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 520 0 0 {name=MNSR1b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 490 0 1 {name=l93 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1460 550 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l95 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1460 520 0 1 {name=l96 sig_type=std_logic lab=vss}
T {SR latch q: set by az, cleared after the decision} 1470 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 520 0 0 {name=MPSR2a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l98 sig_type=std_logic lab=qb_x}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l99 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {SR latch} 1830 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 520 0 0 {name=MPSR2b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 490 0 1 {name=l101 sig_type=std_logic lab=qb_x}
C {devices/lab_pin.sym} 2180 550 0 1 {name=l102 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2140 520 0 0 {name=l103 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2180 520 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {SR latch} 2190 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 520 0 0 {name=MNSR2a l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 490 0 1 {name=l105 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2540 550 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2500 520 0 0 {name=l107 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 2540 520 0 1 {name=l108 sig_type=std_logic lab=vss}
T {SR latch} 2550 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 520 0 0 {name=MNSR2b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 490 0 1 {name=l109 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2900 550 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2860 520 0 0 {name=l111 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2900 520 0 1 {name=l112 sig_type=std_logic lab=vss}
T {SR latch} 2910 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 520 0 0 {name=MPWINa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3260 490 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3260 550 0 1 {name=l114 sig_type=std_logic lab=hold_x}
C {devices/lab_pin.sym} 3220 520 0 0 {name=l115 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 3260 520 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {hold: from az fall to the decision} 3270 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPWINb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l117 sig_type=std_logic lab=hold_x}
C {devices/lab_pin.sym} 20 810 0 1 {name=l118 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} -20 780 0 0 {name=l119 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 20 780 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {hold: from az fall to the decision} 30 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 780 0 0 {name=MNWINa l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 750 0 1 {name=l121 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 380 810 0 1 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 780 0 0 {name=l123 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 380 780 0 1 {name=l124 sig_type=std_logic lab=vss}
T {hold: from az fall to the decision} 390 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 780 0 0 {name=MNWINb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 750 0 1 {name=l125 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 740 810 0 1 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 780 0 0 {name=l127 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 740 780 0 1 {name=l128 sig_type=std_logic lab=vss}
T {hold: from az fall to the decision} 750 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 780 0 0 {name=MPZN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 750 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 810 0 1 {name=l130 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 1060 780 0 0 {name=l131 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1100 780 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {weak: slow zn fall, so the stages take back part of the switch charge} 1110 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 780 0 0 {name=MNZN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 750 0 1 {name=l133 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 1460 810 0 1 {name=l134 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 780 0 0 {name=l135 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1460 780 0 1 {name=l136 sig_type=std_logic lab=vss}
T {weak: slow zn fall, so the stages take back part of the switch charge} 1470 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 780 0 0 {name=MNZD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l137 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l138 sig_type=std_logic lab=zd}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l140 sig_type=std_logic lab=vss}
T {always-on pass gate: zd switches with zn for the dummies} 1830 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 780 0 0 {name=MPZD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 750 0 1 {name=l141 sig_type=std_logic lab=zd}
C {devices/lab_pin.sym} 2180 810 0 1 {name=l142 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2140 780 0 0 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 780 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {always-on pass gate: zd switches with zn for the dummies} 2190 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 780 0 0 {name=MPSMPa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 750 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2540 810 0 1 {name=l146 sig_type=std_logic lab=sx_x}
C {devices/lab_pin.sym} 2500 780 0 0 {name=l147 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 2540 780 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {input switch on from az rise to the decision} 2550 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 780 0 0 {name=MPSMPb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 750 0 1 {name=l149 sig_type=std_logic lab=sx_x}
C {devices/lab_pin.sym} 2900 810 0 1 {name=l150 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 2860 780 0 0 {name=l151 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2900 780 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {input switch on from az rise to the decision} 2910 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 780 0 0 {name=MNSMPa l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3260 750 0 1 {name=l153 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 3260 810 0 1 {name=l154 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 780 0 0 {name=l155 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 3260 780 0 1 {name=l156 sig_type=std_logic lab=vss}
T {input switch on from az rise to the decision} 3270 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MNSMPb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l157 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l158 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l159 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l160 sig_type=std_logic lab=vss}
T {input switch on from az rise to the decision} 30 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1040 0 0 {name=MPSN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1010 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1070 0 1 {name=l162 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 340 1040 0 0 {name=l163 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 380 1040 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {input switch NMOS gate} 390 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1040 0 0 {name=MNSN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1010 0 1 {name=l165 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 740 1070 0 1 {name=l166 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l167 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 740 1040 0 1 {name=l168 sig_type=std_logic lab=vss}
T {input switch NMOS gate} 750 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1040 0 0 {name=MNSP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1010 0 1 {name=l169 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 1100 1070 0 1 {name=l170 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1060 1040 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 1040 0 1 {name=l172 sig_type=std_logic lab=vss}
T {always-on pass gate: sp switches with sn} 1110 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1040 0 0 {name=MPSP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1010 0 1 {name=l173 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1460 1070 0 1 {name=l174 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 1420 1040 0 0 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 1040 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {always-on pass gate: sp switches with sn} 1470 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1040 0 0 {name=MNSI l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l177 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l178 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l179 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1820 1040 0 1 {name=l180 sig_type=std_logic lab=vss}
T {input switch, 2u: open between samples, when vcp carries the pump pulses} 1830 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1040 0 0 {name=MPSI l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 1010 0 1 {name=l181 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 2180 1070 0 1 {name=l182 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2140 1040 0 0 {name=l183 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2180 1040 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {input switch, 2u: open between samples, when vcp carries the pump pulses} 2190 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 1040 0 0 {name=CC1 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1010 0 0 {name=l185 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 2520 1070 0 0 {name=l186 sig_type=std_logic lab=vs}
T {60 fF, top plate on g1: large against g1 for gain and switch charge} 2550 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1040 0 0 {name=MA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 1010 0 1 {name=l187 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2900 1070 0 1 {name=l188 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2860 1040 0 0 {name=l189 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 2900 1040 0 1 {name=l190 sig_type=std_logic lab=vss}
T {stage 1 input, weak inversion for gm} 2910 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 1040 0 0 {name=ML1 l=0.3u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3260 1010 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3260 1070 0 1 {name=l192 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 3220 1040 0 0 {name=l193 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 3260 1040 0 1 {name=l194 sig_type=std_logic lab=vdd}
T {two units, 5 uA} 3270 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MD1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l196 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l197 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l198 sig_type=std_logic lab=vdd}
T {diode in parallel: gain about 6, fast recovery} 30 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1300 0 0 {name=MZ1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1270 0 1 {name=l199 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 380 1330 0 1 {name=l200 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 340 1300 0 0 {name=l201 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 380 1300 0 1 {name=l202 sig_type=std_logic lab=vss}
T {zeroing switch, small for charge; g1 near 0.5 V gives it 0.7 V of drive} 390 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1300 0 0 {name=MZD1 l=0.15u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1270 0 1 {name=l203 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 740 1330 0 1 {name=l204 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l205 sig_type=std_logic lab=zd}
C {devices/lab_pin.sym} 740 1300 0 1 {name=l206 sig_type=std_logic lab=vss}
T {dummy of MZ1; 0.15u, since 0.2u left the threshold at -1.3 mV at tt with the present filter} 750 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 1300 0 0 {name=CC2 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1270 0 0 {name=l207 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1080 1330 0 0 {name=l208 sig_type=std_logic lab=o1}
T {20 fF coupling, large against the next gate} 1110 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1300 0 0 {name=MZ2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1270 0 1 {name=l209 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1460 1330 0 1 {name=l210 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l211 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 1460 1300 0 1 {name=l212 sig_type=std_logic lab=vss}
T {zeroing switch} 1470 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1300 0 0 {name=MZD2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l213 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l214 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l215 sig_type=std_logic lab=zd}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l216 sig_type=std_logic lab=vss}
T {half-size dummy} 1830 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1300 0 0 {name=MA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 1270 0 1 {name=l217 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 2180 1330 0 1 {name=l218 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 1300 0 0 {name=l219 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 2180 1300 0 1 {name=l220 sig_type=std_logic lab=vss}
T {stage 2 input} 2190 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1300 0 0 {name=ML2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 1270 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2540 1330 0 1 {name=l222 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 2500 1300 0 0 {name=l223 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2540 1300 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {one unit, 2.5 uA} 2550 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 1300 0 0 {name=MD2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 1270 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2900 1330 0 1 {name=l226 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 2860 1300 0 0 {name=l227 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 2900 1300 0 1 {name=l228 sig_type=std_logic lab=vdd}
T {diode: clamps the swing so the stage recovers within Td} 2910 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3240 1300 0 0 {name=CC3 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3240 1270 0 0 {name=l229 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 3240 1330 0 0 {name=l230 sig_type=std_logic lab=o2}
T {20 fF coupling, large against the next gate} 3270 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MZ3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l231 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l232 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l233 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l234 sig_type=std_logic lab=vss}
T {zeroing switch} 30 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1560 0 0 {name=MZD3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1530 0 1 {name=l235 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 380 1590 0 1 {name=l236 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 340 1560 0 0 {name=l237 sig_type=std_logic lab=zd}
C {devices/lab_pin.sym} 380 1560 0 1 {name=l238 sig_type=std_logic lab=vss}
T {half-size dummy} 390 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1560 0 0 {name=MA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1530 0 1 {name=l239 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 740 1590 0 1 {name=l240 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 1560 0 0 {name=l241 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 740 1560 0 1 {name=l242 sig_type=std_logic lab=vss}
T {stage 3 input} 750 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1560 0 0 {name=ML3 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1530 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 1590 0 1 {name=l244 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 1060 1560 0 0 {name=l245 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1100 1560 0 1 {name=l246 sig_type=std_logic lab=vdd}
T {one unit, 2.5 uA} 1110 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1560 0 0 {name=MD3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1530 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 1590 0 1 {name=l248 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 1420 1560 0 0 {name=l249 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 1460 1560 0 1 {name=l250 sig_type=std_logic lab=vdd}
T {diode: clamps the swing so the stage recovers within Td} 1470 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1560 0 0 {name=CC4 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1530 0 0 {name=l251 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 1800 1590 0 0 {name=l252 sig_type=std_logic lab=o3}
T {20 fF coupling, large against the next gate} 1830 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1560 0 0 {name=MZ4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 1530 0 1 {name=l253 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 2180 1590 0 1 {name=l254 sig_type=std_logic lab=o4}
C {devices/lab_pin.sym} 2140 1560 0 0 {name=l255 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 2180 1560 0 1 {name=l256 sig_type=std_logic lab=vss}
T {zeroing switch} 2190 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1560 0 0 {name=MZD4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 1530 0 1 {name=l257 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 2540 1590 0 1 {name=l258 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 2500 1560 0 0 {name=l259 sig_type=std_logic lab=zd}
C {devices/lab_pin.sym} 2540 1560 0 1 {name=l260 sig_type=std_logic lab=vss}
T {half-size dummy} 2550 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1560 0 0 {name=MA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 1530 0 1 {name=l261 sig_type=std_logic lab=o4}
C {devices/lab_pin.sym} 2900 1590 0 1 {name=l262 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2860 1560 0 0 {name=l263 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 2900 1560 0 1 {name=l264 sig_type=std_logic lab=vss}
T {stage 4 input} 2910 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 1560 0 0 {name=ML4 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3260 1530 0 1 {name=l265 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3260 1590 0 1 {name=l266 sig_type=std_logic lab=o4}
C {devices/lab_pin.sym} 3220 1560 0 0 {name=l267 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 3260 1560 0 1 {name=l268 sig_type=std_logic lab=vdd}
T {one unit, 2.5 uA} 3270 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MD4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l269 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l270 sig_type=std_logic lab=o4}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l271 sig_type=std_logic lab=o4}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l272 sig_type=std_logic lab=vdd}
T {diode: clamps the swing so the stage recovers within Td} 30 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1820 0 0 {name=MA5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1790 0 1 {name=l273 sig_type=std_logic lab=o5}
C {devices/lab_pin.sym} 380 1850 0 1 {name=l274 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 1820 0 0 {name=l275 sig_type=std_logic lab=o4}
C {devices/lab_pin.sym} 380 1820 0 1 {name=l276 sig_type=std_logic lab=vss}
T {copy of stage 4, so its threshold sits at stage 4's zero} 390 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1820 0 0 {name=ML5 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1790 0 1 {name=l277 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 1850 0 1 {name=l278 sig_type=std_logic lab=o5}
C {devices/lab_pin.sym} 700 1820 0 0 {name=l279 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 740 1820 0 1 {name=l280 sig_type=std_logic lab=vdd}
T {one unit, 2.5 uA} 750 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1820 0 0 {name=MD5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1790 0 1 {name=l281 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 1850 0 1 {name=l282 sig_type=std_logic lab=o5}
C {devices/lab_pin.sym} 1060 1820 0 0 {name=l283 sig_type=std_logic lab=o5}
C {devices/lab_pin.sym} 1100 1820 0 1 {name=l284 sig_type=std_logic lab=vdd}
T {diode: clamps the swing so the stage recovers within Td} 1110 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1820 0 0 {name=MA6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1790 0 1 {name=l285 sig_type=std_logic lab=o6}
C {devices/lab_pin.sym} 1460 1850 0 1 {name=l286 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1820 0 0 {name=l287 sig_type=std_logic lab=o5}
C {devices/lab_pin.sym} 1460 1820 0 1 {name=l288 sig_type=std_logic lab=vss}
T {copy of stage 4, so its threshold sits at stage 4's zero} 1470 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1820 0 0 {name=ML6 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1790 0 1 {name=l289 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 1850 0 1 {name=l290 sig_type=std_logic lab=o6}
C {devices/lab_pin.sym} 1780 1820 0 0 {name=l291 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1820 1820 0 1 {name=l292 sig_type=std_logic lab=vdd}
T {one unit, 2.5 uA} 1830 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1820 0 0 {name=MD6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 1790 0 1 {name=l293 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 1850 0 1 {name=l294 sig_type=std_logic lab=o6}
C {devices/lab_pin.sym} 2140 1820 0 0 {name=l295 sig_type=std_logic lab=o6}
C {devices/lab_pin.sym} 2180 1820 0 1 {name=l296 sig_type=std_logic lab=vdd}
T {diode: clamps the swing so the stage recovers within Td} 2190 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1820 0 0 {name=MPCK1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 1790 0 1 {name=l297 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2540 1850 0 1 {name=l298 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2500 1820 0 0 {name=l299 sig_type=std_logic lab=sdl}
C {devices/lab_pin.sym} 2540 1820 0 1 {name=l300 sig_type=std_logic lab=vdd}
T {flop clock} 2550 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1820 0 0 {name=MNCK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 1790 0 1 {name=l301 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2900 1850 0 1 {name=l302 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2860 1820 0 0 {name=l303 sig_type=std_logic lab=sdl}
C {devices/lab_pin.sym} 2900 1820 0 1 {name=l304 sig_type=std_logic lab=vss}
T {flop clock} 2910 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 1820 0 0 {name=MPCK2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3260 1790 0 1 {name=l305 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3260 1850 0 1 {name=l306 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 3220 1820 0 0 {name=l307 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 3260 1820 0 1 {name=l308 sig_type=std_logic lab=vdd}
T {flop clock} 3270 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MNCK2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l309 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l310 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l311 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l312 sig_type=std_logic lab=vss}
T {flop clock} 30 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2080 0 0 {name=MNT1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 2050 0 1 {name=l313 sig_type=std_logic lab=o6}
C {devices/lab_pin.sym} 380 2110 0 1 {name=l314 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 340 2080 0 0 {name=l315 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 380 2080 0 1 {name=l316 sig_type=std_logic lab=vss}
T {master, open while sdl is high} 390 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2080 0 0 {name=MPT1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 2050 0 1 {name=l317 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 740 2110 0 1 {name=l318 sig_type=std_logic lab=o6}
C {devices/lab_pin.sym} 700 2080 0 0 {name=l319 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 740 2080 0 1 {name=l320 sig_type=std_logic lab=vdd}
T {master, open while sdl is high} 750 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2080 0 0 {name=MPM1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 2050 0 1 {name=l321 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 2110 0 1 {name=l322 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1060 2080 0 0 {name=l323 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1100 2080 0 1 {name=l324 sig_type=std_logic lab=vdd}
T {master} 1110 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2080 0 0 {name=MNM1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 2050 0 1 {name=l325 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1460 2110 0 1 {name=l326 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 2080 0 0 {name=l327 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1460 2080 0 1 {name=l328 sig_type=std_logic lab=vss}
T {master} 1470 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2080 0 0 {name=MPM2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2050 0 1 {name=l329 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 2110 0 1 {name=l330 sig_type=std_logic lab=mf}
C {devices/lab_pin.sym} 1780 2080 0 0 {name=l331 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1820 2080 0 1 {name=l332 sig_type=std_logic lab=vdd}
T {master keeper} 1830 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2080 0 0 {name=MNM2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 2050 0 1 {name=l333 sig_type=std_logic lab=mf}
C {devices/lab_pin.sym} 2180 2110 0 1 {name=l334 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 2080 0 0 {name=l335 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 2180 2080 0 1 {name=l336 sig_type=std_logic lab=vss}
T {master keeper} 2190 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 2080 0 0 {name=MNT2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 2050 0 1 {name=l337 sig_type=std_logic lab=mf}
C {devices/lab_pin.sym} 2540 2110 0 1 {name=l338 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 2500 2080 0 0 {name=l339 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2540 2080 0 1 {name=l340 sig_type=std_logic lab=vss}
T {master keeper} 2550 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 2080 0 0 {name=MPT2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 2050 0 1 {name=l341 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 2900 2110 0 1 {name=l342 sig_type=std_logic lab=mf}
C {devices/lab_pin.sym} 2860 2080 0 0 {name=l343 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2900 2080 0 1 {name=l344 sig_type=std_logic lab=vdd}
T {master keeper} 2910 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 2080 0 0 {name=MNT3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3260 2050 0 1 {name=l345 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 3260 2110 0 1 {name=l346 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 3220 2080 0 0 {name=l347 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 3260 2080 0 1 {name=l348 sig_type=std_logic lab=vss}
T {slave} 3270 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=MPT3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l349 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l350 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l351 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l352 sig_type=std_logic lab=vdd}
T {slave} 30 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2340 0 0 {name=MPS1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 2310 0 1 {name=l353 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 2370 0 1 {name=l354 sig_type=std_logic lab=residue}
C {devices/lab_pin.sym} 340 2340 0 0 {name=l355 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 380 2340 0 1 {name=l356 sig_type=std_logic lab=vdd}
T {output} 390 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2340 0 0 {name=MNS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 2310 0 1 {name=l357 sig_type=std_logic lab=residue}
C {devices/lab_pin.sym} 740 2370 0 1 {name=l358 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 2340 0 0 {name=l359 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 740 2340 0 1 {name=l360 sig_type=std_logic lab=vss}
T {output} 750 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2340 0 0 {name=MPS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 2310 0 1 {name=l361 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 2370 0 1 {name=l362 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} 1060 2340 0 0 {name=l363 sig_type=std_logic lab=residue}
C {devices/lab_pin.sym} 1100 2340 0 1 {name=l364 sig_type=std_logic lab=vdd}
T {slave keeper} 1110 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2340 0 0 {name=MNS2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 2310 0 1 {name=l365 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} 1460 2370 0 1 {name=l366 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 2340 0 0 {name=l367 sig_type=std_logic lab=residue}
C {devices/lab_pin.sym} 1460 2340 0 1 {name=l368 sig_type=std_logic lab=vss}
T {slave keeper} 1470 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2340 0 0 {name=MNT4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2310 0 1 {name=l369 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} 1820 2370 0 1 {name=l370 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 1780 2340 0 0 {name=l371 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1820 2340 0 1 {name=l372 sig_type=std_logic lab=vss}
T {slave keeper} 1830 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 2340 0 0 {name=MPT4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 2310 0 1 {name=l373 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 2180 2370 0 1 {name=l374 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} 2140 2340 0 0 {name=l375 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2180 2340 0 1 {name=l376 sig_type=std_logic lab=vdd}
T {slave keeper} 2190 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 2340 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2520 2310 0 0 {name=l377 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 2520 2370 0 0 {name=l378 sig_type=std_logic lab=vss}
T {wire} 2550 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2880 2340 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 2880 2310 0 0 {name=l379 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 2880 2370 0 0 {name=l380 sig_type=std_logic lab=vss}
T {wire} 2910 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3240 2340 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 3240 2310 0 0 {name=l381 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 3240 2370 0 0 {name=l382 sig_type=std_logic lab=vss}
T {wire} 3270 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2600 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 2570 0 0 {name=l383 sig_type=std_logic lab=residue}
C {devices/lab_pin.sym} 0 2630 0 0 {name=l384 sig_type=std_logic lab=vss}
T {wire} 30 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 2600 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 360 2570 0 0 {name=l385 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 360 2630 0 0 {name=l386 sig_type=std_logic lab=vss}
T {wire} 390 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 2600 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 720 2570 0 0 {name=l387 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 720 2630 0 0 {name=l388 sig_type=std_logic lab=vss}
T {wire} 750 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 2600 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1080 2570 0 0 {name=l389 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 1080 2630 0 0 {name=l390 sig_type=std_logic lab=vss}
T {wire} 1110 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1440 2600 0 0 {name=RK w=0.5e-6 l=34e-6 model=rhigh body=vss b=9 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 2570 0 0 {name=l391 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1440 2630 0 0 {name=l392 sig_type=std_logic lab=vs}
T {keeper, about 1 MOhm: holds vs at vcp's mean while the input switch is open, because a floating vs drifted to 1 V at 125 C and az could not zero the step in two periods} 1470 2640 0 0 0.2 0.2 {}
T {Auto-zeroed comparator on vcp, zeroed while az is high, decided on the falling edge of sdl, Td after the strobe falls} -800 -900 0 0 0.3 0.3 {}
T {Junction areas are left to the model (as=0, computed from w and ng)} -800 -870 0 0 0.3 0.3 {}
