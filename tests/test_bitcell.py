"""Bitcell bench post script."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from synthetic import step_inverter, write_butterfly, write_sweep
from wimsa import bitcell
from wimsa.data import DataError

ROOT = Path(__file__).resolve().parent.parent


def run_folder(folder):
    """Fill a folder as one bench run would, with known figures."""
    write_butterfly(folder, "butterfly_read", step_inverter(0.5), step_inverter(0.8))
    write_butterfly(folder, "butterfly_stress", step_inverter(0.9), step_inverter(1.1))
    write_sweep(folder, "bl", 0.45)
    write_sweep(folder, "blb", 0.30)


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "wimsa.bitcell"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_prints_three_figures_once(tmp_path):
    run_folder(tmp_path)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["read_snm", "stress_snm", "write_margin"]
    values = [float(line.split(" = ")[1]) for line in lines]
    assert values == pytest.approx([500, 700, 300], abs=2)


@pytest.mark.parametrize("name", ["butterfly_read_qb_fine.dat", "butterfly_stress_q_coarse.dat", "write_blb.dat"])
def test_missing_file_prints_nothing_and_fails(tmp_path, name):
    run_folder(tmp_path)
    (tmp_path / name).unlink()
    result = post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert name in result.stderr


def test_garbled_file_prints_nothing_and_fails(tmp_path):
    run_folder(tmp_path)
    path = tmp_path / "butterfly_read_q_fine.dat"
    path.write_text(path.read_text().replace("e+00", "e+0#", 3))
    result = post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not numeric" in result.stderr


def test_unset_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "wimsa.bitcell"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_each_figure_keeps_the_snms_of_a_cell_that_cannot_be_written(tmp_path):
    print("bitcell run whose BLB-side write file is missing")
    run_folder(tmp_path)
    (tmp_path / "write_blb.dat").unlink()
    found = bitcell.each_figure(tmp_path)
    assert found["read_snm"] == pytest.approx(500, abs=2)
    assert found["stress_snm"] == pytest.approx(700, abs=2)
    assert isinstance(found["write_margin"], DataError)


def test_write_side_that_holds_its_state_before_the_ramp_leaves_the_other(tmp_path):
    print("bitcell run whose cell sits in the BLB-side write's state before that ramp starts")
    run_folder(tmp_path)
    write_sweep(tmp_path, "blb", 2.0)
    found = bitcell.each_figure(tmp_path)
    assert found["write_margin"] == pytest.approx(450, abs=2)
