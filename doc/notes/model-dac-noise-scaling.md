# model: DAC noise scaled as if every LSB were independent

## What failed

The first phase-noise plot at 960 MHz (tt) put the DAC at -104 dBc/Hz inside the loop's bandwidth, above the pump, although the DAC carries a tenth of the pump's current on average.

## Cause

The DAC's noise was measured on one unary cell of 8 LSB and divided by 8 to give an LSB's density. The slow part of that noise comes from the cells' shared bias, so it adds in amplitude across cells, and the model multiplied the per-LSB density by the square of the mean code. That counted the slow noise of a code of c LSB as (c/8)^2 times 8 of a cell, eight times too much.

## Fix

The parameters keep the density of one unary cell. The slow part is scaled by the square of the mean number of cells in use, the fast floor by that number.
