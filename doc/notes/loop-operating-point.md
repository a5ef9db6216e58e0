# Transistor loop: no operating point

The first transistor loop deck spent minutes in ngspice's transient operating point after gmin and source stepping had both failed. The ring-gain deck failed outright with "timestep too small".

## Cause

Two kinds of node had no DC path:
- The TSPC stages of the divider and the cycle counter keep their state on gates. With the ring held and the divider running, or with the counter's clock gated off, those nodes float at the operating point.
- The precharge string of the loop filter is switched off at both ends while `pre` is low, so it floats too.

Leaving out the cycle counter let the core's operating point converge at once, which pointed at the first kind.

## Fix

The benches hold the divider in reset while the ring is held, so every TSPC node of the divider is driven at the operating point, and the counter is held cleared. The bias block got its own enable (`bias_en`), so it is already running at the operating point and the ring starts from `en` without waiting about 100 ns for the bias start-up. The core's operating point still falls back to the transient method because of the counter and the filter string, which takes under a minute. A DC path for those nodes would cost standby leakage on `vctrl`, so none was added.
