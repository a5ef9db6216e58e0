.subckt loopfilter vcp vctrl pre iso tap0 tap1 vdd vss
XR1 vcp r1b vss rhigh w=1e-6 l=7.2e-6 m=1 b=0
XC1 n1 vss cap_cmim w=30e-6 l=30e-6 m=39
XC2 vcp vss cap_cmim w=38.2e-6 l=38.2e-6 m=1
XR3 vcp r3b vss rhigh w=1e-6 l=11.4e-6 m=1 b=0
XC3 vctrl vss cap_cmim w=18.2e-6 l=18.2e-6 m=1
XMNS1 r1b isob n1 vss sg13_lv_nmos w=16u l=0.13u ng=2 m=1
XMNS3 r3b isob vctrl vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XCW3 n1 vss cparasitic C=5f
.ends
