# cpdac layout

The pump and DAC leaf is drawn by one Magic script (`layout/cpdac.tcl`, built by `make layout` into `build/layout/cpdac.gds`). Every transistor is a kit generator cell of one finger, so each schematic device of multiplicity m is drawn as m equal units, and netgen merges them again. The replica capacitor is four 18 µm MIM units, because the generator stops at 30 µm a side. The schematic now writes it as w=18u l=18u m=4, which keeps the 1296 µm² of area and doubles the perimeter (288 µm against 144 µm).

## Floorplan

The cell is a stack of device rows, 118 µm wide and 428 µm tall, with the capacitor at the bottom. From the bottom up:

| Rows | Devices |
|---|---|
| 4 | replica amplifier: tail and load mirrors, NMOS pair, PMOS mirror, PMOS pair |
| 2 | trim switches (MSU, MSD), icp leg switches (MSL) and the M_DAC switches |
| 3 | psrc array: MP4, MP4B and the source cells MR0..6 |
| 2 | pump switches and the DAC cells' switches with their inverters (PMOS row, NMOS row) |
| 4 | nsnk array: MN3, MN3B and the sink cells MK0..6 |
| 1 | long UP trim legs MCU2..0 |
| 4 | pbias array: MP2, MUP, MCUF, MCU5..3 |
| 6 | nbias array: MN1, MDN, MN2, MCDF, MCD5..3 |
| 1 | long DN trim legs MCD2..0 |
| 4 | iref_cp array: MP0 and the icp legs MPL0..5 |

Each row has a tap ring (substrate ties around NMOS rows, n-well ties inside the well around PMOS rows) tied to its own supply track. Source and drain stubs drop on Metal2 to Metal3 tracks below the row, and gate stubs rise to Metal3 tracks above it. A net on more than one track gets a Metal4 column, placed nearest the middle of its stubs. Columns share an x where their rows do not overlap, and each row's tracks are cut to their stubs and column and then packed left edge first, so that tracks apart in x share a level. Every port is labelled on its column in the top cell.

## Matching

| Group | Devices | Placement |
|---|---|---|
| DN pump | MN1, MDN, MN2, MCDF, MCD5..3 | 6 rows of 20, common centroid |
| UP pump | MP2, MUP, MCUF, MCU5..3 | 4 rows of 24, common centroid |
| Sink cells | MN3, MN3B, MK0..6 | 4 rows of 18, common centroid |
| Source cells | MP4, MP4B, MR0..6 | 3 rows of 24, common centroid |
| Pump reference | MP0, MPL0..5 | 4 rows of 25, common centroid |
| Replica pair | MANA/MANB, MAPA/MAPB | ABBA and ABAB BABA in one row each |
| Replica mirrors | MAT, MAM, MAD; MATP, MAPD | mirrored about the diode |

In an array the units of all devices are spread evenly along one sequence that is mirrored about its middle, and the sequence is cut into equal rows. A unit and its mirror image then stand point-symmetric about the array's centre, so each device's centroid is the centre. Unused places are dummies, and every row ends in a dummy at each side. Dummies have gate, source and drain on the ring.

The long trim legs (MCU2..0, MCD2..0, binary in length) are not interleaved. They sit in their own rows between dummies. The DAC switches and inverters are not matched devices and stand in cell order, with each cell's inverters beside its own switches.

## Figures

From `signoff run signoff/cpdac.toml` on the drawn layout, with signoff's own flat extraction (before the merged netlist below took its place):

- DRC clean in the kit's KLayout deck and LVS matched. Area 50,467 µm² (`cpdac.area_um2`).
- UP against DN current at vcp = VDD/2 and icp = 32 (row `updn_mismatch`, extracted layout, five fixed-seed mismatch samples at each corner): −1.5 to +0.5 % at tt, −2.1 to −0.6 % at ss_hot, −0.5 to +1.8 % at ff_cold, against the row's ±5 %. The nominal extracted run at tt gives −0.26 %, the same as the schematic.

From `benches/cpdac_tb.sp` at tt, run by hand on the schematic and on Magic's extraction of this layout (`signoff extract`, capacitance only):

| Figure | Schematic | Extracted |
|---|---|---|
| DAC gain, sinks 8 / 39 LSB | +3.3 / +4.3 % | +6.5 / +3.8 % |
| DAC gain, sources 8 / 39 LSB | +3.7 / +2.1 % | +2.8 / +2.4 % |
| CPU time of the deck | 181 s | 522 s |

The extraction gives 92 fF on vcp, 132 fF on vrep, 256 fF on tdn, 173 fF on tup and 60 to 92 fF on the large cells' tails tk0..3 and tr0..3, where the schematic carried estimates of 3 to 10 fF. A trial on the schematic (under Failures met) shows that the DAC gain hardly depends on its tail capacitance. The extracted netlist has 625 transistors against the schematic's 130 instances, and that explains most of the longer run. The merged extraction below halves it.

## Merged extraction

The cell is signed off on the project's own extraction, which the loop bench can afford. `make extract` runs `layout/extract.tcl`, which reads `build/layout/cpdac.gds`, flattens it with the top cell's labels only, orders the ports as in the schematic's netlist and extracts with capacitance only. `layout/merge_units.py` then writes `build/layout/cpdac_extracted.spice`, the file named by `extracted` in `signoff/cpdac.toml`. It merges the units as follows:

