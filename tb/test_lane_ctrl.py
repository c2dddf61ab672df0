"""Lane logic testbench cases."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles, Timer

from bench import (BOOST_FORCE, CLEAN, CLEAR, CONTROL, ENABLE, ERRORS, FREQ_FORCE, IDLE, LOOPBACK, OVERRIDE,
                   PRBS31, TARGET_COUNT, WORDS, Checks, Lane, centre_of_longest, now_ns, pack, reference_bits)
from model.ring import BANDS, CODES
from plant import NOMINAL_HZ, Plant
from procedures import (COUNT_LIMIT, FREQ_LIMIT_PCT, TRAIN_CYCLES, check_boost_search, check_clean_words,
                        check_training, idle_and_wake, nearest_code, track_until_settled, wake, window_count)

WAKE_LIMIT_NS = 512.0
LOSS_CYCLES = 1000
CTLE_SETTLE_CYCLES = 16
CTLE_MEASURE = 4
CTLE_SETTLE = 1
FACQ_LIMIT_CYCLES = 32768
CROSSING_WINDOWS = 11
OUTPUTS = ("band", "dac", "boost", "pd", "rst_en", "clr", "rstb", "clk_word", "word128", "rdata", "ready")


def load_plant(corner):
    return Plant.load(Path(os.environ["LOGIC_CASES"]) / f"plant_{corner}.json")


def plant_with_bands(band_code_hz, source):
    """The tt plant with its ring bands replaced, band_code_hz as in a plant file."""
    data = json.loads((Path(os.environ["LOGIC_CASES"]) / "plant_tt.json").read_text())
    data["ring"]["band_code_hz"] = {str(band): [list(point) for point in points]
                                    for band, points in band_code_hz.items()}
    return Plant(data, source=source)


def slow_end_plant(band, slow_end_hz):
    """The tt plant scaled so that code 255 of band runs at slow_end_hz."""
    base = load_plant("tt")
    return base.scaled(slow_end_hz / base.frequency(band, 255))


async def training_case(dut, corner, case, line_during_facq):
    checks = Checks(case, dut._log)
    plant = load_plant(corner)
    lane = Lane(dut, plant, seed=11)
    await lane.start()
    status, codes, _ = await check_training(lane, checks, plant, line_during_facq)
    if status["state"] == "READY":
        await check_boost_search(lane, checks, plant, codes)
        await check_clean_words(lane, checks)
    checks.finish()


# Case 1, training at each corner with a quiet line during acquisition
@cocotb.test()
async def case1_tt(dut):
    await training_case(dut, "tt", "case1_tt", line_during_facq=False)


@cocotb.test()
async def case1_ss_hot(dut):
    await training_case(dut, "ss_hot", "case1_ss_hot", line_during_facq=False)


@cocotb.test()
async def case1_ss_cold(dut):
    await training_case(dut, "ss_cold", "case1_ss_cold", line_during_facq=False)


@cocotb.test()
async def case1_ff_cold(dut):
    await training_case(dut, "ff_cold", "case1_ff_cold", line_during_facq=False)


# Case 2, PRBS7 on the line during acquisition, where data edges would pull a counting ring
@cocotb.test()
async def case2_tt(dut):
    await training_case(dut, "tt", "case2_tt", line_during_facq=True)


@cocotb.test()
async def case2_ss_hot(dut):
    await training_case(dut, "ss_hot", "case2_ss_hot", line_during_facq=True)


# Case 3, a ring that misses 1 GHz on either side, and a dead clk250
async def out_of_range_case(dut, case, factor, kept, figure=False):
    checks = Checks(case, dut._log)
    plant = load_plant("tt").scaled(factor)
    band, code = kept
    dut._log.info("tt ring x %.2f, band %d code %d at %.4f GHz", factor, band, code,
                  plant.frequency(band, code) / 1e9)
    checks.check("no code of any band within 6 counts", not any(
        abs(window_count(plant, each, value) - TARGET_COUNT) <= COUNT_LIMIT for each in BANDS for value in
        range(CODES)))
    lane = Lane(dut, plant, seed=13)
    await lane.start()
    finished = await lane.train(line_during_facq=False, cycles=TRAIN_CYCLES)
    status = await lane.status()
    codes = await lane.codes()
    checks.check("training finished", finished, lane.state_name())
    checks.check("facq_timeout raised", status["facq_timeout"] == 1, status)
    checks.check("clk_dead stays low", status["clk_dead"] == 0, status)
    checks.check("sequence halted in FAIL", status["state"] == "FAIL", status["state"])
    checks.check(f"band {band} code {code} kept", codes["band"] == band and codes["code"] == code, codes)
    checks.check("ready stays low", int(dut.ready.value) == 0)
    if figure:
        checks.figure("timeout_flagged", 1 if status["facq_timeout"] == 1 else 0)
    checks.finish()


@cocotb.test()
async def case3_out_of_range(dut):
    # Scale the tt ring so that its slowest code runs 5 % fast, whatever the recorded plant
    factor = 1.05 * NOMINAL_HZ / load_plant("tt").frequency(3, 255)
    await out_of_range_case(dut, "case3_out_of_range", factor, kept=(3, 255), figure=True)


@cocotb.test()
async def case3_out_of_range_slow(dut):
    await out_of_range_case(dut, "case3_out_of_range_slow", 0.62, kept=(0, 0))


@cocotb.test()
async def case3_dead_clock(dut):
    checks = Checks("case3_dead_clock", dut._log)
    lane = Lane(dut, load_plant("tt"), seed=17)
    lane.kill_clock()
    await lane.start()
    finished = await lane.train(line_during_facq=False, cycles=3000)
    status = await lane.status()
    checks.check("halted within 3,000 cycles", finished, lane.state_name())
    checks.check("clk_dead raised", status["clk_dead"] == 1, status)
    checks.check("sequence halted in FAIL", status["state"] == "FAIL", status["state"])
    checks.check("front end powered down", int(dut.pd.value) == 1 and int(dut.rst_en.value) == 0)
    checks.finish()


# Case 4, PRBS31 generator and checker over more than 2^16 bits
@cocotb.test()
async def case4_prbs31(dut):
    checks = Checks("case4_prbs31", dut._log)
    plant = load_plant("tt")
    lane = Lane(dut, plant, seed=19)
    await lane.start()
    band, code = nearest_code(plant)
    await lane.write(OVERRIDE, FREQ_FORCE | BOOST_FORCE | 2 << 16 | band << 8 | code)
    lane.set_pattern("prbs31")
    await lane.write(CONTROL, ENABLE | PRBS31)
    ready = await lane.wait_for(lambda: lane.state_name() == "READY", 2000)
    checks.check("forced codes reach READY without a search", ready and "FACQ" not in lane.visited()
                 and "CTLE" not in lane.visited(), lane.visited())
    aligned = await lane.wait_for(lambda: int(lane.probe("u_check.aligned").value) == 1, 2000)
    checks.check("checker aligned on the line", aligned)

    # Check the line for 520 words with no error
    dut._log.info("checking PRBS31 from the line")
    await lane.write(CONTROL, ENABLE | PRBS31 | CLEAR)
    lane.start_monitor("prbs31")
    await lane.wait_for(lambda: len(lane.records) >= 530, 4000)
    lane.stop_monitor()
    errors, words = await lane.read(ERRORS), await lane.read(WORDS)
    checks.check("line PRBS31 counted clean", errors == 0 and words >= 512, f"{errors} errors over {words} words")
    mismatches = sum(count for _, count in lane.records[1:])
    checks.check("word128 follows PRBS31", mismatches == 0, f"{mismatches} mismatches over "
                 f"{len(lane.records) - 1} words")

    # Inject 1 to 3 errors into every tenth word64
    dut._log.info("injecting errors at known bits")
    await lane.write(CONTROL, ENABLE | PRBS31 | CLEAR)
    await lane.cycles(16)
    masks = []
    for index in range(1100):
        mask = 0
        if index % 10 == 3:
            for bit in range(1 + index // 10 % 3):
                mask |= 1 << ((7 * index + 23 * bit) % 64)
        masks.append(mask)
    lane.injected = 0
    lane.injections.extend(masks)
    await lane.wait_for(lambda: not lane.injections, 4000)
    await lane.cycles(64)
    errors, words = await lane.read(ERRORS), await lane.read(WORDS)
    injected = sum(mask.bit_count() for mask in masks)
    checks.check("all injected errors were sent", lane.injected == injected, f"{lane.injected} of {injected}")
    checks.check("checker counts the injected errors", errors == injected and words >= 512,
                 f"{errors} counted, {injected} injected, {words} words")

    # Corrupt two words and expect the checker to realign
    lane.injections.extend([0xFFFF0000FFFF0000, 0x0F0F0F0F0F0F0F0F, 0x3333CCCC3333CCCC, 0xFF00FF00FF00FF00])
    await lane.wait_for(lambda: not lane.injections, 200)
    await lane.write(CONTROL, ENABLE | PRBS31 | CLEAR)
    await lane.cycles(400)
    errors, words = await lane.read(ERRORS), await lane.read(WORDS)
    aligned = int(lane.probe("u_check.aligned").value) == 1
    checks.check("checker realigned after a corrupted word", aligned and errors == 0 and words >= 300,
                 f"{errors} errors over {words} words")

    # Capture the generator in loopback and compare it with PRBS31 from the seed
    dut._log.info("checking the generator in loopback")
    generated = []
    word = lane.probe("u_gen.word")

    async def capture():
        while True:
            await word.value_change
            generated.append(int(word.value))

    capture_task = cocotb.start_soon(capture())
    await lane.write(CONTROL, ENABLE | PRBS31 | LOOPBACK)
    await lane.wait_for(lambda: len(generated) >= 600, 4000)
    capture_task.cancel()
    reference = reference_bits("prbs31", 128 * 600)
    expected = [pack(reference[128 * index:128 * index + 128]) for index in range(600)]
    matches = generated[:600] == expected
    checks.check("generator matches PRBS31 over 76,800 bits", matches,
                 f"{len(generated)} words captured")

    await lane.write(CONTROL, ENABLE | PRBS31 | LOOPBACK | CLEAR)
    await lane.cycles(1200)
    errors, words = await lane.read(ERRORS), await lane.read(WORDS)
    checks.check("loopback counted clean", errors == 0 and words >= 512 and int(lane.probe("u_check.aligned").value),
                 f"{errors} errors over {words} words")
    checks.finish()


# Case 5, idle tracking of a supply and temperature change, then wake
@cocotb.test()
async def case5_idle_wake(dut):
    checks = Checks("case5_idle_wake", dut._log)
    plant = load_plant("tt")
    lane = Lane(dut, plant, seed=23)
    await lane.start()
    status, codes, _ = await check_training(lane, checks, plant, line_during_facq=True)
    if status["state"] == "READY":
        wake_ns, retrained = await idle_and_wake(lane, checks, plant)
        checks.check("error-free within 512 ns of leaving idle", wake_ns is not None and wake_ns <= WAKE_LIMIT_NS,
                     f"wake {wake_ns} ns")
        checks.check("no retraining", not retrained, lane.visited())
        checks.check("READY after wake", lane.state_name() == "READY", lane.state_name())
    checks.finish()


# Case 6, every output known under reset, with and without clk250
def unknown_bits(dut, seen):
    for name in OUTPUTS:
        text = str(getattr(dut, name).value)
        for position, bit in enumerate(reversed(text)):
            if bit not in "01":
                seen.add((name, position))


async def sample_outputs(dut, seen, count):
    for index in range(count):
        dut.addr.value = index % 8
        await Timer(4, unit="ns")
        unknown_bits(dut, seen)


async def reset_case(dut, case, clock_running):
    checks = Checks(case, dut._log)
    lane = Lane(dut, load_plant("tt"), seed=29)
    lane.force_clock = clock_running
    dut.rst_n.value = 0
    dut.word64.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.we.value = 0
    dut.clk250_half_fs.value = 2000000
    dut.clk250_run.value = int(clock_running)
    seen = set()
    await Timer(1, unit="ns")
    unknown_bits(dut, seen)

    # Sample with reset held, then released
    dut._log.info("reset held, clk250 %s", "running" if clock_running else "stopped")
    await sample_outputs(dut, seen, 100)
    dut.rst_n.value = 1
    dut._log.info("reset released")
    await sample_outputs(dut, seen, 100)
    if not clock_running:
        dut.clk250_run.value = 1
        dut._log.info("clk250 started")
        await sample_outputs(dut, seen, 100)

    # Assert reset again while the sequence runs
    await lane.write(CONTROL, ENABLE)
    await ClockCycles(dut.ref_clk, 200)
    dut.rst_n.value = 0
    await Timer(20, unit="ns")
    unknown_bits(dut, seen)
    values = {name: getattr(dut, name).value for name in ("pd", "clr", "rst_en", "rstb", "band", "dac", "boost",
                                                          "ready")}
    expected = {"pd": 1, "clr": 1, "rst_en": 0, "rstb": 0, "band": 0, "dac": 128, "boost": 0, "ready": 0}
    checks.check("reset values while reset is asserted", all(values[name].is_resolvable and
                                                            int(values[name]) == expected[name]
                                                            for name in expected), values)
    checks.check("every output bit known", not seen, sorted(seen)[:8])
    checks.figure("reset_unknowns", len(seen))
    checks.finish()


@cocotb.test()
async def case6_reset_running(dut):
    await reset_case(dut, "case6_reset_running", clock_running=True)


@cocotb.test()
async def case6_reset_stopped(dut):
    await reset_case(dut, "case6_reset_stopped", clock_running=False)


# Case 7, a stopped clk250 after training and flags left from an aborted training
async def trained_lane(dut, plant, seed):
    lane = Lane(dut, plant, seed=seed)
    await lane.start()
    await lane.train(line_during_facq=False, cycles=TRAIN_CYCLES)
    return lane


async def check_clock_loss(lane, checks):
    halted = await lane.wait_for(lambda: lane.state_name() == "FAIL", LOSS_CYCLES)
    checks.check(f"FAIL within {LOSS_CYCLES} cycles of the clock stopping", halted, lane.state_name())
    await lane.cycles(100)
    status = await lane.status()
    checks.check("clk_dead raised", status["clk_dead"] == 1, status)
    checks.check("ready low", status["ready"] == 0 and int(lane.dut.ready.value) == 0, status)
    checks.check("aligned cleared", status["aligned"] == 0, status)
    checks.check("front end powered down", int(lane.dut.pd.value) == 1 and int(lane.dut.rst_en.value) == 0)


@cocotb.test()
async def case7_dead_in_ready(dut):
    checks = Checks("case7_dead_in_ready", dut._log)
    lane = await trained_lane(dut, load_plant("tt"), seed=5)
    await lane.cycles(400)
    checks.check("reached READY", lane.state_name() == "READY", lane.state_name())
    dut._log.info("stopping clk250 in READY")
    lane.kill_clock()
    await check_clock_loss(lane, checks)
    checks.finish()


@cocotb.test()
async def case7_dead_in_ctle(dut):
    checks = Checks("case7_dead_in_ctle", dut._log)
    plant = load_plant("tt")
    lane = Lane(dut, plant, seed=7)
    await lane.start()
    boost = lane.probe("u_ctle.boost")

    # Stop clk250 while the search measures boost 5
    async def stop_at_boost_5():
        while not (lane.state_name() == "CTLE" and int(boost.value) == 5):
            await ClockCycles(dut.ref_clk, 1)
        dut._log.info("stopping clk250 in CTLE at boost 5")
        lane.kill_clock()

    cocotb.start_soon(stop_at_boost_5())
    await lane.train(line_during_facq=False, cycles=TRAIN_CYCLES)
    checks.check("READY never reached", "READY" not in lane.visited(), lane.visited())
    await check_clock_loss(lane, checks)
    pins = []
    for _ in range(10):
        await lane.cycles(500)
        pins.append(int(dut.boost.value))
    checks.check("boost pins held in FAIL", all(pin == 5 for pin in pins), pins)
    checks.finish()


@cocotb.test()
async def case7_stale_flags(dut):
    checks = Checks("case7_stale_flags", dut._log)
    plant = load_plant("tt")
    lane = Lane(dut, plant, seed=3)
    await lane.start()

    # Abort a training in its second window
    lane.set_pattern("prbs7")
    await lane.write(CONTROL, ENABLE)
    await lane.wait_for(lambda: lane.state_name() == "FACQ", 500, step=1)
    await lane.cycles(1500)
    dut._log.info("clearing enable during acquisition")
    await lane.write(CONTROL, 0)
    await lane.cycles(1500)

    # Retrain with forced codes, then idle and wake
    band, code = nearest_code(plant)
    await lane.write(OVERRIDE, FREQ_FORCE | BOOST_FORCE | 2 << 16 | band << 8 | code)
    await lane.write(CONTROL, ENABLE)
    ready = await lane.wait_for(lambda: lane.state_name() == "READY", 3000)
    status = await lane.status()
    checks.check("forced codes reach READY", ready, lane.state_name())
    checks.check("no flag left from the aborted training", not (status["clk_dead"] or status["facq_timeout"]),
                 status)
    await lane.write(CONTROL, ENABLE | IDLE)
    await lane.cycles(2000)
    checks.check("IDLE held", lane.state_name() == "IDLE", lane.visited())
    await lane.write(CONTROL, ENABLE)
    awake = await lane.wait_for(lambda: lane.state_name() == "READY", 200)
    checks.check("READY after wake", awake and int(dut.ready.value) == 1, lane.visited())
    checks.finish()


# Case 8, idle tracking across a band end, at the end of the range, and with a coarse step
class CrossingWatch:
    """Start and end times of every idle crossing."""

    def __init__(self, lane):
        self.lane = lane
        self.spans = []
        self.flag = lane.probe("u_facq.crossing")
        cocotb.start_soon(self._watch())

    async def _watch(self):
        while True:
            await self.flag.value_change
            if int(self.flag.value):
                self.spans.append([now_ns(), None])
            elif self.spans:
                self.spans[-1][1] = now_ns()

    def windows(self, span):
        start, end = span
        return [event for event in self.lane.windows() if event["t_ns"] > start and (end is None or
                                                                                     event["t_ns"] < end)]

    def after(self, span):
        return [event for event in self.lane.windows() if event["t_ns"] > span[1]]


async def crossing_case(dut, case, plant, trained_band, temp_c, next_band):
    """Train, idle, move the temperature until tracking crosses to next_band, then wake."""
    checks = Checks(case, dut._log)
    lane = await trained_lane(dut, plant, seed=9)
    codes = await lane.codes()
    checks.check(f"trained in band {trained_band}", lane.state_name() == "READY" and codes["band"] == trained_band,
                 codes)
    watch = CrossingWatch(lane)
    await lane.write(CONTROL, ENABLE | IDLE)
    idle_since = now_ns()
    lane.set_conditions(temp_c=temp_c)
    end_code = 255 if next_band > trained_band else 0
    equal_current = plant.error_pct(plant.frequency(next_band, end_code, temp_c=temp_c))
    dut._log.info("temperature %+.0f C in idle: band %d code %d at %+.3f %%, band %d code %d at %+.3f %%", temp_c,
                  trained_band, end_code, plant.error_pct(plant.frequency(trained_band, end_code, temp_c=temp_c)),
                  next_band, end_code, equal_current)
    settled = await track_until_settled(lane)

    # Settle again once the crossing has ended, because its own search can pass three windows near
    # the target while it still runs
    if watch.spans and watch.spans[-1][1] is None:
        ended = await lane.wait_for(lambda: watch.spans[-1][1] is not None, 40000)
        settled = ended and await track_until_settled(lane)
    band, code = lane.applied
    error = plant.error_pct(lane.free_frequency())
    nearest = plant.tuning.nearest_code(next_band, NOMINAL_HZ / (1 + plant.tuning.temp_pct_per_c * temp_c / 100))
    detail = f"band {band} code {code}, ring {error:+.3f} %, nearest code {nearest}"
    checks.check("tracking settled", settled, detail)
    checks.check(f"crossed to band {next_band} at the code of equal frequency",
                 band == next_band and abs(code - nearest) <= 1,
                 f"{detail}, code {end_code} of equal DAC current at {equal_current:+.2f} %")
    checks.check("frequency within 0.3 % after the crossing", abs(error) <= FREQ_LIMIT_PCT, detail)
    spans = [span for span in watch.spans if span[1] is not None]
    checks.check("exactly one crossing", len(watch.spans) == 1 and len(spans) == 1, watch.spans)
    if spans:
        windows = watch.windows(spans[0])
        after = watch.after(spans[0])
        checks.check(f"crossing within {CROSSING_WINDOWS} windows", len(windows) <= CROSSING_WINDOWS,
                     f"{len(windows)} windows, {spans[0][1] - spans[0][0]:.0f} ns: "
                     + " ".join(f"{event['code']}:{event['count']}" for event in windows))
        checks.check("first window after the crossing within 6 counts", bool(after) and
                     abs(after[0]["count"] - TARGET_COUNT) <= COUNT_LIMIT,
                     after[0] if after else "no window")
    status = await lane.status()
    checks.check("range_end low", status["range_end"] == 0 and status["state"] == "IDLE", status)

    wake_ns, retrained = await wake(lane, idle_since)
    checks.check("error-free within 512 ns of leaving idle", wake_ns is not None and wake_ns <= WAKE_LIMIT_NS,
                 f"wake {wake_ns} ns")
    checks.check("no retraining", not retrained, lane.visited(idle_since))
    checks.check("READY after wake", lane.state_name() == "READY" and int(dut.ready.value) == 1, lane.state_name())
    checks.finish()


@cocotb.test()
async def case8_cross_slower(dut):
    plant = slow_end_plant(2, 0.950e9)
    await crossing_case(dut, "case8_cross_slower", plant, trained_band=2, temp_c=-78.0, next_band=3)


@cocotb.test()
async def case8_cross_faster(dut):
    plant = plant_with_bands({0: [(0, 1.300e9), (255, 0.960e9)], 1: [(0, 1.006e9), (255, 0.760e9)],
                              2: [(0, 0.905e9), (255, 0.684e9)], 3: [(0, 0.815e9), (255, 0.616e9)]},
                             "tt plant with band 1 code 0 at 1.006 GHz")
    await crossing_case(dut, "case8_cross_faster", plant, trained_band=1, temp_c=12.0, next_band=0)


@cocotb.test()
async def case8_wake_in_crossing(dut):
    checks = Checks("case8_wake_in_crossing", dut._log)
    plant = slow_end_plant(2, 0.950e9)
    lane = await trained_lane(dut, plant, seed=25)
    checks.check("trained in band 2", lane.state_name() == "READY" and (await lane.codes())["band"] == 2)
    watch = CrossingWatch(lane)
    await lane.write(CONTROL, ENABLE | IDLE)
    idle_since = now_ns()
    lane.set_conditions(temp_c=-78.0)

    # Wake while the third window of the crossing counts
    started = await lane.wait_for(lambda: len(watch.spans) == 1 and len(watch.windows(watch.spans[0])) >= 2,
                                  80000)
    checks.check("crossing under way", started and watch.spans[0][1] is None and lane.applied[0] == 3,
                 f"{watch.spans}, applied {lane.applied}")
    during = lane.applied
    wake_ns, retrained = await wake(lane, idle_since)
    codes = await lane.codes()
    error = plant.error_pct(lane.free_frequency())
    detail = f"band {codes['band']} code {codes['code']}, ring {error:+.3f} %, at band 3 code {during[1]} before"
    checks.check("band 2 code 255 restored", codes["band"] == 2 and codes["code"] == 255, detail)
    checks.check("ring within the lock range at wake", plant.locks(lane.free_frequency()), detail)
    checks.check("error-free within 512 ns of leaving idle", wake_ns is not None and wake_ns <= WAKE_LIMIT_NS,
                 f"wake {wake_ns} ns")
    checks.check("no retraining", not retrained, lane.visited(idle_since))
    checks.check("READY after wake", lane.state_name() == "READY" and int(dut.ready.value) == 1, lane.state_name())
    checks.check("crossing ended by the wake", len(watch.spans) == 1 and watch.spans[0][1] is not None, watch.spans)
    checks.finish()


@cocotb.test()
async def case8_cross_gap(dut):
    checks = Checks("case8_cross_gap", dut._log)
    scaled = slow_end_plant(2, 0.950e9).tuning
    bands = {band: [tuple(point) for point in scaled.points[band]] for band in range(3)}
    bands[3] = [(0, 0.80e9), (255, 0.60e9)]
    plant = plant_with_bands(bands, "tt plant scaled, band 3 below 1 GHz at every code")
    lane = await trained_lane(dut, plant, seed=27)
    checks.check("trained in band 2", lane.state_name() == "READY" and (await lane.codes())["band"] == 2)
    watch = CrossingWatch(lane)
    await lane.write(CONTROL, ENABLE | IDLE)
    lane.set_conditions(temp_c=-78.0)
    halted = await lane.wait_for(lambda: lane.state_name() == "FAIL", 80000)
    status = await lane.status()
    codes = await lane.codes()
    checks.check("FAIL when the crossing finds no code", halted, lane.state_name())
    checks.check("range_end raised", status["range_end"] == 1, status)
    checks.check("band 2 code 255 kept", codes["band"] == 2 and codes["code"] == 255, codes)
    checks.check("one crossing, ended", len(watch.spans) == 1 and watch.spans[0][1] is not None, watch.spans)
    await lane.write(CONTROL, ENABLE)
    await lane.cycles(200)
    checks.check("ready stays low after the idle bit clears", int(dut.ready.value) == 0 and
                 lane.state_name() == "FAIL", lane.state_name())
    checks.finish()


@cocotb.test()
async def case8_range_end(dut):
    checks = Checks("case8_range_end", dut._log)
    plant = slow_end_plant(3, 0.950e9)
    lane = await trained_lane(dut, plant, seed=21)
    codes = await lane.codes()
    checks.check("trained in band 3", lane.state_name() == "READY" and codes["band"] == 3, codes)

    # Cool the die until band 3 code 255 is still fast
    await lane.write(CONTROL, ENABLE | IDLE)
    lane.set_conditions(temp_c=-100.0)
    dut._log.info("cooling by 100 C in idle, band 3 code 255 at %+.3f %%",
                  plant.error_pct(plant.frequency(3, 255, temp_c=-100.0)))
    halted = await lane.wait_for(lambda: lane.state_name() == "FAIL", 80000)
    status = await lane.status()
    codes = await lane.codes()
    checks.check("FAIL at the end of the range", halted, lane.state_name())
    checks.check("range_end raised", status["range_end"] == 1, status)
    checks.check("code held at band 3 code 255", codes["band"] == 3 and codes["code"] == 255, codes)
    await lane.write(CONTROL, ENABLE)
    await lane.cycles(200)
    checks.check("ready stays low after the idle bit clears", int(dut.ready.value) == 0 and
                 lane.state_name() == "FAIL", lane.state_name())
    checks.finish()


@cocotb.test()
async def case8_coarse_step(dut):
    checks = Checks("case8_coarse_step", dut._log)

    # Make band 0 step 7.6 counts a code, with code 229 at 2,050.6 counts
    slope_hz = 3.9e6
    anchor_hz = NOMINAL_HZ * 2050.6 / TARGET_COUNT
    fast, slow = anchor_hz + 229 * slope_hz, anchor_hz - 26 * slope_hz
    plant = plant_with_bands({band: [(0, fast * factor), (255, slow * factor)]
                              for band, factor in enumerate((1.00, 0.90, 0.81, 0.73))},
                             "tt plant with a coarse band 0 step")
    lane = await trained_lane(dut, plant, seed=11)
    codes = await lane.codes()
    checks.check("trained at band 0 code 229", codes["band"] == 0 and codes["code"] == 229, codes)
    await lane.write(CONTROL, ENABLE | IDLE)
    first = len(lane.windows())
    await lane.wait_for(lambda: len(lane.windows()) >= first + 10, 20000)
    windows = [(event["code"], event["count"]) for event in lane.windows()[first:]]
    checks.check("tracking holds the nearer code", len(windows) >= 10 and all(code == 229 for code, _ in
                                                                                windows[-7:]), windows)
    checks.finish()


# Case 9, acquisition far too fast, the boost search's budget and end, and the counter clear
@cocotb.test()
async def case9_far_fast(dut):
    checks = Checks("case9_far_fast", dut._log)
    lane = await trained_lane(dut, load_plant("tt").scaled(12.0), seed=13)
    status = await lane.status()
    codes = await lane.codes()
    counts = [event["count"] for event in lane.windows()]
    checks.check("facq_timeout raised", status["facq_timeout"] == 1 and status["state"] == "FAIL", status)
    checks.check("slowest code kept", codes["band"] == 3 and codes["code"] == 255, codes)
    checks.check("fourteen windows, four bands and code 255 measured once in the neighbour step",
                 len(counts) == 14, counts)
    checks.check("clk_dead stays low", status["clk_dead"] == 0, status)
    checks.finish()


@cocotb.test()
async def case9_ctle_budget(dut):
    checks = Checks("case9_ctle_budget", dut._log)
    plant = load_plant("tt")
    lane = Lane(dut, plant, seed=15)
    await lane.start()
    phase = lane.probe("u_ctle.phase")

    # Quiet the line while each code counts, so that every code runs to its count limit
    async def quiet_while_counting():
        quiet = False
        while True:
            await ClockCycles(dut.ref_clk, 1)
            if lane.state_name() != "CTLE":
                continue
            value = int(phase.value)
            if value == CTLE_MEASURE and not quiet:
                lane.set_pattern(None)
                quiet = True
            elif value == CTLE_SETTLE and quiet:
                lane.set_pattern("prbs7")
                quiet = False

    cocotb.start_soon(quiet_while_counting())
    await lane.train(line_during_facq=False, cycles=60000)
    status = await lane.status()
    times = {name: time for time, name in lane.states}
    ctle_cycles = (times.get("FAIL", now_ns()) - times.get("CTLE", 0.0)) / 8.0
    checks.check("ctle_timeout raised, not seq_timeout", status["ctle_timeout"] == 1 and
                 status["seq_timeout"] == 0 and status["state"] == "FAIL", status)
    checks.check("search ran past 12,000 cycles", ctle_cycles > 12000, f"{ctle_cycles:.0f} cycles in CTLE")
    pins = []
    for _ in range(10):
        await lane.cycles(500)
        pins.append(int(dut.boost.value))
    checks.check("boost pins held in FAIL", len(set(pins)) == 1, pins)
    checks.finish()


@cocotb.test()
async def case9_ready_after_confirm(dut):
    checks = Checks("case9_ready_after_confirm", dut._log)
    lane = Lane(dut, load_plant("tt"), seed=19)
    await lane.start()
    changes = []

    # Record the boost pins and ready at every change
    async def watch():
        previous = None
        while True:
            await ClockCycles(dut.ref_clk, 1)
            pins = (int(dut.boost.value), int(dut.ready.value))
            if pins != previous:
                changes.append((now_ns(), pins))
                previous = pins

    cocotb.start_soon(watch())
    await lane.train(line_during_facq=False, cycles=TRAIN_CYCLES)
    status = await lane.status()
    clean = await lane.read(CLEAN) & 0xFF
    rise = next((index for index, (_, pins) in enumerate(changes) if pins[1] == 1), None)
    checks.check("reached READY", rise is not None and status["state"] == "READY", status)
    if rise is not None:
        steps = [changes[index][0] for index in range(1, rise + 1) if changes[index][1][0] != changes[index - 1][1][0]]
        last_boost = steps[-1] if steps else changes[0][0]
        gap_cycles = (changes[rise][0] - last_boost) / 8.0
        checks.check(f"ready at least {CTLE_SETTLE_CYCLES} cycles after the last boost change",
                     gap_cycles >= CTLE_SETTLE_CYCLES, f"{gap_cycles:.0f} cycles, {changes[-4:]}")
        checks.check("kept code is the centre of the clean run", changes[rise][1][0] == centre_of_longest(clean),
                     f"boost {changes[rise][1][0]} clean map {clean:08b}")
    checks.check("aligned at READY", status["aligned"] == 1, status)
    checks.finish()


@cocotb.test()
async def case9_clear_keeps_lane(dut):
    checks = Checks("case9_clear_keeps_lane", dut._log)
    lane = await trained_lane(dut, load_plant("tt"), seed=17)
    codes = await lane.codes()
    await lane.cycles(400)
    await lane.write(CONTROL, CLEAR)
    await lane.cycles(10)
    status = await lane.status()
    control = await lane.read(CONTROL)
    words = await lane.read(WORDS)
    checks.check("READY kept", status["state"] == "READY" and int(dut.ready.value) == 1, status)
    checks.check("control bits kept", control == ENABLE, f"control {control:#x}")
    checks.check("codes kept", await lane.codes() == codes, codes)
    checks.check("counters cleared", words < 64 and await lane.read(ERRORS) == 0, f"{words} words")
    checks.finish()


# Case 10, a band search that falls back to the band before
@cocotb.test()
async def case10_band_gap(dut):
    checks = Checks("case10_band_gap", dut._log)
    plant = plant_with_bands({0: [(0, 1.60e9), (255, 1.20e9)], 1: [(0, 1.40e9), (255, 1.05e9)],
                              2: [(0, 1.30e9), (255, 0.97e9)], 3: [(0, 0.985e9), (255, 0.74e9)]},
                             "tt plant with band 3 below 1 GHz and band 2 code 255 at 0.97 GHz")
    band, code = plant.tuning.code_for(NOMINAL_HZ)
    dut._log.info("band 2 code 255 at %.0f counts, band 3 code 0 at %.0f counts, model band %d code %d",
                  window_count(plant, 2, 255), window_count(plant, 3, 0), band, code)
    lane = Lane(dut, plant, seed=31)
    await lane.start()
    finished = await lane.train(line_during_facq=False, cycles=60000)
    status = await lane.status()
    codes = await lane.codes()
    counts = await lane.counts()
    error = plant.error_pct(plant.frequency(codes["band"], codes["code"]))
    detail = f"band {codes['band']} code {codes['code']}, count {counts['best']}, ring {error:+.3f} %"
    windows = [(event["band"], event["code"], event["count"]) for event in lane.windows()]
    times = {name: time for time, name in lane.states}
    facq_cycles = (times.get("CTLE", now_ns()) - times.get("FACQ", 0.0)) / 8.0
    checks.check("reached READY", finished and status["state"] == "READY", status)
    checks.check("fell back to band 2", codes["band"] == 2 and codes["band"] == band and
                 abs(codes["code"] - code) <= 1, f"{detail}, model band {band} code {code}")
    checks.check("count within 6 of 2048", abs(counts["best"] - TARGET_COUNT) <= COUNT_LIMIT, detail)
    checks.check("no time-out flag", not (status["facq_timeout"] or status["seq_timeout"]), status)
    checks.check("twenty-five windows", len(windows) == 25, windows)
    checks.check(f"acquisition within its {FACQ_LIMIT_CYCLES}-cycle time-out", facq_cycles < FACQ_LIMIT_CYCLES,
                 f"{facq_cycles:.0f} cycles")
    checks.finish()
