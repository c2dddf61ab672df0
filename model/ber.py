"""Statistical error rate"""

from dataclasses import dataclass

import numpy as np
from scipy.special import log_ndtr, ndtri

from model.ring import GatedRing

UI = 62.5e-12
RANDOM_JITTER_S = 0.6e-12
FREQUENCY_ERROR_PCT = 0.5
SJ_PHASES = 16
LOG10_FLOOR = -30.0
TOLERANCE_STEPS = 20
TOLERANCE_CAP_UIPP = 2.0

# The pattern is laid out four times and the third copy is judged, so that every reset that
# samples it has a reset before it.
PERIODS = 4
MIDDLE = 2


def q_function(x):
    return np.exp(log_ndtr(-np.asarray(x, dtype=float)))


def tail(margin, sigma):
    """Q(margin / sigma), with a deterministic margin when sigma is zero."""
    margin = np.asarray(margin, dtype=float)
    sigma = np.broadcast_to(np.asarray(sigma, dtype=float), margin.shape)
    safe = np.where(sigma > 0, sigma, 1.0)
    return np.where(sigma > 0, q_function(margin / safe), (margin <= 0).astype(float))


def rising_gaps(bits):
    """Spacing in UI between successive rising edges of the repeated pattern."""
    bits = np.asarray(bits)
    rises = np.flatnonzero((bits == 1) & (np.roll(bits, 1) == 0))
    if len(rises) == 0:
        raise ValueError("the pattern has no rising edge to reset the ring")
    return np.diff(np.append(rises, rises[0] + len(bits)))


@dataclass(frozen=True)
class Conditions:
    rj_rms_s: float = RANDOM_JITTER_S
    sj_uipp: float = 0.0
    sj_hz: float = 100e6
    freq_err_pct: float = FREQUENCY_ERROR_PCT
    both_signs: bool = True
    sj_phases: int = SJ_PHASES
    ui: float = UI

    def __post_init__(self):
        values = [self.rj_rms_s, self.sj_uipp, self.sj_hz, self.freq_err_pct, self.ui]
        if not np.isfinite(values).all() or self.rj_rms_s < 0 or self.sj_uipp < 0 or self.sj_hz <= 0:
            raise ValueError(f"bad jitter conditions: {values}")
        if self.ui <= 0 or int(self.sj_phases) != self.sj_phases or self.sj_phases < 1:
            raise ValueError(f"bad ui {self.ui} or SJ phase count {self.sj_phases}")

    def errors(self):
        if self.both_signs and self.freq_err_pct != 0:
            return (abs(self.freq_err_pct), -abs(self.freq_err_pct))
        return (self.freq_err_pct,)

    def phases(self):
        count = self.sj_phases if self.sj_uipp > 0 else 1
        return 2 * np.pi * np.arange(count) / count

    def text(self, pattern, sj=None):
        errors = " and ".join(f"{e:+.3g} %" for e in self.errors())
        if sj is None:
            sj = (f"SJ {self.sj_uipp:.4g} UIpp at {self.sj_hz / 1e6:.4g} MHz, rate averaged over "
                  f"{len(self.phases())} SJ phases" if self.sj_uipp > 0 else "no SJ")
        worse = ", the worse kept" if len(self.errors()) > 1 else ""
        return (f"random jitter {self.rj_rms_s * 1e12:.3g} ps rms per edge, {sj}, ring frequency error "
                f"{errors}{worse}, {pattern}")


@dataclass
class BerResult:
    ber: float
    freq_err_pct: float
    per_error: dict
    worst_bit: dict
    budget_ui: dict
    assumptions: str

    @property
    def log10(self):
        return float(max(np.log10(self.ber), LOG10_FLOOR)) if self.ber > 0 else LOG10_FLOOR

    def summary(self):
        budget = ", ".join(f"{name} {value:.3f}" for name, value in self.budget_ui.items())
        return (f"estimated BER {self.ber:.3g} (log10 {self.log10:.2f}) at {self.freq_err_pct:+.3g} % "
                f"with {self.assumptions}. Worst bit {self.worst_bit['n']} after its reset, "
                f"{self.worst_bit['side']} side, budget (UI) {budget}")


