"""Stock OpenROAD flow on ctrl: violations left after routing, and slack at the slow and fast corners."""

import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "flow/ctrl/config.mk"
SLACK_SCRIPT = "flow/ctrl/slack.tcl"
WORK = ROOT / "build" / "flow"
LOGS = WORK / "logs/sky130hd/ctrl/base"
REPORTS = WORK / "reports/sky130hd/ctrl/base"
FLOW_MINUTES = 20
SLACK_MINUTES = 3
MAX_CORES = 4

# OpenSTA reports a slack of 1e30 where no path is timed.
LARGEST_SLACK_NS = 1e3


class FlowError(Exception):
    pass


def relative(path):
    return path.relative_to(ROOT)


def cores():
    text = os.environ.get("NUM_CORES", "2")
    try:
        count = int(text)
    except ValueError:
        raise FlowError(f"NUM_CORES={text!r} is not a whole number") from None
    return max(1, min(count, MAX_CORES))


def tools():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    make = shutil.which("make")
    openroad = os.environ.get("OPENROAD_EXE") or shutil.which("openroad")
    if make is None or openroad is None:
        raise FlowError("make and openroad must both be installed")
    return make, openroad


def environment():
    env = dict(os.environ)

    # Yosys and KLayout write their settings under HOME, and Qt, which draws the flow's final
    # pictures, wants a private runtime folder: both are kept in the build.
    home = WORK / "home"
    runtime = WORK / "runtime"
    home.mkdir(parents=True, exist_ok=True)
    runtime.mkdir(mode=0o700, parents=True, exist_ok=True)
    env["HOME"] = str(home)
    env["XDG_RUNTIME_DIR"] = str(runtime)
    return env


def stop(number, frame):
    raise FlowError(f"stopped by signal {number}")


def run(command, log, env, minutes):
    # The tool runs in a process group of its own, ended with it on a time-out or a signal.
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=ROOT, env=env, stdin=subprocess.DEVNULL,
                                   stdout=output, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} ran over {minutes} minutes; see {relative(log)}") from None
        finally:
            if process.poll() is None:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
    if code != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-25:])
        raise FlowError(f"{command[0]} exited with {code}; last lines of {relative(log)}:\n{tail}")
    return log.read_text(errors="replace")


def build(make, count, env):
    command = [make, "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"NUM_CORES={count}", "finish"]
    run(command, WORK / "make.log", env, FLOW_MINUTES)


def route_violations():
    metrics = LOGS / "5_2_route.json"
    report = REPORTS / "5_route_drc.rpt"
    for path in (metrics, report):
        if not path.is_file():
            raise FlowError(f"the flow left no {relative(path)}")

    key = "detailedroute__route__drc_errors"
    count = json.loads(metrics.read_text()).get(key)
    if not isinstance(count, int):
        raise FlowError(f"{relative(metrics)} has no whole number under {key}")

    listed = len(re.findall(r"^violation type:", report.read_text(), re.MULTILINE))
    if listed != count:
        raise FlowError(f"{relative(report)} lists {listed} violations, {relative(metrics)} counts {count}")
    return count


def worst_slack(openroad, corner, env):
    command = [openroad, "-no_init", "-no_splash", "-exit", SLACK_SCRIPT]
    text = run(command, WORK / f"slack_{corner}.log", env | {"SLACK_CORNER": corner}, SLACK_MINUTES)

    slacks = {}
    for check in ("setup", "hold"):
        found = re.findall(rf"^{check}_slack_ns = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"slack_{corner}.log holds {len(found)} lines of {check} slack, not one")
        try:
            slacks[check] = float(found[0])
        except ValueError:
            raise FlowError(f"{check} slack at {corner} reads {found[0]!r}") from None
        if not math.isfinite(slacks[check]) or abs(slacks[check]) > LARGEST_SLACK_NS:
            raise FlowError(f"{check} slack at {corner} is {found[0]} ns: no path is timed")
    return min(slacks.values())


def main():
    signal.signal(signal.SIGTERM, stop)
    signal.signal(signal.SIGHUP, stop)
    try:
        make, openroad = tools()
        count = cores()

        # A fresh build each run: make's dates do not follow edits of the configuration.
        if WORK.exists():
            shutil.rmtree(WORK)
        WORK.mkdir(parents=True)
        env = environment()

        build(make, count, env)
        violations = route_violations()
        slow = worst_slack(openroad, "slow", env)
        fast = worst_slack(openroad, "fast", env)
    except (FlowError, OSError, json.JSONDecodeError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slow:.4f}")
    print(f"slack_fast_ns = {fast:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
