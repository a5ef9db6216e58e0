cpdac_mdac4: DAC charge of M_DAC = 4 pulses at mdac4 = 1 against M_DAC = 2 pulses at mdac4 = 0

* SUPPLY AND BIAS NEIGHBOUR
Vsup vdd 0 {vdd}
Xbias vdd vdd iref_cp ib_amp ib_vco ib_cmp vdd 0 bias
Xlvco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=4
Xlcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1

* STATIC CODES
* icp=32, trim_up=trim_dn=32 (the middle of the trims' reach), pump idle
.param md=0 width=2.0533n
Vhi hi 0 {vdd}
Vlo lo 0 0
Vmd mdac4 0 {vdd*md}

* OUTPUT NODE
* vcp is held at mid-window by a source, whose current is the pump and DAC current
Vvcp vcp 0 {vdd/2}

* DAC DRIVE AS synth_core HAS IT, FED FROM KIT BUFFERS
* All seven cells (39 LSB) at the divider edges at 5, 25 and 45 ns: sinking (sign low), sourcing (sign high),
* then code 0. Code and sign change 200 ps after the edge before the one that latches them, as the logic sets them.
* The pulse is M_DAC periods of a 960 MHz ring, 2.0833 ns at mdac4 = 0 and 4.1667 ns at mdac4 = 1, its flat top one
* edge shorter.
Vcode code_in 0 pwl(0 0 1n 0 1.05n {vdd} 25.2n {vdd} 25.25n 0)
Vsign sign_in 0 pwl(0 0 5.2n 0 5.25n {vdd})
Vdiv div_in 0 pulse(0 {vdd} 5n 30p 30p 10n 20n)
Vpul pulse_in 0 pulse(0 {vdd} 5.02n 30p 30p {width} 20n)
Xbc code code_in vdd 0 sg13g2_buf_4
Xbs sign sign_in vdd 0 sg13g2_buf_1
Xbd div div_in vdd 0 sg13g2_buf_2
Xbp dac_pulse pulse_in vdd 0 sg13g2_buf_2
Xdrv code code code code code code code sign dac_pulse div src0 src1 src2 src3 src4 src5 src6
+ snk0 snk1 snk2 snk3 snk4 snk5 snk6 vdd 0 dacdrv

* DEVICE UNDER TEST
Xdut vcp vrep lo lo lo lo lo hi lo lo lo lo lo hi lo lo lo lo lo hi mdac4 lo hi lo hi
+ src0 src1 src2 src3 src4 src5 src6 snk0 snk1 snk2 snk3 snk4 snk5 snk6 iref_cp ib_amp vdd 0 cpdac

.tran 10p 54n 0 10p

.control
set num_threads=1
run
* a sink takes charge out of vcp, so the holding source's current reads negative
meas tran q_sink2 integ i(Vvcp) from=5n to=13n
meas tran q_source2 integ i(Vvcp) from=25n to=33n
meas tran q_idle2 integ i(Vvcp) from=45n to=53n
let sink2_fc = -(q_sink2 - q_idle2)*1e15
let source2_fc = (q_source2 - q_idle2)*1e15
set sink2 = "$&sink2_fc"
set source2 = "$&source2_fc"
alterparam md=1
alterparam width=4.1367n
reset
run
meas tran q_sink4 integ i(Vvcp) from=5n to=13n
meas tran q_source4 integ i(Vvcp) from=25n to=33n
meas tran q_idle4 integ i(Vvcp) from=45n to=53n
let sink4_fc = -(q_sink4 - q_idle4)*1e15
let source4_fc = (q_source4 - q_idle4)*1e15
let sink_ratio = sink4_fc/$sink2
let source_ratio = source4_fc/$source2
echo "sink_m2_fc = $sink2"
echo "source_m2_fc = $source2"
echo "sink_m4_fc = $&sink4_fc"
echo "source_m4_fc = $&source4_fc"
echo "mdac4_sink_ratio = $&sink_ratio"
echo "mdac4_source_ratio = $&source_ratio"
.endc
.end
