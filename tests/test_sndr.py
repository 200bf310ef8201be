from pathlib import Path

import numpy as np
import pytest

from clotiq import post, sndr
from conftest import printed_figures
from clotiq.records import RecordError

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 4e-9
STEP = 50e-12
DVDD = 1.8


def ideal_codes(count, cycles, phase=0.1):
    """A 4-bit quantizer on a full-scale sine, transitions one LSB apart about mid-scale."""
    angle = 2 * np.pi * cycles * np.arange(count) / count + phase
    held = 8 * np.sin(angle)
    return np.clip(np.floor(held + 8), 0, 15).astype(int), held


def sine_fit_db(codes, cycles):
    """SNDR from a least-squares sine at the known frequency, in the time domain."""
    count = len(codes)
    angle = 2 * np.pi * cycles * np.arange(count) / count
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones(count)])
    values = np.asarray(codes, dtype=float)
    weights, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residue = values - basis @ weights
    return 10 * np.log10((weights[0] ** 2 + weights[1] ** 2) / 2 / np.mean(residue**2))


@pytest.mark.parametrize("cycles", [51, 5])
def test_ideal_quantizer(cycles):
    codes, held = ideal_codes(256, cycles)
    result = sndr.sndr_db(codes, cycles)
    assert result == pytest.approx(sine_fit_db(codes, cycles), abs=1e-9)

    # the error's share that falls in the signal bin makes the two differ by about 0.3 dB
    error = codes - 7.5 - held
    assert result == pytest.approx(10 * np.log10(np.mean(held**2) / np.mean(error**2)), abs=0.5)
    assert result == pytest.approx(25.64, abs=0.05)


def test_bits_swapped_move_the_figure():
    codes, _ = ideal_codes(256, 51)
    swapped = np.array([int(f"{code:04b}"[::-1], 2) for code in codes])
    assert sndr.sndr_db(swapped, 51) < 5


def test_wrong_bin_moves_the_figure():
    codes, _ = ideal_codes(256, 51)
    assert sndr.sndr_db(codes, 53) < 0


@pytest.mark.parametrize("cycles, count", [(64, 256), (0, 256), (128, 256), (51, 4)])
def test_incoherent_record_fails(cycles, count):
    with pytest.raises(RecordError):
        sndr.sndr_db(np.zeros(count, dtype=int), cycles)


def test_codes_out_of_range_fail():
    codes, _ = ideal_codes(256, 51)
    codes[7] = 16
    with pytest.raises(RecordError):
        sndr.sndr_db(codes, 51)


def write_sine(folder, cycles=51, periods=262, delay=100e-12, swapped=False, silent=(), halved=(), tone=None):
    """A converter record as the sine bench writes it.

    The code sampled on clock edge k appears delay after edge k + 1, and each
    level-shifted output follows vin with no delay, except those left silent
    and those that stick high halfway through.
    """
    time = np.arange(round(periods * PERIOD / STEP)) * STEP
    edges = np.arange(periods) * PERIOD + 1e-9
    frequency = (tone or cycles) / (256 * PERIOD)
    centre, lsb = 0.7, 0.016

    def vin(instant):
        return centre + 8 * lsb * np.sin(2 * np.pi * frequency * instant + 0.1)

    clock = np.where((time >= 1e-9) & (np.mod(time - 1e-9, PERIOD) < PERIOD / 2), DVDD, 0.0)
    sampled = np.clip(np.floor((vin(edges) - centre) / lsb + 8), 0, 15).astype(int)
    shown = np.searchsorted(edges + delay, time, side="right") - 2
    codes = np.where(shown >= 0, sampled[np.maximum(shown, 0)], 0)

    order = range(3, -1, -1) if swapped else range(4)
    columns = {"time": time, "clk": clock}
    for name, bit in zip([f"code{index}" for index in range(4)], order):
        columns[name] = (codes >> bit & 1) * DVDD
    columns["vin"] = vin(time)
    columns["cycles"] = np.full(time.size, float(cycles))
    for index in range(1, 16):
        level = vin(time) > centre + (index - 8) * lsb
        if index in silent:
            level = np.zeros(time.size, dtype=bool)
        if index in halved:
            level |= time > time[-1] / 2
        columns[f"xdut.d{index:02d}"] = level * DVDD

    np.savetxt(folder / "sine.txt", np.column_stack(list(columns.values())), header=" ".join(columns), comments="",
               fmt="%.12g")
    return sampled


