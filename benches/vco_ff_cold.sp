vco band ends at ff_cold
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.temp -40
.include ../build/netlist/vco.spice
.include ../build/netlist/outbuf.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=trap

.param vsup=1.26 band=63 dv=0
vdd vdd 0 {vsup}
vbuf vddb 0 {vsup}
vload vddl 0 {vsup}

* CONTROL AND CODES
* vctrl comes from the loop filter through R3, so it is driven through 17 kOhm with C3
vvc vcsrc 0 {vsup/2+dv}
rr3 vcsrc vctrl 17k
cc3 vctrl 0 0.5p
.ic v(vctrl)={vsup/2+dv}
ven enraw 0 pwl 0 0 1n 0 1.1n {vsup}
xdrv en enraw vddl 0 sg13g2_buf_1
iib vdd ib 20u
vb0 b0 0 {vsup*(floor(band/1)-2*floor(band/2))}
vb1 b1 0 {vsup*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vsup*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vsup*(floor(band/8)-2*floor(band/16))}
vb4 b4 0 {vsup*(floor(band/16)-2*floor(band/32))}
vb5 b5 0 {vsup*(floor(band/32)-2*floor(band/64))}

* DEVICE UNDER TEST AND LOADS
xvco vctrl en b0 b1 b2 b3 b4 b5 ib vco_out vdd 0 vco
* a kit inverter stands in for the divider's TSPC input, 20 fF for its route
xtspc divin vco_out vddl 0 sg13g2_inv_1
cdiv divin 0 5f
cwire vco_out 0 20f
xbuf vco_out vddb clk_out vddb 0 outbuf
cpad clk_out 0 200f

