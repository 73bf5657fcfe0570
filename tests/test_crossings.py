"""Tests of the crossing corners and their tables"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402


# corner header and environment

def test_slow_cold_header_takes_the_kit_sections():
    text = spice.header_text("ss_cold", crossings.settings("ss_cold"))
    assert "cornerMOSlv.lib mos_ss" in text
    assert "cornerRES.lib res_wcs" in text
    assert "cornerCAP.lib cap_wcs" in text
    assert ".temp -40" in text
    assert ".param vdd=1.14" in text
    assert ".param coil_q=10" in text


def test_passives_cross_the_transistors():
    assert crossings.settings("ff_slow_passives")["process"] == "ff"
    assert crossings.settings("ff_slow_passives")["res"] == "wcs"
    assert crossings.settings("ss_fast_passives")["cap"] == "bcs"


def test_every_crossing_lies_inside_the_specification():
    for name in crossings.CROSSINGS:
        corner = crossings.settings(name)
        assert 1.14 <= corner["vdd"] <= 1.26
        assert -40 <= corner["temp"] <= 125
        assert corner["coil_q"] in (10, 12)


def test_benches_read_the_crossing_from_the_environment(monkeypatch, tmp_path):
    env = crossings.environment("ff_hot", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS"):
        monkeypatch.setenv(key, env[key])
    assert float(spice.corner_value("vdd")) == 1.14
    assert float(spice.corner_value("temp")) == 125
    assert spice.corner_value("process") == "ff"


# figures and rows

def test_figures_are_read_from_a_log():
    text = "band 8 vtune 0.300 V: 6.1 GHz\nf_low_ghz = 5.72\n# note\nerror_deg = 0.93\n"
    assert crossings.parse_figures(text) == {"f_low_ghz": 5.72, "error_deg": 0.93}


@pytest.mark.parametrize("line", ["f_low_ghz = 5.7x", "f_low_ghz = nan", "error_deg = inf"])
def test_a_garbled_figure_fails(line):
    with pytest.raises(measure.MeasurementError):
        crossings.parse_figures(f"f_high_ghz = 6.7\n{line}\n")


def test_rows_come_from_the_configuration():
    rows = {row["name"]: row for row in crossings.load_rows()}
    assert rows["range_low"]["figure"] == "blocks.f_low_ghz"
    assert rows["range_low"]["max"] == 6.24
    assert rows["divider_range"]["min"] == 1
    assert "quadrature_mismatch" not in rows
    assert "power" not in rows


def test_a_row_without_a_limit_fails(tmp_path):
    path = tmp_path / "broken.toml"
    path.write_text('[[spec]]\nname = "range_low"\nfigure = "blocks.f_low_ghz"\n')
    with pytest.raises(ValueError):
        crossings.load_rows([path])


def test_rows_are_judged_against_their_limits():
    row = dict(figure="misc.trip_lo_v", min=0.335, max=0.365)
    assert crossings.judge(0.35, row)
    assert not crossings.judge(0.37, row)
    assert not crossings.judge(None, row)
    with pytest.raises(measure.MeasurementError):
        crossings.judge(float("nan"), row)


def test_a_missing_figure_reads_as_stopped():
    rows = [dict(figure="blocks.divider_range_ratio", min=1)]
    assert crossings.table_rows("divider", {}, rows) == [("divider_range_ratio", "no figure", "at least 1",
                                                          "stopped")]
    lines = crossings.table_rows("divider", {"divider_range_ratio": 0.95}, rows)
    assert lines[0][3] == "missed"


# band overlap over the bands run

def test_overlap_of_the_neighbours_run():
    # bands 0 and 1 overlap by 0.1 GHz on a 0.2 GHz step, bands 14 and 15 by 0.2 on 0.2
    low = {0: 5.6, 1: 5.8, 14: 6.4, 15: 6.6}
    high = {0: 5.9, 1: 6.1, 14: 6.8, 15: 7.0}
    assert crossings.neighbour_overlap(low, high) == pytest.approx(0.5)


def test_overlap_needs_both_ends_of_every_band():
    with pytest.raises(measure.MeasurementError):
        crossings.neighbour_overlap({0: 5.6, 1: 5.8}, {0: 5.9})


def test_overlap_needs_two_adjacent_bands():
    with pytest.raises(measure.MeasurementError):
        crossings.neighbour_overlap({0: 5.6, 8: 6.2}, {0: 5.9, 8: 6.5})
