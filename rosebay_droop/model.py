import math
from dataclasses import dataclass, replace

import numpy as np

LEVELS = 7
FULL_SCALE = 0.4
OVERSAMPLING_RATIO = 16
STATES = ("vc1", "a1", "vo1", "vc2", "a2", "vo2", "resonator", "sine", "cosine")
INPUTS = ("i1", "i2", "v_extra")


@dataclass(frozen=True)
class Amplifier:
    """Open-loop gain A0 / ((1 + s/p1) (1 + s/p2)), with p1 = gbw / A0."""

    gain: float
    gbw_hz: float
    pole2_hz: float


IDEAL_AMPLIFIER = Amplifier(gain=1e7, gbw_hz=1e13, pole2_hz=1e14)


@dataclass(frozen=True)
class DacEdges:
    """When one DAC's units change sides, after the falling clock edge, and the charge each transition carries.

    rise and fall are the delays for a rising and a falling code bit. The charges are in units of the
    unit's current times the period: a mean for each direction, and an rms spread drawn anew for every
    transition of every unit. A positive charge is one that the unit's differential sink current (the
    positive summing node's side less the negative side) carries beyond an ideal step at its instant.
    """

    rise: float
    fall: float
    charge_rise: float = 0.0
    charge_fall: float = 0.0
    charge_rms: float = 0.0


@dataclass(frozen=True)
class Loop:
    """One mode of the modulator in physical units, differential voltages and currents.

    The resonator is the conductance from the second integrator's output back to the first summing
    node, positive for negative feedback, behind a one-pole lag of time constant resonator_lag that
    stands for the distributed capacitance of its resistor line. delay runs from the sampling edge to
    the DAC switches, and a DAC given edges of its own (edges1 for DAC1, edges2 for DAC2) takes those
    instead.
    """

    period: float
    rin: float
    c1: float
    r2: float
    c2: float
    rz: float
    dac1: tuple
    dac2: tuple
    thresholds: tuple
    delay: float
    amplifier1: Amplifier = IDEAL_AMPLIFIER
    amplifier2: Amplifier = IDEAL_AMPLIFIER
    jitter_rms: float = 0.0
    noise_density: float = 0.0
    resonator: float = 0.0
    resonator_lag: float = 0.0
    edges1: DacEdges | None = None
    edges2: DacEdges | None = None


def ideal_loop(period=7.8125e-9, alpha=0.6, zero=0.0):
    """The loop of the coefficient table, ideal in every part, for a total delay of alpha periods.

    A zero above 0 adds the resonator, with the NTF zeros at that fraction of the band edge.
    """
    table = {0.50: (1.354, 0.646), 0.55: (1.298, 0.752), 0.60: (1.200, 0.900)}
    a2, tz = table[round(alpha, 2)]
    v2u = 0.5
    rin, r2 = 10e3, 4e3
    unit1 = FULL_SCALE / (LEVELS * rin)
    c2 = 1.5625e-12 * period / 7.8125e-9
    unit2 = a2 * c2 * v2u / (LEVELS * period)
    c1 = FULL_SCALE * period**2 / (rin * r2 * c2 * v2u)
    lsb = 2 * v2u / LEVELS
    omega = 2 * math.pi * zero / (2 * OVERSAMPLING_RATIO * period)
    return Loop(period=period, rin=rin, c1=c1, r2=r2, c2=c2, rz=tz * period / c2,
                dac1=(unit1,) * LEVELS, dac2=(unit2,) * LEVELS,
                thresholds=tuple((k - 3) * lsb for k in range(LEVELS)), delay=alpha * period,
                resonator=omega**2 * r2 * c1 * c2)


