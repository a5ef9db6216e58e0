v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=modin}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=p}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=rst}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=clkout}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=modout}
C {devices/opin.sym} -400 -360 0 0 {name=p7 lab=modout_n}
C {devices/iopin.sym} -400 -320 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPF0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=yf1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=clkout}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {3-high PMOS stack} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MPF1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 lab=yf1}
C {devices/lab_pin.sym} 340 30 0 0 {name=l6 lab=yf2}
C {devices/lab_pin.sym} 300 0 0 0 {name=l7 lab=modout}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
T {3-high PMOS stack} 300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MPF2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l9 lab=yf1}
C {devices/lab_pin.sym} 660 30 0 0 {name=l10 lab=yf2}
C {devices/lab_pin.sym} 620 0 0 0 {name=l11 lab=p}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
T {3-high PMOS stack} 620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MPF5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l13 lab=yf2}
C {devices/lab_pin.sym} 980 30 0 0 {name=l14 lab=n1f}
C {devices/lab_pin.sym} 940 0 0 0 {name=l15 lab=clk}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
T {3-high PMOS stack} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MNF0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l17 lab=n1f}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l19 lab=clkout}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
T {single pull-down} 1260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNF1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l21 lab=n1f}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l22 lab=xf}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l23 lab=modout}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {2 in series} 1580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=MNF6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l25 lab=xf}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l27 lab=p}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l28 lab=vss}
T {2 in series} 1900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=MPF3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 -30 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 2260 30 0 0 {name=l30 lab=n2F}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l31 lab=clk}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l32 lab=vdd}
T {precharge, sized to refill n2 in half a period} 2220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNF2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l33 lab=n2F}
C {devices/lab_pin.sym} 20 290 0 0 {name=l34 lab=x2F}
C {devices/lab_pin.sym} -20 260 0 0 {name=l35 lab=n1f}
C {devices/lab_pin.sym} 20 260 0 0 {name=l36 lab=vss}
T {evaluate stack, fast fall limits output glitch} -20 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=MNF3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 230 0 0 {name=l37 lab=x2F}
C {devices/lab_pin.sym} 340 290 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 300 260 0 0 {name=l39 lab=clk}
C {devices/lab_pin.sym} 340 260 0 0 {name=l40 lab=vss}
T {evaluate stack, fast fall limits output glitch} 300 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=MPF4 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 230 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 660 290 0 0 {name=l42 lab=clkout}
C {devices/lab_pin.sym} 620 260 0 0 {name=l43 lab=n2F}
C {devices/lab_pin.sym} 660 260 0 0 {name=l44 lab=vdd}
T {output pull-up into next cell clock load} 620 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=MNF4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 230 0 0 {name=l45 lab=clkout}
C {devices/lab_pin.sym} 980 290 0 0 {name=l46 lab=x3F}
C {devices/lab_pin.sym} 940 260 0 0 {name=l47 lab=clk}
C {devices/lab_pin.sym} 980 260 0 0 {name=l48 lab=vss}
T {output stack, 2 in series} 940 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=MNF5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l49 lab=x3F}
C {devices/lab_pin.sym} 1300 290 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l51 lab=n2F}
C {devices/lab_pin.sym} 1300 260 0 0 {name=l52 lab=vss}
T {output stack, 2 in series} 1260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=MPE0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l54 lab=ye}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l55 lab=modin}
C {devices/lab_pin.sym} 1620 260 0 0 {name=l56 lab=vdd}
T {NAND pull-up in series with clock} 1580 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 260 0 0 {name=MPE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 230 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1940 290 0 0 {name=l58 lab=ye}
C {devices/lab_pin.sym} 1900 260 0 0 {name=l59 lab=clkout}
C {devices/lab_pin.sym} 1940 260 0 0 {name=l60 lab=vdd}
T {NAND pull-up in series with clock} 1900 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 260 0 0 {name=MPE5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 230 0 0 {name=l61 lab=ye}
C {devices/lab_pin.sym} 2260 290 0 0 {name=l62 lab=n1e}
C {devices/lab_pin.sym} 2220 260 0 0 {name=l63 lab=clk}
C {devices/lab_pin.sym} 2260 260 0 0 {name=l64 lab=vdd}
T {NAND pull-up in series with clock} 2220 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNE0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l65 lab=n1e}
C {devices/lab_pin.sym} 20 550 0 0 {name=l66 lab=xe}
C {devices/lab_pin.sym} -20 520 0 0 {name=l67 lab=modin}
C {devices/lab_pin.sym} 20 520 0 0 {name=l68 lab=vss}
T {2 in series} -20 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 520 0 0 {name=MNE1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 490 0 0 {name=l69 lab=xe}
C {devices/lab_pin.sym} 340 550 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 300 520 0 0 {name=l71 lab=clkout}
C {devices/lab_pin.sym} 340 520 0 0 {name=l72 lab=vss}
T {2 in series} 300 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 520 0 0 {name=MPE3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 490 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 660 550 0 0 {name=l74 lab=n2E}
C {devices/lab_pin.sym} 620 520 0 0 {name=l75 lab=clk}
C {devices/lab_pin.sym} 660 520 0 0 {name=l76 lab=vdd}
T {precharge, sized to refill n2 in half a period} 620 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 520 0 0 {name=MNE2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 490 0 0 {name=l77 lab=n2E}
C {devices/lab_pin.sym} 980 550 0 0 {name=l78 lab=x2E}
C {devices/lab_pin.sym} 940 520 0 0 {name=l79 lab=n1e}
C {devices/lab_pin.sym} 980 520 0 0 {name=l80 lab=vss}
T {evaluate stack, fast fall limits output glitch} 940 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 520 0 0 {name=MNE3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 490 0 0 {name=l81 lab=x2E}
C {devices/lab_pin.sym} 1300 550 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1260 520 0 0 {name=l83 lab=clk}
C {devices/lab_pin.sym} 1300 520 0 0 {name=l84 lab=vss}
T {evaluate stack, fast fall limits output glitch} 1260 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=MPE4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 490 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1620 550 0 0 {name=l86 lab=modout_n}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l87 lab=n2E}
C {devices/lab_pin.sym} 1620 520 0 0 {name=l88 lab=vdd}
T {output pull-up into next cell clock load} 1580 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 520 0 0 {name=MNE4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 490 0 0 {name=l89 lab=modout_n}
C {devices/lab_pin.sym} 1940 550 0 0 {name=l90 lab=x3E}
C {devices/lab_pin.sym} 1900 520 0 0 {name=l91 lab=clk}
C {devices/lab_pin.sym} 1940 520 0 0 {name=l92 lab=vss}
T {output stack, 2 in series} 1900 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 520 0 0 {name=MNE5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 490 0 0 {name=l93 lab=x3E}
C {devices/lab_pin.sym} 2260 550 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 2220 520 0 0 {name=l95 lab=n2E}
C {devices/lab_pin.sym} 2260 520 0 0 {name=l96 lab=vss}
T {output stack, 2 in series} 2220 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPI l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 20 810 0 0 {name=l98 lab=modout}
C {devices/lab_pin.sym} -20 780 0 0 {name=l99 lab=modout_n}
C {devices/lab_pin.sym} 20 780 0 0 {name=l100 lab=vdd}
T {drives previous cell and own gate} -20 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 780 0 0 {name=MNI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 750 0 0 {name=l101 lab=modout}
C {devices/lab_pin.sym} 340 810 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 300 780 0 0 {name=l103 lab=modout_n}
C {devices/lab_pin.sym} 340 780 0 0 {name=l104 lab=vss}
T {drives previous cell and own gate} 300 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 780 0 0 {name=MRF1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 750 0 0 {name=l105 lab=n1f}
C {devices/lab_pin.sym} 660 810 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 620 780 0 0 {name=l107 lab=rst}
C {devices/lab_pin.sym} 660 780 0 0 {name=l108 lab=vss}
T {overrides the 3-high PMOS stack} 620 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 780 0 0 {name=MRF2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 750 0 0 {name=l109 lab=clkout}
C {devices/lab_pin.sym} 980 810 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 940 780 0 0 {name=l111 lab=rst}
C {devices/lab_pin.sym} 980 780 0 0 {name=l112 lab=vss}
T {holds output low with the clock stopped, and against MPF4 so that MPKF holds n2F in reset} 940 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 780 0 0 {name=MRE1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 750 0 0 {name=l113 lab=n1e}
C {devices/lab_pin.sym} 1300 810 0 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 1260 780 0 0 {name=l115 lab=rst}
C {devices/lab_pin.sym} 1300 780 0 0 {name=l116 lab=vss}
T {overrides the 3-high PMOS stack} 1260 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=MRE2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l117 lab=modout_n}
C {devices/lab_pin.sym} 1620 810 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l119 lab=rst}
C {devices/lab_pin.sym} 1620 780 0 0 {name=l120 lab=vss}
T {holds output low with the clock stopped} 1580 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1920 780 0 0 {name=Cw1 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 1920 750 0 0 {name=l121 lab=clkout}
C {devices/lab_pin.sym} 1920 810 0 0 {name=l122 lab=vss}
T {clkout runs to next cell} 1900 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2240 780 0 0 {name=Cw2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2240 750 0 0 {name=l123 lab=modout}
C {devices/lab_pin.sym} 2240 810 0 0 {name=l124 lab=vss}
T {modout runs to previous cell} 2220 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1040 0 0 {name=Cw3 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l125 lab=modout_n}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l126 lab=vss}
T {local node} -20 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1040 0 0 {name=Cw4 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 320 1010 0 0 {name=l127 lab=n1f}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l128 lab=vss}
T {local node} 300 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1040 0 0 {name=MPKF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1010 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 660 1070 0 0 {name=l130 lab=n2F}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l131 lab=clkout}
C {devices/lab_pin.sym} 660 1040 0 0 {name=l132 lab=vdd}
T {keeper, holds n2F through long clock-high phases} 620 1090 0 0 0.2 0.2 {}
T {Junction areas are left to the kit model (as=0), which computes them from w and ng.} -400 -800 0 0 0.3 0.3 {}
T {TSPC 2/3 cell. rst high forces the start-of-cycle state clkout = 0, modout = 1.} -400 -760 0 0 0.3 0.3 {}
