vco range, tuning and power at tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.include ../build/netlist/vco.spice
.include ../build/netlist/outbuf.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=trap

.param vsup=1.2 band=63 dv=0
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
tran 8.772e-12 1.252e-07 uic
meas tran ta when v(vco_out)=0.6 rise=8
meas tran tb when v(vco_out)=0.6 rise=38
meas tran ivco avg i(vdd) from=ta to=tb
meas tran ibuf avg i(vbuf) from=ta to=tb
let x = 30/(tb-ta)/1e6
set f0lo = $&x
let x = -ivco*1.2*1e3
set p_f0lo = $&x
let x = -ibuf*1.2*1e3
set pb_f0lo = $&x
meas tran ten when v(vco_out)=0.6 rise=2
let x = (ten-1.1e-9)*1e9
set start_f0lo = $&x
echo f0lo_mhz = $f0lo
alterparam band=0
alterparam dv=0
reset
tran 8.772e-12 1.252e-07 uic
meas tran ta when v(vco_out)=0.6 rise=8
meas tran tb when v(vco_out)=0.6 rise=38
meas tran ivco avg i(vdd) from=ta to=tb
meas tran ibuf avg i(vbuf) from=ta to=tb
let x = 30/(tb-ta)/1e6
set f0mid = $&x
let x = -ivco*1.2*1e3
set p_f0mid = $&x
let x = -ibuf*1.2*1e3
set pb_f0mid = $&x
meas tran ten when v(vco_out)=0.6 rise=2
let x = (ten-1.1e-9)*1e9
set start_f0mid = $&x
echo f0mid_mhz = $f0mid
alterparam band=0
alterparam dv=0.225
reset
tran 8.772e-12 1.252e-07 uic
meas tran ta when v(vco_out)=0.6 rise=8
meas tran tb when v(vco_out)=0.6 rise=38
meas tran ivco avg i(vdd) from=ta to=tb
meas tran ibuf avg i(vbuf) from=ta to=tb
let x = 30/(tb-ta)/1e6
set f0hi = $&x
let x = -ivco*1.2*1e3
set p_f0hi = $&x
let x = -ibuf*1.2*1e3
set pb_f0hi = $&x
meas tran ten when v(vco_out)=0.6 rise=2
let x = (ten-1.1e-9)*1e9
set start_f0hi = $&x
echo f0hi_mhz = $f0hi
alterparam band=32
alterparam dv=-0.225
reset
tran 8.772e-12 7.807e-08 uic
meas tran ta when v(vco_out)=0.6 rise=8
meas tran tb when v(vco_out)=0.6 rise=38
meas tran ivco avg i(vdd) from=ta to=tb
meas tran ibuf avg i(vbuf) from=ta to=tb
let x = 30/(tb-ta)/1e6
set f32lo = $&x
let x = -ivco*1.2*1e3
set p_f32lo = $&x
let x = -ibuf*1.2*1e3
set pb_f32lo = $&x
meas tran ten when v(vco_out)=0.6 rise=2
let x = (ten-1.1e-9)*1e9
set start_f32lo = $&x
echo f32lo_mhz = $f32lo
alterparam band=32
alterparam dv=0
reset
tran 8.772e-12 7.807e-08 uic
meas tran ta when v(vco_out)=0.6 rise=8
meas tran tb when v(vco_out)=0.6 rise=38
meas tran ivco avg i(vdd) from=ta to=tb
meas tran ibuf avg i(vbuf) from=ta to=tb
let x = 30/(tb-ta)/1e6
set f32mid = $&x
let x = -ivco*1.2*1e3
set p_f32mid = $&x
let x = -ibuf*1.2*1e3
set pb_f32mid = $&x
meas tran ten when v(vco_out)=0.6 rise=2
let x = (ten-1.1e-9)*1e9
set start_f32mid = $&x
echo f32mid_mhz = $f32mid
alterparam band=32
alterparam dv=0.225
reset
tran 8.772e-12 7.807e-08 uic
meas tran ta when v(vco_out)=0.6 rise=8
meas tran tb when v(vco_out)=0.6 rise=38
meas tran ivco avg i(vdd) from=ta to=tb
meas tran ibuf avg i(vbuf) from=ta to=tb
let x = 30/(tb-ta)/1e6
set f32hi = $&x
let x = -ivco*1.2*1e3
set p_f32hi = $&x
let x = -ibuf*1.2*1e3
set pb_f32hi = $&x
meas tran ten when v(vco_out)=0.6 rise=2
let x = (ten-1.1e-9)*1e9
set start_f32hi = $&x
echo f32hi_mhz = $f32hi
alterparam band=48
alterparam dv=-0.225
reset
tran 8.772e-12 5.400e-08 uic
meas tran ta when v(vco_out)=0.6 rise=8
meas tran tb when v(vco_out)=0.6 rise=38
meas tran ivco avg i(vdd) from=ta to=tb
meas tran ibuf avg i(vbuf) from=ta to=tb
let x = 30/(tb-ta)/1e6
set f48lo = $&x
let x = -ivco*1.2*1e3
set p_f48lo = $&x
let x = -ibuf*1.2*1e3
set pb_f48lo = $&x
meas tran ten when v(vco_out)=0.6 rise=2
let x = (ten-1.1e-9)*1e9
set start_f48lo = $&x
echo f48lo_mhz = $f48lo
alterparam band=48
alterparam dv=0
reset
tran 8.772e-12 5.400e-08 uic
meas tran ta when v(vco_out)=0.6 rise=8
meas tran tb when v(vco_out)=0.6 rise=38
meas tran ivco avg i(vdd) from=ta to=tb
meas tran ibuf avg i(vbuf) from=ta to=tb
let x = 30/(tb-ta)/1e6
set f48mid = $&x
let x = -ivco*1.2*1e3
set p_f48mid = $&x
let x = -ibuf*1.2*1e3
set pb_f48mid = $&x
meas tran ten when v(vco_out)=0.6 rise=2
let x = (ten-1.1e-9)*1e9
set start_f48mid = $&x
echo f48mid_mhz = $f48mid
alterparam band=48
alterparam dv=0.225
reset
tran 8.772e-12 5.400e-08 uic
meas tran ta when v(vco_out)=0.6 rise=8
meas tran tb when v(vco_out)=0.6 rise=38
meas tran ivco avg i(vdd) from=ta to=tb
meas tran ibuf avg i(vbuf) from=ta to=tb
let x = 30/(tb-ta)/1e6
set f48hi = $&x
let x = -ivco*1.2*1e3
set p_f48hi = $&x
let x = -ibuf*1.2*1e3
set pb_f48hi = $&x
meas tran ten when v(vco_out)=0.6 rise=2
let x = (ten-1.1e-9)*1e9
set start_f48hi = $&x
echo f48hi_mhz = $f48hi
alterparam band=49
alterparam dv=-0.225
reset
tran 8.772e-12 5.400e-08 uic
meas tran ta when v(vco_out)=0.6 rise=8
meas tran tb when v(vco_out)=0.6 rise=38
meas tran ivco avg i(vdd) from=ta to=tb
meas tran ibuf avg i(vbuf) from=ta to=tb
let x = 30/(tb-ta)/1e6
set f49lo = $&x
let x = -ivco*1.2*1e3
set p_f49lo = $&x
let x = -ibuf*1.2*1e3
set pb_f49lo = $&x
meas tran ten when v(vco_out)=0.6 rise=2
let x = (ten-1.1e-9)*1e9
set start_f49lo = $&x
echo f49lo_mhz = $f49lo
alterparam band=49
alterparam dv=0
reset
tran 8.772e-12 5.400e-08 uic
meas tran ta when v(vco_out)=0.6 rise=8
meas tran tb when v(vco_out)=0.6 rise=38
meas tran ivco avg i(vdd) from=ta to=tb
meas tran ibuf avg i(vbuf) from=ta to=tb
let x = 30/(tb-ta)/1e6
set f49mid = $&x
let x = -ivco*1.2*1e3
set p_f49mid = $&x
let x = -ibuf*1.2*1e3
set pb_f49mid = $&x
meas tran ten when v(vco_out)=0.6 rise=2
let x = (ten-1.1e-9)*1e9
set start_f49mid = $&x
echo f49mid_mhz = $f49mid
alterparam band=49
alterparam dv=0.225
reset
tran 8.772e-12 5.400e-08 uic
meas tran ta when v(vco_out)=0.6 rise=8
meas tran tb when v(vco_out)=0.6 rise=38
meas tran ivco avg i(vdd) from=ta to=tb
meas tran ibuf avg i(vbuf) from=ta to=tb
let x = 30/(tb-ta)/1e6
set f49hi = $&x
let x = -ivco*1.2*1e3
set p_f49hi = $&x
let x = -ibuf*1.2*1e3
set pb_f49hi = $&x
meas tran ten when v(vco_out)=0.6 rise=2
let x = (ten-1.1e-9)*1e9
set start_f49hi = $&x
echo f49hi_mhz = $f49hi
alterparam band=63
alterparam dv=-0.225
reset
tran 8.772e-12 3.733e-08 uic
meas tran ta when v(vco_out)=0.6 rise=8
meas tran tb when v(vco_out)=0.6 rise=38
meas tran ivco avg i(vdd) from=ta to=tb
meas tran ibuf avg i(vbuf) from=ta to=tb
let x = 30/(tb-ta)/1e6
set f63lo = $&x
let x = -ivco*1.2*1e3
set p_f63lo = $&x
let x = -ibuf*1.2*1e3
set pb_f63lo = $&x
meas tran ten when v(vco_out)=0.6 rise=2
let x = (ten-1.1e-9)*1e9
set start_f63lo = $&x
echo f63lo_mhz = $f63lo
alterparam band=63
alterparam dv=0
reset
tran 8.772e-12 3.733e-08 uic
meas tran ta when v(vco_out)=0.6 rise=8
meas tran tb when v(vco_out)=0.6 rise=38
meas tran ivco avg i(vdd) from=ta to=tb
meas tran ibuf avg i(vbuf) from=ta to=tb
let x = 30/(tb-ta)/1e6
set f63mid = $&x
let x = -ivco*1.2*1e3
set p_f63mid = $&x
let x = -ibuf*1.2*1e3
set pb_f63mid = $&x
meas tran ten when v(vco_out)=0.6 rise=2
let x = (ten-1.1e-9)*1e9
set start_f63mid = $&x
echo f63mid_mhz = $f63mid
alterparam band=63
alterparam dv=0.225
reset
tran 8.772e-12 3.733e-08 uic
meas tran ta when v(vco_out)=0.6 rise=8
meas tran tb when v(vco_out)=0.6 rise=38
meas tran ivco avg i(vdd) from=ta to=tb
meas tran ibuf avg i(vbuf) from=ta to=tb
let x = 30/(tb-ta)/1e6
set f63hi = $&x
let x = -ivco*1.2*1e3
set p_f63hi = $&x
let x = -ibuf*1.2*1e3
set pb_f63hi = $&x
meas tran ten when v(vco_out)=0.6 rise=2
let x = (ten-1.1e-9)*1e9
set start_f63hi = $&x
echo f63hi_mhz = $f63hi
alterparam band=50
alterparam dv=0
reset
tran 8.772e-12 5.400e-08 uic
meas tran ta when v(vco_out)=0.6 rise=8
meas tran tb when v(vco_out)=0.6 rise=38
meas tran ivco avg i(vdd) from=ta to=tb
meas tran ibuf avg i(vbuf) from=ta to=tb
let x = 30/(tb-ta)/1e6
set f50mid = $&x
let x = -ivco*1.2*1e3
set p_f50mid = $&x
let x = -ibuf*1.2*1e3
set pb_f50mid = $&x
meas tran ten when v(vco_out)=0.6 rise=2
let x = (ten-1.1e-9)*1e9
set start_f50mid = $&x
echo f50mid_mhz = $f50mid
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
let f32lo = $f32lo
let p_f32lo = $p_f32lo
let pb_f32lo = $pb_f32lo
let start_f32lo = $start_f32lo
let f32mid = $f32mid
let p_f32mid = $p_f32mid
let pb_f32mid = $pb_f32mid
let start_f32mid = $start_f32mid
let f32hi = $f32hi
let p_f32hi = $p_f32hi
let pb_f32hi = $pb_f32hi
let start_f32hi = $start_f32hi
let f48lo = $f48lo
let p_f48lo = $p_f48lo
let pb_f48lo = $pb_f48lo
let start_f48lo = $start_f48lo
let f48mid = $f48mid
let p_f48mid = $p_f48mid
let pb_f48mid = $pb_f48mid
let start_f48mid = $start_f48mid
let f48hi = $f48hi
let p_f48hi = $p_f48hi
let pb_f48hi = $pb_f48hi
let start_f48hi = $start_f48hi
let f49lo = $f49lo
let p_f49lo = $p_f49lo
let pb_f49lo = $pb_f49lo
let start_f49lo = $start_f49lo
let f49mid = $f49mid
let p_f49mid = $p_f49mid
let pb_f49mid = $pb_f49mid
let start_f49mid = $start_f49mid
let f49hi = $f49hi
let p_f49hi = $p_f49hi
let pb_f49hi = $pb_f49hi
let start_f49hi = $start_f49hi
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
let f50mid = $f50mid
let p_f50mid = $p_f50mid
let pb_f50mid = $pb_f50mid
let start_f50mid = $start_f50mid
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
let k1_32 = (f32mid-f32lo)/0.225
let k2_32 = (f32hi-f32mid)/0.225
let kvco_32 = (f32hi-f32lo)/0.45
let spread_32 = 50*abs(k2_32-k1_32)/kvco_32
let tune_32 = 100*(f32hi-f32lo)/f32lo
echo kvco_band32_mhz_per_v = $&kvco_32
let rel_32 = kvco_32/f32mid
echo kvco_rel_band32_per_v = $&rel_32
echo kvco_spread_band32_pct = $&spread_32
echo tuning_band32_pct = $&tune_32
let k1_48 = (f48mid-f48lo)/0.225
let k2_48 = (f48hi-f48mid)/0.225
let kvco_48 = (f48hi-f48lo)/0.45
let spread_48 = 50*abs(k2_48-k1_48)/kvco_48
let tune_48 = 100*(f48hi-f48lo)/f48lo
echo kvco_band48_mhz_per_v = $&kvco_48
let rel_48 = kvco_48/f48mid
echo kvco_rel_band48_per_v = $&rel_48
echo kvco_spread_band48_pct = $&spread_48
echo tuning_band48_pct = $&tune_48
let k1_49 = (f49mid-f49lo)/0.225
let k2_49 = (f49hi-f49mid)/0.225
let kvco_49 = (f49hi-f49lo)/0.45
let spread_49 = 50*abs(k2_49-k1_49)/kvco_49
let tune_49 = 100*(f49hi-f49lo)/f49lo
echo kvco_band49_mhz_per_v = $&kvco_49
let rel_49 = kvco_49/f49mid
echo kvco_rel_band49_per_v = $&rel_49
echo kvco_spread_band49_pct = $&spread_49
echo tuning_band49_pct = $&tune_49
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
let step_lo = 100*(f49mid-f48mid)/f48mid
let step_hi = 100*(f50mid-f49mid)/f49mid
let overlap = 100*(f48hi-f49lo)/f49lo
compose spreads values $&spread_0 $&spread_32 $&spread_48 $&spread_49 $&spread_63
let spread = vecmax(spreads)
echo fmin_mhz = $&fmin
echo fmax_mhz = $&fmax
echo step_48_49_pct = $&step_lo
echo step_49_50_pct = $&step_hi
echo overlap_pct = $&overlap
echo kvco_spread_pct = $&spread
echo f960_band = 49
echo f960_mhz = $&f49mid
echo power_vco_960_mw = $&p_f49mid
echo power_outbuf_960_mw = $&pb_f49mid
echo start_ns = $&start_f49mid
quit
.endc
.end
