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
T {REFERENCE} 0 -1320 0 0 0.5 0.5 {}
C {sg13g2_pr/rhigh.sym} 0 -1200 0 0 {name=RT w=0.5u l=11.25u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -1170 0 0 {name=l2 lab=vk}
T {about 19 uA into MVT, ratio free; four times the current of a 1 um MVT, so its noise halves} 30 -1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -1200 0 0 {name=MVT l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -1230 0 0 {name=l3 lab=mvd}
C {devices/lab_pin.sym} 230 -1200 0 0 {name=l4 lab=vk}
C {devices/lab_pin.sym} 270 -1170 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 270 -1200 0 0 {name=l6 lab=vss}
T {Vgs near Vth, at the inverters' own length; four units for RT's current} 280 -1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -1200 0 0 {name=MIB l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -1230 0 0 {name=l7 lab=ib_vco}
C {devices/lab_pin.sym} 480 -1200 0 0 {name=l8 lab=ib_vco}
C {devices/lab_pin.sym} 520 -1170 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 520 -1200 0 0 {name=l10 lab=vss}
T {diode for ib_vco} 530 -1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -1200 0 0 {name=MTN l=1u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -1230 0 0 {name=l11 lab=tl}
C {devices/lab_pin.sym} 730 -1200 0 0 {name=l12 lab=ib_vco}
C {devices/lab_pin.sym} 770 -1170 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 770 -1200 0 0 {name=l14 lab=vss}
T {quarter of ib_vco for the tail} 780 -1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1200 0 0 {name=MTP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1170 0 0 {name=l15 lab=tl}
C {devices/lab_pin.sym} 980 -1200 0 0 {name=l16 lab=tl}
C {devices/lab_pin.sym} 1020 -1230 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1020 -1200 0 0 {name=l18 lab=vdd}
T {P diode of the tail mirror} 1030 -1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -1200 0 0 {name=MT l=1u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 -1170 0 0 {name=l19 lab=ta}
C {devices/lab_pin.sym} 1230 -1200 0 0 {name=l20 lab=tl}
C {devices/lab_pin.sym} 1270 -1230 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1270 -1200 0 0 {name=l22 lab=vdd}
T {tail, about 40 uA: the amplifier's noise is in the fixed current, and falls with its gm} 1280 -1160 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1500 -1200 0 0 {name=RTA w=0.5u l=32u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -1230 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1500 -1170 0 0 {name=l24 lab=ta}
T {keeps the tail alive, about 2 uA, without ib_vco} 1530 -1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -900 0 0 {name=MA l=1u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -870 0 0 {name=l25 lab=oa}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l26 lab=vk}
C {devices/lab_pin.sym} 20 -930 0 0 {name=l27 lab=ta}
C {devices/lab_pin.sym} 20 -900 0 0 {name=l28 lab=vdd}
T {P pair in weak inversion, its input at a Vth of 0.2 to 0.4 V; wide, for gm and low noise} 30 -860 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -900 0 0 {name=MB l=1u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -870 0 0 {name=l29 lab=og}
C {devices/lab_pin.sym} 230 -900 0 0 {name=l30 lab=nref}
C {devices/lab_pin.sym} 270 -930 0 0 {name=l31 lab=ta}
C {devices/lab_pin.sym} 270 -900 0 0 {name=l32 lab=vdd}
T {as MA} 280 -860 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -900 0 0 {name=MLA l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -930 0 0 {name=l33 lab=oa}
C {devices/lab_pin.sym} 480 -900 0 0 {name=l34 lab=oa}
C {devices/lab_pin.sym} 520 -870 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 520 -900 0 0 {name=l36 lab=vss}
T {mirror load, long, so its gm and its noise stay a fifth of the pair's} 530 -860 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -900 0 0 {name=MLB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -930 0 0 {name=l37 lab=og}
C {devices/lab_pin.sym} 730 -900 0 0 {name=l38 lab=oa}
C {devices/lab_pin.sym} 770 -870 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 770 -900 0 0 {name=l40 lab=vss}
T {as MLA} 780 -860 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -900 0 0 {name=CC model=cap_cmim w=17.1u l=17.1u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -930 0 0 {name=l41 lab=og}
C {devices/lab_pin.sym} 1000 -870 0 0 {name=l42 lab=vss}
T {dominant pole of the loop, with CKO; ten times the area for the faster pair} 1030 -860 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -900 0 0 {name=MF l=0.5u w=80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 -930 0 0 {name=l43 lab=vbp0}
C {devices/lab_pin.sym} 1230 -900 0 0 {name=l44 lab=og}
C {devices/lab_pin.sym} 1270 -870 0 0 {name=l45 lab=nref}
C {devices/lab_pin.sym} 1270 -900 0 0 {name=l46 lab=vss}
T {carries the fixed current, eight times, in weak inversion} 1280 -860 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1500 -900 0 0 {name=RF w=1u l=4.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -930 0 0 {name=l47 lab=nref}
C {devices/lab_pin.sym} 1500 -870 0 0 {name=l48 lab=rfb}
T {sets the fixed current, +170 ppm/K; an eighth of the length, so the chain runs at eight times its current} 1530 -860 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 -600 0 0 {name=Cw1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l49 lab=nref}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l50 lab=vss}
T {estimated route} 30 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 250 -600 0 0 {name=Cw2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 250 -630 0 0 {name=l51 lab=og}
C {devices/lab_pin.sym} 250 -570 0 0 {name=l52 lab=vss}
T {estimated route} 280 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -600 0 0 {name=MSVT l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -630 0 0 {name=l331 lab=vk}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l332 lab=en}
C {devices/lab_pin.sym} 520 -570 0 0 {name=l333 lab=mvd}
C {devices/lab_pin.sym} 520 -600 0 0 {name=l334 lab=vss}
T {stops MVT; in its drain, so its drop leaves vk alone} 530 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -600 0 0 {name=MSRF l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -630 0 0 {name=l335 lab=rfb}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l336 lab=en}
C {devices/lab_pin.sym} 1020 -570 0 0 {name=l337 lab=vss}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l338 lab=vss}
T {stops the fixed current} 1030 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -600 0 0 {name=MPOG l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 -570 0 0 {name=l339 lab=og}
C {devices/lab_pin.sym} 1230 -600 0 0 {name=l340 lab=en}
C {devices/lab_pin.sym} 1270 -630 0 0 {name=l341 lab=vdd}
C {devices/lab_pin.sym} 1270 -600 0 0 {name=l342 lab=vdd}
T {parks og at vdd while stopped} 1280 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -600 0 0 {name=CKO model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -630 0 0 {name=l343 lab=og}
C {devices/lab_pin.sym} 1500 -570 0 0 {name=l344 lab=enb}
T {kicks og down towards its level on wake; a pole with CC, sized on the wake runs at each corner and temperature end, slowest at ss and -40 C} 1530 -560 0 0 0.25 0.25 {}
T {The fixed current is the Vgs of MVT over rppd. A starved stage switches when its input crosses about Vth, so its delay goes as C Vth / I and the frequency as 1/RC. ib_vco only biases the amplifier, and RTA keeps it working without ib_vco.} 0 -440 0 0 0.3 0.3 {}
T {V-TO-I} 0 -240 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=M1 l=0.5u w=120u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l53 lab=vbp0}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l54 lab=vctrl}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l55 lab=src1}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l56 lab=vss}
T {wide, so Vgs stays low at the bottom of the window; four times the width at seven times the current, whose gate loads vctrl} 30 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 250 -120 0 0 {name=RV w=0.5u l=2.98u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 250 -150 0 0 {name=l57 lab=src1}
C {devices/lab_pin.sym} 250 -90 0 0 {name=l58 lab=rvb}
T {sets Kvco near 0.31 f per volt; an eighth of the length, with RF} 280 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 -120 0 0 {name=Cw3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 500 -150 0 0 {name=l59 lab=vctrl}
C {devices/lab_pin.sym} 500 -90 0 0 {name=l60 lab=vss}
T {estimated route} 530 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -120 0 0 {name=MSRV l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -150 0 0 {name=l349 lab=rvb}
C {devices/lab_pin.sym} 730 -120 0 0 {name=l350 lab=en}
C {devices/lab_pin.sym} 770 -90 0 0 {name=l351 lab=vss}
C {devices/lab_pin.sym} 770 -120 0 0 {name=l352 lab=vss}
T {stops the tuning current} 780 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -120 0 0 {name=CKV model=cap_cmim w=6.1u l=6.1u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -150 0 0 {name=l353 lab=vctrl}
C {devices/lab_pin.sym} 1000 -90 0 0 {name=l354 lab=en}
T {returns the charge M1 takes from vctrl on wake, four times with M1's gate} 1030 -80 0 0 0.25 0.25 {}
T {STARVING BIAS} 0 160 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=MPD l=0.5u w=10u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 310 0 0 {name=l61 lab=vbp0}
C {devices/lab_pin.sym} -20 280 0 0 {name=l62 lab=vbp0}
C {devices/lab_pin.sym} 20 250 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 20 280 0 0 {name=l64 lab=vdd}
T {sums the fixed and the tuning current at the chain's full 630 uA, wide for M1 headroom} 30 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 280 0 0 {name=MP2 l=0.5u w=10u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 310 0 0 {name=l65 lab=p2d}
C {devices/lab_pin.sym} 230 280 0 0 {name=l66 lab=vbp0}
C {devices/lab_pin.sym} 270 250 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 270 280 0 0 {name=l68 lab=vdd}
T {copies MPD one to one into MND; its and MPD's noise fall with the chain's current} 280 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 280 0 0 {name=MND l=0.5u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 250 0 0 {name=l69 lab=vbn}
C {devices/lab_pin.sym} 480 280 0 0 {name=l70 lab=vbn}
C {devices/lab_pin.sym} 520 310 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 520 280 0 0 {name=l72 lab=vss}
T {N starving diode at 630 uA; MSN takes 9/16 of it} 530 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 280 0 0 {name=MN3 l=0.5u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 250 0 0 {name=l73 lab=vbp}
C {devices/lab_pin.sym} 730 280 0 0 {name=l74 lab=vbn}
C {devices/lab_pin.sym} 770 310 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 770 280 0 0 {name=l76 lab=vss}
T {copies half of MND's current to MPD2} 780 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 280 0 0 {name=MPD2 l=0.5u w=5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 310 0 0 {name=l77 lab=vbp}
C {devices/lab_pin.sym} 980 280 0 0 {name=l78 lab=vbp}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l80 lab=vdd}
T {P starving diode at 315 uA; MSP takes 9/8 of it} 1030 320 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1250 280 0 0 {name=Cw4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1250 250 0 0 {name=l81 lab=vbp}
C {devices/lab_pin.sym} 1250 310 0 0 {name=l82 lab=vss}
T {line to three stages} 1280 320 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 280 0 0 {name=Cw5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1500 250 0 0 {name=l83 lab=vbn}
C {devices/lab_pin.sym} 1500 310 0 0 {name=l84 lab=vss}
T {line to three stages} 1530 320 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 580 0 0 {name=Cw6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 550 0 0 {name=l85 lab=vbp0}
C {devices/lab_pin.sym} 0 610 0 0 {name=l86 lab=vss}
T {estimated route} 30 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 580 0 0 {name=MPV l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 610 0 0 {name=l345 lab=vbp0}
C {devices/lab_pin.sym} 1230 580 0 0 {name=l346 lab=en}
C {devices/lab_pin.sym} 1270 550 0 0 {name=l347 lab=vdd}
C {devices/lab_pin.sym} 1270 580 0 0 {name=l348 lab=vdd}
T {parks vbp0 at vdd while stopped} 1280 620 0 0 0.25 0.25 {}
T {ENABLE} 0 860 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 980 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l87 lab=enb}
C {devices/lab_pin.sym} -20 980 0 0 {name=l88 lab=en}
C {devices/lab_pin.sym} 20 950 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 20 980 0 0 {name=l90 lab=vdd}
T {inverter for enb, minimum} 30 1020 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 980 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 950 0 0 {name=l91 lab=enb}
C {devices/lab_pin.sym} 230 980 0 0 {name=l92 lab=en}
C {devices/lab_pin.sym} 270 1010 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 270 980 0 0 {name=l94 lab=vss}
T {minimum} 280 1020 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 980 0 0 {name=MOFFP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1010 0 0 {name=l95 lab=vbp}
C {devices/lab_pin.sym} 480 980 0 0 {name=l96 lab=en}
C {devices/lab_pin.sym} 520 950 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 520 980 0 0 {name=l98 lab=vdd}
T {en=0 turns every P starving device off} 530 1020 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 980 0 0 {name=MOFFN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 950 0 0 {name=l99 lab=vbn}
C {devices/lab_pin.sym} 730 980 0 0 {name=l100 lab=enb}
C {devices/lab_pin.sym} 770 1010 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 770 980 0 0 {name=l102 lab=vss}
T {en=0 turns every N starving device off} 780 1020 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 980 0 0 {name=MHOLD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 950 0 0 {name=l103 lab=n1}
C {devices/lab_pin.sym} 980 980 0 0 {name=l104 lab=enb}
C {devices/lab_pin.sym} 1020 1010 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1020 980 0 0 {name=l106 lab=vss}
T {holds n1 low while stopped} 1030 1020 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 980 0 0 {name=MSW l=0.13u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 1010 0 0 {name=l327 lab=vbn}
C {devices/lab_pin.sym} 1230 980 0 0 {name=l328 lab=enb}
C {devices/lab_pin.sym} 1270 950 0 0 {name=l329 lab=p2d}
C {devices/lab_pin.sym} 1270 980 0 0 {name=l330 lab=vdd}
T {opens MP2 while stopped, so MOFFN carries no current; wide, its drop at 630 uA costs MP2 headroom} 1280 1020 0 0 0.25 0.25 {}
T {With en=0 every leg but the tail mirror is open, and the ring draws that and leakage. vk, og and vbp0 are parked at vdd, so each restarts from a known level. On wake CKO kicks og down towards its level, and CKV returns the charge that M1 draws from vctrl through R3.} 0 1140 0 0 0.3 0.3 {}
T {RING} 0 1340 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1460 0 0 {name=MSP1 l=0.5u w=5u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1490 0 0 {name=l107 lab=tp1}
C {devices/lab_pin.sym} -20 1460 0 0 {name=l108 lab=vbp}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 20 1460 0 0 {name=l110 lab=vdd}
T {m sets the starving current} 30 1500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1460 0 0 {name=MIP1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 1490 0 0 {name=l111 lab=n1}
C {devices/lab_pin.sym} 230 1460 0 0 {name=l112 lab=n3}
C {devices/lab_pin.sym} 270 1430 0 0 {name=l113 lab=tp1}
C {devices/lab_pin.sym} 270 1460 0 0 {name=l114 lab=vdd}
T {minimum L, twice would let Vth set the top band} 280 1500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1460 0 0 {name=MIN1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1430 0 0 {name=l115 lab=n1}
C {devices/lab_pin.sym} 480 1460 0 0 {name=l116 lab=n3}
C {devices/lab_pin.sym} 520 1490 0 0 {name=l117 lab=tn1}
C {devices/lab_pin.sym} 520 1460 0 0 {name=l118 lab=vss}
T {minimum L, twice would let Vth set the top band} 530 1500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1460 0 0 {name=MSN1 l=0.5u w=2u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 1430 0 0 {name=l119 lab=tn1}
C {devices/lab_pin.sym} 730 1460 0 0 {name=l120 lab=vbn}
C {devices/lab_pin.sym} 770 1490 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 770 1460 0 0 {name=l122 lab=vss}
T {as MSP} 780 1500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1460 0 0 {name=MSP2 l=0.5u w=5u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1490 0 0 {name=l123 lab=tp2}
C {devices/lab_pin.sym} 980 1460 0 0 {name=l124 lab=vbp}
C {devices/lab_pin.sym} 1020 1430 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 1020 1460 0 0 {name=l126 lab=vdd}
T {m sets the starving current} 1030 1500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1460 0 0 {name=MIP2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 1490 0 0 {name=l127 lab=n2}
C {devices/lab_pin.sym} 1230 1460 0 0 {name=l128 lab=n1}
C {devices/lab_pin.sym} 1270 1430 0 0 {name=l129 lab=tp2}
C {devices/lab_pin.sym} 1270 1460 0 0 {name=l130 lab=vdd}
T {minimum L, twice would let Vth set the top band} 1280 1500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1460 0 0 {name=MIN2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1430 0 0 {name=l131 lab=n2}
C {devices/lab_pin.sym} 1480 1460 0 0 {name=l132 lab=n1}
C {devices/lab_pin.sym} 1520 1490 0 0 {name=l133 lab=tn2}
C {devices/lab_pin.sym} 1520 1460 0 0 {name=l134 lab=vss}
T {minimum L, twice would let Vth set the top band} 1530 1500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=MSN2 l=0.5u w=2u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l135 lab=tn2}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l136 lab=vbn}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l138 lab=vss}
T {as MSP} 30 1800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1760 0 0 {name=MSP3 l=0.5u w=5u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 1790 0 0 {name=l139 lab=tp3}
C {devices/lab_pin.sym} 230 1760 0 0 {name=l140 lab=vbp}
C {devices/lab_pin.sym} 270 1730 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 270 1760 0 0 {name=l142 lab=vdd}
T {m sets the starving current} 280 1800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1760 0 0 {name=MIP3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1790 0 0 {name=l143 lab=n3}
C {devices/lab_pin.sym} 480 1760 0 0 {name=l144 lab=n2}
C {devices/lab_pin.sym} 520 1730 0 0 {name=l145 lab=tp3}
C {devices/lab_pin.sym} 520 1760 0 0 {name=l146 lab=vdd}
T {minimum L, twice would let Vth set the top band} 530 1800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1760 0 0 {name=MIN3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 1730 0 0 {name=l147 lab=n3}
C {devices/lab_pin.sym} 730 1760 0 0 {name=l148 lab=n2}
C {devices/lab_pin.sym} 770 1790 0 0 {name=l149 lab=tn3}
C {devices/lab_pin.sym} 770 1760 0 0 {name=l150 lab=vss}
T {minimum L, twice would let Vth set the top band} 780 1800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1760 0 0 {name=MSN3 l=0.5u w=2u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1730 0 0 {name=l151 lab=tn3}
C {devices/lab_pin.sym} 980 1760 0 0 {name=l152 lab=vbn}
C {devices/lab_pin.sym} 1020 1790 0 0 {name=l153 lab=vss}
C {devices/lab_pin.sym} 1020 1760 0 0 {name=l154 lab=vss}
T {as MSP} 1030 1800 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1250 1760 0 0 {name=CF1 model=cap_cmim w=1.14u l=1.14u m=5 spiceprefix=X}
C {devices/lab_pin.sym} 1250 1730 0 0 {name=l155 lab=n1}
C {devices/lab_pin.sym} 1250 1790 0 0 {name=l156 lab=vss}
T {fixed load, keeps the top band starved} 1280 1800 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1760 0 0 {name=CF2 model=cap_cmim w=1.14u l=1.14u m=5 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1730 0 0 {name=l157 lab=n2}
C {devices/lab_pin.sym} 1500 1790 0 0 {name=l158 lab=vss}
T {fixed load, keeps the top band starved} 1530 1800 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 2060 0 0 {name=CF3 model=cap_cmim w=1.14u l=1.14u m=5 spiceprefix=X}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l159 lab=n3}
C {devices/lab_pin.sym} 0 2090 0 0 {name=l160 lab=vss}
T {fixed load, keeps the top band starved} 30 2100 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 250 2060 0 0 {name=Cw7 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 250 2030 0 0 {name=l161 lab=n1}
C {devices/lab_pin.sym} 250 2090 0 0 {name=l162 lab=vss}
T {estimated route} 280 2100 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 2060 0 0 {name=Cw8 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 500 2030 0 0 {name=l163 lab=n2}
C {devices/lab_pin.sym} 500 2090 0 0 {name=l164 lab=vss}
T {estimated route} 530 2100 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 750 2060 0 0 {name=Cw9 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 750 2030 0 0 {name=l165 lab=n3}
C {devices/lab_pin.sym} 750 2090 0 0 {name=l166 lab=vss}
T {estimated route} 780 2100 0 0 0.25 0.25 {}
T {BAND BANK} 0 2340 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 0 2460 0 0 {name=CB03 model=cap_cmim w=1.32u l=1.32u m=3 spiceprefix=X}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l167 lab=n3}
C {devices/lab_pin.sym} 0 2490 0 0 {name=l168 lab=cb03}
T {one LSB} 30 2500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 2460 0 0 {name=MS03 l=0.13u w=0.3u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 2490 0 0 {name=l169 lab=cb03}
C {devices/lab_pin.sym} 230 2460 0 0 {name=l170 lab=band0}
C {devices/lab_pin.sym} 270 2430 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 270 2460 0 0 {name=l172 lab=vdd}
T {narrow, small off-state junction} 280 2500 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 500 2460 0 0 {name=CB13 model=cap_cmim w=1.32u l=1.32u m=6 spiceprefix=X}
C {devices/lab_pin.sym} 500 2430 0 0 {name=l173 lab=n3}
C {devices/lab_pin.sym} 500 2490 0 0 {name=l174 lab=cb13}
T {two LSB} 530 2500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 2460 0 0 {name=MS13 l=0.13u w=0.3u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 2490 0 0 {name=l175 lab=cb13}
C {devices/lab_pin.sym} 730 2460 0 0 {name=l176 lab=band1}
C {devices/lab_pin.sym} 770 2430 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 770 2460 0 0 {name=l178 lab=vdd}
T {one switch a capacitor} 780 2500 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 2460 0 0 {name=CB21 model=cap_cmim w=1.32u l=1.32u m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2430 0 0 {name=l179 lab=n1}
C {devices/lab_pin.sym} 1000 2490 0 0 {name=l180 lab=cb21}
T {a third of bit 2} 1030 2500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 2460 0 0 {name=MS21 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 2490 0 0 {name=l181 lab=cb21}
C {devices/lab_pin.sym} 1230 2460 0 0 {name=l182 lab=band2}
C {devices/lab_pin.sym} 1270 2430 0 0 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 1270 2460 0 0 {name=l184 lab=vdd}
T {one switch a capacitor} 1280 2500 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2460 0 0 {name=CB22 model=cap_cmim w=1.32u l=1.32u m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2430 0 0 {name=l185 lab=n2}
C {devices/lab_pin.sym} 1500 2490 0 0 {name=l186 lab=cb22}
T {a third of bit 2} 1530 2500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2760 0 0 {name=MS22 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2790 0 0 {name=l187 lab=cb22}
C {devices/lab_pin.sym} -20 2760 0 0 {name=l188 lab=band2}
C {devices/lab_pin.sym} 20 2730 0 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 20 2760 0 0 {name=l190 lab=vdd}
T {one switch a capacitor} 30 2800 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 250 2760 0 0 {name=CB23 model=cap_cmim w=1.32u l=1.32u m=4 spiceprefix=X}
C {devices/lab_pin.sym} 250 2730 0 0 {name=l191 lab=n3}
C {devices/lab_pin.sym} 250 2790 0 0 {name=l192 lab=cb23}
T {a third of bit 2} 280 2800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2760 0 0 {name=MS23 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2790 0 0 {name=l193 lab=cb23}
C {devices/lab_pin.sym} 480 2760 0 0 {name=l194 lab=band2}
C {devices/lab_pin.sym} 520 2730 0 0 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 520 2760 0 0 {name=l196 lab=vdd}
T {one switch a capacitor} 530 2800 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 750 2760 0 0 {name=CB31 model=cap_cmim w=1.32u l=1.32u m=8 spiceprefix=X}
C {devices/lab_pin.sym} 750 2730 0 0 {name=l197 lab=n1}
C {devices/lab_pin.sym} 750 2790 0 0 {name=l198 lab=cb31}
T {a third of bit 3} 780 2800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2760 0 0 {name=MS31 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2790 0 0 {name=l199 lab=cb31}
C {devices/lab_pin.sym} 980 2760 0 0 {name=l200 lab=band3}
C {devices/lab_pin.sym} 1020 2730 0 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 1020 2760 0 0 {name=l202 lab=vdd}
T {one switch a capacitor} 1030 2800 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1250 2760 0 0 {name=CB32 model=cap_cmim w=1.32u l=1.32u m=8 spiceprefix=X}
C {devices/lab_pin.sym} 1250 2730 0 0 {name=l203 lab=n2}
C {devices/lab_pin.sym} 1250 2790 0 0 {name=l204 lab=cb32}
T {a third of bit 3} 1280 2800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2760 0 0 {name=MS32 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2790 0 0 {name=l205 lab=cb32}
C {devices/lab_pin.sym} 1480 2760 0 0 {name=l206 lab=band3}
C {devices/lab_pin.sym} 1520 2730 0 0 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 1520 2760 0 0 {name=l208 lab=vdd}
T {one switch a capacitor} 1530 2800 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 3060 0 0 {name=CB33 model=cap_cmim w=1.32u l=1.32u m=8 spiceprefix=X}
C {devices/lab_pin.sym} 0 3030 0 0 {name=l209 lab=n3}
C {devices/lab_pin.sym} 0 3090 0 0 {name=l210 lab=cb33}
T {a third of bit 3} 30 3100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 3060 0 0 {name=MS33 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 3090 0 0 {name=l211 lab=cb33}
C {devices/lab_pin.sym} 230 3060 0 0 {name=l212 lab=band3}
C {devices/lab_pin.sym} 270 3030 0 0 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 270 3060 0 0 {name=l214 lab=vdd}
T {one switch a capacitor} 280 3100 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 500 3060 0 0 {name=CB41 model=cap_cmim w=1.32u l=1.32u m=16 spiceprefix=X}
C {devices/lab_pin.sym} 500 3030 0 0 {name=l215 lab=n1}
C {devices/lab_pin.sym} 500 3090 0 0 {name=l216 lab=cb41}
T {a third of bit 4} 530 3100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 3060 0 0 {name=MS41 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 3090 0 0 {name=l217 lab=cb41}
C {devices/lab_pin.sym} 730 3060 0 0 {name=l218 lab=band4}
C {devices/lab_pin.sym} 770 3030 0 0 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 770 3060 0 0 {name=l220 lab=vdd}
T {one switch a capacitor} 780 3100 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 3060 0 0 {name=CB42 model=cap_cmim w=1.32u l=1.32u m=16 spiceprefix=X}
C {devices/lab_pin.sym} 1000 3030 0 0 {name=l221 lab=n2}
C {devices/lab_pin.sym} 1000 3090 0 0 {name=l222 lab=cb42}
T {a third of bit 4} 1030 3100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 3060 0 0 {name=MS42 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 3090 0 0 {name=l223 lab=cb42}
C {devices/lab_pin.sym} 1230 3060 0 0 {name=l224 lab=band4}
C {devices/lab_pin.sym} 1270 3030 0 0 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 1270 3060 0 0 {name=l226 lab=vdd}
T {one switch a capacitor} 1280 3100 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1500 3060 0 0 {name=CB43 model=cap_cmim w=1.32u l=1.32u m=16 spiceprefix=X}
C {devices/lab_pin.sym} 1500 3030 0 0 {name=l227 lab=n3}
C {devices/lab_pin.sym} 1500 3090 0 0 {name=l228 lab=cb43}
T {a third of bit 4} 1530 3100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3360 0 0 {name=MS43 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3390 0 0 {name=l229 lab=cb43}
C {devices/lab_pin.sym} -20 3360 0 0 {name=l230 lab=band4}
C {devices/lab_pin.sym} 20 3330 0 0 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 20 3360 0 0 {name=l232 lab=vdd}
T {one switch a capacitor} 30 3400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 250 3360 0 0 {name=CB51 model=cap_cmim w=1.32u l=1.32u m=32 spiceprefix=X}
C {devices/lab_pin.sym} 250 3330 0 0 {name=l233 lab=n1}
C {devices/lab_pin.sym} 250 3390 0 0 {name=l234 lab=cb51}
T {a third of bit 5} 280 3400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3360 0 0 {name=MS51 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 3390 0 0 {name=l235 lab=cb51}
C {devices/lab_pin.sym} 480 3360 0 0 {name=l236 lab=band5}
C {devices/lab_pin.sym} 520 3330 0 0 {name=l237 lab=vdd}
C {devices/lab_pin.sym} 520 3360 0 0 {name=l238 lab=vdd}
T {one switch a capacitor} 530 3400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 750 3360 0 0 {name=CB52 model=cap_cmim w=1.32u l=1.32u m=32 spiceprefix=X}
C {devices/lab_pin.sym} 750 3330 0 0 {name=l239 lab=n2}
C {devices/lab_pin.sym} 750 3390 0 0 {name=l240 lab=cb52}
T {a third of bit 5} 780 3400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3360 0 0 {name=MS52 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 3390 0 0 {name=l241 lab=cb52}
C {devices/lab_pin.sym} 980 3360 0 0 {name=l242 lab=band5}
C {devices/lab_pin.sym} 1020 3330 0 0 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 1020 3360 0 0 {name=l244 lab=vdd}
T {one switch a capacitor} 1030 3400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1250 3360 0 0 {name=CB53 model=cap_cmim w=1.32u l=1.32u m=32 spiceprefix=X}
C {devices/lab_pin.sym} 1250 3330 0 0 {name=l245 lab=n3}
C {devices/lab_pin.sym} 1250 3390 0 0 {name=l246 lab=cb53}
T {a third of bit 5} 1280 3400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3360 0 0 {name=MS53 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 3390 0 0 {name=l247 lab=cb53}
C {devices/lab_pin.sym} 1480 3360 0 0 {name=l248 lab=band5}
C {devices/lab_pin.sym} 1520 3330 0 0 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 1520 3360 0 0 {name=l250 lab=vdd}
T {one switch a capacitor} 1530 3400 0 0 0.25 0.25 {}
T {Bits 0 and 1 sit on n3, bits 2 to 5 are split equally over the three nodes, so the period rises linearly with the code.} 0 3520 0 0 0.3 0.3 {}
T {LEVEL RESTORER} 0 3720 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3840 0 0 {name=MRP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3870 0 0 {name=l251 lab=rs}
C {devices/lab_pin.sym} -20 3840 0 0 {name=l252 lab=n1}
C {devices/lab_pin.sym} 20 3810 0 0 {name=l253 lab=vdd}
C {devices/lab_pin.sym} 20 3840 0 0 {name=l254 lab=vdd}
T {small load on the ring} 30 3880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 3840 0 0 {name=MRN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 3810 0 0 {name=l255 lab=rs}
C {devices/lab_pin.sym} 230 3840 0 0 {name=l256 lab=n1}
C {devices/lab_pin.sym} 270 3870 0 0 {name=l257 lab=vss}
C {devices/lab_pin.sym} 270 3840 0 0 {name=l258 lab=vss}
T {as MRP1} 280 3880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3840 0 0 {name=MRP2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 3870 0 0 {name=l259 lab=vco_out}
C {devices/lab_pin.sym} 480 3840 0 0 {name=l260 lab=rs}
C {devices/lab_pin.sym} 520 3810 0 0 {name=l261 lab=vdd}
C {devices/lab_pin.sym} 520 3840 0 0 {name=l262 lab=vdd}
T {drives divider, counter and outbuf} 530 3880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 3840 0 0 {name=MRN2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 3810 0 0 {name=l263 lab=vco_out}
C {devices/lab_pin.sym} 730 3840 0 0 {name=l264 lab=rs}
C {devices/lab_pin.sym} 770 3870 0 0 {name=l265 lab=vss}
C {devices/lab_pin.sym} 770 3840 0 0 {name=l266 lab=vss}
T {as MRP2} 780 3880 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 3840 0 0 {name=Cw10 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1000 3810 0 0 {name=l267 lab=rs}
C {devices/lab_pin.sym} 1000 3870 0 0 {name=l268 lab=vss}
T {estimated route} 1030 3880 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1250 3840 0 0 {name=Cw11 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1250 3810 0 0 {name=l269 lab=vco_out}
C {devices/lab_pin.sym} 1250 3870 0 0 {name=l270 lab=vss}
T {route to the divider} 1280 3880 0 0 0.25 0.25 {}
T {PLATE KEEPERS} 0 4120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4240 0 0 {name=MK03 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4210 0 0 {name=l271 lab=cb03}
C {devices/lab_pin.sym} -20 4240 0 0 {name=l272 lab=band0}
C {devices/lab_pin.sym} 20 4270 0 0 {name=l273 lab=n3}
C {devices/lab_pin.sym} 20 4240 0 0 {name=l274 lab=vss}
T {minimum, only sets the off plate's DC level} 30 4280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 4240 0 0 {name=MK13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 4210 0 0 {name=l275 lab=cb13}
C {devices/lab_pin.sym} 230 4240 0 0 {name=l276 lab=band1}
C {devices/lab_pin.sym} 270 4270 0 0 {name=l277 lab=n3}
C {devices/lab_pin.sym} 270 4240 0 0 {name=l278 lab=vss}
T {as MK03} 280 4280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 4240 0 0 {name=MK21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 4210 0 0 {name=l279 lab=cb21}
C {devices/lab_pin.sym} 480 4240 0 0 {name=l280 lab=band2}
C {devices/lab_pin.sym} 520 4270 0 0 {name=l281 lab=n1}
C {devices/lab_pin.sym} 520 4240 0 0 {name=l282 lab=vss}
T {as MK03} 530 4280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 4240 0 0 {name=MK22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 4210 0 0 {name=l283 lab=cb22}
C {devices/lab_pin.sym} 730 4240 0 0 {name=l284 lab=band2}
C {devices/lab_pin.sym} 770 4270 0 0 {name=l285 lab=n2}
C {devices/lab_pin.sym} 770 4240 0 0 {name=l286 lab=vss}
T {as MK03} 780 4280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4240 0 0 {name=MK23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 4210 0 0 {name=l287 lab=cb23}
C {devices/lab_pin.sym} 980 4240 0 0 {name=l288 lab=band2}
C {devices/lab_pin.sym} 1020 4270 0 0 {name=l289 lab=n3}
C {devices/lab_pin.sym} 1020 4240 0 0 {name=l290 lab=vss}
T {as MK03} 1030 4280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 4240 0 0 {name=MK31 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 4210 0 0 {name=l291 lab=cb31}
C {devices/lab_pin.sym} 1230 4240 0 0 {name=l292 lab=band3}
C {devices/lab_pin.sym} 1270 4270 0 0 {name=l293 lab=n1}
C {devices/lab_pin.sym} 1270 4240 0 0 {name=l294 lab=vss}
T {as MK03} 1280 4280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4240 0 0 {name=MK32 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 4210 0 0 {name=l295 lab=cb32}
C {devices/lab_pin.sym} 1480 4240 0 0 {name=l296 lab=band3}
C {devices/lab_pin.sym} 1520 4270 0 0 {name=l297 lab=n2}
C {devices/lab_pin.sym} 1520 4240 0 0 {name=l298 lab=vss}
T {as MK03} 1530 4280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4540 0 0 {name=MK33 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4510 0 0 {name=l299 lab=cb33}
C {devices/lab_pin.sym} -20 4540 0 0 {name=l300 lab=band3}
C {devices/lab_pin.sym} 20 4570 0 0 {name=l301 lab=n3}
C {devices/lab_pin.sym} 20 4540 0 0 {name=l302 lab=vss}
T {as MK03} 30 4580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 4540 0 0 {name=MK41 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 4510 0 0 {name=l303 lab=cb41}
C {devices/lab_pin.sym} 230 4540 0 0 {name=l304 lab=band4}
C {devices/lab_pin.sym} 270 4570 0 0 {name=l305 lab=n1}
C {devices/lab_pin.sym} 270 4540 0 0 {name=l306 lab=vss}
T {as MK03} 280 4580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 4540 0 0 {name=MK42 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 4510 0 0 {name=l307 lab=cb42}
C {devices/lab_pin.sym} 480 4540 0 0 {name=l308 lab=band4}
C {devices/lab_pin.sym} 520 4570 0 0 {name=l309 lab=n2}
C {devices/lab_pin.sym} 520 4540 0 0 {name=l310 lab=vss}
T {as MK03} 530 4580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 4540 0 0 {name=MK43 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 4510 0 0 {name=l311 lab=cb43}
C {devices/lab_pin.sym} 730 4540 0 0 {name=l312 lab=band4}
C {devices/lab_pin.sym} 770 4570 0 0 {name=l313 lab=n3}
C {devices/lab_pin.sym} 770 4540 0 0 {name=l314 lab=vss}
T {as MK03} 780 4580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4540 0 0 {name=MK51 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 4510 0 0 {name=l315 lab=cb51}
C {devices/lab_pin.sym} 980 4540 0 0 {name=l316 lab=band5}
C {devices/lab_pin.sym} 1020 4570 0 0 {name=l317 lab=n1}
C {devices/lab_pin.sym} 1020 4540 0 0 {name=l318 lab=vss}
T {as MK03} 1030 4580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 4540 0 0 {name=MK52 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 4510 0 0 {name=l319 lab=cb52}
C {devices/lab_pin.sym} 1230 4540 0 0 {name=l320 lab=band5}
C {devices/lab_pin.sym} 1270 4570 0 0 {name=l321 lab=n2}
C {devices/lab_pin.sym} 1270 4540 0 0 {name=l322 lab=vss}
T {as MK03} 1280 4580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4540 0 0 {name=MK53 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 4510 0 0 {name=l323 lab=cb53}
C {devices/lab_pin.sym} 1480 4540 0 0 {name=l324 lab=band5}
C {devices/lab_pin.sym} 1520 4570 0 0 {name=l325 lab=n3}
C {devices/lab_pin.sym} 1520 4540 0 0 {name=l326 lab=vss}
T {as MK03} 1530 4580 0 0 0.25 0.25 {}
T {An off plate is kept at the DC level of its node, so it swings between the rails. Left floating it started up to vdd above its node, and the switch junction clamped it down over hundreds of ns while the ring sped up.} 0 4900 0 0 0.3 0.3 {}
