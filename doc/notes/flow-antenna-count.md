# Flow: antenna and routing counts read from the log

The first flow run left `drt_antennas.log` and `grt_antennas.log` empty. `check_antennas -report_file` writes only the violating nets, so an empty file is what a clean check leaves and also what a check that never ran would leave. The flow script therefore cannot read the antenna count from that file.

We read the counts from the detailed-route log instead (`5_2_route.log`). The antenna figure is the sum of the last "Found N net violations" and "Found N pin violations" lines, which belong to the final `check_antennas` after the router's own repair loop. The routing figure is the number of entries in `5_route_drc.rpt`, and it must equal the router's last "Number of violations" line in the same log, so a report that was not rewritten or was cut short fails instead of passing as clean. A log without these lines fails the bench. The cases are in `tests/test_flow.py`.
