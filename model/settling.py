"""SINAD of the charge model against the speed of its inverters, for the inverter sizing study.

Both integrators' inverters follow the large-signal transfer that sizing/inverter.tcl measured at a corner,
scaled as a wider device of the same length would be, with its gain and its input and output capacitance.
Beside each figure the same loop runs with single-pole settling of the same gm. The study finds the smallest
I1 at which SINAD with the FIR keeps its margin over the specification, and the model's SINAD of the present
size at every corner, and writes build/sizing/settling.txt for sizing/report.tcl.
"""

import argparse
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from model import circuit, design, figures, spectrum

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

    def __init__(self, folder, name, corner, specification):
        values = read_figures(Path(folder) / "corners.txt")
        self.name = name
        self.gain = 10 ** (figure(values, f"{name}.a0_db") / 20)
        self.gm_s = figure(values, f"{name}.gm_s")
        self.cin_f = figure(values, f"{name}.cin_f")
        self.cout_f = figure(values, f"{name}.cout_f")
        self.temp_c = corner["temp"]
        self.vdd = corner["vdd"]
        self.clock_hz = specification["clock_hz"]
        self.capacitors = {f"{key}_units": int(figure(values, f"capacitors.{key}"))
                           for key in ("cs", "ca", "cf", "cs1", "cs2", "cf2")}
        self.capacitors["unit_f"] = design.femtofarads(figure(values, "capacitors.unit_ff"))
        self.transfer = read_transfer(Path(folder) / name / "transfer.txt")

    def block(self, scale1=1.0, scale2=1.0, taps=4, single_pole=False):
        """The charge model with I1 and I2 as scale1 and scale2 times the measured cell."""
        first = self.transfer.scaled(scale1)
        second = self.transfer.scaled(scale2)
        laws = {"transfer1": first, "transfer2": second}
        if single_pole:
            laws = {"gbw1_hz": first.gm / (2 * math.pi * 1e-12), "gbw2_hz": second.gm / (2 * math.pi * 1e-12)}

        # J1, one cell, loads the second integrator's output
        return circuit.Block(vdd=self.vdd, clock_hz=self.clock_hz, taps=taps, gain1=self.gain, gain2=self.gain,
                             gate1_f=scale1 * self.cin_f, gate2_f=scale2 * self.cin_f,
                             load1_f=scale1 * self.cout_f + WIRING_F,
                             load2_f=scale2 * self.cout_f + self.cin_f + WIRING_F,
                             temperature_k=self.temp_c + 273.15, seed=SEED, **self.capacitors, **laws)

    def slow_phase(self, scale):
        """Phase, load and feedback factor of I1's slower phase, as scale copies of the cell."""
        return circuit.Block(**self.capacitors).slow_phase(scale * self.cin_f, scale * self.cout_f)

    def gbp_hz(self, scale):
        """Gain-bandwidth of scale copies into the first integrator's load in its slower phase, with the
        transfer's gm."""
        return self.transfer.scaled(scale).gm / (2 * math.pi * self.slow_phase(scale)[1])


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


def study(corner, scale2, floor, workers):
    """The table of SINAD against I1's scale at one corner, with I2 fixed, and the smallest passing scale."""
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


def at_corners(corners, scale1, scale2, workers):
    """Load and gain-bandwidth of one copy and of I1, and SINAD with and without the FIR, at every corner.

    One copy's gain-bandwidth takes the AC gm of corners.txt and I1's the transfer's, which the settling follows.
    """
    values = run_all([(corner, scale1, scale2, taps, False) for corner in corners for taps in (4, 1)], workers)
    results = {}
    for index, corner in enumerate(corners):
        phase, load, beta = corner.slow_phase(1.0)
        results[f"{corner.name}.slow_phase"] = phase
        results[f"{corner.name}.load_f"] = load
        results[f"{corner.name}.beta"] = beta
        results[f"{corner.name}.gbp_hz"] = corner.gm_s / (2 * math.pi * load)
        results[f"{corner.name}.gbp_i1_hz"] = corner.gbp_hz(scale1)
        results[f"{corner.name}.sinad_fir_db"] = values[2 * index]
        results[f"{corner.name}.sinad_nofir_db"] = values[2 * index + 1]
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
    parser.add_argument("--corner", default="ss_0", help="corner of the study, the slowest")
    parser.add_argument("--corners", help="corners to run the chosen size at, by default every corner")
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args(argv)
    try:
        specification = design.specification()
        corners = design.corners()
        names = list(corners) if arguments.corners is None else arguments.corners.split()
        for name in [arguments.corner] + names:
            if name not in corners:
                raise StudyError(f"no corner {name} in {design.PRIMITIVES}")

        # Copies of the cell in I1 and I2, from the sizes that corners.txt was made from
        values = read_figures(Path(arguments.folder) / "corners.txt")
        first, second = figure(values, "copies.i1"), figure(values, "copies.i2")
        floor = specification["sinad_db"] + MARGIN_DB
        study_corner = Corner(arguments.folder, arguments.corner, corners[arguments.corner], specification)
        results, table = study(study_corner, second, floor, arguments.jobs)
        results["i1_copies"] = first
        results["i2_copies"] = second
        results.update(at_corners([Corner(arguments.folder, name, corners[name], specification) for name in names],
                                  first, second, arguments.jobs))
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
