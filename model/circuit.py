"""Charge model of the modulator's two switched-capacitor integrators, solved phase by phase.

Every capacitor is tracked by the voltage across it. At each phase its plates move to the nodes of that phase,
the floating nodes keep the charge of the plates that join them, and the inverters I1 and I2 move charge onto
their outputs by their small-signal law until the phase ends. Finite gain, trip points, parasitic capacitance,
single-pole settling and the input-referred kT/C noise of the reference paper's Eq. 11 thus act where they act
in the circuit. The clocking is that of model/loop.py, and with ideal inverters both give the same V_s1[n] and
V_s2[n].
"""

from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm

from model.loop import checked_input

BOLTZMANN = 1.380649e-23

# Nodes that a source holds in every phase
DRIVEN = ("vin", "vr", "vdd", "vss", "tap0", "tap1", "tap2", "tap3", "bit")


@dataclass
class Block:
    """Capacitors, inverters and clock of the block; the defaults are the plan's counts with ideal inverters."""

    vdd: float = 0.9
    clock_hz: float = 9e3
    gap_s: float = 0.0
    unit_f: float = 12.3e-15
    cs_units: int = 48
    ca_units: int = 192
    cf_units: int = 384
    cs1_units: int = 32
    cs2_units: int = 16
    cf2_units: int = 65
    taps: int = 4

    # Parasitics at the inverter inputs and outputs
    gate1_f: float = 0.0
    gate2_f: float = 0.0
    load1_f: float = 10e-15
    load2_f: float = 10e-15

    # Trip points of I0 (which sets V_R), I1, I2 and the comparator's J1; None is VDD/2
    trip0: float | None = None
    trip1: float | None = None
    trip2: float | None = None
    threshold: float | None = None

    # DC gain (V/V) and gain-bandwidth into 1 pF (Hz) of I1 and I2; None is infinite
    gain1: float | None = None
    gain2: float | None = None
    gbw1_hz: float | None = None
    gbw2_hz: float | None = None

    # kT/C noise of the first integrator; None leaves it out
    temperature_k: float | None = None
    seed: int = 1

    def trip(self, value):
        return self.vdd / 2 if value is None else value

    def coefficients(self):
        return {"a1": self.cs_units / self.cf_units, "c1": self.cs1_units / self.cf2_units,
                "a2": self.cs2_units / self.cf2_units}

    def capacitors(self):
        """(name, farads, plus plate nodes, minus plate nodes), the nodes given for phase 1 and phase 2."""
        unit = self.unit_f
        if self.taps not in (1, 4):
            raise ValueError(f"taps must be 4 (3-tap FIR) or 1 (FIR-less), not {self.taps!r}")
        for name in ("cs_units", "ca_units", "cf_units", "cf2_units"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive")
        for name in ("gate1_f", "gate2_f", "load1_f", "load2_f"):
            if getattr(self, name) < 0:
                raise ValueError(f"{name} must not be negative")
        for name in ("cs_units", "cs1_units", "cs2_units"):
            if getattr(self, name) % (4 if name == "cs_units" else 2):
                raise ValueError(f"{name} must split into equal pieces")

        piece = self.cs_units * unit / 4
        half1 = self.cs1_units * unit / 2
        half2 = self.cs2_units * unit / 2
        caps = []

        # First integrator, generalised Nagaraj
        for k in range(4):
            tap = f"tap{k}" if self.taps == 4 else "tap0"
            caps.append((f"cs{k}", piece, ("vin", tap), ("vr", "a")))
        caps.append(("ca", self.ca_units * unit, ("vn", "vn"), ("vr", "a")))
        caps.append(("cf", self.cf_units * unit, ("vn", "a"), ("out1", "out1")))
        caps.append(("gate1", self.gate1_f, ("vn", "vn"), ("vss", "vss")))
        caps.append(("load1", self.load1_f, ("out1", "out1"), ("vss", "vss")))

        # Second integrator, summing-node plates parked on V_R in their sampling phase
        caps.append(("cs1_vdd", half1, ("out1", "vdd"), ("vr", "s")))
        caps.append(("cs1_vss", half1, ("out1", "vss"), ("vr", "s")))
        caps.append(("cs2_vdd", half2, ("vdd", "bit"), ("vr", "s")))
        caps.append(("cs2_vss", half2, ("vss", "bit"), ("vr", "s")))
        caps.append(("cf2", self.cf2_units * unit, ("s", "s"), ("out2", "out2")))
        caps.append(("gate2", self.gate2_f, ("s", "s"), ("vss", "vss")))
        caps.append(("load2", self.load2_f, ("out2", "out2"), ("vss", "vss")))
        return [cap for cap in caps if cap[1] > 0]

    def amplifiers(self):
        """(input, output, trip, gain, gbw) of I1 and I2."""
        return [("vn", "out1", self.trip(self.trip1), self.gain1, self.gbw1_hz),
                ("s", "out2", self.trip(self.trip2), self.gain2, self.gbw2_hz)]


class Phase:
    """Linear map of one phase from capacitor voltages and sources at its start to node voltages at its end."""

    def __init__(self, block, index):
        caps = block.capacitors()
        amplifiers = block.amplifiers()
        values = np.array([cap[1] for cap in caps])
        plus = [cap[2][index] for cap in caps]
        minus = [cap[3][index] for cap in caps]
        floating = sorted({node for node in plus + minus if node not in DRIVEN})
        nodes = floating + list(DRIVEN)
        row = {node: i for i, node in enumerate(nodes)}
        nf, nd, nc = len(floating), len(DRIVEN), len(caps)

        incidence = np.zeros((len(nodes), nc))
        for c in range(nc):
            if plus[c] != minus[c]:
                incidence[row[plus[c]], c] += 1
                incidence[row[minus[c]], c] -= 1
        maxwell = incidence @ np.diag(values) @ incidence.T
        inverse = np.linalg.inv(maxwell[:nf, :nf])
        coupling = maxwell[:nf, nf:]

        # Charge on the floating nodes less what the sources induce, as a map of u = [v_cap, V_D, trips]
        charge = np.hstack([incidence[:nf] * values, -coupling, np.zeros((nf, len(amplifiers)))])

        # Inverter law i = -gm (v_in - trip) - (gm / A) (v_out - trip)
        inputs = np.zeros((len(amplifiers), nf))
        outputs = np.zeros((len(amplifiers), nf))
        gm = np.zeros(len(amplifiers))
        go = np.zeros(len(amplifiers))
        settled = True
        for k, (node_in, node_out, _, gain, gbw) in enumerate(amplifiers):
            inputs[k, row[node_in]] = 1
            outputs[k, row[node_out]] = 1
            gm[k] = 1.0 if gbw is None else 2 * np.pi * 1e-12 * gbw
            go[k] = 0.0 if gain is None else gm[k] / gain
            settled = settled and gbw is None
        if not settled and any(amplifier[4] is None for amplifier in amplifiers):
            raise ValueError("give the gain-bandwidth of both inverters, or of neither")

        law = np.diag(gm) @ inputs + np.diag(go) @ outputs
        rate = law @ inverse @ outputs.T
        drive = -law @ inverse @ charge
        drive[:, nc + nd:] += np.diag(gm + go)
        delivered = np.linalg.solve(rate, drive)

        # Single-pole settling over the phase
        duration = 1 / (2 * block.clock_hz) - block.gap_s
        if duration <= 0:
            raise ValueError(f"the non-overlap gap {block.gap_s} s leaves no phase at {block.clock_hz} Hz")
        self.time_constants = None
        if not settled:
            # I1 and I2 share no capacitor within a phase, so the rate matrix is diagonal
            self.time_constants = duration * np.diag(rate)
            delivered = (np.eye(len(amplifiers)) - expm(-rate * duration)) @ delivered

        self.floating = floating
        self.nodes = inverse @ (charge + outputs.T @ delivered)
        self.capacitors = incidence[:nf].T @ self.nodes
        self.capacitors[:, nc:nc + nd] += incidence[nf:].T

    def node(self, name):
        return self.floating.index(name)


class Modulator:
    """The block's two integrators and comparator, run cycle by cycle on the input samples."""

    def __init__(self, block):
        self.block = block
        self.phases = (Phase(block, 0), Phase(block, 1))
        self.trips = np.array([amplifier[2] for amplifier in block.amplifiers()])

    def run(self, vin, vs1_start=None, bits_start=(0, 0, 0)):
        block = self.block
        vin = checked_input(vin, bits_start)

        vdd = block.vdd
        vr = block.trip(block.trip0)
        threshold = block.trip(block.threshold)
        first, second = self.phases
        out1, out2 = first.node("out1"), first.node("out2")

        # Input-referred kT/C noise of Eq. 11: C_S sampled twice a cycle, C_A once
        noise = np.zeros(vin.size)
        if block.temperature_k is not None:
            cs = block.cs_units * block.unit_f
            ca = block.ca_units * block.unit_f
            sigma = np.sqrt(BOLTZMANN * block.temperature_k * (2 / cs + 1 / ca))
            noise = np.random.default_rng(block.seed).normal(0.0, sigma, vin.size)

        delayed = [vdd * bit for bit in bits_start]
        start = {"vn": block.trip(block.trip1), "a": vr, "s": block.trip(block.trip2), "out2": threshold,
                 "out1": vdd / 2 if vs1_start is None else vs1_start}
        voltages = self.initial_voltages(start, vr, delayed)

        bits = np.empty(vin.size, dtype=np.int8)
        vs1 = np.empty(vin.size)
        vs2 = np.empty(vin.size)
        sources = np.zeros(len(DRIVEN))
        sources[1:3] = vr, vdd
        for n in range(vin.size):
            # Phase 1: sample vin, V_s1 and V_s2
            sources[0] = vin[n] + noise[n]
            state = np.concatenate([voltages, sources, self.trips])
            voltages = first.capacitors @ state
            ends = first.nodes @ state
            vs1[n] = ends[out1]
            vs2[n] = ends[out2]

            # Phase 2: decide, and feed the decision to tap 0 and the a2 branch at once
            bit = 1 if vs2[n] > threshold else 0
            bits[n] = bit
            level = vdd * bit
            sources[4:9] = level, delayed[0], delayed[1], delayed[2], level
            state = np.concatenate([voltages, sources, self.trips])
            voltages = second.capacitors @ state
            delayed = [level, delayed[0], delayed[1]]

        return {"bits": bits, "vs1": vs1, "vs2": vs2}

    def initial_voltages(self, start, vr, delayed):
        """Capacitor voltages as if the phase 2 before the first cycle had ended at the given node voltages."""
        block = self.block
        level = {"vin": block.vdd / 2, "vr": vr, "vdd": block.vdd, "vss": 0.0, "bit": delayed[0],
                 "tap0": delayed[0], "tap1": delayed[1], "tap2": delayed[2], "tap3": delayed[2]}
        level.update(start)
        return np.array([level[plus[1]] - level[minus[1]] for _, _, plus, minus in block.capacitors()])

    def time_constants(self):
        """Phase length over the time constant of I1 and of I2, for phase 1 and phase 2, or None when settled."""
        return [phase.time_constants for phase in self.phases]
