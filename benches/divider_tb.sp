divider testbench, ratio sequence and sample cycles at 1.40 GHz, corner tt

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/netlist/tspc_dff.spice
.include ../build/netlist/div23.spice
.include ../build/netlist/div23_first.spice
.include ../build/netlist/railswitch.spice
.include ../netlist/divider.spice
.option method=trap
.temp 27
.param supply=1.2
* Runs at other corners delay p and sample by ratio_delay (0.3 ns), so that they change after the later div edge of slow devices.
.param ratio_delay=0

* SUPPLIES
Vdd vdd 0 {supply}
Vss vss 0 0

* VCO STAND-IN
* The ring is replaced by a square wave through kit buffers sized like its level restorer.
Vclk clk_src 0 pulse(0 {supply} 0.00000n 40p 40p 0.31714n 0.71429n)
Rclk clk_src clk_r 200
Xclk1 clk_b clk_r vdd vss sg13g2_buf_2
Xclk2 vco_out clk_b vdd vss sg13g2_buf_8

* CONTROLS FROM LOGIC
Vrst rst_src 0 pwl(0 {supply} 20.332n {supply} 20.382n 0)
Xbrst rst rst_src vdd vss sg13g2_buf_1
Vm4 m4_src 0 0
Xbm4 mdac4 m4_src vdd vss sg13g2_buf_1
Vp0 p0_src 0 pwl(
+ 0.0000n 0.000 21.1643n 0.000 21.2143n {supply} 26.8786n {supply} 26.9286n 0.000 37.5929n 0.000
+ 37.6429n {supply} 49.0214n {supply} 49.0714n {supply} 61.1643n {supply} 61.2143n 0.000 76.1643n 0.000
+ 76.2143n {supply} 91.8786n {supply} 91.9286n {supply} 114.0214n {supply} 114.0714n 0.000 124.7357n 0.000
+ 124.7857n {supply} 136.1643n {supply} 136.2143n {supply} 146.8786n {supply} 146.9286n 0.000 157.5929n 0.000
+ 157.6429n {supply} 169.0214n {supply} 169.0714n 0.000 175.4500n 0.000 175.5000n {supply} 182.5929n {supply}
+ 182.6429n 0.000 190.4500n 0.000 190.5000n 0.000 201.8786n 0.000 201.9286n {supply} 210.4500n {supply}
+ 210.5000n 0.000 219.7357n 0.000 219.7857n {supply} 228.3071n {supply} 228.3571n 0.000 237.5929n 0.000
+ 237.6429n {supply} 249.0214n {supply} 249.0714n 0.000 271.1643n 0.000 271.2143n {supply} 276.8786n {supply}
+ 276.9286n 0.000 299.0214n 0.000 299.0714n 0.000 309.0214n 0.000 309.0714n 0.000 320.4500n 0.000
+ 320.5000n {supply} 334.7357n {supply} 334.7857n {supply} 345.4500n {supply} 345.5000n {supply} 356.1643n {supply}
+ 356.2143n 0.000 366.8786n 0.000 366.9286n 0.000) td={ratio_delay}
Xbp0 p0 p0_src vdd vss sg13g2_buf_1
Vp1 p1_src 0 pwl(
+ 0.0000n 0.000 21.1643n 0.000 21.2143n {supply} 26.8786n {supply} 26.9286n 0.000 37.5929n 0.000
+ 37.6429n 0.000 49.0214n 0.000 49.0714n 0.000 61.1643n 0.000 61.2143n {supply} 76.1643n {supply}
+ 76.2143n {supply} 91.8786n {supply} 91.9286n {supply} 114.0214n {supply} 114.0714n 0.000 124.7357n 0.000
+ 124.7857n {supply} 136.1643n {supply} 136.2143n {supply} 146.8786n {supply} 146.9286n 0.000 157.5929n 0.000
+ 157.6429n 0.000 169.0214n 0.000 169.0714n {supply} 175.4500n {supply} 175.5000n {supply} 182.5929n {supply}
+ 182.6429n 0.000 190.4500n 0.000 190.5000n 0.000 201.8786n 0.000 201.9286n 0.000 210.4500n 0.000
+ 210.5000n 0.000 219.7357n 0.000 219.7857n 0.000 228.3071n 0.000 228.3571n 0.000 237.5929n 0.000
+ 237.6429n {supply} 249.0214n {supply} 249.0714n 0.000 271.1643n 0.000 271.2143n {supply} 276.8786n {supply}
+ 276.9286n {supply} 299.0214n {supply} 299.0714n 0.000 309.0214n 0.000 309.0714n 0.000 320.4500n 0.000
+ 320.5000n {supply} 334.7357n {supply} 334.7857n {supply} 345.4500n {supply} 345.5000n {supply} 356.1643n {supply}
+ 356.2143n 0.000 366.8786n 0.000 366.9286n 0.000) td={ratio_delay}
Xbp1 p1 p1_src vdd vss sg13g2_buf_1
Vp2 p2_src 0 pwl(
+ 0.0000n 0.000 21.1643n 0.000 21.2143n {supply} 26.8786n {supply} 26.9286n 0.000 37.5929n 0.000
+ 37.6429n 0.000 49.0214n 0.000 49.0714n {supply} 61.1643n {supply} 61.2143n {supply} 76.1643n {supply}
+ 76.2143n {supply} 91.8786n {supply} 91.9286n {supply} 114.0214n {supply} 114.0714n 0.000 124.7357n 0.000
+ 124.7857n {supply} 136.1643n {supply} 136.2143n {supply} 146.8786n {supply} 146.9286n 0.000 157.5929n 0.000
+ 157.6429n 0.000 169.0214n 0.000 169.0714n 0.000 175.4500n 0.000 175.5000n 0.000 182.5929n 0.000
+ 182.6429n 0.000 190.4500n 0.000 190.5000n {supply} 201.8786n {supply} 201.9286n {supply} 210.4500n {supply}
+ 210.5000n {supply} 219.7357n {supply} 219.7857n {supply} 228.3071n {supply} 228.3571n 0.000 237.5929n 0.000
+ 237.6429n {supply} 249.0214n {supply} 249.0714n 0.000 271.1643n 0.000 271.2143n {supply} 276.8786n {supply}
+ 276.9286n {supply} 299.0214n {supply} 299.0714n 0.000 309.0214n 0.000 309.0714n {supply} 320.4500n {supply}
+ 320.5000n {supply} 334.7357n {supply} 334.7857n {supply} 345.4500n {supply} 345.5000n {supply} 356.1643n {supply}
+ 356.2143n 0.000 366.8786n 0.000 366.9286n 0.000) td={ratio_delay}
Xbp2 p2 p2_src vdd vss sg13g2_buf_1
Vp3 p3_src 0 pwl(
+ 0.0000n {supply} 21.1643n {supply} 21.2143n {supply} 26.8786n {supply} 26.9286n 0.000 37.5929n 0.000
+ 37.6429n 0.000 49.0214n 0.000 49.0714n 0.000 61.1643n 0.000 61.2143n 0.000 76.1643n 0.000
+ 76.2143n {supply} 91.8786n {supply} 91.9286n {supply} 114.0214n {supply} 114.0714n 0.000 124.7357n 0.000
+ 124.7857n {supply} 136.1643n {supply} 136.2143n {supply} 146.8786n {supply} 146.9286n 0.000 157.5929n 0.000
+ 157.6429n {supply} 169.0214n {supply} 169.0714n {supply} 175.4500n {supply} 175.5000n {supply} 182.5929n {supply}
+ 182.6429n 0.000 190.4500n 0.000 190.5000n {supply} 201.8786n {supply} 201.9286n {supply} 210.4500n {supply}
+ 210.5000n {supply} 219.7357n {supply} 219.7857n {supply} 228.3071n {supply} 228.3571n 0.000 237.5929n 0.000
+ 237.6429n {supply} 249.0214n {supply} 249.0714n {supply} 271.1643n {supply} 271.2143n {supply} 276.8786n {supply}
+ 276.9286n {supply} 299.0214n {supply} 299.0714n 0.000 309.0214n 0.000 309.0714n 0.000 320.4500n 0.000
+ 320.5000n {supply} 334.7357n {supply} 334.7857n {supply} 345.4500n {supply} 345.5000n {supply} 356.1643n {supply}
+ 356.2143n 0.000 366.8786n 0.000 366.9286n {supply}) td={ratio_delay}
Xbp3 p3 p3_src vdd vss sg13g2_buf_1
Vp4 p4_src 0 pwl(
+ 0.0000n 0.000 21.1643n 0.000 21.2143n 0.000 26.8786n 0.000 26.9286n {supply} 37.5929n {supply}
+ 37.6429n {supply} 49.0214n {supply} 49.0714n {supply} 61.1643n {supply} 61.2143n {supply} 76.1643n {supply}
+ 76.2143n {supply} 91.8786n {supply} 91.9286n 0.000 114.0214n 0.000 114.0714n {supply} 124.7357n {supply}
+ 124.7857n 0.000 136.1643n 0.000 136.2143n 0.000 146.8786n 0.000 146.9286n {supply} 157.5929n {supply}
+ 157.6429n 0.000 169.0214n 0.000 169.0714n 0.000 175.4500n 0.000 175.5000n 0.000 182.5929n 0.000
+ 182.6429n {supply} 190.4500n {supply} 190.5000n 0.000 201.8786n 0.000 201.9286n 0.000 210.4500n 0.000
+ 210.5000n 0.000 219.7357n 0.000 219.7857n 0.000 228.3071n 0.000 228.3571n {supply} 237.5929n {supply}
+ 237.6429n {supply} 249.0214n {supply} 249.0714n 0.000 271.1643n 0.000 271.2143n {supply} 276.8786n {supply}
+ 276.9286n 0.000 299.0214n 0.000 299.0714n {supply} 309.0214n {supply} 309.0714n {supply} 320.4500n {supply}
+ 320.5000n 0.000 334.7357n 0.000 334.7857n 0.000 345.4500n 0.000 345.5000n 0.000 356.1643n 0.000
+ 356.2143n {supply} 366.8786n {supply} 366.9286n 0.000) td={ratio_delay}
Xbp4 p4 p4_src vdd vss sg13g2_buf_1

