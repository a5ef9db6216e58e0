# cpdac: the source cells kept their full current at mdac4 = 1

## What failed

`mdac4` = 1 sets M_DAC = 4, and each DAC cell must then carry half its current, so that a code's charge over a pulse of four ring periods equals its charge over two at `mdac4` = 0. Bench `mdac4` of `signoff/cpdac.toml` (all seven cells, 39 LSB, through `dacdrv` from kit buffers, trims 32, extracted `cpdac`) read the source cells at 1.582, 1.456 and 1.744 times their `mdac4` = 0 charge at tt, ss_hot and ff_cold. The sink cells read 1.012, 1.051 and 0.985. The trims reach ±25 %, so the LMS would rest at the end of `trim_dn`. No earlier bench ran `cpdac` at `mdac4` = 1.

## Cause

MSM2, an NMOS switch with its gate on `mdac4` and its body on `vss`, joins MP4B to the `psrc` diode. That node sits at VDD − |Vgs,p|, 0.65 to 0.77 V over the corners, so MSM2 has little gate drive and a raised threshold. In DC at `mdac4` = 1 it dropped 0.45 to 0.47 V (schematic), and MP4B did not join the diode.

## Fix

A PMOS (MSM2P, 4 µm by 0.13 µm, body on `vdd`) beside MSM2 makes a transmission gate, with its gate on `mdac4` inverted inside the cell (MIP, MIN). The drop is now 7 to 16 mV (schematic). The devices are drawn in the switch rows of `layout/cpdac.tcl`, and DRC and LVS pass (`signoff run signoff/cpdac.toml --only drc,lvs`). The source ratio now reads 0.994, 0.983 and 1.004 at tt, ss_hot and ff_cold (extracted).

## Found after the fix

The sink ratio rose to 1.080, 1.115 and 1.060 (extracted), 1.058, 1.070 and 1.051 on the schematic, against the 5 % of its row, and stands in `signoff/pending`. Two things add:

- In DC the sink cells carry 0.521 of their `mdac4` = 0 current at every corner (extracted), although the diode splits 0.501 to 0.499 between MN3 and MN3B (schematic, with probes in a copy of the netlist). The diode runs in weak inversion at a gate voltage of 0.35 V that falls to 0.30 V at `mdac4` = 1, while the cells' drains stay near 0.5 V, so the mirror's ratio moves with the drain mismatch, as in `icp_linearity`.
- Before the fix the extra source current held `vrep` 20 and 13 mV above `vcp` before the pulses at tt and ss_hot, with the sink ratio at 1.039 and 1.055 on the schematic. With the fix `vrep` sits 4 and 8 mV below `vcp` and the ratio reads 1.058 and 1.070. How `vrep`'s level moves the sink's charge is not traced.

The sink's ratio lies within the trims' reach. It is not mended here.
