#!/usr/bin/env python3
"""Bias and ring DAC testbench."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchlib import spice  # noqa: E402

RUNS = Path("/tmp/bias/biasdac")
BIAS_CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
DAC_CORNERS = ["tt", "ss_cold", "ff_cold"]

UNIT_CURRENT = 0.5e-3
UNIT_TOLERANCE = 0.05
VCE_MAX = 1.6
VCB_MAX = 5.1
LV_MAX = 1.26
ON_CURRENT = 1e-6
STEP_MAX = 0.004

# ringbias input stand-in, a diode-connected npn13G2 with an emitter resistor
# Self-heating is off in the stand-in because the dc sweep stalls on its thermal node at ff_cold.
# The cold device then sits higher, which is the harder case for the DAC headroom.
LOAD_NX = 2
LOAD_RESISTOR = "w=4u l=0.5u"

PORTS = {
    "bias": "iref pd idac vbfe vbcml vdd vcc vss".split(),
    "dac": "iref band d0 d1 d2 d3 d4 d5 d6 d7 ictl vdd vss".split(),
}


def log(message):
    print(message, flush=True)


def line_load(line, count=12):
    """Sixty unit tails as twelve Nx=5 tails with 60 ohm, collectors on a bench source."""
    text = f"vload_{line} load_{line} 0 1.2\ncw_{line} {line} 0 1p\n"
    for index in range(count):
        text += (f"xload_{line}{index} load_{line} {line} load_{line}_e{index} 0 npn13G2 Nx=5\n"
                 f"xrload_{line}{index} load_{line}_e{index} 0 0 rppd w=5u l=0.9u\n")
    return text


def probe_tail(line, collector):
    name = f"{line}_{int(collector * 10)}"
    return (f"vprobe_{name} probe_{name} 0 {collector}\n"
            f"xprobe_{name} probe_{name} {line} probe_{name}_e 0 npn13G2 Nx=1\n"
            f"xrprobe_{name} probe_{name}_e 0 0 rppd w=1u l=0.9u\n")


def bench(corner, pd, band=0, code=128):
    values = spice.CORNERS[corner]
    vdd, vcc = values["vdd"], values["vcc"]
    bits = "".join(f"vd{k} d{k} 0 {vdd if code >> k & 1 else 0}\n" for k in range(8))
    return (
        f"* bias and dac at {corner}\n"
        + spice.header(corner)
        + spice.include_cells("bias", "dac")
        + f"""
vcc_bias vcc_bias 0 {vcc}
vdd_bias vdd_bias 0 {vdd}
vdd_dac vdd_dac 0 {vdd}
vcc_ref vcc_ref 0 {vcc}
iref vcc_ref iref 100u
rref vcc_ref iref 10Meg
vpd pd 0 {vdd if pd else 0}
vband band 0 {vdd if band else 0}
{bits}
xbias iref pd idac vbfe vbcml vdd_bias vcc_bias 0 bias
vidac idac dac_in 0
xdac dac_in band d0 d1 d2 d3 d4 d5 d6 d7 ictl vdd_dac 0 dac
victl ictl load 0
xload load load load_e 0 npn13G2 Nx={LOAD_NX} selft=0
xrload load_e 0 0 rppd {LOAD_RESISTOR}
"""
        + line_load("vbcml") + line_load("vbfe")
        + probe_tail("vbcml", 0.7) + probe_tail("vbcml", 1.5)
        + probe_tail("vbfe", 0.7) + probe_tail("vbfe", 1.5)
        + f".nodeset v(iref)={1.9 if corner != 'ss_hot' else 1.65} v(vbcml)=1.0 v(vbfe)={0 if pd else 1.0} "
        + f"v(dac_in)={vdd - 0.5}\n"
    )


def parse_values(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s+=\s+([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def devices(cell):
    """Instances of one cell file as (name, model, nodes), with subcircuit nodes hierarchical."""
    path = spice.ROOT / "circuits" / f"{cell}.sp"
    ports = PORTS[cell]
    found = []
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((w for w in words[1:] if w.lower().startswith(("npn13g2", "sg13_lv_"))), None)
        if model is None:
            continue
        count = 4 if model.startswith("sg13_lv_") else 3
        found.append((words[0].lower(), model.lower(), [n.lower() for n in words[1:1 + count]]))
    if not found:
        raise RuntimeError(f"no devices parsed from {path}")
    return found, ports


def node_voltage(values, instance, ports, mapping, node):
    if node in ports:
        net = mapping[ports.index(node)]
    else:
        net = f"{instance}.{node}"
    if net == "0":
        return 0.0
    if net not in values:
        raise RuntimeError(f"no voltage for {net}")
    return values[net]


def device_checks(values, cell, instance, mapping):
    """Largest Vce of conducting HBTs, largest Vcb of off ones, largest lv terminal difference."""
    found, ports = devices(cell)
    vce_on, vcb_off, lv_max = None, None, 0.0
    for name, model, nodes in found:
        volts = [node_voltage(values, instance, ports, mapping, n) for n in nodes]
        if model == "npn13g2":
            key = f"@q.{instance}.{name}.qnpn13g2[ic]"
            if key not in values:
                raise RuntimeError(f"no collector current for {instance}.{name}")
            collector, base, emitter = volts
            if values[key] > ON_CURRENT:
                vce = collector - emitter
                vce_on = vce if vce_on is None else max(vce_on, vce)
            else:
                vcb = collector - base
                vcb_off = vcb if vcb_off is None else max(vcb_off, vcb)
        else:
            spread = max(volts) - min(volts)
            lv_max = max(lv_max, spread)
    return vce_on, vcb_off, lv_max


def bias_point(corner, pd):
    deck = bench(corner, pd)
    names = devices("bias")[0]
    probes = " ".join(f"@q.xbias.{name}.qnpn13g2[ic]" for name, model, _ in names if model == "npn13g2")
    deck += f""".control
