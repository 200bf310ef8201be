import numpy as np
import pytest

from clotiq import agreement, characterise
from clotiq.records import RecordError

LSB = 0.016
LEVELS = 0.700 + (np.arange(15) - 7) * LSB


def test_rising_crossings_interpolate_between_points():
    vin = np.linspace(0.5, 0.9, 401)
    levels = [vin - 0.6123, vin - 0.8]
    assert characterise.rising_crossings(vin, levels, 0.0) == pytest.approx([0.6123, 0.8], abs=1e-9)


def test_a_level_that_never_rises_fails():
    vin = np.linspace(0.5, 0.9, 11)
    with pytest.raises(RecordError):
        characterise.rising_crossings(vin, [0.9 - vin], 0.0)


def test_windows_merge_when_transitions_crowd():
    spans = characterise.windows(np.array([0.600, 0.605, 0.700]))
    assert len(spans) == 2
    assert spans[0] == pytest.approx([0.595, 0.610])


def test_static_window_source_rises_and_holds_every_window():
    points, stop = characterise.window_source(LEVELS)
    values = [value for _, value in points]
    assert np.all(np.diff(values) >= 0)
    assert stop == pytest.approx(points[-1][0])
    for level in LEVELS:
        assert any(low <= level - characterise.WINDOW and level + characterise.WINDOW <= high
                   for (_, low), (_, high) in zip(points[:-1], points[1:]))


def test_window_ramp_dwells_at_the_step_about_each_level():
    points, stop = agreement.window_ramp(LEVELS, LSB)
    times = np.array([time for time, _ in points])
    values = np.array([value for _, value in points])
    assert np.all(np.diff(times) >= 0) and np.all(np.diff(values) >= 0)
    slopes = np.diff(values) / np.maximum(np.diff(times), 1e-18)
    slow = agreement.STEP * LSB / agreement.PERIOD
    for level in LEVELS:
        inside = np.nonzero((values[:-1] <= level) & (values[1:] >= level))[0]
        assert slopes[inside[0]] == pytest.approx(slow)
    assert stop > times[-1]


def test_converter_transitions_take_the_midpoint_of_the_step():
    vin = np.arange(40) * 0.01
    codes = np.minimum(np.arange(40) // 2, 15)
    found = agreement.converter_transitions(vin, codes)
    assert found[0] == pytest.approx(0.015)
    assert found[14] == pytest.approx(0.295)


def test_converter_transitions_fail_when_a_code_is_missing():
    vin = np.arange(40) * 0.01
    codes = np.where(np.arange(40) < 20, 0, 14)
    with pytest.raises(RecordError):
        agreement.converter_transitions(vin, codes)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_is_the_largest_either_sign(order):
    model = LEVELS.copy()
    measured = LEVELS.copy()
    measured[3] += order * 0.10 * LSB
    measured[9] -= order * 0.12 * LSB
    worst, errors = agreement.worst_error(measured, model, LSB)
    assert worst == pytest.approx(0.12)
    assert errors[9] == pytest.approx(-order * 0.12)


def project_with_image(root):
    (root / "circuits").mkdir(parents=True)
    (root / "benches").mkdir()
    (root / "build/rtl").mkdir(parents=True)
    (root / "build/rtl/clotiq_encoder_cosim.vvp").write_text("image\n")
    (root / "circuits/encoder_cosim.spice").write_text(
        '.model encoder_image d_cosim simulation="ivlng"\n+ sim_args=["$ROOT/build/rtl/clotiq_encoder_cosim.vvp"]\n')
    (root / "circuits/clotiq.spice").write_text(".include encoder_cosim.spice\n.subckt clotiq\n.ends clotiq\n")
    (root / "benches/clock_buffer.spice").write_text("* clock\n")


def test_top_netlist_names_the_image_in_lowercase(tmp_path):
    root = tmp_path / "Checkout"
    project_with_image(root)
    folder = tmp_path / "Run"
    folder.mkdir()
    setting = agreement.blocks.Setting(root=root, folder=folder, header=folder / "h", netlist=folder / "n",
                                       corner="tt", vdd=1.8, dvdd=1.8, temp=27.0, seed="1")
    text = agreement.top_netlist(setting).read_text()
    assert 'sim_args=["./encoder_cosim.vvp"]' in text
    assert "Checkout" not in text and ".include encoder_cosim.spice" not in text
    assert (folder / "encoder_cosim.vvp").read_text() == "image\n"


def test_top_netlist_without_the_image_placeholder_fails(tmp_path):
    root = tmp_path / "checkout"
    project_with_image(root)
    (root / "circuits/encoder_cosim.spice").write_text('sim_args=["/elsewhere/image.vvp"]\n')
    setting = agreement.blocks.Setting(root=root, folder=tmp_path, header=tmp_path / "h", netlist=tmp_path / "n",
                                       corner="tt", vdd=1.8, dvdd=1.8, temp=27.0, seed="1")
    with pytest.raises(RecordError):
        agreement.top_netlist(setting)
