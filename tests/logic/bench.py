"""cocotb bench of majnull_ctrl"""
import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer

from model import search
from model.chain import BITS, STAGES, STATES, high_gain
from tests.logic.chain import ClockedChain, load, state_of

PERIOD_NS = 250
DECISION_NS = 20
STATE_BUDGET = 160
TOTAL_BUDGET = search.WAIT_CYCLES + STATES * STATE_BUDGET
MID_CODES = (search.MID_CODE,) * STAGES
BOUND_DRAWS = 2000
BOUND_QUANTILE = 0.999


def codes_of(value):
    mask = (1 << BITS) - 1
    return tuple((value >> (BITS * stage)) & mask for stage in range(STAGES))


def highs_of(value):
    return [True] + [bool((value >> bit) & 1) for bit in range(6)]


def bit(handle):
    return str(handle.value) == "1"


def last_step(channel, state):
    """Step of one code unit at the last stage's output, the noiseless search's residual bound."""
    stage = channel.stages[-1]
    return stage.steps[int(high_gain(state)[-1])][0]


def noisy_bound(channel, state, seed):
    """Residual magnitude that the model's own search stays within in 99.9 % of its draws."""
    rng = np.random.default_rng(seed)
    read = channel.reader(state, rng)
    residuals = [abs(channel.residual(search.search(read)[0], state)) for _ in range(BOUND_DRAWS)]
    return float(np.quantile(residuals, BOUND_QUANTILE, method="higher"))


def alternating():
    """A read function whose decisions alternate, the vote's worst case."""
    decision = [False]

    def read(codes):
        decision[0] = not decision[0]
        return decision[0]
    return read


class Harness:
    """The controller with a clocked chain and centre comparator around it."""

    def __init__(self, dut, noisy=False):
        self.dut = dut
        self.channel, taus, self.seed = load()
        rng = np.random.default_rng(self.seed) if noisy else None
        self.chain = ClockedChain(self.channel, taus, rng)
        self.alternate = False
        self.decision = False
        self.changes = []
        self.failures = []

    def now(self):
        return get_sim_time("ns")

    def fail(self, message):
        self.failures.append(message)
        self.dut._log.error(message)

    async def start(self, cal_all, gain):
        # hold reset while the clock and models start
        dut = self.dut
        dut.rst_n.value = 0
        dut.centre.value = 0
        dut.sense.value = 0
        dut.cal_all.value = cal_all
        dut.gain.value = gain
        await Timer(1, "ns")
        self.chain.time = self.now() * 1e-9
        self.record()
        cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())
        cocotb.start_soon(self.watch())
        cocotb.start_soon(self.compare())
        await self.reset()

    def record(self):
        # settle the chain towards the codes and gain bits now on the outputs
        codes = codes_of(self.dut.trim.value.to_unsigned())
        highs = highs_of(self.dut.gain_high.value.to_unsigned())
        self.chain.change(self.now() * 1e-9, codes, highs)
        self.changes.append(self.now())

    async def watch(self):
        while True:
            await First(self.dut.trim.value_change, self.dut.gain_high.value_change)
            self.record()

    async def compare(self):
        # latch a decision on every enabled edge, read by the controller at the next one
        enabled = False
        while True:
            await RisingEdge(self.dut.clk)
            if enabled:
                value = self.chain.sample(self.now() * 1e-9)
                self.decision = (not self.decision) if self.alternate else bool(value > 0)
            await Timer(DECISION_NS, "ns")
            self.dut.centre.value = int(self.decision)
            enabled = bit(self.dut.centre_en)

    async def reset(self, cycles=3):
        # assert reset between edges, then release it after a falling edge
        dut = self.dut
        await FallingEdge(dut.clk)
        await Timer(37, "ns")
        dut.rst_n.value = 0
        await Timer(1, "ns")
        self.check_reset_outputs("in reset")
        for _ in range(cycles):
            await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
        await Timer(11, "ns")
        dut.rst_n.value = 1

    def check_reset_outputs(self, when):
        dut = self.dut
        gain = min(dut.gain.value.to_unsigned(), STATES - 1)
        if codes_of(dut.trim.value.to_unsigned()) != MID_CODES:
            self.fail(f"{when}: codes {codes_of(dut.trim.value.to_unsigned())}, not mid code")
        if bit(dut.cal_busy) or bit(dut.cal_done) or bit(dut.centre_en) or bit(dut.outer_en):
            self.fail(f"{when}: busy, done or a comparator clock enable is high")
        if not bit(dut.short_on) or bit(dut.in_on):
            self.fail(f"{when}: the short is off or the input on")
        if highs_of(dut.gain_high.value.to_unsigned()) != high_gain(gain):
            self.fail(f"{when}: gain bits do not decode state {gain}")

    async def calibrate(self, edge_limit=TOTAL_BUDGET + 100):
        """Edges from reset release to cal_done, and the first edge of each calibrated state."""
        dut = self.dut
        starts = {}
        for edge in range(1, edge_limit + 1):
            await RisingEdge(dut.clk)
            await ReadOnly()
            if bit(dut.cal_done):
                return edge, starts
            if bit(dut.cal_busy):
                state = state_of(highs_of(dut.gain_high.value.to_unsigned()))
                if state not in starts:
                    starts[state] = edge
                elif state != max(starts, key=starts.get):
                    self.fail(f"state {state} calibrated again at edge {edge}")
        self.fail(f"no cal_done within {edge_limit} edges of reset")
        return None, starts

    async def stored(self, state):
        """Codes and gain bits that GAIN selects, read between clock edges."""
        await FallingEdge(self.dut.clk)
        self.dut.gain.value = state
        await Timer(1, "ns")
        return (codes_of(self.dut.trim.value.to_unsigned()),
                highs_of(self.dut.gain_high.value.to_unsigned()))

    def state_cycles(self, done, starts):
        """Cycles of each calibrated state, from its first edge to the next state's or cal_done."""
        order = sorted(starts, key=starts.get)
        ends = [starts[state] for state in order[1:]] + [done]
        return {state: end - starts[state] for state, end in zip(order, ends) if end is not None}

    def finish(self, name):
        self.dut._log.info(f"{name}: {len(self.failures)} failed checks")
        if self.failures:
            raise AssertionError(f"{name}: " + "; ".join(self.failures[:5]))


