#!/usr/bin/env python3
"""Front-end and sampler block runs"""

import argparse
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parent)]

from benchlib import measure, rawfile, spice, stimulus  # noqa: E402
from benchlib.lanedeck import (CONTROL_RESISTANCE, DRIVE_RESISTANCE, DRIVE_SWING, EDGE, IREF, UI,  # noqa: E402
                               Setup, control_inputs)

PAD_CAPACITANCE = "200f"

# The matched toggle comes up balanced, and Newton fails there as it does in the ring bench. 3.3 uA
# out of tgn (1 mV) picks its state for the operating point and falls to zero in a transient.
TOGGLE_OFFSET = "3.3u"
# Newton, gmin and source stepping fail on bias, ddist and the toggle together, so the operating
# point is the end of ngspice's own transient from 0 V with every source held, as in the lane bench.
HELD_START = "optran 0 0 0 50p 80n 0\n"
CTLE_SWEEP = "ac dec 40 1e8 2e10"
LIMITER_SWEEP = "ac dec 40 1e8 5e10"
LIMITER_DC_SPAN = 0.4
LIMITER_DC_STEP = 0.01
# With the transient op, ngspice's dc sweep runs a whole transient op at every point (7 CPU-s
# each at tt), so the dc transfer is read from a ramp up and down at 0.2 V/ns. The chain's lag
# of about 30 ps is then worth 6 mV at its input, late on both ramps. Self-heating (about 5 ns in
# the kit's HBT model) moves the switching point by tens of mV on a slower ramp.
LIMITER_RAMP = [(0.0, -0.4), (1e-9, -0.4), (5e-9, 0.4), (6e-9, 0.4), (10e-9, -0.4), (11e-9, -0.4)]
# With 20 ps steps the toggle's slave tail went to NaN where the chain switches (tt), and with
# 5 ps at the first time points (ff_cold), so the ramp keeps the ring bench's 3 ps.
LIMITER_RAMP_STEP = "3p"
# The CTLE's collector loads are 100 ohm to vcc, and its tail collectors look like current sources.
CTLE_OUTPUT_RESISTANCE = 100

# Ring stage output at tt (ring bench, schematic): vcc to vcc - 0.28 V, 85 to 97 ps from 10 to
# 90 %, behind the stage's 300 ohm loads.
RING_PERIOD = 1e-9
RING_SWING = 0.28
RING_EDGE = 90e-12
RING_RESISTANCE = 300
FIRST_RISE = 0.5e-9

# ddist output: 150 ohm loads to vcc and 0.3 V a side
DATA_SWING = 0.3
DATA_RESISTANCE = 150
DATA_EDGE = 20e-12

SAMPLER_STEP = "0.2p"
SAMPLER_MAX_STEP = "5p"
# clock buffer delay at tt, from the source's crossing to the sampler clock pins
CLOCK_BUFFER_DELAY = 18e-12
SETTLE_WINDOW = 0.45e-9
LATE = 10e-12
CLEAN_HOLD = 0.5
# The clock buffer is about 10 ps faster at ff_cold than at tt, so the fine offsets reach 15 ps early
APERTURE_OFFSETS = [-250e-12, -15e-12, -11e-12, -8e-12, -6e-12, -3e-12, -1.5e-12, 0.0, 1e-12, 2e-12, 3e-12,
                    4.5e-12, 7e-12, 12e-12]
SENSITIVITY_STEPS = [2e-3, 3e-3, 4e-3, 5e-3, 6e-3, 7e-3, 8e-3, 10e-3, 20e-3]
CASES_PER_SLICE = 4

WAKE_PD_FALL = 1.0e-9
WAKE_SPAN = 30e-9
WAKE_FINAL = 3e-9
WAKE_SWING_TOLERANCE = 0.05
WAKE_TIMING_TOLERANCE_UI = 0.05
# With 4 ps steps the toggle's slave tail went to NaN 2.5 ns after pd fell (tt).
WAKE_STEP = "2p"
WAKE_MAX_STEP = "2p"


def say(text):
    print(f"[blocks] {text}", flush=True)


def figure(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}", flush=True)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(setup, title, body, folder, name="deck"):
    """Run one deck from setup's header and netlist; return its folder, log and CPU seconds."""
    folder = Path(setup.folder) / folder
    before = child_cpu()
    log = spice.run(setup.deck(title, body), folder, name)
    cpu = child_cpu() - before
    say(f"{title}: {cpu:.1f} CPU-s in {folder}")
    return folder, log, cpu


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    The first column is the sweep variable, and every name in names must follow it.
    """
    path = Path(path)
    if not path.exists():
        raise RuntimeError(f"ngspice wrote no {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise RuntimeError(f"{path} holds {len(lines)} lines, too few for a sweep")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header[1:]]
    if missing:
        raise RuntimeError(f"{path} has no column {', '.join(missing)} (it has {' '.join(header)})")
    try:
        data = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError:
        raise RuntimeError(f"{path} holds a value that is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise RuntimeError(f"{path}: rows do not all have {len(header)} values")
    if not np.isfinite(data).all():
        raise RuntimeError(f"{path} holds NaN or infinite values")
    if (np.diff(data[:, 0]) <= 0).any():
        raise RuntimeError(f"{path}: the sweep column does not increase")
    columns = {name: data[:, k] for k, name in enumerate(header)}
    columns["sweep"] = data[:, 0]
    return columns


def power(setup, filtered=True):
    """Both supplies, through 1 mohm onto 3 uF when filtered, and the reference current.

    The transient op starts from 0 V, and supplies stepped to their full value drove every HBT
    with its base on vcc more than a volt forward, so the held start of the limiter deck failed at
    ff_cold. The filter makes them rise with a 3 ns time constant, as in the ring bench. The
    sampler deck finds its operating point by Newton with stepped supplies and not with filtered
    ones (tt and ff_cold), so it keeps them.
    """
    if not filtered:
        return f"vcc vcc 0 {setup.vcc}\nvdd vdd 0 {setup.vdd}\niref vcc iref {IREF}\nrirefpar vcc iref 10meg\n"
    return (f"vcc vcc_source 0 {setup.vcc}\nrvcc vcc_source vcc 1m\ncvcc vcc 0 3u\n"
            f"vdd vdd_source 0 {setup.vdd}\nrvdd vdd_source vdd 1m\ncvdd vdd 0 3u\n"
            f"iref vcc iref {IREF}\nrirefpar vcc iref 10meg\n")


def bias_lines(setup, suffix="", filtered=True):
    """The lane's bias block with its reference and wire loads; the first one also brings the supplies."""
    lines = power(setup, filtered) + control_inputs(setup, {"pd": 0}) if not suffix else (
        f"iref{suffix} vcc iref{suffix} {IREF}\nrirefpar{suffix} vcc iref{suffix} 10meg\n")
    return (lines + f"xbias{suffix} iref{suffix} pd idac{suffix} vbfe{suffix} vbcml{suffix} vdd vcc 0 bias\n"
            # return idac to vdd, as the dac's reference diode would
            + f"vidac{suffix} vdd idac{suffix} 0\n"
            + f"cw_vbfe{suffix} vbfe{suffix} 0 120f\ncw_vbcml{suffix} vbcml{suffix} 0 120f\n")


