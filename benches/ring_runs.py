"""Ring runs on the lane's bias, DAC and reset path"""

import re
from pathlib import Path

import numpy as np

from benchlib import measure, rawfile, ringphase, spice

ROOT = Path(__file__).resolve().parents[1]
UI = 62.5e-12
TRAIN = 3
RUN = 13
EDGE = 15e-12
FREE_START = 0.8e-9
FREE_STOP = 2.8e-9
ENABLE = 2.9e-9
FIRST_CASE = 3.2e-9
HELD = "optran 0 0 0 50p 80n 0\n"
TARGET_HZ = 1e9

# Time steps. The cases keep gear at 3 ps, because steps of 5 ps and more drive an HBT of rst_load
# into NaN. A free-running frequency at that step reads 0.5 % high at tt (band 1 code 240), so every
# frequency is taken with trap at FREQUENCY_STEP, which holds it within 0.05 % of a step half as
# long.
MAX_STEP = "3p"
FREQUENCY_METHOD = "trap"
FREQUENCY_STEP = "1.2p"

# Coarse bands of the ring stage, fastest first, as the logic's band[1:0] sets them
BANDS = (0, 1, 2, 3)
CODES = 256
PEDESTAL_FINGERS = 768
FINGERS_PER_CODE = 3

# The logic moves to the next band while the count at code 255 is above 1,950 of 2,048.
BAND_LIMIT = 1950 / 2048

# Settled free run and band sweep. After the clr release the ring's period shortens by about 0.7 %
# over some 4 ns at tt (band 3 code 240) as the stages leave their held state, and rst_en rising
# lengthens one period, so a settled frequency is taken from SETTLED_START on with rst_en held low.
# Each band after the first is switched in at the end of the previous window, and its periods
# count from SWITCH_SETTLE later. A window of 1.3 periods and 0.1 ns gives four or more stage
# periods, and WINDOW does so down to 0.52 GHz, for a band whose frequency is not known yet.
SETTLED_START = 3.5e-9
SWITCH_SETTLE = 0.3e-9
WINDOW = 2.6e-9


def window_for(hz):
    """A window that holds four or more stage periods of a ring at hz."""
    if not (np.isfinite(hz) and hz > 0):
        raise ValueError(f"frequency {hz} Hz is not positive")
    return 1.3 / hz + 0.1e-9


# Fit points. Near 1 GHz at tt the ring's frequency goes as the DAC current to the power -0.67
# (band 1, 1.0111 GHz at code 183 and 0.9132 GHz at code 255), which places the second point. A
# code is near a fit point within NEAR_CODES, and FIT_RUNS bounds the held runs of a fit.
CURRENT_EXPONENT = 0.67
NEAR_CODES = 8
LEAST_SPAN = 16
FIT_RUNS = 3

# Edge offsets of the phase-law cases, at gaps of 2 UI upwards
PHASE_OFFSETS = (-0.3, -0.15, 0.0, 0.15, 0.3)


def fixture(method="gear"):
    """The ring bench's circuit from benches/ring.sp, without its title, includes and end.

    The level files are left out because every deck here includes the levels.
    """
    text = (ROOT / "benches" / "ring.sp").read_text()
    lines = [line for line in text.split("\n", 1)[1].splitlines()
             if not line.startswith(".include") and line.strip().lower() != ".end"]
    for name in ("xring ", "vdp ", "vdn ", "vcen ", "vcband0 ", "vcband1 ", ".option klu method=gear"):
        if not any(line.startswith(name) for line in lines):
            raise RuntimeError(f"benches/ring.sp no longer holds {name.strip()}")
    return "\n".join(lines).replace("method=gear", f"method={method}") + "\n"


def fingers(code):
    if int(code) != code or not 0 <= code < CODES:
        raise ValueError(f"code {code} is not a whole number from 0 to {CODES - 1}")
    return PEDESTAL_FINGERS + FINGERS_PER_CODE * int(code)


def code_control(code, vdd):
    """alter lines that set the code pins before the next operating point."""
    fingers(code)
    return "".join(f"alter vcd{bit} dc = {vdd * ((code >> bit) & 1):.6g}\n" for bit in range(8))


