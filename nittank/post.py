"""Figures from the files that the benches write, printed as 'name = number' for sign-off."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import codes, inductor, waves


class BenchError(RuntimeError):
    """A bench output is missing or unusable."""


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: the simulation wrote no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: unreadable ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise BenchError(f"{path}: expected {columns} columns and some rows, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: values that are not finite")
    return data


def tank_z_matrix(folder):
    """Z from two AC runs, each feeding 1 A into one port with the other open."""
    first = read_table(Path(folder) / "tank_port1.txt", 5)
    second = read_table(Path(folder) / "tank_port2.txt", 5)
    if first.shape != second.shape or not np.allclose(first[:, 0], second[:, 0]):
        raise BenchError("the two port runs have different frequency lists")
    z = np.empty((len(first), 2, 2), complex)
    z[:, 0, 0] = first[:, 1] + 1j * first[:, 2]
    z[:, 1, 0] = first[:, 3] + 1j * first[:, 4]
    z[:, 0, 1] = second[:, 1] + 1j * second[:, 2]
    z[:, 1, 1] = second[:, 3] + 1j * second[:, 4]
    return first[:, 0], z


def tank(folder):
    frequency, z = tank_z_matrix(folder)
    touchstone = inductor.write_touchstone(Path(folder) / "tank.s2p", frequency, z, "Nittank spiral model, ngspice AC")
    figures = inductor.extract(inductor.read_network(touchstone), 2.4e9)
    return {
        "l_diff_nh": figures.l_diff_h * 1e9,
        "q_diff": figures.q_diff,
        "srf_ghz": figures.srf_hz / 1e9,
        "l_single_nh": figures.l_single_h * 1e9,
        "q_single": figures.q_single,
    }


def transient(path, columns):
    data = read_table(path, columns)
    return data[:, 0], data[:, 1:]


def oscillator_figures(path, start, stop):
    """Swing always; frequency only where the same window swings at least 0.3 V."""
    time, values = transient(path, 3)
    vdiff, isupply = values.T
    amplitude = waves.swing(time, vdiff, start, stop)
    figures = {"swing_pk_v": amplitude}
    if amplitude >= waves.MIN_SWING_V:
        figures["f_ghz"] = waves.frequency(time, vdiff, start, stop) / 1e9
        figures["idd_ma"] = -waves.mean_over_cycles(time, isupply, vdiff, start, stop) * 1e3
    return figures


def function(folder):
    return oscillator_figures(Path(folder) / "function.txt", 30e-9, 40e-9)


def band(folder):
    figures = {}
    for code in (0, 15):
        found = oscillator_figures(Path(folder) / f"band_code{code}.txt", 30e-9, 40e-9)
        if "f_ghz" in found:
            figures[f"f_code{code}_ghz"] = found.pop("f_ghz")
        figures.update({f"code{code}_{name}": value for name, value in found.items()})
    return figures


def bank(folder):
    table = read_table(Path(folder) / "bank.txt", 3)
    if len(table) != 16:
        raise BenchError(f"bank.txt holds {len(table)} codes, not 16")
    capacitance, quality = table[:, 1], table[:, 2]
    return {
        "min_step_lsb": codes.min_step_lsb(capacitance),
        "c_code0_pf": capacitance[0] * 1e12,
        "c_code15_pf": capacitance[15] * 1e12,
        "q_min": quality.min(),
    }


def dac(folder):
    table = read_table(Path(folder) / "dac.txt", 2)
    if len(table) != 8:
        raise BenchError(f"dac.txt holds {len(table)} codes, not 8")
    current = table[:, 1]
    return {
        "min_step_lsb": codes.min_step_lsb(current),
        "i_code0_ma": current[0] * 1e3,
        "i_code7_ma": current[7] * 1e3,
    }


def core_band(folder):
    figures = oscillator_figures(Path(folder) / "core_band.txt", 30e-9, 40e-9)
    if "f_ghz" in figures:
        figures["f_code0_ghz"] = figures.pop("f_ghz")
    figures["tank_swing_pk_v"] = figures.pop("swing_pk_v")
    return figures


BENCHES = {"tank": tank, "function": function, "band": band, "bank": bank, "dac": dac, "core_band": core_band}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(argv)
    try:
        figures = BENCHES[options.bench](options.folder)
    except (BenchError, codes.CodeError, inductor.ExtractionError, waves.WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