class Pattern:
    """The repeated pattern, its crossings and the sampler, laid out over PERIODS periods."""

    def __init__(self, bits, crossings, sampler, ui):
        bits = np.asarray(bits)
        if bits.ndim != 1 or len(bits) < 2 or not np.isin(bits, (0, 1)).all():
            raise ValueError("bits must be a sequence of 0 and 1")
        if crossings.bits != len(bits):
            raise ValueError(f"crossings of a {crossings.bits}-bit pattern for {len(bits)} bits")
        changes = np.flatnonzero(bits != np.roll(bits, 1))
        if not np.array_equal(np.sort(crossings.boundary), changes):
            raise ValueError("the crossings do not match the data changes of the pattern")
        self.bits = bits
        self.count = len(bits)
        self.ui = ui
        self.sampler = sampler
        self.gaps = rising_gaps(bits)

        # Data changes over every period, in bit order
        order = np.argsort(crossings.boundary)
        periods = np.arange(PERIODS)[:, None] * self.count
        self.change_bit = (crossings.boundary[order][None, :] + periods).ravel()
        self.change_deviation = np.tile(crossings.deviation[order], PERIODS)
        self.change_rising = np.tile(crossings.rising[order], PERIODS)
        self.change_slope = np.tile(crossings.slope[order], PERIODS)
        self.latency = crossings.latency
        self.dcd = crossings.dcd

        # Bits of the middle period and the changes around them
        self.bit = np.arange(MIDDLE * self.count, (MIDDLE + 1) * self.count)
        self.value = bits[self.bit % self.count]
        self.left = np.searchsorted(self.change_bit, self.bit, side="right") - 1
        self.right = self.left + 1
        rising = np.flatnonzero(self.change_rising)
        self.rise_change = rising
        self.owner = rising[np.searchsorted(self.change_bit[rising], self.bit, side="right") - 1]
        self.n = self.bit - self.change_bit[self.owner] + 1

    def change_times(self, ddj=True, sj_uipp=0.0, sj_hz=1.0, theta=0.0):
        nominal = self.change_bit * self.ui
        times = nominal + self.latency + (self.change_deviation if ddj else 0.0)
        return times + sj_uipp * self.ui / 2 * np.sin(2 * np.pi * sj_hz * nominal + theta)

    def margins(self, law, stage_delay_ui, ddj=True, threshold=True, aperture=True,
                sj_uipp=0.0, sj_hz=1.0, theta=0.0):
        """(left, right) margins (s) of every middle-period bit, and the phase slope of its reset."""
        ring = GatedRing(law, stage_delay_ui)
        times = self.change_times(ddj, sj_uipp, sj_hz, theta)
        rises = self.rise_change
        instants = ring.instants_by_index(times[rises], self.change_bit[rises], PERIODS * self.count, self.ui)
        sample = instants[self.bit]

        # Move each transition to the worst threshold for the bit through its slope
        shift = np.zeros(len(self.bit))
        if threshold:
            level = np.where(self.value == 1, self.sampler.threshold_for(1), self.sampler.threshold_for(0))
            shift_left = level / self.change_slope[self.left]
            shift_right = level / self.change_slope[self.right]
        else:
            shift_left = shift_right = shift
        half_aperture = self.sampler.aperture_s / 2 if aperture else 0.0
        left = sample - (times[self.left] + shift_left) - half_aperture
        right = (times[self.right] + shift_right) - sample - half_aperture

        # Phase slope of the owning reset against its own edge
        x = ring.edge_offsets(times[rises], self.change_bit[rises], self.ui)
        owner_index = np.searchsorted(rises, self.owner)
        return left, right, law.slope(x[owner_index])

    def sigmas(self, rj_rms_s, slope):
        """rms of the left and right margins from the random jitter of the transition and the resets.

        A sample moves by (1 + slope) of its own reset's jitter and by -slope of the reset before.
        A one's left transition is its own reset, so only the slope part of that jitter is left.
        """
        independent = rj_rms_s * np.sqrt(1 + (1 + slope) ** 2 + slope ** 2)
        own = rj_rms_s * np.sqrt(2) * np.abs(slope)
        return np.where(self.value == 1, own, independent), independent

    def pattern_text(self):
        return (f"{self.count}-bit pattern repeated, rising edges up to {self.gaps.max()} UI apart, "
                f"duty-cycle distortion {self.dcd / self.ui:+.4f} UI")


