import json
import os
from pathlib import Path

import cocotb

from harness import CANCEL_EN, CTRL, DIVIDE, ENABLE, LMS_EN, STANDBY, Bench, CaseFailure, divide_word

LOCK_LIMIT = 2500
STANDBY_CYCLES = 50000        # 1 ms
RECORD_CYCLES = 750           # 15 us after the event


def sequence_setting(name, default):
    return float(os.environ.get(f"SEQUENCE_{name.upper()}", default))


async def locked_bench(dut, ratio):
    bench = Bench(dut)
    await bench.start()
    await bench.write(DIVIDE, divide_word(ratio))
    bench.analog.loop.nominal_ratio = ratio
    await bench.write(CTRL, ENABLE | CANCEL_EN | LMS_EN)
    await bench.wait_for(lambda: int(dut.locked.value), LOCK_LIMIT, f"lock at N = {ratio}")
    return bench


def save(name, bench, event, ratio):
    """Ring phase after every reference edge from the event on, for the settling measurement."""
    records = [(time, phase) for time, phase in bench.phases if time >= event - 1e-12]
    if len(records) < RECORD_CYCLES // 2:
        raise CaseFailure(f"only {len(records)} phase records after the event")
    folder = Path(os.environ["SEQUENCE_OUT"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.json").write_text(json.dumps({
        "event_s": event, "ratio": ratio, "f_ref": bench.params.f_ref,
        "time_s": [time for time, _ in records], "phase": [phase for _, phase in records]}))


@cocotb.test()
async def relock(dut):
    ratio = sequence_setting("relock_ratio", 19.2)
    bench = await locked_bench(dut, ratio)
    await bench.cycles(200)
    await bench.write(CTRL, ENABLE | STANDBY | CANCEL_EN | LMS_EN)
    await bench.wait_for(lambda: not int(dut.en.value), 3000, "the ring stopping after the tap search")
    await bench.cycles(STANDBY_CYCLES)
    await bench.write(CTRL, ENABLE | CANCEL_EN | LMS_EN)
    event = bench.now()
    await bench.cycles(RECORD_CYCLES)
    save("relock", bench, event, ratio)


@cocotb.test()
async def frequency_step(dut):
    start = sequence_setting("step_from", 19.2 / 1.1)
    ratio = sequence_setting("step_to", 19.2)
    bench = await locked_bench(dut, start)
    await bench.cycles(200)
    await bench.write(DIVIDE, divide_word(ratio))
    bench.analog.loop.nominal_ratio = ratio
    event = bench.now()
    await bench.cycles(RECORD_CYCLES)
    save("frequency_step", bench, event, ratio)
