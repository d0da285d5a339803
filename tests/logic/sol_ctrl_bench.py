import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer

from model import MSBS, Parameters, Sample

PERIOD_NS = 100
CAL_CYCLES = 364
DECISIONS = 120               # eight for each MSB
REF = 15                      # sel bit of the reference unit
DEC_DELAY_NS = 5
CODE_DURING_CAL = 0xC3
TRIM_PATTERN = 0x0F1E2D3C4B5A697
PARAMETERS = Parameters()
STEP = 0.25 * PARAMETERS.lsb  # one trim code

failures = []
cases = []
cal_times_us = []


def report(case, ok, what):
    if not ok:
        line = f"FAIL {case}: {what}"
        failures.append(line)
        print(line, flush=True)


def trim_code(trim, msb):
    return (trim >> (4 * msb)) & 0xF


def stored_codes(dut):
    trim = int(dut.trim.value)
    return [trim_code(trim, msb) for msb in range(MSBS)]


def placed_sample(balance, offset_steps):
    """Nominal sources with MSB k matching the reference unit at trim code balance[k]."""
    sample = Sample.nominal(PARAMETERS)
    sample.msb_fixed = sample.reference - np.asarray(balance, dtype=float) * STEP
    sample.offset = offset_steps * STEP
    return sample


