vcocount testbench, 300-cycle window at 1.4 GHz, corner tt

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/netlist/tspc_dff.spice
.include ../netlist/vcocount.spice
.option method=trap
.temp 27

* SUPPLIES
Vdd vdd 0 1.2
Vss vss 0 0

* VCO STAND-IN
Vclk clk_src 0 pulse(0 1.2 0 40p 40p 0.31714n 0.714286n)
Rclk clk_src clk_r 200
Xclk1 clk_b clk_r vdd vss sg13g2_buf_2
Xclk2 vco_out clk_b vdd vss sg13g2_buf_8

* WINDOW AND CLEAR FROM LOGIC
* The window opens and closes at times unrelated to the clock phase, as the reference retiming gives.
Vclr clr_src 0 pwl(0 1.2 3n 1.2 3.05n 0)
Xbclr clr clr_src vdd vss sg13g2_buf_1
Vwin win_src 0 pwl(0 0 5.13n 0 5.18n 1.2 219.43n 1.2 219.48n 0)
Xbwin win win_src vdd vss sg13g2_buf_1

* DEVICE UNDER TEST AND LOADS
Xdut vco_out win clr c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 vdd vss vcocount
Xl0 l0 c0 vdd vss sg13g2_inv_1
Xl9 l9 c9 vdd vss sg13g2_inv_1

.control
set num_threads=1
tran 5p 260n

* COUNT AT THE END OF THE WINDOW AND 30 NS LATER
meas tran twin when v(win)=0.6 fall=1
let count = 0
let late = 0
let weight = 1
let b = 0
while b < 10
  meas tran bit find v(c$&b) at=235n
  meas tran bitlate find v(c$&b) at=259n
  if bit > 0.6
    let count = count + weight
  end
  if bitlate > 0.6
    let late = late + weight
  end
  let weight = weight * 2
  let b = b + 1
end

* EDGES INSIDE THE WINDOW
meas tran ton when v(win)=0.6 rise=1
meas tran tfirst when v(vco_out)=0.6 rise=1 from=ton
let expected = floor((twin - tfirst) / 0.714286e-9) + 1
let count_error = count - expected
echo "count = $&count"
echo "expected_edges = $&expected"
echo "count_error = $&count_error"
echo "count_after_30ns = $&late"
.endc
.end
