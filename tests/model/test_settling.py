import math
import os
import tempfile
import unittest

import numpy as np

from model import circuit, loop, settling

VDD = 0.9
CASES = os.path.join(os.path.dirname(__file__), "..", "cases")


def sinh_transfer(current=1e-9, slope_v=0.03):
    error = np.linspace(-0.45, 0.45, 9001)
    return circuit.Transfer(error, 2 * current * np.sinh(error / slope_v))


class Transfer(unittest.TestCase):
    def test_linear_transfer_gives_single_pole_settling(self):
        vin = loop.sine(1024, 0.3, 3840, VDD)
        gbw = 5e3
        gm = 2 * math.pi * 1e-12 * gbw
        pole = circuit.Modulator(circuit.Block(gain1=200, gain2=200, gbw1_hz=gbw, gbw2_hz=gbw)).run(vin)
        line = circuit.Transfer.linear(gm)
        law = circuit.Modulator(circuit.Block(gain1=200, gain2=200, transfer1=line, transfer2=line)).run(vin)
        np.testing.assert_array_equal(pole["bits"], law["bits"])
        np.testing.assert_allclose(law["vs1"], pole["vs1"], atol=1e-8)
        np.testing.assert_allclose(law["vs2"], pole["vs2"], atol=1e-7)

    def test_sinh_law_against_its_closed_form(self):
        # de/dt = -s 2 I0 sinh(e/a) gives tanh(e/2a) = tanh(e0/2a) exp(-2 I0 s t / a)
        current, slope, s_in, duration = 1e-9, 0.03, 1e12, 55.6e-6
        law = circuit.Settling(sinh_transfer(current, slope), 0.0, s_in, s_in, duration)
        for start in (0.3, 0.05, -0.12, 1e-4, -0.6):
            with self.subTest(start=start):
                expected = 2 * slope * math.atanh(math.tanh(start / (2 * slope))
                                                  * math.exp(-2 * current * s_in * duration / slope))
                if abs(start) <= 0.45:
                    self.assertAlmostEqual(law.end_error(start, 0.0) / expected, 1, delta=1e-3)
                else:
                    # Past the table the current follows the end slope, so the input comes back faster
                    # than a linear law of the tangent at zero would bring it
                    self.assertLess(abs(law.end_error(start, 0.0)), abs(start) * math.exp(-s_in * duration
                                                                                          * 2 * current / slope))

    def test_slope_and_extension(self):
        transfer = sinh_transfer()
        self.assertAlmostEqual(transfer.gm / (2e-9 / 0.03), 1, delta=1e-4)
        end = float(transfer.law(0.45))
        self.assertAlmostEqual(float(transfer.law(0.5)), end + 0.05 * float(transfer.slope(0.45)), delta=1e-15)
        self.assertAlmostEqual(transfer.scaled(3).gm / transfer.gm, 3, delta=1e-9)

    def test_refusals(self):
        error = np.linspace(-0.2, 0.2, 9)
        for bad in ((error, -error), (error[::-1], error), (error + 0.3, error), (error[:4], error[:4]),
                    (error, np.where(error == 0, np.nan, error))):
            with self.assertRaises(ValueError):
                circuit.Transfer(*bad)
        with self.assertRaises(ValueError):
            circuit.Transfer(error, error, scale=0)
        with self.assertRaises(ValueError):
            circuit.Settling(sinh_transfer(), 0.0, -1e12, 1e12, 55e-6)
        line = circuit.Transfer.linear(1e-7)
        with self.assertRaises(ValueError):
            circuit.Modulator(circuit.Block(transfer1=line, gbw1_hz=5e3, gbw2_hz=5e3))
        with self.assertRaises(ValueError):
            circuit.Modulator(circuit.Block(transfer1=line))


