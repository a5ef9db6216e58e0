cpdac_tb: pump currents over the control window and DAC charge per pulse against the pump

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

* BIAS NEIGHBOUR
Xbias vdd vdd iref_cp ib_amp ib_vco ib_cmp vdd 0 bias
Xlvco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=4
Xlcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1

* STATIC CODES
* icp=32, trim_up=trim_dn=32, M_DAC=2; the control block alters them
Vicp0 icp0 0 0
Vicp1 icp1 0 0
Vicp2 icp2 0 0
Vicp3 icp3 0 0
Vicp4 icp4 0 0
Vicp5 icp5 0 {vsup}
Vtu5 tu5 0 {vsup}
Vtd5 td5 0 {vsup}
Vmd mdac4 0 0
Vup up 0 0
Vupb upb 0 {vsup}
Vdn dn 0 0
Vdnb dnb 0 {vsup}

* OUTPUT NODE
* vcp is held by a source so that its current integral is the delivered charge
Vvcp vcp 0 {vsup/2}

* DEVICE UNDER TEST
Xdut vcp vrep icp0 icp1 icp2 icp3 icp4 icp5 0 0 0 0 0 tu5 0 0 0 0 0 td5 mdac4 up upb dn dnb
+ src0 src1 src2 src3 src4 src5 src6 snk0 snk1 snk2 snk3 snk4 snk5 snk6 iref_cp ib_amp vdd 0 cpdac

* DAC DRIVER NEIGHBOUR
Xdrv c0 c1 c2 c3 c4 c5 c6 sg pulse div src0 src1 src2 src3 src4 src5 src6 snk0 snk1 snk2 snk3 snk4 snk5 snk6 vdd 0 dacdrv

* LOGIC AND DIVIDER EDGES FROM KIT CELLS
* codes: 8 LSB sink, 8 LSB source, 39 LSB sink, 39 LSB source, then zero
Vc0 c0_in 0 pwl(0 0 1n 0 1.05n {vsup} 65.2n {vsup} 65.25n 0)
Vc1 c1_in 0 pwl(0 0 25.2n 0 25.25n {vsup} 65.2n {vsup} 65.25n 0)
Vsg sg_in 0 pwl(0 0 5.2n 0 5.25n {vsup} 25.2n {vsup} 25.25n 0 45.2n 0 45.25n {vsup} 65.2n {vsup} 65.25n 0)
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

* SUPPLY AND WINDOW
op
let vs = v(vdd)
let vlo = vs/2 - 0.225
let vhi = vs/2 + 0.225
let vmid = vs/2
let vbot = 0.3
let vtop = vs - 0.3
set vs = "$&vs"
set vlo = "$&vlo"
set vhi = "$&vhi"
set vmid = "$&vmid"
set vbot = "$&vbot"
set vtop = "$&vtop"

* PUMP CURRENTS OVER THE WINDOW
foreach code 16 32 63
  let bit = 0
  let rest = $code
  while bit < 6
    let level = (rest - 2*floor(rest/2))*$vs
    alter Vicp$&bit dc=$&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  alter Vup dc=$vs
  alter Vupb dc=0
  dc Vvcp 0.2 1.0 0.005
  let iup_sweep = i(Vvcp)
  set upplot = $curplot
  alter Vup dc=0
  alter Vupb dc=$vs
  alter Vdn dc=$vs
  alter Vdnb dc=0
  dc Vvcp 0.2 1.0 0.005
  alter Vdn dc=0
  alter Vdnb dc=$vs
  let idn = -i(Vvcp)
  let iup = {$upplot}.iup_sweep
  let mism = 200*(iup - idn)/(iup + idn)
  meas dc iup_mid find iup at=$vmid
  meas dc idn_mid find idn at=$vmid
  meas dc mism_mid find mism at=$vmid
  meas dc mism_max max mism from=$vlo to=$vhi
  meas dc mism_min min mism from=$vlo to=$vhi
  meas dc iup_lo find iup at=$vlo
  meas dc iup_hi find iup at=$vhi
  meas dc idn_lo find idn at=$vlo
  meas dc idn_hi find idn at=$vhi
  meas dc iup_top find iup at=$vtop
  meas dc idn_bot find idn at=$vbot
  let iupu = iup_mid*1e6
  let idnu = idn_mid*1e6
  let upspan = 100*(iup_lo - iup_hi)/iup_mid
  let dnspan = 100*(idn_hi - idn_lo)/idn_mid
  let uphead = 100*(iup_top/iup_mid - 1)
  let dnhead = 100*(idn_bot/idn_mid - 1)
  echo "iup_ua_icp$code = $&iupu"
  echo "idn_ua_icp$code = $&idnu"
  echo "updn_mismatch_mid_pct_icp$code = $&mism_mid"
  echo "updn_mismatch_window_max_pct_icp$code = $&mism_max"
  echo "updn_mismatch_window_min_pct_icp$code = $&mism_min"
  echo "iup_window_change_pct_icp$code = $&upspan"
  echo "idn_window_change_pct_icp$code = $&dnspan"
  echo "iup_change_at_vdd_minus_0v3_pct_icp$code = $&uphead"
  echo "idn_change_at_0v3_pct_icp$code = $&dnhead"
  if $code = 32
    set iup32 = "$&iup_mid"
    set idn32 = "$&idn_mid"
  end