def residual_mv(channel, codes, state):
    return channel.residual(codes, state) * 1e3


async def check_noiseless_states(harness, states, name):
    """Stored codes against the model's search, and each residual within one last-stage step."""
    channel = harness.channel
    for state in states:
        codes, highs = await harness.stored(state)
        expected, _ = search.search(channel.reader(state))
        residual = residual_mv(channel, codes, state)
        step = last_step(channel, state) * 1e3
        harness.dut._log.info(f"{name}: state {state:2d} codes {codes} residual {residual:+.3f} mV")
        if highs != high_gain(state):
            harness.fail(f"{name}: gain bits of state {state} are {highs}")
        if codes != expected:
            harness.fail(f"{name}: state {state} codes {codes}, model {expected}")
        if not abs(residual) <= step:
            harness.fail(f"{name}: state {state} residual {residual:.3f} mV outside "
                         f"+/-{step:.3f} mV")


@cocotb.test()
async def all_states_noiseless(dut):
    harness = Harness(dut)
    await harness.start(cal_all=1, gain=7)
    done, starts = await harness.calibrate()
    cycles = harness.state_cycles(done, starts)
    expected = search.search_all(harness.channel.reader)
    dut._log.info(f"all states noiseless: cal_done {done} cycles after reset, each state "
                  f"{sorted(set(cycles.values()))} cycles")

    if list(starts) != list(range(STATES)):
        harness.fail(f"states calibrated in the order {list(starts)}")
    if starts.get(0) != search.WAIT_CYCLES:
        harness.fail(f"first state starts at edge {starts.get(0)}, not {search.WAIT_CYCLES}")
    for state, (_, model_cycles) in enumerate(expected):
        if cycles.get(state) != model_cycles:
            harness.fail(f"state {state}: {cycles.get(state)} cycles, model {model_cycles}")
    total = search.WAIT_CYCLES + sum(model_cycles for _, model_cycles in expected)
    if done != total:
        harness.fail(f"cal_done after {done} cycles, model {total}")

    await check_noiseless_states(harness, range(STATES), "all states noiseless")
    harness.finish("all states noiseless")


@cocotb.test()
async def all_states_noisy(dut):
    harness = Harness(dut, noisy=True)
    channel = harness.channel
    await harness.start(cal_all=1, gain=11)
    done, starts = await harness.calibrate()
    cycles = harness.state_cycles(done, starts)
    dut._log.info(f"all states noisy: cal_done {done} cycles after reset, longest state "
                  f"{max(cycles.values(), default=0)} cycles")
    if list(starts) != list(range(STATES)):
        harness.fail(f"states calibrated in the order {list(starts)}")
    if done is None or done > TOTAL_BUDGET:
        harness.fail(f"cal_done after {done} cycles, budget {TOTAL_BUDGET}")

    # judge each residual by the model's own spread at the same noise
    # With twelve bounds at the 99.9th percentile, a correct controller crosses one at about 1 %
    # of seeds. The seeds are fixed, so the outcome repeats.
    fewest = search.search(lambda codes: False)[1]
    for state in range(STATES):
        codes, _ = await harness.stored(state)
        residual = residual_mv(channel, codes, state)
        bound = noisy_bound(channel, state, harness.seed + 1 + state) * 1e3
        noise = channel.noise[state] * 1e3
        dut._log.info(f"all states noisy: state {state:2d} codes {codes} residual "
                      f"{residual:+.3f} mV, bound {bound:.3f} mV, noise {noise:.3f} mV rms, "
                      f"{cycles.get(state)} cycles")
        if not abs(residual) <= bound:
            harness.fail(f"state {state} residual {residual:.3f} mV beyond {bound:.3f} mV")
        if not fewest <= cycles.get(state, 0) <= STATE_BUDGET:
            harness.fail(f"state {state}: {cycles.get(state)} cycles, outside {fewest} to "
                         f"{STATE_BUDGET}")
    harness.finish("all states noisy")


