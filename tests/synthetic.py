"""Piecewise-linear converter waveforms with known ramp times, written as the benches write them."""

import numpy as np

EDGE = 2e-9


class Trace:
    def __init__(self, value):
        self.points = [(0.0, value)]

    def step(self, when, value, edge=EDGE):
        last = self.points[-1][1]
        self.points += [(when - edge / 2, last), (when + edge / 2, value)]

    def sample(self, time):
        times, values = zip(*self.points)
        return np.interp(time, times, values)


def sequence(durations, references, vdd=1.2, first_release=1e-6, reset=500e-9, latency=300e-9, timeout=8e-6,
             rg_edge=EDGE, stop=None, supply=None, current=9e-6, extra_resets=(), fb=(0.3, 0.3), faulted=()):
    """Waveforms for ramps of the given durations (None for a timed-out ramp) on the given capacitors.

    A tuple (start, length) in extra_resets replaces the reset length before ramp number start. FB sits at
    fb[0] while the sensor is selected and at fb[1] while the reference is. The ramps numbered in faulted end
    on the comparator with FAULT raised, as a ramp that ends within three periods of its release does."""
    rg, cmp, sel, fault = Trace(vdd), Trace(0.0), Trace(vdd if references[0] else 0.0), Trace(0.0)
    release = first_release
    lengths = dict(extra_resets)
    for index, (duration, reference) in enumerate(zip(durations, references)):
        rg.step(release, 0.0, rg_edge)
        if duration is None:
            reset_start = release + timeout
            fault.step(reset_start, vdd)
        else:
            cmp.step(release + duration, vdd)
            reset_start = release + duration + latency
            cmp.step(reset_start + 20e-9, 0.0)
            if index in faulted:
                fault.step(reset_start, vdd)
        rg.step(reset_start, vdd, rg_edge)
        if index + 1 < len(references) and references[index + 1] != reference:
            sel.step(reset_start, vdd if references[index + 1] else 0.0)
        release = reset_start + lengths.get(index + 1, reset)
        if duration is None or index in faulted:
            fault.step(release, 0.0)
    rg.step(release, 0.0, rg_edge)
    end = stop if stop is not None else release + 1e-6
    time = np.arange(0.0, end, 1e-9)
    supply_trace = np.full_like(time, vdd) if supply is None else supply(time)
    scale = supply_trace / vdd
    columns = {
        "time": time,
        "v(vdd)": supply_trace,
        "v(xcore.xswitches.rg)": rg.sample(time) * scale,
        "v(xcore.cmp)": cmp.sample(time) * scale,
        "v(sel)": sel.sample(time) * scale,
        "v(fault)": fault.sample(time) * scale,
        "v(xcore.fb)": fb[0] + (fb[1] - fb[0]) * sel.sample(time) / vdd,
        "i(vdd)": np.full_like(time, -current),
    }
    return columns


def write(path, columns, cut_rows=0, garble=None):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    if cut_rows:
        rows = rows[:-cut_rows]
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    if garble is not None:
        lines[garble] = lines[garble][: len(lines[garble]) // 2] + " nan-ish"
    path.write_text("\n".join(lines) + "\n")
    return path