* SAMPLE MARKS
* Set with the ratio after the edges that open the ratio 8 and the ratio 22 periods.
Vsample sample_src 0 pwl(
+ 0.0000n 0.000 21.1643n 0.000 21.2143n {supply} 26.8786n {supply} 26.9286n 0.000 76.1643n 0.000
+ 76.2143n {supply} 91.8786n {supply} 91.9286n 0.000) td={ratio_delay}
Xbsample sample sample_src vdd vss sg13g2_buf_1

* DEVICE UNDER TEST AND LOADS
* on the core's switched rail, on throughout
Xrail vdd vsw vdd vss railswitch
Xdut vco_out rst p0 p1 p2 p3 p4 mdac4 sample div dac_pulse az iso strobe vsw vss divider
Xpfd_in pfd_div div vdd vss sg13g2_buf_1
Cdiv div 0 10f
Xdrv_in drv_pulse dac_pulse vdd vss sg13g2_inv_2
Cpulse dac_pulse 0 10f
* comparator and filter switch inputs, estimated
Caz az 0 6f
Ciso iso 0 12f
Cstrobe strobe 0 6f

.control
set num_threads=1
set nomoremode
let vsup = 1.2
let half = vsup / 2
tran 5p 386.571n
compose ratio values 8 15 16 17 21 22 31 15 16 15 15 16 9 10 11 16 12 13 12 13 16 31 8 31 14 16 20 15 15 15 16 8
let nper = length(ratio)