@cocotb.test()
async def gain_change_loads_codes(dut):
    harness = Harness(dut)
    await harness.start(cal_all=1, gain=0)
    done, _ = await harness.calibrate()
    dut._log.info(f"gain changes: calibrated in {done} cycles")
    stored = {state: search.search(harness.channel.reader(state))[0] for state in range(STATES)}

    # step through every pair of states in a fixed shuffled order, and past 11
    order = [int(value) for value in np.random.default_rng(7).permutation(STATES)]
    order += [13, 4, 15, 11, 0, 12]
    previous = 0
    for value in order:
        state = min(value, STATES - 1)
        await FallingEdge(dut.clk)
        await Timer(60, "ns")
        before = len(harness.changes)
        written = harness.now()
        dut.gain.value = value
        await Timer(1, "ns")
        codes = codes_of(dut.trim.value.to_unsigned())
        highs = highs_of(dut.gain_high.value.to_unsigned())
        moments = sorted(set(harness.changes[before:]))
        if codes != stored[state] or highs != high_gain(state):
            harness.fail(f"GAIN {value}: codes {codes} and gain bits {highs} 1 ns after the "
                         f"change, expected {stored[state]} and {high_gain(state)}")
        if state != previous and moments != [written]:
            harness.fail(f"GAIN {value}: outputs changed at {moments} ns, GAIN at {written} ns")

        # hold the selection through the next edge
        await RisingEdge(dut.clk)
        await ReadOnly()
        if codes_of(dut.trim.value.to_unsigned()) != codes:
            harness.fail(f"GAIN {value}: codes moved at the clock edge after the change")
        previous = state
    dut._log.info(f"gain changes: {len(order)} changes checked")
    harness.finish("gain changes")


@cocotb.test()
async def reset_during_calibration(dut):
    harness = Harness(dut)
    await harness.start(cal_all=1, gain=3)
    expected = search.search_all(harness.channel.reader)
    total = search.WAIT_CYCLES + sum(cycles for _, cycles in expected)

    # interrupt in the first state's single-shot stages, then in a later state's votes
    for interrupt in (60, 700):
        for _ in range(interrupt):
            await RisingEdge(dut.clk)
        await Timer(60, "ns")
        dut.rst_n.value = 0
        await Timer(1, "ns")
        harness.check_reset_outputs(f"reset {interrupt} cycles into calibration")
        for _ in range(3):
            await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
        await Timer(11, "ns")
        dut.rst_n.value = 1
        dut._log.info(f"reset after {interrupt} cycles: released")

    done, _ = await harness.calibrate()
    dut._log.info(f"reset during calibration: cal_done {done} cycles after the last release")
    if done != total:
        harness.fail(f"cal_done after {done} cycles, model {total}")
    await check_noiseless_states(harness, range(STATES), "reset during calibration")
    harness.finish("reset during calibration")


@cocotb.test()
async def single_state(dut):
    harness = Harness(dut)
    await harness.start(cal_all=0, gain=11)
    for gain in (11, 4):
        name = f"CAL_ALL low, GAIN {gain}"
        if gain != 11:
            dut.gain.value = gain
            await harness.reset()
        done, starts = await harness.calibrate()
        _, model_cycles = search.search(harness.channel.reader(gain))
        dut._log.info(f"{name}: cal_done {done} cycles after reset")
        if list(starts) != [gain]:
            harness.fail(f"{name}: states {list(starts)} calibrated")
        if done != search.WAIT_CYCLES + model_cycles:
            harness.fail(f"{name}: cal_done after {done} cycles, model "
                         f"{search.WAIT_CYCLES + model_cycles}")
        await check_noiseless_states(harness, [gain], name)

        # every other state keeps the mid codes
        for state in range(STATES):
            codes, _ = await harness.stored(state)
            if state != gain and codes != MID_CODES:
                harness.fail(f"{name}: state {state} codes {codes}, not mid code")
        dut.gain.value = gain
    harness.finish("CAL_ALL low")


@cocotb.test()
async def cycle_budget(dut):
    harness = Harness(dut)
    harness.alternate = True
    await harness.start(cal_all=1, gain=11)
    done, starts = await harness.calibrate()
    cycles = harness.state_cycles(done, starts)
    longest = max(cycles.values(), default=None)
    worst = search.search(alternating())[1]
    dut._log.info(f"alternating decisions: cal_done {done} cycles after reset, budget "
                  f"{TOTAL_BUDGET}; longest state {longest} cycles, budget {STATE_BUDGET}")
    if len(cycles) != STATES:
        harness.fail(f"{len(cycles)} states calibrated, not {STATES}")
    if done is None or done > TOTAL_BUDGET:
        harness.fail(f"cal_done after {done} cycles, budget {TOTAL_BUDGET}")
    if longest is None or longest > STATE_BUDGET:
        harness.fail(f"longest state {longest} cycles, budget {STATE_BUDGET}")
    for state, count in cycles.items():
        if count != worst:
            harness.fail(f"state {state}: {count} cycles, model {worst} with alternating reads")
    harness.finish("cycle budget")
