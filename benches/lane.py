#!/usr/bin/env python3
"""Lane bench"""

import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from benchlib import measure, prbs, rawfile, spice, stimulus  # noqa: E402
from model import channel, ctle_codes, ring_codes  # noqa: E402

UI = 62.5e-12
BIT_RATE = 1 / UI
PREAMBLE = 16
PRBS_BITS = 176
LEAST_BITS = 127
LEAST_CHAIN_BITS = 7
EDGE = 15e-12
DRIVE_SWING = 0.8
IREF = 100e-6
CONTROL_RESISTANCE = 500
RSTB_RELEASE = 0.6e-9
RST_EN_RISE = 1.6e-9
DATA_START = 0.2e-9
LINE_DELAY = 2.2e-9
TAIL = 2.0e-9
SAMPLER_READ_DELAY = 0.7e-9
CHAIN_READ_DELAY = 2.0e-9
LEAVES = ["term", "ctle", "la", "ddist", "toggle", "ring_stage", "rxor", "clkbuf", "sampler",
          "cml2cmos", "div4", "demux4", "demux4_load", "dac", "ringbias", "bias"]
RING_STEP = "2p"
RING_STOP = "4.6n"
RING_SETTLE = 2.0e-9
LANE_STEP = "4p"
PART_TIMEOUT = 300
CTLE_FREQUENCIES = [1e9, 2e9, 3e9, 4e9, 5e9, 6e9, 7e9, 8e9]


def say(text):
    print(f"[lane] {text}", flush=True)


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


class Setup:
    """Corner, models and cells, from signoff's environment or for a run by hand."""

    def __init__(self):
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        values = spice.CORNERS.get(self.corner, spice.CORNERS["tt"])
        self.vdd = float(os.environ.get("SIGNOFF_VDD", values["vdd"]))
        self.vcc = float(os.environ.get("SIGNOFF_VCC", values["vcc"]))
        self.folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "lane" / self.corner))
        self.folder.mkdir(parents=True, exist_ok=True)
        if "SIGNOFF_HEADER" in os.environ:
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        else:
            self.header = spice.header(self.corner)
            self.netlist = "".join((ROOT / "circuits" / f"{cell}.sp").read_text() + "\n" for cell in LEAVES)
        self.levels = "".join((ROOT / "circuits" / f"{name}.sp").read_text() + "\n" for name in ("ring", "lane"))

    def deck(self, title, body, header=None):
        return f"* {title}\n{header or self.header}\n{self.netlist}\n{self.levels}\n{body}\n.end\n"


# ---- Bench pieces ----

def supplies(setup, vcc=None):
    vcc = setup.vcc if vcc is None else vcc
    return (f"vcc vcc 0 {vcc}\n"
            f"vdd vdd 0 {setup.vdd}\n"
            f"vchain vdd_chain 0 {setup.vdd}\n"
            f"vload vdd_load 0 {setup.vdd}\n"
            f"iref vcc iref {IREF}\n"
            f"rirefpar vcc iref 10meg\n")


def control_inputs(setup, levels):
    """CMOS control pins, each from a bench source through a source resistance."""
    lines = []
    for name, value in levels.items():
        if isinstance(value, tuple):
            start, end, at = value
            source = (f"pwl(0 {start * setup.vdd} {at:.4e} {start * setup.vdd} "
                      f"{at + 50e-12:.4e} {end * setup.vdd})")
        else:
            source = f"{value * setup.vdd}"
        lines.append(f"vctl_{name} ctl_{name} 0 {source}\nrctl_{name} ctl_{name} {name} {CONTROL_RESISTANCE}")
    return "\n".join(lines) + "\n"


def code_levels(band, code, boost):
    levels = {"band": band, "pd": 0}
    levels.update({f"d{k}": (code >> k) & 1 for k in range(8)})
    levels.update({f"b{k}": (boost >> k) & 1 for k in range(3)})
    return levels


