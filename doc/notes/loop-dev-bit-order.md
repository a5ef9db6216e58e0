# Behavioural loop: pump never driven

The first run of the behavioural development loop (`make dev-loop`) reported a frequency error of exactly 0 ppm. The control voltage never left its preset value, and `up` and `dn` stayed low for the whole run.

## Cause

The behavioural divider and phase detector took their inputs as `input [2:0] in` and `output [9:0] out`. ngspice's d_cosim gives the first node of its list to the leftmost bit of a vector, so the VCO drove the reset input and the pump read the DAC sign bit as `up`. The ring then ran at its preset frequency with the loop open.

## Fix

The vectors are declared ascending (`[0:2]`, `[0:9]`), so the node lists read LSB first, as in the cosimulation wrapper of the loop logic. A result of exactly zero is now treated as a reason to look at the pump outputs before trusting it.
