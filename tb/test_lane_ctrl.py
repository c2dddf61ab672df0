"""Lane logic testbench cases."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles, Timer

from bench import (BOOST_FORCE, CLEAN, CLEAR, CONTROL, ENABLE, ERRORS, FREQ_FORCE, IDLE, LOOPBACK, OVERRIDE,
                   PRBS31, TARGET_COUNT, WORDS, Checks, Lane, centre_of_longest, now_ns, pack, reference_bits)
from plant import NOMINAL_HZ, Plant
from procedures import (FREQ_LIMIT_PCT, TRAIN_CYCLES, check_boost_search, check_clean_words, check_training,
                        idle_and_wake, nearest_code, track_until_settled)

WAKE_LIMIT_NS = 512.0
LOSS_CYCLES = 1000
CTLE_SETTLE_CYCLES = 16
CTLE_MEASURE = 4
CTLE_SETTLE = 1
OUTPUTS = ("band", "dac", "boost", "pd", "rst_en", "clr", "rstb", "clk_word", "word128", "rdata", "ready")


def load_plant(corner):
    return Plant.load(Path(os.environ["LOGIC_CASES"]) / f"plant_{corner}.json")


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


# Case 3, a ring that misses 1 GHz, and a dead clk250
@cocotb.test()
async def case3_out_of_range(dut):
    checks = Checks("case3_out_of_range", dut._log)
    plant = load_plant("tt").scaled(1.15)
    lane = Lane(dut, plant, seed=13)
    await lane.start()
    finished = await lane.train(line_during_facq=False, cycles=TRAIN_CYCLES)
    status = await lane.status()
    codes = await lane.codes()
    checks.check("training finished", finished, lane.state_name())
    checks.check("facq_timeout raised", status["facq_timeout"] == 1, status)
    checks.check("clk_dead stays low", status["clk_dead"] == 0, status)
    checks.check("sequence halted in FAIL", status["state"] == "FAIL", status["state"])
    checks.check("codes kept at the slowest code", codes["band"] == 1 and codes["code"] == 255, codes)
    checks.check("ready stays low", int(dut.ready.value) == 0)
    checks.figure("timeout_flagged", 1 if status["facq_timeout"] == 1 else 0)
    checks.finish()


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


# Case 8, idle tracking across the band ends, at the end of the range, and with a coarse step
async def band_end_case(dut, case, frequency_ghz):
    checks = Checks(case, dut._log)
    base = load_plant("tt")
    plant = base.scaled(frequency_ghz * NOMINAL_HZ / base.frequency(0, 255))
    dut._log.info("band 0 code 255 at %.5f GHz", plant.frequency(0, 255) / 1e9)
    lane = await trained_lane(dut, plant, seed=9)
    codes = await lane.codes()
    checks.check("trained in band 0", lane.state_name() == "READY" and codes["band"] == 0, codes)
    await lane.write(CONTROL, ENABLE | IDLE)
    for temp_c in (-5.0, -10.0, -20.0):
        lane.set_conditions(temp_c=temp_c)
        settled = await track_until_settled(lane)
        error = plant.error_pct(lane.free_frequency())
        band, code = lane.applied
        detail = f"band {band} code {code}, ring {error:+.3f} %"
        checks.check(f"tracking settled at {temp_c:+.0f} C", settled, detail)
        checks.check(f"frequency within 0.3 % at {temp_c:+.0f} C", abs(error) <= FREQ_LIMIT_PCT, detail)
    status = await lane.status()
    checks.check("range_end low", status["range_end"] == 0 and status["state"] == "IDLE", status)
    await lane.write(CONTROL, ENABLE)
    awake = await lane.wait_for(lambda: lane.state_name() == "READY", 200)
    checks.check("READY after wake", awake and int(dut.ready.value) == 1, lane.visited())
    checks.finish()


@cocotb.test()
async def case8_band_end(dut):
    await band_end_case(dut, "case8_band_end", 1.0)


@cocotb.test()
async def case8_band_end_slow(dut):
    await band_end_case(dut, "case8_band_end_slow", 0.9998)


@cocotb.test()
async def case8_range_end(dut):
    checks = Checks("case8_range_end", dut._log)
    plant = load_plant("tt")
    lane = await trained_lane(dut, plant, seed=21)
    checks.check("reached READY", lane.state_name() == "READY", lane.state_name())

    # Cool the die until band 1 code 255 is still fast
    await lane.write(CONTROL, ENABLE | IDLE)
    lane.set_conditions(temp_c=-40.0)
    dut._log.info("cooling by 40 C in idle, band 1 code 255 at %+.3f %%",
                  plant.error_pct(plant.frequency(1, 255, temp_c=-40.0)))
    halted = await lane.wait_for(lambda: lane.state_name() == "FAIL", 40000)
    status = await lane.status()
    codes = await lane.codes()
    checks.check("FAIL at the end of the range", halted, lane.state_name())
    checks.check("range_end raised", status["range_end"] == 1, status)
    checks.check("code held at band 1 code 255", codes["band"] == 1 and codes["code"] == 255, codes)
    await lane.write(CONTROL, ENABLE)
    await lane.cycles(200)
    checks.check("ready stays low after the idle bit clears", int(dut.ready.value) == 0 and
                 lane.state_name() == "FAIL", lane.state_name())
    checks.finish()


@cocotb.test()
async def case8_coarse_step(dut):
    checks = Checks("case8_coarse_step", dut._log)

    # Make band 1 step 8 counts a code, with code 229 at 2,050.6 counts
    data = json.loads((Path(os.environ["LOGIC_CASES"]) / "plant_tt.json").read_text())
    slope_hz = 1.3e6
    anchor_hz = NOMINAL_HZ * 2050.6 / TARGET_COUNT
    data["ring"]["fingers_hz"] = [[512.0, anchor_hz + (1455 - 512) * slope_hz],
                                  [1600.0, anchor_hz - (1600 - 1455) * slope_hz]]
    plant = Plant(data, source="plant_tt.json with a coarse band 1 step")
    lane = await trained_lane(dut, plant, seed=11)
    codes = await lane.codes()
    checks.check("trained at band 1 code 229", codes["band"] == 1 and codes["code"] == 229, codes)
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
    lane = await trained_lane(dut, load_plant("tt").scaled(9.0), seed=13)
    status = await lane.status()
    codes = await lane.codes()
    counts = [event["count"] for event in lane.windows()]
    checks.check("facq_timeout raised", status["facq_timeout"] == 1 and status["state"] == "FAIL", status)
    checks.check("slowest code kept", codes["band"] == 1 and codes["code"] == 255, codes)
    checks.check("eleven windows, code 255 measured once in the neighbour step", len(counts) == 11, counts)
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
