* runtilesynth analog core
* The logic (modulators, encoder, ratio decode, sign-LMS) sits outside this level; it drives p, code, sign
* and sample, and reads residue.
.subckt synth_core ref bias_en en pfd_en rst pre tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ band0 band1 band2 band3 band4 band5 icp0 icp1 icp2 icp3 icp4 icp5
+ trim_up0 trim_up1 trim_up2 trim_up3 trim_up4 trim_up5
+ trim_dn0 trim_dn1 trim_dn2 trim_dn3 trim_dn4 trim_dn5 mdac4 p0 p1 p2 p3 p4
+ code0 code1 code2 code3 code4 code5 code6 sign sample win clr
+ clk_out div lead residue vctrl cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 cnt10 cnt11 vdd vss

* BIAS
* en stops the pump's and the comparator's currents in standby; the core and the ring's current stay on
xbias bias_en en iref_cp ib_amp ib_vco ib_cmp vdd vss bias

* PHASE DETECTOR AND PUMP
* pfd_en low holds UP and DN off, so the loop stays open while the ladder holds the filter
xpfd ref div pfd_en up upb dn dnb lead vdd vss pfd
xpump vcp vrep icp0 icp1 icp2 icp3 icp4 icp5 trim_up0 trim_up1 trim_up2 trim_up3 trim_up4 trim_up5
+ trim_dn0 trim_dn1 trim_dn2 trim_dn3 trim_dn4 trim_dn5 mdac4 up upb dn dnb
+ src0 src1 src2 src3 src4 src5 src6 snk0 snk1 snk2 snk3 snk4 snk5 snk6 iref_cp ib_amp vdd vss cpdac

* CANCELLATION DAC DRIVE
xdacdrv code0 code1 code2 code3 code4 code5 code6 sign dac_pulse div
+ src0 src1 src2 src3 src4 src5 src6 snk0 snk1 snk2 snk3 snk4 snk5 snk6 vsw vss dacdrv

* FILTER AND OSCILLATOR
* with pre and pfd_en both low, as in standby, the filter's weak holder keeps the stored tap
xfilter vcp vctrl pre iso pfd_en bias_en tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vdd vss loopfilter
xvco vctrl en band0 band1 band2 band3 band4 band5 ib_vco vco_out vdd vss vco
xoutbuf vco_out en clk_out vdd vss outbuf

* CHARGE COMPARATOR
* zeroed on vcp before the sample cycle's pulse, read while iso holds its charge on C2
xsense vcp az strobe residue ib_cmp en vdd vss chargesense

* DIVIDER AND CYCLE COUNTER
xdivider vco_out rst p0 p1 p2 p3 p4 mdac4 sample div dac_pulse az iso strobe vsw vss divider
xcount vco_out win clr cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 cnt10 cnt11 vsw vss vcocount

* SWITCHED RAIL
* The divider, the counter and the DAC drive sit on vsw, which is off with en low, because a reset tspc_dff
* draws about 96 uA against its own first stage. The rail's clamp then holds their outputs low. The rail is up
* within a few ns of en, long before the sequencer releases rst.
xrail en vsw vdd vss railswitch
.ends synth_core
