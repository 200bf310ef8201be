"""The agreement bench: the model's transitions against a slow ramp through the whole converter.

The model is built from its block runs at this corner. Its transitions on a
ramp of slope s sit at T_k + s * o_k(s), where o_k is the offset of its
comparator's output on that ramp. The transistor ramp dwells at that
slope in a window about each predicted transition and moves quickly between
windows, so that every transition is resolved to a fraction of an LSB in a
few hundred clocks. A transition of the converter is the input at the
sampling edge, halfway between the last sample below a code and the first
at or above it.
"""

import re
import sys

import numpy as np

from . import blocks, characterise, model_bench, ramp, sndr
from .records import RecordError, command, show

PERIOD = 4e-9
STEP = 0.025            # LSB a clock inside a window
HALF_WIDTH = 0.25       # LSB either side of a predicted transition
MOVE = 0.25             # LSB a clock between windows
SETTLE = 15             # clocks before the first window
START = 42e-9           # first sampling edge
TAIL = 4                # clocks after the last window


def predicted(comparators, slope):
    """Each transition on a rising ramp of `slope` V/s, as the model places it."""
    return comparators.thresholds + slope * comparators.ramp_offsets(slope, rising=True)


def window_ramp(levels, lsb):
    """Source points: dwell at STEP an LSB a clock about each level, move at MOVE between."""
    spans = []
    for level in levels:
        low, high = level - HALF_WIDTH * lsb, level + HALF_WIDTH * lsb
        if spans and low <= spans[-1][1]:
            spans[-1][1] = high
        else:
            spans.append([low, high])

    slow = STEP * lsb / PERIOD
    fast = MOVE * lsb / PERIOD
    time = START - PERIOD / 2
    value = spans[0][0] - 0.5 * lsb
    points = [(0.0, value), (time + (SETTLE - 1) * PERIOD, value)]
    time = points[-1][0]
    for low, high in spans:
        time += (low - value) / fast
        points.append((time, low))
        time += (high - low) / slow
        points.append((time, high))
        value = high
    return points, time + TAIL * PERIOD


IMAGE = "$ROOT/build/rtl/clotiq_encoder_cosim.vvp"
IMAGE_LINK = "encoder_cosim.vvp"


def top_netlist(setting):
    """circuits/clotiq.spice with the encoder's d_cosim image linked into the run folder."""
    # ngspice lowercases the netlist's text, so a path with capitals would not
    # be found; the image goes in under a lowercase name that ngspice, run in
    # the folder, reaches relatively.
    cosim = (setting.root / "circuits/encoder_cosim.spice").read_text()
    if IMAGE not in cosim:
        raise RecordError(f"circuits/encoder_cosim.spice does not name the image as {IMAGE}")
    link = setting.folder / IMAGE_LINK
    link.unlink(missing_ok=True)
    link.symlink_to(setting.root / IMAGE.removeprefix("$ROOT/"))
    cosim = cosim.replace(IMAGE, f"./{IMAGE_LINK}")
    top = (setting.root / "circuits/clotiq.spice").read_text()
    top = re.sub(r"^\.include\s+encoder_cosim\.spice\s*$", "", top, flags=re.MULTILINE)
    path = setting.folder / "clotiq_top.spice"
    path.write_text(cosim + "\n" + top)
    clock = (setting.root / "benches/clock_buffer.spice").read_text()
    (setting.folder / "clock_buffer.spice").write_text(clock)
    return path


