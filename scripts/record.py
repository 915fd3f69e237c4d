#!/usr/bin/env python3
"""Run one recorded run through signoff sim and write its result, failures too, to doc/runs/NAME.txt."""

import concurrent.futures
import math
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/nittank.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
BLOCK_CROSSINGS = ["ff_hot_1v62", "ss_cold_1v98", "ss_cold_rc_low", "ss_hot_rc_low", "ff_cold_rc_high", "ff_hot_rc_high"]
CROSSINGS = [f"{process}_{supply}_{temperature}" for process in ("tt", "ss", "ff", "sf", "fs")
             for supply in ("1v62", "1v98") for temperature in ("cold", "hot")]
RECORDS = {
    "varactor-cv": ("varactor_cv", ["varactor_cv"], CORNERS, ("pair:", "bare:", "bias:")),
    "tune-sweep": ("tune_sweep", ["tune_sweep"], CORNERS, ("tune:",)),
    "startup-pair": ("startup_pair", ["startup", "startup_small"], ["tt", "ss_cold"], ()),
    "bias-step": ("bias_step", ["bias_step"], ["tt", "ss_cold", "ff_hot"], ()),
    "iref-start": ("iref_start", ["iref_start"], CORNERS, ()),
    "tail-enable": ("tail_enable", ["tail_enable"], CORNERS, ()),
    "vtune-load": ("vtune_load", ["vtune_load"], CORNERS, ()),
    "vtune-load-schematic": ("vtune_load_schematic", ["vtune_load"], CORNERS, ()),
    "noise-contributors": ("noise_contributors", ["noise_contributors"], ["tt", "ff_hot"], ("contributor:",)),
    "stress": ("stress", ["stress"], ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"], ("stress:",)),
    "settle": ("settle", ["settle"], ["ss_hot", "ff_cold"], ()),
    "loaded-q": ("loaded_q", ["loaded_q"], ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"], ("loaded_q:",)),
    "block-crossings": ("block_crossings", ["tank", "varactor_cv", "bank", "dac", "stability", "function", "startup"],
                        BLOCK_CROSSINGS, ()),
    "crossings": ("crossings", ["trim"], CROSSINGS, ()),
    "trim-mismatch": ("trim_mismatch", ["trim"], ["tt"], ()),
    "trim-temperature": ("trim_temperature", ["trim"], ["tt"], ()),
    "trim-supply": ("trim_supply", ["trim"], ["tt"], ()),
    "model-sweep": ("model_sweep", ["model_sweep"], CORNERS, ("sweep:",)),
    "trim-yield": ("trim_yield", ["trim_yield"], CORNERS, ("recentre:", "spread:", "die:")),
    "schematic-views": ("schematic_views", ["trim", "model"], ["tt"], ()),
    "lo-bands": ("lo_bands", ["lo_bands"], CORNERS, ("lo_band:",)),
    "lo-sensitivity": ("lo_sensitivity", ["lo_sensitivity"], ["tt", "ss_cold", "ff_hot"], ("sensitivity:",)),
    "lo-toggle": ("lo_toggle", ["lo_toggle"], ["tt", "ss_cold", "ff_hot"], ("toggle:",)),
}


# the crossings and the trim's mismatch samples live in a configuration that CI does not run
CONFIGS = {"block-crossings": "scripts/records.toml", "crossings": "scripts/records.toml",
           "trim-mismatch": "scripts/records.toml"}
# Without --samples 0 the mismatch row of records.toml adds ten trim samples at each tt crossing.
OPTIONS = {"crossings": ["--samples", "0"], "trim-mismatch": ["--samples", "10"], "schematic-views": ["--schematic"],
           "vtune-load-schematic": ["--schematic"],
           "trim-temperature": ["--at", "temp=-40,0,27,85,125"], "trim-supply": ["--at", "vdd=1.62,1.8,1.98"]}
JOBS = {"trim-mismatch": "4", "trim-temperature": "5", "trim-supply": "3"}
# figures listed sample by sample, from each sample's own log
SAMPLE_FIGURES = {"trim-mismatch": ["band_code", "amp_code", "reach_low_mhz", "reach_high_mhz", "swing_pk_v", "idd_ma"]}
WORKERS = 4

# budgets that the summaries of the trim bench's records are read against
REACH_MIN_MHZ = 15
KVCO_MHZ_PER_V = (140, 250)
KVCO_LOCK_MAX_MHZ_PER_V = 250
FM_MAX_DBC = -128
PUSHING_MAX_MHZ_PER_V = 40
CROSSING_FIGURES = ("band_code", "amp_code", "reach_low_mhz", "reach_high_mhz", "kvco_mhz_per_v", "vtune_lock_v",
                    "kvco_lock_mhz_per_v", "pn_varactor_fm_dbc")
SUPPLY_ENDS = ((1.62, "tt vdd=1.62"), (1.98, "tt vdd=1.98"))
PUSHING_TUNES = {0.5: "f_vt0v5_ghz", 0.9: "f_vt0v9_ghz", 1.3: "f_vt1v3_ghz"}


class RecordError(ValueError):
    """A run printed no figure, or one that is not a finite number."""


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


def printed_figures(printed, bench):
    """Each run's figures as signoff sim printed them, "BENCH WHERE: name=value, ...", by WHERE."""
    runs = {}
    for line in printed.splitlines():
        found = re.match(rf"{re.escape(bench)} ([^:]+): (\w+=.*)$", line.strip())
        if found:
            runs[found[1]] = dict(item.split("=", 1) for item in found[2].split(", ") if "=" in item)
    return runs


def number(figures, name):
    if name not in figures:
        raise RecordError(f"no {name}")
    try:
        value = float(figures[name])
    except ValueError:
        raise RecordError(f"{name}={figures[name]} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{name}={figures[name]} is not a finite number")
    return value


def pushing(runs):
    """Supply pushing in MHz/V at each fixed vtune, between the runs at the supply's ends."""
    (low_vdd, low), (high_vdd, high) = SUPPLY_ENDS
    for where in (low, high):
        if where not in runs:
            raise RecordError(f"{where} printed no figures")
    for code in ("band_code", "amp_code"):
        if number(runs[low], code) != number(runs[high], code):
            raise RecordError(f"{code} is {runs[low][code]} at {low} but {runs[high][code]} at {high}")
    found = {}
    for tune, name in PUSHING_TUNES.items():
        try:
            found[tune] = (number(runs[high], name) - number(runs[low], name)) * 1e3 / (high_vdd - low_vdd)
        except RecordError as error:
            raise RecordError(f"{error} at vtune {tune:g} V") from None
    return found


def supply_summary(runs):
    """Pushing lines and whether a figure was missing."""
    try:
        found = pushing(runs)
    except RecordError as error:
        return [f"pushing: not read, {error}"], True
    (low_vdd, low), (high_vdd, _) = SUPPLY_ENDS
    codes = f"band code {runs[low]['band_code']} and amplitude code {runs[low]['amp_code']}"
    lines = [f"pushing = (f at {high_vdd:g} V - f at {low_vdd:g} V) / {high_vdd - low_vdd:.2f} V, "
             f"at {codes} as trimmed at 27 C and 1.8 V"]
    lines += [f"pushing at vtune {tune:g} V: {value:.1f} MHz/V" for tune, value in found.items()]
    worst = max(found, key=lambda tune: abs(found[tune]))
    verdict = "met" if abs(found[worst]) <= PUSHING_MAX_MHZ_PER_V else "missed"
    lines.append(f"largest in magnitude: {found[worst]:.1f} MHz/V at vtune {worst:g} V, "
                 f"{verdict} (at most {PUSHING_MAX_MHZ_PER_V} MHz/V in magnitude)")
    return lines, False


def crossings_summary(runs, crossings=CROSSINGS):
    """One line a crossing, then the least reach at each end and the Kvco range; and whether a crossing gave no figures."""
    lines, found, missing = [], {}, []
    for crossing in crossings:
        if crossing not in runs:
            lines.append(f"{crossing}: no figures printed; its run above shows why")
            missing.append(crossing)
            continue
        try:
            found[crossing] = {name: number(runs[crossing], name) for name in CROSSING_FIGURES}
        except RecordError as error:
            lines.append(f"{crossing}: {error}")
            missing.append(crossing)
            continue
        lines.append(f"{crossing}: " + " ".join(f"{name}={runs[crossing][name]}" for name in CROSSING_FIGURES))

    lines.append("")
    if missing:
        lines.append(f"{len(missing)} of {len(crossings)} crossings gave no usable figures and are left out below: "
                     f"{', '.join(missing)}")
    if not found:
        lines.append("No crossing printed its figures.")
        return lines, True
    for name, end in (("reach_low_mhz", "0.3 V"), ("reach_high_mhz", "1.5 V")):
        worst = min(found, key=lambda crossing: found[crossing][name])
        verdict = "met" if found[worst][name] >= REACH_MIN_MHZ else "missed"
        lines.append(f"least reach at {end}: {found[worst][name]:g} MHz at {worst}, "
                     f"{verdict} (at least {REACH_MIN_MHZ} MHz)")
    lowest = min(found, key=lambda crossing: found[crossing]["kvco_mhz_per_v"])
    highest = max(found, key=lambda crossing: found[crossing]["kvco_mhz_per_v"])
    low, high = found[lowest]["kvco_mhz_per_v"], found[highest]["kvco_mhz_per_v"]
    verdict = "met" if KVCO_MHZ_PER_V[0] <= low and high <= KVCO_MHZ_PER_V[1] else "missed"
    lines.append(f"kvco_mhz_per_v: {low:g} at {lowest} to {high:g} at {highest}, "
                 f"{verdict} ({KVCO_MHZ_PER_V[0]} to {KVCO_MHZ_PER_V[1]} MHz/V)")
    for name, limit, unit in (("kvco_lock_mhz_per_v", KVCO_LOCK_MAX_MHZ_PER_V, "MHz/V"), ("pn_varactor_fm_dbc", FM_MAX_DBC, "dBc/Hz")):
        worst = max(found, key=lambda crossing: found[crossing][name])
        over = [crossing for crossing in found if found[crossing][name] > limit]
        verdict = "met" if not over else f"missed at {', '.join(over)}"
        lines.append(f"largest {name}: {found[worst][name]:g} at {worst}, {verdict} (at most {limit:g} {unit})")
    return lines, bool(missing)


# records closed by a summary of the runs' printed figures
SUMMARIES = {"crossings": crossings_summary, "trim-supply": supply_summary}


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

    if name in SUMMARIES:
        runs = {}
        for (bench, _), result in zip(cases, results):
            runs.update(printed_figures(result.result()[2], bench))
        summary, incomplete = SUMMARIES[name](runs)
        failed |= incomplete
        lines += ["## Summary", ""] + [f"    {line}" if line else "" for line in summary] + [""]

    Path("doc/runs").mkdir(parents=True, exist_ok=True)
    Path(f"doc/runs/{target}.txt").write_text("\n".join(lines) + "\n")
    print(f"record: doc/runs/{target}.txt written" + (" (a run failed or printed no figure; see the file)" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in RECORDS:
        sys.exit(f"usage: record.py {'|'.join(RECORDS)}")
    sys.exit(main(sys.argv[1]))
