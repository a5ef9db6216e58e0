chargesense testbench: sign of a small charge on C2 after a pump-sized bump, offset, supply current, kickback

* CORNER
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param supply=1.2
.temp 27

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/loopfilter.spice
.include ../build/netlist/chargesense.spice

.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

* SAMPLE-CYCLE TIMING
* 960 MHz, N = 10, M_DAC = 2. One sample every second divider cycle, starting at 5 ns. The divider edge E
* opens a cycle, az is high from E + 3T to E + 5T, iso from E + 4T to E + N T + 4T, the strobe from
* E + N T + 3T for one period.
.param tvco=1.041667n
.param ndiv=10
.param period={2 * ndiv * tvco}
.param start=5n

* SUPPLY
* The comparator's supply and bias current each pass through a 0 V source.
vdd vdd 0 {supply}
vcmp vdd vddc 0

* BIAS NEIGHBOUR
* The other three outputs go into diodes like their consumers'.
xbias vdd vdd iref_cp ib_amp ib_vco ib_cmp vdd 0 bias
xpref iref_cp iref_cp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=16
xnamp ib_amp ib_amp 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xnvco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=4
vib ib_cmp ib_c 0

* CONTROLS FROM KIT BUFFERS
* iso drives about 40 fF of switch gates in each filter, so each filter has a buffer of its own.
vaz azsrc 0 pulse(0 {supply} {start + 3 * tvco} 30p 30p {2 * tvco - 30p} {period})
viso isosrc 0 pulse(0 {supply} {start + 4 * tvco} 30p 30p {ndiv * tvco - 30p} {period})
vstb stbsrc 0 pulse(0 {supply} {start + (ndiv + 3) * tvco} 30p 30p {tvco - 30p} {period})
vlow lowsrc 0 0
xbaz az azsrc vdd 0 sg13g2_buf_1
xbiso iso isosrc vdd 0 sg13g2_buf_4
xbisor isor isosrc vdd 0 sg13g2_buf_4
xbstb strobe stbsrc vdd 0 sg13g2_buf_1
xbpre pre lowsrc vdd 0 sg13g2_buf_1
xbtap tap lowsrc vdd 0 sg13g2_buf_1

* FILTER AND COMPARATOR
* vcp carries the pump's output (50 fF) and vctrl the VCO input (50 fF), as in the filter's own testbench.
cpump vcp 0 50f
cvco vctrl 0 50f
xlf vcp vctrl pre iso vdd vdd tap tap tap tap tap tap tap tap vdd 0 loopfilter
xdut vcp az strobe residue ib_c vddc vddc 0 chargesense
cres residue 0 5f

* REFERENCE FILTER WITHOUT THE COMPARATOR
* Same controls and charges, so v(vcp) - v(vcpr) is what the comparator does to vcp.
cpumpr vcpr 0 50f
cvcor vctrlr 0 50f
xlfr vcpr vctrlr pre isor vdd vdd tap tap tap tap tap tap tap tap vdd 0 loopfilter
* 1 GOhm from the window's middle holds the filters' DC level, and its 0.6 pA per 0.6 mV is negligible.
vwin win 0 {supply / 2}
ranc win vcp 1g
rancr win vcpr 1g
* The weak holder leaks into the R1-C1 node at 125 C, which alone would pull the filters far out of the control
* window through 1 GOhm (vcp at 0.13 V at ff, 1.14 V), so both start at mid-window as in lock.
.ic v(vcp)={supply / 2} v(xlf.n1)={supply / 2} v(vctrl)={supply / 2}
.ic v(vcpr)={supply / 2} v(xlfr.n1)={supply / 2} v(vctrlr)={supply / 2}

* PUMP-SIZED BUMP
* A kit buffer drives 37.5 fF onto vcp for 2T + 0.3 ns from the divider edge, about 20 mV on C2, upwards on
* even cycles and downwards on odd ones. It returns exactly the charge it gave, so it leaves no step.
vbmpa bmpasrc 0 pulse(0 {supply} {start + ndiv * tvco} 30p 30p {2 * tvco + 0.3n} {2 * period})
vbmpb bmpbsrc 0 pulse({supply} 0 {start + period + ndiv * tvco} 30p 30p {2 * tvco + 0.3n} {2 * period})
xbbmpa bmpa bmpasrc vdd 0 sg13g2_buf_1
xbbmpb bmpb bmpbsrc vdd 0 sg13g2_buf_1
xcbmpa vcp bmpa cap_cmim w=5u l=5u m=1
xcbmpb vcp bmpb cap_cmim w=5u l=5u m=1
xbbmpar bmpar bmpasrc vdd 0 sg13g2_buf_1
xbbmpbr bmpbr bmpbsrc vdd 0 sg13g2_buf_1
xcbmpar vcpr bmpar cap_cmim w=5u l=5u m=1
xcbmpbr vcpr bmpbr cap_cmim w=5u l=5u m=1

