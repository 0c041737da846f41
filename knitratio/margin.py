"""Phase margin of a loop measured by two injections at one break.

python3 -m knitratio.margin FILE reads the wrdata file of the loop_gain bench
(frequency, then the real and imaginary parts of Tv and of Ti on each line).
"""

import argparse
import sys
from pathlib import Path

import numpy as np


def loop_gain(tv, ti):
    """Middlebrook's combination of the voltage and current return ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


def margin(frequency, tv, ti):
    """Phase margin in degrees, crossover frequency in Hz and DC gain in dB."""
    frequency = np.asarray(frequency, dtype=float)
    tv, ti = np.asarray(tv, dtype=complex), np.asarray(ti, dtype=complex)
    if frequency.ndim != 1 or not frequency.shape == tv.shape == ti.shape or len(frequency) < 2:
        raise ValueError("frequency, Tv and Ti must be vectors of one length, at least two points")
    if not all(np.all(np.isfinite(values)) for values in (frequency, tv, ti)):
        raise ValueError("NaN or infinity in the loop data")
    gain = loop_gain(tv, ti)
    if not np.all(np.isfinite(gain)):
        raise ValueError("Tv + Ti = -2 at some frequency")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and rising")

    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    below = np.nonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))[0]
    if magnitude_db[0] < 0 or len(below) == 0:
        raise ValueError("the loop gain never crosses 0 dB from above")

    # interpolate on log frequency between the two points around the first crossing
    k = below[0]
    fraction = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
    log_f = np.log10(frequency[k]) + fraction * (np.log10(frequency[k + 1]) - np.log10(frequency[k]))
    crossing_phase = phase[k] + fraction * (phase[k + 1] - phase[k])
    phase_margin = (crossing_phase + 180 + 180) % 360 - 180
    return phase_margin, 10 ** log_f, magnitude_db[0]


def read(path):
    """Frequency, Tv and Ti from a wrdata file with one scale column and a header."""
    lines = Path(path).read_text().splitlines()
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if number == 1 and fields[0] == "frequency":
                continue
            raise ValueError(f"{path}:{number}: not a line of numbers") from None
        if len(values) != 5:
            raise ValueError(f"{path}:{number}: expected 5 columns, found {len(values)}")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("file")
    args = parser.parse_args(argv)
    try:
        phase_margin, crossover, dc_gain = margin(*read(args.file))
    except (OSError, ValueError) as error:
        print(f"margin: {error}", file=sys.stderr)
        return 1
    print(f"pm_deg = {phase_margin:.2f}")
    print(f"ugf_khz = {crossover / 1e3:.3f}")
    print(f"dc_gain_db = {dc_gain:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
