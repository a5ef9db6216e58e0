loopfilter testbench: R1 and R3, impedance at vcp, tap ladder, precharge settling, standby hold and leakage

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
* pre, iso and the tap bits come from kit buffers, as from the logic. vstep moves every tap bit at once. iso stays
* low, as outside sample cycles.
vdd vdd 0 {supply}
vstep step 0 pwl(0 0 1 0)
vpre presrc 0 pwl(0 {supply} 1 {supply})
xbpre pre presrc vdd 0 sg13g2_buf_1
viso isosrc 0 0
xbiso iso isosrc vdd 0 sg13g2_buf_1
vtap0 tapsrc0 step 0
vtap1 tapsrc1 step 0
vtap2 tapsrc2 step 0
vtap3 tapsrc3 step 0
vtap4 tapsrc4 step 0
vtap5 tapsrc5 step 0
vtap6 tapsrc6 step 0
vtap7 tapsrc7 step 0
xbtap0 tap0 tapsrc0 vdd 0 sg13g2_buf_1
xbtap1 tap1 tapsrc1 vdd 0 sg13g2_buf_1
xbtap2 tap2 tapsrc2 vdd 0 sg13g2_buf_1
xbtap3 tap3 tapsrc3 vdd 0 sg13g2_buf_1
xbtap4 tap4 tapsrc4 vdd 0 sg13g2_buf_1
xbtap5 tap5 tapsrc5 vdd 0 sg13g2_buf_1
xbtap6 tap6 tapsrc6 vdd 0 sg13g2_buf_1
xbtap7 tap7 tapsrc7 vdd 0 sg13g2_buf_1

* FILTER UNDER TEST
* The pump output is a current source with 50 fF. vctrl sees the VCO input (50 fF). pfd_en stays low, as from
* precharge to standby, so the holder takes over wherever pre falls, except in the impedance run.
vpfd pfden 0 0
iin 0 vcp dc 0 ac 0
cpump vcp 0 50f
cvco vctrl 0 50f
xlf vcp vctrl pre iso pfden vdd tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vdd 0 loopfilter

* PRECHARGE FROM THE UPPER RAIL
* A second filter starts with its nodes at the supply and precharges to tap 0 on the same pre edge.
vddh vddh 0 {supply}
cpumph vcph 0 50f
cvcoh vctrlh 0 50f
xlfh vcph vctrlh pre iso 0 vddh 0 0 0 0 0 0 0 0 vddh 0 loopfilter
.ic v(vcph)={supply} v(vctrlh)={supply} v(xlfh.n1)={supply}
.ic v(vcp)=0 v(vctrl)=0 v(xlf.n1)=0

* CLOSED-LOOP COPY
* A third filter with pre low and pfd_en high, as in the closed loop, has both ends forced for the resistor and
* leakage runs.
vcpforce vcpr 0 {supply / 2} ac 1
vctrlforce vctrlr 0 {supply / 2}
vddr vddr 0 {supply}
xlfr vcpr vctrlr 0 0 vddr vddr 0 0 0 0 0 0 0 0 vddr 0 loopfilter

.control
set num_threads=1
let c1n = 53e-12
let c2n = 2.2e-12
let c3n = 0.55e-12
let r1n = 10.8e3
let r3n = 17e3
let vsup = 1.2

* R3 AND R1 IN THE CELL
* Small-signal values at 20 MHz with both ends at the same bias, as in the loop, where C1 is 0.3 percent of R1.
* R3 comes from the current that reaches vctrl and R1 from the rest of the real part. R3's switch sits near
* mid-rail in weak inversion, so a DC drop across the branch would read it well below its small-signal value.
alter @vpre[pwl] = [ 0 0 1 0 ]
ac lin 1 20meg 20meg
let yin = -i(vcpforce)
let y3 = i(vctrlforce)
let r3k = 1 / real(y3) / 1e3
echo "r3_kohm = $&r3k"
let g1 = real(yin) - real(y3)
let r1k = 1 / g1 / 1e3
echo "r1_kohm = $&r1k"

* IMPEDANCE AT VCP
alter iin ac = 1
alter vpfd dc = $&vsup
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
alter vpfd dc = 0

* LADDER, ALL 256 CODES
* With pre high the filter holds every node at the ladder output, so vctrl is the tap voltage.
* The sweep's vectors live in the constants plot, which every op result can see.
alter @vpre[pwl] = [ 0 $&vsup 1 $&vsup ]
setplot const
let ladder_ma = 0
let taps = vector(256)
let code = 0
while code < 256
  let bit = 0
  let rest = code
  while bit < 8
    let level = (rest - 2 * floor(rest / 2)) * vsup
    alter vtap$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  op
  let taps[code] = v(vctrl)
  if code eq 128
    let ladder_ma = -i(vdd) * 1e3
  end
  let code = code + 1