* KNOWN CHARGE
* A step of the source below through 1 kOhm and 10.6 fF puts the cycle's charge on C2 one period after the
* divider edge and takes it off four periods after the strobe, once the decision is made. Nominal steps on vcp, in order (mV):
* 0 1 -1 0.5 -0.5 0.2 -0.2 0.1 -0.1 0.05 -0.05 0.02 -0.02 -0.3 -0.25 -0.15 -0.08 -0.03 0 0.03 0.08 0.15 0.25 0.3
Vstep stepsrc 0 pwl(0 0 16.4583n 0 16.5083n 0.00000 23.7500n 0.00000 23.8000n 0 37.2917n 0 37.3417n 0.21517
+ 44.5833n 0.21517 44.6333n 0 58.1250n 0 58.1750n -0.21517 65.4167n -0.21517 65.4667n 0 78.9584n 0 79.0084n
+ 0.10758 86.2500n 0.10758 86.3000n 0 99.7917n 0 99.8417n -0.10758 107.0834n -0.10758 107.1334n 0 120.6250n 0
+ 120.6750n 0.04303 127.9167n 0.04303 127.9667n 0 141.4584n 0 141.5084n -0.04303 148.7500n -0.04303 148.8000n 0
+ 162.2917n 0 162.3417n 0.02152 169.5834n 0.02152 169.6334n 0 183.1251n 0 183.1751n -0.02152 190.4167n -0.02152
+ 190.4667n 0 203.9584n 0 204.0084n 0.01076 211.2501n 0.01076 211.3001n 0 224.7917n 0 224.8417n -0.01076
+ 232.0834n -0.01076 232.1334n 0 245.6251n 0 245.6751n 0.00430 252.9167n 0.00430 252.9667n 0 266.4584n 0
+ 266.5084n -0.00430 273.7501n -0.00430 273.8001n 0 287.2918n 0 287.3418n -0.06455 294.5834n -0.06455 294.6334n
+ 0 308.1251n 0 308.1751n -0.05379 315.4168n -0.05379 315.4668n 0 328.9584n 0 329.0084n -0.03227 336.2501n
+ -0.03227 336.3001n 0 349.7918n 0 349.8418n -0.01721 357.0834n -0.01721 357.1334n 0 370.6251n 0 370.6751n
+ -0.00645 377.9168n -0.00645 377.9668n 0 391.4585n 0 391.5085n 0.00000 398.7501n 0.00000 398.8001n 0 412.2918n
+ 0 412.3418n 0.00645 419.5835n 0.00645 419.6335n 0 433.1251n 0 433.1751n 0.01721 440.4168n 0.01721 440.4668n 0
+ 453.9585n 0 454.0085n 0.03227 461.2501n 0.03227 461.3001n 0 474.7918n 0 474.8418n 0.05379 482.0835n 0.05379
+ 482.1335n 0 495.6252n 0 495.6752n 0.06455 502.9168n 0.06455 502.9668n 0)
rstep stepsrc stepr 1k
xcstep vcp stepr cap_cmim w=2.6u l=2.6u m=1
rstepr stepsrc steprr 1k
xcstepr vcpr steprr cap_cmim w=2.6u l=2.6u m=1

.control
set num_threads=1
let ncycle = 24
let tv = 1.041667e-9
let nd = 10
let per = 2 * nd * tv
let t0 = 5e-9
let vsup = 1.2
let half = vsup / 2
* the last cycle's decision is read 8 ns after its strobe, past the end of its period
let tstop = t0 + ncycle * per + 4e-9
tran 10p $&tstop 0 10p

