"""Lane measurements on simulated waveforms."""

import re

import numpy as np


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError(f"time and signal must be equal 1-D arrays of 2 or more points, not {t.shape} and {v.shape}")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise ValueError("waveform has NaN or infinite values")
    if (np.diff(t) < 0).any():
        raise ValueError("time axis goes back")
    return t, v


def _sorted_times(times, what):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not np.isfinite(times).all() or (np.diff(times) < 0).any():
        raise ValueError(f"{what} must be finite times in increasing order")
    return times


def crossings(t, v, level, direction):
    """Times at which v passes level in the given direction ('rise' or 'fall'), interpolated."""
    t, v = _waveform(t, v)
    if direction == "rise":
        index = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    elif direction == "fall":
        index = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    else:
        raise ValueError(f"direction {direction!r} is neither 'rise' nor 'fall'")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def decisions(t, v, times, threshold):
    """Bits of v at the given times: 1 above threshold, 0 below."""
    t, v = _waveform(t, v)
    times = np.asarray(times, dtype=float)
    if not np.isfinite(times).all() or (times < t[0]).any() or (times > t[-1]).any():
        raise ValueError("decision times fall outside the waveform")
    return (np.interp(times, t, v) > threshold).astype(np.uint8)


def sampler_bits(clock_edges, outputs, delay, hold=1e-9, threshold=0.0):
    """(edge time, bit) of every sampler, merged in time order.

    clock_edges[k] holds sampler k's rising clock edges and outputs[k] its output as (t, v).
    Each bit is read delay after its edge, so delay must lie inside the hold time. Edges whose read
    time is past the end of the run are left out.
    """
    if len(clock_edges) != len(outputs) or not outputs:
        raise ValueError(f"{len(clock_edges)} clock edge lists for {len(outputs)} sampler outputs")
    if not 0 < delay < hold:
        raise ValueError(f"read delay {delay} is outside the hold time {hold}")

    merged = []
    for k, (edges, (t, v)) in enumerate(zip(clock_edges, outputs)):
        edges = _sorted_times(edges, f"clock edges of sampler {k}")
        edges = edges[edges + delay <= t[-1]]
        bits = decisions(t, v, edges + delay, threshold)
        merged.extend(zip(edges.tolist(), bits.tolist()))
    if not merged:
        raise ValueError("no sampler has a clock edge inside the run")
    merged.sort()
    return merged


def align_and_count(received, sent, skip, least_bits):
    """(errors, bits compared, offset) at the alignment with the fewest errors.

    received[j] is compared with sent[j + offset], and only sent bits from index skip on count.
    Alignments that compare fewer than least_bits are not considered. Of two alignments with equal
    errors, the one that compares more bits wins.
    """
    received = np.asarray(received)
    sent = np.asarray(sent)
    for name, bits in (("received", received), ("sent", sent)):
        if bits.ndim != 1 or not np.isin(bits, (0, 1)).all():
            raise ValueError(f"{name} bits must be a sequence of 0 and 1")

    best = None
    for offset in range(skip - len(received) + 1, len(sent)):
        first = max(0, skip - offset)
        last = min(len(received), len(sent) - offset)
        compared = last - first
        if compared < least_bits:
            continue
        errors = int(np.count_nonzero(received[first:last] != sent[first + offset:last + offset]))
        if best is None or (errors, -compared) < (best[0], -best[1]):
            best = (errors, compared, offset)
    if best is None:
        raise ValueError(f"no alignment compares {least_bits} bits "
                         f"({len(received)} received, {len(sent) - skip} sent after the preamble)")
    return best


