import re

import pytest

from knitratio import coupling


def instances(text):
    """The rppd lines of a netlist as {name: (top, bottom, l in um, w in um, b)}."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 4 and fields[4] == "rppd":
            parameters = dict(field.split("=") for field in fields[5:])
            found[fields[0]] = (fields[1], fields[2], coupling.number(parameters["l"]) * 1e6,
                                coupling.number(parameters["w"]) * 1e6, parameters["b"])
    return found


def capacitors(text):
    return {fields[0]: (fields[1], fields[2], float(fields[3]))
            for fields in (line.split() for line in text.splitlines()) if fields and fields[0].startswith("c")}


@pytest.fixture(scope="module")
def comparator_text():
    return coupling.read_comparator()


@pytest.fixture(scope="module")
def coupled(comparator_text):
    return coupling.segmented(comparator_text, "tt", coupled=True)


# segments
def test_each_load_is_ten_drawn_segments_in_row_order(coupled):
    segments = instances(coupled)
    assert not re.search(r"(?im)^xload_", coupled)
    assert len(segments) == 20
    for letter, net in (("A", "a"), ("B", "b")):
        names = [name for name in segments if name.endswith(f"_{net}")]
        rows = [int(name[4:6]) for name in names]
        assert len(names) == 10
        assert rows == sorted(rows)
        assert all(coupling.ORDER[row] == letter for row in rows)
        assert all(segments[name][2:] == (38.4, 0.5, "0") for name in names)

        # one unbroken chain from the load's node to VSS
        node = net
        for name in names:
            assert segments[name][0] == node
            node = segments[name][1]
        assert node == "VSS"


def test_rows_follow_the_interleaved_drawing():
    assert coupling.ORDER == "GABBAABBAABBAABBAABBAG"
    drawn = {row: (left, right) for row, _, left, right in coupling.rows()}
    assert drawn[0] == drawn[21] == ("VSS", "VSS")
    assert drawn[1] == ("a", "a_1")
    assert drawn[2] == ("b", "b_1")
    assert drawn[3] == ("b_2", "b_1")
    assert drawn[4] == ("a_2", "a_1")
    assert drawn[19] == ("VSS", "b_9")
    assert drawn[20] == ("VSS", "a_9")


def test_load_body_resistance_matches_schematic(comparator_text, coupled):
    # Only the body is compared. The ten segments carry 18 more heads than the single device (70 ohm
    # each in the kit's model, 0.65 % at tt), and the drawing has them too.
    original = re.search(r"(?m)^xload_a .* w=([\d.]+)u l=([\d.]+)u", comparator_text)
    squares = float(original[2]) / float(original[1])
    segments = instances(coupled)
    for net in "ab":
        total = sum(length / width for name, (_, _, length, width, _) in segments.items() if name.endswith(f"_{net}"))
        assert total == pytest.approx(squares, rel=1e-3)


# coupling
def test_capacitors_join_facing_heads_of_neighbours(coupled):
    drawn = {row: (left, right) for row, _, left, right in coupling.rows()}
    half = coupling.coupling_af_per_um("tt") * 38.4 / 2 * 1e-18
    found = capacitors(coupled)
    assert found

    expected = {}
    for row in range(len(coupling.ORDER) - 1):
        for side, index in (("left", 0), ("right", 1)):
            one, other = drawn[row][index], drawn[row + 1][index]
            if one != other:
                expected[f"crow{row:02d}_{row + 1:02d}_{side}"] = (one, other)
    assert set(found) == set(expected)
    for name, (one, other, value) in found.items():
        assert (one, other) == expected[name]
        assert value == pytest.approx(half, rel=1e-5)

    assert found["crow01_02_left"][:2] == ("a", "b")
    assert "crow02_03_right" not in found
    assert found["crow00_01_left"][:2] == ("VSS", "a")


def test_sidewall_value_at_the_drawn_spacing():
    assert coupling.coupling_af_per_um("tt") == pytest.approx(11.722 / 0.477)
    assert coupling.coupling_af_per_um("ss_cold") > coupling.coupling_af_per_um("tt") > coupling.coupling_af_per_um("ff_hot")


def test_uncoupled_variant_has_no_capacitors(comparator_text):
    text = coupling.segmented(comparator_text, "tt", coupled=False)
    assert not capacitors(text)
    assert re.search(r"(?m)^\.subckt comparator_uncoupled ", text)
    assert re.search(r"(?m)^\.ends comparator_uncoupled$", text)


# deck
def test_deck_runs_both_supplies_single_threaded(comparator_text):
    text = coupling.deck("ss_cold", comparator_text)
    assert "set num_threads=1" in text
    assert "method=gear reltol=1e-4" in text
    assert "res_wcs" in text
    assert text.count("alterparam vsup=") == 2
    for variant in coupling.VARIANTS:
        for label in coupling.VOLTAGES:
            assert f"meas tran t_inp_{variant}_{label} " in text
            assert f"meas tran t_cmp_{variant}_{label} " in text


def test_missing_measure_is_an_error():
    cases = [f"{variant}_{label}" for variant in coupling.VARIANTS for label in coupling.VOLTAGES]
    log = "\n".join(f"t_inp_{case} = 1e-6\nt_cmp_{case} = 1e-6\ntd_{case} = 12.0" for case in cases)
    assert len(coupling.delays(log)) == 6
    with pytest.raises(coupling.CouplingError, match="t_cmp_coupled_1v32"):
        coupling.delays(log.replace("t_cmp_coupled_1v32 = 1e-6", ""))


def test_unknown_corner_is_refused():
    assert coupling.main(["nokit"]) == 2


# bad comparator netlists
def test_missing_comparator_fails(tmp_path):
    with pytest.raises(coupling.CouplingError):
        coupling.read_comparator(tmp_path / "comparator.sp")


@pytest.mark.parametrize("old, new", [
    ("xload_b b VSS VSS rppd w=0.5u l=384u b=0\n", ""),
    ("l=384u", "l=200u"),
    ("xload_a a VSS VSS rppd w=0.5u", "xload_a a VSS VSS rppd w=1u"),
    ("xload_a a VSS VSS", "xload_a a s1 VSS"),
    (".ends comparator", ""),
    ("xload_b b VSS VSS rppd w=0.5u l=384u b=0\n", "xload_b b VSS VSS rppd w=0.5u l=384u b=0\nxload_b b VSS VSS rppd w=0.5u l=384u b=0\n"),
])
def test_garbled_comparator_fails(tmp_path, comparator_text, old, new):
    assert old in comparator_text
    path = tmp_path / "comparator.sp"
    path.write_text(comparator_text.replace(old, new, 1))
    with pytest.raises(coupling.CouplingError):
        coupling.read_comparator(path)
