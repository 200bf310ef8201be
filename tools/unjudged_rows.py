#!/usr/bin/env python3
"""Stand-in for the rows that signoff 1.6c leaves unjudged (clotiq:spec:run).

signoff's spec check writes its table of every row (spec/table.md, with
signoff's own status word for each) before it judges the rows one by one,
and stops at the locked sndr row, whose out_of_reach entries it reads as
paths (OSError 36 on the first, which is over 255 characters).  The rows
after sndr are measured and tabled but get no item in report.json.

This reads that table for exactly those rows: a row stands if signoff's
status says 'met' or 'measured', or if signoff/pending lists it as
CONFIG:spec:ROW.  Anything else fails, and so does a missing or garbled
table, report or configuration.  Stretch rows are printed and not held,
as signoff only notes them.  When signoff judges every row, nothing is
left to stand in for, and this says so and passes.

    python3 tools/unjudged_rows.py build/signoff/clotiq signoff/clotiq.toml signoff/pending
"""

import json
import sys
from pathlib import Path

from datasheet_table import RunError, read_config, read_summary


def pending_rows(text, name):
    """The ROW of each NAME:spec:ROW key in the pending list."""
    keys = [line.split()[0] for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    return {key.split(":", 2)[2] for key in keys if key.count(":") == 2 and key.split(":")[:2] == [name, "spec"]}


def main(run, config, pending):
    run, name = Path(run), Path(config).stem
    items = json.loads((run / "report.json").read_text())["checks"]["spec"]["items"]
    if not any(item["name"] == "run" and item["status"] == "error" for item in items):
        print(f"unjudged rows: signoff judged every row of {name}; nothing to stand in for")
        return 0
    judged = {item["name"] for item in items}
    _, rows = read_config(config)
    summary = read_summary(run / "spec" / "table.md")
    if len(summary) != len(rows):
        raise RunError(f"table.md has {len(summary)} rows and {config} {len(rows)}")
    listed = pending_rows(Path(pending).read_text(), name)
    held, missed = [], []
    for row in rows:
        if row.about not in summary:
            raise RunError(f"table.md has no row {row.about!r} ({row.name})")
        status = summary[row.about]["Status"]
        if row.name in judged:
            continue
        if row.stretch:
            print(f"  {status:<36} {row.name} (stretch, not held)")
            continue
        held.append(row.name)
        if status.startswith(("met", "measured")):
            print(f"  {status:<36} {row.name}")
        elif row.name in listed:
            print(f"  {status:<36} {row.name} [listed in pending]")
        else:
            print(f"  {status:<36} {row.name} [NOT LISTED]")
            missed.append(row.name)
    if not held:
        raise RunError("the spec check stopped, but no row is left to read")
    print(f"unjudged rows: {len(held)} rows of {name} after signoff's stop, read from its table; "
          f"{len(missed)} missed and not listed" + (f": {', '.join(missed)}" if missed else ""))
    return 1 if missed else 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    try:
        sys.exit(main(*sys.argv[1:]))
    except (OSError, KeyError, RunError, json.JSONDecodeError) as error:
        print(f"unjudged rows: cannot run: {error!r}", file=sys.stderr)
        sys.exit(2)
