"""Ramp times, ratio and noise of the converter, path by path, from the parameters of its blocks."""

import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CLOCK_PERIOD = 125e-9
RESET_CYCLES = 4
# CMP reaches the state register through two flip-flops, so reset follows the trip by two edges
# after the first edge that samples it.
SYNCHRONISER_CYCLES = 2

# sensor bench model
PAD = 0.3e-12
SERIES = 1e3
LEAK = 1e9

FIELDS = {
    "corner": str, "run": str, "temperature": float, "threshold": float,
    "mirror_volts": list, "mirror_amps": list,
    "reset_level": float, "node_capacitance": float, "release_charge": float, "node_leak": float,
    "select_sensor": float, "select_reference": float, "reference": dict,
    "delay_slopes": list, "delay_seconds": list,
    "comparator_noise_hz": list, "comparator_noise": list,
    "current_noise_hz": list, "current_noise": list,
}


class ModelError(Exception):
    pass


@dataclass
class Parameters:
    """What the block simulations of one corner give the model. Units are SI; noise is one-sided V^2/Hz
    (comparator, referred to its input) and A^2/Hz (charging current)."""
    corner: str
    run: str
    temperature: float
    threshold: float
    mirror_volts: list
    mirror_amps: list
    reset_level: float
    node_capacitance: float
    release_charge: float
    node_leak: float
    select_sensor: float
    select_reference: float
    reference: dict
    delay_slopes: list
    delay_seconds: list
    comparator_noise_hz: list
    comparator_noise: list
    current_noise_hz: list
    current_noise: list

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")


def load(path):
    """Parameters from a file that save wrote, every field present, of its type and finite."""
    try:
        raw = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    if not isinstance(raw, dict) or set(raw) != set(FIELDS):
        raise ModelError(f"{path}: the fields are not those of the model's parameters")
    for name, kind in FIELDS.items():
        value = raw[name]
        if kind is float:
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{path}: {name} is not a finite number")
        elif not isinstance(value, kind):
            raise ModelError(f"{path}: {name} is not a {kind.__name__}")
        elif kind is list and (len(value) < 2 or not np.all(np.isfinite(np.asarray(value, dtype=float)))):
            raise ModelError(f"{path}: {name} is not a list of finite numbers")
    raw["reference"] = {int(code): float(value) for code, value in raw["reference"].items()}
    return Parameters(**raw)


# charging current

def current_at(parameters, volts):
    return float(np.interp(volts, parameters.mirror_volts, parameters.mirror_amps))


def mean_current(parameters, start, end):
    """The current that charges a fixed capacitance from start to end in the time that I(V) takes."""
    grid = np.linspace(start, end, 201)
    amps = np.interp(grid, parameters.mirror_volts, parameters.mirror_amps)
    return float((end - start) / np.trapezoid(1 / amps, grid))


# comparator delay

def delay(parameters, slope):
    slopes = np.asarray(parameters.delay_slopes)
    if not slopes.min() <= slope <= slopes.max():
        raise ModelError(f"slope {slope * 1e-6:.4f} V/us is outside the comparator runs "
                         f"({slopes.min() * 1e-6:.4f} to {slopes.max() * 1e-6:.4f} V/us)")
    order = np.argsort(slopes)
    return float(np.interp(math.log(slope), np.log(slopes[order]), np.asarray(parameters.delay_seconds)[order]))


# paths: (series resistance, capacitance) from RAMP outwards

def sensor_path(parameters, capacitance):
    return [(parameters.select_sensor, PAD), (SERIES, capacitance)], LEAK


def reference_path(parameters, code):
    if code not in parameters.reference:
        raise ModelError(f"no reference capacitance at code {code}")
    return [(parameters.select_reference, parameters.reference[code])], math.inf


@dataclass
class Ramp:
    time: float
    crossing: float
    delay: float
    slope: float
    capacitance: float
    ladder: float
    leak: float


def ramp(parameters, path):
    """One ramp from release to the comparator's output.

    The mirror charges RAMP's own capacitance and the path. Once the ladder's RC settles (a few ns), every
    node ramps at one slope s, each lower than RAMP by s times its resistor and the capacitance beyond it,
    so when RAMP reaches the threshold the path holds less charge than its capacitance times the threshold.
    The off gates and the sensor's leakage draw from the current, and the comparator adds its delay at s."""
    ladder, leak_resistance = path
    threshold = parameters.threshold
    start = parameters.reset_level
    path_capacitance = sum(capacitance for _, capacitance in ladder)
    total = parameters.node_capacitance + path_capacitance
    current = mean_current(parameters, start, threshold)
    slope = current / total

    for _ in range(4):
        volts, beyond, level = [], path_capacitance, threshold
        for resistance, capacitance in ladder:
            level -= slope * resistance * beyond
            volts.append(level)
            beyond -= capacitance
        path_charge = sum(capacitance * (volt - start) for (_, capacitance), volt in zip(ladder, volts))
        leak = (start + volts[-1]) / 2 / leak_resistance
        charge = parameters.release_charge + parameters.node_capacitance * (threshold - start) + path_charge
        crossing = charge / (current - parameters.node_leak - leak)
        slope = (current_at(parameters, threshold) - parameters.node_leak - volts[-1] / leak_resistance) / total

    ideal = path_capacitance * (threshold - start)
    lost = ideal - path_charge
    comparator = delay(parameters, slope)
    return Ramp(crossing + comparator, crossing, comparator, slope, path_capacitance, -lost / current, leak)


