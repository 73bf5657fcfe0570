"""Tests of the quadrature sample table"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402
import quadrature  # noqa: E402
import quadrature_samples  # noqa: E402
import spice  # noqa: E402


def sample(corner, seed, errors, failed=False):
    """A sample's result as the driver returns it, with the given error for each start."""
    figures = {"job_cpu_minutes": 2.0}
    for (name, band, vt), error in zip(quadrature_samples.RUNS[corner], errors):
        label = quadrature.label_of(name, band, vt)
        figures[f"error_deg_{label}"] = error
        for phase, value in zip(quadrature.SPACINGS, (90.0, 90.0 + error, 90.0 - error, 90.0)):
            figures[f"spacing_{phase}_deg_{label}"] = value
        figures[f"duty_clk0_pct_{label}"] = 50.0
        figures[f"duty_clk90_pct_{label}"] = 50.0
        figures[f"cpu_seconds_{label}"] = 40.0
    if not failed:
        figures["error_deg"] = max(errors)
    return dict(corner=corner, seed=seed, figures=figures, failed=failed,
                reason="failed: ngspice ended" if failed else "", minutes=2.0)


def summary(text, corner):
    return next(line for line in text.splitlines() if line.startswith(f"| {corner} | ") and "|---" not in line
                and line.count("|") == 8)


# sample header and environment

def test_a_sample_header_takes_the_mismatch_sections_and_its_seed():
    text = spice.header_text("slow sample 7", spice.CORNERS["slow"], 7)
    assert "cornerMOSlv.lib mos_ss_mismatch" in text
    assert "cornerRES.lib res_wcs_mismatch" in text
    assert "cornerCAP.lib cap_wcs_mismatch" in text
    assert "cornerHBT.lib hbt_wcs_mismatch" in text
    assert ".option seed=7" in text
    assert ".temp 125" in text


def test_the_nominal_header_has_no_mismatch():
    text = spice.header_text("typ", spice.CORNERS["typ"])
    assert "mismatch" not in text
    assert ".option seed=1" in text


def test_a_sample_sets_its_seed_for_the_bench(tmp_path):
    env = crossings.environment("fast", tmp_path, tmp_path / "h", tmp_path / "n", spice.CORNERS["fast"], 12)
    assert env["SIGNOFF_SEED"] == "12"
    assert env["SIGNOFF_CORNER"] == "fast"
    assert env["SIGNOFF_VDD"] == "1.26"


# table

def test_every_corner_runs_the_extra_starts_and_slow_and_fast_the_whole_set():
    assert set(quadrature_samples.EXTRA_RUNS) <= set(quadrature_samples.RUNS["typ"])
    for corner in ("slow", "fast"):
        assert set(quadrature.SAMPLE_RUNS) <= set(quadrature_samples.RUNS[corner])


@pytest.mark.parametrize("order", [1, -1])
def test_the_table_names_the_worst_sample_in_either_order(order):
    results = [sample("typ", 1, [0.5, 2.9, 1.0]), sample("typ", 2, [3.2, 0.1, 0.2])][::order]
    text = quadrature_samples.report(results)
    assert summary(text, "typ") == "| typ | 3.20 | 2 | supply_b0_v300 | 90 | 1 | 0 |"
    assert text.count("| missed |") == 1
    assert text.count("| met |") == 5


def test_a_failed_sample_is_listed():
    results = [sample("fast", 3, [0.5] * 6), sample("fast", 4, [], failed=True)]
    text = quadrature_samples.report(results)
    assert "run failed (failed: ngspice ended)" in text
    assert text.count("| stopped |") == 6
    assert summary(text, "fast").endswith("| 0 | 1 |")