def probabilities(pattern, law, conditions, freq_err_pct):
    """Error probability of every middle-period bit, averaged over the SJ phase, and its two sides."""
    stage_delay = 1 / (1 + freq_err_pct / 100)
    left_sum = np.zeros(pattern.count)
    right_sum = np.zeros(pattern.count)
    for theta in conditions.phases():
        left, right, slope = pattern.margins(law, stage_delay, sj_uipp=conditions.sj_uipp,
                                             sj_hz=conditions.sj_hz, theta=theta)
        sigma_left, sigma_right = pattern.sigmas(conditions.rj_rms_s, slope)
        left_sum += tail(left, sigma_left)
        right_sum += tail(right, sigma_right)
    count = len(conditions.phases())
    return left_sum / count, right_sum / count


def budget(pattern, law, conditions, freq_err_pct, index, side, target):
    """Margin (UI) lost to each effect in turn on one side of one bit."""
    pick = 0 if side == "left" else 1

    def margin(**options):
        return pattern.margins(law, options.pop("stage_delay", 1.0), **options)[pick][index] / pattern.ui

    stage_delay = 1 / (1 + freq_err_pct / 100)
    ideal = margin(ddj=False, threshold=False, aperture=False)
    with_error = margin(stage_delay=stage_delay, ddj=False, threshold=False, aperture=False)
    with_ddj = margin(stage_delay=stage_delay, threshold=False, aperture=False)
    with_threshold = margin(stage_delay=stage_delay, aperture=False)
    with_aperture = margin(stage_delay=stage_delay)
    with_sj = min(margin(stage_delay=stage_delay, sj_uipp=conditions.sj_uipp, sj_hz=conditions.sj_hz, theta=theta)
                  for theta in conditions.phases())
    _, _, slope = pattern.margins(law, stage_delay)
    sigma = pattern.sigmas(conditions.rj_rms_s, slope)[pick][index] / pattern.ui
    return {
        "static_phase": 0.5 - ideal,
        "frequency_error": ideal - with_error,
        "data_dependent": with_error - with_ddj,
        "threshold": with_ddj - with_threshold,
        "aperture": with_threshold - with_aperture,
        "sj": with_aperture - with_sj,
        "rj": float(-ndtri(target)) * sigma,
        "dcd": abs(pattern.dcd) / pattern.ui,
        "remaining": with_sj - float(-ndtri(target)) * sigma,
    }


def ber(bits, crossings, ring, sampler, rj_rms_s=RANDOM_JITTER_S, sj_uipp=0.0, sj_hz=100e6,
        freq_err_pct=FREQUENCY_ERROR_PCT, both_signs=True, sj_phases=SJ_PHASES, ui=UI, target=1e-12):
    """Estimated bit error rate of the repeated pattern, with its budget and assumptions.

    ring is a GatedRing (or a PhaseLaw) whose phase law is used, and its stage delay is set by each
    frequency error in turn. target only sets the random-jitter line of the budget.
    """
    law = getattr(ring, "law", ring)
    conditions = Conditions(rj_rms_s, sj_uipp, sj_hz, freq_err_pct, both_signs, sj_phases, ui)
    pattern = Pattern(bits, crossings, sampler, ui)

    per_error = {}
    worst = None
    for error in conditions.errors():
        left, right = probabilities(pattern, law, conditions, error)
        rate = float(np.minimum(left + right, 1.0).mean())
        per_error[error] = rate
        if worst is None or rate > worst[0]:
            worst = (rate, error, left, right)
    rate, error, left, right = worst

    # Budget of the bit and side with the largest error probability
    sides = np.stack([left, right])
    pick, index = np.unravel_index(int(np.argmax(sides)), sides.shape)
    if sides.max() == 0:
        # Every bit is clean, so take the side with the least margin
        margins = np.stack(pattern.margins(law, 1 / (1 + error / 100))[:2])
        pick, index = np.unravel_index(int(np.argmin(margins)), margins.shape)
    side = ("left", "right")[pick]
    worst_bit = {"bit": int(pattern.bit[index] % pattern.count), "n": int(pattern.n[index]), "side": side,
                 "value": int(pattern.value[index])}
    return BerResult(rate, error, per_error, worst_bit,
                     budget(pattern, law, conditions, error, index, side, target),
                     conditions.text(pattern.pattern_text()))


