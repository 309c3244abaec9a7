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
    def test_closed_loop_by_hand_against_the_model(self):
        # The load and feedback factor that give gbp_hz against the charge model's time constants
        gm, cin, cout = 3e-8, 0.3e-12, 0.05e-12
        block = circuit.Block(transfer1=circuit.Transfer.linear(gm), transfer2=circuit.Transfer.linear(gm),
                              gate1_f=cin, load1_f=cout)
        constants = circuit.Modulator(block).time_constants()
        half = 1 / (2 * block.clock_hz)
        for index, (load, beta) in enumerate(settling.closed_loop(block, cin, cout)):
            with self.subTest(phase=index + 1):
                self.assertAlmostEqual(constants[index][0] / (half * beta * gm / load), 1, delta=1e-9)
        self.assertEqual(settling.slow_phase(block, cin, cout), settling.closed_loop(block, cin, cout)[0])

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

    def test_corner_needs_the_model_capacitors(self):
        block = circuit.Block()
        unit = block.unit_f
        counts = {"cs": 48, "ca": 192, "cf": 384, "cs1": 32, "cs2": 16, "cf2": 65}
        with tempfile.TemporaryDirectory() as folder:
            os.mkdir(os.path.join(folder, "ss_0"))
            error = np.linspace(-0.4, 0.5, 91)
            np.savetxt(os.path.join(folder, "ss_0", "transfer.txt"), np.c_[error, 1e-7 * error])
            for changed in (None, "cf2"):
                lines = [f"block.{key}_f {(count - (key == changed)) * unit!r}" for key, count in counts.items()]
                lines += ["ss_0.a0_db 45", "ss_0.cin_f 3e-13", "ss_0.cout_f 5e-14"]
                with open(os.path.join(folder, "corners.txt"), "w") as handle:
                    handle.write("\n".join(lines) + "\n")
                with self.subTest(changed=changed):
                    if changed is None:
                        corner = settling.Corner(folder, "ss_0")
                        self.assertAlmostEqual(corner.gain, 10 ** 2.25, delta=1e-9)
                        self.assertEqual(corner.temp_c, 0.0)
                    else:
                        with self.assertRaises(settling.StudyError):
                            settling.Corner(folder, "ss_0")


if __name__ == "__main__":
    unittest.main()
