"""Tests of the divider bench's post-processing on synthetic divided clocks."""

import numpy as np
import pytest

from cobquad import divider_bench, waveform

VDD = 1.8
TANK = {"3p4": 3.4e9, "4p6": 4.6e9}


def square(time, period, delay, fall_shift=0.0, vdd=VDD):
    """Square wave with 20 ps edges, rising at delay + k * period, falling half a period plus fall_shift later."""
    edge = 20e-12
    since = np.mod(time - delay, period)
    rising = np.clip(since / edge, 0.0, 1.0)
    falling = np.clip((since - 0.5 * period - fall_shift) / edge, 0.0, 1.0)
    wave = vdd * (rising - falling)
    return np.where(time < delay, 0.0, wave)


def write_table(path, tank_hz, ratio64=64, delay16=40e-12, delay32=55e-12, fall32=0.0, stop=None):
    """A divider table: div16 rises at 16 tank periods, div32 and div64 one delay later."""
    tank = 1.0 / tank_hz
    stop = stop or 5e-9 + 18 * 64 * tank
    time = np.arange(0.0, stop, tank / 50)
    first = 4e-9
    div16 = square(time, 16 * tank, first + delay16)
    div32 = square(time, 32 * tank, first + delay16 + delay32, fall32)
    div64 = square(time, ratio64 * tank, first + delay16 + 2 * delay32)
    with open(path, "w") as handle:
        handle.write("time v(div16) v(div32) v(div64)\n")
        for row in zip(time, div16, div32, div64):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_wrong_periods_counts_each_bad_and_missing_period():
    tank = 1 / 4e9
    nominal = 32 * tank
    # nine good periods, one long by a whole tank period
    rise = np.cumsum([0.0] + [nominal] * 4 + [nominal + tank] + [nominal] * 5) + 1e-9
    wrong, periods = divider_bench.wrong_periods(rise, tank, 32, 1e-9, rise[-1] + 0.1 * nominal)
    assert (wrong, periods) == (1, 10)
    # a period off by less than half a tank period is right
    rise_ok = rise.copy()
    rise_ok[5:] -= 0.6 * tank
    wrong, _ = divider_bench.wrong_periods(rise_ok, tank, 32, 1e-9, rise[-1])
    assert wrong == 0
    # a chain that stopped after three periods: six of the nine sure periods are missing
    wrong, periods = divider_bench.wrong_periods(rise[:4], tank, 32, 1e-9, rise[-1] + 0.1 * nominal)
    assert (wrong, periods) == (6, 3)


def test_half_rate_is_all_wrong():
    tank = 1 / 4e9
    rise = 1e-9 + np.arange(6) * 64 * tank
    wrong, periods = divider_bench.wrong_periods(rise, tank, 32, 1e-9, rise[-1] + 1e-12)
    # five wrong periods seen, four more missing from the nine expected
    assert (wrong, periods) == (9, 5)


def test_clean_tables_give_no_errors_and_the_delay(tmp_path):
    for tag, tank_hz in TANK.items():
        write_table(tmp_path / f"divider_{tag}", tank_hz)
    figures = divider_bench.analyse(tmp_path, VDD)
    assert figures["errors"] == 0
    assert figures["errors_3p4"] == 0 and figures["errors_4p6"] == 0
    assert figures["periods_div64_3p4"] >= 16
    assert figures["tspc_delay_rise_ps_3p4"] == pytest.approx(55.0, abs=3.0)
    assert figures["tspc_delay_fall_ps_4p6"] == pytest.approx(55.0, abs=3.0)
    assert figures["tspc_delay_max_ps"] == pytest.approx(55.0, abs=3.0)


def test_wrong_ratio_in_either_run_counts(tmp_path):
    # div64 dividing by 96 in the second run only, then in the first only
    for bad in TANK:
        folder = tmp_path / bad
        folder.mkdir()
        for tag, tank_hz in TANK.items():
            write_table(folder / f"divider_{tag}", tank_hz, ratio64=96 if tag == bad else 64)
        figures = divider_bench.analyse(folder, VDD)
        other = [tag for tag in TANK if tag != bad][0]
        assert figures[f"errors_{bad}"] > 5
        assert figures[f"errors_{other}"] == 0
        assert figures["errors"] == figures[f"errors_{bad}"]


def test_delay_worst_is_taken_in_either_order(tmp_path):
    for first, second in ((50e-12, 90e-12), (90e-12, 50e-12)):
        folder = tmp_path / f"d{int(first * 1e12)}"
        folder.mkdir()
        write_table(folder / "divider_3p4", TANK["3p4"], delay32=first)
        write_table(folder / "divider_4p6", TANK["4p6"], delay32=second)
        figures = divider_bench.analyse(folder, VDD)
        assert figures["tspc_delay_max_ps"] == pytest.approx(90.0, abs=3.0)


def test_rise_and_fall_delays_are_told_apart(tmp_path):
    for tag, tank_hz in TANK.items():
        write_table(tmp_path / f"divider_{tag}", tank_hz, delay32=50e-12, fall32=30e-12)
    figures = divider_bench.analyse(tmp_path, VDD)
    assert figures["tspc_delay_rise_ps_3p4"] == pytest.approx(50.0, abs=3.0)
    assert figures["tspc_delay_fall_ps_3p4"] == pytest.approx(80.0, abs=3.0)
    assert figures["tspc_delay_max_ps"] == pytest.approx(80.0, abs=3.0)


def test_missing_short_or_garbled_table_raises(tmp_path):
    write_table(tmp_path / "divider_3p4", TANK["3p4"])
    with pytest.raises(waveform.WaveformError):
        divider_bench.analyse(tmp_path, VDD)
    write_table(tmp_path / "divider_4p6", TANK["4p6"], stop=100e-9)
    with pytest.raises(divider_bench.BenchError):
        divider_bench.analyse(tmp_path, VDD)
    (tmp_path / "divider_4p6").write_text("time v(div16) v(div32)\n0 1 2\n1e-9 1 x\n")
    with pytest.raises(waveform.WaveformError):
        divider_bench.analyse(tmp_path, VDD)


def test_main_needs_its_environment(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(divider_bench.BenchError):
        divider_bench.main()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(divider_bench.BenchError):
        divider_bench.main()
