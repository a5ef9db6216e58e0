v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vcp}
C {devices/opin.sym} -600 -380 0 0 {name=p2 lab=vctrl}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=pre}
C {devices/ipin.sym} -600 -340 0 0 {name=p4 lab=tap}
C {devices/iopin.sym} -600 -320 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 -300 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=1e-6 l=7.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vcp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=n1}
T {w=1u l=7.2u: 10.8k at tt, same segment as the pump reference} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=39 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l3 lab=n1}
C {devices/lab_pin.sym} 360 30 0 0 {name=l4 lab=vss}
T {39 x 900 um2: 52.8 pF} 390 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C2 model=cap_cmim w=38.2e-6 l=38.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l5 lab=vcp}
C {devices/lab_pin.sym} 720 30 0 0 {name=l6 lab=vss}
T {38.2u square: 2.2 pF} 750 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1080 0 0 0 {name=R3 w=1e-6 l=11.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l7 lab=vcp}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l8 lab=vctrl}
T {w=1u l=11.4u: 17k at tt} 1110 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=C3 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l9 lab=vctrl}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l10 lab=vss}
T {18.2u square: 0.50 pF, VCO adds 50 fF} 1470 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l12 lab=preb}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l13 lab=pre}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l14 lab=vdd}
T {pre inverter, light load} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -30 0 0 {name=l15 lab=preb}
C {devices/lab_pin.sym} 2180 30 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l17 lab=pre}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l18 lab=vss}
T {pre inverter} 2200 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 2540 30 0 0 {name=l20 lab=tapb}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l21 lab=tap}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l22 lab=vdd}
T {tap inverter} 2560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l23 lab=tapb}
C {devices/lab_pin.sym} 20 250 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} -20 220 0 0 {name=l25 lab=tap}
C {devices/lab_pin.sym} 20 220 0 0 {name=l26 lab=vss}
T {tap inverter} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 220 0 0 {name=MP3 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 190 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 380 250 0 0 {name=l28 lab=top}
C {devices/lab_pin.sym} 340 220 0 0 {name=l29 lab=preb}
C {devices/lab_pin.sym} 380 220 0 0 {name=l30 lab=vdd}
T {40u: a few percent of the string, cuts it in standby} 400 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 720 220 0 0 {name=RT w=2e-6 l=3.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=4}
C {devices/lab_pin.sym} 720 190 0 0 {name=l31 lab=top}
C {devices/lab_pin.sym} 720 250 0 0 {name=l32 lab=mid}
T {unit w=2u l=3.4u, m=4: 4 parts of 8, 0.6k} 750 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1080 220 0 0 {name=RB1 w=2e-6 l=3.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=4}
C {devices/lab_pin.sym} 1080 190 0 0 {name=l33 lab=mid}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l34 lab=x}
T {m=4: 4 parts of 8, tap at VDD/2} 1110 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1440 220 0 0 {name=RB2 w=2e-6 l=3.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=6}
C {devices/lab_pin.sym} 1440 190 0 0 {name=l35 lab=x}
C {devices/lab_pin.sym} 1440 250 0 0 {name=l36 lab=y}
T {m=6, l=3.8u: adds 8/3 parts plus the switch error, tap at 5/8 VDD} 1470 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 220 0 0 {name=MN3 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 190 0 0 {name=l37 lab=x}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l38 lab=foot}
C {devices/lab_pin.sym} 1780 220 0 0 {name=l39 lab=tapb}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l40 lab=vss}
T {20u: tap 0 return, with MN5 matches MP3} 1840 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 220 0 0 {name=MN4 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 190 0 0 {name=l41 lab=y}
C {devices/lab_pin.sym} 2180 250 0 0 {name=l42 lab=foot}
C {devices/lab_pin.sym} 2140 220 0 0 {name=l43 lab=tap}
C {devices/lab_pin.sym} 2180 220 0 0 {name=l44 lab=vss}
T {20u: tap 1 return} 2200 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 220 0 0 {name=MN5 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 190 0 0 {name=l45 lab=foot}
C {devices/lab_pin.sym} 2540 250 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 2500 220 0 0 {name=l47 lab=pre}
C {devices/lab_pin.sym} 2540 220 0 0 {name=l48 lab=vss}
T {20u: cuts the string in standby} 2560 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MN6 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l49 lab=n1}
C {devices/lab_pin.sym} 20 470 0 0 {name=l50 lab=mid}
C {devices/lab_pin.sym} -20 440 0 0 {name=l51 lab=pre}
C {devices/lab_pin.sym} 20 440 0 0 {name=l52 lab=vss}
T {20u: 300 ns settling on C1} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 440 0 0 {name=MP6 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 410 0 0 {name=l53 lab=n1}
C {devices/lab_pin.sym} 380 470 0 0 {name=l54 lab=mid}
C {devices/lab_pin.sym} 340 440 0 0 {name=l55 lab=preb}
C {devices/lab_pin.sym} 380 440 0 0 {name=l56 lab=vdd}
T {20u: pairs with MN6 near mid-rail} 400 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 440 0 0 {name=MN7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 410 0 0 {name=l57 lab=vcp}
C {devices/lab_pin.sym} 740 470 0 0 {name=l58 lab=mid}
C {devices/lab_pin.sym} 700 440 0 0 {name=l59 lab=pre}
C {devices/lab_pin.sym} 740 440 0 0 {name=l60 lab=vss}
T {4u: C2 only, small leak} 760 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 440 0 0 {name=MP7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 410 0 0 {name=l61 lab=vcp}
C {devices/lab_pin.sym} 1100 470 0 0 {name=l62 lab=mid}
C {devices/lab_pin.sym} 1060 440 0 0 {name=l63 lab=preb}
C {devices/lab_pin.sym} 1100 440 0 0 {name=l64 lab=vdd}
T {4u: pairs with MN7} 1120 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 440 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1440 410 0 0 {name=l65 lab=vcp}
C {devices/lab_pin.sym} 1440 470 0 0 {name=l66 lab=vss}
T {pump and DAC route, 10f} 1470 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 440 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1800 410 0 0 {name=l67 lab=vctrl}
C {devices/lab_pin.sym} 1800 470 0 0 {name=l68 lab=vss}
T {route to VCO, 10f} 1830 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2160 440 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2160 410 0 0 {name=l69 lab=n1}
C {devices/lab_pin.sym} 2160 470 0 0 {name=l70 lab=vss}
T {C1 array bus, 5f} 2190 480 0 0 0.2 0.2 {}
T {Third-order passive loop filter with precharge divider} -400 -600 0 0 0.3 0.3 {}
T {Junction areas are left to the model (as=0, computed from w and ng)} -400 -570 0 0 0.3 0.3 {}
T {RT and RB1 use one unit rhigh segment, RB2 is 12 percent longer to absorb the switch resistance} -400 -540 0 0 0.3 0.3 {}
