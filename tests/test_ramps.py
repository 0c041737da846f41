import numpy as np
import pytest

from knitratio import ramps as extractor
from knitratio.ramps import ExtractionError
from synthetic import sequence, write

SENSOR, REFERENCE = 1.6e-6, 3.6e-6
FRAME = [False] * 4 + [True] * 4


def frame_data(durations=None, **options):
    """A frame and the sensor half of the next, so that a frame follows the first ramp, and one more release."""
    durations = durations or [SENSOR] * 4 + [REFERENCE] * 4 + [SENSOR] * 4
    return sequence(durations + [REFERENCE], FRAME + [False] * 4 + [True], **options)


def convert(tmp_path, columns, cref=12e-12, *extra, csensor=5e-12):
    """The convert figures of a run whose deck wrote the reference and, unless csensor is None, the sensor."""
    write(tmp_path / "ramps.txt", columns)
    (tmp_path / "cref.txt").write_text(f"cref = {cref:.6e}\n")
    if csensor is not None:
        (tmp_path / "csensor.txt").write_text(f"{csensor:.6E}\n")
    return extractor.main(["convert", str(tmp_path), *extra])


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line and not line.startswith("#")}


# known answers

def test_ratio_of_a_known_frame(tmp_path, capsys):
    assert convert(tmp_path, frame_data()) == 0
    found = figures(capsys)
    assert found["ratio"] == pytest.approx(SENSOR / REFERENCE, rel=1e-4)
    assert found["ratio_error_pct"] == pytest.approx((SENSOR / REFERENCE / (5.3 / 12) - 1) * 100, abs=0.02)
    assert found["idd_ua"] == pytest.approx(9.0, rel=1e-3)
    assert found["faulted_ramps"] == 0


def test_error_is_against_the_runs_own_sensor(tmp_path, capsys):
    # The deck writes the sensor's capacitance as the run set it, here 2 pF, and the expected ratio follows.
    assert convert(tmp_path, frame_data(), csensor=2e-12) == 0
    found = figures(capsys)
    assert found["ratio_error_pct"] == pytest.approx((SENSOR / REFERENCE / (2.3 / 12) - 1) * 100, abs=0.02)


def test_sensor_given_on_the_command_line_wins(tmp_path, capsys):
    assert convert(tmp_path, frame_data(), 12e-12, "--sensor-pf", "5", csensor=2e-12) == 0
    found = figures(capsys)
    assert found["ratio_error_pct"] == pytest.approx((SENSOR / REFERENCE / (5.3 / 12) - 1) * 100, abs=0.02)


def test_missing_sensor_capacitance_fails(tmp_path, capsys):
    assert convert(tmp_path, frame_data(), csensor=None) == 1
    assert "sensor capacitance" in capsys.readouterr().err


def test_unequal_ramps_are_averaged_per_capacitor(tmp_path, capsys):
    durations = [SENSOR] * 4 + [3.5e-6, 3.7e-6, 3.6e-6, 3.6e-6, 1.5e-6, 1.7e-6, 1.6e-6, 1.6e-6]
    assert convert(tmp_path, frame_data(durations)) == 0
    assert figures(capsys)["ratio"] == pytest.approx(1.6 / 3.6, rel=1e-4)


def test_swapped_capacitors_give_the_inverse(tmp_path, capsys):
    columns = sequence([REFERENCE] * 4 + [SENSOR] * 4 + [REFERENCE] * 4 + [SENSOR], [False] * 4 + [True] * 4 + [False] * 5)
    assert convert(tmp_path, columns) == 0
    assert figures(capsys)["ratio"] == pytest.approx(REFERENCE / SENSOR, rel=1e-4)


def test_first_ramp_after_power_on_is_left_out(tmp_path, capsys):
    # The first ramp follows no comparator trip. A frame that held it would read 2.5% more sensor time.
    durations = [1.3 * SENSOR] + [SENSOR] * 3 + [REFERENCE] * 4 + [SENSOR] * 4
    assert convert(tmp_path, frame_data(durations)) == 0
    found = figures(capsys)
    assert found["ratio"] == pytest.approx(SENSOR / REFERENCE, rel=1e-6)