def state_equations(loop, tone_frequency):
    """Matrices M and B of dx/dt = M x + B w, with x as STATES and w as INPUTS.

    The input voltage is u = sine + v_extra. Each amplifier's output is vo = A(s) vx with vx its
    differential summing-node voltage; the integrating capacitor of the first stage joins the summing
    node to the opposite output, and the second stage's feedback is C2 in series with Rz.
    """
    index = {name: k for k, name in enumerate(STATES)}
    inputs = {name: k for k, name in enumerate(INPUTS)}
    m = np.zeros((len(STATES), len(STATES)))
    b = np.zeros((len(STATES), len(INPUTS)))

    # first integrator, vx1 = -vo1 - vc1
    vx1 = np.zeros(len(STATES))
    vx1[index["vo1"]] = -1
    vx1[index["vc1"]] = -1
    u = np.zeros(len(STATES))
    u[index["sine"]] = 1
    m[index["vc1"]] = -(u - vx1) / (loop.rin * loop.c1)

    # resonator conductance from the second output back to the first summing node, NTF zero at
    # sqrt(G / (R2 C1 C2))
    if loop.resonator_lag > 0:
        m[index["resonator"], index["vo2"]] = 1 / loop.resonator_lag
        m[index["resonator"], index["resonator"]] = -1 / loop.resonator_lag
        m[index["vc1"], index["resonator"]] += loop.resonator / loop.c1
    else:
        m[index["vc1"], index["vo2"]] += loop.resonator / loop.c1
    b[index["vc1"], inputs["v_extra"]] = -1 / (loop.rin * loop.c1)
    b[index["vc1"], inputs["i1"]] = -1 / loop.c1

    # second integrator, from vo2 = -vx2 - vc2 + Rz ((vo1 - vx2)/R2 + i2)
    ratio = loop.rz / loop.r2
    vx2 = np.zeros(len(STATES))
    vx2[index["vo2"]] = -1 / (1 + ratio)
    vx2[index["vc2"]] = -1 / (1 + ratio)
    vx2[index["vo1"]] = ratio / (1 + ratio)
    vx2_from_i2 = loop.rz / (1 + ratio)
    vo1 = np.zeros(len(STATES))
    vo1[index["vo1"]] = 1
    m[index["vc2"]] = -(vo1 - vx2) / (loop.r2 * loop.c2)
    b[index["vc2"], inputs["i2"]] = -(1 - vx2_from_i2 / loop.r2) / loop.c2

    # amplifiers, two poles each
    for stage, vx, amplifier in ((1, vx1, loop.amplifier1), (2, vx2, loop.amplifier2)):
        first = 2 * math.pi * amplifier.gbw_hz / amplifier.gain
        second = 2 * math.pi * amplifier.pole2_hz
        a, out = index[f"a{stage}"], index[f"vo{stage}"]
        m[a] = first * amplifier.gain * vx
        m[a, a] -= first
        if stage == 2:
            b[a, inputs["i2"]] = first * amplifier.gain * vx2_from_i2
        m[out, a] += second
        m[out, out] -= second

    # input tone, a free oscillator
    omega = 2 * math.pi * tone_frequency
    m[index["sine"], index["cosine"]] = omega
    m[index["cosine"], index["sine"]] = -omega
    return m, b


def expm(matrix):
    # scaling and squaring with a Taylor series, enough for the small stiff systems here
    norm = np.linalg.norm(matrix, 1)
    squarings = max(0, int(math.ceil(math.log2(norm / 0.25))) if norm > 0.25 else 0)
    scaled = matrix / 2**squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 14):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


class Stepper:
    """Exact solution of the linear loop over an interval with constant DAC currents and input offset."""

    def __init__(self, m, b):
        self.size = len(m)
        self.augmented = np.zeros((self.size + b.shape[1],) * 2)
        self.augmented[:self.size, :self.size] = m
        self.augmented[:self.size, self.size:] = b
        self.cache = {}

    def matrices(self, duration):
        key = round(duration * 1e18)
        if key not in self.cache:
            if len(self.cache) > 4096:
                self.cache.clear()
            full = expm(self.augmented * duration)
            self.cache[key] = (full[:self.size, :self.size], full[:self.size, self.size:])
        return self.cache[key]

    def step(self, state, inputs, duration):
        transition, forcing = self.matrices(duration)
        return transition @ state + forcing @ inputs


def dac_currents(units, code_bits):
    # A unit whose code bit is high sinks its current from the positive summing node.
    return -float(np.dot(units, 2 * code_bits - 1))


