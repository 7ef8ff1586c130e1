"""First cut of the biquad from the design equations."""

from collections import Counter

import pytest

from cual import gmid, kit, sizing, target
from cual.sizing import Row, SizingError

CORNERS = ("tt", "ss", "ff")
PER_CORNER = ("f0_tuned", "trim_step", "trim_low", "trim_high", "q_tuned", "supply_current", "noise", "thd")


def row(value: float, minimum: float | None = None, maximum: float | None = None, name: str = "figure") -> Row:
    return Row(name, "tt", value, minimum, maximum, "")


@pytest.fixture(scope="module")
def bandpass():
    return target.load(sizing.PROJECT / "targets" / "bpf_10mhz.toml")


@pytest.fixture(scope="module")
def first_cut(bandpass):
    choice = sizing.Choice("pair bias", 1.5, 18.0, 2.4e-12, sizing.Units(3, 1, 5, 5))
    return sizing.candidate(choice, bandpass, sizing.read_limits(), gmid.Table(), gmid.Resistor(), kit.mim_density())


# margins of one row

@pytest.mark.parametrize("value, met", [(60.01, False), (59.99, True)])
def test_max_row_just_past_and_just_inside(value, met):
    noise = row(value, maximum=60)
    assert noise.margin == pytest.approx(60 - value)
    assert noise.relative == pytest.approx((60 - value) / 60)
    assert noise.met is met


@pytest.mark.parametrize("value, met", [(49.9, False), (50.1, True)])
def test_min_row_just_past_and_just_inside(value, met):
    headroom = row(value, minimum=50)
    assert headroom.margin == pytest.approx(value - 50)
    assert headroom.met is met


@pytest.mark.parametrize("value, margin, met", [(4.79, -0.01, False), (5.21, -0.01, False), (4.81, 0.01, True)])
def test_row_with_both_limits_takes_the_nearer(value, margin, met):
    q = row(value, minimum=4.8, maximum=5.2)
    assert q.margin == pytest.approx(margin)
    assert q.met is met


@pytest.mark.parametrize("value, limit", [(4.79, 4.8), (5.21, 5.2)])
def test_relative_margin_is_taken_from_the_nearer_limit(value, limit):
    assert row(value, minimum=4.8, maximum=5.2).relative == pytest.approx(-0.01 / limit)


@pytest.mark.parametrize("figure", ["margin", "relative", "met"])
def test_row_without_a_limit_fails(figure):
    with pytest.raises(SizingError, match="no limit"):
        getattr(row(1.0), figure)


# worst row

def test_worst_row_is_the_same_in_either_order():
    noise = row(50.0, maximum=60, name="noise")
    thd = row(0.95, maximum=1.0, name="thd")
    assert sizing.worst_row([noise, thd]) is thd
    assert sizing.worst_row([thd, noise]) is thd


def test_worst_of_no_rows_fails():
    with pytest.raises(SizingError):
        sizing.worst_row([])


# ranking of choices

def area(value: float) -> Row:
    return Row("area", "all", value, None, 25000, "um2")


def choice_rows(noise: float, thd: float, area_um2: float) -> list[Row]:
    return [row(noise, maximum=60, name="noise"), row(thd, maximum=1.0, name="thd"), area(area_um2)]


def ranked(*sets: list[Row]) -> list[list[Row]]:
    return sorted(sets, key=sizing.ranking)


def test_worst_electrical_row_leaves_the_area_out():
    rows = choice_rows(57.0, 0.5, 80000)
    assert sizing.worst_row(rows).name == "area"
    assert sizing.worst_electrical(rows).name == "noise"


def test_better_worst_electrical_row_ranks_first_in_either_order():
    # noise 5 % inside its limit against THD 2 %
    wide = choice_rows(57.0, 0.5, 80000)
    narrow = choice_rows(50.0, 0.98, 80000)
    assert ranked(wide, narrow) == [wide, narrow]
    assert ranked(narrow, wide) == [wide, narrow]


def test_worse_area_does_not_outrank_a_better_electrical_margin():
    # the wide choice misses the area by far more, and still comes first
    wide = choice_rows(57.0, 0.5, 90000)
    narrow = choice_rows(50.0, 0.98, 20000)
    assert ranked(wide, narrow) == [wide, narrow]
    assert ranked(narrow, wide) == [wide, narrow]


def test_equal_worst_electrical_rows_are_split_by_area():
    small = choice_rows(57.0, 0.5, 70000)
    large = choice_rows(57.0, 0.5, 70001)
    assert ranked(small, large) == [small, large]
    assert ranked(large, small) == [small, large]


@pytest.mark.parametrize("areas", [[], [70000, 70000]])
def test_ranking_needs_exactly_one_area_row(areas):
    rows = [row(57.0, maximum=60, name="noise")] + [area(value) for value in areas]
    with pytest.raises(SizingError, match="area rows"):
        sizing.ranking(rows)


# limits file

def test_signoff_limits_load():
    limits = sizing.read_limits()
    assert limits["noise"].maximum == 60
    assert limits["thd"].maximum == 1.0
    assert limits["supply_current"].maximum == 400
    assert limits["noise"].minimum is None


def test_missing_limits_fail(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        sizing.read_limits(tmp_path / "absent.limits.toml")


def test_garbled_limits_fail(tmp_path):
    garbled = tmp_path / "garbled.limits.toml"
    garbled.write_text('[[spec]]\nname = "noise"\nmax = 60 nV\n')
    with pytest.raises(SizingError, match="garbled.limits.toml"):
        sizing.read_limits(garbled)


def test_limits_row_without_a_limit_fails(cases):
    with pytest.raises(SizingError, match="without a name or a limit"):
        sizing.read_limits(cases / "sizing" / "no_limit.limits.toml")


def test_rows_need_every_limit(first_cut, bandpass):
    limits = sizing.read_limits()
    del limits["trim_step"]
    with pytest.raises(SizingError, match="trim_step"):
        sizing.rows_of(first_cut.corners, first_cut.trim, first_cut.area, bandpass, limits)


# one candidate

def test_tuned_f0_at_tt(first_cut):
    assert first_cut.corners["tt"].here.f0 == pytest.approx(10e6, rel=1e-3)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="tt Q of this choice is 4.458, 0.542 below 5")
def test_q_at_tt(first_cut):
    assert first_cut.corners["tt"].q == pytest.approx(5.0, abs=0.3)


def test_rows_cover_every_corner_once(first_cut):
    counts = Counter((item.name, item.corner) for item in first_cut.rows)
    expected = Counter({(name, corner): 1 for name in PER_CORNER for corner in CORNERS})
    expected[("headroom", "ss")] = 1
    expected[("area", "all")] = 1
    assert counts == expected


def test_levels_rise_and_tt_tunes_mid_range(first_cut):
    levels = first_cut.levels
    assert len(levels) == 16
    assert all(upper > lower for lower, upper in zip(levels, levels[1:]))
    tt = next(item for item in first_cut.trim if item.corner == "tt")
    assert tt.tuned_code in (7, 8)


def test_noise_groups_add_up(first_cut):
    tt = first_cut.corners["tt"]
    assert sum(tt.noise_groups.values()) == pytest.approx((tt.noise_nv * 1e-9) ** 2, rel=1e-6)


def test_unknown_trim_kind_fails(first_cut):
    with pytest.raises(SizingError, match="ladder"):
        sizing.trim_for(first_cut.model, 10e6, "ladder")
