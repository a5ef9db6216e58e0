# Closed loop: slow tail after the phase step

The behavioural development loop (`make dev-loop`, 2 ns phase error at start) gave a mean frequency error of 59 ppm over the last microsecond when the run ended 1 us after the loop closed. The limit is 100 ppm, so the margin was thin.

## Cause

The filter zero sits at R1·C1 = 10.8 kOhm × 53 pF = 0.57 us. A type-II loop with 61° of margin keeps a closed-loop pole close to that zero, and a part of the initial phase error decays with that slow time constant. After 1 us about 70 ps of it was left, and it moved by about 60 ps during the measurement window.

## Fix

The loop now settles for 1.5 us before the 1 us measurement window (2.6 us in all). The behavioural loop then gives 20 ppm with cancellation and 29 ppm without. The run costs 30% more CPU time than the 2 us plan, which the timed slice has to account for.
