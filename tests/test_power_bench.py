from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# the power bench's ammeter nets and what they stand for in the top netlist
SENSED = {"avdd_pd": "avdd", "avdd_bias": "avdd", "avdd_ldo": "avdd", "vrail_bank": "vrail", "dvdd_shifters": "dvdd", "0": "vss"}
BENCH_ONLY = {"xclock", "xreset"}


def instances(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip():
            joined.append(line)
    return [line.split() for line in joined if line.lower().startswith("x")]


def top_instances():
    lines = (ROOT / "circuits/clotiq.spice").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt clotiq "))
    end = next(index for index, line in enumerate(lines) if line.startswith(".ends clotiq"))
    return sorted(instances(lines[start + 1:end]))


def bench_instances():
    lines = (ROOT / "benches/power.sp").read_text().splitlines()
    found = []
    for words in instances(lines):
        if words[0] in BENCH_ONLY:
            continue
        found.append([words[0]] + [SENSED.get(word, word) for word in words[1:]])
    return sorted(found)


def test_power_bench_places_the_top_netlists_blocks_as_wired_there():
    assert bench_instances() == top_instances()


def test_instances_reads_continuation_lines():
    assert instances(["xa a b", "+ c cell", "* note", "vsource a 0 1"]) == [["xa", "a", "b", "c", "cell"]]
