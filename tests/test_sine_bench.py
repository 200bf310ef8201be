import numpy as np
import pytest

from clotiq import sine_bench
from clotiq.records import RecordError

PERIOD = sine_bench.PERIOD
SAMPLES = sine_bench.SAMPLES
LSB = 0.016
FIRST, LAST = 0.588, 0.588 + 14 * LSB


def sine_table(low_short=0.0, high_short=0.0, start=1e-6):
    """vin from start on, a full-scale sine whose trough and crest fall short by the given LSB."""
    time = np.linspace(0.9e-6, 3e-6, 400001)
    frequency = 51 / (SAMPLES * PERIOD)
    bottom, top = FIRST - (1 - low_short) * LSB, LAST + (1 - high_short) * LSB
    vin = (top + bottom) / 2 + (top - bottom) / 2 * np.sin(2 * np.pi * frequency * (time - start) + 0.4)
    instants = start + (np.arange(SAMPLES) + 1.5) * PERIOD
    return {"time": time, "vin": vin}, instants


@pytest.mark.parametrize("low_short, high_short", [(0.1, 0.0), (0.0, 0.1), (0.0, 0.0)])
def test_end_overdrives_read_each_end_alone(low_short, high_short):
    table, instants = sine_table(low_short, high_short)
    low, high = sine_bench.end_overdrives(table["time"], table["vin"], instants, FIRST, LAST)
    assert low == pytest.approx(1 - low_short, abs=2e-3)
    assert high == pytest.approx(1 - high_short, abs=2e-3)


def test_end_overdrives_look_only_inside_the_record():
    table, instants = sine_table()
    vin = table["vin"].copy()
    vin[table["time"] < instants[0] - 2 * PERIOD] = FIRST - 3 * LSB
    low, _ = sine_bench.end_overdrives(table["time"], vin, instants, FIRST, LAST)
    assert low == pytest.approx(1.0, abs=2e-3)


def test_end_overdrives_refuse_swapped_transitions_or_a_short_record():
    table, instants = sine_table()
    with pytest.raises(RecordError):
        sine_bench.end_overdrives(table["time"], table["vin"], instants, LAST, FIRST)
    with pytest.raises(RecordError):
        sine_bench.end_overdrives(table["time"][:1000], table["vin"][:1000], instants, FIRST, LAST)


def test_sampled_input_recovers_the_sine_at_the_sampling_edges():
    table, instants = sine_table(0.05, 0.0)
    recorded, fitted = sine_bench.sampled_input(table, instants, 51, 1e-6, 0.02, 1)
    bottom, top = FIRST - 0.95 * LSB, LAST + LSB
    assert fitted.centre == pytest.approx((top + bottom) / 2, abs=1e-5)
    assert fitted.amplitude == pytest.approx((top - bottom) / 2, rel=1e-4)
    assert fitted.phase % (2 * np.pi) == pytest.approx(0.4, abs=1e-3)
    assert fitted.tone_phase == pytest.approx(0.0, abs=1e-9)
    # the recorded input starts at the first sampling edge and holds vin there
    edges = instants - 1.5 * PERIOD
    times = np.arange(SAMPLES) * PERIOD
    assert recorded.value(times) == pytest.approx(np.interp(edges, table["time"], table["vin"]), abs=1e-6)


DECK = """clotiq sine: test deck
.include circuits/clotiq.spice
.include benches/clock_buffer.spice
.param cycles=51
.control
tran 1n 10n
.endc
.end
"""


class Setting:
    def __init__(self, folder):
        self.folder = folder
        self.root = folder
        self.header = folder / "header.spice"
        self.netlist = folder / "cells.spice"


def test_deck_takes_this_run_s_periods(tmp_path, monkeypatch):
    monkeypatch.setattr(sine_bench.agreement, "top_netlist", lambda setting: tmp_path / "clotiq_top.spice")
    text = sine_bench.deck_text(Setting(tmp_path), DECK, 5)
    assert ".param cycles=5\n" in text and "cycles=51" not in text
    assert text.splitlines()[0] == "clotiq sine: test deck"
    assert "set num_threads=1" in text

    monkeypatch.setenv("SIGNOFF_CYCLES", "5")
    assert sine_bench.input_periods(DECK) == 5
    monkeypatch.setenv("SIGNOFF_CYCLES", "101.0")
    assert sine_bench.input_periods(DECK) == 101
    monkeypatch.delenv("SIGNOFF_CYCLES")
    assert sine_bench.input_periods(DECK) == 51


@pytest.mark.parametrize("change", [("cycles=51", "periods=51"), (".include circuits/clotiq.spice", "")])
def test_garbled_deck_fails(tmp_path, monkeypatch, change):
    monkeypatch.setattr(sine_bench.agreement, "top_netlist", lambda setting: tmp_path / "clotiq_top.spice")
    monkeypatch.delenv("SIGNOFF_CYCLES", raising=False)
    deck = DECK.replace(*change)
    with pytest.raises(RecordError):
        sine_bench.deck_text(Setting(tmp_path), deck, sine_bench.input_periods(deck))


@pytest.mark.parametrize("given", ["5.5", "five", "inf"])
def test_garbled_periods_fail(monkeypatch, given):
    monkeypatch.setenv("SIGNOFF_CYCLES", given)
    with pytest.raises(RecordError):
        sine_bench.input_periods(DECK)


@pytest.mark.parametrize("text, value", [("1m", 1e-3), ("100u", 1e-4), ("2meg", 2e6), ("4.5", 4.5)])
def test_spice_numbers(text, value):
    assert sine_bench.spice_number(text) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(RecordError):
        sine_bench.spice_number("1 ms")
