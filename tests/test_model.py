import json
import math

import numpy as np
import pytest

from knitratio import model

CURRENT = 1e-6
THRESHOLD = 0.3


def parameters(**changes):
    """An ideal converter: constant current, no node, release, leak, select resistance or delay."""
    values = dict(
        corner="tt", run="test", temperature=27.0, threshold=THRESHOLD,
        mirror_volts=[0.0, 0.5], mirror_amps=[CURRENT, CURRENT],
        reset_level=0.0, node_capacitance=0.0, release_charge=0.0, node_leak=0.0,
        select_sensor=0.0, select_reference=0.0, reference={8: 12e-12, 0: 10.4e-12},
        delay_slopes=[1e3, 1e7], delay_seconds=[0.0, 0.0],
        comparator_noise_hz=[1.0, 1e9], comparator_noise=[0.0, 0.0],
        current_noise_hz=[1.0, 1e9], current_noise=[0.0, 0.0])
    values.update(changes)
    return model.Parameters(**values)


@pytest.fixture
def bare_sensor(monkeypatch):
    monkeypatch.setattr(model, "PAD", 0.0)
    monkeypatch.setattr(model, "SERIES", 0.0)
    monkeypatch.setattr(model, "LEAK", math.inf)


def test_ideal_converter_gives_the_capacitance_ratio(bare_sensor):
    for sensor in (2e-12, 5e-12, 12e-12):
        assert model.ratio(parameters(), sensor, 8) == pytest.approx(sensor / 12e-12, rel=1e-12)
    assert model.ramp(parameters(), model.reference_path(parameters(), 8)).time == pytest.approx(12e-12 * THRESHOLD / CURRENT)


def test_pure_delay_gives_its_offset(bare_sensor):
    delay = 20e-9
    found = model.ratio(parameters(delay_seconds=[delay, delay]), 2e-12, 8)
    sensor, reference = 2e-12 * THRESHOLD / CURRENT, 12e-12 * THRESHOLD / CURRENT
    assert found == pytest.approx((sensor + delay) / (reference + delay), rel=1e-12)
    # about 1.1 per us at 2 pF: well away from the ideal 1/6
    assert (found - 1 / 6) / (1 / 6) == pytest.approx(delay * (1 / sensor - 1 / reference), rel=0.02)


def test_ladder_of_the_sensor_path():
    # RAMP node, select gate, pad, series resistor and sensor: at the trip the path lags RAMP by the
    # slope times each resistor and the capacitance beyond it
    node, select, sensor = 40e-15, 500.0, 12e-12
    found = model.ramp(parameters(node_capacitance=node, select_sensor=select),
                       ([(select, model.PAD), (model.SERIES, sensor)], math.inf))
    total = node + model.PAD + sensor
    expected = total * THRESHOLD / CURRENT - ((model.PAD + sensor) ** 2 * select + sensor ** 2 * model.SERIES) / total
    assert found.time == pytest.approx(expected, rel=1e-9)
    assert found.ladder == pytest.approx(expected - total * THRESHOLD / CURRENT, rel=1e-6)


def test_release_charge_and_reset_level():
    sensor = 2e-12
    ideal = parameters(reference={8: 12e-12})
    charged = parameters(release_charge=1e-15, reset_level=1e-3, reference={8: 12e-12})
    plain = model.ramp(ideal, ([(0.0, sensor)], math.inf)).time
    found = model.ramp(charged, ([(0.0, sensor)], math.inf)).time
    assert found - plain == pytest.approx((1e-15 - sensor * 1e-3) / CURRENT, rel=1e-9)


def test_leak_slows_the_ramp_by_its_mean():
    sensor = 12e-12
    found = model.ramp(parameters(), ([(0.0, sensor)], 1e9))
    leak = THRESHOLD / 2 / 1e9
    assert found.time == pytest.approx(sensor * THRESHOLD / (CURRENT - leak), rel=1e-12)


def test_delay_follows_the_slope_and_refuses_to_extrapolate():
    found = parameters(delay_slopes=[1e5, 4e5], delay_seconds=[10e-9, 14e-9])
    assert model.delay(found, 2e5) == pytest.approx(12e-9)
    assert model.delay(found, 4e5) == pytest.approx(14e-9)
    with pytest.raises(model.ModelError):
        model.delay(found, 5e5)


def test_nonlinearity_of_a_bowed_ratio(bare_sensor):
    # a delay that grows with the square root of the capacitance bows the ratio against its endpoint line
    slopes = CURRENT / np.linspace(1.5e-12, 14e-12, 50)
    delays = 20e-9 * np.sqrt((CURRENT / slopes) / 2e-12)
    found, capacitances, values = model.nonlinearity(parameters(delay_slopes=list(slopes), delay_seconds=list(delays)), 8)
    times = capacitances * THRESHOLD / CURRENT + 20e-9 * np.sqrt(capacitances / 2e-12)
    reference = 12e-12 * THRESHOLD / CURRENT + 20e-9 * math.sqrt(6)
    line = times / reference
    bow = line - (line[0] + (line[-1] - line[0]) * (capacitances - capacitances[0]) / (capacitances[-1] - capacitances[0]))
    assert found == pytest.approx(np.max(np.abs(bow)) / (line[-1] - line[0]) * 100, rel=0.02)
    assert found > 0.01
    assert model.nonlinearity(parameters(), 8)[0] == pytest.approx(0.0, abs=1e-9)