@pytest.mark.parametrize("fb, expected", [((0.3, 0.3003), -0.0999), ((0.3003, 0.3), 0.1)])
def test_master_current_on_each_path(tmp_path, capsys, fb, expected):
    assert convert(tmp_path, frame_data(fb=fb)) == 0
    found = figures(capsys)
    assert found["fb_sensor_mv"] == pytest.approx(fb[0] * 1e3, abs=1e-3)
    assert found["fb_reference_mv"] == pytest.approx(fb[1] * 1e3, abs=1e-3)
    assert found["fb_path_pct"] == pytest.approx(expected, abs=2e-3)


def test_convert_without_fb_fails(tmp_path):
    columns = frame_data()
    del columns["v(xcore.fb)"]
    assert convert(tmp_path, columns) == 1


def test_frame_needs_a_ramp_after_the_first(tmp_path):
    found = extractor.ramps(extractor.read(write(tmp_path / "ramps.txt",
                                                  sequence([SENSOR] * 4 + [REFERENCE] * 4 + [SENSOR], FRAME + [False]))))
    with pytest.raises(ExtractionError, match="after the first ramp"):
        extractor.frame(found)


def test_edges_are_taken_at_half_the_instantaneous_supply(tmp_path):
    # The release edge is 200 ns long at 1.0 V, so a fixed 0.6 V level would move each ramp by 20 ns.
    columns = frame_data(vdd=1.0, rg_edge=200e-9)
    found = extractor.ramps(extractor.read(write(tmp_path / "ramps.txt", columns)))
    assert [ramp.time for ramp in found[:4]] == pytest.approx([SENSOR] * 4, abs=1e-10)


def test_release_is_the_falling_edge_of_the_reset_drive(tmp_path):
    found = extractor.ramps(extractor.read(write(tmp_path / "ramps.txt", frame_data())))
    assert found[0].release == pytest.approx(1e-6, abs=1e-10)
    assert found[0].end == pytest.approx(1e-6 + SENSOR, abs=1e-10)
    assert [ramp.reference for ramp in found[:8]] == FRAME


def test_mean_current_over_a_window():
    time = np.linspace(0, 10e-6, 1001)
    data = {"time": time, "i(vdd)": -np.where(time < 5e-6, 4e-6, 8e-6)}
    assert extractor.mean_current(data, 0.0, 10e-6) == pytest.approx(6e-6, rel=1e-2)
    assert extractor.mean_current(data, 5e-6, 10e-6) == pytest.approx(8e-6, rel=1e-2)


# faults and timeouts

def test_timed_out_ramp_is_reported_and_skipped(tmp_path, capsys):
    durations = [SENSOR] * 4 + [REFERENCE, None, REFERENCE, REFERENCE] + [SENSOR] * 4 + [REFERENCE] * 4 + [SENSOR] * 4
    columns = sequence(durations + [REFERENCE], FRAME + FRAME + [False] * 4 + [True])
    assert convert(tmp_path, columns) == 0
    found = figures(capsys)
    assert found["faulted_ramps"] == 1
    assert found["ratio"] == pytest.approx(SENSOR / REFERENCE, rel=1e-4)


def test_shorted_sensor_reports_its_faults_and_no_ratio(tmp_path, capsys):
    durations = [None] * 4 + [REFERENCE] * 4 + [None] * 4 + [REFERENCE] * 4
    columns = sequence(durations + [None], FRAME + FRAME + [False])
    assert convert(tmp_path, columns) == 0
    found = figures(capsys)
    assert found["sensor_faulted"] == 9 and found["sensor_timed"] == 0
    assert found["reference_timed"] == 8 and found["reference_faulted"] == 0
    assert found["reference_ramp_us"] == pytest.approx(3.6, rel=1e-4)
    assert "ratio" not in found


def test_open_pin_faults_its_sensor_ramps_and_keeps_the_references(tmp_path, capsys):
    # With SENS open the sensor ramps end on the comparator within three periods, each with FAULT raised.
    durations = [0.115e-6] * 4 + [REFERENCE] * 4 + [0.115e-6] * 4 + [REFERENCE] * 4
    short = {0, 1, 2, 3, 8, 9, 10, 11, 16}
    columns = sequence(durations + [0.115e-6], FRAME + FRAME + [False], faulted=short)
    assert convert(tmp_path, columns) == 0
    found = figures(capsys)
    assert found["sensor_faulted"] == 9 and found["sensor_timed"] == 0
    assert found["reference_timed"] == 8 and found["reference_faulted"] == 0
    assert "ratio" not in found


