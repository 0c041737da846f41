"""Ramp-time extraction from the converter's transient data.

python3 -m knitratio.ramps FIGURE FOLDER [options] reads what a bench deck wrote into FOLDER and prints its figures.
"""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

CLOCK_PERIOD = 125e-9
RESET_CYCLES = 4
RAMPS = 4
RESET_TOLERANCE = 0.05
TIMEOUT_CYCLES = 64
POWER_ON_VDD = 0.9
NEEDED = ("time", "vdd", "rg", "cmp", "sel", "fault")


class ExtractionError(Exception):
    """The data can't give a ramp time: a missing or garbled file, a missing edge or a broken sequence."""


@dataclasses.dataclass
class Ramp:
    release: float
    end: float | None
    reference: bool
    faulted: bool
    running: bool = False

    @property
    def time(self):
        return None if self.faulted or self.running or self.end is None else self.end - self.release


def read(path, stop=None):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise ExtractionError(f"{path}: {len(lines)} lines, too few for a transient")
    names = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise ExtractionError(f"{path}: a line that is not numbers ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise ExtractionError(f"{path}: rows of unequal length, or not as many as the {len(names)} names")
    columns = {}
    for index, name in enumerate(names):
        if name.endswith("#branch"):
            name = f"i({name[:-7]})"
        key = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        columns[key.rsplit(".", 1)[-1]] = rows[:, index]
    if absent := [name for name in NEEDED if name not in columns]:
        raise ExtractionError(f"{path}: no column {', '.join(absent)}")
    time = columns["time"]
    if not np.all(np.isfinite(rows)) or np.any(np.diff(time) <= 0):
        raise ExtractionError(f"{path}: non-finite values or a time axis that does not rise")
    if stop is not None and time[-1] < stop * (1 - 1e-6):
        raise ExtractionError(f"{path}: ends at {time[-1] * 1e6:.3f} us, before the run's stop at {stop * 1e6:.3f} us")
    return columns


def crossings(time, signal, level, rising):
    """Times where signal crosses level (an array, so that it may follow the supply), interpolated linearly."""
    difference = signal - level
    above = difference > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    left, right = difference[index], difference[index + 1]
    return time[index] + (time[index + 1] - time[index]) * left / (left - right)


def level_at(time, signal, when):
    return float(np.interp(when, time, signal))


def ramps(data, period=CLOCK_PERIOD, reset_cycles=RESET_CYCLES, until=None):
    """Every release up to until, paired with its end: the comparator's rise, or a reset with FAULT raised."""
    time, half = data["time"], data["vdd"] / 2

    # Below the power-on reset's 0.9 V the sequencer is held, so edges there are not its own.
    def powered(edges):
        return edges[np.interp(edges, time, data["vdd"]) >= POWER_ON_VDD]

    releases = powered(crossings(time, data["rg"], half, rising=False))
    resets = powered(crossings(time, data["rg"], half, rising=True))
    trips = powered(crossings(time, data["cmp"], half, rising=True))
    wanted = period * reset_cycles
    # The power-on reset has no defined length, so only resets that end a ramp are checked.
    for start in resets[resets > releases[0]] if releases.size else []:
        later = releases[releases > start]
        if later.size and abs(later[0] - start - wanted) > RESET_TOLERANCE * wanted:
            raise ExtractionError(f"the reset at {start * 1e6:.3f} us lasts {(later[0] - start) * 1e9:.1f} ns, not {wanted * 1e9:.0f} ns")
    found = []
    for release in releases:
        if until is not None and release > until:
            break
        following = resets[resets > release]
        tripped = trips[(trips > release) & (trips < (following[0] if following.size else time[-1]))]
        reference = level_at(time, data["sel"], release + period / 2) > level_at(time, half, release)
        if not following.size:
            # A ramp may still run when the transient stops, but not past the timeout and the synchroniser.
            if time[-1] - release > period * (TIMEOUT_CYCLES + reset_cycles):
                raise ExtractionError(f"the ramp released at {release * 1e6:.3f} us has no end: no reset follows it")
            found.append(Ramp(release, float(tripped[0]) if tripped.size else None, reference, False, running=True))
            break
        end_of_ramp = following[0]
        fault_window = min(end_of_ramp + wanted / 2, time[-1])
        faulted = level_at(time, data["fault"], fault_window) > level_at(time, half, fault_window)
        if not tripped.size and not faulted:
            raise ExtractionError(f"the ramp released at {release * 1e6:.3f} us ended with neither a comparator edge nor FAULT")
        found.append(Ramp(release, float(tripped[0]) if tripped.size else None, reference, faulted))
    return found


def frame(found, count=RAMPS):
    """The first count ramps of one capacitor followed by count of the other, none of them faulted, where the
    ramp before the first was ended by the comparator on the other capacitor.

    The first ramp after power-on follows no comparator trip, so it is never part of a frame. The first such
    window is the reference half of the first frame with the sensor half of the next."""
    for start in range(1, len(found) - 2 * count + 1):
        chosen = found[start:start + 2 * count]
        first = chosen[0].reference
        kinds = [ramp.reference for ramp in chosen]
        before = found[start - 1]
        if kinds != [first] * count + [not first] * count or before.reference == first or before.time is None:
            continue
        if any(ramp.faulted or ramp.time is None for ramp in chosen):
            continue
        return chosen
    raise ExtractionError(f"no frame of {count} ramps of each capacitor without a fault after the first ramp")


def ratio(chosen):
    sensor = [ramp.time for ramp in chosen if not ramp.reference]
    reference = [ramp.time for ramp in chosen if ramp.reference]
    return float(np.mean(sensor) / np.mean(reference))


def mean_current(data, start, stop, source="i(vdd)"):
    """Mean current drawn from the supply over [start, stop], from the source's branch current."""
    if source not in data:
        raise ExtractionError(f"no column {source}")
    return -window_mean(data, source, start, stop)


def window_mean(data, name, start, stop):
    """Time average of one column over [start, stop]."""
    time = data["time"]
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, data[name]), grid) / (stop - start))