def energy_pj_bit(t, supplies, t_start, t_stop, bit_rate):
    """Energy per bit in pJ from the mean power of each (current, voltage, scale) supply.

    The current is ngspice's through the supply source, negative while the source delivers power.
    """
    if not supplies:
        raise ValueError("no supply given")
    t = np.asarray(t, dtype=float)
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"window {t_start} to {t_stop} is not inside the run {t[0]} to {t[-1]}")
    if bit_rate <= 0:
        raise ValueError(f"bit rate {bit_rate} is not positive")

    # Integrate on the window, with its ends interpolated
    inside = (t > t_start) & (t < t_stop)
    grid = np.concatenate([[t_start], t[inside], [t_stop]])
    total = 0.0
    for k, (current, voltage, scale) in enumerate(supplies):
        current = np.broadcast_to(np.asarray(current, dtype=float), t.shape)
        voltage = np.broadcast_to(np.asarray(voltage, dtype=float), t.shape)
        _, power = _waveform(t, -current * voltage)
        samples = np.interp(grid, t, power)
        mean = np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (t_stop - t_start)
        if mean <= 0 or scale <= 0:
            raise ValueError(f"supply {k} delivers {mean:.4g} W with scale {scale}, so check the current's sign")
        total += scale * mean
    return total / bit_rate * 1e12


def pulse_widths_ui(t, v_diff, ui):
    """Width in UI of every positive pulse of a differential signal, between its zero crossings."""
    t, v = _waveform(t, v_diff)
    if v[0] > 0:
        raise ValueError(f"signal is already high at {t[0]:.4e} s, so the first pulse has no start")
    rises = crossings(t, v, 0.0, "rise")
    falls = crossings(t, v, 0.0, "fall")
    if len(rises) == 0:
        raise ValueError("no positive pulse in the window")
    if len(falls) < len(rises):
        raise ValueError(f"pulse starting at {rises[-1]:.4e} s has no end in the window")
    return (falls[:len(rises)] - rises) / ui


def _vce_extreme(t, hbts, on_vbe, sign):
    """(value, name, time) of the Vce that minimises sign * Vce over every conducting HBT."""
    if not hbts:
        raise ValueError("no HBT given")
    best = None
    for name, vc, vb, ve in hbts:
        _, vc = _waveform(t, vc)
        _, vb = _waveform(t, vb)
        _, ve = _waveform(t, ve)
        on = np.flatnonzero(vb - ve > on_vbe)
        if len(on) == 0:
            continue
        vce = vc[on] - ve[on]
        k = np.argmin(sign * vce)
        if best is None or sign * vce[k] < sign * best[0]:
            best = (float(vce[k]), name, float(t[on[k]]))
    if best is None:
        raise ValueError(f"no HBT conducts (Vbe above {on_vbe} V) in the run")
    return best


def least_vce(t, hbts, on_vbe=0.6):
    """(Vce, HBT name, time) of the least Vce of any HBT while it conducts, from (name, vc, vb, ve) arrays."""
    return _vce_extreme(t, hbts, on_vbe, 1.0)


def largest_vce(t, hbts, on_vbe=0.6):
    """(Vce, HBT name, time) of the largest Vce of any HBT while it conducts."""
    return _vce_extreme(t, hbts, on_vbe, -1.0)


def capture_margin(clock_edges, data_change_times):
    """(setup, hold): the least time from a data change to the next capture edge, and from an edge to the next change.

    Edges with no change before them (or after them) give no setup (or hold) figure.
    """
    edges = _sorted_times(clock_edges, "capture edges")
    changes = _sorted_times(data_change_times, "data change times")
    if len(edges) == 0 or len(changes) == 0:
        raise ValueError(f"{len(edges)} capture edges and {len(changes)} data changes")

    # A change exactly at an edge counts as before it, so it leaves zero setup
    before = np.searchsorted(changes, edges, side="right") - 1
    after = before + 1
    setups = edges[before >= 0] - changes[before[before >= 0]]
    holds = changes[after[after < len(changes)]] - edges[after < len(changes)]
    if len(setups) == 0 or len(holds) == 0:
        raise ValueError("data never changes on both sides of a capture edge")
    return float(setups.min()), float(holds.min())


# Kit cells that are leaves of the hierarchy
KIT_CELLS = frozenset({
    "npn13g2", "npn13g2l", "npn13g2v", "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos",
    "sg13_hv_pmos", "rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim", "bondpad",
})


