"""Sense amplifier offset post script."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from wimsa.data import DataError
from wimsa.sense_offset import offsets, worst

ROOT = Path(__file__).resolve().parent.parent


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "wimsa.sense_offset"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def run_folder(folder, cases, name):
    shutil.copy(cases / name, folder / "offset_search.dat")
    return folder


def printed_offset(result):
    lines = result.stdout.splitlines()
    assert len(lines) == 1, result.stdout
    name, value = lines[0].split(" = ")
    assert name == "offset"
    return float(value)


def test_known_offsets(cases):
    print("reading both states of a search at 1.4 V")
    values = offsets(cases / "sense_offset_q1_worse.dat")
    assert values[0] == pytest.approx(-151.4, abs=0.01)
    assert values[1] == pytest.approx(-152.0, abs=0.01)


@pytest.mark.parametrize("name, expected", [
    ("sense_offset_q1_worse.dat", -152.0),
    ("sense_offset_q0_worse.dat", -51.0),
    ("sense_offset_positive.dat", 19.75),
])
def test_prints_worse_state_once(tmp_path, cases, name, expected):
    print(f"post script on {name}")
    result = post(run_folder(tmp_path, cases, name))
    assert result.returncode == 0, result.stderr
    assert printed_offset(result) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("values, expected", [
    ({0: -3.0, 1: 4.0}, 4.0),
    ({0: 4.0, 1: -3.0}, 4.0),
    ({0: -4.0, 1: 3.0}, -4.0),
    ({0: 3.0, 1: -4.0}, -4.0),
])
def test_worse_state_keeps_its_sign(values, expected):
    print(f"worse of {values}")
    assert worst(values) == expected


@pytest.mark.parametrize("name, message", [
    ("sense_offset_unbracketed.dat", "does not bracket"),
    ("sense_offset_unprimed.dat", "between the rails"),
    ("sense_offset_garbled.dat", "not numeric"),
])
def test_bad_search_prints_nothing_and_fails(tmp_path, cases, name, message):
    print(f"post script on {name}, which must fail")
    result = post(run_folder(tmp_path, cases, name))
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_wrong_primed_state_fails(tmp_path, cases):
    print("a read whose Q before it was the other state")
    text = (cases / "sense_offset_q1_worse.dat").read_text()
    (tmp_path / "offset_search.dat").write_text(text.replace("read 1 0.1107422 1.4", "read 1 0.1107422 2e-05"))
    with pytest.raises(DataError, match="not primed"):
        offsets(tmp_path / "offset_search.dat")


def test_wide_bracket_fails(tmp_path, cases):
    print("a search that stopped short of the decision")
    lines = (cases / "sense_offset_q1_worse.dat").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("read 1 0.1107422") and not line.startswith("read 1 0.1133789")]
    kept.append("read 1 0.05 1.4 2e-05 -0.2100")
    (tmp_path / "offset_search.dat").write_text("\n".join(kept) + "\n")
    with pytest.raises(DataError, match="wide"):
        offsets(tmp_path / "offset_search.dat")


def test_crossed_decisions_fail(tmp_path, cases):
    print("a read that decided 0 above one that decided 1")
    text = (cases / "sense_offset_q1_worse.dat").read_text()
    (tmp_path / "offset_search.dat").write_text(text + "read 1 0.2 1.4 2e-05 -0.0500\n")
    with pytest.raises(DataError, match="decided 0"):
        offsets(tmp_path / "offset_search.dat")


def test_missing_file_fails(tmp_path):
    print("a run folder without the search")
    result = post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing" in result.stderr


def test_empty_search_fails(tmp_path):
    print("a search file with its supply only")
    (tmp_path / "offset_search.dat").write_text("supply 1.4\n")
    result = post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no read" in result.stderr


def test_unset_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "wimsa.sense_offset"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