def first_good_ramp(found, t0, tolerance=1e-3):
    """Time from t0 to the end of the first ramp after t0 from which every ended ramp is timed and within
    tolerance of its own capacitor's settled time (the mean of its last two). A ramp that times out after
    that point counts against it."""
    ended = [ramp for ramp in found if not ramp.running]
    settled = {}
    for kind in (False, True):
        last = [ramp.time for ramp in ended if ramp.reference == kind and ramp.time is not None][-2:]
        if len(last) == 2:
            settled[kind] = float(np.mean(last))
    if not settled:
        raise ExtractionError("no settled ramp time: fewer than two timed ramps of either capacitor")
    good = [ramp.time is not None and ramp.reference in settled and abs(ramp.time / settled[ramp.reference] - 1) <= tolerance
            for ramp in ended]
    for index, ramp in enumerate(ended):
        if good[index] and ramp.end > t0 and all(good[index:]):
            return ramp.end - t0
    raise ExtractionError("no ramp after t0 from which every later ramp is timed and within the tolerance of the settled ramp time")


def _frame_figures(folder, name, args):
    data = read(Path(folder) / name, args.stop)
    found = ramps(data, args.period, args.reset_cycles, args.until)
    chosen = frame(found, args.ramps)
    later = [ramp.release for ramp in found if ramp.release > chosen[-1].release]
    if not later:
        raise ExtractionError(f"{name}: the frame's last ramp is not followed by a release, so the frame is not whole")
    return data, found, chosen, later[0]