* PERIOD OF THE CLOCK AT THE DIVIDER INPUT
meas tran tclk1 when v(vco_out)=$&half rise=20
meas tran tclk2 when v(vco_out)=$&half rise=60
let tvco = (tclk2 - tclk1) / 40

* OUTPUT PERIODS IN VCO CYCLES
let tdiv = vector(nper + 1)
let k = 0
while k < nper + 1
  let n = k + 1
  let tedge = -1
  meas tran tedge when v(div)=$&half rise=$&n
  let tdiv[k] = tedge
  let k = k + 1
end
let errors = 0
let k = 0
while k < nper
  let cycles = floor((tdiv[k+1] - tdiv[k]) / tvco + 0.5)
  if tdiv[k] < 0 | tdiv[k+1] < 0 | cycles ne ratio[k]
    let errors = errors + 1
    let expect = ratio[k]
    echo "period $&k: expected $&expect, counted $&cycles"
  end
  let k = k + 1
end

* FIRST EDGE AFTER RESET
meas tran trst when v(rst)=$&half fall=1
meas tran tvco_after when v(vco_out)=$&half rise=1 from=$&trst
let first = floor((tdiv[0] - tvco_after) / tvco + 0.5) + 1

* DAC PULSE, M_DAC = 2
let wmin = 1e9
let wmax = -1
let k = 2
while k < 12
  let tr = -1
  let tf = -1
  meas tran tr when v(dac_pulse)=$&half rise=$&k
  meas tran tf when v(dac_pulse)=$&half fall=$&k
  let w = (tf - tr) / tvco
  if tr < 0 | tf < tr
    let w = -1
  end
  if w < wmin
    let wmin = w
  end
  if w > wmax
    let wmax = w
  end
  let k = k + 1
