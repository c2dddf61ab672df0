#!/usr/bin/env python3
"""Logic bench: the lane logic in Icarus, closed around the plant."""

import argparse
import json
import logging
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "tb", ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from cocotb_tools.check_results import get_results  # noqa: E402
from cocotb_tools.runner import get_runner  # noqa: E402

from plant import Plant, PlantError  # noqa: E402

CASES_DIR = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CASES = ("case1_tt", "case1_ss_hot", "case1_ss_cold", "case1_ff_cold", "case2_tt", "case2_ss_hot",
         "case3_out_of_range", "case3_out_of_range_slow", "case3_dead_clock", "case4_prbs31", "case5_idle_wake",
         "case6_reset_running", "case6_reset_stopped", "case7_dead_in_ready", "case7_dead_in_ctle",
         "case7_stale_flags", "case8_cross_slower", "case8_cross_faster", "case8_wake_in_crossing",
         "case8_cross_gap", "case8_range_end", "case8_coarse_step", "case9_far_fast", "case9_ctle_budget",
         "case9_ready_after_confirm", "case9_clear_keeps_lane", "case10_band_gap")
TOPLEVEL = "lane_bench"


class BenchError(RuntimeError):
    """A build or simulation that could not run."""


def run_folder():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def build(folder):
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tb" / "lane_bench.sv"]
    if len(sources) < 2:
        raise BenchError("no RTL sources in rtl/")
    runner = get_runner("icarus")
    runner.log.setLevel(logging.WARNING)
    print(f"building {len(sources)} files in Icarus", flush=True)
    try:
        runner.build(sources=sources, hdl_toplevel=TOPLEVEL, build_dir=folder / "sim_build",
                     timescale=("1ns", "1fs"), always=True, log_file=folder / "build.log")
    except (Exception, SystemExit) as error:
        raise BenchError(f"build failed ({error}), see {folder / 'build.log'}") from error
    return runner


def simulate(runner, folder, module, case, env):
    """Run one test in its own simulation and return (tests run, tests failed)."""
    results = folder / f"{case}.xml"
    results.unlink(missing_ok=True)
    try:
        runner.test(test_module=module, hdl_toplevel=TOPLEVEL, testcase=case, build_dir=folder / "sim_build",
                    test_dir=folder / case, results_xml=str(results), extra_env=env,
                    log_file=folder / f"{case}.log")
    except (Exception, SystemExit) as error:
        print(f"  {case}: simulation failed ({error}), see {folder / (case + '.log')}", flush=True)
    try:
        return get_results(results)
    except RuntimeError:
        return 0, 0


def read_records(path):
    if not path.is_file():
        return []
    return [json.loads(line) for line in path.read_text().splitlines() if line.strip()]


def check_plants():
    for corner in CORNERS:
        Plant.load(CASES_DIR / f"plant_{corner}.json")


def bench(folder):
    check_plants()
    runner = build(folder)
    records_path = folder / "records.jsonl"
    records_path.unlink(missing_ok=True)
    env = {"LOGIC_RESULTS": str(records_path), "LOGIC_CASES": str(CASES_DIR)}

    failures = 0
    broken = []
    for case in CASES:
        print(f"running {case}", flush=True)
        tests, failed = simulate(runner, folder, "test_lane_ctrl", case, env)
        checks = [record for record in read_records(records_path) if record.get("case") == case
                  and "check" in record]
        missed = [record["check"] for record in checks if not record["ok"]]
        failures += len(missed)

        # Count a case that crashed or raised outside its checks as one more failure
        if tests != 1:
            broken.append(case)
            failures += 1
            print(f"  {case}: did not run to the end", flush=True)
        elif failed and not missed:
            failures += 1
            print(f"  {case}: failed outside its checks, see {folder / (case + '.log')}", flush=True)
        print(f"  {case}: {len(checks)} checks, {len(missed)} failed" +
              (f" ({', '.join(missed)})" if missed else ""), flush=True)

    # Collect the figures of cases 3 and 6
    figures = {}
    for record in read_records(records_path):
        if "figure" in record:
            figures.setdefault(record["figure"], []).append(record)
    timeout = [record["value"] for record in figures.get("timeout_flagged", [])
               if record["case"] == "case3_out_of_range"]
    unknowns = {record["case"]: record["value"] for record in figures.get("reset_unknowns", [])}

    print(f"failures = {failures}")
    missing = []
    if len(timeout) == 1:
        print(f"timeout_flagged = {timeout[0]}")
    else:
        missing.append("timeout_flagged")
    if set(unknowns) == {"case6_reset_running", "case6_reset_stopped"}:
        print(f"reset_unknowns = {sum(unknowns.values())}")
    else:
        missing.append("reset_unknowns")
    if broken or missing:
        raise BenchError(f"cases that did not run: {broken}, figures missing: {missing}")


def train(folder, plant_path, out_path):
    plant = Plant.load(plant_path)
    runner = build(folder)
    out_path = Path(out_path).resolve()
    out_path.unlink(missing_ok=True)
    env = {"LOGIC_PLANT": str(Path(plant_path).resolve()), "LOGIC_TRAIN_OUT": str(out_path)}
    print(f"training on {plant_path} ({plant.corner})", flush=True)
    tests, failed = simulate(runner, folder, "train_lane", "train", env)
    if tests != 1 or failed or not out_path.is_file():
        raise BenchError(f"training run failed, see {folder / 'train.log'}")
    result = json.loads(out_path.read_text())
    print(f"band {result['band']} code {result['code']} boost {result['boost']} count {result['acq_count']} "
          f"ready {result['ready']} wake {result['wake_ns']} ns", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plant", help="plant file for --train")
    parser.add_argument("--train", action="store_true", help="train once on --plant and write --out")
    parser.add_argument("--out", help="result file of --train")
    args = parser.parse_args()

    folder = run_folder()
    try:
        if args.train:
            if not args.plant or not args.out:
                parser.error("--train needs --plant and --out")
            train(folder, args.plant, args.out)
        elif args.plant or args.out:
            parser.error("--plant and --out go with --train")
        else:
            bench(folder)
    except (BenchError, PlantError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
