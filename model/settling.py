"""SINAD of the charge model against the speed of its inverters, for the inverter sizing study.

Both integrators' inverters follow the large-signal transfer that sizing/inverter.tcl measured at a corner,
scaled as a wider device of the same length would be, with its gain and its input and output capacitance.
Beside each figure the same loop runs with single-pole settling of the same gm. The study finds the smallest
gain-bandwidth at which SINAD with the FIR keeps its margin, and the model's SINAD of the present size at
every corner. It writes build/sizing/settling.txt, one "key value" pair a line, for sizing/report.tcl.
"""

import argparse
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from model import circuit, figures, spectrum

SPECIFICATION_DB = 68.0
MARGIN_DB = 3.0
LENGTH = 8192
TONE_BIN = 3
SEED = 1

# Wiring on the integrator outputs, the charge model's default
WIRING_F = 10e-15

# Width scales of I1 in the table, against the cell that the transfers were measured on
SCALES = (0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
BISECTIONS = 5


# The study refuses its inputs as the measures do
StudyError = spectrum.MeasureError


def read_figures(path):
    """A figure file of sizing/common.tcl: "key value" a line, # comments; anything else is refused."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"{path}: cannot be read ({error.strerror})") from None
    values = {}
    for line, content in enumerate(text.splitlines(), start=1):
        fields = content.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise StudyError(f"{path}:{line}: not 'key value': {content.strip()}")
        key, token = fields
        value = spectrum.number(path, line, token)
        if key in values:
            raise StudyError(f"{path}:{line}: {key} repeats")
        values[key] = value
    return values


def figure(values, key):
    if key not in values:
        raise StudyError(f"no figure {key}")
    return values[key]


def read_transfer(path):
    table, _ = spectrum.read_columns(path)
    if table.shape[1] != 2:
        raise StudyError(f"{path}: the transfer needs two columns, error_v and sink_a")
    try:
        return circuit.Transfer(table[:, 0], table[:, 1])
    except ValueError as error:
        raise StudyError(f"{path}: {error}") from None


class Corner:
    """The inverter's figures at one corner, and the blocks of the charge model that follow from them."""

    def __init__(self, folder, name):
        values = read_figures(Path(folder) / "corners.txt")
        self.name = name
        self.gain = 10 ** (figure(values, f"{name}.a0_db") / 20)
        self.cin_f = figure(values, f"{name}.cin_f")
        self.cout_f = figure(values, f"{name}.cout_f")
        temperature = name.rsplit("_", 1)[-1]
        if not temperature.isdigit():
            raise StudyError(f"corner {name} does not end in its temperature")
        self.temp_c = float(temperature)
        self.transfer = read_transfer(Path(folder) / name / "transfer.txt")
        self.check_capacitors(values)

    @staticmethod
    def check_capacitors(values):
        # The model's counts against the block's, so that both use one set of capacitors
        block = circuit.Block()
        for key, count in (("cs", block.cs_units), ("ca", block.ca_units), ("cf", block.cf_units),
                           ("cs1", block.cs1_units), ("cs2", block.cs2_units), ("cf2", block.cf2_units)):
            farads = figure(values, f"block.{key}_f")
            if abs(farads / (count * block.unit_f) - 1) > 1e-6:
                raise StudyError(f"block.{key}_f is {farads:.4g} F, the model has {count} units of "
                                 f"{block.unit_f:.4g} F")

    def block(self, scale1, scale2, taps, single_pole=False):
        """The charge model with I1 and I2 as scale1 and scale2 times the measured cell."""
        first = self.transfer.scaled(scale1)
        second = self.transfer.scaled(scale2)
        laws = {"transfer1": first, "transfer2": second}
        if single_pole:
            laws = {"gbw1_hz": first.gm / (2 * math.pi * 1e-12), "gbw2_hz": second.gm / (2 * math.pi * 1e-12)}

        # J1, one cell, loads the second integrator's output
        return circuit.Block(taps=taps, gain1=self.gain, gain2=self.gain, gate1_f=scale1 * self.cin_f,
                             gate2_f=scale2 * self.cin_f, load1_f=scale1 * self.cout_f + WIRING_F,
                             load2_f=scale2 * self.cout_f + self.cin_f + WIRING_F,
                             temperature_k=self.temp_c + 273.15, seed=SEED, **laws)

    def gbp_hz(self, scale):
        """Gain-bandwidth into the first integrator's load in its slower phase, as sizing/inverter.tcl takes it."""
        load, _ = slow_phase(circuit.Block(), scale * self.cin_f, scale * self.cout_f)
        return self.transfer.scaled(scale).gm / (2 * math.pi * load)


def closed_loop(block, cin, cout):
    """Load and feedback factor of I1 in phase 1 and in phase 2, by hand from the capacitors."""
    unit = block.unit_f
    cs, ca, cf, cs1 = block.cs_units * unit, block.ca_units * unit, block.cf_units * unit, block.cs1_units * unit
    beta1 = cf / (cf + ca + cin)
    load1 = cs1 + cout + cf * (ca + cin) / (cf + ca + cin)
    cx = cs + ca * cin / (ca + cin)
    beta2 = cf / (cf + cx) * ca / (ca + cin)
    load2 = cout + cf * cx / (cf + cx)
    return (load1, beta1), (load2, beta2)


def slow_phase(block, cin, cout):
    return max(closed_loop(block, cin, cout), key=lambda phase: phase[0] / phase[1])


def sinad(job):
    """SINAD of one run; a job is (corner, scale1, scale2, taps, single_pole)."""
    corner, scale1, scale2, taps, single_pole = job
    vin = figures.coherent(LENGTH, TONE_BIN)
    block = corner.block(scale1, scale2, taps, single_pole)
    bits = circuit.Modulator(block).run(vin)["bits"][figures.STARTUP:]
    return spectrum.analyse(bits, osr=figures.OSR, tone_bin=TONE_BIN)["sinad_db"]


def run_all(jobs, workers):
    if workers <= 1:
        return [sinad(job) for job in jobs]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(sinad, jobs))


