#!/usr/bin/env python3
"""Pump, DAC and net charge of each reference cycle in the behavioural loop, over the last microsecond."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure  # noqa: E402

F_REF, ICP, T_VCO = 50e6, 50e-6, 1 / 960e6

data = np.loadtxt(sys.argv[1])
time, values = data[:, 0], data[:, 1::2]
up, down, dac = values[:, 2], values[:, 3], values[:, 6]
edges = np.arange(100e-9, time[-1] - 20e-9, 1 / F_REF)
edges = edges[edges > time[-1] - 1.02e-6]
pump = measure.charge_per_cycle(time, ICP * (up - down), edges, 5e-9, 15e-9)
cancel = measure.charge_per_cycle(time, dac, edges, 5e-9, 15e-9)
unit = ICP * T_VCO
print(f"pump_charge_rms_vco_periods = {pump.std() / unit:.4f}")
print(f"dac_charge_rms_vco_periods = {cancel.std() / unit:.4f}")
print(f"net_charge_rms_vco_periods = {(pump + cancel).std() / unit:.4f}")
