"""Verdict of a crossing's runs: met, missed and broken runs."""

import sys
from pathlib import Path

import pytest

from cobquad import crossings

CONFIG = str(Path(__file__).resolve().parent.parent / "crossings" / "passives.toml")
CORNERS = ("ss_low_passives", "ff_high_passives")
FIGURES = {"bw_mhz": 4.2, "pm_deg": 60.0, "lock_us": 1.5, "relock_us": 0.7}


def write_run(folder, corner, figures=FIGURES, status="met on the schematic", exit_code=0,
              printed=("bandwidth_low", "bandwidth_high", "phase_margin", "lock_time",
                       "relock_stretch")):
    """A corner's run as make passives leaves it."""
    run = folder / corner / "spec" / "model" / corner
    run.mkdir(parents=True)
    run.joinpath("command.log").write_text(
        "".join(f"{name} = {value}\n" for name, value in figures.items()) + "cpu_minutes = 8.1\n")
    rows = "".join(f"row {name}, {status}: 1 unit (limit) at {corner}\n" for name in printed)
    folder.joinpath(f"{corner}.log").write_text(f"model {corner}: ...\n{rows}Not a sign-off.\n")
    folder.joinpath(f"{corner}.status").write_text(f"{exit_code}\n")


def verdict(folder, monkeypatch, corners=CORNERS):
    monkeypatch.setattr(sys, "argv", ["crossings", "--config", CONFIG, "--bench", "model",
                                      "--folder", str(folder), *corners])
    return crossings.main()


def test_every_row_met(tmp_path, monkeypatch, capsys):
    for corner in CORNERS:
        write_run(tmp_path, corner)
    assert verdict(tmp_path, monkeypatch) == crossings.MET
    assert "crossing MET" in capsys.readouterr().out


def test_missed_row_is_reported(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, CORNERS[0])
    write_run(tmp_path, CORNERS[1], status="missed on the schematic", exit_code=1)
    assert verdict(tmp_path, monkeypatch) == crossings.MISSED
    out = capsys.readouterr().out
    assert "crossing MISSED" in out and f"lock_time at {CORNERS[1]}" in out


def test_missed_stretch_row_gates_nothing(tmp_path, monkeypatch):
    for corner in CORNERS:
        write_run(tmp_path, corner, printed=("bandwidth_low", "bandwidth_high",
                                             "phase_margin", "lock_time"))
    assert verdict(tmp_path, monkeypatch) == crossings.MET


@pytest.mark.parametrize("damage", ["no_status", "no_figure", "no_row", "failed_sim"])
def test_broken_run_fails(tmp_path, monkeypatch, capsys, damage):
    write_run(tmp_path, CORNERS[0])
    if damage == "no_status":
        write_run(tmp_path, CORNERS[1])
        tmp_path.joinpath(f"{CORNERS[1]}.status").unlink()
    elif damage == "no_figure":
        write_run(tmp_path, CORNERS[1], figures={"bw_mhz": 4.2, "pm_deg": 60.0})
    elif damage == "no_row":
        write_run(tmp_path, CORNERS[1], printed=("bandwidth_low",))
    else:
        write_run(tmp_path, CORNERS[1], exit_code=1)
    assert verdict(tmp_path, monkeypatch) == crossings.BROKEN
    assert "crossing BROKEN" in capsys.readouterr().out


def test_unknown_corner_is_broken(tmp_path, monkeypatch):
    write_run(tmp_path, "tt")
    assert verdict(tmp_path, monkeypatch, corners=("tt",)) == crossings.BROKEN
