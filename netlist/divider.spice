* divider: four TSPC 2/3 cells (8 to 31), p latch, dac_pulse counter, sample-cycle timing
.subckt divider vco_out rst p0 p1 p2 p3 p4 mdac4 sample div dac_pulse az iso strobe vdd vss

* RATIO LATCH
* Clocked by div itself, so p set by the logic after edge k is used from edge k+1.
Xlatch0 div p0 rst pl0 vdd vss tspc_dff
Xlatch1 div p1 rst pl1 vdd vss tspc_dff
Xlatch2 div p2 rst pl2 vdd vss tspc_dff
Xlatch3 div p3 rst pl3 vdd vss tspc_dff
Xlatch4 div p4 rst pl4 vdd vss tspc_dff
Xinvp0 pl0_n pl0 vdd vss sg13g2_inv_1
Xinvrst rst_n rst vdd vss sg13g2_inv_1

* 2/3 CHAIN
* The first cell resets to the state one VCO period before an output edge,
* so div rises on the first vco_out edge after rst falls.
Xcell1 vco_out e2_n pl0_n rst f1 f1_n e1 e1_n vdd vss div23_first
Xcell2 f1 e3 pl1 rst f2 e2 e2_n vdd vss div23
Xcell3 f2 m3 pl2 rst f3 e3 e3_n vdd vss div23
Xcell4 f3 vdd pl3 hold4 f4 e4 e4_n vdd vss div23

* RANGE EXTENSION AND BYPASS HOLD
* With pl4 low the fourth cell is held at the start of its cycle, so a ratio of 16 or
* more after a run of bypassed periods starts from a known state.
Xrange m3 e4_n pl4 vdd vss sg13g2_nand2_1
Xhold hold4 rst_n pl4 vdd vss sg13g2_nand2_1

* OUTPUT
* The first cell's end-of-cycle flip-flop is clocked by vco_out, so e1 is already the retimed edge.
Xdivbuf div e1 vdd vss sg13g2_buf_2

* DAC PULSE
* Registered so that dac_pulse rises on the same vco_out edge as e1 and never glitches between taps.
Xtap1 vco_out e1 rst s1 vdd vss tspc_dff
Xtap2 vco_out s1 rst s2 vdd vss tspc_dff
Xlong z s1 s2 mdac4 vdd vss sg13g2_o21ai_1
Xnext next_n e2_n f1_n vdd vss sg13g2_or2_1
Xpulsed pulse_d next_n e1_n z vdd vss sg13g2_nand3_1
Xpulse vco_out pulse_d rst pulse_q vdd vss tspc_dff
Xpulsebuf dac_pulse pulse_q vdd vss sg13g2_buf_2

* PULSE END
* pulse_end is high for the one VCO period after dac_pulse falls, at either M_DAC.
Xafter vco_out pulse_q rst after_q vdd vss tspc_dff
Xend pulse_end pulse_q after_q vdd vss sg13g2_nor2b_1

* SAMPLE CYCLE
* sample is taken on the edge that ends pulse_end, (M+1) periods after the divider edge.
* az covers that period and the next, iso runs from the period after to the same point
* of the next divider cycle, and the strobe takes the period before iso falls.
Xmark_d mark_d pulse_end sample vdd vss sg13g2_and2_1
Xmark vco_out mark_d rst mark vdd vss tspc_dff
Xaz_d az_d mark_d mark vdd vss sg13g2_or2_1
Xaz vco_out az_d rst az_q vdd vss tspc_dff
Xheld held strobe_q iso_q vdd vss sg13g2_nor2b_1
Xiso_d iso_d mark held vdd vss sg13g2_or2_1
Xiso vco_out iso_d rst iso_q vdd vss tspc_dff
Xstrobe_d strobe_d pulse_end iso_q vdd vss sg13g2_and2_1
Xstrobe vco_out strobe_d rst strobe_q vdd vss tspc_dff
Xazbuf az az_q vdd vss sg13g2_buf_2
Xisobuf iso iso_q vdd vss sg13g2_buf_2
Xstrobebuf strobe strobe_q vdd vss sg13g2_buf_2

* WIRE LOADS
* az and the strobe run to the comparator beside the filter, iso to the filter's switches
XCwaz az vss cparasitic C=8f
XCwiso iso vss cparasitic C=10f
XCwstrobe strobe vss cparasitic C=8f
XCwsample sample vss cparasitic C=6f
.ends
