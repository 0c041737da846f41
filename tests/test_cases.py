import pytest

from knitratio import cases


@pytest.mark.parametrize("settings, vdd, expected", [
    ({"rise": "10u", "held": "0"}, 1.2, 9e-6),
    ({"rise": "10u", "held": "0"}, 1.08, 10e-6),
    ({"rise": "1n", "held": "1"}, 1.32, 0.0),
    ({"rise": "10u", "held": "0", "knee": "1.0", "slope": "1.2e3"}, 1.08, 10e-6 + 0.08 / 1.2e3),
    ({"rise": "10u", "held": "0", "knee": "1.2", "slope": "1.2e3"}, 1.32, 9e-6),
])
def test_supply_crossing(settings, vdd, expected):
    assert cases.supply_crossing(settings, vdd) == pytest.approx(expected, rel=1e-9, abs=1e-15)


def test_stop_times_are_read_with_their_unit():
    assert cases.seconds("66u") == pytest.approx(66e-6)
    assert cases.seconds("1.5m") == pytest.approx(1.5e-3)
    with pytest.raises(AttributeError):
        cases.seconds("66 us")