class Switching:
    """The instants and charges of both DACs' transitions within one clock period, from the sampling edge.

    A DAC without edges of its own switches both ways at the loop's delay and carries no charge. The
    input of each cycle changes at the earliest instant that any transition may take, whether or not
    a unit changes sides in that cycle.
    """

    def __init__(self, loop, b):
        self.units = (np.asarray(loop.dac1, dtype=float), np.asarray(loop.dac2, dtype=float))
        self.instants = []
        self.charges = []
        self.spread = []
        for edges in (loop.edges1, loop.edges2):
            if edges is None:
                self.instants.append((loop.delay, loop.delay))
                self.charges.append((0.0, 0.0))
                self.spread.append(0.0)
            else:
                self.instants.append((loop.period / 2 + edges.rise, loop.period / 2 + edges.fall))
                self.charges.append((edges.charge_rise, edges.charge_fall))
                self.spread.append(edges.charge_rms)
        self.boundary = min(min(pair) for pair in self.instants)
        if self.boundary <= 0 or max(max(pair) for pair in self.instants) >= loop.period:
            raise ValueError("every DAC edge must fall inside the clock period after the sampling edge")

        # A positive charge sinks more from the positive summing node, as a high code bit does, whose
        # current dac_currents gives as negative, so the charge enters the model's inputs negated.
        self.columns = (-loop.period * b[:, INPUTS.index("i1")], -loop.period * b[:, INPUTS.index("i2")])

    def events(self, old, new, currents, rng=None):
        """The cycle's transition instants in order, each with both DACs' currents after it and its state jump.

        Each entry is [instant, DAC1 current, DAC2 current, jump or None], the first being the input's
        boundary; currents are those held before the first. rng draws the charge spread; without it
        only the mean charges apply.
        """
        rising = new > old
        falling = new < old
        changes = [(self.boundary, -1, 0, None)]
        for dac in (0, 1):
            for direction, mask in ((0, rising), (1, falling)):
                if mask.any():
                    changes.append((self.instants[dac][direction], dac, direction, mask))
        changes.sort(key=lambda change: change[0])

        held = [old, old]
        currents = list(currents)
        entries = []
        for instant, dac, direction, mask in changes:
            jump = None
            if dac >= 0:
                held[dac] = np.where(mask, new, held[dac])
                currents[dac] = dac_currents(self.units[dac], held[dac])
                units = self.units[dac][mask]
                charge = self.charges[dac][direction] * units.sum()
                if rng is not None and self.spread[dac] > 0:
                    charge += self.spread[dac] * float(np.dot(units, rng.standard_normal(len(units))))
                if charge != 0:
                    jump = charge * self.columns[dac]
            if entries and entries[-1][0] == instant:
                entries[-1][1:3] = currents
                if jump is not None:
                    entries[-1][3] = jump if entries[-1][3] is None else entries[-1][3] + jump
            else:
                entries.append([instant, *currents, jump])
        return entries


