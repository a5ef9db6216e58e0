crossing rewrite case: an inverter on a kit buffer

* CORNER
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/netlist/bias.spice
.param supply=1.2
.param ratio_delay=0
.temp 27

vdd vdd 0 1.2
vin in 0 pulse(0 {supply} 1n 50p 50p 1n 2n)
xinv out in vdd 0 sg13g2_inv_1
* a threshold of 0.6 in a comment is left alone

.control
let vsup = 1.2
tran 1p 5n
let half = vsup / 2
meas tran tr when v(out)=$&half rise=1
echo "delay_ps = $&tr"
.endc
.end
