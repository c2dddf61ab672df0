"""Lane testbench driver."""

import collections
import json
import os

import numpy as np

import cocotb
from cocotb.triggers import ClockCycles, Event, FallingEdge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

from benchlib.prbs import prbs7, prbs31
from plant import NOMINAL_HZ

# Register map
CONTROL, OVERRIDE, CODES, STATUS, COUNT, ERRORS, WORDS, CLEAN = range(8)
ENABLE, IDLE, PRBS31, LOOPBACK, CLEAR = 1, 2, 4, 8, 16
FREQ_FORCE, BOOST_FORCE = 1 << 31, 1 << 30

STATES = ["OFF", "BIAS", "FACQ", "CTLE", "READY", "IDLE", "WAKE", "FAIL"]
TARGET_COUNT = 2048

# Phases the trace follows (facq DECIDE, ctle_search NEXT)
FACQ_DECIDE = 4
CTLE_NEXT = 5

PATTERNS = {"prbs7": (7, 6), "prbs31": (31, 28)}
MASK64 = (1 << 64) - 1
MASK128 = (1 << 128) - 1


def now_ns():
    return get_sim_time(unit="ns")


def pack(bits):
    """Bits to an integer, bit 0 first in time."""
    return int.from_bytes(np.packbits(np.asarray(bits, dtype=np.uint8), bitorder="little").tobytes(), "little")


def reference_bits(pattern, count):
    if pattern == "prbs7":
        return prbs7(count)
    if pattern == "prbs31":
        return prbs31(count)
    raise ValueError(f"unknown pattern {pattern}")


class PrbsSource:
    """Consecutive 64-bit words of a PRBS from the all-ones seed."""

    def __init__(self, pattern):
        self.pattern = pattern
        self.position = 0
        if pattern == "prbs7":
            # Keep 127 words, which hold exactly 64 periods, so the stream wraps seamlessly
            bits = prbs7(127 * 64)
            self.words = [pack(bits[64 * index:64 * index + 64]) for index in range(127)]
            self.cyclic = True
        elif pattern == "prbs31":
            self.words = []
            self.state = 0x7FFFFFFF
            self.cyclic = False
        else:
            raise ValueError(f"unknown pattern {pattern}")

    def _extend(self):
        bits = prbs31(64 * 4096, seed=self.state)
        self.words.extend(pack(bits[64 * index:64 * index + 64]) for index in range(4096))
        self.state = pack(bits[-31:][::-1])

    def next_word(self):
        if self.cyclic:
            word = self.words[self.position % 127]
        else:
            if self.position >= len(self.words):
                self._extend()
            word = self.words[self.position]
        self.position += 1
        return word


class WordChecker:
    """Checks 128-bit words against the PRBS recurrence, using the previous word's tail."""

    def __init__(self, pattern):
        self.length, tap = PATTERNS[pattern]
        self.shift = self.length - tap
        self.tail = None

    def check(self, word):
        if self.tail is None:
            self.tail = word >> (128 - self.length)
            return None
        stream = self.tail | (word << self.length)
        mismatch = (word ^ stream ^ (stream >> self.shift)) & MASK128
        self.tail = word >> (128 - self.length)
        return mismatch.bit_count()


def first_clean_run(records, run=64):
    """Index of the first word that starts `run` clean words in a row, else None."""
    length = 0
    for index, (_, mismatches) in enumerate(records):
        length = length + 1 if mismatches == 0 else 0
        if length == run:
            return index - run + 1
    return None


def centre_of_longest(clean):
    """The logic's choice: centre of the first longest run of clean codes, lower middle for even runs."""
    best_start = best_length = run_start = run_length = 0
    for code in range(8):
        if clean >> code & 1:
            if run_length == 0:
                run_start = code
            run_length += 1
            if run_length > best_length:
                best_start, best_length = run_start, run_length
        else:
            run_length = 0
    if best_length == 0:
        return None
    return best_start + (best_length - 1) // 2


