"""Block runs that give the error model its parameters, at the corner and sample of the run.

Static transitions and the first inverters' transfer come from slow ramps,
first coarse over the whole span and then through a window about each
transition, repeated with avdd at the other end of its range, with vref
raised and with the temperature moved. The comparators' dynamics come from
ramps at three slopes and from crest pulses on the end comparators, the rail
from two AC runs, and the comparator noise from .noise.
"""

from dataclasses import dataclass

import numpy as np

from . import blocks, model
from .blocks import NAMES, RecordError

SPAN = (0.50, 0.98)         # every corner's transitions with 2 LSB to spare
COARSE_SLOPE = 4.8e3        # V/s
STATIC_SLOPE = 480.0        # V/s, as the transfer bench
WINDOW = 5e-3               # V either side of a coarse transition
STEP = 0.2e-3               # V between points in a window
VREF_STEP = 2e-3            # V, moves the rail by 4 mV
TEMPERATURE_STEP = 2.0      # K
APERTURE_SLOPE = 2.5        # LSB/ns
TRANSFER_SPAN = 0.12        # V either side of a transition kept of each first inverter's transfer
TRANSFER_STEP = 0.1e-3      # V


@dataclass
class Static:
    thresholds: np.ndarray          # V
    supply_slope: np.ndarray        # V/V of avdd, DC
    rail_slope: np.ndarray          # V/V of vrail
    temperature_slope: np.ndarray   # V/K
    vin: np.ndarray                 # V, grid of the bank's current
    current: np.ndarray             # A drawn from the rail by the bank
    vrail: float                    # V, at the first transition
    transfer: object                # model.Transfer, net first against vin less T_k
    rails: np.ndarray = None        # V, vrail at each transition


def rising_crossings(x, levels, threshold):
    """x at which each level first rises through threshold, interpolated; raises if one never does."""
    found = []
    for index, level in enumerate(levels):
        above = level > threshold
        rises = np.nonzero(~above[:-1] & above[1:])[0]
        if rises.size == 0:
            raise RecordError(f"comparator {index + 1:02d} does not trip in the sweep")
        point = rises[0]
        fraction = (threshold - level[point]) / (level[point + 1] - level[point])
        found.append(x[point] + fraction * (x[point + 1] - x[point]))
    return np.array(found)


def first_nodes(setting):
    """Save and let lines that give each first inverter's output as first01 to first15."""
    nodes = [setting.first_node(index) for index in range(1, len(NAMES) + 1)]
    lets = [f"let first{name} = v({node})" for name, node in zip(NAMES, nodes)]
    return " ".join(nodes), "\n".join(lets), " ".join(f"first{name}" for name in NAMES)


def coarse(setting):
    low, high = SPAN
    settle = 5e-6
    ramp = (high - low) / COARSE_SLOPE
    source = blocks.pwl([(0, low), (settle, low), (settle + ramp, high)])
    outputs = " ".join(f"d{name}" for name in NAMES)
    nodes, lets, firsts = first_nodes(setting)
    control = f"""
save source vin vrail i(vsense) {outputs} {nodes}
tran 0.05u {settle + ramp:.6g} {settle:.6g} 0.05u
let bank = i(vsense)
{lets}
set wr_singlescale
set wr_vecnames
wrdata coarse.txt source vin vrail bank {outputs} {firsts}
"""
    blocks.run(setting, "coarse", "coarse sweep of the bank's transitions, current and first inverters",
               blocks.front_end(setting, source), control)
    data = blocks.table(setting, "coarse.txt", ["source", "vin", "vrail", "bank"] + [f"d{name}" for name in NAMES]
                        + [f"first{name}" for name in NAMES])
    levels = [data[f"d{name}"] for name in NAMES]
    return data, rising_crossings(data["vin"], levels, setting.dvdd / 2)


def windows(transitions):
    """Merged input intervals about each transition, in rising order."""
    spans = []
    for level in np.sort(transitions):
        start, stop = level - WINDOW, level + WINDOW
        if spans and start <= spans[-1][1]:
            spans[-1][1] = stop
        else:
            spans.append([start, stop])
    return spans


