"""Model bench: block runs, the model and the logic around it"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import blocks
import ring_runs
from benchlib import logic, measure, prbs
from model import ber, channel, ctle, ctle_codes, frontend, limiter, ring, sampler

ROOT = Path(__file__).resolve().parents[1]
UI = 62.5e-12
TARGET_HZ = 1e9
VCC_STEP_PCT = 5.0
TEMP_STEP_C = 50.0
FREQ_GRID_PCT = [-3.0, -2.0, -1.5, -1.0, -0.75, -0.5, -0.25, 0.0, 0.25, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0]
BOOSTS = range(8)
LIMITER_BOOST = 2
RIPPLE_BAND = [1e9, 2e9, 3e9, 4e9, 5e9, 6e9, 7e9, 8e9]
EYE_WINDOW_UI = 0.55
PRBS31_BITS = 1 << 14
PRBS31_RESIDUAL_PCT = 0.3


def say(text):
    print(f"[model] {text}", flush=True)


def figure(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


class Trained:
    """Codes that the logic found on the model, and what the model says at them."""

    def __init__(self, result, eye_width_ui, failures):
        self.result = result
        self.band, self.code, self.boost = result["band"], result["code"], result["boost"]
        self.eye_width_ui = eye_width_ui
        self.failures = failures

    def finish(self):
        """Report what the model could not give. Its figures are then missing, so their rows fail."""
        for failure in self.failures:
            say(f"no figure: {failure}")

    def codes(self):
        """The trained codes, or a failure when the logic found none."""
        if self.failures:
            raise RuntimeError("; ".join(self.failures))
        return self.band, self.code, self.boost


def block_runs(setup, full=True):
    """Transistor runs of the ring and the front end at the bench's corner, two rounds side by side.

    full adds the supply and heat runs of the ring and the front end's wake, which the model's
    idle and wake figures need and the lane's codes do not.
    """
    with ThreadPoolExecutor(max_workers=6) as pool:
        fit = pool.submit(ring_runs.fit_points, setup, ring.RingTuning, say)
        curves = pool.submit(blocks.ctle_curves, setup)
        chain = pool.submit(blocks.limiter_curves, setup, LIMITER_BOOST)
        slicer = pool.submit(blocks.sampler_figures, setup)
        points, fit_cpu, fit_runs = fit.result()
        band, code = ring.RingTuning(points).code_for(TARGET_HZ)
        say(f"ring fit from {fit_runs} held runs ({fit_cpu:.0f} CPU-s): band {band} code {code} lies nearest 1 GHz")

        # Measure the ring's phases, and in full its slopes, at that code
        frequencies, gains = curves.result()
        ripple_boost, ripple = pick_ripple_code(frequencies, gains)
        chain_result, sampler_result = chain.result(), slicer.result()
        cases = pool.submit(ring_runs.phase_cases, setup, band, code, "ring_cases")
        runs = dict(points=points, band=band, code=code, curves=(frequencies, gains), ripple_boost=ripple_boost,
                    ripple_db=ripple, chain=chain_result, sampler=sampler_result, supply=None, heat=None, wake=None)
        if full:
            supply = pool.submit(ring_runs.free_frequency, setup, band, code, "ring_vcc", VCC_STEP_PCT, 0.0, False)
            heat = pool.submit(ring_runs.free_frequency, setup, band, code, "ring_temp", 0.0, TEMP_STEP_C, False)
            wake = pool.submit(blocks.frontend_wake, setup, ripple_boost)
            runs.update(supply=supply.result(), heat=heat.result(), wake=wake.result())
        runs["cases"] = cases.result()
    return runs


def pick_ripple_code(frequencies, gains):
    """The boost that leaves the flattest channel and CTLE from 1 to 8 GHz, for the wake run."""
    loss = channel.lane_channel()
    curves = {b: {f: float(np.interp(f, frequencies, g)) for f in RIPPLE_BAND} for b, g in gains.items()}
    return ctle_codes.pick_code(curves, {f: float(loss.loss_db(f)) for f in RIPPLE_BAND})


def build_model(setup, runs):
    """Every model part from the block runs."""
    parts = {}
    frequencies, gains = runs["curves"]
    parts["ctle"] = ctle.fit_codes(frequencies, gains)
    for boost, part in parts["ctle"].items():
        say(f"ctle code {boost}: {part.summary()}")
    f_ac, g_ac, dc_in, dc_out = runs["chain"]
    parts["limiter"] = limiter.fit_limiter(f_ac, g_ac, dc_in, dc_out)
    say(f"limiter: {parts['limiter'].summary()}")
    figures = runs["sampler"]
    parts["sampler"] = sampler.Sampler(figures["offset_v"], figures["sensitivity_v"], figures["aperture_s"])
    say(f"sampler: {parts['sampler'].summary()}")

    band, code = runs["band"], runs["code"]
    f_cases, cases, cpu_cases = runs["cases"]
    vcc_slope = temp_slope = 0.0
    if runs["supply"] is not None:
        vcc_slope = 100 * (runs["supply"][0] / f_cases - 1) / VCC_STEP_PCT
        temp_slope = 100 * (runs["heat"][0] / f_cases - 1) / TEMP_STEP_C
    parts["tuning"] = ring.RingTuning(runs["points"], vcc_slope, temp_slope)
    say(f"ring at band {band} code {code}: {f_cases / 1e9:.5f} GHz ({cpu_cases:.0f} CPU-s for the cases), "
        f"{vcc_slope:+.4f} %/% of vcc, {temp_slope:+.5f} %/C")
    stage_delay = 1 / (16 * f_cases * UI)
    parts["law"] = ring.PhaseLaw.fit([(offset, gap, phases) for offset, gap, phases, _, _ in cases], stage_delay,
                                     form="table")
    say(str(parts["law"]))
    for offset, gap, phases, e1, s1 in cases:
        say(f"case offset {offset:+.2f} UI gap {gap}: e1 {e1:.3f} UI, s1 {s1 / UI:.3f} UI, "
            f"first sample {phases[0]:.3f} UI")
    parts["ring"] = ring.GatedRing(parts["law"])
    parts["f_cases"] = f_cases
    return parts


def pattern_at(parts, boost, bits):
    """Waveform at the sampler input and its crossings for one boost code."""
    t, v = frontend.waveform(bits, UI, channel.lane_channel(), parts["ctle"][boost], parts["limiter"])
    return t, v, frontend.crossings(t, v, bits)


def error_table(parts, bits):
    """log10 of the estimated error rate per boost code on the frequency error grid, no SJ."""
    rows, text = [], ""
    for boost in BOOSTS:
        try:
            _, _, found = pattern_at(parts, boost, bits)
        except ValueError as error:
            # A closed eye has crossings that match no data change; the code can never be clean.
            say(f"boost {boost}: no usable crossings ({error}), every grid point set to log10 BER 0")
            rows.append([0.0] * len(FREQ_GRID_PCT))
            continue
        row, text = ber.ber_table(FREQ_GRID_PCT, bits, found, parts["ring"], parts["sampler"])
        rows.append([float(max(value, ber.LOG10_FLOOR)) for value in row])
        say(f"boost {boost}: log10 BER at 0 % frequency error {row[FREQ_GRID_PCT.index(0.0)]:.1f}, "
            f"{found.summary()}")
    say(f"error table assumes {text}")
    return rows


def plant_file(setup, parts, runs, rows):
    made_by = (f"benches/lane.py {' '.join(sys.argv[1:2]) or 'lane'} at {setup.corner} (block runs of the schematic "
               "in ngspice, then the model)")
    if runs["wake"] is None:
        made_by += "; no supply, heat or wake runs, so both ring slopes and the wake time are zero"
    return {
        "generated_by": made_by + "; do not edit",
        "corner": setup.corner,
        "ring": logic.ring_section(parts["tuning"]),
        "frontend": {"wake_ns": float(runs["wake"]["wake_ns"]) if runs["wake"] is not None else 0.0},
        "errors": {"freq_err_pct": FREQ_GRID_PCT, "log10_ber": rows},
    }


def prbs31_stretch(count):
    """A stretch of PRBS31 that holds its longest gap between rising edges (59 UI).

    The seed is the all-ones state, so the 31 ones and the zero before them that made that state
    are put in front. The stretch ends on its last zero, because the model repeats the pattern.
    """
    bits = np.concatenate([[0], np.ones(31, dtype=np.uint8), prbs.prbs31(count - 32)])
    return bits[:int(np.flatnonzero(bits == 0)[-1]) + 1]


def model_eye_width(parts, boost, bits):
    """Eye width in UI at the sampler input, measured as the lane bench measures the transistors."""
    t, v, _ = pattern_at(parts, boost, bits)
    repeats = 4
    period = len(bits) * UI
    dt = t[1] - t[0]
    times = np.arange(len(t) * repeats) * dt
    values = np.tile(v, repeats)
    height, width, _ = measure.eye_opening(times, values, np.tile(bits, repeats - 1), 0.0, EYE_WINDOW_UI,
                                           max_latency_ui=int(round(period / UI)) // 2)
    return height, width


def trace_plot(result, path, corner):
    """Acquisition counts against time, and the CTLE search's verdict on each boost code."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    trace = result["trace"]
    states = [(event["t_ns"], event["state"]) for event in trace if event.get("what") == "state"]
    ready = next((t for t, state in states if state == "READY"), None)
    counts = [(event["t_ns"] / 1e3, event["count"], event["band"], event["code"]) for event in trace
              if event.get("what") == "count" and event.get("count") is not None
              and (ready is None or event["t_ns"] < ready)]
    boosts = [(event["boost"], event.get("clean", 0), event["errors"]) for event in trace
              if event.get("what") == "ctle"]
    figure_, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100)
    if counts:
        times, values, bands, codes = zip(*counts)
        top.plot(times, values, "o-", ms=3)
        for k, (t, value, band, code) in enumerate(counts):
            if k < 10 or k == len(counts) - 1:
                top.annotate(f"{band}/{code}", (t, value), fontsize=6, xytext=(3, 4), textcoords="offset points")
    top.axhline(2048, color="gray", lw=0.8)
    top.axhspan(2042, 2054, color="tab:green", alpha=0.2, label="within 6 counts")
    top.set_xlabel("time after reset (us)")
    top.set_ylabel("count in 1,024 ref cycles")
    top.legend(fontsize=7, loc="upper right")
    top.set_title(f"Training on the model at {corner}: acquisition (band/code), then the CTLE search", fontsize=9)
    if boosts:
        codes, clean, errors = zip(*boosts)
        bottom.bar(codes, [1] * len(codes), color=["tab:green" if c else "tab:red" for c in clean])
        for code, c, e in boosts:
            bottom.annotate("clean" if c else "errors", (code, 0.5), ha="center", fontsize=7, color="white")
    bottom.axvline(result["boost"], color="black", lw=1.5, ls="--")
    bottom.set_yticks([])
    bottom.set_xlabel(f"boost code (dashed: chosen, {result['boost']})")
    bottom.set_ylabel("PRBS7, 256 words a code")
    figure_.tight_layout()
    figure_.savefig(path)
    plt.close(figure_)


