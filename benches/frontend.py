#!/usr/bin/env python3
"""Front-end unit bench"""

import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT))

from benchlib import measure, spice  # noqa: E402
from model import ctle_codes  # noqa: E402

UI = 62.5e-12
EDGE = 15e-12 / 0.8
SWING = 0.8
EYE_WINDOW_UI = 0.55
MAX_LATENCY_UI = 48
CTLE_FREQUENCIES = [1e9, 2e9, 3e9, 4e9, 5e9, 6e9, 7e9, 8e9]
CONDUCTING_VBE = 0.7
RUNS = Path("/tmp/frontend")

STANDIN_CHANNEL = """
.subckt channel_standin inp inn outp outn vss
cpi inp vss 200f
cni inn vss 200f
{sections}
cpo outp vss 200f
cno outn vss 200f
.ends channel_standin
"""

# Four master data pairs stand in for the samplers when circuits/sampler.sp is missing.
STANDIN_SAMPLERS = """
.subckt sampler_standin dp dn vb vcc vss
{pairs}
.ends sampler_standin
"""

# One master-slave clock input, 1 mA a latch, stands in for the toggle.
TOGGLE_CLOCK_LOAD = """
.subckt toggle_clock_load ckp ckn vb vcc vss
xrma vcc ma vss rppd w=2u l=1.02u
xrmb vcc mb vss rppd w=2u l=1.02u
xqma ma ckp mt vss npn13G2 Nx=1
xqmb mb ckn mt vss npn13G2 Nx=1
xqmt mt vb ms vss npn13G2 Nx=2
xrms ms vss vss rppd w=4u l=2.17u
xrsa vcc sa vss rppd w=2u l=1.02u
xrsb vcc sb vss rppd w=2u l=1.02u
xqsa sa ckn st vss npn13G2 Nx=1
xqsb sb ckp st vss npn13G2 Nx=1
xqst st vb ss vss npn13G2 Nx=2
xrss ss vss vss rppd w=4u l=2.17u
.ends toggle_clock_load
"""


def log(message):
    print(message, flush=True)


def bias_line(name, supply):
    """Unit-tail reference: 0.5 mA into a diode-connected npn13G2 with 300 ohm."""
    return (
        f"i{name} {supply} {name} 0.5m\n"
        f"xq{name} {name} {name} {name}_e 0 npn13G2 Nx=1\n"
        f"xr{name} {name}_e 0 0 rppd w=2u l=2.17u\n"
    )


def supplies(corner):
    values = spice.CORNERS[corner]
    lines = [f"vvcc vcc 0 {values['vcc']}", f"vvdd vdd 0 {values['vdd']}"]
    for block in ("term", "ctle", "la", "ddist", "load"):
        lines.append(f"vi_{block} vcc vcc_{block} 0")
    return "\n".join(lines) + "\n", values


def code_bits(code, name="b"):
    lines = []
    for bit in range(3):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"v{name}{bit} {name}{bit} 0 {level}")
    return "\n".join(lines) + "\n"


def channel_text():
    """The channel model if there is one, else an RC ladder of about 15 dB at 8 GHz."""
    path = BENCHES / "channel.sp"
    if path.exists():
        text = path.read_text()
        match = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
        if match is None:
            raise RuntimeError(f"{path} holds no .subckt line")
        ports = match.group(2).split()
        if len(ports) != 5:
            raise RuntimeError(f"{path}: expected 5 ports (inp inn outp outn vss), found {ports}")
        return f".include {path}\n", match.group(1), "channel.sp"
    sections = []
    count = 8
    for side in ("p", "n"):
        previous = f"in{side}"
        for k in range(count):
            node = f"out{side}" if k == count - 1 else f"{side}{k}"
            sections.append(f"r{side}{k} {previous} {node} {20 / count:.3f}")
            sections.append(f"c{side}{k} {node} vss {2.8e-12 / count:.4e}")
            previous = node
    return STANDIN_CHANNEL.format(sections="\n".join(sections)), "channel_standin", "RC ladder stand-in"