end
meas tran tpulse3 when v(dac_pulse)=$&half rise=3
let skew = (tpulse3 - tdiv[2]) * 1e12
let tend = tdiv[nper]
meas tran idd avg i(Vdd) from=$&trst to=$&tend
let power_mw = -idd * vsup * 1e3

let sample_errors = 0
let mdac = 2
* SAMPLE CYCLE EDGES, IN VCO PERIODS AFTER THE MARKED DIVIDER EDGE
meas tran tclk0 when v(vco_out)=$&half rise=1
let marked = vector(2)
let marked[0] = 0
let marked[1] = 5
let late_max = -1
let k = 0
while k < 2
  let n = marked[k] + 1
  let tedge = -1
  meas tran tedge when v(div)=$&half rise=$&n
  let e0 = floor((tedge - tclk0) / tvco)
  let n = n + 1
  let tnext = -1
  meas tran tnext when v(div)=$&half rise=$&n
  let e1 = floor((tnext - tclk0) / tvco)
  let expected = vector(6)
  let expected[0] = e0 + mdac + 1
  let expected[1] = e0 + mdac + 3
  let expected[2] = e0 + mdac + 2
  let expected[3] = e1 + mdac + 2
  let expected[4] = e1 + mdac + 1
  let expected[5] = e1 + mdac + 2
  let found = vector(6)
  let n = k + 1
  let t = -1
  meas tran t when v(az)=$&half rise=$&n
  let found[0] = t
  let t = -1
  meas tran t when v(az)=$&half fall=$&n
  let found[1] = t
  let t = -1
  meas tran t when v(iso)=$&half rise=$&n
  let found[2] = t
  let t = -1
  meas tran t when v(iso)=$&half fall=$&n
  let found[3] = t
  let t = -1
  meas tran t when v(strobe)=$&half rise=$&n
  let found[4] = t
  let t = -1
  meas tran t when v(strobe)=$&half fall=$&n
  let found[5] = t
  let j = 0
  while j < 6
    let edge = floor((found[j] - tclk0) / tvco)
    let late = found[j] - tclk0 - edge * tvco
    if found[j] < 0 | edge ne expected[j]
      let sample_errors = sample_errors + 1
      let want = expected[j] - e0
      let got = edge - e0
      echo "mark $&k output $&j: expected $&want periods after the edge, found $&got"
    end
    if late > late_max
      let late_max = late
    end
    let j = j + 1
  end
  let ratio_marked = e1 - e0
  let az_rise = expected[0] - e0
  let az_fall = expected[1] - e0
  let iso_rise = expected[2] - e0
  let iso_fall = expected[3] - e0
  let strobe_rise = expected[4] - e0
  let strobe_fall = expected[5] - e0
  echo "mark $&k: ratio $&ratio_marked, periods after the marked edge: az $&az_rise to $&az_fall, iso $&iso_rise to $&iso_fall, strobe $&strobe_rise to $&strobe_fall"
  let k = k + 1
end

* NO EDGES ON UNMARKED CYCLES
let extra = -1
meas tran extra when v(az)=$&half rise=3
if extra > 0
  let sample_errors = sample_errors + 1
  echo "az rose on an unmarked cycle"
end
let extra = -1
meas tran extra when v(iso)=$&half rise=3
if extra > 0
  let sample_errors = sample_errors + 1
  echo "iso rose on an unmarked cycle"
end
let extra = -1
meas tran extra when v(strobe)=$&half rise=3
if extra > 0
  let sample_errors = sample_errors + 1
  echo "strobe rose on an unmarked cycle"
end
let late_ps = late_max * 1e12
echo "sample_errors_m2 = $&sample_errors"
echo "sample_output_delay_m2_max_ps = $&late_ps"

let clock_ghz = 1e-9 / tvco
echo "clock_ghz = $&clock_ghz"
echo "periods_checked = $&nper"
echo "period_errors = $&errors"
echo "first_edge_vco_periods = $&first"
echo "pulse_width_m2_min_periods = $&wmin"
echo "pulse_width_m2_max_periods = $&wmax"
echo "pulse_after_div_ps = $&skew"
echo "power_mw = $&power_mw"

