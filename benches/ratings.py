#!/usr/bin/env python3
"""Device rating bench"""

import contextlib
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import lane  # noqa: E402
from benchlib import logic, measure, prbs, rawfile, spice  # noqa: E402
from benchlib.lanedeck import UI, Setup, code_levels, control_inputs  # noqa: E402

# npn13G2 ratings from the SG13G2 Process Specification (Rev. 1.2, section 3.1, npn13g2), minimum
# and target, and the model's own limits from the kit's HBT model file (npn13G2 model card)
BVCEO_MIN, BVCEO_TARGET = 1.4, 1.6
BVCBO_MIN, BVCBO_TARGET = 3.8, 4.8
BVEBO_MIN, BVEBO_TARGET = 1.0, 1.6
MODEL_VCE_MAX, MODEL_VBC_MAX = 1.6, 5.1

ON_VBE = 0.6
QUANTITIES = ("vce", "vcb", "vbe_reverse")

# The transient op of the lane depends on where its fixed steps fall. With pd asserted it hit NaN
# at ff_cold with the lane bench's 50 ps steps and then ran on without ending, and passed with
# 40 ps, while at ss_cold 40 ps ran on and 50 ps passed. An attempt that fails or runs past its CPU
# limit gives way to the next step of this list.
OPTRAN_STEPS = (lane.HELD_STEP, "40p", "25p")
ATTEMPT_CPU_SECONDS = 300

# A running lane needs only a few ns of data for its largest voltages, and the lane bench's
# 4 ns tail serves the demultiplexer chain, which this bench does not read
RUNNING_PRBS_BITS = 32
RUNNING_TAIL = 0.3e-9
RUNNING_ATTEMPT_CPU_SECONDS = 850



def say(text):
    print(f"[ratings] {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.4g}", flush=True)


# ---- Measurement ----

def ranking(hbts, quantity, conducting, on_vbe=ON_VBE):
    """(value, HBT name, point index) of each HBT's largest quantity, largest first, over the points
    where it conducts (Vbe above on_vbe) or where it is off. An HBT never in that state is left out.

    hbts holds (name, vc, vb, ve) with terminal voltages as equal 1-D arrays of one or more points.
    quantity is vce (vc - ve), vcb (vc - vb) or vbe_reverse (ve - vb).
    """
    if quantity not in QUANTITIES:
        raise ValueError(f"quantity {quantity!r} is not one of {', '.join(QUANTITIES)}")
    if not hbts:
        raise ValueError("no HBT given")
    found, length = [], None
    for name, vc, vb, ve in hbts:
        vc, vb, ve = (np.asarray(v, dtype=float) for v in (vc, vb, ve))
        if vc.ndim != 1 or not len(vc) or vc.shape != vb.shape or vc.shape != ve.shape:
            raise ValueError(f"{name}: terminal voltages must be equal 1-D arrays of one or more points")
        if length is not None and len(vc) != length:
            raise ValueError(f"{name} has {len(vc)} points, the others {length}")
        length = len(vc)
        if not (np.isfinite(vc).all() and np.isfinite(vb).all() and np.isfinite(ve).all()):
            raise ValueError(f"{name}: NaN or infinite terminal voltage")

        # Select the points of the wanted state
        on = vb - ve > on_vbe
        chosen = np.flatnonzero(on if conducting else ~on)
        if not len(chosen):
            continue
        value = {"vce": vc - ve, "vcb": vc - vb, "vbe_reverse": ve - vb}[quantity][chosen]
        k = int(np.argmax(value))
        found.append((float(value[k]), name, int(chosen[k])))
    return sorted(found, key=lambda item: -item[0])


def extreme(hbts, quantity, conducting, on_vbe=ON_VBE):
    """(value, HBT name, point index) of the largest quantity over every HBT in the chosen state."""
    found = ranking(hbts, quantity, conducting, on_vbe)
    if not found:
        state = "conducts" if conducting else "is off"
        raise ValueError(f"no HBT {state} (Vbe against {on_vbe} V) at any point")
    return found[0]


def terminal_arrays(vectors, hbts, points):
    """(name, vc, vb, ve) of every HBT at the chosen points of a run, ground as 0 V."""
    def voltage(node):
        return np.zeros(np.count_nonzero(points)) if node == "0" else vectors[node][points]
    return [(name, voltage(c), voltage(b), voltage(e)) for name, c, b, e in hbts]


