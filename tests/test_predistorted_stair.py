from pathlib import Path
from types import SimpleNamespace

import pytest

from cupric_polar import model_bench, predistort, predistorted_stair

CORNER = SimpleNamespace(header=Path("/corner/header.spice"), netlist=Path("/corner/netlist.spice"))


def ideal_rows(levels, gain=0.9, phase_at_full=-85.0):
    """What a PA that the table inverts exactly would give at each level."""
    return [{"amp": gain * amplitude, "phase": phase_at_full - phase_pd, "vdrain": env_in}
            for amplitude, env_in, phase_pd in levels]


def deck_line(text, start):
    return next(line for line in text.split("\n") if line.startswith(start))


# LEVELS

def test_levels_follow_the_block_arithmetic():
    bank = predistorted_stair.typical_bank()
    levels = predistorted_stair.levels(bank)
    assert [amplitude for amplitude, _, _ in levels] == list(predistorted_stair.AMPLITUDES)
    for amplitude, env_in, phase_pd in levels:
        code = predistort.env_code(amplitude)
        assert env_in == pytest.approx(float(predistort.env_volts(predistort.interpolate(bank[0], code))))
        assert phase_pd == pytest.approx(float(predistort.phase_degrees(predistort.interpolate(bank[1], code))))
    assert levels[-1][1] == pytest.approx(1.0, abs=1e-3) and levels[-1][2] == 0.0
    assert levels[0][1] < levels[1][1] < levels[2][1]


def test_own_table_of_the_typical_run_is_the_reset_contents():
    assert predistorted_stair.own_bank(predistorted_stair.TYPICAL_TABLES) == predistorted_stair.typical_bank()


# ERRORS

def test_exact_inverse_leaves_no_error():
    levels = predistorted_stair.levels(predistorted_stair.typical_bank())
    figures = predistorted_stair.figures(levels, ideal_rows(levels), "_own")
    assert figures == {"pd_amp_err_own_db": pytest.approx(0, abs=1e-12), "pd_phase_err_own_deg": pytest.approx(0, abs=1e-12)}


@pytest.mark.parametrize("amp_db, phase_deg", [(0.25, -1.5), (-0.4, 3.0)])
def test_known_errors_at_half_scale(amp_db, phase_deg):
    levels = [(0.2, 0.22, 11.0), (0.5, 0.52, 4.0), (1.0, 1.0, 0.0)]
    rows = ideal_rows(levels)
    rows[1]["amp"] *= 10 ** (amp_db / 20)
    rows[1]["phase"] += phase_deg
    figures = predistorted_stair.figures(levels, rows)
    assert figures["pd_amp_err_db"] == pytest.approx(abs(amp_db))
    assert figures["pd_phase_err_deg"] == pytest.approx(abs(phase_deg))
    lines = predistorted_stair.data_lines("tt", levels, rows)
    assert [line[-2] for line in lines] == pytest.approx([0.0, amp_db, 0.0], abs=1e-12)


def test_reference_error_counts_against_every_level():
    levels = [(0.2, 0.22, 11.0), (0.5, 0.52, 4.0), (1.0, 1.0, 0.0)]
    rows = ideal_rows(levels)
    rows[2]["amp"] *= 10 ** (0.1 / 20)
    assert predistorted_stair.figures(levels, rows)["pd_amp_err_db"] == pytest.approx(0.1)


def test_phase_error_across_the_cut():
    levels = [(0.2, 0.22, 11.0), (0.5, 0.52, 4.0), (1.0, 1.0, 0.0)]
    rows = ideal_rows(levels, phase_at_full=178.0)
    rows[0]["phase"] += 359.0
    assert predistorted_stair.figures(levels, rows)["pd_phase_err_deg"] == pytest.approx(1.0)


def test_missing_row_fails():
    levels = [(0.2, 0.22, 11.0), (0.5, 0.52, 4.0), (1.0, 1.0, 0.0)]
    with pytest.raises(predistorted_stair.StairError):
        predistorted_stair.figures(levels, ideal_rows(levels)[:2])


def test_no_output_fails():
    levels = [(0.2, 0.22, 11.0), (0.5, 0.52, 4.0), (1.0, 1.0, 0.0)]
    rows = ideal_rows(levels)
    rows[0]["amp"] = 0.0
    with pytest.raises(predistorted_stair.StairError):
        predistorted_stair.figures(levels, rows)


# STAIRCASE DECKS

def test_appended_levels_leave_the_staircase_before_them_unchanged():
    plain, plain_ends = model_bench.stair_deck(CORNER)
    extra = tuple(("high", level) for level in (0.23, 0.52, 1.0))
    longer, longer_ends = model_bench.stair_deck(CORNER, model_bench.STAIR_LEVELS + extra)
    assert longer_ends[:len(plain_ends)] == plain_ends
    assert deck_line(longer, "venv ").startswith(deck_line(plain, "venv ")[:-1])
    for start in ("vupper ", "vclamp "):
        assert deck_line(longer, start) == deck_line(plain, start)


def test_high_range_staircase_holds_its_controls():
    text, ends = model_bench.stair_deck(CORNER, [("high", 0.23), ("high", 1.0)], "own.dat")
    end = f"{ends[-1] * 1e9:.6g}n"
    assert deck_line(text, "vupper ") == f"vupper upper_s 0 pwl(0n 1 {end} 1)"
    assert deck_line(text, "vclamp ") == f"vclamp clamp_s 0 pwl(0n 0 {end} 0)"
    assert "wrdata own.dat" in text
    assert "clamp releases" not in text


def test_staircase_back_to_low_range_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.stair_deck(CORNER, [("low", 0.2), ("high", 0.5), ("low", 0.2)])
