cpdac_row: UP and DN pump currents at mid-window, pump code 32

* SUPPLY AND BIAS NEIGHBOUR
Vsup vdd 0 {vdd}
Xbias vdd vdd iref_cp ib_amp ib_vco ib_cmp vdd 0 bias
Xlvco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=4
Xlcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1

* STATIC CODES
* icp=32, trim_up=trim_dn=32, M_DAC=2, every DAC cell parked on vrep
Vhi hi 0 {vdd}
Vlo lo 0 0

* PUMP SWITCH DRIVE FROM KIT CELLS
Vupin upin 0 0
Vdnin dnin 0 0
Xiupb upb upin vdd 0 sg13g2_inv_1
Xiup up upb vdd 0 sg13g2_inv_1
Xidnb dnb dnin vdd 0 sg13g2_inv_1
Xidn dn dnb vdd 0 sg13g2_inv_1

* OUTPUT NODE
* vcp is held at mid-window by a source, whose current is the pump current
Vvcp vcp 0 {vdd/2}

* DEVICE UNDER TEST
Xdut vcp vrep lo lo lo lo lo hi lo lo lo lo lo hi lo lo lo lo lo hi lo up upb dn dnb
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo iref_cp ib_amp vdd 0 cpdac

.control
set num_threads=1
op
let vs = v(vdd)
set vs = "$&vs"
alter Vupin dc=$vs
op
let iup = i(Vvcp)
set iup = "$&iup"
alter Vupin dc=0
alter Vdnin dc=$vs
op
let idn = -i(Vvcp)
set idn = "$&idn"
let iupu = $iup*1e6
let idnu = $idn*1e6
let mism = 200*($iup - $idn)/($iup + $idn)
echo "iup_ua = $&iupu"
echo "idn_ua = $&idnu"
echo "updn_mismatch_pct = $&mism"
.endc
.end
