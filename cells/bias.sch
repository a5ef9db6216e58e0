v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -400 15 0 0 {name=p8 lab=out_en}
C {devices/opin.sym} -400 30 0 0 {name=p2 lab=iref_cp}
C {devices/opin.sym} -400 60 0 0 {name=p3 lab=ib_amp}
C {devices/opin.sym} -400 90 0 0 {name=p4 lab=ib_vco}
C {devices/opin.sym} -400 120 0 0 {name=p5 lab=ib_cmp}
C {devices/iopin.sym} -400 150 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 180 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=2u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {L=2u: mirror match, 5 uA a unit} 50 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MP2 l=2u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 30 0 1 {name=l6 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 340 0 0 0 {name=l7 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {diode, same unit as MP1} 410 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MN1 l=1u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 740 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 0 0 0 {name=l11 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {weak inversion at 10 uA} 770 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MN2 l=1u w=4u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l13 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l14 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l15 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {K=8 against MN1: dVgs = n Vt ln 8} 1130 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1440 0 0 0 {name=RB w=1u l=6u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l17 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l18 sig_type=std_logic lab=vss}
T {sets 10 uA core current with K=8} 1490 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l19 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l21 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l22 sig_type=std_logic lab=vss}
T {start-up kick, pulls pb down} 1850 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=MS2 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 30 0 1 {name=l24 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l25 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2180 0 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {L=40u: weak pull-up, well under 1 uA} 2210 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 0 0 0 {name=MS3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l27 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 2540 30 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l29 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l30 sig_type=std_logic lab=vss}
T {strong against MS2 once nb is up} 2570 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l31 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 20 290 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 260 0 0 {name=l33 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 260 0 1 {name=l34 sig_type=std_logic lab=vss}
T {holds st low when disabled} 50 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 260 0 0 {name=MI1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 230 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 290 0 1 {name=l36 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 340 260 0 0 {name=l37 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 380 260 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {enable inverter, minimum} 410 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 230 0 1 {name=l39 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 740 290 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 260 0 0 {name=l41 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 740 260 0 1 {name=l42 sig_type=std_logic lab=vss}
T {enable inverter, minimum} 770 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 260 0 0 {name=MOFF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 290 0 1 {name=l44 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l45 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1100 260 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {off: pb to vdd} 1130 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 260 0 0 {name=MOFF2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l47 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1460 290 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l49 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1460 260 0 1 {name=l50 sig_type=std_logic lab=vss}
T {off: nb to vss} 1490 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=MOA l=2u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l52 sig_type=std_logic lab=amp_leg}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l53 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {m=2: 10 uA} 1850 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 260 0 0 {name=MOV l=2u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 230 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 290 0 1 {name=l56 sig_type=std_logic lab=ib_vco}
C {devices/lab_pin.sym} 2140 260 0 0 {name=l57 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2180 260 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {m=4: 20 uA} 2210 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 260 0 0 {name=MOC l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 230 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2540 290 0 1 {name=l60 sig_type=std_logic lab=cmp_leg}
C {devices/lab_pin.sym} 2500 260 0 0 {name=l61 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2540 260 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {m=1: 5 uA} 2570 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MSW l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 550 0 1 {name=l64 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} -20 520 0 0 {name=l65 sig_type=std_logic lab=out_off}
C {devices/lab_pin.sym} 20 520 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {wide: Ron under 0.1 % of divider} 50 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 360 520 0 0 {name=RT w=0.5u l=42.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 360 490 0 0 {name=l67 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 360 550 0 0 {name=l68 sig_type=std_logic lab=vk}
T {divider top, high value for 5 uA} 410 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 720 520 0 0 {name=RK w=0.5u l=37.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 490 0 0 {name=l69 sig_type=std_logic lab=vk}
C {devices/lab_pin.sym} 720 550 0 0 {name=l70 sig_type=std_logic lab=vss}
T {divider bottom, sets k} 770 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 520 0 0 {name=MA l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 490 0 1 {name=l71 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1100 550 0 1 {name=l72 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 1060 520 0 0 {name=l73 sig_type=std_logic lab=vk}
C {devices/lab_pin.sym} 1100 520 0 1 {name=l74 sig_type=std_logic lab=vss}
T {input, weak inversion for gm} 1130 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 520 0 0 {name=MB l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 490 0 1 {name=l75 sig_type=std_logic lab=og}
C {devices/lab_pin.sym} 1460 550 0 1 {name=l76 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l77 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 1460 520 0 1 {name=l78 sig_type=std_logic lab=vss}
T {input, matched to MA} 1490 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 520 0 0 {name=MLA l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l80 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l81 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {wide: low Vdsat keeps MLB saturated} 1850 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 520 0 0 {name=MLB l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 490 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 550 0 1 {name=l84 sig_type=std_logic lab=og}
C {devices/lab_pin.sym} 2140 520 0 0 {name=l85 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 2180 520 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {load, matched to MLA} 2210 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 520 0 0 {name=MT l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 490 0 1 {name=l87 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 2540 550 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2500 520 0 0 {name=l89 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2540 520 0 1 {name=l90 sig_type=std_logic lab=vss}
T {tail 5 uA from core} 2570 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MREF l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l91 sig_type=std_logic lab=iref_cp}
C {devices/lab_pin.sym} 20 810 0 1 {name=l92 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} -20 780 0 0 {name=l93 sig_type=std_logic lab=og}
C {devices/lab_pin.sym} 20 780 0 1 {name=l94 sig_type=std_logic lab=vss}
T {follower, current set by R_ref} 50 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 780 0 0 {name=MOFF3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 750 0 1 {name=l95 sig_type=std_logic lab=og}
C {devices/lab_pin.sym} 380 810 0 1 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 780 0 0 {name=l97 sig_type=std_logic lab=out_off}
C {devices/lab_pin.sym} 380 780 0 1 {name=l98 sig_type=std_logic lab=vss}
T {off or outputs stopped: follower gate low} 410 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 720 780 0 0 {name=RR1 w=1u l=7.2u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 750 0 0 {name=l99 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 720 810 0 0 {name=l100 sig_type=std_logic lab=rr1}
T {R_ref segment, same as loop filter R1} 770 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1080 780 0 0 {name=RR2 w=1u l=7.2u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 750 0 0 {name=l101 sig_type=std_logic lab=rr1}
C {devices/lab_pin.sym} 1080 810 0 0 {name=l102 sig_type=std_logic lab=rr2}
T {R_ref segment, same as loop filter R1} 1130 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1440 780 0 0 {name=RR3 w=1u l=7.2u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1440 750 0 0 {name=l103 sig_type=std_logic lab=rr2}
C {devices/lab_pin.sym} 1440 810 0 0 {name=l104 sig_type=std_logic lab=rr3}
T {R_ref segment, same as loop filter R1} 1490 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 780 0 0 {name=RR4 w=1u l=7.2u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 750 0 0 {name=l105 sig_type=std_logic lab=rr3}
C {devices/lab_pin.sym} 1800 810 0 0 {name=l106 sig_type=std_logic lab=vss}
T {R_ref segment, same as loop filter R1} 1850 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2160 780 0 0 {name=CC model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2160 750 0 0 {name=l107 sig_type=std_logic lab=og}
C {devices/lab_pin.sym} 2160 810 0 0 {name=l108 sig_type=std_logic lab=vss}
T {54 fF: dominant pole of the follower loop} 2210 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 780 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2520 750 0 0 {name=l109 sig_type=std_logic lab=iref_cp}
C {devices/lab_pin.sym} 2520 810 0 0 {name=l110 sig_type=std_logic lab=vss}
T {wire load estimate} 2570 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1040 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l111 sig_type=std_logic lab=ib_vco}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l112 sig_type=std_logic lab=vss}
T {wire load estimate} 50 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 1040 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 360 1010 0 0 {name=l113 sig_type=std_logic lab=ib_amp}
C {devices/lab_pin.sym} 360 1070 0 0 {name=l114 sig_type=std_logic lab=vss}
T {wire load estimate} 410 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 1040 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 720 1010 0 0 {name=l115 sig_type=std_logic lab=ib_cmp}
C {devices/lab_pin.sym} 720 1070 0 0 {name=l116 sig_type=std_logic lab=vss}
T {wire load estimate} 770 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MNA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l118 sig_type=std_logic lab=out_off}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l119 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {out_off: NAND of en and out_en} 50 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1300 0 0 {name=MNA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1270 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1330 0 1 {name=l122 sig_type=std_logic lab=out_off}
C {devices/lab_pin.sym} 340 1300 0 0 {name=l123 sig_type=std_logic lab=out_en}
C {devices/lab_pin.sym} 380 1300 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {out_off: NAND of en and out_en} 410 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1300 0 0 {name=MNA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1270 0 1 {name=l125 sig_type=std_logic lab=out_off}
C {devices/lab_pin.sym} 740 1330 0 1 {name=l126 sig_type=std_logic lab=nand_mid}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l127 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 740 1300 0 1 {name=l128 sig_type=std_logic lab=vss}
T {out_off: NAND of en and out_en} 770 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1300 0 0 {name=MNA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1270 0 1 {name=l129 sig_type=std_logic lab=nand_mid}
C {devices/lab_pin.sym} 1100 1330 0 1 {name=l130 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 1300 0 0 {name=l131 sig_type=std_logic lab=out_en}
C {devices/lab_pin.sym} 1100 1300 0 1 {name=l132 sig_type=std_logic lab=vss}
T {out_off: NAND of en and out_en} 1130 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1300 0 0 {name=MSA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1270 0 1 {name=l133 sig_type=std_logic lab=amp_leg}
C {devices/lab_pin.sym} 1460 1330 0 1 {name=l134 sig_type=std_logic lab=ib_amp}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l135 sig_type=std_logic lab=out_off}
C {devices/lab_pin.sym} 1460 1300 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {stops ib_amp with out_off high} 1490 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1300 0 0 {name=MSC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l137 sig_type=std_logic lab=cmp_leg}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l138 sig_type=std_logic lab=ib_cmp}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l139 sig_type=std_logic lab=out_off}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {stops ib_cmp with out_off high} 1850 1340 0 0 0.2 0.2 {}
T {Junction areas and perimeters are left to the kit model, which derives them from w and ng.} 0 1360 0 0 0.3 0.3 {}
T {Outputs ib_amp, ib_vco and ib_cmp source current into an NMOS diode in the consumer.} 0 1400 0 0 0.3 0.3 {}
T {With out_en low (standby) iref_cp, ib_amp and ib_cmp stop, while the core and ib_vco stay on.} 0 1480 0 0 0.3 0.3 {}
T {iref_cp sinks k VDD / R_ref from a PMOS diode in cpdac. k is set by RT and RK.} 0 1440 0 0 0.3 0.3 {}
