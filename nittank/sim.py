"""ngspice runs for the command benches, on the netlist and models that sign-off hands over."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# Levels above the listed cells; sign-off supplies the cells themselves in $SIGNOFF_NETLIST.
UPPER_LEVELS = ("blocks/wires.spice", "blocks/nittank.spice")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|error:)|Timestep too small|simulation\(s\) aborted|"
                   r"Unable to open|no such vector|Warning : IC on non-existent|Too (few|many) parameters", re.M)


class SimulationError(RuntimeError):
    """ngspice failed or printed an error."""


def environment_paths():
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: this command runs under signoff") from None


def upper_levels():
    text = []
    for name in UPPER_LEVELS:
        lines = (ROOT / name).read_text().splitlines()
        text += [line for line in lines if not line.lower().startswith(".include")]
    return "\n".join(text)


def header_at(header, temperature=None, vdd=None):
    """The corner's header, optionally moved to another temperature and supply (the trim's 27 C and 1.8 V)."""
    text = header.read_text()
    if temperature is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temperature}", text)
        if count != 1:
            raise SimulationError(f"{header}: expected one .temp line, found {count}")
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param vdd=\S+", f".param vdd={vdd}", text)
        if count != 1:
            raise SimulationError(f"{header}: expected one .param vdd line, found {count}")
    return text


def deck(bench, header_text, netlist, replacements=()):
    """A bench deck with its .include of the top level swapped for the handed-over netlist."""
    text = (ROOT / "benches" / bench).read_text()
    title, body = text.split("\n", 1)
    body = re.sub(r"(?m)^\.param vdd=\S+\n", "", body)
    body, count = re.subn(r"(?m)^\.include \.\./blocks/nittank\.spice$", lambda _: f".include {netlist}\n{upper_levels()}", body)
    if count != 1:
        raise SimulationError(f"benches/{bench} does not include ../blocks/nittank.spice once")
    for pattern, value in replacements:
        body, count = re.subn(pattern, value, body, flags=re.M)
        if count == 0:
            raise SimulationError(f"benches/{bench}: nothing matches {pattern!r}")
    return f"{title}\n{header_text}\n{body}"


def filled(bench, replacements):
    """A bench deck with each given text replaced; each must occur in it exactly once."""
    text = (ROOT / "benches" / bench).read_text()
    for old, new in replacements:
        if text.count(old) != 1:
            raise SimulationError(f"benches/{bench} does not hold {old!r} once")
        text = text.replace(old, new)
    return text


def run(text, name, folder):
    """Run one deck in the folder; return its log. Any error in the log raises."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=environment)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or (found := ERROR.search(log)):
        reason = found[0] if done.returncode == 0 else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {path}: {reason}")
    return log