def _logical_lines(text):
    """Lines with comments dropped, continuations joined and everything lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = re.split(r"\s\$|;|//", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _tokens(line):
    """Whitespace-separated tokens, with k = v joined and braces or quotes kept whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"(?:\{[^}]*\}|'[^']*'|[^\s{}'])+", line)


def _parse_netlist(text):
    """Subcircuits as {name: (ports, instance lines)}, the top-level instances and the global nets."""
    cells = {}
    top = []
    nets = {"0", "gnd"}
    current = None
    in_control = False
    for line in _logical_lines(text):
        tokens = _tokens(line)
        keyword = tokens[0]
        if keyword in (".control", ".endc"):
            in_control = keyword == ".control"
        elif in_control:
            continue
        elif keyword == ".subckt":
            if current is not None:
                raise ValueError(f"nested .subckt {tokens[1]} inside {current}")
            current = tokens[1]
            if current in cells:
                raise ValueError(f"subckt {current} is defined twice")
            ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
            cells[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            current = None
        elif keyword == ".global":
            nets.update(tokens[1:])
        elif keyword.startswith("x"):
            (top if current is None else cells[current][1]).append(tokens)
    if current is not None:
        raise ValueError(f"subckt {current} has no .ends")
    return cells, top, nets


def _instance(tokens):
    """(name, nets, cell) of an X line."""
    words = [token for token in tokens if "=" not in token and token != "params:"]
    if len(words) < 2:
        raise ValueError(f"instance line {' '.join(tokens)!r} has no subckt name")
    return words[0], words[1:-1], words[-1]


def hbt_nodes(netlist, top, devices=("npn13g2",), kit_cells=KIT_CELLS):
    """(name, c, b, e) of every HBT inside the top-level instance top, in ngspice's flat names.

    An inner net n of instance x2 inside x1 is x1.x2.n, a port takes its parent's net and a global
    net keeps its own name (gnd is ground, 0). Any cell that is neither defined nor a kit cell raises.
    """
    cells, top_instances, global_nets = _parse_netlist(netlist)
    top = top.lower()
    found = [tokens for tokens in top_instances if tokens[0] == top]
    if len(found) != 1:
        raise ValueError(f"{len(found)} top-level instances named {top}")

    devices = {device.lower() for device in devices}
    hbts = []

    def walk(tokens, prefix, parent_net):
        name, nets, cell = _instance(tokens)
        path = prefix + name
        nets = [parent_net(net) for net in nets]
        if cell in devices:
            if len(nets) < 3:
                raise ValueError(f"{path} has {len(nets)} pins")
            hbts.append((path, nets[0], nets[1], nets[2]))
            return
        if cell not in cells:
            if cell in kit_cells:
                return
            raise ValueError(f"{path} uses subckt {cell}, which is not in the netlist")
        ports, body = cells[cell]
        if len(ports) != len(nets):
            raise ValueError(f"{path} connects {len(nets)} nets to {cell}, which has {len(ports)} ports")
        port_net = dict(zip(ports, nets))

        def inner_net(net):
            if net in global_nets:
                return "0" if net == "gnd" else net
            return port_net.get(net, f"{path}.{net}")

        for child in body:
            walk(child, path + ".", inner_net)

    walk(found[0], "", lambda net: "0" if net == "gnd" else net)
    if not hbts:
        raise ValueError(f"no {'/'.join(devices)} inside {top}")
    return hbts


def eye_opening(t, signal, bits, start, window_ui=0.55, ui=62.5e-12, steps=64, max_latency_ui=48):
    """(height, width in UI, window centre delay) of a differential NRZ eye.

    Bit n of bits is sent from start + n UI and seen after an unknown latency. For each delay on a
    grid of UI/steps the inner eye is the least sample of the ones less the greatest of the zeros.
    The height is held over the whole window at its best position, and the width is the longest run
    of delays with an open inner eye.
    """
    t, signal = _waveform(t, signal)
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a sequence of 0 and 1")
    if len(bits) < 16 or bits.min() == bits.max():
        raise ValueError("the eye needs at least 16 bits holding both values")
    if not 0 < window_ui < 1:
        raise ValueError(f"window of {window_ui} UI is not inside one UI")
    delays = np.arange(0, max_latency_ui * steps) * ui / steps
    sample_times = start + np.arange(len(bits)) * ui
    if sample_times[0] < t[0] or sample_times[-1] + delays[-1] > t[-1]:
        raise ValueError("the waveform does not cover every bit at every delay")
    ones = np.empty(len(delays))
    zeros = np.empty(len(delays))
    for k, delay in enumerate(delays):
        values = np.interp(sample_times + delay, t, signal)
        ones[k] = values[bits == 1].min()
        zeros[k] = values[bits == 0].max()
    inner = ones - zeros

    # Hold the opening over the window
    span = int(round(window_ui * steps))
    held = np.array([ones[k:k + span + 1].min() - zeros[k:k + span + 1].max()
                     for k in range(len(delays) - span)])
    height = float(held.max())

    # Centre the window in the run of starts within 1 mV of the best
    best = int(np.argmax(held))
    first = last = best
    while first > 0 and held[first - 1] >= height - 1e-3:
        first -= 1
    while last < len(held) - 1 and held[last + 1] >= height - 1e-3:
        last += 1
    centre = float(delays[(first + last) // 2] + window_ui * ui / 2)

    # Find the widest open run
    width = run = 0
    for value in inner:
        run = run + 1 if value > 0 else 0
        width = max(width, run)
    return height, width / steps, centre


def held_fraction(t, q, edges, bits, start, stop):
    """Least share of its own swing that a sampler output keeps while it holds a decided bit.

    Bit k is decided at edges[k]. Over start to stop after each edge, the output times the bit's
    sign is compared with the median magnitude of the output at the decisions.
    """
    t, q = _waveform(t, q)
    edges = _sorted_times(edges, "clock edges")[: len(bits)]
    bits = np.asarray(bits)
    if len(bits) == 0 or len(edges) != len(bits) or not np.isin(bits, (0, 1)).all():
        raise ValueError(f"{len(bits)} bits for {len(edges)} clock edges")
    if not 0 <= start < stop:
        raise ValueError(f"hold window {start} to {stop} is empty")
    signs = np.where(bits == 1, 1.0, -1.0)
    swing = float(np.median(np.abs(np.interp(edges + (start + stop) / 2, t, q))))
    if swing <= 0:
        raise ValueError("the sampler output has no swing")
    least = None
    for edge, sign in zip(edges, signs):
        inside = (t >= edge + start) & (t <= edge + stop)
        if edge + stop > t[-1] or not inside.any():
            continue
        value = float(np.min(sign * q[inside])) / swing
        least = value if least is None else min(least, value)
    if least is None:
        raise ValueError("no hold window lies inside the waveform")
    return least


def extra_transitions(t, v, threshold, edges, bits, after):
    """Transitions of a CMOS output beyond one for each change of its decided bits.

    Between each decision edge and the next, the output must cross once if the bit changed and
    never if it did not. The count adds up every crossing too many or too few, from after on.
    """
    t, v = _waveform(t, v)
    edges = _sorted_times(edges, "clock edges")[: len(bits)]
    bits = np.asarray(bits)
    if len(bits) < 2 or len(edges) != len(bits) or not np.isin(bits, (0, 1)).all():
        raise ValueError(f"{len(bits)} bits for {len(edges)} clock edges")
    changes = np.sort(np.concatenate([crossings(t, v, threshold, "rise"), crossings(t, v, threshold, "fall")]))
    count = 0
    for k in range(1, len(bits) - 1):
        if edges[k] < after:
            continue
        seen = np.count_nonzero((changes > edges[k]) & (changes <= edges[k + 1]))
        count += abs(int(seen) - int(bits[k] != bits[k - 1]))
    return count
