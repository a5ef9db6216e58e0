# Cancel path logic: failures met and how they were fixed

The divider-clock logic (`cancel_path`) contains the fractional modulator, the requantizer, the DAC encoder and the ratio decode. Its outputs are registered on the rising edge of `div`. After edge k they hold `p` for period k + 1 and the DAC code for edge k + 1, computed from s[k+1] = s[k] + y_k - u_k.

## The requantizer must subtract the dithered input

We first accumulated y - alpha, with alpha the 16-bit fraction alone. The dither then enters s, and s is no longer bounded.
- A 0/1 dither bit at 2^-17 has a mean of 2^-18, so s drifts by 2^-18 VCO periods every reference cycle and leaves the DAC's reach within about 10^5 cycles.
- A centred dither of ±2^-18 makes s a random walk, which still grows without limit.

The fix has two parts. The dither is centred (±2^-18, one LSB at 2^-17 around its mean), so the mean of y is exactly alpha. The requantizer accumulates y - u, where u is the dithered modulator input, so s = q[n] - q[n-1] and |s| < 1 VCO period for every input sequence. This keeps the dither out of the cancellation, as Pamarti and Galton recommend ("Phase-noise cancellation design tradeoffs in delta-sigma fractional-N PLLs", Section VI). The dither's own phase noise is left to the loop.

## Reset defines the period in flight

The divider latches `p` on its own edge, so the period that starts at the first edge after reset uses the reset value of `p`. If that period runs at n_int while s starts at zero, s is offset by alpha for good and |c| can reach 51.

While `rst_n` is low the modulator reads its state as zero and its dither as off. The last reset edge therefore registers a genuine first sample (y = 0, u = alpha) into `p`, the modulator state and the accumulator. The sequence then continues as one modulator run, and the bounds below hold from the first edge.

## d_cosim and Icarus

We met three traps when the wrapper ran inside ngspice.
- d_cosim gives the first node of its list to the leftmost bit of a vector. The wrapper ports are declared `[0:1]` and `[0:12]`, so the node lists read `[div rst_n]` and `[p0..p4 code0..code6 sign]`, LSB first.
- The d_cosim model has a `delay` parameter of 1 ns by default. It must be set to 1 ps (`delay=1p` on the `.model` line), or every output arrives about 1 ns after the wrapper's own 150 ps.
- `adc_bridge` drives an unknown level while the input is between `in_low` and `in_high`. In Icarus a 0-x-1 transition is two rising edges, so the logic stepped twice per `div` period. The wrapper now holds each input until it reaches a known level.

The logic has a synchronous reset, and the divider does not toggle `div` while it is held. The wrapper therefore resets the logic on the first `div` edge whatever `rst_n` is, and sends the reset word (`p` = N_INT, code 0) until then.

## Results

All figures come from the Icarus testbenches in `tb/` (run by `make rtl-test`), except the last row, which comes from a short ngspice run of the wrapper with N_INT = 19 and FRACTION = -13107.

| Check | Bound | Worst case seen |
|---|---|---|
| Mean of y against alpha, 20,000 cycles | 2/20,000 | met at alpha -0.5, 0, 0.2, 0.4999 and four others |
| y | -2 to 2 | -2 to 2 (random fraction every cycle) |
| \|s\| | below 1 VCO period | 0.998 |
| \|c\| | at most 36 | 34 |
| \|c - 32 s\| | below 4 LSB | 3.875 LSB |
| Third running sum of c - 32 s | (-1, 0] LSB | [-1.000, 0.000] LSB |
| Unary cell use under data-weighted averaging | spread of at most 1 | 2016 each after 4000 codes |
| Wrapper output after the `div` edge | about 150 ps | 169 ps from the 0.6 V crossing in ngspice (bridge thresholds and ramps included), sequence equal to Icarus for 12 edges |
