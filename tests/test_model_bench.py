import numpy as np
import pytest

from clotiq import model, model_bench
from clotiq.records import RecordError
from conftest import printed_figures
from test_model import comparators, quiet_rail


# input frequencies

def test_cycle_counts_are_coherent_and_nearest_each_frequency():
    cycles = [model_bench.cycles_near(frequency, 4096) for frequency in model_bench.INPUT_FREQUENCIES]
    assert cycles == [17, 163, 409, 819, 1229, 1639, 2047]


def test_ideal_four_bits_give_four_bits_of_enob():
    assert model_bench.enob(6.02 * 4 + 1.76) == pytest.approx(4.0)


def test_resolution_bandwidth_interpolates_the_3_db_drop():
    frequencies = [1e6, 10e6, 25e6, 50e6]
    assert model_bench.resolution_bandwidth(frequencies, [25.0, 24.5, 23.0, 20.0]) == pytest.approx(
        25e6 + 25e6 / 3)
    assert model_bench.resolution_bandwidth(frequencies, [25.0, 24.5, 22.0, 20.0]) == pytest.approx(25e6)
    assert model_bench.resolution_bandwidth(frequencies, [25.0, 24.9, 24.8, 24.7]) is None


def test_ideal_converter_holds_its_sndr_to_nyquist(capsys):
    converter = model.Converter(comparators(), quiet_rail(), model.Errors(noise=False))
    model_bench.show_frequency_sweep(converter, 4096)
    figures = printed_figures(capsys.readouterr().out)
    sndrs = [value for name, value in figures.items() if name.startswith("sndr_f")]
    assert len(sndrs) == 7
    assert min(sndrs) > 25.0 and max(sndrs) - min(sndrs) < 0.6
    assert figures["erb_above_mhz"] == pytest.approx(124.94, abs=0.01)
    assert figures["input_f001mhz_mhz"] == pytest.approx(1.04, abs=0.01)


def test_falling_delay_narrows_the_resolution_bandwidth(capsys):
    slow = comparators(delay_rise=0.0, delay_fall=1e-9)
    converter = model.Converter(slow, quiet_rail(), model.Errors(noise=False))
    model_bench.show_frequency_sweep(converter, 4096)
    figures = printed_figures(capsys.readouterr().out)
    assert figures["sndr_f001mhz_db"] > 25.0
    assert figures["sndr_f125mhz_db"] < figures["sndr_f001mhz_db"] - 3
    assert 10 < figures["erb_mhz"] < 125


def test_a_known_point_of_the_sweep_is_taken_as_given(capsys):
    slow = comparators(delay_rise=0.0, delay_fall=1e-9)
    converter = model.Converter(slow, quiet_rail(), model.Errors(noise=False))
    model_bench.show_frequency_sweep(converter, 4096)
    taken = printed_figures(capsys.readouterr().out)
    # sndr_db's record is the sweep's 819-period point, so its value stands in for it
    model_bench.show_frequency_sweep(converter, 4096, known={819: model_bench.sine_sndr(converter, 4096)})
    reused = printed_figures(capsys.readouterr().out)
    assert reused == taken
    # a given value is printed as given, and the other points are still computed
    model_bench.show_frequency_sweep(converter, 4096, known={819: 12.5})
    figures = printed_figures(capsys.readouterr().out)
    assert figures["sndr_f050mhz_db"] == 12.5
    assert figures["sndr_f075mhz_db"] == taken["sndr_f075mhz_db"]


def test_comparator_that_misses_the_crests_is_counted_and_left_out(capsys):
    slow_top = np.full(15, 1e-13)
    slow_top[14] = 20e-9
    parts = comparators(tau_rise=slow_top, delay_rise=0.3e-9)
    converter = model.Converter(parts, quiet_rail(), model.Errors(noise=False))
    model_bench.show_crossing_offsets(converter, 4096)
    figures = printed_figures(capsys.readouterr().out)
    assert figures["crossing_missed"] == 1
    assert "crossing_rise15_ps" not in figures and "crossing_rise14_ps" in figures
    assert figures["crossing_offset_rms_ps"] < 5


def test_code_density_drives_past_an_end_comparator_that_misses_the_crests():
    slow_top = np.full(15, 1e-13)
    slow_top[14] = 5e-9
    parts = comparators(tau_rise=slow_top, delay_rise=0.3e-9)
    converter = model.Converter(parts, quiet_rail(), model.Errors(noise=False))
    record = model.full_scale_sine(parts, 4096, 819)
    codes = converter.codes(record)
    assert not np.any(codes == 15)
    dnl, overdrive = model_bench.density_dnl(converter, codes, record)
    assert overdrive == 2

    # the slow comparator 15 widens code 14
    assert dnl > 1

    # a comparator that never trips leaves nothing to measure
    parts = comparators(tau_rise=np.where(np.arange(15) == 14, 1e-6, 1e-13), delay_rise=0.3e-9)
    converter = model.Converter(parts, quiet_rail(), model.Errors(noise=False))
    with pytest.raises(RecordError):
        model_bench.density_dnl(converter, converter.codes(record), record)