class Study(unittest.TestCase):
    def test_closed_loop_by_hand(self):
        # C_S 1 pF, C_A 2 pF, C_F 4 pF, C_S1 0.5 pF, C_in 1 pF, C_out 0.1 pF; phase 1 slower, then phase 2 with
        # C_S at 10 pF
        for cs_units, phase, load, beta in ((2, 1, 2.314286e-12, 0.5714286), (20, 2, 3.009091e-12, 0.1818182)):
            block = circuit.Block(unit_f=0.5e-12, cs_units=cs_units, ca_units=4, cf_units=8, cs1_units=1)
            with self.subTest(cs_units=cs_units):
                slow = block.slow_phase(1e-12, 0.1e-12)
                self.assertEqual(slow[0], phase)
                self.assertAlmostEqual(slow[1] / load, 1, delta=1e-6)
                self.assertAlmostEqual(slow[2] / beta, 1, delta=1e-6)
        (load1, beta1), (load2, beta2) = circuit.Block(unit_f=0.5e-12, cs_units=2, ca_units=4, cf_units=8,
                                                       cs1_units=1).closed_loop(1e-12, 0.1e-12)
        self.assertAlmostEqual(load2 / 1.276471e-12, 1, delta=1e-6)
        self.assertAlmostEqual(beta2 / 0.4705882, 1, delta=1e-6)

    def test_smallest_passing_scale(self):
        floor = 71.0
        self.assertEqual(settling.smallest_passing([1, 2, 3], [70, 72, 71.5], floor), 2)
        self.assertEqual(settling.smallest_passing([3, 2, 1], [71.5, 72, 70], floor), 2)
        self.assertEqual(settling.smallest_passing([1, 2, 3], [72, 70, 72], floor), 3)
        self.assertEqual(settling.smallest_passing([1, 2, 3], [72, 71.0, 72], floor), 1)
        self.assertEqual(settling.smallest_passing([1, 2, 3], [72, 70.99, 72], floor), 3)
        self.assertIsNone(settling.smallest_passing([1, 2, 3], [72, 72, 70.99], floor))

    def test_garbled_inputs_are_refused(self):
        for name in ("settling_corners_garbled.txt", "settling_corners_repeated.txt", "no_such_file.txt"):
            with self.subTest(name=name), self.assertRaises(settling.StudyError):
                settling.read_figures(os.path.join(CASES, name))
        for name in ("settling_transfer_one_column.txt", "settling_transfer_falling.txt",
                     "settling_transfer_garbled.txt", "no_such_file.txt"):
            with self.subTest(name=name), self.assertRaises(settling.StudyError):
                settling.read_transfer(os.path.join(CASES, name))

    def test_corner_takes_the_capacitors_of_its_sizes(self):
        counts = {"unit_ff": 12.3, "cs": 40, "ca": 192, "cf": 384, "cs1": 32, "cs2": 16, "cf2": 65}
        corner = {"process": "ss", "temp": 0.0, "vdd": 0.9}
        specification = {"vdd": 0.9, "clock_hz": 9e3, "sinad_db": 68.0}
        with tempfile.TemporaryDirectory() as folder:
            os.mkdir(os.path.join(folder, "ss_0"))
            error = np.linspace(-0.4, 0.5, 91)
            np.savetxt(os.path.join(folder, "ss_0", "transfer.txt"), np.c_[error, 1e-7 * error])
            for missing in (None, "cf2"):
                lines = [f"capacitors.{key} {value}" for key, value in counts.items() if key != missing]
                lines += ["ss_0.a0_db 45", "ss_0.gm_s 1e-7", "ss_0.cin_f 3e-13", "ss_0.cout_f 5e-14"]
                with open(os.path.join(folder, "corners.txt"), "w") as handle:
                    handle.write("\n".join(lines) + "\n")
                with self.subTest(missing=missing):
                    if missing is None:
                        block = settling.Corner(folder, "ss_0", corner, specification).block()
                        self.assertEqual(block.cs_units, 40)
                        self.assertEqual(block.unit_f, 12.3e-15)
                        self.assertEqual(block.temperature_k, 273.15)
                    else:
                        with self.assertRaises(settling.StudyError):
                            settling.Corner(folder, "ss_0", corner, specification)

if __name__ == "__main__":
    unittest.main()
