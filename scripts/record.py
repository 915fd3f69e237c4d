#!/usr/bin/env python3
"""Run one recorded run through signoff sim and write its result, failures too, to doc/runs/NAME.txt."""

import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/nittank.toml"
RECORDS = {
    "varactor-cv": ("varactor_cv", ["varactor_cv"], ["tt", "ss_cold", "ff_hot"], ("pair:", "bare:")),
    "tune-sweep": ("tune_sweep", ["tune_sweep"], ["tt", "ss_cold", "ff_hot"], ("tune:",)),
    "startup-pair": ("startup_pair", ["startup", "startup_small"], ["tt", "ss_cold"], ()),
    "bias-step": ("bias_step", ["bias_step"], ["tt", "ss_cold", "ff_hot"], ()),
    "stress": ("stress", ["stress"], ["ff_cold"], ("stress:",)),
}


def run(bench, corner):
    out = Path("build/record") / f"{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)]
    done = subprocess.run(command, capture_output=True, text=True)
    logs = sorted(out.glob(f"spec/{bench}/{corner}/*.log"))
    return " ".join(command), done.returncode, done.stdout + done.stderr, logs


def main(name):
    target, benches, corners, prefixes = RECORDS[name]
    lines = [f"Recorded run {name}, made by `make {name}` (scripts/record.py) on the schematic blocks.", ""]
    failed = False
    for bench in benches:
        for corner in corners:
            command, code, printed, logs = run(bench, corner)
            failed |= code != 0
            lines += [f"## {bench} at {corner}", "", f"    {command}", f"    exit code {code}", ""]
            lines += ["    " + line for line in printed.strip().splitlines()]
            table = [line.strip() for log in logs for line in log.read_text(errors="replace").splitlines()
                     if prefixes and line.strip().startswith(prefixes)]
            if table:
                lines += [""] + ["    " + line for line in table]
            lines.append("")
    Path("doc/runs").mkdir(parents=True, exist_ok=True)
    Path(f"doc/runs/{target}.txt").write_text("\n".join(lines) + "\n")
    print(f"record: doc/runs/{target}.txt written" + (" (a run failed; see the file)" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in RECORDS:
        sys.exit(f"usage: record.py {'|'.join(RECORDS)}")
    sys.exit(main(sys.argv[1]))