def ratio(parameters, sensor, code):
    return ramp(parameters, sensor_path(parameters, sensor)).time / ramp(parameters, reference_path(parameters, code)).time


def nonlinearity(parameters, code, low=2e-12, high=12e-12, points=64):
    """Largest distance of the ratio from the line through its ends, in % of the span."""
    capacitances = np.linspace(low, high, points)
    values = np.array([ratio(parameters, capacitance, code) for capacitance in capacitances])
    line = values[0] + (values[-1] - values[0]) * (capacitances - low) / (high - low)
    return float(np.max(np.abs(values - line)) / abs(values[-1] - values[0]) * 100), capacitances, values


# noise

def period(ramp_time):
    """Release to release: the trip is sampled on the next clock edge, synchronised, then held in reset."""
    return (math.ceil(ramp_time / CLOCK_PERIOD) + SYNCHRONISER_CYCLES + RESET_CYCLES) * CLOCK_PERIOD


def frame(sensor, reference, ramps):
    """Release times of one frame, the sensor's ramps first."""
    sensor_releases = np.arange(ramps) * period(sensor.time)
    reference_releases = ramps * period(sensor.time) + np.arange(ramps) * period(reference.time)
    return sensor_releases, reference_releases


def _psd(hz, density, grid):
    """A one-sided spectrum from the .noise run, interpolated in log-log onto grid (zero outside it)."""
    hz, density = np.asarray(hz), np.asarray(density)
    inside = (grid >= hz[0]) & (grid <= hz[-1])
    found = np.zeros_like(grid)
    found[inside] = np.exp(np.interp(np.log(grid[inside]), np.log(hz), np.log(np.maximum(density, 1e-300))))
    found[found < 1e-290] = 0.0
    return found


