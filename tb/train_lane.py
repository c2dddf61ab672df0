"""Training entry for the model bench."""

import json
import os
from pathlib import Path

import cocotb

from bench import Checks, Lane
from plant import Plant
from procedures import TRAIN_CYCLES, idle_and_wake


@cocotb.test()
async def train(dut):
    plant = Plant.load(os.environ["LOGIC_PLANT"])
    out = Path(os.environ["LOGIC_TRAIN_OUT"])
    checks = Checks("train", dut._log)
    lane = Lane(dut, plant, seed=31)
    await lane.start()

    # Train with PRBS7 on the line throughout
    dut._log.info("training at %s", plant.corner)
    finished = await lane.train(line_during_facq=True, cycles=TRAIN_CYCLES)
    status = await lane.status()
    codes = await lane.codes()
    counts = await lane.counts()
    result = {
        "corner": plant.corner,
        "plant": str(plant.source),
        "finished": int(finished),
        "state": status["state"],
        "band": codes["band"],
        "code": codes["code"],
        "boost": codes["boost"],
        "acq_count": counts["best"],
        "facq_timeout": status["facq_timeout"],
        "clk_dead": status["clk_dead"],
        "ctle_timeout": status["ctle_timeout"],
        "seq_timeout": status["seq_timeout"],
        "ready": status["ready"],
        "wake_ns": None,
        "wake_code": None,
        "retrained": None,
    }

    # Idle through a supply and temperature change, then wake
    if status["state"] == "READY":
        wake_ns, retrained = await idle_and_wake(lane, checks, plant)
        result["wake_ns"] = None if wake_ns is None else round(wake_ns, 3)
        result["wake_code"] = lane.controls["dac"]
        result["retrained"] = int(retrained)
        result["checks_failed"] = checks.failed
    result["trace"] = lane.trace
    out.write_text(json.dumps(result, indent=1) + "\n")
    dut._log.info("wrote %s", out)