# BENCH
class Bench:
    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.sample = None
        self.rng = None
        self.clear()
        cases.append(case)

        Clock(dut.clk, PERIOD_NS, unit="ns").start()
        cocotb.start_soon(self.comparator())
        cocotb.start_soon(self.watch_done())
        cocotb.start_soon(self.watch_en_a())

    def check(self, ok, what):
        report(self.case, ok, what)

    def clear(self):
        self.pulses = 0
        self.done_rises = []
        self.en_a_rises = []
        self.en_a_falls = 0

    def load_current(self, sel, trim):
        current = 0.0
        for source in range(16):
            if sel >> source & 1:
                current += self.sample.reference if source == REF else \
                    self.sample.msb_current(source, trim_code(trim, source))
        return current

    # COMPARATOR
    # dec is valid from 5 ns after cmp_ck rises to 5 ns after the next clk rise and inverted
    # outside that window, so a decision sampled at the wrong edge corrupts the code.
    async def comparator(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.cmp_ck)
            self.pulses += 1
            sel_a = int(dut.sel_a.value)
            sel_b = int(dut.sel_b.value)
            trim = int(dut.trim.value)
            self.check(not dut.clk.value, "cmp_ck rose while clk was high")
            self.check(sel_a.bit_count() == 1 and sel_b.bit_count() == 1,
                       f"cmp_ck with sel_a {sel_a:04x} sel_b {sel_b:04x}")
            self.check((sel_a ^ sel_b) >> REF & 1, "reference not on exactly one load")
            self.check(int(dut.therm.value) == 0 and int(dut.bin.value) == 0,
                       "sources steered to SUM during a decision")

            decision = self.sample.decide(self.load_current(sel_a, trim),
                                          self.load_current(sel_b, trim), self.rng)
            await Timer(DEC_DELAY_NS, "ns")
            dut.dec.value = int(decision)
            await RisingEdge(dut.clk)
            await Timer(DEC_DELAY_NS, "ns")
            dut.dec.value = int(not decision)

    # MONITORS
    async def watch_done(self):
        while True:
            await RisingEdge(self.dut.done)
            self.done_rises.append(get_sim_time("ns"))

    async def watch_en_a(self):
        while True:
            await RisingEdge(self.dut.en_a)
            self.en_a_rises.append((get_sim_time("ns"), self.pulses))
            await FallingEdge(self.dut.en_a)
            self.en_a_falls += 1

    # STIMULUS
    async def reset(self, trim_load=0, trim_in=0):
        """Holds reset with EN high and releases it at a falling clock edge, whose time is returned."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.en.value = 1
        dut.trim_load.value = trim_load
        dut.trim_in.value = trim_in
        dut.dec.value = 0
        dut.code.value = CODE_DURING_CAL
        await ClockCycles(dut.clk, 3, rising=False)
        self.clear()
        dut.rst_n.value = 1
        return get_sim_time("ns")

    async def wait_done(self, limit):
        for _ in range(limit):
            if self.dut.done.value:
                break
            await FallingEdge(self.dut.clk)
        return bool(self.dut.done.value)

    async def setup_calibration(self, seed):
        """Calibration from reset that only brings the bench to the hold state."""
        self.sample = Sample.draw(PARAMETERS, np.random.default_rng(seed))
        await self.reset()
        self.check(await self.wait_done(CAL_CYCLES + 10), "set-up calibration did not finish")

    async def check_calibration(self, enable_ns, expected, en_a_falls=0):
        """en_a_falls None leaves the count of en_a falls to the caller."""
        dut = self.dut
        finished = await self.wait_done(CAL_CYCLES + 10) and self.done_rises and self.en_a_rises
        self.check(finished, f"done did not rise within {CAL_CYCLES + 10} cycles")
        if not finished:
            cal_times_us.append(float("inf"))
            return
        done_ns = self.done_rises[-1]
        start_ns, pulses_at_start = self.en_a_rises[-1]
        cycles = round((done_ns - start_ns) / PERIOD_NS) - 1
        cal_times_us.append((done_ns - enable_ns) / 1000)

        self.check(cycles == CAL_CYCLES, f"calibration took {cycles} cycles, planned {CAL_CYCLES}")
        self.check(len(self.done_rises) == 1, f"done rose {len(self.done_rises)} times")
        if en_a_falls is not None:
            self.check(self.en_a_falls == en_a_falls,
                       f"en_a fell {self.en_a_falls} times, expected {en_a_falls}")
        decisions = self.pulses - pulses_at_start
        self.check(decisions == DECISIONS, f"{decisions} comparator clocks, expected {DECISIONS}")
        self.check(int(dut.sel_a.value) == 0 and int(dut.sel_b.value) == 0, "sel not cleared at done")

        codes = stored_codes(dut)
        for msb in range(MSBS):
            self.check(codes[msb] == expected[msb],
                       f"trim of MSB {msb} is {codes[msb]}, expected {expected[msb]}")


# CASES
@cocotb.test()
@cocotb.parametrize(seed=[1, 2, 3, 4])
async def calibration_from_reset(dut, seed):
    bench = Bench(dut, f"reset_seed_{seed}")
    bench.sample = Sample.draw(PARAMETERS, np.random.default_rng(seed))
    enable_ns = await bench.reset()
    await bench.check_calibration(enable_ns, bench.sample.calibrate(None))


# EN is raised either at a falling edge or just after a rising edge, the slowest phase.
@cocotb.test()
@cocotb.parametrize((("seed", "phase"), [(5, "falling"), (6, "rising")]))
async def calibration_on_en_rise(dut, seed, phase):
    bench = Bench(dut, f"en_rise_seed_{seed}_{phase}")
    await bench.setup_calibration(seed + 100)

    dut.en.value = 0
    await ClockCycles(dut.clk, 4, rising=False)
    bench.check(not dut.en_a.value and not dut.done.value, "en_a or done still high with EN low")
    bench.check(int(dut.sel_a.value) == 0 and int(dut.sel_b.value) == 0, "sel raised with EN low")

    bench.sample = Sample.draw(PARAMETERS, np.random.default_rng(seed))
    bench.clear()
    if phase == "rising":
        await RisingEdge(dut.clk)
        await Timer(DEC_DELAY_NS, "ns")
    dut.en.value = 1
    await bench.check_calibration(get_sim_time("ns"), bench.sample.calibrate(None))


@cocotb.test()
async def trim_load(dut):
    bench = Bench(dut, "trim_load")
    bench.sample = Sample.draw(PARAMETERS, np.random.default_rng(7))
    await bench.reset(trim_load=1, trim_in=TRIM_PATTERN)

    bench.check(await bench.wait_done(10), "done not high within 10 cycles")
    await ClockCycles(dut.clk, 100, rising=False)
    if bench.done_rises and bench.en_a_rises:
        cycles = round((bench.done_rises[0] - bench.en_a_rises[0][0]) / PERIOD_NS)
        bench.check(cycles == 1, f"done rose {cycles} cycles after en_a, expected 1")
    bench.check(len(bench.done_rises) == 1 and dut.done.value, "done not held high after the load")
    trim = int(dut.trim.value)
    bench.check(trim == TRIM_PATTERN, f"trim {trim:015x} after a load of {TRIM_PATTERN:015x}")
    bench.check(bench.pulses == 0, f"{bench.pulses} comparator clocks during the load")
    bench.check(int(dut.sel_a.value) == 0 and int(dut.sel_b.value) == 0, "sel raised by the load")


# A low pulse on EN shorter than one clock, placed in the decide cycle that follows comparator
# clock number after_pulse. Start and width are in ns from the rising edge that opens that cycle,
# whose dec is sampled at 100 ns.
EN_PULSES = [
    ("pulse_early", 37, 5, 35),
    ("pulse_mid", 58, 60, 30),
    ("pulse_across", 75, 70, 60),
    ("pulse_short", 99, 95, 10),
]


@cocotb.test()
@cocotb.parametrize((("name", "after_pulse", "start", "width"), EN_PULSES))
async def en_pulse_in_decide(dut, name, after_pulse, start, width):
    bench = Bench(dut, name)
    bench.sample = Sample.draw(PARAMETERS, np.random.default_rng(after_pulse))
    enable_ns = await bench.reset()
    reset_start_ns = enable_ns + 2 * PERIOD_NS + PERIOD_NS / 2

    # after_pulse is never the last decision of a search, so the next decide cycle opens 150 ns
    # after its comparator clock.
    for _ in range(after_pulse):
        await RisingEdge(dut.cmp_ck)
    await Timer(3 * PERIOD_NS / 2 + start, "ns")
    dut.en.value = 0
    await Timer(width, "ns")
    dut.en.value = 1
    pulse_end_ns = get_sim_time("ns")

    finished = await bench.wait_done(CAL_CYCLES + 10)
    caught = bench.en_a_falls > 0
    if finished and bench.done_rises:
        restarted = round((bench.done_rises[-1] - reset_start_ns) / PERIOD_NS) > CAL_CYCLES
        bench.check(caught == restarted,
                    f"en_a fell {bench.en_a_falls} times but the sequencer "
                    f"{'restarted' if restarted else 'did not restart'}")
    print(f"{name}: pulse {'caught' if caught else 'missed'}", flush=True)
    await bench.check_calibration(pulse_end_ns if caught else enable_ns,
                                  bench.sample.calibrate(None), en_a_falls=None)
    bench.check(bench.en_a_falls <= 1, f"en_a fell {bench.en_a_falls} times for one pulse")


@cocotb.test()
async def codes_after_done(dut):
    bench = Bench(dut, "codes_after_done")
    await bench.setup_calibration(8)

    for code in [0x00, 0x01, 0x0F, 0x10, 0x7A, 0x80, 0xEF, 0xFF, 0x5C]:
        dut.code.value = code
        await ClockCycles(dut.clk, 2, rising=False)
        therm = int(dut.therm.value)
        bits = int(dut.bin.value)
        bench.check(therm == (1 << (code >> 4)) - 1, f"code {code:02x} gives therm {therm:015b}")
        bench.check(bits == code & 0xF, f"code {code:02x} gives bin {bits:04b}")
    bench.check(dut.done.value, "done fell while codes were applied")


# Set A reaches both ends of the trim range and beyond, set B does it with a negative offset.
RANGE_SETS = [
    ("range_ends_a", [-3.0, 20.0, 7.3, 8.0, 0.4, 14.6, 3.5, 11.2, 5.9, 9.5, 2.2, 12.8, 6.6, 1.1, 13.7], 1.28),
    ("range_ends_b", [9.1, 4.4, 16.5, -0.7, 10.6, 2.9, 7.0, 12.2, 0.9, 5.5, 13.3, 8.6, 3.8, 15.2, 6.2], -0.9),
]


@cocotb.test()
@cocotb.parametrize((("name", "balance", "offset_steps"), RANGE_SETS))
async def codes_at_range_ends(dut, name, balance, offset_steps):
    bench = Bench(dut, name)
    bench.sample = placed_sample(balance, offset_steps)
    expected = bench.sample.calibrate(None)
    bench.check(0 in expected and 15 in expected,
                f"expected codes {list(expected)} miss an end of the range")
    enable_ns = await bench.reset()
    await bench.check_calibration(enable_ns, expected)


# The bench draws the noise in the order that the model's own search does, so the same seed
# replays every decision.
@cocotb.test()
@cocotb.parametrize(seed=[11, 12, 13])
async def calibration_with_noise(dut, seed):
    bench = Bench(dut, f"noise_seed_{seed}")
    bench.sample = Sample.draw(PARAMETERS, np.random.default_rng(seed))
    bench.rng = np.random.default_rng(seed + 1000)
    enable_ns = await bench.reset()
    await bench.check_calibration(enable_ns, bench.sample.calibrate(np.random.default_rng(seed + 1000)))

    codes = stored_codes(dut)
    quiet = bench.sample.calibrate(None)
    for msb in range(MSBS):
        bench.check(abs(codes[msb] - quiet[msb]) <= 1,
                    f"trim of MSB {msb} is {codes[msb]}, more than one code from {quiet[msb]} without noise")
    moved = sum(codes[msb] != quiet[msb] for msb in range(MSBS))
    print(f"noise_seed_{seed}: {moved} codes moved by noise", flush=True)


# SUMMARY
@cocotb.test()
async def summary(dut):
    print(f"failures = {len(failures)}", flush=True)
    print(f"cal_time_us = {max(cal_times_us):.3f}", flush=True)
    print(f"cases = {len(cases)}", flush=True)
