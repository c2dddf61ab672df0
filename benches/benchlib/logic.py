"""The real logic trained on a plant"""

import hashlib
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

# What the model bench's plant files are made from: the circuits that its block runs simulate and the
# benches and model code that turn those runs into a plant. make plants records a digest of each
# beside the plant files, and a plant file recorded before any of them changed is refused.
PLANT_SOURCES = ("circuits/*.sp", "benches/ring.sp", "benches/blocks.py", "benches/ring_runs.py",
                 "benches/model_bench.py", "model/*.py")
PLANT_DIGESTS = Path("tests") / "cases" / "plant_sources.json"
PLANT_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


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


def plant_source_digests(root=ROOT):
    """{path: sha256} of every file that PLANT_SOURCES names, paths relative to root."""
    root = Path(root)
    files = sorted({path for pattern in PLANT_SOURCES for path in root.glob(pattern) if path.is_file()})
    if not files:
        raise RuntimeError(f"no file under {root} matches {PLANT_SOURCES}")
    return {str(path.relative_to(root)): hashlib.sha256(path.read_bytes()).hexdigest() for path in files}


def write_plant_digests(since, root=ROOT):
    """Record the digests of the plant files' sources, once every corner's plant file is newer than since.

    since is a file touched when the recording began, so a corner whose model bench wrote no plant
    file leaves the digests unwritten.
    """
    root = Path(root)
    started = Path(since).stat().st_mtime
    stale = [corner for corner in PLANT_CORNERS
             if not (root / "tests" / "cases" / f"plant_{corner}.json").is_file()
             or (root / "tests" / "cases" / f"plant_{corner}.json").stat().st_mtime < started]
    if stale:
        raise RuntimeError(f"no plant file was recorded at {', '.join(stale)}, so {PLANT_DIGESTS} is left as it was")
    data = {"generated_by": "make plants (write_plant_digests in benches/benchlib/logic.py), beside the plant "
                            "files it records; do not edit",
            "sources": plant_source_digests(root)}
    (root / PLANT_DIGESTS).write_text(json.dumps(data, indent=1) + "\n")


def changed_plant_sources(root=ROOT):
    """Sources of the plant files that changed, appeared or went since the plant files were recorded."""
    root = Path(root)
    path = root / PLANT_DIGESTS
    if not path.is_file():
        raise RuntimeError(f"no {PLANT_DIGESTS}; make plants records it with the plant files")
    recorded = json.loads(path.read_text())["sources"]
    now = plant_source_digests(root)
    return sorted(name for name in set(recorded) | set(now) if recorded.get(name) != now.get(name))


def recorded_plant(corner, root=ROOT):
    """(path, plant) of the model's plant file of a corner, as the model bench records it (make plants).

    A plant file whose sources changed after it was recorded is refused.
    """
    path = Path(root) / "tests" / "cases" / f"plant_{corner}.json"
    if not path.is_file():
        raise RuntimeError(f"no plant file {path.relative_to(root)}; make plants records it")
    plant = json.loads(path.read_text())
    if plant.get("corner") != corner:
        raise RuntimeError(f"{path.relative_to(root)} is for corner {plant.get('corner')}, not {corner}")
    changed = changed_plant_sources(root)
    if changed:
        raise RuntimeError(f"{', '.join(changed)} changed after the plant files were recorded; "
                           "make plants records them again")
    return path, plant


def recorded_codes(corner, folder, say, root=ROOT):
    """(band, code, boost) that the real logic finds on the corner's recorded plant file."""
    path, plant = recorded_plant(corner, root)
    result = train(folder, plant, say)
    if result["facq_timeout"] or result["ctle_timeout"] or not result["ready"]:
        raise RuntimeError(f"the logic did not train on {path.name} (facq_timeout {result['facq_timeout']}, "
                           f"ctle_timeout {result['ctle_timeout']}, ready {result['ready']})")
    return result["band"], result["code"], result["boost"]