def number(path, low, high, what):
    """The last word of a file that the deck wrote with print, as a finite number within [low, high]."""
    try:
        value = float(Path(path).read_text().split()[-1])
    except (OSError, ValueError, IndexError):
        raise ExtractionError(f"{path}: no {what}") from None
    if not math.isfinite(value) or not low <= value <= high:
        raise ExtractionError(f"{path}: {value} is no {what}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("figure", choices=("convert", "linearity", "supply", "temperature", "startup"))
    parser.add_argument("folder")
    parser.add_argument("--stop", type=float, help="the run's stop time (s); data that ends earlier is truncated")
    parser.add_argument("--until", type=float, help="ignore releases after this time (s)")
    parser.add_argument("--period", type=float, default=CLOCK_PERIOD)
    parser.add_argument("--reset-cycles", type=int, default=RESET_CYCLES)
    parser.add_argument("--ramps", type=int, default=RAMPS)
    parser.add_argument("--sensor-pf", type=float,
                        help="the sensor's capacitance (pF); convert reads it from the run's csensor.txt without it")
    parser.add_argument("--pad-pf", type=float, default=0.3)
    parser.add_argument("--cases", nargs="+", default=[], help="file stems of the runs, for startup, linearity, supply and temperature")
    args = parser.parse_args(argv)
    try:
        for line in FIGURES[args.figure](args):
            print(line)
    except ExtractionError as error:
        print(f"knitratio.ramps: {error}", file=sys.stderr)
        return 1
    return 0


def _convert(args):
    data = read(Path(args.folder) / "ramps.txt", args.stop)
    found = ramps(data, args.period, args.reset_cycles, args.until)
    for kind, name in ((False, "sensor"), (True, "reference")):
        mine = [ramp for ramp in found if ramp.reference == kind and not ramp.running]
        timed = [ramp.time for ramp in mine if ramp.time is not None]
        yield f"{name}_timed = {len(timed)}"
        yield f"{name}_faulted = {sum(ramp.faulted for ramp in mine)}"
        if timed:
            yield f"{name}_ramp_us = {np.mean(timed) * 1e6:.6g}"
    yield f"faulted_ramps = {sum(ramp.faulted for ramp in found)}"
    try:
        chosen = frame(found, args.ramps)
    except ExtractionError as error:
        # A shorted or leaking sensor times out every sensor ramp. Its faults are reported above, and no
        # ratio is printed, so every row on it is left without a figure.
        yield f"# no ratio: {error}"
        return
    later = [ramp.release for ramp in found if ramp.release > chosen[-1].release]
    if not later:
        raise ExtractionError("the frame's last ramp is not followed by a release, so the frame is not whole")
    measured = ratio(chosen)
    sensor = args.sensor_pf * 1e-12 if args.sensor_pf is not None else number(
        Path(args.folder) / "csensor.txt", 1e-13, 1e-10, "sensor capacitance")
    expected = (sensor + args.pad_pf * 1e-12) / number(Path(args.folder) / "cref.txt", 1e-12, 1e-10, "reference capacitance")
    yield f"ratio = {measured:.7g}"
    yield f"ratio_error_pct = {(measured / expected - 1) * 100:.5g}"
    yield f"idd_ua = {mean_current(data, chosen[0].release, later[0]) * 1e6:.5g}"
    if "fb" not in data:
        raise ExtractionError("no column fb, the master current's voltage across R_SET")
    means = {False: [], True: []}
    for ramp in chosen:
        fb_mean = window_mean(data, "fb", ramp.release, ramp.end)
        means[ramp.reference].append(fb_mean)
        yield (f"# {'reference' if ramp.reference else 'sensor'} ramp at {ramp.release * 1e6:.3f} us: {ramp.time * 1e9:.2f} ns,"
               f" FB {level_at(data['time'], data['fb'], ramp.release) * 1e3:.2f} mV at release, {fb_mean * 1e3:.3f} mV over the ramp")
    sensor_fb, reference_fb = float(np.mean(means[False])), float(np.mean(means[True]))
    yield f"fb_sensor_mv = {sensor_fb * 1e3:.6g}"
    yield f"fb_reference_mv = {reference_fb * 1e3:.6g}"
    yield f"fb_path_pct = {(sensor_fb / reference_fb - 1) * 100:.4g}"


def _ratios(args):
    if not args.cases:
        raise ExtractionError("give the runs' file stems with --cases")
    found = {}
    for case in args.cases:
        _, _, chosen, _ = _frame_figures(args.folder, f"ramps_{case}.txt", args)
        found[case] = ratio(chosen)
    return found


def _capacitance(case):
    """The sensor capacitance in pF that a case's stem begins with, as in 12p or 2p_1v08."""
    head = case.split("_")[0]
    if not head.endswith("p"):
        raise ExtractionError(f"case {case} does not begin with a capacitance such as 12p")
    return float(head[:-1])


def _linearity(args):
    found = _ratios(args)
    capacitance = np.array([_capacitance(case) for case in found])
    values = np.array(list(found.values()))
    low, high = np.argmin(capacitance), np.argmax(capacitance)
    line = values[low] + (values[high] - values[low]) * (capacitance - capacitance[low]) / (capacitance[high] - capacitance[low])
    yield f"inl_pct_fs = {np.max(np.abs(values - line)) / abs(values[high] - values[low]) * 100:.5g}"
    for case, value in found.items():
        yield f"# ratio at {case}: {value:.7g}"


def _pairs(args, first, second):
    found = _ratios(args)
    shifts = []
    for case, value in found.items():
        if case.endswith("_" + first):
            other = case[: -len(first)] + second
            if other not in found:
                raise ExtractionError(f"case {case} has no partner {other}")
            shifts.append(abs(found[other] / value - 1) * 100)
            yield f"# {case[: -len(first) - 1]}: {value:.7g} at {first}, {found[other]:.7g} at {second}"
    if not shifts:
        raise ExtractionError(f"no case ends with _{first}")
    yield f"value = {max(shifts):.5g}"


def _supply(args):
    for line in _pairs(args, "1v08", "1v32"):
        yield line.replace("value =", "shift_pct =")


def _temperature(args):
    for line in _pairs(args, "0c", "70c"):
        yield line.replace("value =", "drift_pct =")


def _startup(args):
    if not args.cases:
        raise ExtractionError("startup needs --cases")
    worst = []
    for case in args.cases:
        folder = Path(args.folder)
        data = read(folder / f"ramps_{case}.txt", args.stop)
        found = ramps(data, args.period, args.reset_cycles, args.until)
        t0 = number(folder / f"t0_{case}.txt", 0.0, data["time"][-1], "supply crossing time t0")
        value = first_good_ramp(found, t0)
        worst.append(value)
        yield f"# {case}: first good ramp {value * 1e6:.3f} us after t0, {sum(r.faulted for r in found)} faulted ramps"
    yield f"first_ramp_us = {max(worst) * 1e6:.5g}"


FIGURES = {"convert": _convert, "linearity": _linearity, "supply": _supply, "temperature": _temperature, "startup": _startup}

if __name__ == "__main__":
    sys.exit(main())
