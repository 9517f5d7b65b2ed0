import dataclasses

import pytest

from bucsize import spiral, spiral_fit

ROWS = spiral_fit.read_table()


def test_committed_coefficients_are_the_fit_of_the_committed_table():
    assert spiral_fit.fit(ROWS) == spiral.WHEELER


def test_table_covers_the_fit_grid():
    assert [geometry for geometry, _ in ROWS] == spiral_fit.geometries()


def test_worst_deviation_within_two_percent_for_every_turn_count():
    for turns, (worst, geometry, count) in spiral_fit.residuals(ROWS).items():
        assert count >= 100, turns
        assert abs(worst) < 0.02, (turns, geometry)


def test_textbook_coefficients_miss_the_table():
    textbook = {turns: (spiral.K1, spiral.K2) for turns in spiral.FIT_TURNS}
    worst = max(abs(entry[0]) for entry in spiral_fit.residuals(ROWS, textbook).values())
    assert worst > 0.05


@pytest.mark.parametrize("index", [0, 150, 300, 457])
def test_table_rows_equal_a_fresh_greenhouse_sum(index):
    geometry, inductance = ROWS[index]
    assert spiral.greenhouse(spiral.centre_line(spiral.draw(geometry))) == pytest.approx(inductance, rel=2e-6)


def test_residuals_take_the_worst_in_either_order():
    geometry = spiral.Geometry(8, 2.1, 200, 2)
    low = spiral.wheeler_inductance(geometry) / 1.01
    high = spiral.wheeler_inductance(geometry) / 0.97
    others = [(dataclasses.replace(geometry, turns=turns, d=300), spiral.wheeler_inductance(
        dataclasses.replace(geometry, turns=turns, d=300))) for turns in (1, 3, 4)]
    for pair in ([(geometry, low), (geometry, high)], [(geometry, high), (geometry, low)]):
        worst, _, count = spiral_fit.residuals(pair + others)[2]
        assert worst == pytest.approx(-0.03, rel=1e-9)
        assert count == 2


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "columns"),
    ("w_um,s_um,d_um,turns\n8,2.1,200,2\n", "columns"),
    ("w_um,s_um,d_um,turns,greenhouse_nh\n", "no geometry"),
    ("w_um,s_um,d_um,turns,greenhouse_nh\n8,2.1,200,2,1.8x\n", "row 2"),
    ("w_um,s_um,d_um,turns,greenhouse_nh\n8,2.1,200,2\n", "row 2"),
    ("w_um,s_um,d_um,turns,greenhouse_nh\n8,2.1,20,2,0.2\n", "at least"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "table.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spiral.SpiralError, match=message):
        spiral_fit.read_table(path)


def test_fit_needs_three_geometries_of_every_turn_count():
    with pytest.raises(spiral.SpiralError, match="4 turns"):
        spiral_fit.fit([row for row in ROWS if row[0].turns != 4])


@pytest.mark.parametrize("w, s, d, turns", [(8, 2.1, 300, 1), (8, 2.1, 150, 1), (12, 3.0, 300, 4), (8, 2.1, 75.31, 2)])
def test_fit_range_edges_are_inside(w, s, d, turns):
    spiral.check_fit_range(spiral.Geometry(w, s, d, turns))


@pytest.mark.parametrize("w, s, d, turns", [(7.99, 2.1, 200, 2), (12.01, 2.1, 200, 2), (8, 3.005, 200, 2),
                                            (8, 2.1, 300.01, 2), (8, 2.1, 149.99, 1), (8, 2.1, 200, 5)])
def test_just_outside_the_fit_range_fails(w, s, d, turns):
    with pytest.raises(spiral.SpiralError, match="fitted range"):
        spiral.check_fit_range(spiral.Geometry(w, s, d, turns))


def test_synthesis_stays_in_the_fit_range():
    largest = spiral.wheeler_inductance(spiral.Geometry(8, 2.1, 300, 4))
    # four turns at the fit's largest opening are wider than GFil.i allows, so the drawable limit is lower
    drawable = spiral.wheeler_inductance(spiral.Geometry(8, 2.1, 263.3, 4))
    spiral.synthesize(drawable * 0.999, 8, 2.1)
    with pytest.raises(spiral.SpiralError, match="GFil.i"):
        spiral.synthesize(largest * 0.999, 8, 2.1)
    with pytest.raises(spiral.SpiralError, match="fitted range"):
        spiral.synthesize(largest * 1.01, 8, 2.1)
    with pytest.raises(spiral.SpiralError, match="fitted range"):
        spiral.synthesize(1.452e-9, 6, 2.1)