def window_source(transitions):
    """A source that moves fast between windows and at the static slope inside them."""
    spans = windows(transitions)
    points = [(0.0, spans[0][0] - 5e-3)]
    time = 5e-6
    points.append((time, spans[0][0] - 5e-3))
    for start, stop in spans:
        time += (start - points[-1][1]) / COARSE_SLOPE
        points.append((time, start))
        time += 2e-6
        points.append((time, start))
        time += (stop - start) / STATIC_SLOPE
        points.append((time, stop))
    return points, time


def fine(setting, transitions, extras=True):
    """Windows about each transition; with extras, again at the other avdd, with vref raised and warmer."""
    points, stop = window_source(transitions)
    outputs = " ".join(f"d{name}" for name in NAMES)
    step = STEP / STATIC_SLOPE
    hot = setting.temp + TEMPERATURE_STEP <= 85
    other_temp = setting.temp + TEMPERATURE_STEP if hot else setting.temp - TEMPERATURE_STEP
    other_vdd = 1.89 if setting.vdd < 1.85 else 1.71
    runs = [("nominal", ""),
            ("rail", f"alter vref = {0.700 + VREF_STEP}")]
    if extras:
        runs += [("supply", f"alter vref = 0.700\nalter vavdd = {other_vdd}"),
                 ("temperature", f"alter vavdd = {setting.vdd}\noption temp = {other_temp}")]
    inner = []
    for index in range(1, len(NAMES) + 1):
        inner += [setting.first_node(index), setting.second_node(index)]
    control = [f"save vin vrail {outputs} {' '.join(inner)}"]
    for name, change in runs:
        control += [change, f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", "set wr_singlescale",
                    "set wr_vecnames"]
        differences = []
        for index in range(1, len(NAMES) + 1):
            control.append(f"let gap{index:02d} = v({setting.second_node(index)}) - v({setting.first_node(index)})")
            differences.append(f"gap{index:02d}")
        if name == "nominal":
            _, lets, firsts = first_nodes(setting)
            control += [lets, f"wrdata fine_{name}.txt vin vrail {outputs} {' '.join(differences)} {firsts}"]
        else:
            control.append(f"wrdata fine_{name}.txt vin vrail {outputs} {' '.join(differences)}")
    blocks.run(setting, "fine", "transitions at the corner, at the other avdd, with vref raised and warmer",
               blocks.front_end(setting, blocks.pwl(points)), "\n".join(control))

    found = {}
    rails = {}
    nominal = None
    settled = None
    for name, _ in runs:
        columns = [f"d{index}" for index in NAMES] + [f"gap{index}" for index in NAMES]
        data = blocks.table(setting, f"fine_{name}.txt", ["vin", "vrail"] + columns)
        switched = rising_crossings(data["vin"], [data[f"d{index}"] for index in NAMES], setting.dvdd / 2)

        # The first inverter's output meets the gain stage's own trip point,
        # where first and second are equal, at the transition. That difference
        # is smooth in vin, so it interpolates well inside a step.
        found[name] = rising_crossings(data["vin"], [data[f"gap{index}"] for index in NAMES], 0.0)
        if np.any(np.abs(switched - found[name]) > 2 * STEP):
            raise RecordError(f"{name}: an output switches more than two steps from its first inverter's trip")
        rails[name] = float(np.interp(found[name][0], data["vin"], data["vrail"]))
        if name == "nominal":
            nominal = blocks.table(setting, "fine_nominal.txt", ["vin"] + [f"first{index}" for index in NAMES])
            order = np.argsort(data["vin"], kind="stable")
            settled = np.interp(found[name], data["vin"][order], data["vrail"][order])
    return found, rails, other_vdd, other_temp - setting.temp, nominal, settled


