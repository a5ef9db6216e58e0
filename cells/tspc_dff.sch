v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=d}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=rst}
C {devices/opin.sym} -400 -480 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=db}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=d}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {input inverter, light load} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 lab=db}
C {devices/lab_pin.sym} 340 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 300 0 0 0 {name=l7 lab=d}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {input inverter, light load} 300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 660 30 0 0 {name=l10 lab=x1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l11 lab=db}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
T {PMOS pair in series, 2x NMOS} 620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l13 lab=x1}
C {devices/lab_pin.sym} 980 30 0 0 {name=l14 lab=n1}
C {devices/lab_pin.sym} 940 0 0 0 {name=l15 lab=clk}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
T {PMOS pair in series, 2x NMOS} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l17 lab=n1}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l19 lab=db}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
T {single NMOS pull-down} 1260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l22 lab=n2}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l23 lab=clk}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdd}
T {precharge, sized to refill n2 in half a period} 1580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=MN2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l25 lab=n2}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l26 lab=x2}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l27 lab=n1}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l28 lab=vss}
T {evaluate stack, fast fall limits output glitch} 1900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=MN3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 -30 0 0 {name=l29 lab=x2}
C {devices/lab_pin.sym} 2260 30 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l31 lab=clk}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l32 lab=vss}
T {evaluate stack, fast fall limits output glitch} 2220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MP4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 20 290 0 0 {name=l34 lab=q}
C {devices/lab_pin.sym} -20 260 0 0 {name=l35 lab=n2}
C {devices/lab_pin.sym} 20 260 0 0 {name=l36 lab=vdd}
T {output pull-up into next cell clock load} -20 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=MN4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 230 0 0 {name=l37 lab=q}
C {devices/lab_pin.sym} 340 290 0 0 {name=l38 lab=x3}
C {devices/lab_pin.sym} 300 260 0 0 {name=l39 lab=clk}
C {devices/lab_pin.sym} 340 260 0 0 {name=l40 lab=vss}
T {output stack, 2 in series} 300 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=MN5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 230 0 0 {name=l41 lab=x3}
C {devices/lab_pin.sym} 660 290 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 620 260 0 0 {name=l43 lab=n2}
C {devices/lab_pin.sym} 660 260 0 0 {name=l44 lab=vss}
T {output stack, 2 in series} 620 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 230 0 0 {name=l45 lab=n1}
C {devices/lab_pin.sym} 980 290 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 940 260 0 0 {name=l47 lab=rst}
C {devices/lab_pin.sym} 980 260 0 0 {name=l48 lab=vss}
T {overrides the 3-high PMOS stack} 940 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=MR2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l49 lab=q}
C {devices/lab_pin.sym} 1300 290 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l51 lab=rst}
C {devices/lab_pin.sym} 1300 260 0 0 {name=l52 lab=vss}
T {holds output low with the clock stopped} 1260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 260 0 0 {name=Cw1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l53 lab=q}
C {devices/lab_pin.sym} 1600 290 0 0 {name=l54 lab=vss}
T {q wire to next stage} 1580 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1920 260 0 0 {name=Cw2 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l55 lab=n1}
C {devices/lab_pin.sym} 1920 290 0 0 {name=l56 lab=vss}
T {short internal node} 1900 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2240 260 0 0 {name=Cw3 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 2240 230 0 0 {name=l57 lab=n2}
C {devices/lab_pin.sym} 2240 290 0 0 {name=l58 lab=vss}
T {short internal node} 2220 310 0 0 0.2 0.2 {}
T {Junction areas are left to the kit model (as=0), which computes them from w and ng.} -400 -800 0 0 0.3 0.3 {}
T {Rising-edge TSPC flip-flop, q = d. rst high clears q asynchronously.} -400 -760 0 0 0.3 0.3 {}
