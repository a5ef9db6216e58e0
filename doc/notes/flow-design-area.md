# Flow: area line missing from the power report

The first complete run of the flow bench routed cleanly and then failed with "no 'Design area' line". The measure session redirected `report_design_area` into its power report, but that command writes through OpenROAD's logger, so the line went to the session's log and the report held the power table only. The script read the report, found no area, and failed as it should, after 40 minutes of flow. That run gave the same slack, violations and power as the run that passed.

The measure session now sums the cell area itself from the database, with fill cells left out, takes the core area from the block, and appends one line to the report (`Cells N area A um^2 core C um^2`). The parser accepts exactly one such line and fails when the cells do not fit the core. `report_power` goes to the file correctly, because OpenSTA prints it through its own report stream.