def transistor_ramp(setting, points, stop):
    top = top_netlist(setting)
    body = f"""\
.include {top}
.include {setting.folder / 'clock_buffer.spice'}
vavdd avdd 0 {setting.vdd}
vdvdd dvdd 0 {setting.dvdd}
vref vref 0 0.700
{blocks.pwl(points)}
rsource source vin 50
vclock clock_in 0 pulse(0 {setting.dvdd} {START - 40e-9:.6g} 30p 30p {PERIOD / 2 - 30e-12:.6g} {PERIOD:.6g})
xclock clock_in clk dvdd 0 clock_buffer
vreset reset_in 0 pwl(0 0 20n 0 20.03n {setting.dvdd})
xreset reset_in rst_n dvdd 0 clock_buffer
vpd pd 0 0
xdut avdd dvdd 0 vin vref clk rst_n pd code0 code1 code2 code3 ready vrail clotiq
"""
    # A step of at most 0.4 ns, against 0.1 ns, gave the same 347 codes and
    # transitions within 0.0001 LSB at ss_cold, in three quarters of the time.
    control = f"""
save vin clk vrail code0 code1 code2 code3
tran 4n {stop:.6g} 0 0.4n
set wr_singlescale
set wr_vecnames
wrdata converter.txt vin clk vrail code0 code1 code2 code3
"""
    blocks.run(setting, "converter", "slow ramp through each transition, whole converter", body, control)
    return blocks.table(setting, "converter.txt", ["time", "vin", "clk", "vrail", "code0", "code1", "code2", "code3"])


def sampled(setting, data):
    """Input at each sampling edge and the code that edge took, read a clock later."""
    threshold = setting.dvdd / 2
    time = data["time"]
    edges = sndr.rising_edges(time, data["clk"], threshold)
    edges = edges[edges > START - PERIOD / 2]
    if edges.size < 3:
        raise RecordError(f"{edges.size} clock edges in the record")
    reads = edges[1:] + PERIOD / 2
    keep = reads < time[-1] - PERIOD / 4
    edges, reads = edges[:-1][keep], reads[keep]
    levels = [data[f"code{bit}"] for bit in range(4)]
    bits = sndr.settled_bits(time, levels, reads, 2 * threshold, PERIOD / 4)
    return np.interp(edges, time, data["vin"]), ramp.binary_codes(bits, 0.5)


def converter_transitions(vin, codes, count=15):
    """Input halfway between the last sample below each code and the first at or above it."""
    found = []
    for code in range(1, count + 1):
        reached = np.nonzero(codes >= code)[0]
        if reached.size == 0 or reached[0] == 0:
            raise RecordError(f"code {code} is never reached, or reached at the first sample")
        first = reached[0]
        found.append((vin[first - 1] + vin[first]) / 2)
    return np.array(found)


def worst_error(measured, model, lsb):
    """The largest transition difference in LSB, either sign."""
    errors = (np.asarray(measured) - np.asarray(model)) / lsb
    return float(np.max(np.abs(errors))), errors


def work():
    setting = blocks.Setting.from_environment()
    static = characterise.static(setting, extras=False)
    _, fit, _ = model_bench.dynamics(setting, static)
    # the transistors are silent in a transient, so the model runs without noise
    comparators = model_bench.comparators_from(static, fit, np.zeros(len(static.thresholds)))
    lsb = comparators.lsb
    slope = STEP * lsb / PERIOD
    model = predicted(comparators, slope)
    if np.any(np.diff(model) <= 0):
        raise RecordError("the model's ramp transitions are not in rising order")

    points, stop = window_ramp(model, lsb)
    data = transistor_ramp(setting, points, stop)
    vin, codes = sampled(setting, data)
    measured = converter_transitions(vin, codes)
    if np.any(np.abs(measured - model) > HALF_WIDTH * lsb):
        outside = int(np.argmax(np.abs(measured - model) > HALF_WIDTH * lsb)) + 1
        print(f"note: transition {outside} lies outside its window")

    worst, errors = worst_error(measured, model, lsb)
    show("transition_error_lsb", worst)
    show("mean_error_lsb", float(np.mean(errors)))
    show("dynamic_shift_lsb", float(np.mean(model - comparators.thresholds)) / lsb)
    show("lsb_mv", lsb * 1e3)
    show("step_lsb", STEP)
    for index, error in enumerate(errors, start=1):
        show(f"error{index:02d}_lsb", error)
    first = np.searchsorted(data["time"], points[1][0])
    show("vrail_pp_mv", float(np.ptp(data["vrail"][first:])) * 1e3)
    show("code_errors", ramp.code_errors(codes))


def main():
    return command(work)


if __name__ == "__main__":
    sys.exit(main())
