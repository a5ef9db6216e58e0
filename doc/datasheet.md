# runtilesynth datasheet

runtilesynth multiplies a 50 MHz reference by N = 10.0 to 19.2 to give 500 to 960 MHz for one tile of the accelerator. It is a charge-pump PLL with a second-order, five-level fractional modulator. The modulator's accumulated quantization error is requantized to 1/32 of a VCO period and cancelled by a segmented current DAC on the pump node, so the loop can be closed at 2 MHz. The design is on IHP SG13G2 with sg13_lv devices at 1.2 V ±5 % from -40 to 125 °C.

This sheet covers what is built so far: the analog core at first-cut transistor level and the divider-clock logic. The sequencer, band search, lock detection, registers and the sign-LMS trim come later, and the core is driven from preset codes until then.

## Analog core

The core (`synth_core`, hand SPICE in `netlist/synth_core.spice`) instantiates the xschem leaves in `cells/` and the hand-SPICE divider and cycle counter in `netlist/`.

| Port | Direction | Function |
|---|---|---|
| ref | in | 50 MHz reference |
| bias_en | in | starts the bias block |
| en | in | runs the PFD, the ring and the output buffer |
| rst | in | holds the divider; the first `div` edge comes with the first ring edge after it falls |
| pre, tap | in | precharge of the filter to VDD/2 (tap 0) or VDD/2 + VDD/8 (tap 1) |
| band[5:0] | in | ring capacitor bank, 0 is the slowest band |
| icp[4:0] | in | pump current, 3.125 µA a step at the plan's reference |
| trim_up[5:0], trim_dn[5:0] | in | DAC gain of the sink and source cells, ±25 % in 64 steps, 32 nominal |
| mdac4 | in | DAC pulse of 4 ring periods instead of 2 |
| p[4:0] | in | divide ratio for the next period (8 to 31) |
| code[6:0], sign | in | DAC cells for the next divider edge: four unary cells of 8 LSB, then 4, 2 and 1 LSB; sign 1 sources |
| win, clr | in | window and clear of the ring cycle counter |
| clk_out | out | output clock into 200 fF |
| div | out | divider output, retimed by the ring, clock of the loop logic |
| lead | out | bang-bang sample, high when `ref` leads `div` |
| vctrl | out | control voltage (for test) |
| cnt[9:0] | out | ring cycles counted in the window |
| vdd, vss | supply | 1.2 V analog supply and ground |

## Timing of the cancellation path

The divider period k runs from `div` edge k to edge k+1 with ratio N_k = n_int + y_k. The divider latches `p` on its own edge k and uses it for period k. The logic is registered on the rising edge of `div` and its outputs change about 150 ps later, which is the hold margin of the analog latches.

```
 div edge         k-1                      k                         k+1
                   |                        |                         |
 logic out  ------X p = N_k, code = c[k] --X p = N_k+1, code = c[k+1]-X
 divider            latches N_k at k ------>|   counts N_k periods --->|
 dacdrv             latches c[k] at k ----->|=== pulse of M_DAC periods starts at k
 pump               UP or DN for the timing error s[k] T_VCO at the PFD, around edge k
```

- s[k+1] = s[k] + y_k - u_k is the divider's timing error at edge k+1 in ring periods, with u_k the dithered fraction.
- c[k+1] is the requantized 32·s[k+1], so the DAC charge at edge k+1 is -c[k+1]·I_CP·T_VCO/32, which cancels the pump's charge I_CP·T_VCO·s[k+1].
- A positive code means the divider edge comes late, the pump gives UP charge and the DAC sinks.

The RTL (`rtl/cancel_path.sv`), the behavioural development loop and the transistor loop follow this diagram. The model will follow it too.

## Loop

| Quantity | Plan | First cut at tt (schematic) |
|---|---|---|
| Filter | R1 10.8 kΩ, C1 53 pF, C2 2.2 pF, R3 17 kΩ, C3 0.55 pF | R1 10.80 kΩ, C1 52.8 pF, C2 2.2 pF, R3 17.02 kΩ, C3 0.50 pF plus the ring's input (`benches/loopfilter_tb.sp`) |
| Pump current | 50 µA at code 16 | 53.6 µA UP and 53.9 µA DN at code 16 (`make loop`, pump measurement) |
| Ring gain at 960 MHz | 300 MHz/V | 453 MHz/V at band 49 (`make loop`, ring measurement), so the pump code is set to 10 |