op
print all
print {probes}
print i(vprobe_vbcml_7) i(vprobe_vbcml_15) i(vprobe_vbfe_7) i(vprobe_vbfe_15)
print i(vidac) i(victl) i(vcc_bias) i(vdd_bias)
.endc
.end
"""
    text = spice.run(deck, RUNS / f"{corner}_pd{int(pd)}", name="bias")
    values = parse_values(text)
    mapping = "iref pd idac vbfe vbcml vdd_bias vcc_bias 0".split()
    result = {
        "vbcml": values["vbcml"],
        "vbfe": values["vbfe"],
        "tail_cml_0.7": -values["i(vprobe_vbcml_7)"],
        "tail_cml_1.5": -values["i(vprobe_vbcml_15)"],
        "tail_fe_0.7": -values["i(vprobe_vbfe_7)"],
        "tail_fe_1.5": -values["i(vprobe_vbfe_15)"],
        "idac": -values["i(vidac)"],
        "vcc_current": -values["i(vcc_bias)"],
        "vdd_current": -values["i(vdd_bias)"],
    }
    result["vce_on"], result["vcb_off"], result["lv_bias"] = device_checks(
        values, "bias", "xbias", mapping)
    dac_map = "dac_in band d0 d1 d2 d3 d4 d5 d6 d7 ictl vdd_dac 0".split()
    result["lv_dac"] = device_checks(values, "dac", "xdac", dac_map)[2]
    return result


def dac_sweep(corner):
    """ictl for every code of both bands, as a dc sweep of a code voltage decoded into the bits.

    The sweep starts each point from the last one. Separate operating points restart from the
    nodesets and can stall in gmin stepping at ff_cold.
    """
    vdd = spice.CORNERS[corner]["vdd"]
    deck = bench(corner, pd=False, band=0, code=0)
    deck = re.sub(r"^vd\d .*\n", "", deck, flags=re.MULTILINE)
    deck += "vcode code 0 0\n"
    for k in range(8):
        deck += (f"bd{k} d{k} 0 v={vdd}*(floor((v(code)+0.5)/{2 ** k})"
                 f"-2*floor((v(code)+0.5)/{2 ** (k + 1)}))\n")
    deck += ".control\n"
    for band in (0, 1):
        deck += (f"alter vband dc={vdd if band else 0}\n"
                 "dc vcode 0 255 1\n"
                 f"wrdata band{band}.txt i(victl) v(ictl)\n")
    deck += ".endc\n.end\n"
    folder = RUNS / f"{corner}_dac"
    for band in (0, 1):
        (folder / f"band{band}.txt").unlink(missing_ok=True)
    spice.run(deck, folder, name="dac")
    currents, voltages = {}, {}
    for band in (0, 1):
        rows = [line.split() for line in (folder / f"band{band}.txt").read_text().splitlines()]
        rows = [row for row in rows if row]
        codes = [round(float(row[0])) for row in rows]
        if codes != list(range(256)):
            raise RuntimeError(f"{corner}: band {band} sweep has {len(rows)} rows, not codes 0 to 255")
        currents[band] = [float(row[1]) for row in rows]
        voltages[band] = [float(row[3]) for row in rows]
    return currents, voltages


def step_figures(currents):
    steps = [(b - a) / a for a, b in zip(currents, currents[1:])]
    return min(steps), max(steps)


def main():
    failures = []

    log("bias operating points")
    log(f"{'corner':8} {'pd':>2} {'vbcml V':>8} {'vbfe V':>8} {'cml mA':>7} {'cml mA':>7} "
        f"{'fe mA':>7} {'fe mA':>7} {'idac uA':>8} {'vcc uA':>7} {'vdd uA':>7} "
        f"{'Vce on':>7} {'Vcb off':>7} {'lv V':>6}")
    log(f"{'':8} {'':>2} {'':>8} {'':>8} {'Vc0.7':>7} {'Vc1.5':>7} {'Vc0.7':>7} {'Vc1.5':>7}")
    points = {}
    for corner in BIAS_CORNERS:
        for pd in (False, True):
            point = bias_point(corner, pd)
            points[corner, pd] = point
            vcb = "none" if point["vcb_off"] is None else f"{point['vcb_off']:.3f}"
            log(f"{corner:8} {int(pd):>2} {point['vbcml']:8.4f} {point['vbfe']:8.4f} "
                f"{point['tail_cml_0.7'] * 1e3:7.4f} {point['tail_cml_1.5'] * 1e3:7.4f} "
                f"{point['tail_fe_0.7'] * 1e3:7.4f} {point['tail_fe_1.5'] * 1e3:7.4f} "
                f"{point['idac'] * 1e6:8.2f} {point['vcc_current'] * 1e6:7.1f} "
                f"{point['vdd_current'] * 1e6:7.1f} {point['vce_on']:7.3f} {vcb:>7} "
                f"{max(point['lv_bias'], point['lv_dac']):6.3f}")
            tails = ["tail_cml_0.7", "tail_cml_1.5"] + ([] if pd else ["tail_fe_0.7", "tail_fe_1.5"])
            for key in tails:
                if abs(point[key] / UNIT_CURRENT - 1) > UNIT_TOLERANCE:
                    failures.append(f"{corner} pd={int(pd)}: {key} {point[key] * 1e3:.4f} mA")
            if pd and point["vbfe"] > 0.01:
                failures.append(f"{corner}: vbfe {point['vbfe']:.3f} V with pd high")
            if point["vce_on"] > VCE_MAX:
                failures.append(f"{corner} pd={int(pd)}: Vce {point['vce_on']:.3f} V")
            if point["vcb_off"] is not None and point["vcb_off"] > VCB_MAX:
                failures.append(f"{corner} pd={int(pd)}: Vcb {point['vcb_off']:.3f} V")
            if max(point["lv_bias"], point["lv_dac"]) > LV_MAX:
                failures.append(f"{corner} pd={int(pd)}: lv terminals {max(point['lv_bias'], point['lv_dac']):.3f} V")
        shift = points[corner, True]["vbcml"] - points[corner, False]["vbcml"]
        log(f"{corner:8} vbcml moves {shift * 1e3:+.2f} mV with pd")

    log("")
    log("dac sweep, band 0 and 1, codes 0 to 255")
    log(f"{'corner':8} {'band':>4} {'code 0 mA':>9} {'128 mA':>7} {'255 mA':>7} {'span':>5} "
        f"{'min step %':>10} {'max step %':>10} {'ictl V max':>10}")
    for corner in DAC_CORNERS:
        currents, voltages = dac_sweep(corner)
        for band in (0, 1):
            values = currents[band]
            low, high = step_figures(values)
            log(f"{corner:8} {band:>4} {values[0] * 1e3:9.4f} {values[128] * 1e3:7.4f} "
                f"{values[255] * 1e3:7.4f} {values[255] / values[0]:5.2f} {low * 100:10.4f} "
                f"{high * 100:10.4f} {max(voltages[band]):10.3f}")
            if low <= 0:
                failures.append(f"{corner} band {band}: not monotonic, step {low * 100:.4f} %")
            if high > STEP_MAX:
                failures.append(f"{corner} band {band}: step {high * 100:.4f} %")
        overlap = currents[1][0] <= currents[0][255]
        log(f"{corner:8} bands overlap: {'yes' if overlap else 'no'} "
            f"(band 1 code 0 {currents[1][0] * 1e3:.4f} mA, band 0 code 255 {currents[0][255] * 1e3:.4f} mA)")
        if not overlap:
            failures.append(f"{corner}: bands do not overlap")

    log("")
    if failures:
        log("FAILED")
        for failure in failures:
            log(f"  {failure}")
        return 1
    log("passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