def static(setting, extras=True):
    """Transitions, rail slopes, current and transfer; the supply and temperature slopes only with extras."""
    data, rough = coarse(setting)
    found, rails, other_vdd, temperature_step, nominal, settled = fine(setting, rough, extras)
    if np.any(np.abs(found["nominal"] - rough) > WINDOW):
        raise RecordError("a fine transition lies outside its window about the coarse one")
    rail_step = rails["rail"] - rails["nominal"]

    # The bank's current is taken against the source's side of the 50 ohm,
    # whose ramp is exact; vin itself wanders by microvolts as comparators switch.
    rising = np.concatenate([[True], np.diff(data["source"]) > 0])
    grid = data["source"][rising]
    if not 0.5 * 2 * VREF_STEP < rail_step < 1.5 * 2 * VREF_STEP:
        raise RecordError(f"vref raised by {VREF_STEP * 1e3:.1f} mV moved the rail by {rail_step * 1e3:.2f} mV")
    transfer = first_transfer([data, nominal], found["nominal"])
    supply_slope = temperature_slope = None
    if extras:
        supply_slope = (found["supply"] - found["nominal"]) / (other_vdd - setting.vdd)
        temperature_slope = (found["temperature"] - found["nominal"]) / temperature_step
    return Static(thresholds=found["nominal"], supply_slope=supply_slope,
                  rail_slope=(found["rail"] - found["nominal"]) / rail_step, temperature_slope=temperature_slope,
                  vin=grid, current=data["bank"][rising], vrail=rails["nominal"], transfer=transfer,
                  rails=settled)


def first_transfer(tables, thresholds):
    """Each first inverter's static transfer against vin less its transition.

    Every row of the coarse and fine sweeps is static (the fastest moves are
    4.8 mV/us), so they are pooled and sorted by vin.
    """
    vin = np.concatenate([table["vin"] for table in tables])
    order = np.argsort(vin, kind="stable")
    vin = vin[order]
    offsets = np.arange(-TRANSFER_SPAN, TRANSFER_SPAN + TRANSFER_STEP / 2, TRANSFER_STEP)
    values = []
    for name, level in zip(NAMES, thresholds):
        first = np.concatenate([table[f"first{name}"] for table in tables])[order]
        values.append(np.interp(level + offsets, vin, first))
    return model.Transfer(start=float(offsets[0]), step=TRANSFER_STEP, values=np.array(values))


@dataclass
class Edges:
    """A transient of the front end: the input, and where each comparator's output and input cross."""
    name: str
    slope: float            # V/s, of the input through the transitions (0 for crest pulses)
    time: np.ndarray        # s
    vin: np.ndarray         # V
    spans: list             # (start, stop) of the input's stretch about each comparator
    inputs: dict            # (comparator, rising): input's crossing of T_k in its span
    outputs: dict           # (comparator, rising): level-shifted output's crossing of dvdd/2 in its span
    vrail: np.ndarray = None    # V, the rail as the bank had it

    def offsets(self, rising):
        """Output crossing less input crossing, one per comparator."""
        return np.array([self.outputs[index, rising] - self.inputs[index, rising] for index in range(len(NAMES))])