def ring_start(nets, stages, vcc):
    """Initial conditions that put one edge in the ring, on every stage's outputs and inner nodes.

    The cross-coupled tuning pairs give the ring several DC solutions, so the operating point needs
    the state of each stage and not only of its outputs.
    """
    lines = []
    states = [1] * 8
    for k, state in enumerate(states):
        high, low = (vcc, vcc - 0.3) if state else (vcc - 0.3, vcc)
        previous = states[k - 1] if k else 1 - states[7]
        input_high, input_low = (vcc, vcc - 0.3) if previous else (vcc - 0.3, vcc)
        stage = f"{stages}xstage{k}"
        lines.append(f".ic v({nets}ph{k}p)={high} v({nets}ph{k}n)={low} "
                     f"v({stage}.ap)={high} v({stage}.an)={low} v({stage}.mp)={high} v({stage}.mn)={low} "
                     f"v({stage}.lp)={input_high} v({stage}.ln)={input_low}")
    return "\n".join(lines) + "\n"


# ---- Codes ----

def ring_part(setup, band, code):
    """Bias, dac, rxor with rst held, the ring and its 16 samplers, with static bench inputs."""
    levels = code_levels(band, code, 0)
    levels["en"] = 0
    vcc = setup.vcc
    return (supplies(setup) + control_inputs(setup, levels)
            + "xbias iref pd idac vbfe vbcml vdd vcc 0 bias\n"
            + "xdac idac band d0 d1 d2 d3 d4 d5 d6 d7 ictl vdd 0 dac\n"
            + f"vap sap 0 {vcc}\nrap sap ap 150\nvan san 0 {vcc - 0.3}\nran san an 150\n"
            + f"vbp sbp 0 {vcc}\nrbp sbp bp 150\nvbn sbn 0 {vcc - 0.3}\nrbn sbn bn 150\n"
            + "xrxor ap an bp bn en rstp rstn vbcml vcc vdd 0 rxor\n"
            + "xring ictl vctl rstp rstn vbcml vcc vdd 0 "
            + " ".join(f"ck{k}p ck{k}n" for k in range(16)) + " "
            + " ".join(f"tap{k}" for k in range(8)) + " "
            + " ".join(f"ph{k}p ph{k}n" for k in range(8)) + " ring\n"
            + "".join(f"xsampler{k} vcc vcc ck{k}p ck{k}n sq{k}p sq{k}n vbcml vcc 0 sampler\n"
                      for k in range(16)))


def ring_frequency(setup, band, code):
    """Free-running frequency of the transistor ring, with bias, dac and rxor, at one code."""
    vcc = setup.vcc
    body = (ring_part(setup, band, code)
            + ring_start("", "xring.", vcc)
            + ".options klu\n"
            + f".tran {RING_STEP} {RING_STOP}\n.control\nrun\nwrite ring.raw v(ph0p) v(ph0n)\n.endc\n")
    folder = setup.folder / f"ring_b{band}_c{code}"
    spice.run(setup.deck(f"ring at band {band} code {code}", body), folder, "ring")
    time_axis, vectors = rawfile.read(folder / "ring.raw", ["ph0p", "ph0n"])
    phase = vectors["ph0p"] - vectors["ph0n"]
    edges = np.sort(np.concatenate([measure.crossings(time_axis, phase, 0.0, "rise"),
                                    measure.crossings(time_axis, phase, 0.0, "fall")]))
    edges = edges[edges > RING_SETTLE]
    if len(edges) < 4:
        raise RuntimeError(f"ring at band {band} code {code}: {len(edges)} stage edges after "
                           f"{RING_SETTLE * 1e9} ns")
    return (len(edges) - 1) / (2 * (edges[-1] - edges[0]))