alter Vm4 dc=$&vsup
tran 5p 97.5n

* DAC PULSE, M_DAC = 4
meas tran tclk1 when v(vco_out)=$&half rise=20
meas tran tclk2 when v(vco_out)=$&half rise=60
let tvco = (tclk2 - tclk1) / 40
let wmin = 1e9
let wmax = -1
let k = 2
while k < 6
  let tr = -1
  let tf = -1
  meas tran tr when v(dac_pulse)=$&half rise=$&k
  meas tran tf when v(dac_pulse)=$&half fall=$&k
  let w = (tf - tr) / tvco
  if tr < 0 | tf < tr
    let w = -1
  end
  if w < wmin
    let wmin = w
  end
  if w > wmax
    let wmax = w
  end
  let k = k + 1
end
echo "pulse_width_m4_min_periods = $&wmin"
echo "pulse_width_m4_max_periods = $&wmax"
let sample_errors = 0
let mdac = 4
* SAMPLE CYCLE EDGES, IN VCO PERIODS AFTER THE MARKED DIVIDER EDGE
meas tran tclk0 when v(vco_out)=$&half rise=1
let marked = vector(2)
let marked[0] = 0
let marked[1] = 5
let late_max = -1
let k = 0
while k < 2
  let n = marked[k] + 1
  let tedge = -1
  meas tran tedge when v(div)=$&half rise=$&n
  let e0 = floor((tedge - tclk0) / tvco)
  let n = n + 1
  let tnext = -1
  meas tran tnext when v(div)=$&half rise=$&n
  let e1 = floor((tnext - tclk0) / tvco)
  let expected = vector(6)
  let expected[0] = e0 + mdac + 1
  let expected[1] = e0 + mdac + 3
  let expected[2] = e0 + mdac + 2
  let expected[3] = e1 + mdac + 2
  let expected[4] = e1 + mdac + 1
  let expected[5] = e1 + mdac + 2
  let found = vector(6)
  let n = k + 1
  let t = -1
  meas tran t when v(az)=$&half rise=$&n
  let found[0] = t
  let t = -1
  meas tran t when v(az)=$&half fall=$&n
  let found[1] = t
  let t = -1
  meas tran t when v(iso)=$&half rise=$&n
  let found[2] = t
  let t = -1
  meas tran t when v(iso)=$&half fall=$&n
  let found[3] = t
  let t = -1
  meas tran t when v(strobe)=$&half rise=$&n
  let found[4] = t
  let t = -1
  meas tran t when v(strobe)=$&half fall=$&n
  let found[5] = t
  let j = 0
  while j < 6
    let edge = floor((found[j] - tclk0) / tvco)
    let late = found[j] - tclk0 - edge * tvco
    if found[j] < 0 | edge ne expected[j]
      let sample_errors = sample_errors + 1
      let want = expected[j] - e0
      let got = edge - e0
      echo "mark $&k output $&j: expected $&want periods after the edge, found $&got"
    end
    if late > late_max
      let late_max = late
    end
    let j = j + 1
  end
  let ratio_marked = e1 - e0
  let az_rise = expected[0] - e0
  let az_fall = expected[1] - e0
  let iso_rise = expected[2] - e0
  let iso_fall = expected[3] - e0
  let strobe_rise = expected[4] - e0
  let strobe_fall = expected[5] - e0
  echo "mark $&k: ratio $&ratio_marked, periods after the marked edge: az $&az_rise to $&az_fall, iso $&iso_rise to $&iso_fall, strobe $&strobe_rise to $&strobe_fall"
  let k = k + 1
end

* NO EDGES ON UNMARKED CYCLES
let extra = -1
meas tran extra when v(az)=$&half rise=3
if extra > 0
  let sample_errors = sample_errors + 1
  echo "az rose on an unmarked cycle"
end
let extra = -1
meas tran extra when v(iso)=$&half rise=3
if extra > 0
  let sample_errors = sample_errors + 1
  echo "iso rose on an unmarked cycle"
end
let extra = -1
meas tran extra when v(strobe)=$&half rise=3
if extra > 0
  let sample_errors = sample_errors + 1
  echo "strobe rose on an unmarked cycle"
end
let late_ps = late_max * 1e12
echo "sample_errors_m4 = $&sample_errors"
echo "sample_output_delay_m4_max_ps = $&late_ps"

.endc
.end
