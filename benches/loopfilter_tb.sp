loopfilter testbench: R1 and R3, impedance at vcp, precharge settling, standby leakage

* CORNER
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param supply=1.2
.temp 27

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/netlist/loopfilter.spice

.option method=trap

* SUPPLY AND CONTROLS
* pre and tap come from kit buffers, as from the logic.
vdd vdd 0 {supply}
vpre presrc 0 pwl(0 0 1 0)
vtap tapsrc 0 pwl(0 0 1 0)
xbpre pre presrc vdd 0 sg13g2_buf_1
xbtap tap tapsrc vdd 0 sg13g2_buf_1

* FILTER UNDER TEST
* The pump output is a current source with 50 fF. vctrl sees the VCO input (50 fF).
iin 0 vcp dc 0 ac 0
cpump vcp 0 50f
cvco vctrl 0 50f
xlf vcp vctrl pre tap vdd 0 loopfilter

* STANDBY COPY
* A second filter, held in standby, has both ends forced for the resistor and leakage runs.
vcpforce vcpr 0 {supply / 2} ac 1
vctrlforce vctrlr 0 {supply / 2 - 0.1}
vddr vddr 0 {supply}
vprer prer 0 0
vtapr tapr 0 0
xlfr vcpr vctrlr prer tapr vddr 0 loopfilter

.control
set num_threads=1
let c1n = 53e-12
let c2n = 2.2e-12
let c3n = 0.55e-12
let r1n = 10.8e3
let r3n = 17e3

* R3 AND R1 IN THE CELL
* R3 from the DC current between vcp and vctrl. R1 from the real part of the admittance at 20 MHz, where C1 is 0.3 percent of R1.
op
let r3 = 0.1 / abs(i(vctrlforce))
let r3k = r3 / 1e3
echo "r3_kohm = $&r3k"
set r3ohm = "$&r3"
ac lin 1 20meg 20meg
let yin = -i(vcpforce)
let g1 = real(yin) - 1 / $r3ohm
let r1k = 1 / g1 / 1e3
echo "r1_kohm = $&r1k"

* IMPEDANCE AT VCP
alter iin ac = 1
ac dec 20 10k 100meg
let zmag = abs(v(vcp))
let w = 2 * pi * frequency
let j1 = sqrt(-1)
let z1 = r1n + 1 / (j1 * w * c1n)
let z3 = r3n + 1 / (j1 * w * c3n)
let zideal = 1 / (1 / z1 + j1 * w * c2n + 1 / z3)
let zratio = zmag / abs(zideal)
meas ac z100k find zmag at=100k
meas ac z1m find zmag at=1meg
meas ac z10m find zmag at=10meg
meas ac ph1m find vp(vcp) at=1meg
meas ac rat100k find zratio at=100k
meas ac rat1m find zratio at=1meg
meas ac rat10m find zratio at=10meg
let ph1md = ph1m * 180 / pi
let a = z100k / 1e3
let b = z1m / 1e3
let c = z10m / 1e3
echo "z_100khz_kohm = $&a"
echo "z_1mhz_kohm = $&b"
echo "z_10mhz_kohm = $&c"
echo "phase_1mhz_deg = $&ph1md"
echo "z_over_ideal_100khz = $&rat100k"
echo "z_over_ideal_1mhz = $&rat1m"
echo "z_over_ideal_10mhz = $&rat10m"
alter iin ac = 0

* PRECHARGE FROM ZERO, BOTH TAPS
* Every node starts at 0 V. pre rises at 20 ns, and the settling time counts from there.
foreach t 0 1
  let level = $t * 1.14
  alter @vtap[pwl] = [ 0 $&level 3u $&level ]
  alter @vpre[pwl] = [ 0 0 20n 0 20.05n 1.14 3u 1.14 ]
  tran 0.5n 3u 0 1n uic
  let vdd0 = mean(v(vdd))
  meas tran vfin find v(vctrl) at=2.99u
  let lo = vfin - 0.005
  meas tran tcross when v(vctrl)=lo cross=last
  meas tran istring avg i(vdd) from=2.5u to=2.99u
  let tset = (tcross - 20e-9) * 1e9
  let ratio = vfin / vdd0
  let pmw = -istring * vdd0 * 1e3
  echo "settle_ns_tap$t = $&tset"
  echo "ratio_of_vdd_tap$t = $&ratio"
  echo "precharge_mw_tap$t = $&pmw"
  if $t eq 0
    set ratio0 = "$&ratio"
  else
    let tapstep = (ratio - $ratio0) * 8
    echo "tap_step_over_vdd_by_8 = $&tapstep"
  end
end

* TAP CHANGE WHILE PRECHARGED
alter @vpre[pwl] = [ 0 0 20n 0 20.05n 1.14 3u 1.14 ]
alter @vtap[pwl] = [ 0 0 1u 0 1.00005u 1.14 3u 1.14 ]
tran 0.5n 3u 0 1n uic
meas tran vfin find v(vctrl) at=2.99u
let hi = vfin - 0.005
meas tran tcross when v(vctrl)=hi cross=last
let tset = (tcross - 1e-6) * 1e9
echo "tap_change_settle_ns = $&tset"

* STANDBY LEAKAGE AT 125 C
* vcp and vctrl are held in turn at the bottom, middle and top of the control window. The droop is the leakage over C1 + C2 + C3.
option temp=125
alter vcpforce ac = 0
foreach mv 375 600 825
  let vw = $mv / 1000
  alter vcpforce dc = $&vw
  alter vctrlforce dc = $&vw
  op
  let ileak = -(i(vcpforce) + i(vctrlforce)) * 1e12
  let droop = abs(ileak) * 1e-12 / (c1n + c2n + c3n) * 1e3 * 1e-3
  echo "leak_pa_vcp_$mv = $&ileak"
  echo "droop_mv_per_ms_vcp_$mv = $&droop"
end
.endc
.end