def smallest_passing(scales, values, floor):
    """The smallest scale from which every larger scale of the list passes the floor, or None."""
    order = np.argsort(scales)
    found = None
    for index in reversed(order):
        if values[index] < floor:
            break
        found = scales[index]
    return found


def study(folder, corner_name, scale2, workers):
    """The table of SINAD against I1's scale at one corner, with I2 fixed, and the smallest passing scale."""
    corner = Corner(folder, corner_name)
    floor = SPECIFICATION_DB + MARGIN_DB
    results = {"floor_db": floor}

    # Table at the corner
    kinds = {"sinad_fir_db": (scale2, 4, False), "sinad_fir_single_pole_db": (scale2, 4, True),
             "sinad_nofir_db": (scale2, 1, False), "sinad_nofir_single_pole_db": (scale2, 1, True),
             "sinad_fir_scaled_i2_db": (None, 4, False)}
    jobs = [(corner, scale, scale if second is None else second, taps, single)
            for scale in SCALES for second, taps, single in kinds.values()]
    values = iter(run_all(jobs, workers))
    table = []
    for scale in SCALES:
        phases = circuit.Modulator(corner.block(scale, scale2, 4)).time_constants()
        row = {"scale": scale, "gbp_hz": corner.gbp_hz(scale), "tau_phase1_i1": phases[0][0],
               "tau_phase2_i1": phases[1][0], "tau_phase1_i2": phases[0][1], "tau_phase2_i2": phases[1][1]}
        row.update((key, next(values)) for key in kinds)
        table.append(row)

    # Smallest passing scale, refined between the grid points around it
    least = smallest_passing(list(SCALES), [row["sinad_fir_db"] for row in table], floor)
    results["gbp_min_found"] = int(least is not None)
    if least is not None:
        position = SCALES.index(least)
        if position > 0:
            low, high = SCALES[position - 1], least
            for _ in range(BISECTIONS):
                middle = math.sqrt(low * high)
                if sinad((corner, middle, scale2, 4, False)) >= floor:
                    high = middle
                else:
                    low = middle
            least = high
        at_least = run_all([(corner, least, scale2, 4, False), (corner, least, scale2, 1, False),
                            (corner, least, scale2, 4, True)], workers)
        results["scale_min"] = least
        results["gbp_min_hz"] = corner.gbp_hz(least)
        results["sinad_fir_at_gbp_min_db"] = at_least[0]
        results["sinad_nofir_at_gbp_min_db"] = at_least[1]
        results["sinad_single_pole_at_gbp_min_db"] = at_least[2]
    return results, table


def at_corners(folder, corner_names, scale1, scale2, workers):
    """SINAD with and without the FIR of the chosen I1 and I2 at every corner."""
    corners = [Corner(folder, name) for name in corner_names]
    values = run_all([(corner, scale1, scale2, taps, False) for corner in corners for taps in (4, 1)], workers)
    results = {}
    for index, corner in enumerate(corners):
        results[f"{corner.name}.sinad_fir_db"] = values[2 * index]
        results[f"{corner.name}.sinad_nofir_db"] = values[2 * index + 1]
        results[f"{corner.name}.gbp_hz"] = corner.gbp_hz(scale1)
    return results


def write(folder, corner_name, results, table):
    lines = [f"# Settling study at {corner_name}, written by python -m model.settling"]
    for key, value in results.items():
        lines.append(f"{key} {value:.6g}")
    for index, row in enumerate(table):
        for key, value in row.items():
            lines.append(f"table.{index}.{key} {value:.6g}")
    path = Path(folder) / "settling.txt"
    partial = path.with_suffix(".partial")
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.settling")
    parser.add_argument("folder", help="sizing folder with corners.txt and CORNER/transfer.txt")
    parser.add_argument("--corner", default="ss_0")
    parser.add_argument("--corners", default="tt_0 tt_60 ss_0 ss_60 ff_0 ff_60 sf_0 sf_60 fs_0 fs_60")
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args(argv)
    try:
        # Copies of the cell in I1 and I2, from the sizes that corners.txt was made from
        values = read_figures(Path(arguments.folder) / "corners.txt")
        first, second = figure(values, "copies.i1"), figure(values, "copies.i2")
        results, table = study(arguments.folder, arguments.corner, second, arguments.jobs)
        results["i1_copies"] = first
        results["i2_copies"] = second
        results.update(at_corners(arguments.folder, arguments.corners.split(), first, second, arguments.jobs))
    except ValueError as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    path = write(arguments.folder, arguments.corner, results, table)
    for row in table:
        print(" ".join(f"{key}={value:.4g}" for key, value in row.items()))
    for key, value in results.items():
        print(f"{key} = {value:.6g}")
    print(f"settling: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