def report_extremes(hbts, t, where, listed=8):
    """Print the largest Vce of a conducting HBT and the largest Vce, Vcb and reverse Vbe of an off one."""
    cases = [("vce_on_max_v", "vce", True, "Vce of a conducting HBT"),
             ("vce_off_max_v", "vce", False, "Vce of an off HBT"),
             ("vcb_off_max_v", "vcb", False, "Vcb of an off HBT"),
             ("vbe_reverse_max_v", "vbe_reverse", False, "reverse Vbe of any HBT")]
    terminals = {name: (vc, vb, ve) for name, vc, vb, ve in hbts}
    results = {}
    for name, quantity, conducting, words in cases:
        if conducting and len(t) > 1:
            value, device, when = measure.largest_vce(t, hbts, ON_VBE)
            index = int(np.searchsorted(t, when))
        else:
            value, device, index = extreme(hbts, quantity, conducting)
        figure(name, value)
        vc, vb, ve = (v[index] for v in terminals[device])
        when = f" at {t[index] * 1e9:.3f} ns" if len(t) > 1 else ""
        say(f"largest {words}: {value:.3f} V in {device}{when} {where}, "
            f"with Vce {vc - ve:.3f} V, Vbe {vb - ve:.3f} V")
        results[name] = value

        # List the next devices, which the largest can hide
        for value, device, index in ranking(hbts, quantity, conducting)[1:listed]:
            when = f" at {t[index] * 1e9:.3f} ns" if len(t) > 1 else ""
            say(f"    then {value:.3f} V in {device}{when}")
    return results


def compare(results):
    """Print each extreme beside the ratings it answers to.

    An off HBT whose base is held near its emitter answers to BVcbo, not to the open-base BVceo.
    """
    say(f"npn13G2 ratings: BVceo {BVCEO_MIN} V min ({BVCEO_TARGET} V target), BVcbo {BVCBO_MIN} V min "
        f"({BVCBO_TARGET} V target), BVebo {BVEBO_MIN} V min ({BVEBO_TARGET} V target), "
        f"model vce_max {MODEL_VCE_MAX} V, vbc_max {MODEL_VBC_MAX} V")
    checks = [("vce_on_max_v", MODEL_VCE_MAX, "vce_max"), ("vce_on_max_v", BVCEO_MIN, "BVceo min"),
              ("vcb_off_max_v", BVCBO_MIN, "BVcbo min"), ("vbe_reverse_max_v", BVEBO_MIN, "BVebo min")]
    for name, limit, words in checks:
        margin = limit - results[name]
        say(f"{name} {results[name]:.3f} V against {words} {limit} V: "
            f"{'within' if margin >= 0 else 'over'} by {abs(margin) * 1e3:.0f} mV")


# ---- Runs ----

