dacdrv_tb: code latching, pulse gating and output skew into cpdac

* CORNER
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/cpdac.spice
.include ../build/netlist/dacdrv.spice
.param vsup=1.2
.param tvco=1.041667n
.temp 27
.option method=trap

Vsup vdd 0 {vsup}

* LOAD: CPDAC WITH ITS BIAS, ICP=32, TRIM 32
Xbias vdd vdd iref_cp ib_amp ib_vco ib_cmp vdd 0 bias
Xlvco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=4
Xlcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
Vvcp vcp 0 {vsup/2}
Xload vcp vrep 0 0 0 0 0 vdd 0 0 0 0 0 vdd 0 0 0 0 0 vdd 0 0 vdd 0 vdd
+ src0 src1 src2 src3 src4 src5 src6 snk0 snk1 snk2 snk3 snk4 snk5 snk6 iref_cp ib_amp vdd 0 cpdac

* DEVICE UNDER TEST
Xdut c0 c1 c2 c3 c4 c5 c6 sg pulse div src0 src1 src2 src3 src4 src5 src6 snk0 snk1 snk2 snk3 snk4 snk5 snk6 vdd 0 dacdrv

* STIMULUS FROM KIT CELLS
* edges at 5, 25, 45, 65 ns latch 39 sink, 39 source, 8 sink, 0
* every code changes 200 ps after the edge that latched the previous one, inside the pulse
Vc0 c0_in 0 pwl(0 0 1n 0 1.05n {vsup} 45.2n {vsup} 45.25n 0)
Vc1 c1_in 0 pwl(0 0 1n 0 1.05n {vsup} 25.2n {vsup} 25.25n 0)
Vsg sg_in 0 pwl(0 0 5.2n 0 5.25n {vsup} 25.2n {vsup} 25.25n 0)
Vdiv div_in 0 pulse(0 {vsup} 5n 30p 30p 10n 20n)
Vpul pulse_in 0 pulse(0 {vsup} 5.02n 30p 30p {2*tvco-30p} 20n)
Xb0 c0 c0_in vdd 0 sg13g2_buf_1
Xb1 c1 c1_in vdd 0 sg13g2_buf_1
Xb2 c2 c1_in vdd 0 sg13g2_buf_1
Xb3 c3 c1_in vdd 0 sg13g2_buf_1
Xb4 c4 c1_in vdd 0 sg13g2_buf_1
Xb5 c5 c1_in vdd 0 sg13g2_buf_1
Xb6 c6 c1_in vdd 0 sg13g2_buf_1
Xbs sg sg_in vdd 0 sg13g2_buf_1
Xbd div div_in vdd 0 sg13g2_buf_2
Xbp pulse pulse_in vdd 0 sg13g2_buf_2

.control
set num_threads=1
tran 2p 80n 0 2p
let vh = v(vdd)/2

* OUTPUT EDGES
* sinks in the first pulse, sources in the second, one period later
let tr = vector(14)
let tf = vector(14)
foreach k 0 1 2 3 4 5 6
  meas tran rk when v(snk$k)=vh rise=1 from=4n to=10n
  meas tran fk when v(snk$k)=vh fall=1 from=4n to=10n
  let tr[$k] = rk
  let tf[$k] = fk
  meas tran rk when v(src$k)=vh rise=1 from=24n to=30n
  meas tran fk when v(src$k)=vh fall=1 from=24n to=30n
  let tr[$k+7] = rk - 20n
  let tf[$k+7] = fk - 20n
end
let skew_rise = (vecmax(tr) - vecmin(tr))*1e12
let skew_fall = (vecmax(tf) - vecmin(tf))*1e12
let skew_rise_snk = (vecmax(tr[0,6]) - vecmin(tr[0,6]))*1e12
let skew_rise_src = (vecmax(tr[7,13]) - vecmin(tr[7,13]))*1e12
let skew_fall_snk = (vecmax(tf[0,6]) - vecmin(tf[0,6]))*1e12
let skew_fall_src = (vecmax(tf[7,13]) - vecmin(tf[7,13]))*1e12
let width_out = (tf[0] - tr[0])*1e12
meas tran pr when v(pulse)=vh rise=1 from=4n to=10n
meas tran pf when v(pulse)=vh fall=1 from=4n to=10n
let width_in = (pf - pr)*1e12
let delay_div_to_out = (tr[0] - pr)*1e12

* LATCHING AND GATING
* code 39 must hold through the second pulse although the inputs fall to 8 inside it
meas tran src1_min min v(src1) from=26n to=26.8n
* third pulse is 8 LSB sink only, fourth pulse is zero
meas tran snk1_max3 max v(snk1) from=45n to=53n
meas tran src0_max3 max v(src0) from=45n to=53n
meas tran snk0_min3 min v(snk0) from=46n to=46.8n
meas tran snk0_max4 max v(snk0) from=65n to=73n
meas tran snk6_max4 max v(snk6) from=65n to=73n
meas tran src6_max1 max v(src6) from=5n to=13n
meas tran snk6_max2 max v(snk6) from=25n to=33n

echo "skew_rise_all_ps = $&skew_rise"
echo "skew_fall_all_ps = $&skew_fall"
echo "skew_rise_sink_ps = $&skew_rise_snk"
echo "skew_rise_source_ps = $&skew_rise_src"
echo "skew_fall_sink_ps = $&skew_fall_snk"
echo "skew_fall_source_ps = $&skew_fall_src"
echo "pulse_width_in_ps = $&width_in"
echo "pulse_width_out_ps = $&width_out"
echo "delay_pulse_to_output_ps = $&delay_div_to_out"
echo "held_src1_min_v = $&src1_min"
echo "gated_snk1_max_v = $&snk1_max3"
echo "gated_src0_max_v = $&src0_max3"
echo "selected_snk0_min_v = $&snk0_min3"
echo "zero_code_snk0_max_v = $&snk0_max4"
echo "zero_code_snk6_max_v = $&snk6_max4"
echo "unselected_src6_max_v = $&src6_max1"
echo "unselected_snk6_max_v = $&snk6_max2"
.endc
.end