def band_schedule(bands, settled=True, windows=None):
    """(switch time, band, window start, window stop) of each band in one held run.

    windows gives each band's window length (WINDOW where it gives none). settled=False gives one
    band over the cases' free-running window instead.
    """
    if not bands or len(set(bands)) != len(bands) or any(band not in BANDS for band in bands):
        raise ValueError(f"bands {bands} are not distinct bands of {BANDS}")
    if not settled:
        if len(bands) != 1:
            raise ValueError("the cases' window holds one band")
        return [(0.0, bands[0], FREE_START, FREE_STOP)]
    windows = windows or {}
    schedule = [(0.0, bands[0], SETTLED_START, SETTLED_START + windows.get(bands[0], WINDOW))]
    for band in bands[1:]:
        switch = schedule[-1][3]
        start = switch + SWITCH_SETTLE
        schedule.append((switch, band, start, start + windows.get(band, WINDOW)))
    return schedule


def band_sources(circuit, schedule, vdd):
    """The circuit with both band pin sources following the schedule."""
    for bit in (0, 1):
        points = [(0.0, vdd * (schedule[0][1] >> bit & 1))]
        for switch, band, _, _ in schedule[1:]:
            points += [(switch, points[-1][1]), (switch + 50e-12, vdd * (band >> bit & 1))]
        source = f"vcband{bit} sband{bit} 0 dc {points[0][1]:.6g}"
        if len(points) > 1:
            source += " " + pwl(points)
        circuit, count = re.subn(rf"^vcband{bit} .*$", source, circuit, flags=re.MULTILINE)
        if count != 1:
            raise RuntimeError(f"the ring circuit holds {count} vcband{bit} sources")
    return circuit


def hold_rst_en(circuit):
    """The circuit with rst_en held low throughout."""
    circuit, count = re.subn(r"^vcen .*$", "vcen sen 0 0", circuit, flags=re.MULTILINE)
    if count != 1:
        raise RuntimeError(f"the ring circuit holds {count} vcen sources")
    return circuit


def header_at(setup, vcc_pct=0.0, temp_rise=0.0):
    """signoff's header with vcc raised by vcc_pct percent and the temperature by temp_rise."""
    header = setup.header
    if vcc_pct:
        header, count = re.subn(r"^\.param vcc=\S+", f".param vcc={setup.vcc * (1 + vcc_pct / 100):.6g}",
                                header, flags=re.MULTILINE)
        if count != 1:
            raise RuntimeError("the header sets vcc on no single .param line")
    if temp_rise:
        match = re.search(r"^\.temp\s+(\S+)", header, flags=re.MULTILINE)
        if not match:
            raise RuntimeError("the header sets no .temp")
        header = header.replace(match.group(0), f".temp {float(match.group(1)) + temp_rise:.6g}")
    return header


def stage_names():
    return [f"ph{k}{side}" for k in range(8) for side in "pn"]


def stage_crossings(t, vectors):
    rises, falls = [], []
    for k in range(8):
        signal = vectors[f"ph{k}p"] - vectors[f"ph{k}n"]
        rises.append(measure.crossings(t, signal, 0.0, "rise"))
        falls.append(measure.crossings(t, signal, 0.0, "fall"))
    return rises, falls


def free_frequencies(setup, code, bands, name, vcc_pct=0.0, temp_rise=0.0, fine=True, windows=None):
    """Free-running ring frequency in each band at one code, from one held operating point.

    The ring runs free from the clr release at 0.2 ns with rst_en low, in bands[0] first, and each
    later band is switched in after the previous one's window, whose length windows may give.
    fine=False takes one band at the cases' step over the cases' free-running window, for a ratio
    to a frequency that a cases run measured. Returns {band: Hz} and the CPU time.
    """
    schedule = band_schedule(list(bands), settled=fine, windows=windows)
    stop = schedule[-1][3] + 0.15e-9
    method, step = (FREQUENCY_METHOD, FREQUENCY_STEP) if fine else ("gear", MAX_STEP)
    circuit = band_sources(fixture(method), schedule, setup.vdd)
    if fine:
        circuit = hold_rst_en(circuit)
    control = (".control\nset filetype=binary\n" + HELD + code_control(code, setup.vdd)
               + "save " + " ".join(f"v({n})" for n in stage_names()) + "\n"
               + f"tran 1p {stop:.4e} 0 {step}\nrusage time\nwrite ring.raw\n.endc\n")
    folder = setup.folder / name
    title = f"ring at code {code}, bands {' '.join(str(band) for band in bands)}"
    log = spice.run(setup.deck(title, circuit + control, header=header_at(setup, vcc_pct, temp_rise)),
                    folder, "ring", timeout=3600)
    t, vectors = rawfile.read(folder / "ring.raw", stage_names())
    rises, falls = stage_crossings(t, vectors)
    found = {band: ringphase.ring_frequency(rises, falls, start, end) for _, band, start, end in schedule}
    return found, cpu_seconds(log)