def test_release_with_neither_end_fails(tmp_path):
    columns = frame_data()
    columns["v(fault)"][:] = 0.0
    time = columns["time"]
    inside = (time > 1e-6 + SENSOR - 5e-9) & (time < 1e-6 + SENSOR + 400e-9)
    columns["v(xcore.cmp)"][inside] = 0.0
    with pytest.raises(ExtractionError, match="neither"):
        extractor.ramps(extractor.read(write(tmp_path / "ramps.txt", columns)))


def test_short_reset_fails(tmp_path):
    columns = frame_data(extra_resets=[(3, 250e-9)])
    with pytest.raises(ExtractionError, match="lasts 250"):
        extractor.ramps(extractor.read(write(tmp_path / "ramps.txt", columns)))


def test_release_without_a_following_reset_fails(tmp_path):
    columns = sequence([SENSOR], [False], stop=12e-6)
    after = columns["time"] > 1.01e-6
    columns["v(xcore.xswitches.rg)"][after] = 0.0
    columns["v(xcore.cmp)"][:] = 0.0
    with pytest.raises(ExtractionError, match="no end"):
        extractor.ramps(extractor.read(write(tmp_path / "ramps.txt", columns)))


# bad files

def test_missing_file_fails(tmp_path):
    with pytest.raises(ExtractionError, match="no such file"):
        extractor.read(tmp_path / "ramps.txt")
    assert extractor.main(["convert", str(tmp_path)]) == 1


def test_truncated_file_fails(tmp_path):
    path = write(tmp_path / "ramps.txt", frame_data(stop=30e-6), cut_rows=5000)
    with pytest.raises(ExtractionError, match="before the run's stop"):
        extractor.read(path, stop=30e-6)


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "ramps.txt", frame_data(), garble=100)
    with pytest.raises(ExtractionError):
        extractor.read(path)


def test_missing_column_fails(tmp_path):
    columns = frame_data()
    del columns["v(fault)"]
    with pytest.raises(ExtractionError, match="no column fault"):
        extractor.read(write(tmp_path / "ramps.txt", columns))


def test_missing_reference_capacitance_fails(tmp_path):
    write(tmp_path / "ramps.txt", frame_data())
    assert extractor.main(["convert", str(tmp_path)]) == 1


def test_frame_with_a_fault_in_every_frame_fails():
    kinds = FRAME + [False] * 4
    found = [extractor.Ramp(index * 1e-6, None if index == 5 else index * 1e-6 + 1e-7, kind, index == 5)
             for index, kind in enumerate(kinds)]
    with pytest.raises(ExtractionError, match="without a fault"):
        extractor.frame(found)


# start-up

def test_supply_that_only_touches_1v08(tmp_path, capsys):
    # At ss_cold the source reaches 1.08 V at the very end of its 10 us rise, so t0 is the programmed crossing.
    durations = [None, 1.70e-6, 1.62e-6, 1.6e-6] + [REFERENCE] * 4 + [SENSOR] * 4
    columns = sequence(durations, FRAME + [False] * 4, vdd=1.08, first_release=11e-6,
                       supply=lambda time: np.minimum(time / 10e-6, 1.0) * 1.08)
    write(tmp_path / "ramps_rise.txt", columns)
    (tmp_path / "t0_rise.txt").write_text("t0 = 1.000000e-05\n")
    assert extractor.main(["startup", str(tmp_path), "--cases", "rise"]) == 0
    # The second and third ramps are 6% and 1.2% long, so the fourth is the first good one.
    fourth_end = 11e-6 + 8e-6 + 500e-9 + 1.70e-6 + 800e-9 + 1.62e-6 + 800e-9 + 1.6e-6
    assert figures(capsys)["first_ramp_us"] == pytest.approx((fourth_end - 10e-6) * 1e6, abs=1e-3)