def choose_ring_code(setup):
    """Band and code nearest 1 GHz from a few points of the transistor ring's curve.

    Band 0 is measured at both ends first and band 1 only when band 0 does not hold 1 GHz. The chosen
    code is then measured, and chosen again with that point once if it is more than 0.2 % off.
    """
    points = []
    for band in (0, 1):
        with ThreadPoolExecutor(max_workers=2) as pool:
            ends = list(pool.map(lambda code: ring_frequency(setup, band, code), (0, 255)))
        for code, frequency in zip((0, 255), ends):
            say(f"ring band {band} code {code}: {frequency / 1e9:.4f} GHz")
            points.append((band, code, frequency))
        if min(ends) <= 1e9 <= max(ends):
            break
    band, code, predicted, _ = ring_codes.pick_ring_code(points)
    measured = {(b, c): f for b, c, f in points}
    for _ in range(2):
        if (band, code) not in measured:
            measured[(band, code)] = ring_frequency(setup, band, code)
            points.append((band, code, measured[(band, code)]))
            say(f"ring band {band} code {code}: {measured[(band, code)] / 1e9:.4f} GHz "
                f"(predicted {predicted / 1e9:.4f})")
        if abs(measured[(band, code)] / 1e9 - 1) < 0.002:
            break
        band, code, predicted, _ = ring_codes.pick_ring_code(points)
    if (band, code) not in measured:
        measured[(band, code)] = ring_frequency(setup, band, code)
    return band, code, measured[(band, code)]


def choose_ctle_code(setup):
    """Boost code from the CTLE's ac run, through term and into the la, against the channel's loss."""
    levels = code_levels(0, 0, 0)
    common_mode = setup.vcc - DRIVE_SWING / 4
    body = (supplies(setup) + control_inputs(setup, levels)
            + "xbias iref pd idac vbfe vbcml vdd vcc 0 bias\n"
            + f"vsp sp 0 dc {common_mode} ac 0.5\nvsn sn 0 dc {common_mode} ac -0.5\n"
            + "rsp sp padp 50\nrsn sn padn 50\ncpadp padp 0 200f\ncpadn padn 0 200f\n"
            + "xterm padp padn vcc 0 term\n"
            + "xctle padp padn op on b0 b1 b2 vbfe vcc vdd 0 ctle\n"
            + "xla op on lp ln vbfe vcc 0 la\n"
            + ".control\nset wr_vecnames\nset wr_singlescale\n")
    for boost in range(8):
        for bit in range(3):
            body += f"alter vctl_b{bit} dc={setup.vdd * ((boost >> bit) & 1)}\n"
        body += (f"ac dec 40 1e8 2e10\nlet g{boost} = db((v(op)-v(on))/(v(padp)-v(padn)))\n"
                 f"wrdata ctle{boost}.txt g{boost}\n")
    body += ".endc\n"
    folder = setup.folder / "ctle"
    spice.run(setup.deck("ctle ac per code", body), folder, "ctle")
    loss_model = channel.lane_channel()
    loss = {f: float(loss_model.loss_db(f)) for f in CTLE_FREQUENCIES}
    curves = {}
    for boost in range(8):
        data = np.loadtxt(folder / f"ctle{boost}.txt", skiprows=1)
        if data.ndim != 2 or data.shape[1] < 2 or not np.isfinite(data).all():
            raise RuntimeError(f"ctle ac output for code {boost} is garbled")
        curves[boost] = {f: float(np.interp(f, data[:, 0], data[:, 1])) for f in CTLE_FREQUENCIES}
    code, ripple = ctle_codes.pick_code(curves, loss)
    say(f"ctle code {code}: ripple {ripple:.2f} dB from 1 to 8 GHz")
    return code


# ---- Lane run ----

def lane_vectors():
    names = [f"s{k}" for k in range(16)] + ["q0", "q1", "q2", "q3", "clk250"]
    names += [f"xlane.ck{k}p" for k in range(16)] + [f"xlane.ck{k}n" for k in range(16)]
    names += ["xlane.rstp", "xlane.rstn", "xlane.d0p", "xlane.d0n"]
    names += [f"xlane.c500_{g}" for g in range(4)] + [f"xlane.c250_{g}" for g in range(4)]
    return names


def hbt_list(setup):
    return measure.hbt_nodes(setup.netlist + "\n" + setup.levels + "\n" + LANE_INSTANCE + "\n", "xlane")