.control
set num_threads=1
set noaskquit
alterparam band=0
alterparam dv=-0.225
reset
tran 8.772e-12 1.578e-07 uic
meas tran ta when v(vco_out)=0.63 rise=8
meas tran tb when v(vco_out)=0.63 rise=38
meas tran ivco avg i(vdd) from=ta to=tb
meas tran ibuf avg i(vbuf) from=ta to=tb
let x = 30/(tb-ta)/1e6
set f0lo = $&x
let x = -ivco*1.26*1e3
set p_f0lo = $&x
let x = -ibuf*1.26*1e3
set pb_f0lo = $&x
meas tran ten when v(vco_out)=0.63 rise=2
let x = (ten-1.1e-9)*1e9
set start_f0lo = $&x
echo f0lo_mhz = $f0lo
alterparam band=0
alterparam dv=0
reset
tran 8.772e-12 1.578e-07 uic
meas tran ta when v(vco_out)=0.63 rise=8
meas tran tb when v(vco_out)=0.63 rise=38
meas tran ivco avg i(vdd) from=ta to=tb
meas tran ibuf avg i(vbuf) from=ta to=tb
let x = 30/(tb-ta)/1e6
set f0mid = $&x
let x = -ivco*1.26*1e3
set p_f0mid = $&x
let x = -ibuf*1.26*1e3
set pb_f0mid = $&x
meas tran ten when v(vco_out)=0.63 rise=2
let x = (ten-1.1e-9)*1e9
set start_f0mid = $&x
echo f0mid_mhz = $f0mid
alterparam band=0
alterparam dv=0.225
reset
tran 8.772e-12 1.578e-07 uic
meas tran ta when v(vco_out)=0.63 rise=8
meas tran tb when v(vco_out)=0.63 rise=38
meas tran ivco avg i(vdd) from=ta to=tb
meas tran ibuf avg i(vbuf) from=ta to=tb
let x = 30/(tb-ta)/1e6
set f0hi = $&x
let x = -ivco*1.26*1e3
set p_f0hi = $&x
let x = -ibuf*1.26*1e3
set pb_f0hi = $&x
meas tran ten when v(vco_out)=0.63 rise=2
let x = (ten-1.1e-9)*1e9
set start_f0hi = $&x
echo f0hi_mhz = $f0hi
alterparam band=63
alterparam dv=-0.225
reset
tran 8.772e-12 5.400e-08 uic
meas tran ta when v(vco_out)=0.63 rise=8
meas tran tb when v(vco_out)=0.63 rise=38
meas tran ivco avg i(vdd) from=ta to=tb
meas tran ibuf avg i(vbuf) from=ta to=tb
let x = 30/(tb-ta)/1e6
set f63lo = $&x
let x = -ivco*1.26*1e3
set p_f63lo = $&x
let x = -ibuf*1.26*1e3
set pb_f63lo = $&x
meas tran ten when v(vco_out)=0.63 rise=2
let x = (ten-1.1e-9)*1e9
set start_f63lo = $&x
echo f63lo_mhz = $f63lo
alterparam band=63
alterparam dv=0
reset
tran 8.772e-12 5.400e-08 uic
meas tran ta when v(vco_out)=0.63 rise=8
meas tran tb when v(vco_out)=0.63 rise=38
meas tran ivco avg i(vdd) from=ta to=tb
meas tran ibuf avg i(vbuf) from=ta to=tb
let x = 30/(tb-ta)/1e6
set f63mid = $&x
let x = -ivco*1.26*1e3
set p_f63mid = $&x
let x = -ibuf*1.26*1e3
set pb_f63mid = $&x
meas tran ten when v(vco_out)=0.63 rise=2
let x = (ten-1.1e-9)*1e9
set start_f63mid = $&x
echo f63mid_mhz = $f63mid
alterparam band=63
alterparam dv=0.225
reset
tran 8.772e-12 5.400e-08 uic
meas tran ta when v(vco_out)=0.63 rise=8
meas tran tb when v(vco_out)=0.63 rise=38
meas tran ivco avg i(vdd) from=ta to=tb
meas tran ibuf avg i(vbuf) from=ta to=tb
let x = 30/(tb-ta)/1e6
set f63hi = $&x
let x = -ivco*1.26*1e3
set p_f63hi = $&x
let x = -ibuf*1.26*1e3
set pb_f63hi = $&x
meas tran ten when v(vco_out)=0.63 rise=2
let x = (ten-1.1e-9)*1e9
set start_f63hi = $&x
echo f63hi_mhz = $f63hi
let f0lo = $f0lo
let p_f0lo = $p_f0lo
let pb_f0lo = $pb_f0lo
let start_f0lo = $start_f0lo
let f0mid = $f0mid
let p_f0mid = $p_f0mid
let pb_f0mid = $pb_f0mid
let start_f0mid = $start_f0mid
let f0hi = $f0hi
let p_f0hi = $p_f0hi
let pb_f0hi = $pb_f0hi
let start_f0hi = $start_f0hi
let f63lo = $f63lo
let p_f63lo = $p_f63lo
let pb_f63lo = $pb_f63lo
let start_f63lo = $start_f63lo
let f63mid = $f63mid
let p_f63mid = $p_f63mid
let pb_f63mid = $pb_f63mid
let start_f63mid = $start_f63mid
let f63hi = $f63hi
let p_f63hi = $p_f63hi
let pb_f63hi = $pb_f63hi
let start_f63hi = $start_f63hi
let k1_0 = (f0mid-f0lo)/0.225
let k2_0 = (f0hi-f0mid)/0.225
let kvco_0 = (f0hi-f0lo)/0.45
let spread_0 = 50*abs(k2_0-k1_0)/kvco_0
let tune_0 = 100*(f0hi-f0lo)/f0lo
echo kvco_band0_mhz_per_v = $&kvco_0
let rel_0 = kvco_0/f0mid
echo kvco_rel_band0_per_v = $&rel_0
echo kvco_spread_band0_pct = $&spread_0
echo tuning_band0_pct = $&tune_0
let k1_63 = (f63mid-f63lo)/0.225
let k2_63 = (f63hi-f63mid)/0.225
let kvco_63 = (f63hi-f63lo)/0.45
let spread_63 = 50*abs(k2_63-k1_63)/kvco_63
let tune_63 = 100*(f63hi-f63lo)/f63lo
echo kvco_band63_mhz_per_v = $&kvco_63
let rel_63 = kvco_63/f63mid
echo kvco_rel_band63_per_v = $&rel_63
echo kvco_spread_band63_pct = $&spread_63
echo tuning_band63_pct = $&tune_63
let fmin = f0lo
let fmax = f63hi
echo fmin_mhz = $&fmin
echo fmax_mhz = $&fmax
compose spreads values $&spread_0 $&spread_63
let spread = vecmax(spreads)
echo kvco_spread_pct = $&spread
quit
.endc
.end