def code_pins(setup, boost):
    return "".join(f"vctl_b{bit} ctl_b{bit} 0 {setup.vdd * ((boost >> bit) & 1)}\n"
                   f"rctl_b{bit} ctl_b{bit} b{bit} {CONTROL_RESISTANCE}\n" for bit in range(3))


def data_path_loads(suffix=""):
    """ddist's loads as in the lane: four sampler data pins and 120 um on each output, the toggle on rg."""
    lines = []
    for k in range(4):
        for side in "pn":
            node = f"d{k}{side}{suffix}"
            lines.append(f"xcs_{node} {node} 0 cap_cmim w=2.8u l=2.8u\ncw_{node} {node} 0 24f\n")
    lines.append(f"xtoggle{suffix} rgp{suffix} rgn{suffix} tgp{suffix} tgn{suffix} vbfe{suffix} vcc 0 toggle\n"
                 f"cw_tgp{suffix} tgp{suffix} 0 12f\ncw_tgn{suffix} tgn{suffix} 0 12f\n"
                 f"ioffset{suffix} tgn{suffix} 0 pwl(0 {TOGGLE_OFFSET} 10p 0)\n")
    return "".join(lines)


def limiter_chain(inputs, suffix=""):
    """la and ddist from the given input pair, with their wire and sampler loads."""
    p, n = inputs
    return (f"xla{suffix} {p} {n} lap{suffix} lan{suffix} vbfe{suffix} vcc 0 la\n"
            f"cw_lap{suffix} lap{suffix} 0 8f\ncw_lan{suffix} lan{suffix} 0 8f\n"
            f"xddist{suffix} lap{suffix} lan{suffix} "
            + " ".join(f"d{k}p{suffix} d{k}n{suffix}" for k in range(4))
            + f" rgp{suffix} rgn{suffix} vbfe{suffix} vcc 0 ddist\n" + data_path_loads(suffix))


# ---- CTLE ----

def ctle_curves(setup, folder="ctle"):
    """Gain in dB from the pads to the CTLE output at each boost code, 0.1 to 20 GHz.

    The pads are driven from 50 ohm a side with 200 fF each, through term, and the la loads the CTLE.
    Returns (frequencies_hz, {code: gain_db}).
    """
    common_mode = setup.vcc - DRIVE_SWING / 4
    body = (bias_lines(setup) + code_pins(setup, 0)
            + f"vsp sp 0 dc {common_mode} ac 0.5\nvsn sn 0 dc {common_mode} ac -0.5\n"
            + f"rsp sp padp {DRIVE_RESISTANCE}\nrsn sn padn {DRIVE_RESISTANCE}\n"
            + f"cpadp padp 0 {PAD_CAPACITANCE}\ncpadn padn 0 {PAD_CAPACITANCE}\n"
            + "xterm padp padn vcc 0 term\n"
            + "xctle padp padn op on b0 b1 b2 vbfe vcc 0 ctle\n"
            + "xla op on lp ln vbfe vcc 0 la\n"
            + ".control\nset wr_vecnames\nset wr_singlescale\n")
    for boost in range(8):
        for bit in range(3):
            body += f"alter vctl_b{bit} dc={setup.vdd * ((boost >> bit) & 1)}\n"
        body += (f"{CTLE_SWEEP}\nlet g{boost} = db((v(op)-v(on))/(v(padp)-v(padn)))\n"
                 f"wrdata ctle{boost}.txt g{boost}\n")
    body += ".endc\n"
    say(f"ctle ac at codes 0 to 7, {setup.corner}")
    path, _, cpu = simulate(setup, "ctle ac per code", body, folder, "ctle")

    curves, frequencies = {}, None
    for boost in range(8):
        table = read_table(path / f"ctle{boost}.txt", [f"g{boost}"])
        if frequencies is None:
            frequencies = table["sweep"]
        elif len(table["sweep"]) != len(frequencies) or not np.allclose(table["sweep"], frequencies):
            raise RuntimeError(f"ctle code {boost} was swept at other frequencies")
        curves[boost] = table[f"g{boost}"]
    ctle_curves.cpu_s = cpu
    return frequencies, curves


# ---- Limiting amplifier and ddist ----