def test_reset_noise_is_kt_over_c():
    found = model.noise(parameters(), 5e-12, 8, ramps=16)
    kt = model.BOLTZMANN * 300.15
    expected = math.sqrt(sum(kt / capacitance / THRESHOLD ** 2 / 16 for capacitance in (5.3e-12, 12e-12)))
    assert found[2] == pytest.approx(expected, rel=0.01)
    assert found[0] == 0 and found[1] == 0


def test_white_comparator_noise_averages_over_the_frame():
    density, top = 1e-15, 1e8
    found = model.noise(parameters(comparator_noise_hz=[1.0, top], comparator_noise=[density, density]), 5e-12, 8, ramps=16)
    expected = math.sqrt(2 * density * top / 16 / THRESHOLD ** 2)
    assert found[0] == pytest.approx(expected, rel=0.05)
    four = model.noise(parameters(comparator_noise_hz=[1.0, top], comparator_noise=[density, density]), 5e-12, 8, ramps=4)
    assert four[0] / found[0] == pytest.approx(2, rel=0.05)


def test_white_current_noise_averages_over_each_ramp():
    density, top = 1e-24, 1e9
    found = model.noise(parameters(current_noise_hz=[1.0, top], current_noise=[density, density]), 5e-12, 8, ramps=16)
    lengths = [5.3e-12 * THRESHOLD / CURRENT, 12e-12 * THRESHOLD / CURRENT]
    expected = math.sqrt(sum(density / (2 * length) / CURRENT ** 2 / 16 for length in lengths))
    assert found[1] == pytest.approx(expected, rel=0.05)


def test_slow_noise_that_both_halves_share_cancels():
    # noise far below the frame rate moves both halves alike
    slow = model.noise(parameters(comparator_noise_hz=[1.0, 10.0], comparator_noise=[1e-6, 1e-6]), 5e-12, 8)
    fast = model.noise(parameters(comparator_noise_hz=[1e5, 1e6], comparator_noise=[1e-15, 1e-15]), 5e-12, 8)
    assert slow[0] < 1e-3 * math.sqrt(1e-6 * 9) / THRESHOLD
    assert fast[0] > 0.5 * math.sqrt(2 * 1e-15 * 9e5 / 64) / THRESHOLD


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    parameters().save(path)
    assert model.load(path) == parameters()


@pytest.mark.parametrize("damage", ["missing", "garbled", "field", "nan", "short"])
def test_bad_parameter_file_fails(tmp_path, damage):
    path = tmp_path / "parameters.json"
    parameters().save(path)
    raw = json.loads(path.read_text())
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(path.read_text()[:40])
    elif damage == "field":
        del raw["node_capacitance"]
        path.write_text(json.dumps(raw))
    elif damage == "nan":
        path.write_text(json.dumps(raw).replace('"release_charge": 0.0', '"release_charge": NaN'))
    elif damage == "short":
        raw["delay_slopes"] = [1.0]
        path.write_text(json.dumps(raw))
    with pytest.raises(model.ModelError):
        model.load(path)


def test_worst_error_in_either_order():
    from knitratio import model_bench
    pairs = [(1.001, 1.0), (0.997, 1.0)]
    assert model_bench.worst_error(pairs) == pytest.approx(0.3)
    assert model_bench.worst_error(pairs[::-1]) == pytest.approx(0.3)
    assert model_bench.worst_error([(0.5, 0.25)]) == pytest.approx(100)


def test_sensitivities_of_an_ideal_converter():
    found = {description: value for description, value, _ in model.sensitivities(parameters(reference={8: 12e-12, 9: 12.2e-12}))}
    assert found["gain at 5 pF"] == pytest.approx(1 / 12, rel=0.01)
    # the endpoint line of C + pad crosses zero at minus the pad
    assert found["zero of the endpoint line"] == pytest.approx(-0.3, rel=0.02)
    assert found["pad, +0.1 pF at 2 pF"] == pytest.approx(0.1 / 2.3 * 100, rel=0.01)
    assert found["trim step from code 8 to 9"] == pytest.approx(0.2 / 12 * 100, rel=1e-6)
    assert found["comparator delay, +1 ns at 2 pF"] == pytest.approx(1e-9 * (1 / 0.69e-6 - 1 / 3.6e-6) * 100, rel=0.01)
    assert found["series resistance, +1 kohm at 12 pF"] < 0
    assert model.SERIES == 1e3 and model.PAD == 0.3e-12 and model.LEAK == 1e9


def test_smallest_sensor_ends_its_ramp_three_periods_after_release(bare_sensor):
    # an ideal ramp lasts C * VTH / I, so three periods is 1.25 pF; a 20 ns delay takes 20 ns of it away
    assert model.smallest_sensor(parameters()) == pytest.approx(3 * 125e-9 * CURRENT / THRESHOLD, rel=1e-9)
    slow = parameters(delay_slopes=[1e5, 2e5], delay_seconds=[20e-9, 20e-9])
    assert model.smallest_sensor(slow) == pytest.approx((3 * 125e-9 - 20e-9) * CURRENT / THRESHOLD, rel=1e-9)


def test_smallest_sensor_out_of_range_fails(bare_sensor):
    with pytest.raises(model.ModelError, match="periods after release"):
        model.smallest_sensor(parameters(), high=1e-12)