LANE_INSTANCE = ("xlane pad_p pad_n iref band d0 d1 d2 d3 d4 d5 d6 d7 b0 b1 b2 pd rst_en rstb "
                 + " ".join(f"s{k}" for k in range(16)) + " q0 q1 q2 q3 clk250 "
                 + "vcc vdd vdd_chain vdd_load 0 lane")


def node_names(hbts):
    nodes = set()
    for _, c, b, e in hbts:
        nodes.update(n for n in (c, b, e) if n != "0")
    return sorted(nodes)


def latch_start(vcc):
    """Initial conditions on every bistable latch of the lane, so that the operating point has one solution."""
    high, low = vcc, vcc - 0.3
    lines = [ring_start("xlane.", "xlane.xring.", vcc).rstrip("\n")]
    for k in range(16):
        first, second = (high, low) if k % 2 else (low, high)
        sampler = f"xlane.xsampler{k}"
        lines.append(f".ic v(xlane.sq{k}p)={first} v(xlane.sq{k}n)={second} "
                     f"v({sampler}.master_p)={first} v({sampler}.master_n)={second}")
    lines.append(f".ic v(xlane.tgp)={high} v(xlane.tgn)={low} v(xlane.xtoggle.mp)={high} v(xlane.xtoggle.mn)={low}")
    replica = "xlane.xreplica"
    lines.append(f".ic v(xlane.rep_p)={high} v(xlane.rep_n)={low} v({replica}.ap)={high} v({replica}.an)={low} "
                 f"v({replica}.mp)={high} v({replica}.mn)={low} v({replica}.lp)={high} v({replica}.ln)={low}")
    return "\n".join(lines) + "\n"


PARTS = {
    "reset": lambda vcc: (
        "xtoggle rgp rgn tgp tgn vbfe vcc 0 toggle\n"
        f"vrgp srgp 0 {vcc - 0.9}\nrrgp srgp rgp 150\nvrgn srgn 0 {vcc - 1.2}\nrrgn srgn rgn 150\n"
        "xreplica tgp tgn rep_p rep_n hold_p hold_n vctl vbcml vcc 0 ring_stage\n"
        "xrhold vcc hold_a 0 rppd w=1u l=2.05u\n"
        "xqhold_a hold_a vbcml hold_ae 0 npn13G2 Nx=1\nxrhold_ae hold_ae 0 0 rppd w=1u l=0.9u\n"
        "xqhold_p vcc hold_a hold_p 0 npn13G2 Nx=1\nxqhold_n vcc vcc hold_n 0 npn13G2 Nx=1\n"
        "xrhold_ps hold_p hold_pc 0 rppd w=1u l=2.05u\nxqhold_ps hold_pc vbcml hold_pe 0 npn13G2 Nx=1\n"
        "xrhold_pe hold_pe 0 0 rppd w=1u l=0.9u\n"
        "xrhold_ns hold_n hold_nc 0 rppd w=1u l=2.05u\nxqhold_ns hold_nc vbcml hold_ne 0 npn13G2 Nx=1\n"
        "xrhold_ne hold_ne 0 0 rppd w=1u l=0.9u\n"),
    "front": lambda vcc: (
        f"vpp spp 0 {vcc}\nrpp spp pad_p 50\nvpn spn 0 {vcc - DRIVE_SWING}\nrpn spn pad_n 50\n"
        "xterm pad_p pad_n vcc 0 term\n"
        "xctle pad_p pad_n ctp ctn b0 b1 b2 vbfe vcc vdd 0 ctle\n"
        "xla ctp ctn lap lan vbfe vcc 0 la\n"
        "xddist lap lan d0p d0n d1p d1n d2p d2n d3p d3n rgp rgn vbfe vcc 0 ddist\n"),
    "convert": lambda vcc: "".join(
        f"xconv{k} sq{k}p sq{k}n s{k} vbcml vcc vdd 0 cml2cmos\n" for k in range(16)),
    "capture": lambda vcc: (
        "xdiv4 tap5 tap1 rstb c500_0 c250_0 c500_1 c250_1 c500_2 c250_2 c500_3 c250_3 clk250 vdd 0 div4\n"
        "xdemux0 tap3 c500_0 c250_0 q0 q1 q2 q3 vdd 0 demux4\n"
        + "".join(f"xload{k} tap3 c500_{k // 4} c250_{k // 4} vdd 0 demux4_load\n" for k in range(1, 16))),
}