def limiter_curves(setup, boost, folder="limiter"):
    """la and ddist from the CTLE output to ddist's d0 output.

    The ac gain is taken with the la driven by the CTLE itself at boost, from the pads as in
    ctle_curves. The dc transfer is taken on a second copy of la and ddist, on its own bias block,
    driven from 100 ohm a side (the CTLE's output resistance) at the CTLE's own output common
    mode, because the CTLE can't drive its output over the full +-0.4 V. The dc transfer is the
    rising half of a ramp up and down, read at 10 mV steps. Returns
    (frequencies_hz, gain_db, dc_in_v, dc_out_v), all differential.
    """
    common_mode = setup.vcc - DRIVE_SWING / 2
    # The dc source is one floating source between two 10 ohm arms to the common mode, so each
    # side moves by half the sweep value.
    body = (bias_lines(setup) + code_pins(setup, boost)
            + f"vsp sp 0 dc {common_mode} ac 0.5\nvsn sn 0 dc {common_mode} ac -0.5\n"
            + f"rsp sp padp {DRIVE_RESISTANCE}\nrsn sn padn {DRIVE_RESISTANCE}\n"
            + f"cpadp padp 0 {PAD_CAPACITANCE}\ncpadn padn 0 {PAD_CAPACITANCE}\n"
            + "xterm padp padn vcc 0 term\n"
            + "xctle padp padn ctp ctn b0 b1 b2 vbfe vcc 0 ctle\n"
            + "cw_ctp ctp 0 8f\ncw_ctn ctn 0 8f\n"
            + limiter_chain(("ctp", "ctn"))
            + bias_lines(setup, suffix="_dc")
            + f"vdc_cm dc_cm 0 {setup.vcc - 0.2}\n"
            + f"vdc_in dc_a dc_b {stimulus.pwl_text(*np.array(LIMITER_RAMP).T)}\n"
            + "rdc_a dc_a dc_cm 10\nrdc_b dc_b dc_cm 10\n"
            + f"rdc_p dc_a lip {CTLE_OUTPUT_RESISTANCE}\nrdc_n dc_b lin {CTLE_OUTPUT_RESISTANCE}\n"
            + "cw_lip lip 0 8f\ncw_lin lin 0 8f\n"
            + limiter_chain(("lip", "lin"), "_dc")
            + ".save v(ctp) v(ctn) v(d0p) v(d0n) v(lip) v(lin) v(d0p_dc) v(d0n_dc)\n"
            + ".options klu method=gear\n.control\nset wr_vecnames\nset wr_singlescale\n" + HELD_START
            + "op\nlet ctle_cm = (v(ctp)+v(ctn))/2\n"
            + "echo \"ctle_output_cm = $&ctle_cm\"\n"
            + "alter vdc_cm dc = $&ctle_cm\n"
            + f"{LIMITER_SWEEP}\nlet gl = db((v(d0p)-v(d0n))/(v(ctp)-v(ctn)))\n"
            + "wrdata limiter_ac.txt gl\n"
            + f"tran {LIMITER_RAMP_STEP} {LIMITER_RAMP[-1][0]:.4e} 0 {LIMITER_RAMP_STEP}\n"
            + "let vin = v(lip)-v(lin)\nlet vout = v(d0p_dc)-v(d0n_dc)\n"
            + "wrdata limiter_ramp.txt vin vout\n.endc\n")
    say(f"limiter ac and dc at boost {boost}, {setup.corner}")
    path, log, cpu = simulate(setup, "la and ddist ac and dc", body, folder, "limiter")

    common = _echoed(log, "ctle_output_cm")
    ac = read_table(path / "limiter_ac.txt", ["gl"])
    ramp = read_table(path / "limiter_ramp.txt", ["vin", "vout"])
    grid = np.round(np.arange(-LIMITER_DC_SPAN, LIMITER_DC_SPAN + LIMITER_DC_STEP / 2, LIMITER_DC_STEP), 9)
    (start, low), (stop, high) = LIMITER_RAMP[1], LIMITER_RAMP[2]
    dc_in, dc_out = ramp_transfer(ramp["sweep"], ramp["vin"], ramp["vout"], (start, stop), (low, high), grid)
    (start, high), (stop, low) = LIMITER_RAMP[3], LIMITER_RAMP[4]
    down_in, down_out = ramp_transfer(ramp["sweep"], ramp["vin"], ramp["vout"], (start, stop), (high, low), grid)
    limiter_curves.cpu_s = cpu
    limiter_curves.common_mode_v = common
    limiter_curves.switching_v = (switching_point(dc_in, dc_out), switching_point(down_in, down_out))
    return ac["sweep"], ac["gl"], dc_in, dc_out


def ramp_transfer(t, vin, vout, span, levels, grid):
    """Input and output of a transient at the times a linear ramp passes each grid value.

    The ramp runs from levels[0] at span[0] to levels[1] at span[1], either way. The result is in
    rising input.
    """
    t, vin, vout = (np.asarray(x, dtype=float) for x in (t, vin, vout))
    if t.shape != vin.shape or t.shape != vout.shape or len(t) < 2:
        raise RuntimeError("the ramp run's waveforms are garbled")
    if not (np.isfinite(vin).all() and np.isfinite(vout).all()):
        raise RuntimeError("the ramp run holds NaN or infinite values")
    if t[0] > span[0] or t[-1] < span[1] or span[1] <= span[0]:
        raise RuntimeError(f"the ramp run covers {t[0]:.3e} to {t[-1]:.3e} s, not the ramp")
    grid = np.sort(np.asarray(grid, dtype=float))
    if grid[0] < min(levels) - 1e-12 or grid[-1] > max(levels) + 1e-12:
        raise ValueError("the grid reaches beyond the ramp")
    at = span[0] + (grid - levels[0]) / (levels[1] - levels[0]) * (span[1] - span[0])
    inputs, outputs = np.interp(at, t, vin), np.interp(at, t, vout)
    if (np.diff(inputs) <= 0).any():
        raise RuntimeError("the la input does not follow the ramp")
    return inputs, outputs