class Checks:
    """Self-checks of one case, written to the results file as they are made."""

    def __init__(self, case, log):
        self.case = case
        self.log = log
        self.failed = []
        self.path = os.environ.get("LOGIC_RESULTS")

    def _write(self, record):
        if self.path:
            with open(self.path, "a") as stream:
                stream.write(json.dumps(record) + "\n")

    def check(self, name, ok, detail=""):
        ok = bool(ok)
        self.log.info("%s: %s %s", "pass" if ok else "FAIL", name, detail)
        self._write({"case": self.case, "check": name, "ok": ok, "detail": str(detail)})
        if not ok:
            self.failed.append(name)
        return ok

    def figure(self, name, value):
        self.log.info("figure %s = %s", name, value)
        self._write({"case": self.case, "figure": name, "value": value})

    def finish(self):
        assert not self.failed, f"{self.case}: failed checks: {', '.join(self.failed)}"


class Lane:
    """The logic in its harness, closed around the plant."""

    def __init__(self, dut, plant, seed=1):
        self.dut = dut
        self.plant = plant
        self.rng = np.random.default_rng(seed)
        self.vcc_pct = 0.0
        self.temp_c = 0.0
        self.clock_dead = False
        self.force_clock = False
        self.pattern = None
        self.source = None
        self.injections = collections.deque()
        self.injected = 0
        self.controls = {"band": 0, "dac": 128, "boost": 0, "pd": 1, "rst_en": 0, "clr": 1, "rstb": 0}
        self.applied = (0, 128)
        self.front_valid = False
        self.pd_epoch = 0
        self.mode = "static"
        self.error_probability = 0.0
        self.half_fs = None
        self.changed = Event()
        self.states = []
        self.trace = []
        self.records = []
        self.monitor_task = None

    # Start the plant tasks and reset the logic
    async def start(self, reset_cycles=8):
        dut = self.dut
        dut.rst_n.value = 0
        dut.word64.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.we.value = 0
        self._update()
        cocotb.start_soon(self._watch_controls())
        cocotb.start_soon(self._drive_line())
        cocotb.start_soon(self._watch_state())
        cocotb.start_soon(self._watch_windows())
        cocotb.start_soon(self._watch_boost())
        await ClockCycles(dut.ref_clk, reset_cycles)
        dut.rst_n.value = 1
        await ClockCycles(dut.ref_clk, 4)

    # Plant conditions
    def free_frequency(self):
        band, code = self.applied
        return self.plant.frequency(band, code, self.vcc_pct, self.temp_c)

    def set_pattern(self, pattern):
        self.pattern = pattern
        self.source = PrbsSource(pattern) if pattern else None
        self._update()

    def set_conditions(self, vcc_pct=None, temp_c=None):
        if vcc_pct is not None:
            self.vcc_pct = vcc_pct
        if temp_c is not None:
            self.temp_c = temp_c
        self._update()

    def kill_clock(self, dead=True):
        self.clock_dead = dead
        self._update()

    def _update(self):
        controls = self.controls
        free = self.free_frequency()
        running = self.force_clock or (controls["clr"] == 0 and controls["rstb"] == 1 and not self.clock_dead)
        data = self.pattern is not None and self.front_valid and controls["pd"] == 0
        locked = data and controls["rst_en"] == 1 and self.plant.locks(free)
        frequency = NOMINAL_HZ if locked else free

        # Set clk250 to a quarter of the ring frequency
        half_fs = int(round(2.0e15 / frequency))
        if half_fs != self.half_fs:
            self.dut.clk250_half_fs.value = half_fs
            self.half_fs = half_fs
        self.dut.clk250_run.value = int(running)

        # Choose what the samplers see
        if not running or controls["pd"] == 1:
            mode = "static"
        elif not self.front_valid:
            mode = "garbage"
        elif self.pattern is None:
            mode = "static"
        elif not locked:
            mode = "garbage"
        else:
            mode = "data"
            self.error_probability = self.plant.ber(controls["boost"], self.plant.error_pct(free))
        self.mode = mode
        self.changed.set()

    async def _settle(self, band, code):
        if self.plant.settle_ns > 0:
            await Timer(self.plant.settle_ns, unit="ns", round_mode="round")
        self.applied = (band, code)
        self._update()

    async def _wake(self, epoch):
        if self.plant.wake_ns > 0:
            await Timer(self.plant.wake_ns, unit="ns", round_mode="round")
        if epoch == self.pd_epoch and self.controls["pd"] == 0:
            self.front_valid = True
            self._update()

    async def _watch_controls(self):
        dut = self.dut
        signals = {name: getattr(dut, name) for name in self.controls}
        triggers = [signal.value_change for signal in signals.values()]
        while True:
            self._read_controls(signals)
            await First(*triggers)

    def _read_controls(self, signals):
        previous = dict(self.controls)
        for name, signal in signals.items():
            value = signal.value
            if value.is_resolvable:
                self.controls[name] = int(value)
        controls = self.controls
        if (controls["band"], controls["dac"]) != (previous["band"], previous["dac"]):
            cocotb.start_soon(self._settle(controls["band"], controls["dac"]))
        if controls["pd"] != previous["pd"]:
            self.pd_epoch += 1
            self.front_valid = False
            if controls["pd"] == 0:
                cocotb.start_soon(self._wake(self.pd_epoch))
        self._update()

    # Drive word64 once a clk250 cycle while the samplers see anything but a static level
    async def _drive_line(self):
        dut = self.dut
        edge = RisingEdge(dut.clk250)
        last = None
        while True:
            if self.mode == "static":
                if last != 0:
                    dut.word64.value = 0
                    last = 0
                self.changed.clear()
                await self.changed.wait()
                continue
            await edge
            if self.mode == "data":
                value = self._data_word()
            elif self.mode == "garbage":
                value = int.from_bytes(self.rng.bytes(8), "little")
            else:
                value = 0
            dut.word64.value = value
            last = value

    def _data_word(self):
        word = self.source.next_word()
        mask = 0
        if self.injections:
            mask = self.injections.popleft()
            self.injected += mask.bit_count()
        probability = self.error_probability
        if probability > 1e-15:
            errors = int(self.rng.binomial(64, probability))
            if errors:
                for position in self.rng.choice(64, size=errors, replace=False):
                    mask |= 1 << int(position)
        return (word ^ mask) & MASK64

    # Probes for the trace and the checks
    def probe(self, path):
        handle = self.dut.lane
        for name in path.split("."):
            handle = getattr(handle, name)
        return handle

    def state_name(self):
        value = self.probe("u_seq.state").value
        return STATES[int(value)] if value.is_resolvable else "X"

    def _event(self, what, count=None, errors=None, state=None, clean=None):
        controls = self.controls
        event = {"t_ns": round(now_ns(), 3), "what": what, "band": controls["band"], "code": controls["dac"],
                 "boost": controls["boost"], "count": count, "errors": errors}
        if state:
            event["state"] = state
        if clean is not None:
            event["clean"] = clean
        self.trace.append(event)

    async def _watch_state(self):
        state = self.probe("u_seq.state")
        while True:
            await state.value_change
            name = self.state_name()
            self.states.append((now_ns(), name))
            self._event("state", state=name)

    async def _watch_windows(self):
        phase = self.probe("u_facq.phase")
        count = self.probe("u_facq.count")
        while True:
            await phase.value_change
            if phase.value.is_resolvable and int(phase.value) == FACQ_DECIDE:
                self._event("count", count=int(count.value))

    async def _watch_boost(self):
        phase = self.probe("u_ctle.phase")
        snapshot = self.probe("u_snapshot.dest_data")
        clean = self.probe("u_ctle.clean")
        while True:
            await phase.value_change
            if phase.value.is_resolvable and int(phase.value) == CTLE_NEXT:
                errors = (int(snapshot.value) >> 32) & 0xFFFFFFFF
                self._event("ctle", errors=errors, clean=(int(clean.value) >> self.controls["boost"]) & 1)

    def windows(self):
        return [event for event in self.trace if event["what"] == "count"]

    def visited(self, since_ns=0.0):
        return [name for time, name in self.states if time >= since_ns]

    # Register port
    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.addr.value = address
        dut.wdata.value = value
        dut.we.value = 1
        await RisingEdge(dut.ref_clk)
        taken = now_ns()
        await FallingEdge(dut.ref_clk)
        dut.we.value = 0
        return taken

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.addr.value = address
        await Timer(1, unit="ns")
        value = dut.rdata.value
        if not value.is_resolvable:
            raise RuntimeError(f"register {address} reads {value}")
        return int(value)

    async def status(self):
        value = await self.read(STATUS)
        return {"state": STATES[value & 7], "ready": value >> 4 & 1, "facq_timeout": value >> 5 & 1,
                "clk_dead": value >> 6 & 1, "ctle_timeout": value >> 7 & 1, "seq_timeout": value >> 8 & 1,
                "aligned": value >> 9 & 1, "range_end": value >> 10 & 1}

    async def codes(self):
        value = await self.read(CODES)
        return {"band": value >> 8 & 3, "code": value & 0xFF, "boost": value >> 16 & 7}

    async def counts(self):
        value = await self.read(COUNT)
        return {"last": value & 0x3FFF, "best": value >> 16 & 0x3FFF}

    async def cycles(self, count):
        await ClockCycles(self.dut.ref_clk, count)

    async def wait_for(self, condition, cycles, step=16):
        """Poll condition every step ref_clk cycles, at most cycles in all."""
        for _ in range(max(1, cycles // step)):
            if condition():
                return True
            await ClockCycles(self.dut.ref_clk, step)
        return condition()

    # Training
    async def train(self, line_during_facq=True, cycles=40000, control=ENABLE):
        if line_during_facq:
            self.set_pattern("prbs7")
        else:
            self.set_pattern(None)
            cocotb.start_soon(self._pattern_after_facq("prbs7"))
        await self.write(CONTROL, control)
        return await self.wait_for(lambda: self.state_name() in ("READY", "FAIL"), cycles)

    async def _pattern_after_facq(self, pattern):
        while not any(name in ("CTLE", "READY", "FAIL") for _, name in self.states):
            await self.probe("u_seq.state").value_change
        self.set_pattern(pattern)

    # Word monitor on word128
    def start_monitor(self, pattern):
        self.records = []
        self.monitor_task = cocotb.start_soon(self._monitor(pattern))

    def stop_monitor(self):
        if self.monitor_task is not None:
            self.monitor_task.cancel()
            self.monitor_task = None

    async def _monitor(self, pattern):
        checker = WordChecker(pattern)
        edge = RisingEdge(self.dut.clk_word)
        while True:
            await edge
            value = self.dut.word128.value
            if not value.is_resolvable:
                checker.tail = None
                self.records.append((now_ns(), 128))
                continue
            mismatches = checker.check(int(value))
            self.records.append((now_ns(), 128 if mismatches is None else mismatches))

    async def clean_words(self, pattern, cycles=2000, run=64):
        """Clear the logic's counters, then watch word128 until `run` clean words in a row."""
        await self.write(CONTROL, (await self.read(CONTROL)) | CLEAR)
        self.start_monitor(pattern)
        await self.wait_for(lambda: first_clean_run(self.records, run) is not None, cycles)
        self.stop_monitor()
        errors = await self.read(ERRORS)
        words = await self.read(WORDS)
        return first_clean_run(self.records, run) is not None, errors, words