def free_frequency(setup, band, code, name, vcc_pct=0.0, temp_rise=0.0, fine=True, window=WINDOW):
    """Free-running ring frequency in one band at one code, from its own held operating point."""
    found, cpu = free_frequencies(setup, code, [band], name, vcc_pct, temp_rise, fine, {band: window})
    return found[band], cpu


def chosen_band(slowest_hz, target=TARGET_HZ):
    """The band that the logic keeps: the first whose code 255 runs at most 1,950/2,048 of target."""
    for band in sorted(slowest_hz):
        if slowest_hz[band] <= BAND_LIMIT * target:
            return band
    return max(slowest_hz)


def second_code(slowest_hz, target=TARGET_HZ):
    """The code where the ring, at slowest_hz on code 255, should reach target.

    The frequency is taken to go as the DAC current to the power -CURRENT_EXPONENT. The code stays
    LEAST_SPAN or more below 255, so that the two points give a slope.
    """
    if not (np.isfinite(slowest_hz) and slowest_hz > 0 and np.isfinite(target) and target > 0):
        raise ValueError(f"frequencies {slowest_hz} and {target} Hz must be positive")
    wanted = fingers(CODES - 1) * (slowest_hz / target) ** (1 / CURRENT_EXPONENT)
    code = int(round((wanted - PEDESTAL_FINGERS) / FINGERS_PER_CODE))
    return min(max(code, 0), CODES - 1 - LEAST_SPAN)


def next_fit_code(points, band, code):
    """A code to add to the fit for (band, code), or None when a fit point lies near it."""
    measured = [point for point, _ in points[band]]
    if min(abs(code - point) for point in measured) <= NEAR_CODES:
        return None
    return code


def fit_points(setup, tuning_from, say, target=TARGET_HZ, bands=BANDS, prefix="ring_fit"):
    """Held ring runs that place target in the model's f(band, code) fit, every band at each code.

    The first run is at code 255, which picks the band as the logic does. The second is at the
    code that second_code expects in that band, and a third, if needed, at the code that the fit
    of the first two gives. tuning_from makes the model's tuning from {band: [(code, Hz), ...]}.
    Returns the points, the CPU time and the number of held runs.
    """
    points = {band: [] for band in bands}
    cpu = 0.0

    def measure_at(code, windows=None, first=None):
        nonlocal cpu
        order = [first] + [band for band in bands if band != first] if first is not None else list(bands)
        found, seconds = free_frequencies(setup, code, order, f"{prefix}_c{code}", windows=windows)
        cpu += seconds
        for band, hz in found.items():
            points[band].append((code, hz))
        say(f"fit run at code {code}: " + ", ".join(f"band {band} {hz / 1e9:.5f} GHz" for band, hz in found.items())
            + f" ({seconds:.0f} CPU-s)")

    # Every later code runs faster than code 255, so its windows follow from code 255's periods.
    # A band switched in during a run read up to 0.09 % slow against its own held run (tt, mismatch
    # sample 1), so the band that holds 1 GHz runs first, from the held operating point.
    measure_at(CODES - 1)
    slowest = {band: points[band][0][1] for band in bands}
    windows = {band: window_for(hz) for band, hz in slowest.items()}
    band = chosen_band(slowest, target)
    measure_at(second_code(slowest[band], target), windows, band)
    runs = 2
    while runs < FIT_RUNS:
        band, code = tuning_from(points).code_for(target)
        code = next_fit_code(points, band, code)
        if code is None:
            break
        measure_at(code, windows, band)
        runs += 1
    return {band: sorted(values) for band, values in points.items()}, cpu, runs


def cpu_seconds(log):
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    if not found:
        raise RuntimeError("the ngspice log gives no analysis time")
    return max(float(x) for x in found)


def case_schedule(offsets):
    """(case start, moved edge source time, offset, gap) of each case.

    Gaps of 2 to 9 UI after the last reset put the ring's edge at each of the eight stages.
    """
    start = FIRST_CASE
    for number, offset in enumerate(offsets):
        gap = 2 + number % 8
        yield start, start + (2 * (TRAIN - 1) + gap + offset) * UI, offset, gap
        start += (2 * TRAIN + 12 + gap) * UI


