#!/usr/bin/env python3
"""CPU minutes of each bench run in a signoff output folder"""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^cpu_minutes\s*=\s*([-+0-9.eE]+)\s*$")


def cpu_minutes(log):
    """Last cpu_minutes figure of one command log, or None where the bench printed none."""
    value = None
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            value = float(match.group(1))
    return value


def collect(folder):
    """{bench: {run: minutes or None}} from folder/spec/BENCH/RUN/command.log, or the
    run.log of a plain deck, which prints no figure."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"no spec folder in {folder}")
    table = {}
    logs = list(spec.glob("*/*/command.log"))
    logs += [log for log in spec.glob("*/*/run.log") if not (log.parent / "command.log").exists()]
    for log in sorted(logs):
        bench, run = log.parent.parent.name, log.parent.name
        table.setdefault(bench, {})[run] = cpu_minutes(log)
    if not table:
        raise FileNotFoundError(f"no command logs under {spec}")
    return table


def rows(table):
    """Markdown rows: each corner alone, the mismatch samples as count, largest and sum."""
    lines = ["| Bench | Run | CPU minutes |", "|---|---|---|"]
    for bench, runs in table.items():
        samples = {run: value for run, value in runs.items() if "_sample_" in run}
        for run, value in runs.items():
            if run not in samples:
                lines.append(f"| {bench} | {run} | {'no figure' if value is None else f'{value:.1f}'} |")
        if samples:
            known = [value for value in samples.values() if value is not None]
            text = f"{len(samples)} samples"
            if known:
                text += f", largest {max(known):.1f}, sum {sum(known):.1f}"
            if len(known) < len(samples):
                text += f", {len(samples) - len(known)} with no figure"
            lines.append(f"| {bench} | samples | {text} |")
    known = [value for runs in table.values() for value in runs.values() if value is not None]
    lines.append(f"| all | every run | {sum(known):.1f} |")
    return lines


def main(folders):
    if not folders:
        sys.exit("usage: cpu_table.py SIGNOFF_FOLDER ...")
    for folder in folders:
        print(f"# {folder}")
        print("\n".join(rows(collect(folder))))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (FileNotFoundError, ValueError) as error:
        sys.exit(f"cpu_table: {error}")