def edge_times(time, level, threshold, rising):
    """Every time a level crosses threshold in one direction, interpolated."""
    above = level > threshold
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (threshold - level[index]) / (level[index + 1] - level[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_run(setting, name, title, points, step):
    """A PWL input on the front end; returns time, vin and the level-shifted outputs."""
    outputs = " ".join(f"d{index}" for index in NAMES)
    stop = points[-1][0]
    control = f"""
save vin vrail {outputs}
tran {step:.6g} {stop:.6g} 0 {step:.6g}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt vin vrail {outputs}
"""
    blocks.run(setting, name, title, blocks.front_end(setting, blocks.pwl(points)), control)
    return blocks.table(setting, f"{name}.txt", ["time", "vin", "vrail"] + [f"d{index}" for index in NAMES])


def crossings_in(setting, data, thresholds, spans):
    """One input and one output crossing each way in each comparator's span; raises otherwise."""
    time = data["time"]
    inputs, outputs = {}, {}
    for index, (name, level) in enumerate(zip(NAMES, thresholds)):
        start, stop = spans[index]
        for rising in (True, False):
            found_in = edge_times(time, data["vin"], level, rising)
            found_out = edge_times(time, data[f"d{name}"], setting.dvdd / 2, rising)
            found_in = found_in[(found_in >= start) & (found_in <= stop)]
            found_out = found_out[(found_out >= start) & (found_out <= stop)]
            if found_in.size != 1 or found_out.size != 1:
                raise RecordError(f"comparator {name}: {found_in.size} input and {found_out.size} output "
                                  f"crossings {'up' if rising else 'down'}, one each expected")
            inputs[index, rising] = found_in[0]
            outputs[index, rising] = found_out[0]
    return inputs, outputs


def aperture(setting, thresholds, slope_lsb_ns=APERTURE_SLOPE, settle=10e-9):
    """Ramps over the whole span up and down; every comparator is crossed once each way.

    The longest step is 20 ps at 2.5 LSB/ns and 60 ps at 0.25 LSB/ns. Half
    of each moves the offsets by at most 2 ps and 28 ps (0.005 and 0.007 LSB
    at the ramp's slope), and costs twice the time.
    """
    step = 20e-12 * min(np.sqrt(APERTURE_SLOPE / slope_lsb_ns), 3.0)
    lsb = (thresholds[-1] - thresholds[0]) / (len(thresholds) - 1)
    slope = slope_lsb_ns * lsb / 1e-9
    low, high = thresholds[0] - 2 * lsb, thresholds[-1] + 2 * lsb
    ramp = (high - low) / slope
    top = settle + ramp
    turn = top + 8e-9
    bottom = turn + ramp
    stop = bottom + 8e-9
    points = [(0, low), (settle, low), (top, high), (turn, high), (bottom, low), (stop, low)]
    name = f"aperture_{slope_lsb_ns:g}".replace(".", "p")
    data = edge_run(setting, name, f"aperture offsets on {slope_lsb_ns:g} LSB/ns ramps up and down",
                    points, step)
    spans = [(settle - 2e-9, stop)] * len(NAMES)
    inputs, outputs = crossings_in(setting, data, thresholds, spans)
    return Edges(name, slope, data["time"], data["vin"], spans, inputs, outputs, data["vrail"])


def triangle_points(thresholds, lsb, slope, below, above, move, settle):
    """From `below` under each transition up to `above` over it and back down as far at `slope`.

    The input moves at `move` between transitions. Returns the points and
    each transition's span, from the start of its rise to the end of its fall.
    """
    points = [(0.0, thresholds[0] - below - lsb), (settle, thresholds[0] - below - lsb)]
    spans = []
    for level in thresholds:
        low = level - below
        time = points[-1][0] + abs(low - points[-1][1]) / move
        points.append((time, low))
        top = time + (below + above) / slope
        points.append((top, level + above))
        points.append((top + 2 * above / slope, level - above))
        spans.append((time, points[-1][0]))
    return points, spans


def slow_aperture(setting, thresholds, slope_lsb_clock=0.025, step=500e-12):
    """A triangle through each transition at the agreement ramp's slope, one comparator after another.

    At 0.025 LSB a clock the output changes up to 0.15 LSB after the input
    crosses (20 ns at ss_cold), so each triangle reaches 0.25 LSB past the
    transition, and starts only 0.1 LSB below it to save time. A 250 ps
    step moves the offsets by at most 0.002 LSB.
    """
    lsb = (thresholds[-1] - thresholds[0]) / (len(thresholds) - 1)
    slope = slope_lsb_clock * lsb / 4e-9
    order = np.argsort(thresholds)
    points, spans = triangle_points(thresholds[order], lsb, slope, 0.1 * lsb, 0.25 * lsb, 0.25 * lsb / 1e-9, 10e-9)
    spans = [spans[int(np.nonzero(order == index)[0][0])] for index in range(len(NAMES))]
    data = edge_run(setting, "aperture_slow", f"triangles through each transition at {slope_lsb_clock:g} LSB a clock",
                    points + [(points[-1][0] + 8e-9, points[-1][1])], step)
    inputs, outputs = crossings_in(setting, data, thresholds, spans)
    return Edges("aperture_slow", slope, data["time"], data["vin"], spans, inputs, outputs, data["vrail"])


# LSB past the end transitions, closest about the full-scale sine's one LSB
CREST_OVERDRIVES = np.array([0.9, 0.95, 0.98, 1.0, 1.02, 1.05, 1.1, 1.2, 1.4])
CREST_FREQUENCY = 250e6 * 51 / 256
INPUT_CAPACITANCE = 12e-12     # F, the sine deck's first guess for the drop across 50 ohm


def crest_points(first, last, lsb, overdrives, frequency=CREST_FREQUENCY, lead=10e-9, points_a_period=200):
    """A sine about the end transitions' midpoint whose crest and trough pass them by each overdrive in turn.

    The amplitude changes only at upward zero crossings, so each period is a
    whole sine of its own amplitude. It is raised for the drop across 50 ohm,
    as the sine deck's first guess is, and vin's own overdrives are measured.
    """
    centre = (first + last) / 2
    period = 1 / frequency
    phase = np.arange(points_a_period) / points_a_period
    makeup = np.sqrt(1 + (2 * np.pi * frequency * 50 * INPUT_CAPACITANCE) ** 2)
    points = [(0.0, centre)]
    for number, overdrive in enumerate(overdrives):
        amplitude = ((last - first) / 2 + overdrive * lsb) * makeup
        times = lead + (number + phase) * period
        points += list(zip(times, centre + amplitude * np.sin(2 * np.pi * phase)))
    points.append((lead + len(overdrives) * period, centre))
    points.append((lead + (len(overdrives) + 0.25) * period, centre))
    return points, [lead + number * period for number in range(len(overdrives) + 1)]


@dataclass
class Crest:
    time: np.ndarray        # s
    vin: np.ndarray         # V
    periods: list           # start of each period, and the end of the last
    overdrives: dict        # comparator index: LSB that vin passes its transition by in each period
    tripped: dict           # comparator index: bool for each period, from the transistors
    edges: dict             # comparator index: time of the output's first change in each period (nan if none)
    releases: dict          # comparator index: time the output changes back after it (nan if it does not trip)
    vrail: np.ndarray = None    # V, the rail as the bank had it


# comparator index: whether a crest (True) or a trough trips it
CREST_COMPARATORS = {0: False, 1: False, 2: False, 12: True, 13: True, 14: True}


def crest(setting, thresholds, step=40e-12):
    """Crests and troughs as a full-scale sine gives them, on the three comparators at each end."""
    lsb = (thresholds[-1] - thresholds[0]) / (len(thresholds) - 1)
    points, periods = crest_points(thresholds[0], thresholds[-1], lsb, CREST_OVERDRIVES)
    data = edge_run(setting, "crest", "sine crests and troughs of 0.9 to 1.4 LSB past the end transitions",
                    points, step)
    tripped, overdrives, first, back = {}, {}, {}, {}
    for index, rising in CREST_COMPARATORS.items():
        edges = edge_times(data["time"], data[f"d{NAMES[index]}"], setting.dvdd / 2, rising)
        first[index] = first_in_periods(edges, periods)
        back[index] = next_after(edge_times(data["time"], data[f"d{NAMES[index]}"], setting.dvdd / 2, not rising),
                                 first[index])
        tripped[index] = list(np.isfinite(first[index]))
        overdrives[index] = crest_overdrives(data["time"], data["vin"], periods, thresholds[index], lsb, rising)
    return Crest(data["time"], data["vin"], periods, overdrives, tripped, first, back, data["vrail"])


def next_after(times, starts):
    """The first of `times` after each start, nan after a nan start or where none follows."""
    times = np.sort(np.asarray(times))
    found = np.full(len(starts), np.nan)
    for number, start in enumerate(starts):
        later = times[times > start] if np.isfinite(start) else []
        if len(later):
            found[number] = later[0]
    return found


def first_in_periods(times, periods):
    """The first of `times` in each period, nan where a period holds none."""
    times = np.sort(np.asarray(times))
    found = []
    for start, stop in zip(periods[:-1], periods[1:]):
        inside = times[(times >= start) & (times < stop)]
        found.append(inside[0] if inside.size else np.nan)
    return np.array(found)


def crest_overdrives(time, vin, periods, level, lsb, crest):
    """How far vin passes level in each period, at its crest or its trough, in LSB."""
    found = []
    for start, stop in zip(periods[:-1], periods[1:]):
        inside = (time >= start) & (time < stop)
        if not np.any(inside):
            raise RecordError("a crest period holds no points of vin")
        found.append((vin[inside].max() - level if crest else level - vin[inside].min()) / lsb)
    return np.array(found)


@dataclass
class Rail:
    frequency: np.ndarray   # Hz
    impedance: np.ndarray   # ohm, complex: vrail per ampere pushed into it
    supply: np.ndarray      # complex: vrail per volt of avdd
    vin: float              # V, where it was taken


def rail(setting, vin):
    extra = "iinject 0 vrail dc 0 ac 0"
    control = """
save vrail
alter @iinject[acmag] = 1
ac dec 20 1k 10g
let impedance_real = real(v(vrail))
let impedance_imag = imag(v(vrail))
set wr_singlescale
set wr_vecnames
wrdata rail_impedance.txt impedance_real impedance_imag
alter @iinject[acmag] = 0
alter @vavdd[acmag] = 1
ac dec 20 1k 10g
let supply_real = real(v(vrail))
let supply_imag = imag(v(vrail))
wrdata rail_supply.txt supply_real supply_imag
"""
    blocks.run(setting, "rail", "rail impedance and avdd to vrail, bank at mid-scale",
               blocks.front_end(setting, f"vsource source 0 dc {vin:.9g}", extra), control)
    impedance = blocks.table(setting, "rail_impedance.txt", ["frequency", "impedance_real", "impedance_imag"])
    supply = blocks.table(setting, "rail_supply.txt", ["frequency", "supply_real", "supply_imag"])
    if not np.allclose(impedance["frequency"], supply["frequency"]):
        raise RecordError("the two AC runs have different frequencies")
    return Rail(frequency=impedance["frequency"],
                impedance=impedance["impedance_real"] + 1j * impedance["impedance_imag"],
                supply=supply["supply_real"] + 1j * supply["supply_imag"], vin=vin)


@dataclass
class Noise:
    input_rms: np.ndarray   # V, each comparator at its transition (estimate)
    resistor_ratio: float   # a res_high_po's noise against 4kTR


BOLTZMANN = 1.380649e-23


def resistor_noise(setting):
    """A res_high_po's output noise from a current source, against 4kTR."""
    body = """ientry 0 top dc 1u ac 1
xprobe top 0 0 sky130_fd_pr__res_high_po w=0.35 l=20"""
    control = """op
let probe_ohm = v(top) / 1u
echo "probe_ohm = $&probe_ohm"
noise v(top) ientry dec 10 100k 1meg
let probe_total = onoise_total
echo "probe_total = $&probe_total"
"""
    printed = blocks.run(setting, "resistor", "noise of a poly resistor", body, control, options=".option sparse")
    if "probe_ohm" not in printed or "probe_total" not in printed:
        raise RecordError("resistor.log: the resistor's value or noise is not printed")
    expected = np.sqrt(4 * BOLTZMANN * (setting.temp + 273.15) * printed["probe_ohm"] * (1e6 - 1e5))
    return printed["probe_total"] / expected


def noise(setting, thresholds):
    """Input-referred noise of each comparator at its transition, an estimate from .noise.

    The first inverter's output noise, integrated over the band, is referred
    to vin by its low-frequency gain there. The gain is read from the noise
    analysis's own spectra at 1 kHz, output over input-referred, because an
    AC run of its own needs an operating point of its own, and those take
    most of this run. Each analysis writes a spectrum plot and then a totals
    plot, so comparator k's spectra are in plot noise(2k - 1).
    """
    control = []
    for index, level in enumerate(thresholds, start=1):
        node = setting.first_node(index)
        spectra = f"noise{2 * index - 1}"
        control += [f"alter vsource dc = {level:.9g}",
                    f"noise v({node}) vsource dec 20 1k 100g",
                    "let total = onoise_total",
                    f'echo "output{index:02d} = $&total"',
                    f"let gain = {spectra}.onoise_spectrum[0] / {spectra}.inoise_spectrum[0]",
                    f'echo "gain{index:02d} = $&gain"']
    printed = blocks.run(setting, "noise", "comparator noise at each transition",
                         blocks.front_end(setting, "vsource source 0 dc 0.7 ac 1"),
                         "\n".join(control), options=".option sparse")
    try:
        gains = np.array([printed[f"gain{name}"] for name in NAMES])
        outputs = np.array([printed[f"output{name}"] for name in NAMES])
    except KeyError as missing:
        raise RecordError(f"noise.log: {missing} not printed") from None
    if np.any(gains < 1):
        raise RecordError("a first inverter has no gain at its transition")
    return Noise(input_rms=outputs / gains, resistor_ratio=resistor_noise(setting))
