v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {devices/iopin.sym} -400 30 0 0 {name=p2 lab=vsw}
C {devices/iopin.sym} -400 60 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 90 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MH l=0.13u w=10u ng=4 m=24 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {240 um: 1.8 mV average, 11 mV peak under the divider at ff_cold, 2.5 GHz} 50 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MCL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 380 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 0 0 0 {name=l7 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {clamp: holds the rail and every output of the domain low with en low} 410 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MI1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 30 0 1 {name=l10 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 700 0 0 0 {name=l11 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {gate driver} 770 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MI2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l13 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l15 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {gate driver} 1130 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=CD model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l17 sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l18 sig_type=std_logic lab=vss}
T {2 pF decap, MIM above the domain's cells} 1490 40 0 0 0.2 0.2 {}
T {The header's n-well and every PMOS body of the domain sit on vsw.} 0 300 0 0 0.3 0.3 {}