def run_post(folder):
    return post.main(["sine", "--folder", str(folder), "--dvdd", str(DVDD)])


@pytest.mark.parametrize("cycles", [51, 5])
def test_record_gives_ideal_figure(tmp_path, capsys, cycles):
    sampled = write_sine(tmp_path, cycles=cycles)
    assert run_post(tmp_path) == 0
    printed = printed_figures(capsys.readouterr().out)
    assert printed["sndr_db"] == pytest.approx(sine_fit_db(sampled[:256], cycles), abs=1e-4)
    assert printed["untoggled"] == 0
    assert printed["codes_present"] == 16


def test_record_with_swapped_bits_is_far_off(tmp_path, capsys):
    write_sine(tmp_path, swapped=True)
    assert run_post(tmp_path) == 0
    assert printed_figures(capsys.readouterr().out)["sndr_db"] < 5


def test_code_changing_at_read_instant_fails(tmp_path):
    write_sine(tmp_path, delay=PERIOD / 2)
    assert run_post(tmp_path) == 1


def test_read_just_after_the_edge_fails():
    time = np.arange(0, 40e-9, STEP)
    clock = np.where(np.mod(time, PERIOD) < PERIOD / 2, DVDD, 0.0)
    bit = np.where(np.mod(np.floor((time - 100e-12) / PERIOD), 2) == 1, DVDD, 0.0)
    instants = sndr.read_instants(sndr.rising_edges(time, clock, DVDD / 2), 8, PERIOD)
    assert sndr.settled_bits(time, [bit], instants, DVDD, PERIOD / 4).shape == (1, 8)

    early = sndr.read_instants(sndr.rising_edges(time, clock, DVDD / 2), 8, PERIOD, phase=0.05)
    with pytest.raises(RecordError):
        sndr.settled_bits(time, [bit], early, DVDD, PERIOD / 4)


@pytest.mark.parametrize("silent, halved", [((1,), (15,)), ((15,), (1,))])
def test_comparators_that_miss_the_sine(tmp_path, capsys, silent, halved):
    write_sine(tmp_path, silent=silent, halved=halved)
    assert run_post(tmp_path) == 0
    printed = printed_figures(capsys.readouterr().out)
    assert printed["untoggled"] == 2
    assert printed["fewest_rising_edges"] == 0
    assert printed["most_rising_edges"] == 51


def test_short_record_fails(tmp_path):
    write_sine(tmp_path, periods=200)
    assert run_post(tmp_path) == 1


def test_tone_in_another_bin_fails(tmp_path):
    write_sine(tmp_path, cycles=51, tone=53)
    assert run_post(tmp_path) == 1


def test_missing_record_fails(tmp_path):
    assert run_post(tmp_path) == 1


def test_garbled_record_fails(tmp_path):
    write_sine(tmp_path)
    lines = (tmp_path / "sine.txt").read_text().splitlines()
    fields = lines[5000].split()
    fields[2] = "1.8e"
    lines[5000] = " ".join(fields)
    (tmp_path / "sine.txt").write_text("\n".join(lines) + "\n")
    assert run_post(tmp_path) == 1


def test_cut_record_fails(tmp_path):
    text = (CASES / "sine_cut.txt").read_text()
    (tmp_path / "sine.txt").write_text(text)
    assert run_post(tmp_path) == 1
