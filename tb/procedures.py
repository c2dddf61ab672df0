"""Training, idle and wake procedures shared by the testbench and the training entry."""

from bench import CLEAN, CONTROL, ENABLE, IDLE, TARGET_COUNT, centre_of_longest, first_clean_run, now_ns
from plant import NOMINAL_HZ
from model.ring import BANDS, CODES

TRAIN_CYCLES = 40000
FREQ_LIMIT_PCT = 0.3
COUNT_LIMIT = 6


def reachable(plant):
    """True when some code of any band counts within the time-out limit of 2,048."""
    return any(abs(plant.frequency(band, code) / NOMINAL_HZ - 1.0) * TARGET_COUNT <= COUNT_LIMIT
               for band in BANDS for code in range(CODES))


def nearest_code(plant):
    """Band and code nearest 1 GHz over every band."""
    options = [(abs(plant.error_pct(plant.frequency(band, code))), band, code)
               for band in BANDS for code in range(CODES)]
    _, band, code = min(options)
    return band, code


def window_count(plant, band, code, **conditions):
    """Edges of one window at a band and code, 2,048 at 1 GHz."""
    return plant.frequency(band, code, **conditions) / NOMINAL_HZ * TARGET_COUNT


async def track_until_settled(lane, max_windows=160):
    """Let idle tracking run until three windows in a row count within 3 of the target."""
    start = len(lane.windows())
    for _ in range(max_windows):
        seen = len(lane.windows())
        if not await lane.wait_for(lambda: len(lane.windows()) > seen, 2000):
            return False
        counts = [event["count"] for event in lane.windows()[start:]]
        if len(counts) >= 3 and all(abs(count - TARGET_COUNT) <= 3 for count in counts[-3:]):
            return True
    return False


async def check_training(lane, checks, plant, line_during_facq):
    """Train at one corner and check the acquisition, the boost search and the ready state."""
    expect_timeout = not reachable(plant)
    checks.log.info("corner %s, 1 GHz %s", plant.corner, "out of reach" if expect_timeout else "in reach")
    finished = await lane.train(line_during_facq=line_during_facq, cycles=TRAIN_CYCLES)
    checks.check("training finished", finished, lane.state_name())
    status = await lane.status()
    codes = await lane.codes()
    counts = await lane.counts()
    frequency = plant.frequency(codes["band"], codes["code"])
    error = plant.error_pct(frequency)
    detail = f"band {codes['band']} code {codes['code']} count {counts['best']} error {error:+.3f} %"

    if expect_timeout:
        checks.check("facq_timeout raised where 1 GHz is out of reach", status["facq_timeout"] == 1, detail)
        checks.check("sequence halted in FAIL", status["state"] == "FAIL", status["state"])
        checks.check("ready stays low", status["ready"] == 0 and int(lane.dut.ready.value) == 0)
        return status, codes, counts

    checks.check("reached READY", status["state"] == "READY" and int(lane.dut.ready.value) == 1, status)
    checks.check("count within 6 of 2048", abs(counts["best"] - TARGET_COUNT) <= COUNT_LIMIT, detail)
    checks.check("frequency within 0.3 % at the chosen code", abs(error) <= FREQ_LIMIT_PCT, detail)
    band, code = plant.tuning.code_for(NOMINAL_HZ)
    checks.check("band and code of the search rule", codes["band"] == band and abs(codes["code"] - code) <= 1,
                 f"{detail}, model band {band} code {code}, code 255 counts "
                 + ", ".join(f"{window_count(plant, each, CODES - 1):.0f}" for each in BANDS))
    checks.check("no time-out flag", not (status["facq_timeout"] or status["clk_dead"] or status["ctle_timeout"]
                                          or status["seq_timeout"]), status)
    return status, codes, counts


async def check_boost_search(lane, checks, plant, codes):
    clean = await lane.read(CLEAN) & 0xFF
    error = plant.error_pct(plant.frequency(codes["band"], codes["code"]))
    for boost in range(8):
        level = plant.log10_ber(boost, error)
        measured = clean >> boost & 1
        if level <= -9:
            checks.check(f"boost {boost} measured clean", measured == 1, f"log10 BER {level:.1f}")
        elif level >= -3.5:
            checks.check(f"boost {boost} measured with errors", measured == 0, f"log10 BER {level:.1f}")
    checks.check("boost is the centre of the longest clean run", codes["boost"] == centre_of_longest(clean),
                 f"boost {codes['boost']} clean map {clean:08b}")
    level = plant.log10_ber(codes["boost"], error)
    checks.check("chosen boost clean in the plant", level <= -12, f"log10 BER {level:.1f}")


async def check_clean_words(lane, checks, pattern="prbs7", run=64):
    clean, errors, words = await lane.clean_words(pattern, run=run)
    checks.check(f"{run} error-free words on word128", clean, f"{len(lane.records)} words watched")
    checks.check("checker counted no error", errors == 0, f"{errors} errors over {words} words")
    checks.check(f"checker covered at least {run} words", words >= run, f"{words} words")


async def idle_and_wake(lane, checks, plant):
    """Idle, move vcc and temperature, wake, and return the wake time in ns (None if never clean)."""
    codes = await lane.codes()
    await lane.write(CONTROL, ENABLE | IDLE)
    idle = await lane.wait_for(lambda: lane.state_name() == "IDLE", 100)
    idle_since = now_ns()
    checks.check("entered IDLE", idle, lane.state_name())
    checks.check("idle powers down and holds rst_en low", int(lane.dut.pd.value) == 1
                 and int(lane.dut.rst_en.value) == 0)

    # Raise vcc by 5 %, then temperature by 50 C
    steps = (("vcc +5 %", {"vcc_pct": 5.0}), ("temperature +50 C", {"temp_c": 50.0}))
    for label, change in steps:
        lane.set_conditions(**change)
        before = lane.free_frequency()
        first = len(lane.windows())
        settled = await track_until_settled(lane)
        after = lane.free_frequency()
        checks.check(f"idle tracking settled after {label}", settled,
                     f"after {len(lane.windows()) - first} windows")
        checks.check(f"frequency within 0.3 % after {label}", abs(plant.error_pct(after)) <= FREQ_LIMIT_PCT,
                     f"{plant.error_pct(before):+.3f} % before tracking, {plant.error_pct(after):+.3f} % after, "
                     f"code {lane.controls['dac']}")

    held = await lane.codes()
    checks.check("boost kept in idle", held["boost"] == codes["boost"], f"{codes} then {held}")

    # Wake and time the first of 64 error-free words
    return await wake(lane, idle_since)


async def wake(lane, idle_since):
    """Clear the idle bit and return the time to the first of 64 error-free words (None if never) and whether
    any training state was entered since idle_since."""
    lane.start_monitor("prbs7")
    left = await lane.write(CONTROL, ENABLE)
    await lane.wait_for(lambda: first_clean_run(lane.records) is not None, 400, step=8)
    lane.stop_monitor()
    start = first_clean_run(lane.records)
    wake_ns = None if start is None else lane.records[start][0] - left
    retrained = any(name in ("OFF", "BIAS", "FACQ", "CTLE") for name in lane.visited(idle_since))
    return wake_ns, retrained


