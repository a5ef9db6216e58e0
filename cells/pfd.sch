v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -600 -380 0 0 {name=p2 lab=div}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=en}
C {devices/opin.sym} -600 -340 0 0 {name=p4 lab=up}
C {devices/opin.sym} -600 -320 0 0 {name=p5 lab=upb}
C {devices/opin.sym} -600 -300 0 0 {name=p6 lab=dn}
C {devices/opin.sym} -600 -280 0 0 {name=p7 lab=dnb}
C {devices/opin.sym} -600 -260 0 0 {name=p8 lab=lead}
C {devices/iopin.sym} -600 -240 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -600 -220 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPu1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=xa_u}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=rst}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1u: series pair charges x in half a period} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MPu2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l5 lab=xa_u}
C {devices/lab_pin.sym} 380 30 0 0 {name=l6 lab=x_u}
C {devices/lab_pin.sym} 340 0 0 0 {name=l7 lab=ref}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=vdd}
T {1u: matches MP1, min L for speed} 400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MNu3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l9 lab=x_u}
C {devices/lab_pin.sym} 740 30 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 700 0 0 0 {name=l11 lab=rst}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {1u: fast reset keeps the pulse short} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MPu4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l14 lab=qb_u}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l15 lab=x_u}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l16 lab=vdd}
T {2u: clears qb fast on reset} 1120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MNu5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l17 lab=qb_u}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l18 lab=sa_u}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l19 lab=ref}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l20 lab=vss}
T {1u: stacked pair sets edge delay} 1480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNu6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l21 lab=sa_u}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l23 lab=x_u}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l24 lab=vss}
T {1u: same as MN5} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=MPu7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 2180 30 0 0 {name=l26 lab=b_u}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l27 lab=qb_u}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l28 lab=vdd}
T {inverter to active-high copy} 2200 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 0 0 0 {name=MNu7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 -30 0 0 {name=l29 lab=b_u}
C {devices/lab_pin.sym} 2540 30 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l31 lab=qb_u}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l32 lab=vss}
T {0.5u: ratio 2 for mid trip} 2560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MNu8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l33 lab=a_u}
C {devices/lab_pin.sym} 20 250 0 0 {name=l34 lab=qb_u}
C {devices/lab_pin.sym} -20 220 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 220 0 0 {name=l36 lab=vss}
T {pass gate matches inverter delay} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 220 0 0 {name=MPu8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 190 0 0 {name=l37 lab=qb_u}
C {devices/lab_pin.sym} 380 250 0 0 {name=l38 lab=a_u}
C {devices/lab_pin.sym} 340 220 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 380 220 0 0 {name=l40 lab=vdd}
T {pass gate, always on} 400 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 220 0 0 {name=MPu9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 190 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 740 250 0 0 {name=l42 lab=up}
C {devices/lab_pin.sym} 700 220 0 0 {name=l43 lab=a_u}
C {devices/lab_pin.sym} 740 220 0 0 {name=l44 lab=vdd}
T {2u: pump switch gates and reset load} 760 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 220 0 0 {name=MNu9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 190 0 0 {name=l45 lab=up}
C {devices/lab_pin.sym} 1100 250 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l47 lab=a_u}
C {devices/lab_pin.sym} 1100 220 0 0 {name=l48 lab=vss}
T {1u: pump switch gates} 1120 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 220 0 0 {name=MPu10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 190 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1460 250 0 0 {name=l50 lab=upb}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l51 lab=b_u}
C {devices/lab_pin.sym} 1460 220 0 0 {name=l52 lab=vdd}
T {2u: pump switch gates} 1480 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 220 0 0 {name=MNu10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 190 0 0 {name=l53 lab=upb}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1780 220 0 0 {name=l55 lab=b_u}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l56 lab=vss}
T {1.5u: sets the complement crossing} 1840 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 220 0 0 {name=MPd1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 190 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 2180 250 0 0 {name=l58 lab=xa_d}
C {devices/lab_pin.sym} 2140 220 0 0 {name=l59 lab=rst}
C {devices/lab_pin.sym} 2180 220 0 0 {name=l60 lab=vdd}
T {1u: series pair charges x in half a period} 2200 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 220 0 0 {name=MPd2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 190 0 0 {name=l61 lab=xa_d}
C {devices/lab_pin.sym} 2540 250 0 0 {name=l62 lab=x_d}
C {devices/lab_pin.sym} 2500 220 0 0 {name=l63 lab=div}
C {devices/lab_pin.sym} 2540 220 0 0 {name=l64 lab=vdd}
T {1u: matches MP1, min L for speed} 2560 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MNd3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l65 lab=x_d}
C {devices/lab_pin.sym} 20 470 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} -20 440 0 0 {name=l67 lab=rst}
C {devices/lab_pin.sym} 20 440 0 0 {name=l68 lab=vss}
T {1u: fast reset keeps the pulse short} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 440 0 0 {name=MPd4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 410 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 380 470 0 0 {name=l70 lab=qb_d}
C {devices/lab_pin.sym} 340 440 0 0 {name=l71 lab=x_d}
C {devices/lab_pin.sym} 380 440 0 0 {name=l72 lab=vdd}
T {2u: clears qb fast on reset} 400 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 440 0 0 {name=MNd5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 410 0 0 {name=l73 lab=qb_d}
C {devices/lab_pin.sym} 740 470 0 0 {name=l74 lab=sa_d}
C {devices/lab_pin.sym} 700 440 0 0 {name=l75 lab=div}
C {devices/lab_pin.sym} 740 440 0 0 {name=l76 lab=vss}
T {1u: stacked pair sets edge delay} 760 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 440 0 0 {name=MNd6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 410 0 0 {name=l77 lab=sa_d}
C {devices/lab_pin.sym} 1100 470 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1060 440 0 0 {name=l79 lab=x_d}
C {devices/lab_pin.sym} 1100 440 0 0 {name=l80 lab=vss}
T {1u: same as MN5} 1120 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 440 0 0 {name=MPd7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 410 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1460 470 0 0 {name=l82 lab=b_d}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l83 lab=qb_d}
C {devices/lab_pin.sym} 1460 440 0 0 {name=l84 lab=vdd}
T {inverter to active-high copy} 1480 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 440 0 0 {name=MNd7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 410 0 0 {name=l85 lab=b_d}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1780 440 0 0 {name=l87 lab=qb_d}
C {devices/lab_pin.sym} 1820 440 0 0 {name=l88 lab=vss}
T {0.5u: ratio 2 for mid trip} 1840 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 440 0 0 {name=MNd8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 410 0 0 {name=l89 lab=a_d}
C {devices/lab_pin.sym} 2180 470 0 0 {name=l90 lab=qb_d}
C {devices/lab_pin.sym} 2140 440 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 2180 440 0 0 {name=l92 lab=vss}
T {pass gate matches inverter delay} 2200 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 440 0 0 {name=MPd8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 410 0 0 {name=l93 lab=qb_d}
C {devices/lab_pin.sym} 2540 470 0 0 {name=l94 lab=a_d}
C {devices/lab_pin.sym} 2500 440 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2540 440 0 0 {name=l96 lab=vdd}
T {pass gate, always on} 2560 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MPd9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 20 690 0 0 {name=l98 lab=dn}
C {devices/lab_pin.sym} -20 660 0 0 {name=l99 lab=a_d}
C {devices/lab_pin.sym} 20 660 0 0 {name=l100 lab=vdd}
T {2u: pump switch gates and reset load} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 660 0 0 {name=MNd9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 630 0 0 {name=l101 lab=dn}
C {devices/lab_pin.sym} 380 690 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 340 660 0 0 {name=l103 lab=a_d}
C {devices/lab_pin.sym} 380 660 0 0 {name=l104 lab=vss}
T {1u: pump switch gates} 400 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 660 0 0 {name=MPd10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 630 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 740 690 0 0 {name=l106 lab=dnb}
C {devices/lab_pin.sym} 700 660 0 0 {name=l107 lab=b_d}
C {devices/lab_pin.sym} 740 660 0 0 {name=l108 lab=vdd}
T {2u: pump switch gates} 760 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 660 0 0 {name=MNd10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 630 0 0 {name=l109 lab=dnb}
C {devices/lab_pin.sym} 1100 690 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l111 lab=b_d}
C {devices/lab_pin.sym} 1100 660 0 0 {name=l112 lab=vss}
T {1u: sets the complement crossing} 1120 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 660 0 0 {name=MPR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 630 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1460 690 0 0 {name=l114 lab=r1}
C {devices/lab_pin.sym} 1420 660 0 0 {name=l115 lab=up}
C {devices/lab_pin.sym} 1460 660 0 0 {name=l116 lab=vdd}
T {0.5u: light load on up} 1480 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 660 0 0 {name=MPR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1820 690 0 0 {name=l118 lab=r1}
C {devices/lab_pin.sym} 1780 660 0 0 {name=l119 lab=dn}
C {devices/lab_pin.sym} 1820 660 0 0 {name=l120 lab=vdd}
T {0.5u: light load on dn} 1840 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 660 0 0 {name=MNR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 630 0 0 {name=l121 lab=r1}
C {devices/lab_pin.sym} 2180 690 0 0 {name=l122 lab=ra}
C {devices/lab_pin.sym} 2140 660 0 0 {name=l123 lab=up}
C {devices/lab_pin.sym} 2180 660 0 0 {name=l124 lab=vss}
T {1u: stacked pull-down} 2200 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 660 0 0 {name=MNR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 630 0 0 {name=l125 lab=ra}
C {devices/lab_pin.sym} 2540 690 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 2500 660 0 0 {name=l127 lab=dn}
C {devices/lab_pin.sym} 2540 660 0 0 {name=l128 lab=vss}
T {1u: stacked pull-down} 2560 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MPR3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 20 910 0 0 {name=l130 lab=rst}
C {devices/lab_pin.sym} -20 880 0 0 {name=l131 lab=r1}
C {devices/lab_pin.sym} 20 880 0 0 {name=l132 lab=vdd}
T {2u: drives four reset gates} 40 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 880 0 0 {name=MPR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 850 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 380 910 0 0 {name=l134 lab=rst}
C {devices/lab_pin.sym} 340 880 0 0 {name=l135 lab=en}
C {devices/lab_pin.sym} 380 880 0 0 {name=l136 lab=vdd}
T {en low forces reset} 400 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 880 0 0 {name=MNR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 850 0 0 {name=l137 lab=rst}
C {devices/lab_pin.sym} 740 910 0 0 {name=l138 lab=rb}
C {devices/lab_pin.sym} 700 880 0 0 {name=l139 lab=r1}
C {devices/lab_pin.sym} 740 880 0 0 {name=l140 lab=vss}
T {1u: stacked pull-down} 760 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 880 0 0 {name=MNR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 850 0 0 {name=l141 lab=rb}
C {devices/lab_pin.sym} 1100 910 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 1060 880 0 0 {name=l143 lab=en}
C {devices/lab_pin.sym} 1100 880 0 0 {name=l144 lab=vss}
T {1u: stacked pull-down} 1120 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 880 0 0 {name=MPL1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 850 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 1460 910 0 0 {name=l146 lab=la}
C {devices/lab_pin.sym} 1420 880 0 0 {name=l147 lab=upb}
C {devices/lab_pin.sym} 1460 880 0 0 {name=l148 lab=vdd}
T {2u: short setup for a falling upb} 1480 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 880 0 0 {name=MPL2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 850 0 0 {name=l149 lab=la}
C {devices/lab_pin.sym} 1820 910 0 0 {name=l150 lab=l1}
C {devices/lab_pin.sym} 1780 880 0 0 {name=l151 lab=dn}
C {devices/lab_pin.sym} 1820 880 0 0 {name=l152 lab=vdd}
T {2u: as MPL1, clocked by dn} 1840 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 880 0 0 {name=MNL3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 850 0 0 {name=l153 lab=l1}
C {devices/lab_pin.sym} 2180 910 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 2140 880 0 0 {name=l155 lab=upb}
C {devices/lab_pin.sym} 2180 880 0 0 {name=l156 lab=vss}
T {small: light load on upb} 2200 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 880 0 0 {name=MPL4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 850 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 2540 910 0 0 {name=l158 lab=l2}
C {devices/lab_pin.sym} 2500 880 0 0 {name=l159 lab=dn}
C {devices/lab_pin.sym} 2540 880 0 0 {name=l160 lab=vdd}
T {precharge of l2} 2560 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MNL5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l161 lab=l2}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l162 lab=lb}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l163 lab=l1}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l164 lab=vss}
T {evaluates in a 150 ps clock pulse} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1100 0 0 {name=MNL6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1070 0 0 {name=l165 lab=lb}
C {devices/lab_pin.sym} 380 1130 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 340 1100 0 0 {name=l167 lab=dn}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l168 lab=vss}
T {as MNL5} 400 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1100 0 0 {name=MPL7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1070 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 740 1130 0 0 {name=l170 lab=lead}
C {devices/lab_pin.sym} 700 1100 0 0 {name=l171 lab=l2}
C {devices/lab_pin.sym} 740 1100 0 0 {name=l172 lab=vdd}
T {1u: drives the lead wire} 760 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1100 0 0 {name=MNL8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1070 0 0 {name=l173 lab=lead}
C {devices/lab_pin.sym} 1100 1130 0 0 {name=l174 lab=lc}
C {devices/lab_pin.sym} 1060 1100 0 0 {name=l175 lab=dn}
C {devices/lab_pin.sym} 1100 1100 0 0 {name=l176 lab=vss}
T {1u: stacked pull-down} 1120 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1100 0 0 {name=MNL9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1070 0 0 {name=l177 lab=lc}
C {devices/lab_pin.sym} 1460 1130 0 0 {name=l178 lab=vss}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l179 lab=l2}
C {devices/lab_pin.sym} 1460 1100 0 0 {name=l180 lab=vss}
T {1u: stacked pull-down} 1480 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1100 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1800 1070 0 0 {name=l181 lab=up}
C {devices/lab_pin.sym} 1800 1130 0 0 {name=l182 lab=vss}
T {route to pump, 5f} 1830 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2160 1100 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2160 1070 0 0 {name=l183 lab=upb}
C {devices/lab_pin.sym} 2160 1130 0 0 {name=l184 lab=vss}
T {route to pump, 5f} 2190 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 1100 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2520 1070 0 0 {name=l185 lab=dn}
C {devices/lab_pin.sym} 2520 1130 0 0 {name=l186 lab=vss}
T {route to pump, 5f} 2550 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1320 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 1290 0 0 {name=l187 lab=dnb}
C {devices/lab_pin.sym} 0 1350 0 0 {name=l188 lab=vss}
T {route to pump, 5f} 30 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 1320 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 360 1290 0 0 {name=l189 lab=lead}
C {devices/lab_pin.sym} 360 1350 0 0 {name=l190 lab=vss}
T {route to pump, 5f} 390 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 1320 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 720 1290 0 0 {name=l191 lab=rst}
C {devices/lab_pin.sym} 720 1350 0 0 {name=l192 lab=vss}
T {reset net spans both flops} 750 1360 0 0 0.2 0.2 {}
T {Tri-state PFD with a bang-bang sampler on lead} -400 -600 0 0 0.3 0.3 {}
T {Junction areas are left to the model (as=0, computed from w and ng)} -400 -570 0 0 0.3 0.3 {}
T {lead is a dynamic node that holds between div edges and is undefined after div stops} -400 -540 0 0 0.3 0.3 {}
