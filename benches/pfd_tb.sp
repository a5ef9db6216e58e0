pfd testbench: reset pulse, up/dn widths against phase offset, lead, power

* CORNER
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param supply=1.2
.temp 27

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/netlist/pfd.spice

.option method=trap
.param offps=0

* SUPPLIES
* The PFD has its own supply source so that its power is measured alone.
vdd vdd 0 {supply}
vddp vddp 0 {supply}
ven en 0 {supply}

* CLOCKS
* ref and div come from kit buffers with 60 ps source edges. A positive offset delays div, so ref leads.
vref refsrc 0 pulse(0 {supply} 5n 60p 60p 9.94n 20n)
vdiv divsrc 0 pulse(0 {supply} {5n + offps * 1p} 60p 60p 9.94n 20n)
xbref ref refsrc vdd 0 sg13g2_buf_2
xbdiv div divsrc vdd 0 sg13g2_buf_2

xpfd ref div en up upb dn dnb lead vddp 0 pfd

* PUMP SWITCH STAND-IN
* Two 2 um switches on each output, as in a current-steering pump with a 50 uA tail.
vbp bp 0 {supply - 0.55}
vbn bn 0 0.55
vmid mid 0 {supply / 2}
rcp vcp mid 10k
ccp vcp 0 2p
rdump dump mid 10k
cdump dump 0 2p
xtp tailp bp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
xsup vcp upb tailp vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xsupd dump up tailp vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xtn tailn bn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xsdn vcp dn tailn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsdnd dump dnb tailn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
cload lead 0 5f

.control
set num_threads=1
* OFFSET SWEEP
* Widths come from the second cycle, after the flops have left their power-up state.
foreach step -2000 -1000 -500 -100 -20 -5 0 5 20 100 500 1000 2000
  alterparam offps = $step
  reset
  tran 1p 42n 0 5p
  let half = 0.5 * mean(v(vdd))
  meas tran tur when v(up)=half rise=1 from=22n
  meas tran tuf when v(up)=half fall=1 from=22n
  meas tran tdr when v(dn)=half rise=1 from=22n
  meas tran tdf when v(dn)=half fall=1 from=22n
  meas tran tubf when v(upb)=half fall=1 from=22n
  meas tran tdbf when v(dnb)=half fall=1 from=22n
  meas tran vlead find v(lead) at=41n
  meas tran ipfd avg i(vddp) from=22n to=42n
  let upw = (tuf - tur) * 1e12
  let dnw = (tdf - tdr) * 1e12
  let netw = upw - dnw
  let skewu = (tubf - tur) * 1e12
  let skewd = (tdbf - tdr) * 1e12
  let leadbit = vlead gt half
  let pwr = -ipfd * 2 * half * 1e3
  echo "offset_ps = $step"
  echo "up_width_ps = $&upw"
  echo "dn_width_ps = $&dnw"
  echo "net_width_ps = $&netw"
  let err = netw - $step
  echo "net_error_ps = $&err"
  echo "up_skew_ps = $&skewu"
  echo "dn_skew_ps = $&skewd"
  echo "lead_bit = $&leadbit"
  echo "power_mw = $&pwr"
end

* RESET PULSE
* With the edges aligned, both outputs are high for the reset delay alone.
alterparam offps = 0
reset
tran 1p 42n 0 5p
let half = 0.5 * mean(v(vdd))
meas tran tur when v(up)=half rise=1 from=22n
meas tran tuf when v(up)=half fall=1 from=22n
meas tran tdr when v(dn)=half rise=1 from=22n
meas tran tdf when v(dn)=half fall=1 from=22n
let resetw = ((tuf - tur) + (tdf - tdr)) / 2 * 1e12
echo "reset_pulse_ps = $&resetw"

* ENABLE LOW
alterparam offps = 1000
reset
alter ven dc = 0
tran 1p 42n 0 5p
meas tran upmax max v(up) from=20n to=42n
meas tran dnmax max v(dn) from=20n to=42n
echo "disabled_up_max_v = $&upmax"
echo "disabled_dn_max_v = $&dnmax"
.endc
.end
