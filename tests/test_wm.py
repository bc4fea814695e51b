"""Tests of the write-margin post-processing script."""

import os

import pytest

from test_snm import ROOT, inverter, run, write_curves

SCRIPT = os.path.join(ROOT, "bench", "wm.py")


def write_ramp(folder, text):
    (folder / "wm_ramp.txt").write_text(text)


def test_flip(tmp_path):
    write_ramp(tmp_path, "supply = 0.85\nwla_flip = 0.413658\n")
    write_curves(tmp_path, inverter(0.2, 0.4), inverter(0.4, 0.6), prefix="wm")
    code, figures = run(tmp_path, SCRIPT)
    assert code == 0
    assert figures == {"wm_mv": pytest.approx(436.34, abs=0.01)}


def test_flip_at_full_ramp(tmp_path):
    write_ramp(tmp_path, "supply = 0.85\nwla_flip = 0.85\n")
    write_curves(tmp_path, inverter(0.2, 0.4), inverter(0.4, 0.6), prefix="wm")
    code, figures = run(tmp_path, SCRIPT)
    assert code == 0
    assert figures == {"wm_mv": 0.0}


def test_kept_one(tmp_path):
    # the Q = 1 lobe of these curves is 13/30 V, the Q = 0 lobe 7/30 V
    write_ramp(tmp_path, "supply = 1.0\nwla_flip = -1\n")
    write_curves(tmp_path, inverter(0.2, 0.4), inverter(0.4, 0.6), prefix="wm")
    code, figures = run(tmp_path, SCRIPT)
    assert code == 0
    assert figures == {"wm_mv": pytest.approx(-433.33, abs=0.5)}


def test_kept_one_other_order(tmp_path):
    write_ramp(tmp_path, "supply = 1.0\nwla_flip = -1\n")
    write_curves(tmp_path, inverter(0.4, 0.6), inverter(0.2, 0.4), prefix="wm")
    code, figures = run(tmp_path, SCRIPT)
    assert code == 0
    assert figures == {"wm_mv": pytest.approx(-233.33, abs=0.5)}


def test_no_lobe_left(tmp_path):
    write_ramp(tmp_path, "supply = 1.0\nwla_flip = -1\n")
    write_curves(tmp_path, inverter(0.2, 1.0, floor=0.6), inverter(0.4, 0.6), prefix="wm")
    code, figures = run(tmp_path, SCRIPT)
    assert code == 0
    assert figures == {"wm_mv": 0.0}


@pytest.mark.parametrize("missing", ["wm_ramp.txt", "wm_force_q.txt", "wm_force_qb.txt"])
def test_missing_file(tmp_path, missing):
    write_ramp(tmp_path, "supply = 0.85\nwla_flip = 0.413658\n")
    write_curves(tmp_path, inverter(0.2, 0.4), inverter(0.4, 0.6), prefix="wm")
    os.remove(tmp_path / missing)
    code, figures = run(tmp_path, SCRIPT)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("text", [
    "",
    "supply = 0.85\n",
    "wla_flip = 0.41\n",
    "supply = 0.85\nwla_flip = 0,41\n",
    "supply = 0.85\nwla_flip 0.41\n",
    "supply = 0.85\nwla_flip = nan\n",
    "supply = 0.85\nwla_flip = 0.95\n",
    "supply = 0\nwla_flip = -1\n",
])
def test_garbled_ramp(tmp_path, text):
    write_ramp(tmp_path, text)
    write_curves(tmp_path, inverter(0.2, 0.4), inverter(0.4, 0.6), prefix="wm")
    code, figures = run(tmp_path, SCRIPT)
    assert code != 0
    assert figures == {}