@dataclass
class Tolerance:
    sj_uipp: float
    sj_hz: float
    lower_bound: bool
    fails_without_sj: bool
    ber: float
    target: float
    steps: int
    assumptions: str

    def summary(self):
        if self.fails_without_sj:
            found = "0 UIpp (the estimate misses the target with no SJ)"
        elif self.lower_bound:
            found = f"at least {self.sj_uipp:.3f} UIpp (the search cap)"
        else:
            found = f"{self.sj_uipp:.3f} UIpp"
        return (f"SJ tolerated at {self.sj_hz / 1e6:.4g} MHz: {found}, estimated BER {self.ber:.3g} against "
                f"{self.target:.0e}, {self.steps} bisection steps, {self.assumptions}")


def jitter_tolerance(f_sj, bits, crossings, ring, sampler, target=1e-12, rj_rms_s=RANDOM_JITTER_S,
                     freq_err_pct=FREQUENCY_ERROR_PCT, both_signs=True, sj_phases=SJ_PHASES, ui=UI,
                     steps=TOLERANCE_STEPS, cap_uipp=TOLERANCE_CAP_UIPP):
    """Largest SJ amplitude (UIpp) at f_sj whose estimated BER stays at or below target."""
    if not (0 < target < 1) or int(steps) != steps or steps < 1 or not cap_uipp > 0:
        raise ValueError(f"bad search: target {target}, steps {steps}, cap {cap_uipp}")

    def rate(amplitude):
        return ber(bits, crossings, ring, sampler, rj_rms_s, amplitude, f_sj, freq_err_pct, both_signs,
                   sj_phases, ui, target)

    clean = rate(0.0)
    text = Conditions(rj_rms_s, 0.0, f_sj, freq_err_pct, both_signs, sj_phases, ui).text(
        Pattern(bits, crossings, sampler, ui).pattern_text(), f"rate averaged over {sj_phases} SJ phases")
    if clean.ber > target:
        return Tolerance(0.0, f_sj, False, True, clean.ber, target, 0, text)
    top = rate(cap_uipp)
    if top.ber <= target:
        return Tolerance(cap_uipp, f_sj, True, False, top.ber, target, 0, text)

    # Bisect with a fixed count of steps, keeping the passing end
    low, high, passing = 0.0, cap_uipp, clean.ber
    for _ in range(int(steps)):
        middle = (low + high) / 2
        found = rate(middle).ber
        if found <= target:
            low, passing = middle, found
        else:
            high = middle
    return Tolerance(low, f_sj, False, False, passing, target, int(steps), text)


def ber_table(freq_err_pct_grid, bits, crossings, ring, sampler, rj_rms_s=RANDOM_JITTER_S, sj_uipp=0.0,
              sj_hz=100e6, ui=UI):
    """(log10 BER at each signed frequency error of the grid, clamped at -30, and the assumptions)."""
    grid = np.asarray(freq_err_pct_grid, dtype=float)
    if grid.ndim != 1 or len(grid) < 2 or not np.isfinite(grid).all() or (np.diff(grid) <= 0).any():
        raise ValueError("the frequency error grid must be two or more finite, increasing values")
    results = [ber(bits, crossings, ring, sampler, rj_rms_s, sj_uipp, sj_hz, error, False, ui=ui) for error in grid]
    conditions = Conditions(rj_rms_s, sj_uipp, sj_hz, 0.0, False, SJ_PHASES, ui)
    text = conditions.text(Pattern(bits, crossings, sampler, ui).pattern_text()).replace(
        "ring frequency error +0 %", "ring frequency error at each grid point")
    return [result.log10 for result in results], text