def read_operating_point(path):
    """Node voltages of an ngspice ascii raw file holding one operating point."""
    lines = Path(path).read_text().split("\n")
    count = int(next(line for line in lines if line.startswith("No. Variables")).split(":")[1])
    names = [lines[lines.index("Variables:") + 1 + k].split()[1] for k in range(count)]
    start = lines.index("Values:") + 1
    values = [float(lines[start + k].split()[-1]) for k in range(count)]
    voltages = {}
    for name, value in zip(names, values):
        name = name[2:-1] if name.startswith("v(") else name
        if "#" not in name and "(" not in name:
            voltages[name] = value
    if not voltages:
        raise RuntimeError(f"{path} holds no node voltage")
    return voltages


def lane_nodeset(setup, band, code, boost):
    """A first guess for the lane's operating point, from the operating points of its parts.

    Each part is the ring with its bias and samplers plus one group of the lane's blocks, fed from
    static bench levels. The parts run at the middle code of band 0, where their operating points
    were seen to converge; the guess is only a starting point for the lane's own codes. The whole lane does not converge from scratch because its many latches
    and the ring's tuning pairs give the solver several solutions; its parts do.
    """
    lane_text = (ROOT / "circuits" / "lane.sp").read_text().lower()
    ports = set(lane_text.split(".subckt lane", 1)[1].split("\n*")[0].replace("+", " ").split())
    instances, nets = set(), set()
    for line in lane_text.split("\n"):
        tokens = line.split()
        if tokens and tokens[0][0] not in "*.+":
            instances.add(tokens[0])
            nets.update(tokens[1:])

    # Run every part's operating point at once, one thread each
    jobs = []
    for name, extra in PARTS.items():
        body = (ring_part(setup, 0, 128) + extra(setup.vcc)
                + "vrstb rstb 0 0\n"
                + ".control\nop\nset filetype=ascii\nwrite part.raw all\n.endc\n")
        jobs.append((name, setup.deck(f"lane part {name}", body), setup.folder / f"part_{name}"))
    def run_part(job):
        try:
            spice.run(job[1], job[2], "part", timeout=PART_TIMEOUT)
            return True
        except (RuntimeError, subprocess.TimeoutExpired) as error:
            say(f"part {job[0]} gave no operating point, so its nodes get no first guess: {error}")
            return False

    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        solved = list(pool.map(run_part, jobs))

    guess = {}
    for (name, _, folder), ok in zip(jobs, solved):
        if not ok:
            continue
        for node, value in read_operating_point(folder / "part.raw").items():
            head = node.split(".")[0].lower()
            if "." in node and head in instances:
                guess[f"xlane.{node}"] = value
            elif "." not in node and node.lower() in ports:
                guess[node] = value
            elif "." not in node and node.lower() in nets:
                guess[f"xlane.{node}"] = value
    say(f"first guess for {len(guess)} lane nodes from {sum(solved)} of {len(jobs)} parts")
    return "".join(f".nodeset v({node})={value:.6g}\n" for node, value in sorted(guess.items())
                   if not node.endswith((".t", ".dt")))


