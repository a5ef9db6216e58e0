bias_tb: bias currents, start-up from a 0 V supply ramp, disable and restart

* CORNER
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/netlist/bias.spice
.param vsup=1.2
.temp 27
.option method=trap

* SUPPLY RAMP FROM 0 V
Vsup vsup 0 pwl(0 0 2u {vsup})
Rsup vsup vdd 1
Cdec vdd 0 10p

* ENABLE FROM A KIT BUFFER
* en follows the ramp, drops at 20 us and returns at 30 us
Ven enin 0 pwl(0 0 2u {vsup} 20u {vsup} 20.1u 0 30u 0 30.1u {vsup})
Rdrv enin enbuf 2k
Xbuf en enbuf vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST
Xdut en en iref_cp ib_amp ib_vco ib_cmp vdd 0 bias

* CONSUMER DIODES
Viref vdd iref_top 0
Xpref iref_cp iref_cp iref_top iref_top sg13_lv_pmos w=1u l=2u ng=1 m=16
Vamp ib_amp amp_d 0
Xnamp amp_d amp_d 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
Vvco ib_vco vco_d 0
Xnvco vco_d vco_d 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=4
Vcmp ib_cmp cmp_d 0
Xncmp cmp_d cmp_d 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1

.control
set num_threads=1
tran 5n 40u
let iref = i(Viref)
let iamp = i(Vamp)
let ivco = i(Vvco)
let icmp = i(Vcmp)
meas tran iref_avg avg iref from=15u to=19u
meas tran iamp_avg avg iamp from=15u to=19u
meas tran ivco_avg avg ivco from=15u to=19u
meas tran icmp_avg avg icmp from=15u to=19u
meas tran isup_avg avg i(Vsup) from=15u to=19u
meas tran isup_off avg i(Vsup) from=27u to=29u
meas tran iref_off avg iref from=27u to=29u
* the supply ramp ends at 2 us, en returns at 30 us
let thr = 0.9*iref_avg
set thr = "$&thr"
meas tran t90 when iref=$thr rise=1
meas tran t90_restart when iref=$thr rise=1 from=30u
let ua = 1e6
let na = 1e9
let iref_out = iref_avg*ua
let amp_out = iamp_avg*ua
let vco_out = ivco_avg*ua
let cmp_out = icmp_avg*ua
let sup_out = -isup_avg*ua
let off_out = -isup_off*ua
let offref_out = iref_off*na
let start_out = t90*ua
let restart_out = (t90_restart - 30u)*ua
echo "iref_cp_ua = $&iref_out"
echo "ib_amp_ua = $&amp_out"
echo "ib_vco_ua = $&vco_out"
echo "ib_cmp_ua = $&cmp_out"
echo "supply_with_loads_ua = $&sup_out"
echo "disabled_supply_ua = $&off_out"
echo "disabled_iref_na = $&offref_out"
echo "startup_to_90pct_us = $&start_out"
echo "restart_to_90pct_us = $&restart_out"
.endc
.end
