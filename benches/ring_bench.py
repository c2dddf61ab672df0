#!/usr/bin/env python3
"""Ring bench"""

import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import ring_post  # noqa: E402
import ring_runs  # noqa: E402
from benchlib import logic  # noqa: E402
from benchlib.lanedeck import Setup  # noqa: E402
from model import ring  # noqa: E402


def say(text):
    print(f"[ring] {text}", flush=True)


def figure(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def parameter(name, default):
    """A whole-number bench parameter from signoff's --at, or its default."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}", os.environ.get(f"SIGNOFF_{name}", str(default)))
    value = float(text)
    if value != int(value):
        raise ValueError(f"bench parameter {name} = {text} is not a whole number")
    return int(value)


def cpu_so_far():
    """CPU seconds of this process and of every child it has waited for."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime + time.process_time()


def band_ends(setup):
    """Both ends of every band, each end from one held run."""
    for code in (0, ring_runs.CODES - 1):
        found, cpu = ring_runs.free_frequencies(setup, code, ring_runs.BANDS, f"ends_c{code}")
        say(f"code {code} took {cpu:.0f} CPU-s")
        for band, hz in found.items():
            figure(f"ring_band{band}_code{code}_ghz", hz / 1e9)


def main():
    offsets = ring_post.case_offsets(parameter("cases", 8), parameter("sweep", 0))
    setup = Setup("ring")
    say(f"corner {setup.corner}, {len(offsets)} cases, largest step {ring_runs.MAX_STEP} for the cases and "
        f"{ring_runs.FREQUENCY_STEP} ({ring_runs.FREQUENCY_METHOD}) for every frequency, folder {setup.folder}")
    if not offsets:
        band_ends(setup)
        figure("cpu_s", cpu_so_far())
        return

    if os.environ.get("SIGNOFF_SEED") or setup.corner not in logic.PLANT_CORNERS:
        # A mismatch sample, or a corner with no plant file: the model's ring tuning is fitted on this
        # ring from held runs, as the logic would train on this ring
        points, fit_cpu, runs = ring_runs.fit_points(setup, ring.RingTuning, say)
        tuning = ring.RingTuning(points)
        figure("fit_runs", runs)
        figure("cpu_fit_s", fit_cpu)
    else:
        # A locked corner: the ring tuning of the model's recorded plant file, which the model bench
        # fits from the same held runs at this corner (make plants)
        path, recorded = logic.recorded_plant(setup.corner, ROOT)
        tuning = ring.RingTuning.from_plant(recorded["ring"])
        say(f"the model's ring tuning from {path.relative_to(ROOT)}")
        figure("fit_runs", 0)

    # Train the real logic on it
    plant = logic.acquisition_plant(tuning, setup.corner, f"benches/ring_bench.py at {setup.corner}")
    result = logic.train(setup.folder / "logic", plant, say)
    band, code = result["band"], result["code"]
    if result["facq_timeout"]:
        say(f"the logic raised facq_timeout at band {band} code {code}, so the cases run there")
    predicted = tuning.frequency(band, code)
    say(f"logic: band {band} code {code}, count {result['acq_count']}, model {predicted / 1e9:.5f} GHz")
    figure("ring_band", band)
    figure("ring_code", code)
    figure("acq_count", result["acq_count"])
    figure("facq_timeout", int(result["facq_timeout"]))

    # Measure the frequency at the logic's codes from their own held operating point
    measured, frequency_cpu = ring_runs.free_frequency(setup, band, code, "frequency",
                                                       window=ring_runs.window_for(predicted))
    say(f"band {band} code {code} runs at {measured / 1e9:.5f} GHz ({frequency_cpu:.0f} CPU-s), "
        f"the fit said {predicted / 1e9:.5f} GHz")

    # Run the cases at the logic's codes
    raw, cases_cpu = ring_runs.run_cases(setup, band, code, "cases", offsets)
    figures = [("ring_ghz", measured / 1e9), ("freq_err_pct", 100.0 * (measured / ring_runs.TARGET_HZ - 1.0)),
               ("model_freq_err_pct", 100.0 * (predicted / ring_runs.TARGET_HZ - 1.0)),
               ("fit_err_pct", 100.0 * (predicted / measured - 1.0))]
    figures += ring_post.analyse(raw, offsets)
    figures += [("cpu_frequency_s", frequency_cpu), ("cpu_cases_s", cases_cpu), ("cpu_s", cpu_so_far())]

    # Print only once every case has been measured
    for name, value in figures:
        figure(name, float(value))


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # noqa: BLE001
        print(f"[ring] failed: {type(error).__name__}: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