def test_edges_below_the_power_on_level_are_ignored(tmp_path):
    columns = frame_data(first_release=12e-6, supply=lambda time: np.minimum(time / 10e-6, 1.0) * 1.2)
    glitch = (columns["time"] > 2e-6) & (columns["time"] < 4e-6)
    columns["v(xcore.xswitches.rg)"][glitch] = 0.0
    found = extractor.ramps(extractor.read(write(tmp_path / "ramps.txt", columns)))
    assert found[0].release == pytest.approx(12e-6, abs=1e-10)


def test_startup_reports_the_worst_case(tmp_path, capsys):
    for case, first in (("fast", 1e-6), ("slow", 20e-6)):
        columns = sequence([SENSOR] * 4 + [REFERENCE] * 4, FRAME, first_release=first)
        write(tmp_path / f"ramps_{case}.txt", columns)
        (tmp_path / f"t0_{case}.txt").write_text("0.0\n")
    for order in (["fast", "slow"], ["slow", "fast"]):
        assert extractor.main(["startup", str(tmp_path), "--cases", *order]) == 0
        assert figures(capsys)["first_ramp_us"] == pytest.approx((20e-6 + SENSOR) * 1e6, abs=1e-3)


def test_timeout_after_settling_counts_against_startup(tmp_path, capsys):
    durations = [1.05 * SENSOR] + [SENSOR] * 3 + [REFERENCE] * 4 + [SENSOR, None, SENSOR, SENSOR]
    columns = sequence(durations, FRAME + [False] * 4)
    write(tmp_path / "ramps_late.txt", columns)
    (tmp_path / "t0_late.txt").write_text("0.0\n")
    found = extractor.ramps(extractor.read(tmp_path / "ramps_late.txt"))
    assert found[9].faulted
    assert extractor.main(["startup", str(tmp_path), "--cases", "late"]) == 0
    assert figures(capsys)["first_ramp_us"] == pytest.approx(found[10].end * 1e6, abs=1e-3)


def test_startup_without_t0_fails(tmp_path):
    write(tmp_path / "ramps_rise.txt", frame_data())
    assert extractor.main(["startup", str(tmp_path), "--cases", "rise"]) == 1


# ratios across runs

def write_ratio_case(folder, case, ratio_value):
    durations = [ratio_value * REFERENCE] * 4 + [REFERENCE] * 4 + [ratio_value * REFERENCE] * 4 + [REFERENCE]
    write(folder / f"ramps_{case}.txt", sequence(durations, FRAME + [False] * 4 + [True]))


def test_linearity_of_a_known_bow(tmp_path, capsys):
    capacitances = [2, 4, 6, 8, 10, 12]
    bow = {4: 0.0, 6: 0.002, 8: 0.0, 10: -0.001}
    for capacitance in capacitances:
        value = 0.1 + 0.08 * (capacitance - 2) + bow.get(capacitance, 0.0)
        write_ratio_case(tmp_path, f"{capacitance}p", value)
    cases = [f"{capacitance}p" for capacitance in capacitances]
    assert extractor.main(["linearity", str(tmp_path), "--cases", *cases]) == 0
    assert figures(capsys)["inl_pct_fs"] == pytest.approx(0.002 / 0.8 * 100, rel=2e-2)


@pytest.mark.parametrize("figure, low, high, name, changes, expected", [
    ("supply", "1v08", "1v32", "shift_pct", (0.001, 0.003), 0.3),
    ("supply", "1v08", "1v32", "shift_pct", (0.003, 0.001), 0.3),
    ("temperature", "0c", "70c", "drift_pct", (-0.002, 0.0005), 0.2),
    ("temperature", "0c", "70c", "drift_pct", (0.0005, -0.002), 0.2),
])
def test_pairs_pick_the_worst_in_either_order(tmp_path, capsys, figure, low, high, name, changes, expected):
    for capacitance, change in zip((2, 12), changes):
        base = 0.2 if capacitance == 2 else 1.0
        write_ratio_case(tmp_path, f"{capacitance}p_{low}", base)
        write_ratio_case(tmp_path, f"{capacitance}p_{high}", base * (1 + change))
    cases = [f"2p_{low}", f"2p_{high}", f"12p_{low}", f"12p_{high}"]
    assert extractor.main([figure, str(tmp_path), "--cases", *cases]) == 0
    assert figures(capsys)[name] == pytest.approx(expected, rel=2e-2)
