# Cosimulation wrapper: a wider word broke its testbench

The first version of the loop wrapper took `residue` as a third bit of its input vector and gave `sample` as a fourteenth bit of its output word. The transistor run worked, but `make rtl-test` failed `tb_loop_cosim` with 3 of 4 checks.

## Cause

The testbench connects a two-bit input and a thirteen-bit output. Icarus pads a narrower connection on the left, so the wrapper's `in[0]` (div) was tied to zero and the logic never left reset. The mismatch gives only a warning.

## Fix

- `residue` and `sample` in `loop_cosim`, and `iso_tick`, `sample` and `iso` in `settle_cosim`, are ports of their own after the vectors. The vectors keep their width and bit order.
- d_cosim takes the ports of each direction in the order they are declared. We checked this on a three-input deck before changing the loop bench, and the decks list the nodes in that order.
- The testbench now passes 4 of 4 with `residue` left floating. The wrapper ignores an unknown residue, so the trim reads zero there.
