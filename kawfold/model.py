import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .core import CROSSINGS, crossing_levels
from .encoder import encode, thermometer
from .measure import LSB, MeasurementError
from .spectrum import sndr_db
from .static import FINE, detector_of

FOLDERS = 4
RING = 2 * FINE
SAMPLE_RATE = 100e6
REFERENCE_FREQUENCY = 10e6
COARSE_TRANSITIONS = np.array([16, 32, 48])
RANGE_CROSSINGS = np.array([-2, 66])
GRID = np.linspace(-34 * LSB, 34 * LSB, 6801)

# pair w l and load pieces of the schematic
PAIR_AREA = 36 * 0.35
LOAD_PIECE = (2.85, 24.0)
LOAD_PIECES = 2

STAGE_M = np.arange(-5, 21)
STAGE_CROSSING = 2 + 4 * STAGE_M
STAGE_FOLDER = STAGE_M % FOLDERS
STAGE_SIGN = (-1.0) ** (STAGE_M // 4)
CENTRED = (1, 2)


@dataclass
class Stages:
    """Crossing and width in volts of vd and amplitude of every stage's current, and each folder's constant."""
    crossing: np.ndarray
    width: np.ndarray
    amplitude: np.ndarray
    centring: np.ndarray


@dataclass
class Dynamics:
    """Delay at 10 MHz and one-pole bandwidth from the input to each crossing 0 to 64."""
    delay: np.ndarray
    bandwidth: np.ndarray


def ring_conductance(ring_ohm, load_ohm):
    """Nodal matrix of the ring: nodes 0 to 15 are S0P to S15P and 16 to 31 are S0N to S15N, segment k joins
    node k to node k + 1 modulo 32, so S15P meets S0N, and the loads tie F0 to F3 (nodes 4j and 4j + 16) to VDD."""
    resistance = np.broadcast_to(np.asarray(ring_ohm, float), (RING,))
    if np.any(resistance <= 0) or load_ohm <= 0:
        raise MeasurementError("ring and load resistances must be positive")
    conductance = np.zeros((RING, RING))
    for k in range(RING):
        a, b, g = k, (k + 1) % RING, 1 / resistance[k]
        conductance[[a, b], [a, b]] += g
        conductance[a, b] -= g
        conductance[b, a] -= g
    for j in range(FOLDERS):
        for node in (4 * j, 4 * j + FINE):
            conductance[node, node] += 1 / load_ohm
    return conductance


def transimpedance(conductance):
    """Fold signals S0 to S15 for a unit differential current of each folder, half into its P node and half
    out of its N node."""
    injection = np.zeros((RING, FOLDERS))
    for j in range(FOLDERS):
        injection[4 * j, j], injection[4 * j + FINE, j] = 0.5, -0.5
    nodes = np.linalg.solve(conductance, injection)
    return nodes[:FINE] - nodes[FINE:]


def folder_currents(vd, stages):
    """Differential current of each folder: a tanh((vd - c) / w) of every stage with its sign, plus the centring."""
    vd = np.asarray(vd, float)[:, None]
    terms = STAGE_SIGN * stages.amplitude * np.tanh((vd - stages.crossing) / stages.width)
    currents = np.column_stack([terms[:, STAGE_FOLDER == j].sum(axis=1) for j in range(FOLDERS)])
    return currents + stages.centring


def fold_signals(vd, stages, impedance):
    """S0 to S15 against vd, one column each."""
    return folder_currents(vd, stages) @ impedance.T


def fit_stages(vd, folder_outputs, impedance):
    """Stages whose currents, through the ring, give the folder outputs S0, S4, S8 and S12 of a DC sweep."""
    vd, folder_outputs = np.asarray(vd, float), np.asarray(folder_outputs, float)
    if folder_outputs.shape != (len(vd), FOLDERS) or len(vd) < 100:
        raise MeasurementError("the sweep needs at least 100 points of the four folder outputs")
    currents = np.linalg.solve(impedance[::4], folder_outputs.T).T

    crossing, width, amplitude = (STAGE_CROSSING - 32) * LSB, np.full(STAGE_M.size, 5 * LSB), np.zeros(STAGE_M.size)
    centring = np.zeros(FOLDERS)
    for j in range(FOLDERS):
        members = np.flatnonzero(STAGE_FOLDER == j)
        count, target = members.size, currents[:, j]
        swing = np.ptp(target) / 2

        def residual(parameters):
            trial = Stages(crossing.copy(), width.copy(), amplitude.copy(), np.zeros(FOLDERS))
            trial.amplitude[members], trial.crossing[members], trial.width[members] = np.split(parameters[:3 * count], 3)
            if j in CENTRED:
                trial.centring[j] = parameters[-1]
            return (folder_currents(vd, trial)[:, j] - target) / swing

        start = np.concatenate([np.full(count, swing), crossing[members], width[members], [0.0] * (j in CENTRED)])
        lower = np.concatenate([np.zeros(count), crossing[members] - 4 * LSB, np.full(count, 0.5 * LSB),
                                [-np.inf] * (j in CENTRED)])
        upper = np.concatenate([np.full(count, 10 * swing), crossing[members] + 4 * LSB, np.full(count, 30 * LSB),
                                [np.inf] * (j in CENTRED)])
        fitted = least_squares(residual, start, bounds=(lower, upper), x_scale="jac")
        if not fitted.success:
            raise MeasurementError(f"the stages of F{j} did not fit: {fitted.message}")
        amplitude[members], crossing[members], width[members] = np.split(fitted.x[:3 * count], 3)
        if j in CENTRED:
            centring[j] = fitted.x[-1]
    return Stages(crossing, width, amplitude, centring)


def crossing_points(stages, impedance):
    """Crossings 0 to 64 of the model's fold signals, in volts of vd, and the slope of each."""
    signals = fold_signals(GRID, stages, impedance)
    return crossing_levels(GRID, [signals[:, i] for i in range(FINE)])


def referred(levels, slopes, residuals):
    """Crossings moved by each fine detector's input offset, through the fold slope."""
    return np.asarray(levels) + np.asarray(residuals)[detector_of(CROSSINGS)] / np.asarray(slopes)


def transfer_at(frequencies, magnitude, phase, reference=REFERENCE_FREQUENCY):
    """Phase delay at the reference frequency and -3 dB frequency of one AC transfer."""
    frequencies, magnitude, phase = (np.asarray(x, float) for x in (frequencies, magnitude, phase))
    if len(frequencies) < 4 or np.any(np.diff(frequencies) <= 0) or not frequencies[0] < reference < frequencies[-1]:
        raise MeasurementError("the AC run does not bracket the reference frequency")
    if not np.all(np.isfinite(magnitude)) or magnitude[0] <= 0:
        raise MeasurementError("the AC run has no transfer at its lowest frequency")
    # the transfer is real at DC, so its phase there is the multiple of pi nearest the lowest frequency's
    lag = np.interp(np.log(reference), np.log(frequencies), math.pi * round(phase[0] / math.pi) - phase)
    delay = lag / (2 * math.pi * reference)
    below = np.flatnonzero(magnitude < magnitude[0] / math.sqrt(2))
    if not len(below) or below[0] == 0:
        raise MeasurementError("the transfer does not fall 3 dB within the AC run")
    k = below[0]
    level = np.log(magnitude[0] / math.sqrt(2))
    fraction = (level - np.log(magnitude[k - 1])) / (np.log(magnitude[k]) - np.log(magnitude[k - 1]))
    bandwidth = math.exp(np.log(frequencies[k - 1]) + fraction * (np.log(frequencies[k]) - np.log(frequencies[k - 1])))
    return delay, bandwidth


def crossing_dynamics(points, runs):
    """Each crossing's delay and bandwidth at its own fold signal, from the AC run at the operating point
    nearest its ideal level; runs[k] holds frequency, then magnitude and phase of S0 to S15."""
    points = np.asarray(points, float)
    if len(points) != len(runs) or not len(points):
        raise MeasurementError("AC runs and operating points do not pair up")
    delay, bandwidth = np.zeros(CROSSINGS.size), np.zeros(CROSSINGS.size)
    for index, n in enumerate(CROSSINGS):
        nearest = int(np.argmin(np.abs(points - (n - 32) * LSB)))
        frequency, magnitude, phase = runs[nearest]
        delay[index], bandwidth[index] = transfer_at(frequency, magnitude[detector_of(n)], phase[detector_of(n)])
    return Dynamics(delay, bandwidth)


def seen_inputs(amplitude, frequency, phase, times, dynamics):
    """The sine as each crossing sees it: through a pure delay and a pole that give its delay at 10 MHz."""
    bandwidth = np.asarray(dynamics.bandwidth, float)
    pure = dynamics.delay - np.arctan(REFERENCE_FREQUENCY / bandwidth) / (2 * math.pi * REFERENCE_FREQUENCY)
    gain = 1 / np.sqrt(1 + (frequency / bandwidth) ** 2)
    lag = 2 * math.pi * frequency * pure + np.arctan(frequency / bandwidth)
    return amplitude * gain * np.sin(2 * math.pi * frequency * np.asarray(times)[:, None] + phase - lag)


def decisions(seen, levels, detector_noise=None):
    """Fine, coarse and over-range decisions from the input that each crossing sees.

    seen has one column for each crossing 0 to 64, then the three coarse and the two over-range crossings;
    levels the same. A fine detector toggles at each of its crossings, from its state below crossing 0."""
    seen, levels = np.asarray(seen, float), np.asarray(levels, float)
    fine_count = CROSSINGS.size
    if seen.shape[-1] != fine_count + 5 or levels.shape != (fine_count + 5,):
        raise MeasurementError("each crossing needs a seen input and a level")
    margin = seen - levels
    if detector_noise is not None:
        margin[:, :fine_count] += detector_noise[:, detector_of(CROSSINGS)]
    passed = margin > 0
    below = thermometer(-1)[0]
    toggles = np.zeros((len(seen), FINE), int)
    for index, n in enumerate(CROSSINGS):
        toggles[:, detector_of(n)] += passed[:, index]
    fine = below ^ (toggles % 2 == 1)
    coarse = passed[:, fine_count:fine_count + 3]
    return fine, coarse, ~passed[:, fine_count + 3], passed[:, fine_count + 4]


def side_levels(levels):
    """Fine crossings, then the coarse and over-range comparators at their ideal levels."""
    return np.concatenate([levels, (COARSE_TRANSITIONS - 32) * LSB, (RANGE_CROSSINGS - 32) * LSB])


def side_dynamics(dynamics):
    """Coarse comparators take the delay of S14's crossing at their transition, the over-range ones that of the
    nearest end crossing, since the AC runs reach only the fine signals."""
    picks = np.concatenate([CROSSINGS, COARSE_TRANSITIONS, [0, 64]])
    return Dynamics(np.asarray(dynamics.delay)[picks], np.asarray(dynamics.bandwidth)[picks])


def convert_sine(levels, dynamics, samples, cycles, amplitude, phase=0.1, jitter=0.0, detector_noise=0.0,
                 rate=SAMPLE_RATE, seed=1):
    """Codes of a coherent sine: every crossing sees it through its own delay and pole, the clock jitters and each
    detector adds noise at its input (given here in volts of vd)."""
    generator = np.random.default_rng(seed)
    frequency = cycles * rate / samples
    times = np.arange(samples) / rate + jitter * generator.standard_normal(samples)
    seen = seen_inputs(amplitude, frequency, phase, times, side_dynamics(dynamics))
    noise = detector_noise * generator.standard_normal((samples, FINE))
    fine, coarse, under, over = decisions(seen, side_levels(levels), noise)
    return encode(fine, coarse, under, over)


def sine_sndr(levels, dynamics, samples, cycles, amplitude, **options):
    return sndr_db(convert_sine(levels, dynamics, samples, cycles, amplitude, **options), cycles)


def kit_parameters(path, names):
    """Numeric parameters of a kit model file, name = value, as the kit writes them on .param and + lines."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    found = {}
    for name in names:
        match = re.search(rf"(?:^\.param|^\+)\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
        if not match:
            raise MeasurementError(f"{path} gives no number for {name}")
        found[name] = float(match[1])
    return found


def mismatch_sigmas(pdk_root):
    """Sigma of a stage pair's threshold difference and of a folder load's relative resistance, from the kit.

    In weak inversion the kit's voff term shifts the current as a threshold does, so it is added to vth0's."""
    spice = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_pr/spice"
    nfet = kit_parameters(spice / "sky130_fd_pr__nfet_01v8__mismatch.corner.spice",
                          ["sky130_fd_pr__nfet_01v8__vth0_slope", "sky130_fd_pr__nfet_01v8__voff_slope"])
    device = math.hypot(*nfet.values()) / math.sqrt(PAIR_AREA)
    resistor = kit_parameters(spice / "sky130_fd_pr__res_high_po.model.spice",
                              ["rsheet", "rhead_ps", "body_pelgrom", "head_pelgrom", "rbody_dw"])
    width, length = LOAD_PIECE
    body_width = width + resistor["rbody_dw"]
    body = resistor["rsheet"] * (length + 0.247) / body_width
    head = resistor["rhead_ps"] / (body_width + 0.1558)
    rows = max(math.floor(0.5 + (width - 0.33) / 0.36), 1)
    body_sigma = resistor["body_pelgrom"] / math.sqrt(width * length)
    head_sigma = resistor["head_pelgrom"] / math.sqrt((width + 0.525) * rows)
    piece = math.hypot(body * body_sigma, head * head_sigma)
    load = piece * math.sqrt(LOAD_PIECES) / (LOAD_PIECES * (body + head))
    return math.sqrt(2) * device, load


def folder_offsets(stages, pair_sigma, load_sigma, load_current, seed):
    """Stages moved by a drawn pair threshold each, and each folder's load mismatch as a differential current."""
    generator = np.random.default_rng(seed)
    crossing = stages.crossing + pair_sigma * generator.standard_normal(stages.crossing.size)
    load = math.sqrt(2) * load_sigma * load_current * generator.standard_normal(FOLDERS)
    return replace(stages, crossing=crossing, centring=stages.centring + load)