end
let ideal = vsup * (0.3125 + 0.375 * vector(256) / 256)
let steps = (taps[1,255] - taps[0,254]) * 1e3
let error = (taps - ideal) * 1e3
foreach k 0 1 64 127 128 129 192 254 255
  let tap = taps[$k]
  echo "tap_v_$k = $&tap"
end
let step_mean = mean(steps)
let step_max = maximum(steps)
let step_min = minimum(steps)
let error_max = maximum(abs(error))
let falling = mean(steps le 0) * length(steps)
let ladder_mw = ladder_ma * vsup
echo "tap_step_mean_mv = $&step_mean"
echo "tap_step_max_mv = $&step_max"
echo "tap_step_min_mv = $&step_min"
echo "tap_nonmonotonic_steps = $&falling"
echo "tap_error_max_mv = $&error_max"
echo "ladder_mw_pre_high = $&ladder_mw"
let carry = taps[128] - taps[127]
let carry_mv = carry * 1e3
echo "tap_step_127_128_mv = $&carry_mv"

* PRECHARGE FROM EITHER RAIL
* xlf starts at 0 V and goes to tap 255, xlfh starts at the supply and goes to tap 0. pre rises at 20 ns.
* The starting voltages come from .ic through the initial operating point, because uic would leave the
* capacitors' inner nodes at zero.
alter @vpre[pwl] = [ 0 0 20n 0 20.05n $&vsup 3u $&vsup ]
foreach bit 0 1 2 3 4 5 6 7
  alter vtap$bit dc = $&vsup
end
tran 0.5n 1.5u 0 1n
meas tran vlow find v(vctrl) at=1.49u
meas tran vhigh find v(vctrlh) at=1.49u
let lo = vlow - 0.0025
let hi = vhigh + 0.0025
meas tran tlow when v(vctrl)=lo cross=last
meas tran thigh when v(vctrlh)=hi cross=last
let settle_up = (tlow - 20e-9) * 1e9
let settle_down = (thigh - 20e-9) * 1e9
echo "settle_ns_from_0v_to_tap255 = $&settle_up"
echo "settle_ns_from_vdd_to_tap0 = $&settle_down"

* TAP 0 TO 255 AND BACK WHILE PRECHARGED
* This is the step of the gain measurement. The code changes at 20 ns and at 1.52 us.
foreach bit 0 1 2 3 4 5 6 7
  alter vtap$bit dc = 0
end
alter @vstep[pwl] = [ 0 0 20n 0 20.05n $&vsup 1.52u $&vsup 1.52005u 0 3u 0 ]
alter @vpre[pwl] = [ 0 $&vsup 1 $&vsup ]
tran 0.5n 3u 0 1n
meas tran vtop find v(vctrl) at=1.51u
meas tran vbottom find v(vctrl) at=2.99u
let hi = vtop - 0.0025
let lo = vbottom + 0.0025
meas tran tup when v(vctrl)=hi cross=last from=20n to=1.51u
meas tran tdown when v(vctrl)=lo cross=last from=1.52u to=2.99u
let step_up = (tup - 20e-9) * 1e9
let step_down = (tdown - 1.52e-6) * 1e9
echo "settle_ns_tap0_to_tap255 = $&step_up"
echo "settle_ns_tap255_to_tap0 = $&step_down"

* STANDBY AT 125 C
* Forced ends with pre low and the holder off give the closed loop's leakage into the filter, positive where it
* raises vctrl. Then 1 ms of standby at tap 128, once with pre held high and once with pre falling at 3 us so
* that the holder keeps the tap, gives what the leakage does to vctrl. Each run precharges from the .ic state
* first, so the 1 ms counts from 3 us.
option temp=125
alter vcpforce ac = 0
foreach mv 375 600 825
  let vw = $mv / 1000
  alter vcpforce dc = $&vw
  alter vctrlforce dc = $&vw
  op
  let ileak = (i(vcpforce) + i(vctrlforce)) * 1e12
  let drift = ileak * 1e-12 / (c1n + c2n + c3n) * 1e3 * 1e-3
  echo "leak_pa_into_filter_vcp_$mv = $&ileak"
  echo "vctrl_drift_mv_per_ms_vcp_$mv = $&drift"
end
alter @vstep[pwl] = [ 0 0 1 0 ]
alter vtap7 dc = $&vsup
alter @vpre[pwl] = [ 0 $&vsup 1 $&vsup ]
tran 10n 1.003m 0 1u
meas tran vstart find v(vctrl) at=3u
meas tran vend find v(vctrl) at=1.003m
let hold_high = (vend - vstart) * 1e3
echo "standby_1ms_vctrl_change_mv_pre_high = $&hold_high"
alter @vpre[pwl] = [ 0 $&vsup 3u $&vsup 3.05u 0 1 0 ]
tran 10n 1.003m 0 1u
meas tran vstart find v(vctrl) at=3u
meas tran vend find v(vctrl) at=1.003m
let hold_low = (vend - vstart) * 1e3
echo "standby_1ms_vctrl_change_mv_pre_low = $&hold_low"
.endc
.end
