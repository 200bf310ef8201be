"""Block runs in ngspice for the error model, on the netlists that signoff supplies.

A command bench starts in the project's root with SIGNOFF_HEADER (models,
corner, seed) and SIGNOFF_NETLIST (the cells), and works in SIGNOFF_DIR. Each
block run writes its deck there, runs ngspice on one thread and reads back
the tables it wrote. Nothing is kept between benches.
"""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .records import RecordError, read_table

COMPARATORS = 15
NAMES = [f"{index:02d}" for index in range(1, COMPARATORS + 1)]


@dataclass
class Setting:
    root: Path
    folder: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float
    dvdd: float
    temp: float
    seed: str

    @classmethod
    def from_environment(cls):
        needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                  "SIGNOFF_VDD", "SIGNOFF_DVDD", "SIGNOFF_TEMP"]
        missing = [name for name in needed if not os.environ.get(name)]
        if missing:
            raise RecordError(f"not run by signoff: {', '.join(missing)} not set")
        setting = cls(root=Path.cwd(), folder=Path(os.environ["SIGNOFF_DIR"]),
                      header=Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                      netlist=Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                      corner=os.environ["SIGNOFF_CORNER"], vdd=float(os.environ["SIGNOFF_VDD"]),
                      dvdd=float(os.environ["SIGNOFF_DVDD"]), temp=float(os.environ["SIGNOFF_TEMP"]),
                      seed=os.environ.get("SIGNOFF_SEED", "none"))
        for path in (setting.header, setting.netlist):
            if not path.is_file():
                raise RecordError(f"{path}: no such file")
        return setting

    def first_node(self, index):
        """The first inverter's output of comparator `index`, as the netlist names it."""
        text = self.netlist.read_text()
        if f"xcomp{index:02d}_first" in text:
            return f"xbank.xcomp{index:02d}_first"
        if re.search(r"^\.subckt\s+tiq_comp_%02d\b" % index, text, re.MULTILINE | re.IGNORECASE):
            return f"xbank.xcomp{index:02d}.first"
        raise RecordError(f"{self.netlist}: no first inverter found for comparator {index:02d}")

    def second_node(self, index):
        """The first gain stage's output of comparator `index`."""
        return self.first_node(index)[:-len("first")] + "second"


# bias, LDO, bank and level shifters, vin from 50 ohm; an ammeter feeds the bank
FRONT_END = """\
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref vref 0 0.700
{source}
rsource source vin 50

xbias avdd 0 ibias 0 avdd bias
xldo avdd 0 vref ibias vrail 0 avdd ldo
vsense vrail bankrail 0
xbank vin bankrail 0 {outputs} tiq_bank
{shifters}
{extra}
"""


def front_end(setting, source, extra=""):
    outputs = " ".join([f"t{name}" for name in NAMES] + [f"tb{name}" for name in NAMES])
    shifters = "\n".join([f"xshifters {' '.join(f't{name}' for name in NAMES)}",
                          f"+ {' '.join(f'tb{name}' for name in NAMES)}",
                          f"+ {' '.join(f'd{name}' for name in NAMES)} dvdd 0 level_shifter_row"])
    return FRONT_END.format(vdd=setting.vdd, dvdd=setting.dvdd, source=source, outputs=outputs,
                            shifters=shifters, extra=extra)


def pwl(points):
    """A PWL source's value list, wrapped for SPICE."""
    pairs = [f"{time:.12g} {value:.9g}" for time, value in points]
    lines = []
    for start in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[start:start + 6]))
    return "vsource source 0 pwl(\n" + "\n".join(lines) + ")"


def run(setting, name, title, body, control, options=""):
    """Write and run one deck in the run folder; returns what it printed as figures."""
    deck = setting.folder / f"{name}.sp"
    text = [f"clotiq model block run: {title}",
            f".include {setting.header}",
            f".include {setting.netlist}"]
    if options:
        text.append(options)
    text += [body, ".control", "set num_threads=1", control.strip(), ".endc", ".end", ""]
    deck.write_text("\n".join(text))
    return run_deck(setting, deck)


def run_deck(setting, deck):
    """Run a deck in the run folder on one thread; returns what it printed as figures."""
    log = setting.folder / f"{deck.stem}.log"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=setting.folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise RecordError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    errors = [line for line in result.stdout.splitlines()
              if re.match(r"^\s*(error|Error)\b", line) or "fatal" in line.lower()
              or "failed!" in line or "timestep too small" in line.lower()
              or "unable to open input file" in line.lower() or "mismatched xspice/co-simulator" in line.lower()]
    if errors:
        raise RecordError(f"{deck.name}: {errors[0].strip()}")

    printed = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            printed[match.group(1)] = float(match.group(2))
    return printed


def table(setting, name, columns):
    return {column: np.asarray(values) for column, values in read_table(setting.folder / name, columns).items()}
