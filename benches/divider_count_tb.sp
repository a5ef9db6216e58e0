vcocount testbench, 150 ns windows at 2.0 to 3.5 GHz and a 1.1 us window at 2.0 GHz, corner tt

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/netlist/tspc_dff.spice
.include ../netlist/vcocount.spice
.option method=trap
.temp 27
.param supply=1.2

* SUPPLIES
Vdd vdd 0 {supply}
Vss vss 0 0

* VCO STAND-IN
* The control block sets the period; edges stay at 40 ps.
Vclk clk_src 0 pulse(0 {supply} 0 40p 40p 0.31714n 0.714286n)
Rclk clk_src clk_r 200
Xclk1 clk_b clk_r vdd vss sg13g2_buf_2
Xclk2 vco_out clk_b vdd vss sg13g2_buf_8

* WINDOW AND CLEAR FROM LOGIC
* The window opens and closes at times unrelated to the clock phase, as the reference retiming gives.
Vclr clr_src 0 pwl(0 {supply} 3n {supply} 3.05n 0)
Xbclr clr clr_src vdd vss sg13g2_buf_1
Vwin win_src 0 pwl(0 0 5.13n 0 5.18n {supply} 155.13n {supply} 155.18n 0)
Xbwin win win_src vdd vss sg13g2_buf_1

* DEVICE UNDER TEST AND LOADS
Xdut vco_out win clr c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 vdd vss vcocount
Xl0 l0 c0 vdd vss sg13g2_inv_1
Xl11 l11 c11 vdd vss sg13g2_inv_1

.control
set num_threads=1
let vsup = 1.2
let half = vsup / 2

* SHORT WINDOWS AT RISING FREQUENCY, THEN ONE WINDOW LONG ENOUGH TO CARRY INTO BIT 11
* The loop counter lives in the constants plot, because every tran opens a plot of its own.
compose frequencies values 2000 2500 3000 3500 2000
compose windows values 150e-9 150e-9 150e-9 150e-9 1100e-9
let run = 0
while run < 5
  let mhz = frequencies[run]
  let period = 1e-6 / mhz
  let high = period / 2 - 40e-12
  let close = 5.13e-9 + windows[run]
  let closed = close + 0.05e-9
  let stop = close + 35e-9
  alter @Vclk[pulse] = [ 0 $&vsup 0 40p 40p $&high $&period ]
  alter @Vwin[pwl] = [ 0 0 5.13n 0 5.18n $&vsup $&close $&vsup $&closed 0 ]
  tran 5p $&stop 0 10p

  * COUNT AT THE END OF THE WINDOW AND 30 NS LATER
  meas tran twin when v(win)=$&half fall=1
  let count = 0
  let late = 0
  let weight = 1
  let b = 0
  let early_time = close + 3e-9
  let late_time = close + 33e-9
  while b < 12
    meas tran bit find v(c$&b) at=$&early_time
    meas tran bitlate find v(c$&b) at=$&late_time
    if bit > half
      let count = count + weight
    end
    if bitlate > half
      let late = late + weight
    end
    let weight = weight * 2
    let b = b + 1
  end

  * EDGES INSIDE THE WINDOW
  meas tran ton when v(win)=$&half rise=1
  meas tran tfirst when v(vco_out)=$&half rise=1 from=ton
  let expected = floor((twin - tfirst) / period) + 1
  let count_error = count - expected
  let moved = late - count
  let window_ns = windows[run] * 1e9
  echo "run $&run: clock_mhz = $&mhz window_ns = $&window_ns"
  echo "count_$&run = $&count"
  echo "expected_edges_$&run = $&expected"
  echo "count_error_$&run = $&count_error"
  echo "count_change_after_30ns_$&run = $&moved"
  setplot const
  let run = run + 1
end
.endc
.end
