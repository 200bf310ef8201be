from pathlib import Path

import numpy as np
import pytest

from clotiq import post
from conftest import printed_figures
from clotiq.records import RecordError, read_table

CASES = Path(__file__).resolve().parent / "cases"


def write_transfer(folder, edges, step=0.1e-3, low=0.55, high=0.85, dvdd=1.8):
    vin = np.arange(round((high - low) / step) + 1) * step + low
    names = post.output_names()
    rows = [vin] + [np.where(vin > edge, dvdd, 0.0) for edge in edges]
    table = np.column_stack(rows)
    header = " ".join(["vin", *names])
    np.savetxt(folder / "transfer.txt", table, header=header, comments="", fmt="%.9g")


def test_transfer_prints_known_dnl(tmp_path, capsys):
    widths = np.array([1.0] * 6 + [1.45] + [1.0] * 6 + [0.6])
    edges = 0.6 + 0.016 * np.concatenate([[0], np.cumsum(widths)])
    write_transfer(tmp_path, edges)
    assert post.main(["transfer", "--folder", str(tmp_path), "--dvdd", "1.8"]) == 0
    printed = printed_figures(capsys.readouterr().out)
    lsb = widths.mean()
    assert printed["dnl_lsb"] == pytest.approx(max(abs(widths / lsb - 1)), abs=0.01)
    assert printed["dnl07"] == pytest.approx(1.45 / lsb - 1, abs=0.01)
    assert printed["lsb_mv"] == pytest.approx(16 * lsb, rel=0.01)


def test_transfer_truncated_fails(tmp_path):
    edges = 0.6 + 0.016 * np.arange(15)
    write_transfer(tmp_path, edges, high=0.820)
    assert post.main(["transfer", "--folder", str(tmp_path), "--dvdd", "1.8"]) == 1


def test_transfer_missing_record_fails(tmp_path):
    assert post.main(["transfer", "--folder", str(tmp_path), "--dvdd", "1.8"]) == 1


def test_garbled_record_fails():
    with pytest.raises(RecordError):
        read_table(CASES / "transfer_garbled.txt", ["vin", "out01"])


def test_short_row_fails():
    with pytest.raises(RecordError):
        read_table(CASES / "ramp_short_row.txt", ["time", "vin"])


def test_ramp_counts_codes(tmp_path, capsys):
    period = 4e-9
    time = np.arange(300) * period
    codes = np.clip((np.arange(300) - 20) // 16, 0, 15)
    codes[150] = codes[149] - 1
    bits = [(codes >> bit & 1) * 1.8 for bit in range(4)]
    table = np.column_stack([time, np.linspace(0.5, 0.98, 300), *bits])
    np.savetxt(tmp_path / "ramp.txt", table, header="time vin code0 code1 code2 code3", comments="", fmt="%.9g")
    assert post.main(["ramp", "--folder", str(tmp_path), "--dvdd", "1.8", "--start", str(20 * period)]) == 0
    printed = printed_figures(capsys.readouterr().out)
    assert printed["codes_present"] == 16
    assert printed["code_errors"] == 1


def test_ramp_window_short_fails(tmp_path):
    time = np.arange(100) * 4e-9
    table = np.column_stack([time, time, *[np.zeros(100)] * 4])
    np.savetxt(tmp_path / "ramp.txt", table, header="time vin code0 code1 code2 code3", comments="", fmt="%.9g")
    assert post.main(["ramp", "--folder", str(tmp_path), "--dvdd", "1.8"]) == 1


def test_supply_prints_worst_shift(tmp_path, capsys):
    base = 0.588 + 0.016 * np.arange(15)
    moved = base.copy()
    moved[3] += 0.002
    moved[11] -= 0.003
    for side, edges in (("low", base), ("high", moved)):
        vin = np.arange(4001) * 0.1e-3 + 0.5
        levels = [np.clip((vin - edge) * 1e4 + 0.9, 0, 1.8) for edge in edges]
        np.savetxt(tmp_path / f"supply_{side}.txt", np.column_stack([vin, *levels]),
                   header=" ".join(["vin", *post.output_names()]), comments="", fmt="%.9g")
    assert post.main(["supply", "--folder", str(tmp_path), "--dvdd", "1.8"]) == 0
    printed = printed_figures(capsys.readouterr().out)
    assert printed["shift_lsb"] == pytest.approx(3.0 / 16, abs=0.005)
    assert printed["shift12"] == pytest.approx(-3.0 / 16, abs=0.005)
    assert printed["shift04"] == pytest.approx(2.0 / 16, abs=0.005)


def write_wake(folder, bad_hold=False, ready_twice=True):
    """Two power-downs, each followed by a 141-sample ramp through every code."""
    period = 4e-9
    time, pd, ready, codes = [], [], [], []
    start = 0.0
    for case in range(2):
        # pd high for 1 us, ready 2 us after pd falls, then one code each 8 clocks
        entry, release = start + 0.2e-6, start + 1.2e-6
        ready_at = release + 2e-6
        steps = np.arange(start, ready_at + 141 * period + 40e-9, period / 4)
        for now in steps:
            time.append(now)
            pd.append(1.8 if entry <= now < release else 0.0)
            awake = now >= ready_at and (ready_twice or case == 0)
            ready.append(1.8 if awake else 0.0)
            code = min(15, int((now - ready_at) / (8 * period))) if awake else 0
            if bad_hold and case == 1 and entry + 100e-9 <= now < entry + 110e-9:
                code = 3
            codes.append(code)
        start = steps[-1] + period / 4
    codes = np.array(codes)
    bits = [(codes >> bit & 1) * 1.8 for bit in range(4)]
    table = np.column_stack([time, pd, ready, *bits])
    np.savetxt(folder / "wake_codes.txt", table, header="time pd ready code0 code1 code2 code3", comments="",
               fmt="%.12g")


def test_wake_codes_counts_nothing_on_a_clean_record(tmp_path, capsys):
    write_wake(tmp_path)
    assert post.main(["wake_codes", "--folder", str(tmp_path), "--dvdd", "1.8"]) == 0
    printed = printed_figures(capsys.readouterr().out)
    assert printed["wake_codes"] == 0
    assert printed["codes_present_stopped"] == 16
    assert printed["ready_after_pd_us_running"] == pytest.approx(2.0, abs=0.01)


def test_wake_codes_counts_a_code_in_power_down(tmp_path, capsys):
    write_wake(tmp_path, bad_hold=True)
    assert post.main(["wake_codes", "--folder", str(tmp_path), "--dvdd", "1.8"]) == 0
    printed = printed_figures(capsys.readouterr().out)
    assert printed["hold_errors_stopped"] == 1
    assert printed["wake_codes"] == 1


def test_wake_codes_fails_when_ready_stays_low(tmp_path):
    write_wake(tmp_path, ready_twice=False)
    assert post.main(["wake_codes", "--folder", str(tmp_path), "--dvdd", "1.8"]) == 1