* PER CYCLE
* The signal is vcp at the strobe less vcp just after az fell. The decision is read 8 ns after the strobe falls,
* before the next az, so that a late decision is still seen. decision_delay_ns below is its timing.
let sig = vector(ncycle)
let dec = vector(ncycle)
let kick_az = vector(ncycle)
let kick_stb = vector(ncycle)
let diff = v(vcp) - v(vcpr)
let k = 1
while k < ncycle
  let e = t0 + k * per
  let taz = e + 5 * tv + 0.1e-9
  let tstb = e + (nd + 3) * tv
  let trd = tstb + tv + 8e-9
  let tazr = e + 3 * tv
  meas tran va find v(vcp) at=$&taz
  meas tran vb find v(vcp) at=$&tstb
  meas tran vr find v(residue) at=$&trd
  let t1 = tstb - 0.02e-9
  let t2 = tstb + 0.6e-9
  meas tran k1 find diff at=$&t1
  meas tran k2 find diff at=$&t2
  let t3 = tazr - 0.02e-9
  let t4 = tazr + 0.6e-9
  meas tran k3 find diff at=$&t3
  meas tran k4 find diff at=$&t4
  let sig[k] = (vb - va) * 1e3
  let dec[k] = vr gt vsup / 2
  let kick_stb[k] = (k2 - k1) * 1e3
  let kick_az[k] = (k4 - k3) * 1e3
  let s = sig[k]
  let d = dec[k]
  echo "cycle $&k signal_mv = $&s residue = $&d"
  let k = k + 1
end

* SIGN AND OFFSET
* Right means residue 1 for a positive signal. The offset lies between the highest signal read as 0 and the
* lowest read as 1.
let wrong_max = 0
let right_pos = 1e3
let right_neg = 1e3
let high0 = -1e3
let low1 = 1e3
let k = 1
while k < ncycle
  let s = sig[k]
  let d = dec[k]
  if d gt 0.5
    if s lt low1
      let low1 = s
    end
  else
    if s gt high0
      let high0 = s
    end
  end
  let right = ((s gt 0) and (d gt 0.5)) or ((s lt 0) and (d lt 0.5))
  if right
    if (s gt 0) and (s lt right_pos)
      let right_pos = s
    end
    if (s lt 0) and (-s lt right_neg)
      let right_neg = -s
    end
  else
    if abs(s) gt wrong_max
      let wrong_max = abs(s)
    end
  end
  let k = k + 1
end
let offset = (high0 + low1) / 2
let spread = low1 - high0
echo "largest_signal_read_wrong_mv = $&wrong_max"
echo "smallest_positive_read_right_mv = $&right_pos"
echo "smallest_negative_read_right_mv = $&right_neg"
echo "offset_mv = $&offset"
echo "threshold_gap_mv = $&spread"
let kmax_az = maximum(abs(kick_az[1,23]))
let kmax_stb = maximum(abs(kick_stb[1,23]))
echo "kickback_az_rise_mv = $&kmax_az"
echo "kickback_strobe_rise_mv = $&kmax_stb"

* DECISION DELAY
* From the strobe's fall to the comparator's decision clock, in the second cycle.
let tdf1 = t0 + per + (nd + 4) * tv - 0.5e-9
let tdf2 = tdf1 + 8e-9
meas tran tsf when v(strobe)=$&half fall=1 from=$&tdf1 to=$&tdf2
meas tran tdl when v(xdut.sdl)=$&half fall=1 from=$&tdf1 to=$&tdf2
let td_ns = (tdl - tsf) * 1e9
echo "decision_delay_ns = $&td_ns"

* SUPPLY
* Whole-run mean, the idle level between samples, and the mean over one sample from az to the strobe's end.
let icmp = i(vcmp)
let tfirst = t0 + per
let tlast = t0 + ncycle * per
meas tran imean avg icmp from=$&tfirst to=$&tlast
let tidle1 = t0 + 2 * per + (nd + 8) * tv
let tidle2 = t0 + 3 * per
meas tran iidle avg icmp from=$&tidle1 to=$&tidle2
let tact1 = t0 + 2 * per + 3 * tv
let tact2 = t0 + 2 * per + (nd + 4) * tv
meas tran iact avg icmp from=$&tact1 to=$&tact2
meas tran ibias avg i(vib) from=$&tfirst to=$&tlast
let ua_mean = imean * 1e6
let ua_idle = iidle * 1e6
let ua_act = iact * 1e6
let ua_bias = ibias * 1e6
let uw_sample = (iact + ibias) * vsup * 1e6
let uw_32 = (iidle + ibias + (iact - iidle) * (nd + 1) / (32 * nd)) * vsup * 1e6
echo "supply_ua_mean_one_sample_in_two = $&ua_mean"
echo "supply_ua_idle = $&ua_idle"
echo "supply_ua_sample = $&ua_act"
echo "ib_cmp_ua = $&ua_bias"
echo "power_uw_during_sample = $&uw_sample"
echo "power_uw_one_sample_in_32 = $&uw_32"
.endc
.end