def operating_point(text, source="operating point"):
    """Node voltages and branch currents from the lines of ngspice's print all after an op."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        try:
            number = float(value)
        except ValueError:
            number = None
        if not equals or not name.strip() or number is None or not np.isfinite(number):
            raise ValueError(f"{source}: garbled line {line!r}")
        if name.strip() in values:
            raise ValueError(f"{source}: {name.strip()} printed twice")
        values[name.strip()] = np.array([number])
    if not values:
        raise ValueError(f"{source}: no values")
    return rawfile.Vectors(values, source)


def hbt_table(setup):
    hbts = lane.hbt_list(setup)
    say(f"{len(hbts)} HBTs in the lane")
    return hbts, lane.node_names(hbts)


def lane_circuit(setup, levels, bits):
    """Supplies, control pins, bench driver, channel and lane, as the lane bench builds them."""
    return (lane.supplies(setup) + control_inputs(setup, levels) + lane.driver(setup, bits)
            + f".include {ROOT / 'benches' / 'channel.sp'}\n"
            + "xchannel chp chn pad_p pad_n 0 channel\n" + lane.line_hold(setup)
            + lane.LANE_INSTANCE + "\n")


@contextlib.contextmanager
def cpu_limit(seconds):
    """Limit the CPU time of each simulation started inside, which inherits the limit."""
    soft, hard = resource.getrlimit(resource.RLIMIT_CPU)
    resource.setrlimit(resource.RLIMIT_CPU, (seconds, hard))
    try:
        yield
    finally:
        resource.setrlimit(resource.RLIMIT_CPU, (soft, hard))


def held_start(setup, title, folder, circuit, saves, analysis, cpu_seconds=ATTEMPT_CPU_SECONDS):
    """Run circuit from the transient op, trying each step of OPTRAN_STEPS until one passes.

    Returns the log and the folder of the run that passed.
    """
    for attempt, step in enumerate(OPTRAN_STEPS):
        deck = (circuit + lane.saved(saves) + lane.LANE_OPTIONS + ".control\nset filetype=binary\n"
                + f"optran 0 0 0 {step} {lane.HELD_SPAN} 0\n" + analysis + ".endc\n")
        run_folder = folder / f"optran_{step}"
        try:
            with cpu_limit(cpu_seconds):
                log = spice.run(setup.deck(title, deck), run_folder, "run")
        except RuntimeError as error:
            say(f"transient op with {step} steps failed: {error}")
            if attempt == len(OPTRAN_STEPS) - 1:
                raise
            continue
        say(f"transient op with {step} steps passed")
        return log, run_folder


def power_down(setup, band, code, boost):
    """Operating point of the held lane with pd asserted."""
    levels = code_levels(band, code, boost)
    levels.update({"pd": 1, "rst_en": 0, "clr": 1, "rstb": 0})
    hbts, nodes = hbt_table(setup)
    saves = nodes + lane.BIAS_LINES + ["i(vcc)", "i(vdd)"]
    started = time.time()
    _, folder = held_start(setup, f"lane in power-down at {setup.corner}", setup.folder / "power_down",
                           lane_circuit(setup, levels, np.zeros(0, np.uint8)), saves, "op\nprint all > op.txt\n")
    say(f"power-down operating point took {time.time() - started:.0f} s of wall time")

    # Measure at the operating point
    vectors = operating_point((folder / "op.txt").read_text(), folder / "op.txt")
    for name in lane.BIAS_LINES:
        say(f"{name.split('.')[-1]} {vectors[name][0]:.4f} V")
    figure("vcc_current_ma", float(-vectors["vcc#branch"][0] * 1e3))
    figure("vdd_current_ma", float(-vectors["vdd#branch"][0] * 1e3))
    return report_extremes(terminal_arrays(vectors, hbts, np.array([True])), np.zeros(1),
                           "(power-down operating point)")


def running(setup, band, code, boost):
    """The lane from its held operating point, with the ring released and data arriving."""
    levels = code_levels(band, code, boost)
    levels.update({"rst_en": (0, 1, lane.RST_EN_RISE), "clr": (1, 0, lane.CLEAR_RELEASE),
                   "rstb": (0, 1, lane.RSTB_RELEASE)})
    bits = prbs.lane_pattern(RUNNING_PRBS_BITS, lane.PREAMBLE)
    stop = lane.DATA_START + len(bits) * UI + lane.LINE_DELAY + RUNNING_TAIL
    hbts, nodes = hbt_table(setup)
    saves = nodes + ["xlane.ck0p", "xlane.ck0n", "xlane.rstp", "xlane.rstn"] + lane.BIAS_LINES
    say(f"sending {len(bits)} bits to {stop * 1e9:.2f} ns, clear released at {lane.CLEAR_RELEASE * 1e9:.1f} ns")
    analysis = (f"stop when time = {lane.CLEAR_RELEASE:.4e}\n"
                f"tran {lane.LANE_STEP} {stop:.4e} 0 {lane.LANE_MAX_STEP}\n"
                "rusage trantime\nresume\nrusage trantime\nwrite run.raw\n")
    started = time.time()
    log, folder = held_start(setup, f"lane running at {setup.corner}", setup.folder / "running",
                             lane_circuit(setup, levels, bits), sorted(set(saves), key=saves.index), analysis,
                             cpu_seconds=RUNNING_ATTEMPT_CPU_SECONDS)
    say(f"running lane took {time.time() - started:.0f} s of wall time")
    times = [float(x) for x in re.findall(r"Transient analysis time = ([0-9.eE+-]+)", log)]
    if len(times) < 2:
        raise RuntimeError(f"the log in {folder} gives no CPU time for both parts")
    figure("cpu_start_s", times[0])
    figure("cpu_running_s", times[-1] - times[0])

    # Show that the ring runs and data edges reset it
    t, vectors = rawfile.read(folder / "run.raw")
    clock = vectors["xlane.ck0p"] - vectors["xlane.ck0n"]
    cycles = measure.crossings(t, clock, 0.0, "rise")
    figure("ring_cycles", len(cycles[cycles > lane.CLEAR_RELEASE]))
    rst = vectors["xlane.rstp"] - vectors["xlane.rstn"]
    resets = measure.crossings(t, rst, 0.0, "rise")
    figure("rst_pulses", len(resets[resets > lane.RST_EN_RISE]))

    # Measure from the clear release on
    after = t >= lane.CLEAR_RELEASE
    return report_extremes(terminal_arrays(vectors, hbts, after), t[after], "(running lane)")


MODES = {"power_down": power_down, "running": running}


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in MODES or len(sys.argv) not in (2, 5):
        raise SystemExit(f"[ratings] usage: ratings.py {' | '.join(MODES)} [band code boost]")
    setup = Setup("ratings")
    if len(sys.argv) == 5:
        band, code, boost = (int(x) for x in sys.argv[2:])
    else:
        # A run with --at keeps its corner's plant file, and so its codes
        band, code, boost = logic.recorded_codes(setup.corner, setup.folder / "logic", say, ROOT)
    temperature = os.environ.get("SIGNOFF_TEMP", spice.CORNERS.get(setup.corner, {}).get("temp"))
    say(f"{mode} at {setup.corner}, {temperature} C, vcc {setup.vcc} V, vdd {setup.vdd} V, band {band}, code {code}, "
        f"boost {boost}, folder {setup.folder}")

    results = MODES[mode](setup, band, code, boost)
    compare(results)
    figure("cpu_s", lane.cpu_so_far())


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # noqa: BLE001
        print(f"[ratings] failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
