#!/usr/bin/env python3
"""Run one recorded run through signoff sim and write its result, failures too, to doc/runs/NAME.txt."""

import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/nittank.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CROSSINGS = ["ff_hot_1v62", "ss_cold_1v98", "ss_cold_rc_low", "ss_hot_rc_low", "ff_cold_rc_high", "ff_hot_rc_high"]
RECORDS = {
    "varactor-cv": ("varactor_cv", ["varactor_cv"], ["tt", "ss_cold", "ff_hot"], ("pair:", "bare:")),
    "tune-sweep": ("tune_sweep", ["tune_sweep"], ["tt", "ss_cold", "ff_hot"], ("tune:",)),
    "startup-pair": ("startup_pair", ["startup", "startup_small"], ["tt", "ss_cold"], ()),
    "bias-step": ("bias_step", ["bias_step"], ["tt", "ss_cold", "ff_hot"], ()),
    "stress": ("stress", ["stress"], ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"], ("stress:",)),
    "settle": ("settle", ["settle"], ["ss_hot", "ff_cold"], ()),
    "loaded-q": ("loaded_q", ["loaded_q"], ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"], ("loaded_q:",)),
    "crossings": ("crossings", ["tank", "varactor_cv", "bank", "dac", "stability", "function", "startup"], CROSSINGS, ()),
    "trim-mismatch": ("trim_mismatch", ["trim"], ["tt"], ()),
    "trim-temperature": ("trim_temperature", ["trim"], ["tt"], ()),
    "trim-supply": ("trim_supply", ["trim"], ["tt"], ()),
    "model-sweep": ("model_sweep", ["model_sweep"], CORNERS, ("sweep:",)),
    "trim-yield": ("trim_yield", ["trim_yield"], CORNERS, ("spread:", "die:")),
}


# the crossings and the trim's mismatch samples live in a configuration that CI does not run
CONFIGS = {"crossings": "scripts/records.toml", "trim-mismatch": "scripts/records.toml"}
OPTIONS = {"trim-mismatch": ["--samples", "10"], "trim-temperature": ["--at", "temp=-40,0,27,85,125"],
           "trim-supply": ["--at", "vdd=1.62,1.8,1.98"]}
JOBS = {"trim-mismatch": "4", "trim-temperature": "5", "trim-supply": "3"}
# figures listed sample by sample, from each sample's own log
SAMPLE_FIGURES = {"trim-mismatch": ["band_code", "amp_code", "reach_low_mhz", "reach_high_mhz", "swing_pk_v", "idd_ma"]}
WORKERS = 4


def run(name, bench, corner):
    out = Path("build/record") / f"{bench}_{corner}"
    command = ["signoff", "sim", CONFIGS.get(name, CONFIG), bench, "--corner", corner, "--out", str(out),
               "-j", JOBS.get(name, "1")]
    command += OPTIONS.get(name, [])
    done = subprocess.run(command, capture_output=True, text=True)
    logs = sorted(out.glob(f"spec/{bench}/{corner}/*.log"))
    samples = sorted(out.glob(f"spec/{bench}/{corner}_sample_*/command.log"), key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    return " ".join(command), done.returncode, done.stdout + done.stderr, logs, samples


def sample_table(name, samples):
    """One line a mismatch sample with the record's figures, as that sample's command printed them."""
    names = SAMPLE_FIGURES.get(name, [])
    lines = []
    for path in samples if names else []:
        found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", path.read_text()))
        missing = [figure for figure in names if figure not in found]
        values = " ".join(f"{figure}={found[figure]}" for figure in names if figure in found)
        lines.append(f"{path.parent.name}: {values}" + (f" (missing: {', '.join(missing)})" if missing else ""))
    return lines


def main(name):
    target, benches, corners, prefixes = RECORDS[name]
    lines = [f"Recorded run {name}, made by `make {name}` (scripts/record.py).", ""]
    cases = [(bench, corner) for bench in benches for corner in corners]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        results = [pool.submit(run, name, bench, corner) for bench, corner in cases]
    failed = False
    for (bench, corner), result in zip(cases, results):
        command, code, printed, logs, samples = result.result()
        failed |= code != 0
        lines += [f"## {bench} at {corner}", "", f"    {command}", f"    exit code {code}", ""]
        lines += ["    " + line for line in printed.strip().splitlines()]
        table = [line.strip() for log in logs for line in log.read_text(errors="replace").splitlines()
                 if prefixes and line.strip().startswith(prefixes)]
        table += sample_table(name, samples)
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
