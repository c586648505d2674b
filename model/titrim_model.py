"""Behavioural model of the titrim stage, its polarity detector and its trim loop."""

import re
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
WINDOW_CYCLES = {0: 32, 1: 128, 2: 1024, 3: 4096}
TRIM_UNITS = 127
RESET_CODE = 64


@dataclass
class Stage:
    """Block figures of one corner. Capacitances in farads, voltages differential in volts."""

    c1: float = 1e-12
    c2: float = 1e-12
    summing_parasitic: float = 0.2e-12
    bridge: float = 6.9e-15
    trim_unit: float = 2.35e-15
    bridge_wiring: float = 20e-15
    vref: float = 0.6
    swing: float = 0.7
    ota_gain: float = 10 ** (82 / 20)
    beta: float = 0.45
    beta_gbw: float = 80e6
    amplify_time: float = 45e-9
    threshold_hi: float = 0.15
    threshold_lo: float = -0.15
    overrange_hi: float = 0.625
    overrange_lo: float = -0.625
    comparator_noise: float = 1e-3
    sampled_noise: float = None
    amplify_noise: float = 0.0
    detector_unit: float = 300e-15
    detector_integrating: float = 300e-15
    detector_feedback: float = 9e-15
    detector_feedback_parasitic: float = 0.0
    detector_top_parasitic: float = 0.09e-12
    detector_loop_gain: float = 1e4
    detector_leak: float = None
    comparator_threshold: float = 0.0
    skew: float = 0.0
    offset_before: float = 0.0
    offset_after: float = 0.0
    temperature: float = 300.15
    capacitor_sigma_area: float = 0.01

    def unit_sigma(self, capacitance):
        """Relative mismatch sigma of one cap_cmim, 1% over the square root of its area in um2."""
        area_um2 = capacitance / 1.5e-15
        return self.capacitor_sigma_area / np.sqrt(area_um2)

    @property
    def feedback_step(self):
        """Detector feedback at the residue scale.

        The flying capacitor, charged to vref, is discharged between the two top plates. Its plates'
        own capacitance to ground, charged to vcm +- vref/2, empties into the top plates as well.
        """
        charge = 2.0 * self.detector_feedback * self.vref + 0.5 * self.detector_feedback_parasitic * self.vref
        return charge / self.detector_unit

    @property
    def integrator_gain(self):
        return self.detector_unit / self.detector_integrating / (1.0 + 1.0 / self.detector_loop_gain)

    @property
    def integrator_leak(self):
        """Share of the integrator's state lost in each cycle, as measured, or else from its loop gain."""
        if self.detector_leak is not None:
            return self.detector_leak
        return 1.0 / (1.0 + self.detector_loop_gain)

    @property
    def stage_noise(self):
        """Noise of the stage's own sample at the input, as simulated, or else kT/C."""
        if self.sampled_noise is not None:
            return self.sampled_noise
        return np.sqrt(2.0 * BOLTZMANN * self.temperature / (self.c1 + self.c2 + self.summing_parasitic))

    @property
    def detector_noise(self):
        """kT/C of the detector's sample and of its transfer, differential, at the residue scale."""
        side = 4.0 * self.detector_unit + self.detector_top_parasitic
        return 2.0 * np.sqrt(BOLTZMANN * self.temperature * side) / self.detector_unit

    @property
    def settling_error(self):
        return np.exp(-2.0 * np.pi * self.beta_gbw * self.amplify_time)


@dataclass
class Logic:
    """Guard interval and step thresholds of titrim_ctrl, by window length."""

    guard: int
    thresholds: dict = field(default_factory=dict)

    def interval(self, window):
        return window if window <= self.guard else self.guard


def read_logic(path):
    """Guard length and thresholds from the localparams of the RTL, which must all be present."""
    with open(path) as handle:
        text = handle.read()
    guard = re.search(r"localparam\s+(?:int\s+)?GuardCycles\s*=\s*(\d+)\s*;", text)
    if guard is None:
        raise ValueError(f"{path}: no GuardCycles localparam")
    thresholds = {}
    for window in WINDOW_CYCLES.values():
        match = re.search(rf"localparam\s+(?:int\s+)?Threshold{window}\s*=\s*(\d+)\s*;", text)
        if match is None:
            raise ValueError(f"{path}: no Threshold{window} localparam")
        thresholds[window] = int(match.group(1))
    logic = Logic(int(guard.group(1)), thresholds)
    if logic.guard < 32 or logic.guard & (logic.guard - 1):
        raise ValueError(f"{path}: guard interval of {logic.guard} cycles is not a power of two from 32")
    if min(thresholds.values()) < 1:
        raise ValueError(f"{path}: a threshold below 1")
    return logic