def data_pattern(offsets, swing):
    """pwl corners of the la stand-in's drop below vcc, p and n sides, for every case.

    Every case is a train of rising edges 2 UI apart, a gap, the moved rising edge and a 13 UI run.
    """
    p, n = [(0.0, swing)], [(0.0, 0.0)]
    stop = FIRST_CASE
    for start, moved, offset, gap in case_schedule(offsets):
        edges = 2 * TRAIN + 2
        for bit in range(edges):
            level = 1 - bit % 2
            at = start + bit * UI
            if bit == edges - 2:
                at = moved
            if bit == edges - 1:
                at = start + (2 * TRAIN + 11 + gap) * UI
                level = 0
            drop = 0.0 if level else swing
            p += [(at - EDGE / 2, p[-1][1]), (at + EDGE / 2, drop)]
            n += [(at - EDGE / 2, n[-1][1]), (at + EDGE / 2, swing - drop)]
        stop = start + (2 * TRAIN + 12 + gap) * UI
    return p, n, stop + 2 * UI


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def case_names():
    return (stage_names() + [f"ck{k}{s}" for k in range(16) for s in "pn"]
            + [f"d{g}{s}" for g in range(4) for s in "pn"] + ["rstp", "rstn"])


def run_cases(setup, band, code, name, offsets):
    """The cases at one band and code from their own held operating point.

    Returns the raw file and the CPU time.
    """
    circuit = fixture()
    swing = float(re.search(r"swing=(\S+)", circuit).group(1))
    p, n, stop = data_pattern(offsets, swing)
    circuit = re.sub(r"^vdp .*$", f"vdp vcc sdp {pwl(p)}", circuit, flags=re.MULTILINE)
    circuit = re.sub(r"^vdn .*$", f"vdn vcc sdn {pwl(n)}", circuit, flags=re.MULTILINE)
    circuit = band_sources(circuit, band_schedule([band], settled=False), setup.vdd)
    names = case_names()
    control = (".control\nset filetype=binary\n" + HELD + code_control(code, setup.vdd)
               + "".join(f"save {' '.join(f'v({x})' for x in names[k:k + 8])}\n" for k in range(0, len(names), 8))
               + f"tran 4p {stop:.4e} 0 {MAX_STEP}\nrusage time\nwrite cases.raw\n.endc\n")
    folder = setup.folder / name
    log = spice.run(setup.deck(f"ring cases at band {band} code {code}", circuit + control), folder, "cases",
                    timeout=3600)
    return folder / "cases.raw", cpu_seconds(log)


def phase_cases(setup, band, code, name, offsets=PHASE_OFFSETS):
    """Sampling phases after a reset for data edges moved by each offset, at one code.

    Returns the free-running frequency before rst_en rises, and for every case (offset in UI, gap
    in UI, the phase of each of the 13 samples from the rising data edge at the sampler pins, e1,
    s1 in seconds), with the CPU time.
    """
    raw, cpu = run_cases(setup, band, code, name, offsets)
    names = case_names()
    t, vectors = rawfile.read(raw, names)

    def diff(x):
        return vectors[f"{x}p"] - vectors[f"{x}n"]

    rises, falls = stage_crossings(t, vectors)
    frequency = ringphase.ring_frequency(rises, falls, FREE_START, FREE_STOP)
    clock_rises = [measure.crossings(t, diff(f"ck{k}"), 0.0, "rise") for k in range(16)]
    data_rises = [measure.crossings(t, diff(f"d{g}"), 0.0, "rise") for g in range(4)]
    rst_rises = measure.crossings(t, diff("rst"), 0.0, "rise")
    cases = []
    for _, moved, offset, gap in case_schedule(offsets):
        pins = [ringphase.first_after(r, moved, moved + 2.5 * UI, "data edge at the sampler pins") for r in data_rises]
        reset = ringphase.first_after(rst_rises, moved, moved + 1.5 * UI, "rst rise")
        stage, direction, fired, e1, s1 = ringphase.first_response(reset, rises, falls, UI)
        first_phase = stage if direction == "rise" else stage + 8
        samples = ringphase.sample_phases(first_phase, fired, np.repeat(pins, 4), clock_rises, RUN, UI)
        cases.append((offset, gap, [value for _, _, value in samples], e1, s1))
    return frequency, cases, cpu
