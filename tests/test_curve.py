# =============================================================================
# test_curve.py  temperature ranges and curve statistics of make model
# =============================================================================
import pytest

from namib import curve


def test_range_is_start_stop_step():
    temps = curve.temperatures("-40:125:5")
    assert len(temps) == 34
    assert temps[0] == -40.0 and temps[-1] == 125.0
    assert curve.temperatures("0:50:25") == [0.0, 25.0, 50.0]
    assert curve.temperatures("0:1:0.1")[3] == 0.3
    assert curve.temperatures("-40,27,125") == [-40.0, 27.0, 125.0]


@pytest.mark.parametrize("spec,says", [
    ("27", "one temperature"),
    ("27:27:5", "one temperature"),
    ("0:4:5", "one temperature"),
    ("125:-40:5", "empty"),
    ("-40:125", "malformed"),
    ("-40:125:5:1", "malformed"),
    ("a:b:c", "not a number"),
    ("-40:125:0", "step must be positive"),
    ("-40:125:-5", "step must be positive"),
    ("nan:125:5", "not a finite number"),
    ("", "no temperature"),
    ("0,0", "repeats"),
])
def test_empty_one_point_or_malformed_range_is_refused(spec, says):
    with pytest.raises(curve.CurveError, match=says):
        curve.temperatures(spec)


def test_three_sigma_as_signoff_takes_it():
    """Two samples of a model run at ff 125 C and the bounds signoff printed for them."""
    p = curve.point(125.0, [-1.26242, -1.04931])
    assert p.low == pytest.approx(-1.6079395784159956, abs=1e-9)
    assert p.high == pytest.approx(-0.7037904215840042, abs=1e-9)
    assert p.extreme == p.low


def test_worst_point_of_the_curve_in_both_orders():
    points = [curve.point(-40.0, [0.1, 0.2, 0.3]), curve.point(50.0, [-0.5, -0.1, -0.3]),
              curve.point(125.0, [0.4, 0.5, 0.6])]
    assert curve.worst(points) == pytest.approx((50.0, -0.9))
    assert curve.worst(points[::-1]) == pytest.approx((50.0, -0.9))


def test_one_sample_gives_no_point():
    with pytest.raises(curve.CurveError, match="at least two"):
        curve.point(27.0, [0.1])