def lane_run(setup, band, code, boost, bits):
    """The whole lane from the bench driver through the channel, at one corner."""
    vcc = setup.vcc
    pad_p, pad_n = stimulus.nrz_pwl(bits, UI, EDGE, high=vcc, low=vcc - DRIVE_SWING, start=DATA_START)
    levels = code_levels(band, code, boost)
    levels.update({"rst_en": (0, 1, RST_EN_RISE), "rstb": (0, 1, RSTB_RELEASE)})
    stop = DATA_START + len(bits) * UI + LINE_DELAY + TAIL
    hbts = hbt_list(setup)
    nodes = node_names(hbts)
    body = (supplies(setup) + control_inputs(setup, levels)
            + f"vdrvp drvp 0 {pad_p}\nrdrvp drvp chp 50\n"
            + f"vdrvn drvn 0 {pad_n}\nrdrvn drvn chn 50\n"
            + f".include {ROOT / 'benches' / 'channel.sp'}\n"
            + "xchannel chp chn pad_p pad_n 0 channel\n"
            + LANE_INSTANCE + "\n"
            + latch_start(vcc)
            + lane_nodeset(setup, band, code, boost)
            + ".options klu\n"
            + ".control\nset filetype=binary\n"
            + f"tran {LANE_STEP} {stop:.4e}\n"
            + "write lane.raw " + " ".join(lane_vectors()) + " i(vcc) i(vdd) i(vchain) i(vload)\n"
            + "linearize\nwrite nodes.raw " + " ".join(nodes) + "\n"
            + ".endc\n")
    folder = setup.folder / "lane"
    started = time.time()
    spice.run(setup.deck(f"lane at {setup.corner}", body), folder, "lane", timeout=5400)
    say(f"lane transient took {time.time() - started:.0f} s of wall time")
    return folder, hbts, stop


def sampler_streams(t, vectors, vdd):
    edges, outputs = [], []
    for k in range(16):
        clock = vectors[f"xlane.ck{k}p"] - vectors[f"xlane.ck{k}n"]
        edges.append(measure.crossings(t, clock, 0.0, "rise"))
        outputs.append((t, vectors[f"s{k}"] - vdd / 2))
    return edges, outputs


def count_sampler_errors(t, vectors, bits, vdd):
    edges, outputs = sampler_streams(t, vectors, vdd)
    merged = measure.sampler_bits(edges, outputs, SAMPLER_READ_DELAY)
    received = [bit for _, bit in merged]
    errors, compared, offset = measure.align_and_count(received, bits, PREAMBLE, LEAST_BITS)
    return errors, compared, offset, merged, edges


def count_chain_errors(t, vectors, bits, vdd, merged, offset, sampler0_edges):
    """Errors at the demux4 outputs against the bits sent at sampler 0's decisions."""
    sent_at_sampler0 = []
    sampler0_set = set(np.round(np.asarray(sampler0_edges) * 1e15).astype(np.int64).tolist())
    for position, (edge, _) in enumerate(merged):
        if int(round(edge * 1e15)) in sampler0_set:
            index = position + offset
            if 0 <= index < len(bits):
                sent_at_sampler0.append((index, bits[index]))
    clock = vectors["xlane.c250_0"]
    captures = measure.crossings(t, clock, vdd / 2, "rise")
    captures = captures[captures + CHAIN_READ_DELAY * 0.5 < t[-1]]
    chain = []
    for capture in captures:
        read = capture + 0.5 * CHAIN_READ_DELAY
        for name in ("q0", "q1", "q2", "q3"):
            chain.append(int(measure.decisions(t, vectors[name], [read], vdd / 2)[0]))
    sent_indices = [index for index, _ in sent_at_sampler0]
    sent_bits = [bit for _, bit in sent_at_sampler0]
    skip = sum(1 for index in sent_indices if index < PREAMBLE)
    return measure.align_and_count(chain, sent_bits, skip, LEAST_CHAIN_BITS)