def simulate(loop, cycles, amplitude=0.0, tone_frequency=0.0, phase=0.0, dc=0.0, seed=1,
             jitter=True, noise=True, spread=True, quantizer_error=None, outputs=False):
    """Run the loop for a number of clock cycles and return the output code of each, from -1 to +1.

    The comparators sample vo2 at each rising edge; each DAC unit takes the new code at its delayed
    edge for the direction of its bit, with the clock's jitter, and holds it for one period (NRZ).
    The DC input may be one value or one value for each cycle. A quantizer error, one value for each
    cycle, adds to vo2 where the comparators sample it. With outputs, vo2 at each sampling edge is
    returned after the codes.
    """
    m, b = state_equations(loop, tone_frequency)
    stepper = Stepper(m, b)
    switching = Switching(loop, b)
    rng = np.random.default_rng(seed)

    # The charge spread draws from a generator of its own, so that a seed keeps its noise and jitter.
    spread_rng = np.random.default_rng([seed, 1]) if spread else None
    units1 = np.asarray(loop.dac1, dtype=float)
    units2 = np.asarray(loop.dac2, dtype=float)
    thresholds = np.asarray(loop.thresholds, dtype=float)

    state = np.zeros(len(STATES))
    state[STATES.index("sine")] = amplitude * math.sin(phase)
    state[STATES.index("cosine")] = amplitude * math.cos(phase)
    bits = (thresholds < 0).astype(float)
    vo2 = STATES.index("vo2")
    codes = np.empty(cycles)
    sampled = np.empty(cycles)
    dc_levels = np.broadcast_to(np.asarray(dc, dtype=float), (cycles,))
    sigma_jitter = loop.jitter_rms if jitter else 0.0
    error = np.zeros(cycles) if quantizer_error is None else np.broadcast_to(np.asarray(quantizer_error, dtype=float), (cycles,))

    def noise_voltage(duration):
        # white input noise of one-sided density S held for a time d has variance S/(2 d)
        if not noise or loop.noise_density <= 0:
            return 0.0
        return rng.normal(0.0, math.sqrt(loop.noise_density / (2 * duration)))

    currents = (dac_currents(units1, bits), dac_currents(units2, bits))
    for n in range(cycles):
        sampled[n] = state[vo2]
        new_bits = (state[vo2] + error[n] > thresholds).astype(float)
        codes[n] = (2 * new_bits.sum() - LEVELS) / LEVELS

        # old code until each unit's edge, then the new code until the next sampling edge
        shift = rng.normal(0.0, sigma_jitter) if sigma_jitter > 0 else 0.0
        time = 0.0
        for instant, current1, current2, jump in switching.events(bits, new_bits, currents, spread_rng):
            edge = instant + shift
            inputs = np.array([*currents, dc_levels[n] + noise_voltage(edge - time)])
            state = stepper.step(state, inputs, edge - time)
            if jump is not None:
                state = state + jump
            time, currents = edge, (current1, current2)
        inputs = np.array([*currents, dc_levels[n] + noise_voltage(loop.period - time)])
        state = stepper.step(state, inputs, loop.period - time)
        bits = new_bits
    return (codes, sampled) if outputs else codes


def input_boundary(loop):
    """The instant after the sampling edge at which replay() changes from a cycle's first input to its second."""
    return Switching(loop, np.zeros((len(STATES), len(INPUTS)))).boundary


def replay(loop, bits, inputs, tone_frequency=0.0, amplitude=0.0, phase=0.0, state=None, offsets=(0.0, 0.0)):
    """vo2 at each sampling edge of the open loop, driven by a given code sequence.

    bits holds one row of seven code bits more than there are cycles: the code held before the first
    edge, then the code decided at each edge. inputs holds the input voltage added to the tone in the
    two parts of each cycle, before and after input_boundary(). offsets are a voltage at the input and
    a current into the second summing node. The DAC edges and the mean transition charges apply as in
    simulate(); no noise, jitter or charge spread is applied.
    """
    bits = np.asarray(bits, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    cycles = len(bits) - 1
    if cycles < 1 or bits.shape[1:] != (LEVELS,) or inputs.shape != (cycles, 2):
        raise ValueError(f"replay of {cycles} cycles needs bits of {cycles + 1} by {LEVELS} and inputs of {cycles} by 2")
    m, b = state_equations(loop, tone_frequency)
    stepper = Stepper(m, b)
    switching = Switching(loop, b)
    units1 = np.asarray(loop.dac1, dtype=float)
    units2 = np.asarray(loop.dac2, dtype=float)

    if state is None:
        state = np.zeros(len(STATES))
        state[STATES.index("sine")] = amplitude * math.sin(phase)
        state[STATES.index("cosine")] = amplitude * math.cos(phase)
    state = np.array(state, dtype=float)
    vo2 = STATES.index("vo2")
    outputs = np.empty(cycles)
    for n in range(cycles):
        outputs[n] = state[vo2]
        time = 0.0
        currents = (dac_currents(units1, bits[n]), dac_currents(units2, bits[n]))
        for part, (instant, current1, current2, jump) in enumerate(switching.events(bits[n], bits[n + 1], currents)):
            forcing = np.array([currents[0], currents[1] + offsets[1], inputs[n, min(part, 1)] + offsets[0]])
            state = stepper.step(state, forcing, instant - time)
            if jump is not None:
                state = state + jump
            time, currents = instant, (current1, current2)
        forcing = np.array([currents[0], currents[1] + offsets[1], inputs[n, 1] + offsets[0]])
        state = stepper.step(state, forcing, loop.period - time)
    return outputs


def coherent_frequency(loop, tone_bin, record_length):
    return tone_bin / (record_length * loop.period)


def with_changes(loop, **changes):
    return replace(loop, **changes)