# PN sequence

def pn_sequence(cycles):
    """PN chips (+1 or -1) from reset, as titrim_ctrl sends them.

    Cycle 0 sends the reset value 1 and half[0] resets to 1, so cycle 16 sends its complement. Every other
    cycle in the first half of a 32-cycle block takes a new LFSR bit, the second half the complements.
    """
    blocks = -(-cycles // 32)
    register = 0x2AD3
    bits = np.empty(16 * blocks, dtype=np.int8)
    bits[0] = 1
    for index in range(1, bits.size):
        bit = ((register >> 14) ^ (register >> 13)) & 1
        register = ((register << 1) | bit) & 0x7FFF
        bits[index] = bit
    halves = bits.reshape(blocks, 16)
    chips = np.concatenate([halves, 1 - halves], axis=1).reshape(-1)[:cycles]
    return 2 * chips.astype(np.int8) - 1


# Trim array

def trim_ratio(stage, unit_errors=None):
    """C1/C2 against code 0 to 127 for the bridge-coupled thermometer array.

    Code k puts units 0 to k-1 on the C1 side and the others on the C2 side. unit_errors (cases, 127)
    are the relative errors of the units, averaged over the two sides of the differential array.
    """
    if unit_errors is None:
        unit_errors = np.zeros((1, TRIM_UNITS))
    units = stage.trim_unit * (1.0 + unit_errors)
    bridge_node = stage.bridge + units.sum(axis=1, keepdims=True) + stage.bridge_wiring
    coupled = stage.bridge * units / bridge_node
    on_c1 = np.concatenate([np.zeros((units.shape[0], 1)), np.cumsum(coupled, axis=1)], axis=1)
    on_c2 = coupled.sum(axis=1, keepdims=True) - on_c1
    return (stage.c1 + on_c1) / (stage.c2 + on_c2)


def trim_step(stage):
    ratio = trim_ratio(stage)[0]
    return float((ratio[-1] - ratio[0]) / TRIM_UNITS)


def trim_range(stage):
    """Half the ratio span from code 0 to code 127, the largest start error the array can take out."""
    ratio = trim_ratio(stage)[0]
    return float((ratio[-1] - ratio[0]) / 2)


# Stage

def sub_adc(stage, vin, noise):
    """D of each cycle and its over-range flag from the two comparators and the over-range pair."""
    seen = vin + noise
    d = np.where(seen > stage.threshold_hi, 1, np.where(seen < stage.threshold_lo, -1, 0)).astype(np.int8)
    over = (seen > stage.overrange_hi) | (seen < stage.overrange_lo)
    return d, over


def swap(pn, d):
    return np.where(d != 0, pn * d, 1).astype(np.int8)


def residue(stage, vin, d, s, ratio):
    """Vres = 2 Vin - D Vref + S delta (Vin - D Vref) with the exact flip-around ratio, gain and settling.

    S = +1 puts C2 in feedback and C1 on the DAC, S = -1 the other way round.
    """
    sampling = np.where(s > 0, ratio, 1.0 / ratio)
    ideal = (1.0 + sampling) * vin - sampling * d * stage.vref
    feedback = np.where(s > 0, stage.c2, stage.c1)
    beta = stage.beta * feedback / stage.c2
    error = 1.0 / (1.0 + stage.ota_gain * beta) + stage.settling_error
    return np.clip(ideal * (1.0 - error), -stage.swing, stage.swing)


# Detector

@dataclass
class DetectorMismatch:
    """Relative errors of the detector's input, residue and DAC groups (cases,)."""

    input: np.ndarray
    residue: np.ndarray
    dac: np.ndarray


def draw_detector_mismatch(stage, generators):
    """Each group is two units per side for the input and one for the others, averaged over both sides."""
    sigma = stage.unit_sigma(stage.detector_unit)
    draws = np.array([generator.normal(0.0, sigma, 8) for generator in generators])
    return DetectorMismatch(draws[:, 0:4].mean(axis=1), draws[:, 4:6].mean(axis=1), draws[:, 6:8].mean(axis=1))


def detector_input(stage, vin_detector, vres, d, pn, mismatch=None, noise=0.0):
    """Per-cycle integrator input at the residue scale: PN (Vres - 2 Vin + D Vref + offset before) + offset after."""
    if mismatch is None:
        gains = (1.0, 1.0, 1.0)
    else:
        gains = (1.0 + mismatch.residue[:, None], 1.0 + mismatch.input[:, None], 1.0 + mismatch.dac[:, None])
    before = gains[0] * vres - gains[1] * 2.0 * vin_detector + gains[2] * d * stage.vref
    return pn * (before + stage.offset_before + noise) + stage.offset_after


def integrate(stage, inputs, comparator_noise, feedback=None):
    """Incremental first-order modulator over one interval along the last axis.

    The integrator starts at zero, leaks a share of its state in each cycle, and its first feedback is
    forced positive. Without feedback given, each later feedback is the sign of the integrator after the
    cycle before less the comparator's threshold, as its comparator decides it;
    with feedback given (the same shape as inputs), that sequence is used instead. Returns the integrator
    after each cycle and the comparator's decisions.
    """
    gain = stage.integrator_gain
    step = stage.feedback_step
    keep = 1.0 - stage.integrator_leak
    state = np.zeros(inputs.shape[:-1])
    trace = np.empty(inputs.shape)
    decisions = np.empty(inputs.shape, dtype=bool)
    present = np.ones(inputs.shape[:-1])
    for n in range(inputs.shape[-1]):
        if feedback is not None:
            present = feedback[..., n]
        state = keep * state + gain * (inputs[..., n] - step * present)
        trace[..., n] = state
        decisions[..., n] = state + comparator_noise[..., n] > stage.comparator_threshold
        present = np.where(decisions[..., n], 1.0, -1.0)
    return trace, decisions


# Signals

class Sine:
    """Sine of the given differential amplitude, one frequency and phase per case."""

    def __init__(self, amplitude, frequencies, phases, rate=10e6):
        self.amplitude = amplitude
        self.omega = 2.0 * np.pi * np.asarray(frequencies, dtype=float)[:, None] / rate
        self.phases = np.asarray(phases, dtype=float)[:, None]
        self.rate = rate

    def values(self, cycles):
        angle = self.omega * cycles[None, :] + self.phases
        slope = self.amplitude * self.omega * self.rate * np.cos(angle)
        return self.amplitude * np.sin(angle), slope


class Pulsed:
    """A level held for a share of every period and another level for the rest."""

    def __init__(self, cases, high, low, high_cycles, period):
        self.cases, self.high, self.low = cases, high, low
        self.high_cycles, self.period = high_cycles, period

    def values(self, cycles):
        level = np.where(cycles % self.period < self.high_cycles, self.high, self.low)
        vin = np.broadcast_to(level, (self.cases, cycles.size)).astype(float)
        return vin, np.zeros_like(vin)


class Bursts:
    """Another signal with a level beyond full scale for burst_cycles out of every period."""

    def __init__(self, signal, level, burst_cycles, period, offset=1000):
        self.signal, self.level = signal, level
        self.burst_cycles, self.period, self.offset = burst_cycles, period, offset

    def values(self, cycles):
        vin, slope = self.signal.values(cycles)
        burst = (cycles - self.offset) % self.period < self.burst_cycles
        return np.where(burst, self.level, vin), np.where(burst, 0.0, slope)


class Idle:
    def __init__(self, cases):
        self.cases = cases

    def values(self, cycles):
        vin = np.zeros((self.cases, cycles.size))
        return vin, vin.copy()


# Trim loop

@dataclass
class Run:
    """Result of a trim run: per case and window, the code and the ratio error during the window."""

    codes: np.ndarray
    errors: np.ndarray
    window: int

    def window_ends(self):
        return self.window * np.arange(1, self.codes.shape[1] + 1)


def simulate(stage, logic, signal, starts, seeds, conversions, window_select=3, threshold=None,
             drift=None, start_code=RESET_CODE, cal_enable=True, noise_seed=1):
    """Trim loop over whole windows, vectorised over cases.

    starts[i] is case i's ratio error C1/C2 - 1 at the reset code, seeds[i] the seed of its mismatch
    draws (detector units, trim units). drift, if given, maps cycle numbers to an added ratio error.
    The logic follows titrim_ctrl: intervals of the guard length, each counted only with cal_en, no
    over-range cycle and at least a quarter of its cycles with D != 0, a threshold test at the end of
    each window, and the new code in force two cycles after the window ends.
    """
    starts = np.asarray(starts, dtype=float)
    cases = starts.size
    window = WINDOW_CYCLES[window_select]
    interval = logic.interval(window)
    threshold = logic.thresholds[window] if threshold is None else threshold
    windows = -(-conversions // window)

    generators = [np.random.default_rng([int(seed), 7]) for seed in seeds]
    mismatch = draw_detector_mismatch(stage, generators)
    unit_sigma = stage.unit_sigma(stage.trim_unit) / np.sqrt(2.0)
    unit_errors = np.array([generator.normal(0.0, unit_sigma, TRIM_UNITS) for generator in generators])
    ratio_table = trim_ratio(stage, unit_errors)
    offset_table = ratio_table - ratio_table[:, [start_code]]
    noise = np.random.default_rng(noise_seed)
    pn_all = pn_sequence(windows * window)

    code = np.full(cases, start_code)
    previous = code.copy()
    accumulator = np.zeros(cases, dtype=np.int64)
    codes = np.empty((cases, windows), dtype=np.int64)
    errors = np.empty((cases, windows))
    rows = np.arange(cases)[:, None]

    for index in range(windows):
        cycles = np.arange(index * window, (index + 1) * window)
        pn = pn_all[cycles][None, :]

        # ratio error of each cycle
        held = np.where(np.arange(window) < 2, previous[:, None], code[:, None])
        error = starts[:, None] + offset_table[rows, held]
        if drift is not None:
            error = error + drift(cycles)[None, :]
        ratio = 1.0 + error

        # stage
        vin, slope = signal.values(cycles)
        sampled = vin + stage.stage_noise * noise.standard_normal(vin.shape)
        d, over = sub_adc(stage, sampled, stage.comparator_noise * noise.standard_normal(vin.shape))
        s = swap(pn, d)
        vres = residue(stage, sampled, d, s, ratio) + 2.0 * stage.amplify_noise * noise.standard_normal(vin.shape)

        # detector
        vin_detector = vin + stage.skew * slope
        inputs = detector_input(stage, vin_detector, vres, d, pn, mismatch,
                                stage.detector_noise * noise.standard_normal(vin.shape))
        shape = (cases, window // interval, interval)
        _, decisions = integrate(stage, inputs.reshape(shape),
                                 stage.comparator_noise * noise.standard_normal(shape))

        # logic
        counts = 1 + (2 * decisions.astype(np.int64) - 1).sum(axis=2)
        active = (d != 0).reshape(shape).sum(axis=2)
        clean = ~over.reshape(shape).any(axis=2)
        used = cal_enable & clean & (active >= interval // 4)
        total = accumulator + (counts * used).sum(axis=1)
        codes[:, index] = code
        errors[:, index] = error[:, -1]
        previous = code.copy()
        if not cal_enable:
            accumulator[:] = 0
            continue
        up = total >= threshold
        down = total <= -threshold
        code = np.where(up, np.minimum(code + 1, TRIM_UNITS), np.where(down, np.maximum(code - 1, 0), code))
        accumulator = np.where(up | down, 0, total)

    return Run(codes, errors, window)


def worst_after(run, conversion):
    """Largest and median ratio error over every window that ends after the given conversion."""
    late = run.window_ends() > conversion
    if not np.any(late):
        raise ValueError(f"no window ends after conversion {conversion}")
    values = np.abs(run.errors[:, late])
    return float(values.max()), float(np.median(values))


def conversions_to(run, target):
    """Conversions until every case's ratio error is first within target (the slowest case)."""
    reached = np.abs(run.errors) <= target
    if not np.all(reached.any(axis=1)):
        return None
    first = reached.argmax(axis=1)
    return int(run.window * first.max())
