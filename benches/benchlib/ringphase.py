"""Ring reset and sampling phase measurements."""

import numpy as np


def _times(times, what):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not np.isfinite(times).all() or (np.diff(times) < 0).any():
        raise ValueError(f"{what} must be finite times in increasing order")
    return times


def first_after(times, start, stop=None, what="edge"):
    """First of the sorted times after start, which must come before stop when stop is given."""
    times = _times(times, what)
    later = times[times > start]
    if len(later) == 0 or (stop is not None and later[0] > stop):
        window = f"between {start:.4e} and {stop:.4e} s" if stop is not None else f"after {start:.4e} s"
        raise ValueError(f"no {what} {window}")
    return float(later[0])


def ring_frequency(rises, falls, start, stop):
    """Frequency from the period of every stage output, each direction on its own, between start and stop.

    A stage's rise-to-rise and fall-to-fall spacings hold no duty-cycle error, so every spacing
    whose two crossings lie in the window counts once.
    """
    if len(rises) != len(falls) or not len(rises):
        raise ValueError(f"{len(rises)} stages of rising crossings but {len(falls)} of falling ones")
    periods = []
    for stage in range(len(rises)):
        for direction, edges in (("rise", rises[stage]), ("fall", falls[stage])):
            edges = _times(edges, f"stage {stage} {direction} crossings")
            edges = edges[(edges >= start) & (edges <= stop)]
            periods.extend(np.diff(edges))
    if len(periods) < 4:
        raise ValueError(f"{len(periods)} stage periods between {start:.4e} and {stop:.4e} s, 4 or more needed")
    return 1.0 / float(np.mean(periods))


def first_response(reset, rises, falls, ui):
    """The stage output crossing that comes first after a reset rises, and the one after it.

    rises and falls hold the rising and falling output crossings of each stage. Returns the
    stage, its direction ('rise' or 'fall'), its time, e1 in UI from the reset and the spacing s1
    in seconds to the next crossing of any stage.
    """
    if len(rises) != len(falls):
        raise ValueError(f"{len(rises)} stages of rising crossings but {len(falls)} of falling ones")
    crossings = []
    for stage in range(len(rises)):
        for direction, edges in (("rise", rises[stage]), ("fall", falls[stage])):
            edges = _times(edges, f"stage {stage} {direction} crossings")
            crossings.extend((float(t), stage, direction) for t in edges[edges > reset][:2])
    if len(crossings) < 2:
        raise ValueError(f"fewer than two stage crossings after the reset at {reset:.4e} s")
    crossings.sort()
    (first, stage, direction), (second, _, _) = crossings[0], crossings[1]
    return stage, direction, first, (first - reset) / ui, second - first


def sample_phases(first_phase, start, data_edges, clock_rises, count, ui):
    """Phase in UI of each of count samples, against the data edge that started the run.

    The first sample is the first rise of clock first_phase after start, and the others are the
    rises of every phase that follow it. data_edges holds the data edge at each phase's own sampler
    pins. The n-th sample gives its time from the data edge less n UI. Returns (phase index, n,
    phase) for each sample in time order.
    """
    if len(data_edges) != len(clock_rises):
        raise ValueError(f"{len(data_edges)} data edges for {len(clock_rises)} clock phases")
    first = first_after(clock_rises[first_phase], start, what=f"phase {first_phase} clock rise")
    samples = []
    for phase, rises in enumerate(clock_rises):
        rises = _times(rises, f"phase {phase} clock rises")
        samples.extend((float(t), phase) for t in rises[rises >= first][:count])
    samples.sort()
    if len(samples) < count:
        raise ValueError(f"{len(samples)} clock rises from {first:.4e} s, {count} needed")
    result = []
    for n, (t, phase) in enumerate(samples[:count]):
        if not np.isfinite(data_edges[phase]):
            raise ValueError(f"no data edge for phase {phase}")
        result.append((phase, n, (t - data_edges[phase]) / ui - n))
    return result


def spacing_deviation(clock_rises, start, stop, ui):
    """Largest distance in UI from 1 UI of the spacing from each phase's rise to the next phase's.

    Phases are taken in order, the last one wrapping to the first, over the rises of phase 0
    between start and stop.
    """
    phases = [_times(rises, f"phase {k} clock rises") for k, rises in enumerate(clock_rises)]
    anchors = phases[0][(phases[0] >= start) & (phases[0] <= stop)]
    if len(anchors) < 2:
        raise ValueError(f"{len(anchors)} rises of phase 0 between {start:.4e} and {stop:.4e} s, 2 or more needed")
    worst = 0.0
    for anchor in anchors[:-1]:
        previous = anchor
        for k in list(range(1, len(phases))) + [0]:
            following = first_after(phases[k], previous, previous + 2 * ui, f"phase {k} rise")
            worst = max(worst, abs((following - previous) / ui - 1.0))
            previous = following
    return worst


def extreme(values, labels, largest):
    """The smallest (or largest) value and its label, the first one on a tie."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0 or len(values) != len(labels) or not np.isfinite(values).all():
        raise ValueError("values must be a non-empty finite list with one label each")
    index = int(np.argmax(values) if largest else np.argmin(values))
    return float(values[index]), labels[index]
