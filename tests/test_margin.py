import numpy as np
import pytest

from knitratio import margin

A0 = 1000.0
P1 = 2 * np.pi * 100.0
P2 = 2 * np.pi * 150e3


def two_pole(frequency, p2=P2):
    s = 2j * np.pi * frequency
    return A0 / ((1 + s / P1) * (1 + s / p2))


def analytic_margin(p2=P2):
    # |T| = 1 is a quadratic in w^2
    a, b, c = 1 / (P1 * p2) ** 2, 1 / P1**2 + 1 / p2**2, 1 - A0**2
    w = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - np.degrees(np.arctan(w / P1) + np.arctan(w / p2)), w / (2 * np.pi)


def injections(frequency, loop):
    """Tv and Ti at a break between a 1 Mohm driver and a 2 pF || 2 Mohm load."""
    s = 2j * np.pi * frequency
    source = 1e6
    load = 1 / (1 / 2e6 + s * 2e-12)
    forward = loop * (source + load) / load
    return forward + source / load, (1 + forward) * load / source


def write(path, frequency, tv, ti):
    lines = [" frequency tv tv ti ti"]
    lines += [f" {f:.10e} {v.real:.10e} {v.imag:.10e} {i.real:.10e} {i.imag:.10e}" for f, v, i in zip(frequency, tv, ti)]
    path.write_text("\n".join(lines) + "\n")


FREQUENCY = np.logspace(0, 9, 361)


def test_two_pole_loop_matches_analytic_margin():
    tv, ti = injections(FREQUENCY, two_pole(FREQUENCY))
    phase_margin, crossover, dc_gain = margin.margin(FREQUENCY, tv, ti)
    expected, expected_crossover = analytic_margin()
    assert phase_margin == pytest.approx(expected, abs=0.3)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert dc_gain == pytest.approx(60.0, abs=0.01)


def test_voltage_injection_alone_reads_high():
    tv, _ = injections(FREQUENCY, two_pole(FREQUENCY))
    alone, _, _ = margin.margin(FREQUENCY, tv, 1e12 * np.ones_like(tv))
    assert alone > analytic_margin()[0] + 10


def test_pole_at_half_frequency_is_seen():
    tv, ti = injections(FREQUENCY, two_pole(FREQUENCY, P2 / 2))
    phase_margin, _, _ = margin.margin(FREQUENCY, tv, ti)
    assert phase_margin == pytest.approx(analytic_margin(P2 / 2)[0], abs=0.3)
    assert phase_margin < analytic_margin()[0] - 10


def test_positive_feedback_has_no_margin():
    tv, ti = injections(FREQUENCY, -two_pole(FREQUENCY))
    phase_margin, _, _ = margin.margin(FREQUENCY, tv, ti)
    assert phase_margin == pytest.approx(analytic_margin()[0] - 180, abs=0.3)


def test_main_prints_figures(tmp_path, capsys):
    tv, ti = injections(FREQUENCY, two_pole(FREQUENCY))
    path = tmp_path / "loop_gain.txt"
    write(path, FREQUENCY, tv, ti)
    assert margin.main([str(path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["pm_deg"]) == pytest.approx(analytic_margin()[0], abs=0.3)
    assert float(figures["ugf_khz"]) == pytest.approx(analytic_margin()[1] / 1e3, rel=0.01)


def test_missing_file_fails(tmp_path):
    assert margin.main([str(tmp_path / "absent.txt")]) != 0


@pytest.mark.parametrize("damage", ["garbled", "truncated", "nan", "empty"])
def test_damaged_file_fails(tmp_path, damage):
    tv, ti = injections(FREQUENCY, two_pole(FREQUENCY))
    path = tmp_path / "loop_gain.txt"
    write(path, FREQUENCY, tv, ti)
    lines = path.read_text().splitlines()
    if damage == "garbled":
        lines[100] = lines[100].replace("e", "x", 2)
    elif damage == "truncated":
        lines[-1] = " ".join(lines[-1].split()[:3])
    elif damage == "nan":
        lines[50] = " ".join(lines[50].split()[:2] + ["nan"] + lines[50].split()[3:])
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    assert margin.main([str(path)]) != 0


def test_loop_without_crossover_fails():
    tv, ti = injections(FREQUENCY, 0.5 * two_pole(FREQUENCY) / A0)
    with pytest.raises(ValueError):
        margin.margin(FREQUENCY, tv, ti)