- Transistors with the same model, w, l, gate, bulk and drain and source nets (in either order) become one instance with m equal to the count. Junction areas and perimeters are averaged per unit, with drain and source exchanged where a unit is drawn the other way round.
- The shorted dummies are kept, merged like the others. They hold no capacitance between two different nets, so dropping them would change nothing, but keeping them leaves the device count plain.
- The four MIM units become one instance with m=4, top plate first.
- Capacitors between the same two nets are summed, and the 461 of zero value are left out.
- Every transistor gets `pre_layout=0`, because the kit's model otherwise adds its own estimate of the overlap and fringe capacitance on top of the extracted wiring. signoff's flat extraction does the same.

The script checks that the units of each model add up and that every net keeps its total capacitance within 1 %. The result has 143 transistor instances (137 active and 6 dummy groups) and 1,453 capacitors, from 625 transistors and 1,914 capacitors. The per-net totals equal those of signoff's flat extraction on every port, 3,707 fF in all.

Two Magic habits matter here. A plain `flatten` keeps the device cells' labels as net names, which `-dotoplabels` avoids. And `extract all` writes its `.ext` files to the working folder, so the script changes into `build/layout/extract` first.

From `signoff run signoff/cpdac.toml --out build/extract/signoff` with the merged netlist (extracted layout): DRC clean, LVS matched (138 devices, 43 ports), 3,707 fF of wiring (`cpdac.wiring_fF`). Row `updn_mismatch` (five fixed-seed samples at each corner) gives −0.62 to +0.61 % at tt, −1.32 to −0.30 % at ss_hot and +0.39 to +1.78 % at ff_cold, against ±5 %. The samples differ from the flat run's because the kit's model draws one threshold offset per instance, scaled by 1/√m, where the flat netlist draws one per unit. The spread is the same in distribution.

`benches/cpdac_tb.sp` at tt, run by hand with the flat extraction (`build/extracted/cpdac.spice`) and with the merged one in place of the leaf netlist, one thread each (runs `build/extract/flat` and `build/extract/merged`, extracted layout):

| Figure | Flat | Merged |
|---|---|---|
| Pump current at code 32, UP and DN | 50.93 and 51.07 µA | 50.93 and 51.07 µA |
| DAC gain, sinks 8 / 39 LSB | +6.52 / +3.76 % | +6.52 / +3.76 % |
| DAC gain, sources 8 / 39 LSB | +2.84 / +2.37 % | +2.84 / +2.37 % |
| CPU time of the deck | 531 s | 246 s |

Every printed figure of the deck, at codes 16, 32 and 63 and in the transient, agrees to five or more digits. The flat run's 531 s is its own time in this run, beside the 522 s found earlier.

## Failures met

**Gate pad against drain pad.** With the gate contact on top only, the generator puts the gate pad's Metal2 0.12 µm from the drain pad's corner on 0.13 µm gates (M2.b). We pass a larger `gate_to_polycont` (0.37 µm) for gates under 0.3 µm and lift the gate stub with it.

**Narrow contact pads.** The 0.3 µm inverter NMOS has source and drain pads under Metal1's minimum area (M1.d) and its gate contact 0.16 µm above them (M1.b, V1.b). The larger gate offset mends the spacing, and a 0.3 × 0.45 µm Metal1 patch is painted on each pad.

**Via ends.** Stubs that stopped at the edge of a Via1 had no end enclosure (M2.c1). Stubs now run 0.15 µm past the via centre.

**TopMetal1 over the capacitor.** One wide TopMetal1 plate over the four capacitor units needed slits (Slt.c.TM1), and a bar in the gap between units came within 0.6 µm of the MIM (MIM.e). The top plates are now joined by 3 µm bars that cross the gaps at right angles, and the drop to the vrep column runs below the units with 2.7 µm of clearance (TM1.b).

**Inverter outputs across the cell.** In the first floorplan the DAC cells' inverters had rows of their own, and every track ran the full width of its row. The extracted DAC gain at tt came out at −10.9 / −13.9 % (sinks, 8 / 39 LSB) and +28.0 / +8.5 % (sources), against +3.3 / +4.3 and +3.7 / +2.1 % on the schematic, and the sources at 8 LSB lay beyond the trim's ±25 %. A schematic run with 90 fF added on tk0..3 and 75 fF on tr0..3 (less on the small cells) moved the four gains by at most 2.4 points, so the tails were not the cause. We moved each cell's inverters beside its own switches, in the same x in both switch rows, and cut every track to its stubs and column. That gave +8.0 / −0.3 % and +5.9 / +2.9 %, with 16 to 30 fF on snkb and srcb. Packing the tracks into shared levels shortened the rows and brought those loads to 9 to 17 fF and the gains to the figures in the table above.

## Still open

- The sink cells at 8 LSB (cell 0 alone) read 2.7 points above the 39 LSB figure in the extraction, against 1 point on the schematic. snkb0 carries 17 fF, against 9 fF on snkb3, because its column lands farther from its stubs.
- The track channels of the interleaved arrays are as tall as the number of nets in a row, because every device spans the whole row. The arrays take about two thirds of the area.