def train(setup, full=True):
    """Block runs, the model, the logic on it, and the model's figures at the codes it found.

    full gives every figure of the model bench. Without it the run gives the lane's codes and the
    model's eye width, which is what the lane bench compares with the transistors.
    """
    runs = block_runs(setup, full)
    if full:
        figure("frontend_wake_ns", float(runs["wake"]["wake_ns"]))
    figure("sampler_aperture_ps", float(runs["sampler"]["aperture_s"]) * 1e12)
    figure("sampler_sensitivity_mv", float(runs["sampler"]["sensitivity_v"]) * 1e3)
    parts = build_model(setup, runs)
    if full:
        figure("ring_vcc_pct_per_pct", parts["tuning"].vcc_pct_per_pct)
        figure("ring_temp_pct_per_c", parts["tuning"].temp_pct_per_c)

    # Error table and the plant
    bits = prbs.prbs7(127)
    rows = error_table(parts, bits)
    plant = plant_file(setup, parts, runs, rows)
    record = None
    if full and os.environ.get("MODEL_PLANT_RECORD"):
        record = ROOT / "tests" / "cases" / f"plant_{setup.corner}.json"
    result = logic.train(setup.folder / "logic", plant, say, record)
    band, code, boost = result["band"], result["code"], result["boost"]
    figure("model_band", band)
    figure("model_code", code)
    figure("model_boost", boost)
    figure("acq_count", result["acq_count"])
    figure("facq_timeout", int(result["facq_timeout"]))
    figure("ctle_timeout", int(result["ctle_timeout"]))
    predicted = parts["tuning"].frequency(band, code)
    figure("model_freq_err_pct", 100 * (predicted / TARGET_HZ - 1))
    failures = []
    if result["facq_timeout"] or result["ctle_timeout"] or not result["ready"]:
        failures.append(f"the logic did not train on the model at {setup.corner} (facq_timeout "
                        f"{result['facq_timeout']}, ctle_timeout {result['ctle_timeout']}), so it gives no codes")

    # Training trace
    plot = setup.folder / "training.png"
    trace_plot(result, plot, setup.corner)
    if os.environ.get("MODEL_TRACE_PNG"):
        target = ROOT / os.environ["MODEL_TRACE_PNG"]
        target.write_bytes(plot.read_bytes())
        say(f"training trace copied to {os.environ['MODEL_TRACE_PNG']}")
    if failures:
        return Trained(result, None, failures)

    # Jitter tolerance, wake and the PRBS31 estimate at the trained codes
    if full:
        _, _, found = pattern_at(parts, boost, bits)
        for name, frequency in (("sj100_uipp", 100e6), ("sj200_uipp", 200e6)):
            tolerance = ber.jitter_tolerance(frequency, bits, found, parts["ring"], parts["sampler"])
            say(tolerance.summary())
            figure(name, tolerance.sj_uipp)
        budget = ber.ber(bits, found, parts["ring"], parts["sampler"], sj_uipp=0.4, sj_hz=100e6)
        say(f"at 0.4 UIpp and 100 MHz: {budget.summary()}")
        if result["wake_ns"] is None:
            failures.append("the words never ran error-free after the wake")
        else:
            figure("wake_ns", float(result["wake_ns"]))
        figure("wake_code", result["wake_code"])
        figure("wake_retrained", int(result["retrained"]))
        if result["retrained"]:
            failures.append("the logic retrained after idle")
        long_bits = prbs31_stretch(PRBS31_BITS)
        _, _, long_found = pattern_at(parts, boost, long_bits)
        residual = ber.ber(long_bits, long_found, parts["ring"], parts["sampler"], freq_err_pct=PRBS31_RESIDUAL_PCT)
        say(f"PRBS31 ({PRBS31_BITS} bits) at {PRBS31_RESIDUAL_PCT} % residual: {residual.summary()}")
        figure("prbs31_log10_ber", residual.log10)
    height, eye_width = model_eye_width(parts, boost, bits)
    figure("model_eye_height_mv", height * 1e3)
    figure("model_eye_width_ui", eye_width)
    return Trained(result, eye_width, failures)
