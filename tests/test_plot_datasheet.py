import contextlib
import io
import shutil
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import plot_datasheet  # noqa: E402
from clotiq import post  # noqa: E402
from test_post import write_transfer  # noqa: E402
from test_sndr import write_sine  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]
PLOTS = ["datasheet_transfer.png", "datasheet_spectrum.png", "datasheet_rail_impedance.png",
         "datasheet_sndr_frequency.png", "datasheet_wake.png"]


def write_deck(folder):
    (folder / "run.sp").write_text("* run at tt\n.param vdd=1.8\n.param dvdd=1.8\n.include cells.spice\n")


def write_post_log(folder, record, log="post.log"):
    """post.log as signoff leaves it, printed by the project's own post script."""
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        assert post.main([record, "--folder", str(folder), "--dvdd", "1.8"]) == 0
    (folder / log).write_text(printed.getvalue())


def write_command_files(folder):
    """What signoff leaves in a command bench's folder: header.spice and command.log, with other lines."""
    (folder / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.8\n.param dvdd=1.8\n")
    write_post_log(folder, "sine", "command.log")
    log = folder / "command.log"
    log.write_text("vin_min = 0.57\n" + log.read_text() + "model_sndr_db = 25.1\n")


@pytest.fixture(scope="module")
def source_run(tmp_path_factory):
    run = tmp_path_factory.mktemp("run")
    spec = run / "spec"

    # two samples with unequal code widths, in opposite places
    for sample, wide in ((1, 4), (2, 10)):
        folder = spec / "transfer" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        widths = np.ones(14)
        widths[wide] = 1.4
        write_transfer(folder, 0.6 + 0.016 * np.concatenate([[0], np.cumsum(widths)]))
        write_deck(folder)
        write_post_log(folder, "transfer")

    folder = spec / "sine" / "tt"
    folder.mkdir(parents=True)
    write_sine(folder)
    write_command_files(folder)

    # a rail of 10 ohm from its loop's crossing, damped above 30 MHz
    frequency = np.logspace(3, np.log10(250e6), 60)
    for number, corner in enumerate(CORNERS):
        folder = spec / "rail_impedance" / corner
        folder.mkdir(parents=True)
        impedance = (10 + number) * frequency / 1e6 / (1 + (frequency / 1e6) ** 2) ** 0.5 / (1 + frequency / 30e6)
        np.savetxt(folder / "rail_impedance.txt", np.column_stack([frequency, impedance]),
                   header="frequency impedance", comments="", fmt="%.10e")

    # the model's sweep, 0.5 dB apart by corner, falling 2 dB a decade
    for number, corner in enumerate(CORNERS):
        folder = spec / "model" / f"{corner}_sample_1"
        folder.mkdir(parents=True)
        lines = []
        for frequency in (1, 10, 125):
            value = 25 - 0.5 * number - 2 * np.log10(frequency)
            lines += [f"input_f{frequency:03d}mhz_mhz = {frequency}", f"sndr_f{frequency:03d}mhz_db = {value}",
                      f"enob_f{frequency:03d}mhz_bits = {(value - 1.76) / 6.02}"]
        (folder / "command.log").write_text("\n".join(lines + ["erb_mhz = 31.6"]) + "\n")

    # a rail that sags in power-down and comes back over a few microseconds
    for corner in ("tt", "ss_cold"):
        folder = spec / "wake" / corner
        folder.mkdir(parents=True)
        for case, length in (("pulse", 1e-6), ("long", 10e-3)):
            time = np.concatenate([np.linspace(0, 1e-6 + length, 200)[:-1], 1e-6 + length + np.linspace(0, 40e-6, 200)])
            pd = np.where((time >= 1e-6) & (time < 1e-6 + length), 1.8, 0.0)
            awake = np.clip((time - 1e-6 - length) / 5e-6, 0, 1)
            vrail = np.where(pd > 0, 1.0, 1.4 * np.where(time > 1e-6 + length, awake, 1))
            bias = 10e-6 * np.where(pd > 0, 0, 1)
            np.savetxt(folder / f"wake_{case}.txt", np.column_stack([time, pd, vrail, bias]),
                       header="time pd vrail i(vibias)", comments="", fmt="%.10e")
    return run


@pytest.fixture
def run(source_run, tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(source_run, copy)
    return copy


def draw(run, out):
    return plot_datasheet.main([str(run), str(out)])


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_plots_drawn(run, tmp_path):
    out = tmp_path / "doc"
    assert draw(run, out) == 0
    for name in PLOTS:
        assert (out / name).stat().st_size < 80 * 1024
        assert png_size(out / name) == (600, 400)


def test_reading_agrees_with_the_runs(run):
    samples = plot_datasheet.transfer_data(run / "spec", "tt")
    assert [name for name, _ in samples] == ["tt_sample_1", "tt_sample_2"]
    # the wide code is 1.4 against a mean of 14.4/14, in code 5 of one sample and 11 of the other
    assert np.argmax(samples[0][1].dnl) == 4
    assert np.argmax(samples[1][1].dnl) == 10
    assert samples[0][1].worst_dnl == pytest.approx(1.4 * 14 / 14.4 - 1, abs=0.01)

    codes, cycles, sndr_db = plot_datasheet.sine_data(run / "spec", "tt")
    assert cycles == 51
    assert sndr_db == pytest.approx(25.6, abs=0.3)


def test_spectrum_known_tones():
    count, cycles = 256, 51
    angle = 2 * np.pi * cycles * np.arange(count) / count
    values = 7.5 + 6 * np.sin(angle) + 0.6 * np.sin(3 * angle + 0.3)
    power = plot_datasheet.spectrum_dbc(values, cycles)
    assert power.size == count // 2
    assert power[cycles - 1] == pytest.approx(0, abs=1e-9)
    # the third harmonic folds from bin 153 to bin 103
    assert power[count - 3 * cycles - 1] == pytest.approx(-20, abs=1e-6)
    others = np.delete(power, [cycles - 1, count - 3 * cycles - 1])
    assert np.all(others < -100)


def no_plots(out):
    return not out.exists() or not any(out.iterdir())


def test_missing_corner_fails(run, tmp_path):
    shutil.rmtree(run / "spec" / "rail_impedance" / "ff_hot")
    assert draw(run, tmp_path / "doc") == 1
    assert no_plots(tmp_path / "doc")


def test_garbled_impedance_fails(run, tmp_path):
    shutil.copy(CASES / "rail_impedance_garbled.txt", run / "spec" / "rail_impedance" / "sf_hot" / "rail_impedance.txt")
    assert draw(run, tmp_path / "doc") == 1
    assert no_plots(tmp_path / "doc")


def test_missing_column_fails(run, tmp_path):
    record = run / "spec" / "rail_impedance" / "tt" / "rail_impedance.txt"
    record.write_text(record.read_text().replace("frequency impedance", "frequency z", 1))
    assert draw(run, tmp_path / "doc") == 1
    assert no_plots(tmp_path / "doc")


@pytest.mark.parametrize("path", ["transfer/tt_sample_2/transfer.txt", "transfer/tt_sample_1/run.sp",
                                  "sine/tt/sine.txt", "sine/tt/command.log", "sine/tt/header.spice"])
def test_missing_file_fails(run, tmp_path, path):
    (run / "spec" / path).unlink()
    assert draw(run, tmp_path / "doc") == 1
    assert no_plots(tmp_path / "doc")


@pytest.mark.parametrize("printed", ["0.1", "nan", "0.1O"])
def test_record_unlike_its_post_log_fails(run, tmp_path, printed):
    log = run / "spec" / "transfer" / "tt_sample_1" / "post.log"
    text = log.read_text()
    worst = next(line for line in text.splitlines() if line.startswith("dnl_lsb = "))
    log.write_text(text.replace(worst, f"dnl_lsb = {printed}"))
    assert draw(run, tmp_path / "doc") == 1
    assert no_plots(tmp_path / "doc")


def test_sine_unlike_its_command_log_fails(run, tmp_path):
    log = run / "spec" / "sine" / "tt" / "command.log"
    text = log.read_text()
    sndr = next(line for line in text.splitlines() if line.startswith("sndr_db = "))
    log.write_text(text.replace(sndr, "sndr_db = 24.2"))
    assert draw(run, tmp_path / "doc") == 1
    assert no_plots(tmp_path / "doc")


def test_frequency_reading(run):
    curves = plot_datasheet.frequency_data(run, CORNERS)
    frequency, sndr_db = curves["ss_cold"]
    assert list(frequency) == [1, 10, 125]
    assert sndr_db[1] == pytest.approx(22.5)


def test_missing_model_sweep_fails(run, tmp_path):
    shutil.rmtree(run / "spec" / "model" / "fs_cold_sample_1")
    out = tmp_path / "doc"
    assert draw(run, out) == 1
    assert no_plots(out)


def test_missing_wake_record_fails(run, tmp_path):
    (run / "spec" / "wake" / "ss_cold" / "wake_long.txt").unlink()
    assert draw(run, tmp_path / "doc") == 1
    assert no_plots(tmp_path / "doc")
