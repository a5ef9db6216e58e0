v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -600 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -500 -560 0 0 {name=p2 lab=en}
C {devices/opin.sym} -500 -520 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -500 -480 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -500 -440 0 0 {name=p5 lab=vss}
T {Tapered chain into 200 fF, taper about 3.5 a stage. out = en AND (NOT in), so en=0 holds out low.} -500 -760 0 0 0.4 0.4 {}
T {Junction areas come from the kit model (as=0 lets it compute them from w and ng). Cw* are estimated wire loads.} -500 -710 0 0 0.3 0.3 {}
T {INPUT STAGE} 0 -420 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {small, light load on vco_out} 50 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l8 lab=vss}
T {as MP1} 50 -110 0 0 0.25 0.25 {}
T {GATE} 300 -420 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP2A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l10 lab=b}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l11 lab=a}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l12 lab=vdd}
T {NAND2, 3.5x the first stage} 350 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -300 0 0 {name=MP2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 570 -330 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 570 -270 0 0 {name=l14 lab=b}
C {devices/lab_pin.sym} 530 -300 0 0 {name=l15 lab=en}
C {devices/lab_pin.sym} 570 -300 0 0 {name=l16 lab=vdd}
T {as MP2A} 600 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=MN2A l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l17 lab=b}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l18 lab=x}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l19 lab=a}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l20 lab=vss}
T {series pair, twice the width} 350 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN2B l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l21 lab=x}
C {devices/lab_pin.sym} 320 30 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l23 lab=en}
C {devices/lab_pin.sym} 320 0 0 0 {name=l24 lab=vss}
T {as MN2A} 350 40 0 0 0.25 0.25 {}
T {OUTPUT STAGE} 850 -420 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -300 0 0 {name=MP3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 870 -330 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 870 -270 0 0 {name=l26 lab=out}
C {devices/lab_pin.sym} 830 -300 0 0 {name=l27 lab=b}
C {devices/lab_pin.sym} 870 -300 0 0 {name=l28 lab=vdd}
T {about 40 fF input for 200 fF load} 900 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -150 0 0 {name=MN3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 870 -180 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} 870 -120 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 830 -150 0 0 {name=l31 lab=b}
C {devices/lab_pin.sym} 870 -150 0 0 {name=l32 lab=vss}
T {as MP3} 900 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1150 -300 0 0 {name=Cw1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1150 -330 0 0 {name=l33 lab=b}
C {devices/lab_pin.sym} 1150 -270 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 -300 0 0 {name=Cw2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1300 -330 0 0 {name=l35 lab=out}
C {devices/lab_pin.sym} 1300 -270 0 0 {name=l36 lab=vss}
T {route to the pad driver} 1330 -260 0 0 0.25 0.25 {}
