"""Settled states for the oscillator's short runs"""

import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure
import spice
import vco


def write_raw(path, names, rows):
    header = ["Title: * test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


# Raw file

def test_raw_file_reads_each_vector_by_name(tmp_path):
    rows = [(k * 1e-12, 0.1 * k, 1.2 - 0.1 * k) for k in range(5)]
    write_raw(tmp_path / "a.raw", ["time", "v(tank0)", "v(xvco.xamp.gb)"], rows)
    data = spice.read_raw(tmp_path / "a.raw")
    assert list(data) == ["time", "v(tank0)", "v(xvco.xamp.gb)"]
    assert data["v(tank0)"][3] == pytest.approx(0.3)
    assert data["v(xvco.xamp.gb)"][1] == pytest.approx(1.1)
    assert data["time"][4] == pytest.approx(4e-12)


def test_truncated_raw_file_fails(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "v(tank0)"], [(0.0, 0.1), (1e-12, 0.2), (2e-12, 0.3)])
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "b.raw").write_bytes(data[:-8])
    with pytest.raises(spice.SimulationError, match="bytes"):
        spice.read_raw(tmp_path / "b.raw")


def test_missing_or_text_raw_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.read_raw(tmp_path / "none.raw")
    (tmp_path / "c.raw").write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(spice.SimulationError, match="binary"):
        spice.read_raw(tmp_path / "c.raw")


# Held nodes

def test_held_nodes_leave_supplies_bank_bias_and_coil_ends_free():
    for node in ("tank0", "vtail", "vvar", "vring", "vbn", "xvco.s02", "xvco.xcell1.net3", "xvco.xamp.gb"):
        assert vco.held(node), node
    for node in ("vdd", "vtune", "band2", "xvco.xbank.net17", "xbias.nb", "iref_cp", "ref_mid",
                 "xvco.end0", "xvco.xcoil2.mid", "xvco.xamp.xcc0.1", "xvco.xcell0.xrb.dt",
                 "xvco.xcell2.xrb.nr1#i2"):
        assert not vco.held(node), node


def test_node_means_take_whole_periods():
    freq = 6.4e9
    t = np.linspace(0, 4e-9, 4001)
    nodes = {"time": t,
             "v(tank0)": 0.9 + 0.4 * np.sin(2 * np.pi * freq * t),
             "v(vvar)": np.full_like(t, 1.05),
             "v(xvco.xcell0.net3)": 0.5 + 0.2 * np.cos(2 * np.pi * freq * t) ** 2,
             "v(vdd)": np.full_like(t, 1.2),
             "i(vosc)": np.full_like(t, -5e-3)}
    means = vco.node_means(t, nodes, freq)
    assert set(means) == {"tank0", "vvar", "xvco.xcell0.net3"}
    assert means["tank0"] == pytest.approx(0.9, abs=1e-4)
    assert means["vvar"] == pytest.approx(1.05, abs=1e-9)
    assert means["xvco.xcell0.net3"] == pytest.approx(0.6, abs=1e-4)


def test_node_means_fail_on_a_short_or_garbled_record():
    t = np.linspace(0, 0.4e-9, 101)
    with pytest.raises(measure.MeasurementError, match="whole periods"):
        vco.node_means(t, {"v(tank0)": np.zeros_like(t)}, 6.4e9)
    t = np.linspace(0, 4e-9, 101)
    with pytest.raises(measure.MeasurementError, match="time axis"):
        vco.node_means(t, {"v(tank0)": np.zeros(50)}, 6.4e9)
    with pytest.raises(measure.MeasurementError, match="no node"):
        vco.node_means(t, {"v(vdd)": np.zeros_like(t)}, 6.4e9)
    with pytest.raises(measure.MeasurementError, match="frequency"):
        vco.node_means(t, {"v(tank0)": np.zeros_like(t)}, -1.0)


# Points from a settled run

def test_point_scales_short_runs_by_the_start_s_own(monkeypatch):
    start = dict(band=8, vt=0.575, temp=None, name="settle_b8_v0.575", freq=6.2e9, state={"tank0": 0.9})
    monkeypatch.setattr(vco, "STARTS", {(8, 0.575, None): start})
    reads = {8: 6.21e9, 11: 6.41e9}
    runs = []

    def short(name, band, vt, start, temp=None):
        runs.append(name)
        return reads[band]
    monkeypatch.setattr(vco, "short", short)
    assert vco.point("own", 8, 0.575) == 6.2e9
    assert vco.point("other", 11, 0.575) == pytest.approx(6.41e9 * 6.2e9 / 6.21e9)
    assert start["scale"] == pytest.approx(6.2 / 6.21)
    assert vco.point("again", 11, 0.575) == pytest.approx(6.41e9 * 6.2e9 / 6.21e9)
    assert runs == ["settle_b8_v0.575_short", "other"]


def test_nearest_start_picks_by_vtune_then_band_at_its_temperature(monkeypatch):
    starts = {(8, 0.3, None): dict(band=8, vt=0.3), (8, 0.85, None): dict(band=8, vt=0.85),
              (13, 0.85, None): dict(band=13, vt=0.85), (8, 0.575, 125.0): dict(band=8, vt=0.575)}
    monkeypatch.setattr(vco, "STARTS", starts)
    assert vco.nearest_start(0.0)["vt"] == 0.3
    assert vco.nearest_start(1.2)["band"] == 8
    assert vco.nearest_start(0.85, band=12)["band"] == 13
    assert vco.nearest_start(0.85, band=9)["band"] == 8
    assert vco.nearest_start(0.3, 125.0)["vt"] == 0.575
    with pytest.raises(measure.MeasurementError, match="no settled run"):
        vco.nearest_start(0.3, -40.0)