def report(setup, folder, hbts, bits, stop):
    t, vectors = rawfile.read(folder / "lane.raw", lane_vectors())
    vdd, vcc = setup.vdd, setup.vcc

    # Bits at the samplers and at the chain
    errors, compared, offset, merged, edges = count_sampler_errors(t, vectors, bits, vdd)
    figure("sampler_errors", errors)
    figure("sampler_bits", compared)
    figure("sampler_alignment", offset)
    chain_errors, chain_compared, chain_offset = count_chain_errors(t, vectors, bits, vdd, merged, offset, edges[0])
    figure("chain_errors", chain_errors)
    figure("chain_bits", chain_compared)
    figure("chain_alignment", chain_offset)

    # Energy over the data
    window = (DATA_START + LINE_DELAY, stop - 0.5e-9)
    energy = measure.energy_pj_bit(
        t, [(vectors["i(vcc)"], vcc, 1), (vectors["i(vdd)"], vdd, 1), (vectors["i(vchain)"], vdd, 16)],
        window[0], window[1], BIT_RATE)
    figure("energy_pj_bit", energy)
    figure("power_vcc_mw", float(np.mean(-vectors["i(vcc)"][(t > window[0]) & (t < window[1])]) * vcc * 1e3))
    figure("power_vdd_mw", float(np.mean(-vectors["i(vdd)"][(t > window[0]) & (t < window[1])]) * vdd * 1e3))

    # Reset pulses
    rst = vectors["xlane.rstp"] - vectors["xlane.rstn"]
    inside = t > RST_EN_RISE + 0.5e-9
    widths = measure.pulse_widths_ui(t[inside], rst[inside], UI)
    figure("rst_pulses", len(widths))
    figure("rst_width_min_ui", float(np.min(widths)))
    figure("rst_width_max_ui", float(np.max(widths)))
    figure("rst_width_mean_ui", float(np.mean(widths)))

    # Capture margins of every chain at its pins
    least = None
    for k in range(16):
        group = k // 4
        clock = vectors[f"xlane.c500_{group}"]
        clock_edges = np.sort(np.concatenate([measure.crossings(t, clock, vdd / 2, "rise"),
                                              measure.crossings(t, clock, vdd / 2, "fall")]))
        data = vectors[f"s{k}"]
        changes = np.sort(np.concatenate([measure.crossings(t, data, vdd / 2, "rise"),
                                          measure.crossings(t, data, vdd / 2, "fall")]))
        clock_edges = clock_edges[(clock_edges > DATA_START + LINE_DELAY) & (clock_edges < stop - 0.3e-9)]
        setup_margin, hold_margin = measure.capture_margin(clock_edges, changes)
        margin = min(setup_margin, hold_margin)
        figure(f"capture_setup_ps_{k}", setup_margin * 1e12)
        figure(f"capture_hold_ps_{k}", hold_margin * 1e12)
        least = margin if least is None else min(least, margin)
    figure("capture_margin_min_ps", least * 1e12)

    # Least Vce of a conducting HBT over the run
    tn, nodes = rawfile.read(folder / "nodes.raw")
    zero = np.zeros_like(tn)
    arrays = [(name, nodes.get(c, zero) if c != "0" else zero, nodes.get(b, zero) if b != "0" else zero,
               nodes.get(e, zero) if e != "0" else zero) for name, c, b, e in hbts]
    value, name, when = measure.least_vce(tn, arrays)
    figure("vce_min_v", value)
    say(f"least Vce {value:.3f} V in {name} at {when * 1e9:.3f} ns")
    return t, vectors


def main():
    setup = Setup()
    say(f"corner {setup.corner}, vcc {setup.vcc} V, vdd {setup.vdd} V, folder {setup.folder}")

    # Codes from the block runs, or given by hand for a quick look
    if len(sys.argv) == 4:
        band, code, boost = (int(x) for x in sys.argv[1:])
        say(f"codes given by hand: band {band}, code {code}, boost {boost}")
    else:
        band, code, frequency = choose_ring_code(setup)
        figure("ring_freq_ghz", frequency / 1e9, 6)
        boost = choose_ctle_code(setup)
    figure("ring_band", band)
    figure("ring_code", code)
    figure("ctle_code", boost)

    # Lane
    bits = prbs.lane_pattern(PRBS_BITS, PREAMBLE)
    say(f"sending {len(bits)} bits: {PREAMBLE} of preamble and {PRBS_BITS} of PRBS7")
    folder, hbts, stop = lane_run(setup, band, code, boost, bits)
    report(setup, folder, hbts, bits, stop)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_s", usage.ru_utime + usage.ru_stime + time.process_time(), 5)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # noqa: BLE001
        print(f"[lane] failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
