outbuf drive into 200 fF at 960 MHz
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param supply=1.2
.temp 27
.include ../build/netlist/outbuf.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=trap

* SUPPLIES
vdd vdd 0 {supply}
vdrv vddd 0 {supply}

* STIMULUS
* A kit inverter stands in for the VCO level restorer, the pulse source behind it has 60 ps edges
vclk raw 0 pulse 0 {supply} 0.2n 60p 60p 0.46n 1.0417n
xsrc in raw vddd 0 sg13g2_inv_2
cin in 0 5f
ven en 0 pwl 0 0 1n 0 1.05n {supply} 30n {supply} 30.05n 0

* DEVICE UNDER TEST
xbuf in en out vdd 0 outbuf
cload out 0 200f

.control
set num_threads=1
tran 17p 40n
let vsup = 1.2
let low = 0.1*vsup
let high = 0.9*vsup
let half = 0.5*vsup
meas tran ibuf avg i(vdd) from=10n to=29.17n
meas tran tr trig v(out) val=$&low rise=10 targ v(out) val=$&high rise=10
meas tran tf trig v(out) val=$&high fall=10 targ v(out) val=$&low fall=10
meas tran tpd trig v(in) val=$&half td=9.5n fall=1 targ v(out) val=$&half td=9.5n rise=1
meas tran vheld max v(out) from=31n to=40n
let p = -ibuf*vsup*1e3
let rise = tr*1e12
let fall = tf*1e12
let delay = tpd*1e12
echo power_outbuf_960_mw = $&p
echo rise_ps = $&rise
echo fall_ps = $&fall
echo delay_ps = $&delay
echo held_out_max_v = $&vheld
quit
.endc
.end