def _coherent(psd_hz, psd, times, weights, lengths, top, step):
    """Integral of the spectrum times |sum of weight * window transform|^2, on a linear grid up to top."""
    total = 0.0
    edges = np.arange(step / 2, top, step)
    for chunk in np.array_split(edges, max(1, len(edges) // 4000)):
        phase = np.exp(-2j * np.pi * np.outer(chunk, times))
        shape = np.sinc(np.outer(chunk, lengths)) if lengths is not None else 1.0
        transfer = np.abs((phase * shape) @ weights) ** 2
        total += float(np.sum(_psd(psd_hz, psd, chunk) * transfer) * step)
    return total


def _incoherent(psd_hz, psd, weights, lengths, bottom):
    """Above bottom the windows are many periods apart, so their terms add in power."""
    if psd_hz[-1] <= bottom:
        return 0.0
    grid = np.logspace(math.log10(bottom), math.log10(psd_hz[-1]), 4000)
    shape = np.sinc(np.outer(grid, lengths)) ** 2 if lengths is not None else np.ones((grid.size, weights.size))
    power = shape @ (weights ** 2)
    return float(np.trapezoid(_psd(psd_hz, psd, grid) * power, grid))


def noise(parameters, sensor, code, ramps=64, split=1e6):
    """Relative rms of the ratio over one frame of ramps, as (comparator, current, reset, total).

    Each trip moves its ramp by the comparator's input noise over the slope, each ramp averages the
    charging current's noise over its length, and each release leaves kT/C on RAMP and the path. Offsets
    and slow noise that both halves of the frame share cancel in the ratio, so the spectra are weighted by
    the frame's own pattern of trips and windows, with 1/f noise correlated across it."""
    ramps_sensor = ramp(parameters, sensor_path(parameters, sensor))
    ramps_reference = ramp(parameters, reference_path(parameters, code))
    sensor_releases, reference_releases = frame(ramps_sensor, ramps_reference, ramps)
    step = 1 / (40 * (reference_releases[-1] + period(ramps_reference.time)))

    # comparator: a sample at each trip
    times = np.concatenate((sensor_releases + ramps_sensor.crossing, reference_releases + ramps_reference.crossing))
    weights = np.concatenate((np.full(ramps, 1 / (ramps * ramps_sensor.slope * ramps_sensor.time)),
                              np.full(ramps, -1 / (ramps * ramps_reference.slope * ramps_reference.time))))
    hz, density = parameters.comparator_noise_hz, parameters.comparator_noise
    comparator = _coherent(hz, density, times, weights, None, split, step) + _incoherent(hz, density, weights, None, split)

    # charging current: a window over each ramp
    current = current_at(parameters, parameters.threshold / 2)
    centres = np.concatenate((sensor_releases + ramps_sensor.crossing / 2, reference_releases + ramps_reference.crossing / 2))
    lengths = np.concatenate((np.full(ramps, ramps_sensor.crossing), np.full(ramps, ramps_reference.crossing)))
    weights = np.concatenate((np.full(ramps, 1 / (ramps * current * ramps_sensor.time)),
                              np.full(ramps, -1 / (ramps * current * ramps_reference.time)))) * lengths
    hz, density = parameters.current_noise_hz, parameters.current_noise
    charging = _coherent(hz, density, centres, weights, lengths, split, step) + _incoherent(hz, density, weights, lengths, split)

    # reset: kT/C on RAMP and the path, a fresh sample at every release
    kelvin = parameters.temperature + 273.15
    reset = 0.0
    for found in (ramps_sensor, ramps_reference):
        capacitance = parameters.node_capacitance + found.capacitance
        reset += BOLTZMANN * kelvin / capacitance / (found.slope * found.time) ** 2 / ramps

    return tuple(math.sqrt(value) for value in (comparator, charging, reset, comparator + charging + reset))


# sensitivities for integrators

def sensitivities(parameters, code=8):
    """How the ratio moves with what lies outside the IP, each as (description, value, unit)."""
    global PAD, SERIES, LEAK
    found = []
    base_2p, base_5p, base_12p = (ratio(parameters, capacitance, code) for capacitance in (2e-12, 5e-12, 12e-12))
    found.append(("gain at 5 pF", (ratio(parameters, 5.1e-12, code) - base_5p) / 0.1, "per pF"))
    slope = (base_12p - base_2p) / 10
    found.append(("zero of the endpoint line", -(base_2p / slope - 2), "pF of sensor"))
    saved = PAD, SERIES, LEAK
    try:
        SERIES = saved[1] + 1e3
        found.append(("series resistance, +1 kohm at 12 pF", (ratio(parameters, 12e-12, code) / base_12p - 1) * 100, "%"))
        SERIES = saved[1]
        LEAK = 100e6
        found.append(("sensor leakage of 100 Mohm in place of 1 Gohm, at 12 pF", (ratio(parameters, 12e-12, code) / base_12p - 1) * 100, "%"))
        LEAK = saved[2]
        PAD = saved[0] + 0.1e-12
        found.append(("pad, +0.1 pF at 2 pF", (ratio(parameters, 2e-12, code) / base_2p - 1) * 100, "%"))
    finally:
        PAD, SERIES, LEAK = saved
    if code + 1 in parameters.reference:
        found.append((f"trim step from code {code} to {code + 1}",
                      (parameters.reference[code + 1] / parameters.reference[code] - 1) * 100, "% of Cref"))
    slower = Parameters(**{**asdict(parameters), "delay_seconds": [value + 1e-9 for value in parameters.delay_seconds]})
    found.append(("comparator delay, +1 ns at 2 pF", (ratio(slower, 2e-12, code) / base_2p - 1) * 100, "%"))
    return found


def smallest_sensor(parameters, periods=3, low=1e-15, high=2e-12):
    """The sensor capacitance whose ramp ends exactly periods clock periods after release: a smaller one faults.

    The comparator's delay is held at its fastest measured slope beyond it, since these ramps are steeper than
    any in the comparator runs."""
    fastest = max(parameters.delay_slopes)
    held = Parameters(**{**asdict(parameters), "delay_slopes": [*parameters.delay_slopes, max(1e15, 10 * fastest)],
                         "delay_seconds": [*parameters.delay_seconds, delay(parameters, fastest)]})

    def late(capacitance):
        return ramp(held, sensor_path(held, capacitance)).time - periods * CLOCK_PERIOD

    if late(low) >= 0 or late(high) <= 0:
        raise ModelError(f"no sensor from {low * 1e12:g} to {high * 1e12:g} pF ends {periods} periods after release")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if late(middle) < 0 else (low, middle)
    return (low + high) / 2


def main(argv=None):
    import sys
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m knitratio.model PARAMETERS.json", file=sys.stderr)
        return 2
    try:
        parameters = load(argv[0])
        print(f"# model at {parameters.corner}, parameters from {parameters.run}")
        for capacitance in (2e-12, 5e-12, 12e-12):
            print(f"ratio at {capacitance * 1e12:g} pF: {ratio(parameters, capacitance, 8):.7f}")
        for description, value, unit in sensitivities(parameters):
            print(f"{description}: {value:.4g} {unit}")
        print(f"smallest sensor that does not fault (ends after three periods): {smallest_sensor(parameters) * 1e12:.3f} pF")
        sensor, reference = ramp(parameters, sensor_path(parameters, 5e-12)), ramp(parameters, reference_path(parameters, 8))
        for ramps in (4, 16, 64, 256):
            worst = max(noise(parameters, capacitance, 8, ramps)[-1] for capacitance in (2e-12, 12e-12))
            length = ramps * (period(sensor.time) + period(reference.time))
            print(f"{ramps} ramps a part: frame of {length * 1e6:.1f} us at 5 pF, resolution {worst * 100:.4f} % rms")
    except ModelError as error:
        print(f"knitratio.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
