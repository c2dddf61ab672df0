"""The real logic trained on a plant"""

import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BOOST_CODES = 8

# Plant figures that no ring or block run measures
# The DAC's settling is its design target (the DAC deck bench gives 23 to 25 ns full scale at tt),
# and the lock range is 0.5 UI over PRBS7's longest gap of 13 UI between rising edges.
DAC_SETTLE_NS = 30.0
LOCK_PCT = 100 * 0.5 / 13


def ring_section(tuning):
    """The plant's ring section from the model's tuning."""
    section = tuning.to_plant()
    section.update(settle_ns=DAC_SETTLE_NS, lock_pct=LOCK_PCT)
    return section


def acquisition_plant(tuning, corner, made_by):
    """A plant for the logic's acquisition alone, from the ring's tuning.

    Acquisition reads counts only, so the codes it finds do not depend on the error table or the
    wake time. Every boost code is given as error-free and the wake as immediate, and a bench that
    uses this plant takes the band and code and nothing after them.
    """
    return {
        "generated_by": f"{made_by}: ring tuning only, no front end (every boost code error-free, no wake time)",
        "corner": corner,
        "ring": ring_section(tuning),
        "frontend": {"wake_ns": 0.0},
        "errors": {"freq_err_pct": [-3.0, 3.0], "log10_ber": [[-30.0, -30.0]] * BOOST_CODES},
    }


def train(folder, plant, say, record=None):
    """Train the real logic in Icarus around plant and return its result.

    record, when given, is a path that receives a copy of the plant file.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "plant.json"
    path.write_text(json.dumps(plant, indent=1) + "\n")
    if record is not None:
        Path(record).write_text(json.dumps(plant, indent=1) + "\n")
        say(f"plant file recorded in {record}")
    out = folder / "train.json"
    command = [sys.executable, str(ROOT / "tb" / "run.py"), "--plant", str(path), "--train", "--out", str(out)]
    say("training the logic on the model: " + " ".join(command[1:]))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    (folder / "logic.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not out.exists():
        raise RuntimeError(f"the logic's training run exited {done.returncode}; see {folder / 'logic.log'}")
    return json.loads(out.read_text())


def recorded_plant(corner, root=ROOT):
    """(path, plant) of the model's plant file of a corner, as the model bench records it (make plants)."""
    path = Path(root) / "tests" / "cases" / f"plant_{corner}.json"
    if not path.is_file():
        raise RuntimeError(f"no plant file {path.relative_to(root)}; make plants records it")
    plant = json.loads(path.read_text())
    if plant.get("corner") != corner:
        raise RuntimeError(f"{path.relative_to(root)} is for corner {plant.get('corner')}, not {corner}")
    return path, plant


def recorded_codes(corner, folder, say, root=ROOT):
    """(band, code, boost) that the real logic finds on the corner's recorded plant file."""
    path, plant = recorded_plant(corner, root)
    result = train(folder, plant, say)
    if result["facq_timeout"] or result["ctle_timeout"] or not result["ready"]:
        raise RuntimeError(f"the logic did not train on {path.name} (facq_timeout {result['facq_timeout']}, "
                           f"ctle_timeout {result['ctle_timeout']}, ready {result['ready']})")
    return result["band"], result["code"], result["boost"]