end

* REPLICA BUFFER WITH THE PUMP IDLE AT ICP=32
* with one pump branch on vcp the other pushes its whole current into vrep, beyond the buffer's 20 uA
foreach bit 0 1 2 3 4
  alter Vicp$bit dc=0
end
alter Vicp5 dc=$vs
dc Vvcp 0.2 1.0 0.005
let rerr = 1e3*(v(vrep) - v(vcp))
meas dc rerr_lo find rerr at=$vlo
meas dc rerr_mid find rerr at=$vmid
meas dc rerr_hi find rerr at=$vhi
echo "vrep_follow_error_low_mv = $&rerr_lo"
echo "vrep_follow_error_mid_mv = $&rerr_mid"
echo "vrep_follow_error_high_mv = $&rerr_hi"

* DAC CHARGE PER PULSE AT ICP=32
alter Vvcp dc=$vmid
tran 5p 100n 0 5p
meas tran q1 integ i(Vvcp) from=5n to=13n
meas tran q2 integ i(Vvcp) from=25n to=33n
meas tran q3 integ i(Vvcp) from=45n to=53n
meas tran q4 integ i(Vvcp) from=65n to=73n
meas tran q0 integ i(Vvcp) from=85n to=93n
let vrep_err = v(vrep) - v(vcp)
meas tran vrep_dev_max max vrep_err from=5n to=100n
meas tran vrep_dev_min min vrep_err from=5n to=100n
let tv = 1/960e6
let qs8 = -(q1 - q0)
let qr8 = q2 - q0
let qs39 = -(q3 - q0)
let qr39 = q4 - q0
let ref_up = $iup32*tv/32
let ref_dn = $idn32*tv/32
let e_s8 = 100*(qs8/(8*ref_up) - 1)
let e_r8 = 100*(qr8/(8*ref_dn) - 1)
let e_s39 = 100*(qs39/(39*ref_up) - 1)
let e_r39 = 100*(qr39/(39*ref_dn) - 1)
let fc = 1e15
let qs8f = qs8*fc
let qr8f = qr8*fc
let qs39f = qs39*fc
let qr39f = qr39*fc
let q0f = q0*fc
let dmax = vrep_dev_max*1e3
let dmin = vrep_dev_min*1e3
echo "sink_8lsb_charge_fc = $&qs8f"
echo "source_8lsb_charge_fc = $&qr8f"
echo "sink_39lsb_charge_fc = $&qs39f"
echo "source_39lsb_charge_fc = $&qr39f"
echo "idle_charge_8ns_fc = $&q0f"
echo "gain_error_sink_8lsb_pct = $&e_s8"
echo "gain_error_source_8lsb_pct = $&e_r8"
echo "gain_error_sink_39lsb_pct = $&e_s39"
echo "gain_error_source_39lsb_pct = $&e_r39"
echo "vrep_minus_vcp_max_mv = $&dmax"
echo "vrep_minus_vcp_min_mv = $&dmin"
.endc
.end