def sampler_load_text():
    """Subcircuit that loads one d pair with four sampler data inputs."""
    path = ROOT / "circuits" / "sampler.sp"
    if path.exists():
        body = "".join(
            f"xs{k} dp dn ckp ckn q{k}p q{k}n vbcml vcc vss sampler\n" for k in range(4)
        )
        text = f".include {path}\n.subckt sampler_load dp dn ckp ckn vbcml vcc vss\n{body}.ends sampler_load\n"
        return text, "sampler.sp"
    pairs = []
    for k in range(4):
        pairs.append(f"xra{k} vcc a{k} vss rppd w=1u l=2.17u")
        pairs.append(f"xrb{k} vcc b{k} vss rppd w=1u l=2.17u")
        pairs.append(f"xqa{k} b{k} dp t{k} vss npn13G2 Nx=1")
        pairs.append(f"xqb{k} a{k} dn t{k} vss npn13G2 Nx=1")
        pairs.append(f"xqt{k} t{k} vb s{k} vss npn13G2 Nx=2")
        pairs.append(f"xrs{k} s{k} vss vss rppd w=4u l=2.17u")
    text = STANDIN_SAMPLERS.format(pairs="\n".join(pairs))
    text += ".subckt sampler_load dp dn ckp ckn vbcml vcc vss\nxs dp dn vbcml vcc vss sampler_standin\n.ends sampler_load\n"
    return text, "four-pair stand-in"


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits, first bit first."""
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state >> 6 & 1)
        state = ((state << 1) | new) & 0x7F
    return bits


def driver_pwl(bits, high, low, start):
    """PWL points for one driver side, with linear edges of EDGE seconds."""
    points = [(0.0, high if bits[0] else low)]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            edge_start = start + k * UI - EDGE / 2
            points.append((edge_start, high if bits[k - 1] else low))
            points.append((edge_start + EDGE, high if bits[k] else low))
    return " ".join(f"{t:.4e} {v:.4f}" for t, v in points)


def read_columns(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.exists():
        raise RuntimeError(f"ngspice wrote no {path}")
    with path.open() as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise RuntimeError(f"{path}: {data.shape} values for {len(names)} names")
    return {name: data[:, k] for k, name in enumerate(names)}


def hbt_devices(block, instance, ports):
    """(device, c, b, e) of every npn13G2 in one block, with nodes named as the bench sees them."""
    text = (ROOT / "circuits" / f"{block}.sp").read_text()
    header = re.search(rf"^\.subckt\s+{block}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if header is None:
        raise RuntimeError(f"circuits/{block}.sp holds no .subckt {block}")
    mapping = dict(zip(header.group(1).split(), ports))

    def bench_node(node):
        return mapping.get(node, f"{instance}.{node}")

    devices = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].lower().startswith("x") and fields[5].lower() == "npn13g2":
            devices.append((f"{instance}.{fields[0]}",) + tuple(bench_node(n) for n in fields[1:4]))
    if not devices:
        raise RuntimeError(f"circuits/{block}.sp holds no npn13G2")
    return devices


def node_vector(node):
    return "0" if node in ("0", "vss") else f"v({node})"


# ---------------------------------------------------------------------------------------------

def ctle_ac(corner, folder):
    """Differential gain of the CTLE at every code, driven through term and loaded by the la."""
    supply_lines, values = supplies(corner)
    common_mode = values["vcc"] - SWING / 4
    copies = []
    for code in range(8):
        copies.append(
            f"vsp{code} sp{code} 0 dc {common_mode} ac 0.5\n"
            f"vsn{code} sn{code} 0 dc {common_mode} ac -0.5\n"
            f"rsp{code} sp{code} padp{code} 50\nrsn{code} sn{code} padn{code} 50\n"
            f"cpp{code} padp{code} 0 200f\ncpn{code} padn{code} 0 200f\n"
            f"xterm{code} padp{code} padn{code} vcc_term 0 term\n"
            + code_bits(code, f"c{code}b")
            + bias_line(f"vbfe{code}", "vcc")
            + f"xctle{code} padp{code} padn{code} op{code} on{code} c{code}b0 c{code}b1 c{code}b2 "
              f"vbfe{code} vcc_ctle 0 ctle\n"
            f"xla{code} op{code} on{code} lp{code} ln{code} vbfe{code} vcc_la 0 la\n"
        )
    gains = " ".join(f"g{code}" for code in range(8))
    lets = "\n".join(
        f"let g{code} = db((v(op{code})-v(on{code}))/(v(padp{code})-v(padn{code})))" for code in range(8)
    )
    deck = (
        "* ctle ac per code\n" + spice.header(corner)
        + spice.include_cells("term", "ctle", "la")
        + supply_lines + "".join(copies)
        + ".control\nset wr_vecnames\nset wr_singlescale\n"
        + "op\nprint i(vi_ctle) i(vi_la)\n"
        + "ac dec 40 1e7 4e10\n" + lets + "\n"
        + f"wrdata ctle_ac.txt {gains}\n.endc\n.end\n"
    )
    run_log = spice.run(deck, folder, "ctle_ac")
    data = read_columns(Path(folder) / "ctle_ac.txt")
    frequency = data["frequency"]
    currents = currents_from_op(run_log, ("vi_ctle", "vi_la"))
    curves = {code: data[f"g{code}"] for code in range(8)}
    return frequency, curves, {"ctle": currents["vi_ctle"] / 8}


def currents_from_op(run_log, names):
    currents = {}
    for name in names:
        match = re.search(rf"^i\({name}\)\s*=\s*(\S+)", run_log, re.MULTILINE | re.IGNORECASE)
        if match is None:
            raise RuntimeError(f"no operating-point current for {name} in the log")
        currents[name] = float(match.group(1))
    return currents


def channel_ac(corner, folder):
    """Channel loss in dB, driver open-circuit voltage to pad, doubled for the 50 ohm divider."""
    channel, name, source = channel_text()
    supply_lines, values = supplies(corner)
    deck = (
        "* channel loss\n" + spice.header(corner) + channel + spice.include_cells("term")
        + supply_lines
        + f"vsp sp 0 dc {values['vcc']} ac 0.5\nvsn sn 0 dc {values['vcc']} ac -0.5\n"
        + "rsp sp cp 50\nrsn sn cn 50\n"
        + f"xch cp cn padp padn 0 {name}\nxterm padp padn vcc_term 0 term\n"
        + ".control\nset wr_vecnames\nset wr_singlescale\nac dec 40 1e7 4e10\n"
        + "let loss = -db(2*(v(padp)-v(padn)))\nwrdata channel_ac.txt loss\n.endc\n.end\n"
    )
    spice.run(deck, folder, "channel_ac")
    data = read_columns(Path(folder) / "channel_ac.txt")
    return data["frequency"], data["loss"], source


def ctle_table(frequency, curves, loss):
    """The ac table that model/ctle_codes.py reads, as text."""
    columns = ["dc"] + [f"{f / 1e9:g}G" for f in CTLE_FREQUENCIES]
    lines = ["code " + " ".join(f"{c:>6}" for c in columns) + "  boost8   peak  fpeak_GHz"]
    for code, gain in curves.items():
        values = [gain[0]] + [float(np.interp(f, frequency, gain)) for f in CTLE_FREQUENCIES]
        peak = int(np.argmax(gain))
        lines.append(
            f"{code:>4} " + " ".join(f"{v:6.2f}" for v in values)
            + f"  {values[-1] - values[0]:6.2f} {gain[peak] - gain[0]:6.2f}  {frequency[peak] / 1e9:9.2f}"
        )
    values = [loss[0]] + [float(np.interp(f, frequency, loss)) for f in CTLE_FREQUENCIES]
    lines.append("loss " + " ".join(f"{v:6.2f}" for v in values))
    return "\n".join(lines)


def la_check(corner, folder):
    """la gain and bandwidth from a 150 ohm source, and its limited output swing."""
    supply_lines, values = supplies(corner)
    common_mode = values["vcc"] - 0.3
    load = (
        "xdd{k} {p} {n} d0p{k} d0n{k} d1p{k} d1n{k} d2p{k} d2n{k} d3p{k} d3n{k} rgp{k} rgn{k} "
        "vbfe{k} vcc_ddist 0 ddist\n"
    )
    deck = (
        "* la gain and swing\n" + spice.header(corner) + spice.include_cells("la", "ddist")
        + supply_lines + bias_line("vbfe0", "vcc") + bias_line("vbfe1", "vcc")
        + f"vap ap 0 dc {common_mode} ac 0.5\nvan an 0 dc {common_mode} ac -0.5\n"
        + "rap ap ip 150\nran an in 150\n"
        + "xla ip in op on vbfe0 vcc_la 0 la\n" + load.format(k=0, p="op", n="on")
        + f"vbp bp 0 dc {common_mode + 0.15}\nvbn bn 0 dc {common_mode - 0.15}\n"
        + "rbp bp jp 150\nrbn bn jn 150\n"
        + "xlb jp jn kp kn vbfe1 vcc_la 0 la\n" + load.format(k=1, p="kp", n="kn")
        + ".control\nset wr_vecnames\nset wr_singlescale\n"
        + "op\nprint i(vi_la) i(vi_ddist) v(kp)-v(kn)\n"
        + "ac dec 40 1e7 6e10\nlet g = db((v(op)-v(on))/(v(ip)-v(in)))\n"
        + "wrdata la_ac.txt g\n.endc\n.end\n"
    )
    run_log = spice.run(deck, folder, "la")
    data = read_columns(Path(folder) / "la_ac.txt")
    frequency, gain = data["frequency"], data["g"]
    below = np.nonzero(gain < gain[0] - 3)[0]
    if len(below) == 0:
        raise RuntimeError("la gain never falls 3 dB below its dc value in the sweep")
    k = below[0]
    bandwidth = float(np.exp(np.interp(gain[0] - 3, [gain[k], gain[k - 1]],
                                       [np.log(frequency[k]), np.log(frequency[k - 1])])))
    match = re.search(r"^v\(kp\)-v\(kn\)\s*=\s*(\S+)", run_log, re.MULTILINE)
    if match is None:
        raise RuntimeError("no limited output level in the la log")
    swing = 2 * abs(float(match.group(1)))
    currents = currents_from_op(run_log, ("vi_la", "vi_ddist"))
    return gain[0], bandwidth, swing, {"la": currents["vi_la"] / 2, "ddist": currents["vi_ddist"] / 2}


# ---------------------------------------------------------------------------------------------

def prbs_eye(corner, code, folder, bits_after_settle=127, settle_bits=32):
    """PRBS7 through channel, term, ctle, la and ddist, with sampler and toggle loads."""
    supply_lines, values = supplies(corner)
    vcc = values["vcc"]
    channel, channel_name, channel_source = channel_text()
    samplers, sampler_source = sampler_load_text()
    # Run past the channel delay, which is 30 UI or more for the long board trace
    bits = prbs7(settle_bits + bits_after_settle + MAX_LATENCY_UI + 2)
    start = 100e-12
    stop = start + len(bits) * UI
    complement = [1 - b for b in bits]
    loads = "".join(
        f"xload{k} d{k}p d{k}n ckp ckn vbcml vcc_load 0 sampler_load\n" for k in range(4)
    )
    own = {
        "ctle": ("xctle", ["padp", "padn", "cp", "cn", "b0", "b1", "b2", "vbfe", "vcc_ctle", "0"]),
        "la": ("xla", ["cp", "cn", "lp", "ln", "vbfe", "vcc_la", "0"]),
        "ddist": ("xddist", ["lp", "ln", "d0p", "d0n", "d1p", "d1n", "d2p", "d2n", "d3p", "d3n",
                             "rgp", "rgn", "vbfe", "vcc_ddist", "0"]),
    }
    devices = []
    for block, (instance, ports) in own.items():
        devices += [(block,) + d for d in hbt_devices(block, instance, ports)]
    nodes = sorted({n for d in devices for n in d[2:] if n not in ("0", "vss")})

    # Sampler clock at the lower level, 1 GHz, behind 100 ohm
    clock_high = vcc - 0.9
    clock = (
        f"vckp ckps 0 pulse({clock_high} {clock_high - 0.3} 0 20p 20p 480p 1n)\n"
        f"vckn ckns 0 pulse({clock_high - 0.3} {clock_high} 0 20p 20p 480p 1n)\n"
        "rckp ckps ckp 100\nrckn ckns ckn 100\n"
    )
    deck = (
        "* front-end prbs7 eye\n" + spice.header(corner) + channel + samplers + TOGGLE_CLOCK_LOAD
        + spice.include_cells("term", "ctle", "la", "ddist")
        + supply_lines + bias_line("vbfe", "vcc") + bias_line("vbcml", "vcc") + code_bits(code)
        + f"vdp sp 0 pwl({driver_pwl(bits, vcc, vcc - SWING, start)})\n"
        + f"vdn sn 0 pwl({driver_pwl(complement, vcc, vcc - SWING, start)})\n"
        + "rsp sp chp 50\nrsn sn chn 50\n"
        + f"xch chp chn padp padn 0 {channel_name}\n"
        + "xterm padp padn vcc_term 0 term\n"
        + "xctle padp padn cp cn b0 b1 b2 vbfe vcc_ctle 0 ctle\n"
        + "xla cp cn lp ln vbfe vcc_la 0 la\n"
        + "xddist lp ln d0p d0n d1p d1n d2p d2n d3p d3n rgp rgn vbfe vcc_ddist 0 ddist\n"
        + loads + clock + "xtoggle rgp rgn vbfe vcc_load 0 toggle_clock_load\n"
        + ".options method=gear\n"
        + ".control\nset wr_vecnames\nset wr_singlescale\n"
        + f"tran 1p {stop:.4e} 0 1p\n"
        + "let eye_d0 = v(d0p)-v(d0n)\nlet eye_la = v(lp)-v(ln)\nlet eye_ctle = v(cp)-v(cn)\n"
        + "wrdata prbs_eye.txt eye_d0 eye_la eye_ctle "
        + "i(vi_term) i(vi_ctle) i(vi_la) i(vi_ddist)\n"
        + "wrdata prbs_nodes.txt " + " ".join(f"v({n})" for n in nodes) + "\n"
        + ".endc\n.end\n"
    )
    log(f"  channel: {channel_source}, sampler load: {sampler_source}, {len(bits)} bits")
    spice.run(deck, folder, "prbs_eye", timeout=7200)
    data = read_columns(Path(folder) / "prbs_eye.txt")
    time_points = data["time"]
    settle = start + settle_bits * UI
    measured = bits[settle_bits:settle_bits + bits_after_settle]
    results = {}
    for name in ("eye_d0", "eye_la", "eye_ctle"):
        results[name] = measure.eye_opening(time_points, data[name], measured, settle, EYE_WINDOW_UI, UI,
                                             max_latency_ui=MAX_LATENCY_UI)

    # Average supply current over the measured bits
    mask = time_points >= settle
    currents = {}
    for block, vector in (("term", "i(vi_term)"), ("ctle", "i(vi_ctle)"), ("la", "i(vi_la)"),
                          ("ddist", "i(vi_ddist)")):
        currents[block] = float(np.trapezoid(data[vector][mask], time_points[mask])
                                / (time_points[mask][-1] - time_points[mask][0]))

    # Least Vce of each conducting HBT
    node_data = read_columns(Path(folder) / "prbs_nodes.txt")
    after = node_data["time"] >= start

    def voltage(node):
        if node in ("0", "vss"):
            return np.zeros(after.sum())
        return node_data[f"v({node})"][after]

    ranges = []
    for block, device, c, b, e in devices:
        vce = voltage(c) - voltage(e)
        conducting = (voltage(b) - voltage(e)) >= CONDUCTING_VBE
        if conducting.any():
            ranges.append((device, float(vce[conducting].min()), float(vce[conducting].max())))
        else:
            ranges.append((device, float("nan"), float("nan")))
    return results, currents, ranges


# ---------------------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--part", default="all", choices=["ctle", "la", "eye", "all"])
    parser.add_argument("--code", type=int, help="ctle code for the eye (default: picked from the ac run)")
    args = parser.parse_args()
    folder = RUNS / args.corner
    started = time.time()
    failed = False
    code = args.code

    # CTLE ac and code choice
    if args.part in ("ctle", "all") or (args.part == "eye" and code is None):
        log(f"[{args.corner}] ctle ac per code")
        frequency, curves, ctle_current = ctle_ac(args.corner, folder / "ctle")
        log(f"[{args.corner}] channel loss")
        loss_frequency, loss, source = channel_ac(args.corner, folder / "channel")
        loss = np.interp(frequency, loss_frequency, loss)
        log(f"differential gain (dB) pad to ctle output, la load; loss row from the {source}")
        table = ctle_table(frequency, curves, loss)
        log(table)
        chosen, ripple = ctle_codes.pick_code(*ctle_codes.parse_table(table))
        log(f"ctle code chosen = {chosen} (loss + gain ripple 1 to 8 GHz {ripple:.2f} dB)")
        log(f"ctle current = {ctle_current['ctle'] * 1e3:.2f} mA vcc")
        if code is None:
            code = chosen

    # LA gain, bandwidth and swing
    if args.part in ("la", "all"):
        log(f"[{args.corner}] la ac and limited swing")
        gain, bandwidth, swing, la_current = la_check(args.corner, folder / "la")
        log(f"la gain = {gain:.2f} dB")
        log(f"la bandwidth = {bandwidth / 1e9:.2f} GHz")
        log(f"la limited swing = {swing * 1e3:.0f} mVppd")
        log(f"la current = {la_current['la'] * 1e3:.2f} mA, ddist current = {la_current['ddist'] * 1e3:.2f} mA")
        failed |= gain < 20 or bandwidth < 12e9 or swing < 0.4

    # PRBS7 eye at the sampler inputs
    if args.part in ("eye", "all"):
        log(f"[{args.corner}] prbs7 eye with ctle code {code}")
        results, currents, ranges = prbs_eye(args.corner, code, folder / "eye")
        for name, (height, width, delay) in results.items():
            log(f"{name}: height {height * 1e3:.0f} mVppd over {EYE_WINDOW_UI} UI, width {width:.2f} UI, "
                f"centre {delay * 1e12:.1f} ps after the bit")
        height = results["eye_d0"][0]
        log(f"eye_height_d0_mvppd = {height * 1e3:.1f}")
        log(f"eye_width_d0_ui = {results['eye_d0'][1]:.3f}")
        for block, current in currents.items():
            log(f"current {block} = {current * 1e3:.2f} mA")
        log("Vce of conducting HBTs (V): device, least, largest")
        for device, low, high in ranges:
            log(f"  {device:<16} {low:6.3f} {high:6.3f}")
        conducting = [r for r in ranges if np.isfinite(r[1])]
        lowest = min(conducting, key=lambda r: r[1])
        highest = max(conducting, key=lambda r: r[2])
        log(f"least Vce = {lowest[1]:.3f} V ({lowest[0]}), largest Vce = {highest[2]:.3f} V ({highest[0]})")
        failed |= lowest[1] < 0.4 or highest[2] > 1.6
        failed |= not height >= 0.150

    log(f"done in {time.time() - started:.0f} s, {'FAIL' if failed else 'pass'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
