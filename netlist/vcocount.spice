* vcocount: 12-bit TSPC ripple counter on vco_out, gated by win
.subckt vcocount vco_out win clr cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 cnt10 cnt11 vdd vss

* CLOCK GATE
* The kit's latch-based gate opens only while vco_out is low, so a window edge never makes a runt pulse.
Xgate gclk vco_out win vdd vss sg13g2_lgcp_1

* RIPPLE STAGES
* Each stage toggles on the falling edge of the stage before it, which makes an up counter.
Xbit0 gclk cnt0_n clr cnt0 vdd vss tspc_dff
Xinv0 cnt0_n cnt0 vdd vss sg13g2_inv_1
Xbit1 cnt0_n cnt1_n clr cnt1 vdd vss tspc_dff
Xinv1 cnt1_n cnt1 vdd vss sg13g2_inv_1
Xbit2 cnt1_n cnt2_n clr cnt2 vdd vss tspc_dff
Xinv2 cnt2_n cnt2 vdd vss sg13g2_inv_1
Xbit3 cnt2_n cnt3_n clr cnt3 vdd vss tspc_dff
Xinv3 cnt3_n cnt3 vdd vss sg13g2_inv_1
Xbit4 cnt3_n cnt4_n clr cnt4 vdd vss tspc_dff
Xinv4 cnt4_n cnt4 vdd vss sg13g2_inv_1
Xbit5 cnt4_n cnt5_n clr cnt5 vdd vss tspc_dff
Xinv5 cnt5_n cnt5 vdd vss sg13g2_inv_1
Xbit6 cnt5_n cnt6_n clr cnt6 vdd vss tspc_dff
Xinv6 cnt6_n cnt6 vdd vss sg13g2_inv_1
Xbit7 cnt6_n cnt7_n clr cnt7 vdd vss tspc_dff
Xinv7 cnt7_n cnt7 vdd vss sg13g2_inv_1
Xbit8 cnt7_n cnt8_n clr cnt8 vdd vss tspc_dff
Xinv8 cnt8_n cnt8 vdd vss sg13g2_inv_1
Xbit9 cnt8_n cnt9_n clr cnt9 vdd vss tspc_dff
Xinv9 cnt9_n cnt9 vdd vss sg13g2_inv_1
Xbit10 cnt9_n cnt10_n clr cnt10 vdd vss tspc_dff
Xinv10 cnt10_n cnt10 vdd vss sg13g2_inv_1
Xbit11 cnt10_n cnt11_n clr cnt11 vdd vss tspc_dff
Xinv11 cnt11_n cnt11 vdd vss sg13g2_inv_1
.ends
