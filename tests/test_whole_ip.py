import numpy as np
import pytest

from knitratio import ramps, whole_ip
from knitratio.ramps import ExtractionError
from synthetic import sequence, write

SENSOR, REFERENCE = 1.6e-6, 3.6e-6
PARTS = [False] * 4 + [True] * 4


def data(durations=None, logic=3e-6, core=9e-6, shift=0.0, **options):
    """Four sensor ramps and four reference ramps, with the core drawing core and the logic drawing logic,
    except that the logic draws twice as much during the reference ramps."""
    durations = durations or [SENSOR] * 4 + [REFERENCE] * 4
    columns = sequence([duration and duration + shift for duration in durations], PARTS, **options)
    time = columns["time"]
    reference = columns["v(sel)"] > 0.6
    logic_current = np.where(reference, 2 * logic, logic)
    columns["v(supply_meter)"] = meter(time, core + logic_current)
    columns["v(logic_meter)"] = meter(time, logic_current)
    columns["i(vdd)"] = -(core + logic_current)
    return columns


def meter(time, current):
    """The voltage of a meter node: the current into 1 nF beside 1 Mohm, from its operating point."""
    tau = whole_ip.METER_FARAD * whole_ip.METER_OHM
    volts = np.empty_like(current)
    volts[0] = current[0] * whole_ip.METER_OHM
    decay = np.exp(-np.diff(time) / tau)
    steps = (current[1:] + current[:-1]) / 2 * whole_ip.METER_OHM * (1 - decay)
    for index in range(1, len(time)):
        volts[index] = volts[index - 1] * decay[index - 1] + steps[index - 1]
    return volts


def read(tmp_path, columns, name="ramps.txt"):
    return ramps.read(write(tmp_path / name, columns))


def test_cycles_are_the_second_sensor_and_the_first_reference(tmp_path):
    found = ramps.ramps(read(tmp_path, data()))
    (sensor, sensor_end), (reference, reference_end) = whole_ip.cycles(found)
    assert not sensor.reference and reference.reference
    assert sensor is found[1] and reference is found[4]
    assert sensor_end == found[2].release and reference_end == found[5].release


def test_currents_weighted_by_the_cycles(tmp_path):
    columns = data()
    found = whole_ip.figures(read(tmp_path, columns), read(tmp_path, columns, "convert.txt"))
    whole = ramps.ramps(read(tmp_path, columns))
    sensor_cycle = whole[2].release - whole[1].release
    reference_cycle = whole[5].release - whole[4].release
    logic = (3e-6 * sensor_cycle + 6e-6 * reference_cycle) / (sensor_cycle + reference_cycle)
    assert found["idd_logic_ua"] == pytest.approx(logic * 1e6, rel=1e-3)
    assert found["idd_ua"] == pytest.approx((logic + 9e-6) * 1e6, rel=1e-3)
    assert found["idd_core_ua"] == pytest.approx(9.0, rel=1e-3)
    assert found["sensor_ramp_us"] == pytest.approx(1.6, rel=1e-4)
    assert found["reference_ramp_us"] == pytest.approx(3.6, rel=1e-4)
    assert found["ratio_shift_pct"] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("shift, sign", [(2e-9, 1), (-2e-9, -1)])
def test_ramp_times_beside_the_same_frame_in_d_cosim(tmp_path, shift, sign):
    whole = read(tmp_path, data(durations=[SENSOR] * 4 + [REFERENCE + shift] * 4))
    convert = read(tmp_path, data(), "convert.txt")
    found = whole_ip.figures(whole, convert)
    assert found["convert_reference_ramp_us"] == pytest.approx(3.6, rel=1e-4)
    assert found["reference_ramp_us"] == pytest.approx((REFERENCE + shift) * 1e6, rel=1e-4)
    assert np.sign(found["ratio_shift_pct"]) == -sign
    assert found["ratio_shift_pct"] == pytest.approx((REFERENCE / (REFERENCE + shift) - 1) * 100, rel=1e-2)


def test_run_that_stops_inside_the_reference_cycle_fails(tmp_path):
    columns = data(stop=1e-6 + 4 * (SENSOR + 800e-9) + REFERENCE + 600e-9)
    with pytest.raises(ExtractionError, match="run longer"):
        whole_ip.figures(read(tmp_path, columns), read(tmp_path, data(), "convert.txt"))


def test_faulted_second_sensor_ramp_fails(tmp_path):
    columns = data(faulted=(1,))
    with pytest.raises(ExtractionError, match="no ramp time"):
        whole_ip.figures(read(tmp_path, columns), read(tmp_path, data(), "convert.txt"))


def test_frames_out_of_step_fail(tmp_path):
    late = data(first_release=1.5e-6)
    with pytest.raises(ExtractionError, match="d_cosim"):
        whole_ip.figures(read(tmp_path, late), read(tmp_path, data(), "convert.txt"))


def test_missing_logic_meter_fails(tmp_path):
    columns = data()
    del columns["v(logic_meter)"]
    with pytest.raises(ExtractionError, match="logic_meter"):
        whole_ip.figures(read(tmp_path, columns), read(tmp_path, data(), "convert.txt"))