def switching_point(dc_in, dc_out):
    """Input at which a limited output passes zero, interpolated; it must pass exactly once."""
    dc_in, dc_out = np.asarray(dc_in, dtype=float), np.asarray(dc_out, dtype=float)
    signs = np.sign(dc_out)
    changes = np.flatnonzero(signs[:-1] != signs[1:])
    if len(changes) != 1:
        raise RuntimeError(f"the output changes sign {len(changes)} times over the dc sweep")
    k = changes[0]
    return float(dc_in[k] - dc_out[k] * (dc_in[k + 1] - dc_in[k]) / (dc_out[k + 1] - dc_out[k]))


def _echoed(log, name):
    for line in log.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            try:
                return float(fields[1])
            except ValueError:
                break
    raise RuntimeError(f"the log gives no number for {name}")


def small_signal(frequencies, gain_db):
    """dc gain in dB and the -3 dB frequency of a low-pass curve."""
    frequencies = np.asarray(frequencies, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if frequencies.shape != gain_db.shape or len(frequencies) < 2 or not np.isfinite(gain_db).all():
        raise ValueError("gain curve must be finite and as long as its frequencies")
    below = np.flatnonzero(gain_db < gain_db[0] - 3)
    if not len(below) or below[0] == 0:
        raise ValueError("gain never falls 3 dB below its first value in the sweep")
    k = below[0]
    fraction = (gain_db[0] - 3 - gain_db[k - 1]) / (gain_db[k] - gain_db[k - 1])
    corner = np.exp(np.log(frequencies[k - 1]) + fraction * (np.log(frequencies[k]) - np.log(frequencies[k - 1])))
    return float(gain_db[0]), float(corner)


def limited_swing(dc_in, dc_out):
    """Differential output at both ends of a dc transfer, as (at the lowest input, at the highest)."""
    dc_in = np.asarray(dc_in, dtype=float)
    dc_out = np.asarray(dc_out, dtype=float)
    if dc_in.shape != dc_out.shape or len(dc_in) < 3 or (np.diff(dc_in) <= 0).any():
        raise ValueError("dc transfer must be an increasing input sweep with one output each")
    return float(dc_out[0]), float(dc_out[-1])


# ---- Sampler ----

def clock_source(setup, stop):
    """Ring-like clock pair at 1 GHz, the p side rising at FIRST_RISE + k ns."""
    periods = int(np.ceil(stop / RING_PERIOD)) + 1
    bits = np.tile([0, 1], periods)
    times, values = stimulus.nrz_points(bits, RING_PERIOD / 2, RING_EDGE, high=setup.vcc,
                                        low=setup.vcc - RING_SWING, start=FIRST_RISE - RING_PERIOD / 2)
    return (f"vclock_p clock_p 0 {stimulus.pwl_text(times, values)}\n"
            f"vclock_n clock_n 0 {stimulus.pwl_text(times, 2 * setup.vcc - RING_SWING - values)}\n")


def data_points(events, high, low, edge=DATA_EDGE):
    """Differential PWL corners from (edge centre, differential value) events; the first sets t = 0."""
    if not events or events[0][0] != 0.0:
        raise ValueError("the first event must set the level at time 0")
    times, values = [0.0], [events[0][1]]
    for centre, value in events[1:]:
        if centre - edge / 2 <= times[-1]:
            raise ValueError(f"data edge at {centre:.4e} s overlaps the one before")
        times += [centre - edge / 2, centre + edge / 2]
        values += [values[-1], value]
    common = (high + low) / 2
    values = np.array(values)
    return np.array(times), common + values / 2, common - values / 2


SLICE = f"""
.subckt sampler_slice clock_p clock_n data_ap data_an data_bp data_bn vb vcc vdd vss
* ring stage output resistance
rring_p clock_p ring_p {RING_RESISTANCE}
rring_n clock_n ring_n {RING_RESISTANCE}
xbuf ring_p ring_n ckp ckn vb vcc vss clkbuf

* ddist output resistance, three more sampler data pins and 120 um of wire on each pair
rdata_ap data_ap dap {DATA_RESISTANCE}
rdata_an data_an dan {DATA_RESISTANCE}
rdata_bp data_bp dbp {DATA_RESISTANCE}
rdata_bn data_bn dbn {DATA_RESISTANCE}
xcd_ap dap vss cap_cmim w=2.4u l=2.4u
xcd_an dan vss cap_cmim w=2.4u l=2.4u
xcd_bp dbp vss cap_cmim w=2.4u l=2.4u
xcd_bn dbn vss cap_cmim w=2.4u l=2.4u
cw_dap dap vss 24f
cw_dan dan vss 24f
cw_dbp dbp vss 24f
cw_dbn dbn vss 24f

* samplers k and k+8 on one clock buffer
xa dap dan ckp ckn qap qan vb vcc vss sampler
xb dbp dbn ckn ckp qbp qbn vb vcc vss sampler

* converters, 20 um from the samplers and 80 um to the demultiplexers
xca qap qan sa vcc vdd vss cml2cmos
xcb qbp qbn sb vcc vdd vss cml2cmos
cw_qap qap vss 4f
cw_qan qan vss 4f
cw_qbp qbp vss 4f
cw_qbn qbn vss 4f
cw_sa sa vss 16f
cw_sb sb vss 16f
.ends sampler_slice
"""


def sampler_deck(setup, schedules, stop):
    """Slices of clock buffer, two samplers and converters, on one bias block and one clock.

    schedules holds the data events of samplers a and b for each slice.
    """
    high, low = setup.vcc, setup.vcc - DATA_SWING
    lines = [SLICE, bias_lines(setup, filtered=False), clock_source(setup, stop)]
    saves = []
    for index, pair in enumerate(schedules):
        for sampler, events in zip("ab", pair):
            times, positive, negative = data_points(events, high, low)
            lines.append(f"vdata{index}{sampler}_p data{index}{sampler}_p 0 {stimulus.pwl_text(times, positive)}\n"
                         f"vdata{index}{sampler}_n data{index}{sampler}_n 0 {stimulus.pwl_text(times, negative)}\n")
        lines.append(f"xs{index} clock_p clock_n data{index}a_p data{index}a_n data{index}b_p data{index}b_n "
                     "vbcml vcc vdd 0 sampler_slice\n")
        saves += [f"xs{index}.{net}" for net in ("dap", "dan", "dbp", "dbn", "ckp", "ckn", "qap", "qan", "qbp", "qbn")]
    lines.append("".join(".save " + " ".join(f"v({name})" for name in saves[k:k + 8]) + "\n"
                         for k in range(0, len(saves), 8)))
    lines.append(f".options klu method=gear\n.control\nset filetype=binary\n"
                 f"tran {SAMPLER_STEP} {stop:.4e} 0 {SAMPLER_MAX_STEP}\nwrite run.raw\n.endc\n")
    return "".join(lines)


def slice_waves(t, vectors, index):
    name = f"xs{index}"
    clock = vectors[f"{name}.ckp"] - vectors[f"{name}.ckn"]
    return {"data_a": vectors[f"{name}.dap"] - vectors[f"{name}.dan"],
            "data_b": vectors[f"{name}.dbp"] - vectors[f"{name}.dbn"],
            "a": vectors[f"{name}.qap"] - vectors[f"{name}.qan"],
            "b": vectors[f"{name}.qbp"] - vectors[f"{name}.qbn"],
            "edges_a": measure.crossings(t, clock, 0.0, "rise"),
            "edges_b": measure.crossings(t, clock, 0.0, "fall")}


def judge(t, q, edge, target):
    """Outcome of one capture: the new value, the old one held, or a glitch that crossed and returned.

    q must hold the old value (the sign opposite to target) 20 ps before the edge, or the
    capture is 'unset'. Levels are in parts of that held value.
    """
    sign = 1.0 if target > 0 else -1.0
    before = float(np.interp(edge - 20e-12, t, q))
    level = abs(before)
    if sign * before >= 0 or level == 0:
        return dict(decision="unset", delay=None, hold=None, final=0.0)
    final = sign * float(np.interp(edge + SETTLE_WINDOW, t, q)) / level
    cross = measure.crossings(t, sign * q, 0.0, "rise")
    cross = cross[(cross > edge - 5e-12) & (cross < edge + SETTLE_WINDOW)]
    if final > 0 and len(cross):
        return dict(decision="new", delay=float(cross[0] - edge), hold=None, final=final)
    if len(cross):
        return dict(decision="glitch", delay=None, hold=None, final=final)
    window = (t > edge - 5e-12) & (t < edge + SETTLE_WINDOW)
    hold = float(np.min(-sign * q[window]) / level)
    return dict(decision="old", delay=None, hold=hold, final=final)


WINDOW_RESOLUTION = 5e-12


def window_start(points, limit):
    """Latest data offset at which the new value still arrives within limit, interpolated."""
    points = sorted(points, key=lambda p: p["offset"])
    last = None
    for p, q in zip(points, points[1:]):
        if p["decision"] != "new" or p["delay"] > limit:
            break
        last = p["offset"]
        if q["decision"] == "new" and q["delay"] > limit:
            return p["offset"] + (limit - p["delay"]) * (q["offset"] - p["offset"]) / (q["delay"] - p["delay"])
        in_time = q["decision"] == "new" and q["delay"] <= limit
        if not in_time and q["offset"] - p["offset"] > WINDOW_RESOLUTION:
            # The sweep has no point between the last capture in time and the next one
            raise RuntimeError(f"the aperture sweep does not resolve the window start between "
                               f"{p['offset'] * 1e12:+.1f} and {q['offset'] * 1e12:+.1f} ps")
    if last is None:
        raise RuntimeError("no sweep point captured the new value in time")
    return last


def window_end(points, clean):
    """Earliest data offset from which the old value is held at clean or better, interpolated."""
    points = sorted(points, key=lambda p: p["offset"], reverse=True)
    first = None
    for p, q in zip(points, points[1:]):
        if p["decision"] != "old" or p["hold"] < clean:
            break
        first = p["offset"]
        if q["decision"] == "old" and q["hold"] < clean:
            return q["offset"] + (clean - q["hold"]) * (p["offset"] - q["offset"]) / (p["hold"] - q["hold"])
    if first is None:
        raise RuntimeError("no sweep point held the old value")
    return first


def settled_delays(rows):
    """Clock-to-q of each sampler and output polarity, from the captures with the data earliest."""
    delays = {}
    for sampler in sorted({row["sampler"] for row in rows}):
        for polarity in ("rise", "fall"):
            points = [r for r in rows if r["sampler"] == sampler and (r["target"] > 0) == (polarity == "rise")]
            if not points:
                raise RuntimeError(f"sampler {sampler} has no {polarity} captures")
            earliest = min(points, key=lambda p: p["offset"])
            if earliest["decision"] != "new":
                raise RuntimeError(f"sampler {sampler} missed a {polarity} bit settled "
                                   f"{-earliest['offset'] * 1e12:.0f} ps ahead of its clock")
            delays[(sampler, polarity)] = earliest["delay"]
    return delays


def aperture_windows(rows, delays):
    """Aperture window (start, end) of each sampler over both polarities, and the widest width.

    rows hold sampler, target, offset, decision, delay and hold; delays[(sampler, polarity)] is
    its clock-to-q. A capture counts as new when it arrives within LATE of that delay, and as old
    when it holds CLEAN_HOLD of the hold that the latest offset shows.
    """
    windows = {}
    for sampler in sorted({row["sampler"] for row in rows}):
        starts, ends = [], []
        for polarity in ("rise", "fall"):
            points = [r for r in rows if r["sampler"] == sampler and (r["target"] > 0) == (polarity == "rise")]
            if len(points) < 3:
                raise RuntimeError(f"sampler {sampler} {polarity}: {len(points)} aperture points")
            latest = max(points, key=lambda p: p["offset"])
            if latest["decision"] != "old":
                raise RuntimeError(f"sampler {sampler} {polarity}: the latest offset did not keep the old value")
            starts.append(window_start(points, delays[(sampler, polarity)] + LATE))
            ends.append(window_end(points, CLEAN_HOLD * latest["hold"]))
        windows[sampler] = (min(starts), max(ends))
    if not windows:
        raise RuntimeError("no aperture rows")
    return windows, max(end - start for start, end in windows.values())


def least_resolved(rows):
    """Least step from which every larger step is resolved, for each polarity.

    rows hold amplitude (the whole step), target, decision and final. Returns {polarity: step}.
    """
    least = {}
    for polarity in ("rise", "fall"):
        correct = {}
        for r in rows:
            if (r["target"] > 0) == (polarity == "rise"):
                good = r["decision"] == "new" and r["final"] > CLEAN_HOLD
                correct[r["amplitude"]] = correct.get(r["amplitude"], True) and good
        if not correct:
            raise RuntimeError(f"no {polarity} sensitivity rows")
        passing = None
        for amplitude in sorted(correct, reverse=True):
            if not correct[amplitude]:
                break
            passing = amplitude
        if passing is None:
            raise RuntimeError(f"the largest {polarity} step ({max(correct) * 1e3:.1f} mV) was not resolved")
        least[polarity] = passing
    return least


def step_offset(least):
    """Input offset from the least rising and falling steps that are centred on zero.

    A sampler with offset v and a margin h resolves a rising step s once s / 2 > v + h, and a
    falling one once s / 2 > h - v, so v is a quarter of their difference.
    """
    return (least["rise"] - least["fall"]) / 4


def chained_schedule(edges, cases):
    """Data events of one sampler that runs cases (old, new, offset) one after another.

    Case j is tested at edges[1 + 2 j], with its old value captured at the edge before. The
    next case's old value is set half a period after each test, once the slave holds the decision.
    """
    events, tests = [(0.0, cases[0][0])], []
    for j, (old, new, offset) in enumerate(cases):
        edge = edges[1 + 2 * j]
        if j:
            events.append((edges[2 * j] - RING_PERIOD / 2, old))
        events.append((edge + offset, new))
        tests.append((edge, new, offset))
    return events, tests


def sampler_cases():
    """Aperture cases at full swing and steps centred on zero, each rising then falling."""
    cases = []
    for offset in APERTURE_OFFSETS:
        cases += [(-DATA_SWING, DATA_SWING, offset), (DATA_SWING, -DATA_SWING, offset)]
    for step in SENSITIVITY_STEPS:
        cases += [(-step / 2, step / 2, -UI / 2), (step / 2, -step / 2, -UI / 2)]
    return cases


def sampler_figures(setup, folder="sampler"):
    """Aperture (s), sensitivity (V), offset (V) and clock-to-q (s) of the sampler.

    Each slice has a clock buffer driven like a ring stage output, samplers k and k+8 on it, each
    with its own data from 150 ohm a side at ddist's swing, and a converter on each output. Both
    samplers run the same cases, sampler a on the rising clock edges and b on the falling ones.
    Returns a dict of the figures, the worse of the two samplers for each.
    """
    cases = sampler_cases()
    groups = [cases[k:k + CASES_PER_SLICE] for k in range(0, len(cases), CASES_PER_SLICE)]
    count = 2 * CASES_PER_SLICE
    rise = FIRST_RISE + CLOCK_BUFFER_DELAY + RING_PERIOD * np.arange(count)
    plans = [(chained_schedule(rise, group), chained_schedule(rise + RING_PERIOD / 2, group)) for group in groups]
    stop = rise[-1] + RING_PERIOD / 2 + SETTLE_WINDOW + 0.05e-9
    say(f"sampler deck: {len(cases)} cases on {len(groups)} slices to {stop * 1e9:.2f} ns, {setup.corner}")
    deck = sampler_deck(setup, [(a[0], b[0]) for a, b in plans], stop)
    path, _, cpu = simulate(setup, "sampler aperture and sensitivity", deck, folder)
    t, vectors = rawfile.read(path / "run.raw")

    # Judge each capture against its own clock edge, with the data crossing as it arrived
    rows = []
    for index, (plan, group) in enumerate(zip(plans, groups)):
        waves = slice_waves(t, vectors, index)
        for sampler, (_, tests) in zip("ab", plan):
            edges = waves[f"edges_{sampler}"]
            for (planned, target, offset), case in zip(tests, group):
                edge = float(edges[np.argmin(np.abs(edges - planned))])
                if abs(edge - planned) > 0.2 * RING_PERIOD:
                    raise RuntimeError(f"slice {index} sampler {sampler}: no clock edge near {planned:.4e} s")
                row = judge(t, waves[sampler], edge, target)
                cross = measure.crossings(t, waves[f"data_{sampler}"], 0.0, "rise" if target > 0 else "fall")
                cross = cross[np.abs(cross - edge - offset) < UI / 2]
                row.update(sampler=sampler, target=target, amplitude=abs(case[1] - case[0]),
                           offset=float(cross[0] - edge) if len(cross) else offset,
                           small=abs(case[1]) < DATA_SWING)
                rows.append(row)

    # Figures of each sampler
    full = [r for r in rows if not r["small"]]
    delays = settled_delays(full)
    for (sampler, polarity), delay in sorted(delays.items()):
        say(f"sampler {sampler} clock-to-q, {polarity} output: {delay * 1e12:.2f} ps")
    windows, aperture = aperture_windows(full, delays)
    for sampler, (start, end) in windows.items():
        say(f"sampler {sampler} aperture window {start * 1e12:+.2f} to {end * 1e12:+.2f} ps from its clock edge")
    sensitivity, offsets = 0.0, {}
    for sampler in "ab":
        least = least_resolved([r for r in rows if r["small"] and r["sampler"] == sampler])
        offsets[sampler] = step_offset(least)
        sensitivity = max(sensitivity, *least.values())
        say(f"sampler {sampler} least step resolved: {least['rise'] * 1e3:.1f} mV rising, "
            f"{least['fall'] * 1e3:.1f} mV falling")
    return {"aperture_s": aperture, "sensitivity_v": sensitivity, "offset_v": max(offsets.values(), key=abs),
            "clock_to_q_s": max(delays.values()), "offsets_v": offsets, "windows_s": windows,
            "rows": rows, "cpu_s": cpu}


# ---- Front-end wake ----

def wake_time(t, v, pd_fall, edge_start, final=WAKE_FINAL, ui=UI):
    """Time from pd_fall until a 1010 signal holds its final swing and crossing timing.

    Every bit centre must stay within WAKE_SWING_TOLERANCE of the final amplitude with the right
    sign, and every crossing within WAKE_TIMING_TOLERANCE_UI of the final timing of its direction,
    from the returned time on. edge_start is the time of the source's first bit boundary, so
    boundaries lie at edge_start + k ui. The last final seconds set the final values and must be
    settled themselves.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 4 or not np.isfinite(v).all() or (np.diff(t) < 0).any():
        raise ValueError("waveform must be finite, one time axis and one signal")
    if not t[0] <= pd_fall < t[-1] - final:
        raise ValueError(f"pd falls at {pd_fall:.4e} s, outside the run before its final {final:.4e} s")

    # Final crossing phases of each direction
    crossings = {d: measure.crossings(t, v, 0.0, d) for d in ("rise", "fall")}
    tail = t[-1] - final
    phases = {}
    for direction, times in crossings.items():
        late = times[times > tail]
        if len(late) < 4:
            raise RuntimeError(f"{len(late)} {direction} crossings in the final {final * 1e9:.1f} ns")
        phase = np.angle(np.mean(np.exp(2j * np.pi * (late - edge_start) / ui))) / (2 * np.pi)
        errors = _wrapped((late - edge_start) / ui - phase)
        if np.ptp(errors) > 0.4 * WAKE_TIMING_TOLERANCE_UI:
            raise RuntimeError(f"{direction} crossings spread {np.ptp(errors):.3f} UI in the final window, "
                               "so the run ends before the output settles")
        phases[direction] = phase

    # Bit centres and their expected sign, from the final window
    centre_phase = np.angle(np.exp(2j * np.pi * phases["rise"]) + np.exp(2j * np.pi * phases["fall"])) / (2 * np.pi)
    centre_phase += 0.5
    first = int(np.ceil((pd_fall - edge_start) / ui - centre_phase))
    last = int(np.floor((t[-1] - edge_start) / ui - centre_phase))
    centres = edge_start + (np.arange(first, last + 1) + centre_phase) * ui
    values = np.interp(centres, t, v)
    in_tail = centres > tail
    parity = np.arange(first, last + 1) % 2
    signs = np.where(parity == parity[in_tail][np.argmax(values[in_tail] > 0)], 1.0, -1.0)
    if np.any(np.sign(values[in_tail]) != signs[in_tail]):
        raise RuntimeError("the final window is not a 1010 pattern")
    amplitudes = signs * values
    settled = float(np.median(amplitudes[in_tail]))
    if np.ptp(amplitudes[in_tail]) > 0.4 * WAKE_SWING_TOLERANCE * settled:
        raise RuntimeError("the bit amplitude still moves in the final window, so the run ends before it settles")

    # Events after pd falls, each good or bad
    events = [(c, abs(a - settled) <= WAKE_SWING_TOLERANCE * settled, "swing") for c, a in zip(centres, amplitudes)]
    for direction, times in crossings.items():
        times = times[times > pd_fall]
        errors = _wrapped((times - edge_start) / ui - phases[direction])
        events += [(c, abs(e) <= WAKE_TIMING_TOLERANCE_UI, "timing") for c, e in zip(times, errors)]
    events.sort(key=lambda event: event[0])
    bad = [k for k, (_, good, _) in enumerate(events) if not good]
    if not bad:
        raise RuntimeError("the output was valid as soon as pd fell, so pd did not power it down")
    if bad[-1] + 1 >= len(events):
        raise RuntimeError("the output is not valid at the end of the run")
    last_swing = max((c for c, good, kind in events if kind == "swing" and not good), default=pd_fall)
    last_timing = max((c for c, good, kind in events if kind == "timing" and not good), default=pd_fall)
    return {"wake_s": events[bad[-1] + 1][0] - pd_fall, "swing_settled_s": last_swing - pd_fall,
            "timing_settled_s": last_timing - pd_fall, "amplitude_v": settled,
            "rise_phase_ui": phases["rise"] % 1.0, "fall_phase_ui": phases["fall"] % 1.0}


def _wrapped(x):
    return (np.asarray(x) + 0.5) % 1.0 - 0.5


def frontend_wake(setup, boost, folder="wake"):
    """Front-end power-up from pd falling to a settled 1010 at ddist's d0 output.

    bias, term, ctle at boost, la, ddist with its sampler loads and the toggle, pads driven with
    1010 from 50 ohm a side with 15 ps edges and 200 fF each. The run starts from the operating
    point with pd high. Returns a dict with wake_ns and the figures behind it.
    """
    stop = WAKE_PD_FALL + WAKE_SPAN
    bits = np.tile([1, 0], int(np.ceil(stop / UI / 2)) + 2)
    high, low = setup.vcc, setup.vcc - DRIVE_SWING
    times, values = stimulus.nrz_points(bits, UI, EDGE, high=high, low=low, shape="linear")
    levels = {"pd": (1, 0, WAKE_PD_FALL)}
    levels.update({f"b{k}": (boost >> k) & 1 for k in range(3)})
    body = (power(setup) + control_inputs(setup, levels)
            + "xbias iref pd idac vbfe vbcml vdd vcc 0 bias\nvidac vdd idac 0\n"
            + "cw_vbfe vbfe 0 120f\ncw_vbcml vbcml 0 120f\n"
            + f"vdrvp drvp 0 {stimulus.pwl_text(times, values)}\n"
            + f"vdrvn drvn 0 {stimulus.pwl_text(times, high + low - values)}\n"
            + f"rdrvp drvp padp {DRIVE_RESISTANCE}\nrdrvn drvn padn {DRIVE_RESISTANCE}\n"
            + f"cpadp padp 0 {PAD_CAPACITANCE}\ncpadn padn 0 {PAD_CAPACITANCE}\n"
            + "xterm padp padn vcc 0 term\n"
            + "xctle padp padn ctp ctn b0 b1 b2 vbfe vcc 0 ctle\ncw_ctp ctp 0 8f\ncw_ctn ctn 0 8f\n"
            + limiter_chain(("ctp", "ctn"))
            + ".save v(d0p) v(d0n) v(pd) v(vbfe) v(vbcml) v(ctp) v(ctn) v(lap) v(lan)\n"
            + ".options klu method=gear\n.control\nset filetype=binary\n" + HELD_START
            + f"tran {WAKE_STEP} {stop:.4e} 0 {WAKE_MAX_STEP}\nwrite run.raw\n.endc\n")
    say(f"front-end wake at boost {boost}, pd falling at {WAKE_PD_FALL * 1e9:.1f} ns, "
        f"run to {stop * 1e9:.1f} ns, {setup.corner}")
    path, _, cpu = simulate(setup, "front-end wake", body, folder, "wake")
    t, vectors = rawfile.read(path / "run.raw", ["d0p", "d0n", "pd", "vbfe"])
    falls = measure.crossings(t, vectors["pd"], setup.vdd / 2, "fall")
    if len(falls) != 1:
        raise RuntimeError(f"pd crosses half of vdd {len(falls)} times downward, not once")
    result = wake_time(t, vectors["d0p"] - vectors["d0n"], float(falls[0]), 0.0)
    vbfe = vectors["vbfe"]
    settled_vbfe = float(np.mean(vbfe[t > t[-1] - WAKE_FINAL]))
    outside = np.flatnonzero(np.abs(vbfe - settled_vbfe) > 0.01 * settled_vbfe)
    result.update(wake_ns=result["wake_s"] * 1e9, pd_fall_s=float(falls[0]), vbfe_v=settled_vbfe,
                  vbfe_settled_s=float(t[outside[-1] + 1] - falls[0]) if len(outside) else 0.0, cpu_s=cpu)
    return result


# ---- Hand runs ----

def main():
    parser = argparse.ArgumentParser(description="front-end and sampler block runs at one corner")
    parser.add_argument("parts", nargs="*", default=["ctle", "limiter", "sampler", "wake"],
                        choices=["ctle", "limiter", "sampler", "wake"])
    parser.add_argument("--boost", type=int, default=2)
    args = parser.parse_args()
    setup = Setup()
    say(f"corner {setup.corner}, vcc {setup.vcc} V, vdd {setup.vdd} V, folder {setup.folder}")

    # CTLE gain per code
    if "ctle" in args.parts:
        frequencies, curves = ctle_curves(setup)
        for code, gain in curves.items():
            at8 = float(np.interp(8e9, frequencies, gain))
            say(f"ctle code {code}: {gain[0]:.2f} dB at {frequencies[0] / 1e9:.1f} GHz, {at8:.2f} dB at 8 GHz")
            figure(f"ctle_boost8_db_{code}", at8 - gain[0], 4)
        figure("ctle_cpu_s", ctle_curves.cpu_s, 4)

    # la and ddist
    if "limiter" in args.parts:
        frequencies, gain, dc_in, dc_out = limiter_curves(setup, args.boost)
        dc_gain, bandwidth = small_signal(frequencies, gain)
        low, high = limited_swing(dc_in, dc_out)
        rising, falling = limiter_curves.switching_v
        say(f"la input common mode {limiter_curves.common_mode_v:.4f} V, output switches at "
            f"{rising * 1e3:+.1f} mV rising and {falling * 1e3:+.1f} mV falling")
        figure("limiter_gain_db", dc_gain, 4)
        figure("limiter_bandwidth_ghz", bandwidth / 1e9, 4)
        figure("limiter_out_low_v", low, 4)
        figure("limiter_out_high_v", high, 4)
        figure("limiter_switch_rising_mv", rising * 1e3, 4)
        figure("limiter_switch_falling_mv", falling * 1e3, 4)
        figure("limiter_cpu_s", limiter_curves.cpu_s, 4)

    # Sampler
    if "sampler" in args.parts:
        result = sampler_figures(setup)
        figure("sampler_aperture_ps", result["aperture_s"] * 1e12, 4)
        figure("sampler_sensitivity_mv", result["sensitivity_v"] * 1e3, 4)
        figure("sampler_offset_mv", result["offset_v"] * 1e3, 4)
        figure("sampler_clock_to_q_ps", result["clock_to_q_s"] * 1e12, 4)
        figure("sampler_cpu_s", result["cpu_s"], 4)

    # Front-end wake
    if "wake" in args.parts:
        result = frontend_wake(setup, args.boost)
        say(f"swing settled {result['swing_settled_s'] * 1e9:.3f} ns and timing {result['timing_settled_s'] * 1e9:.3f} ns "
            f"after pd fell, vbfe within 1 % after {result['vbfe_settled_s'] * 1e9:.3f} ns")
        figure("wake_ns", result["wake_ns"], 4)
        figure("wake_swing_mvppd", 2e3 * result["amplitude_v"], 4)
        figure("wake_cpu_s", result["cpu_s"], 4)

    figure("cpu_s", child_cpu() + time.process_time(), 5)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # noqa: BLE001
        print(f"[blocks] failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
