import unittest

import numpy as np

from model import loop, steps

VDD = 0.9
A1, C1, A2 = 0.125, 32 / 65, 16 / 65


class DifferenceEquations(unittest.TestCase):
    def test_nofir_step_meets_hand_bound(self):
        # The FIR-less step peaks at a1 (V_FS/2 + V_p) when the input is at a peak and the bit is opposite
        vin = loop.sine(256 + 3840, 0.3, 3840, VDD)
        run = loop.simulate(vin, 0.1621, 0.1621, 0.5195, 0.1684, taps=loop.NOFIR_TAPS)
        step = steps.measure(run["vs1"], VDD, discard=256)["largest_step"]
        self.assertAlmostEqual(step, 0.1621 * (VDD / 2 + 0.3) / VDD, delta=2e-4)

    def test_fir_divides_the_step(self):
        vin = loop.sine(256 + 3840, 0.3, 3840, VDD)
        fir = loop.simulate(vin, A1, A1, C1, A2, taps=loop.FIR_TAPS)
        nofir = loop.simulate(vin, A1, A1, C1, A2, taps=loop.NOFIR_TAPS)
        ratio = (steps.measure(nofir["vs1"], VDD)["largest_step"] / steps.measure(fir["vs1"], VDD)["largest_step"])
        self.assertGreater(ratio, 2)

    def test_dc_input_sets_bit_density(self):
        for level in (0.3, 0.6):
            run = loop.simulate(np.full(256 + 4096, level), A1, A1, C1, A2)
            self.assertAlmostEqual(run["bits"][256:].mean() * VDD, level, delta=VDD / 4096 * 4)

    def test_state_scaling_keeps_the_bits(self):
        vin = loop.sine(2048, 0.3, 3840, VDD)
        k1, k2 = 0.7, 0.6
        plain = loop.simulate(vin, 0.1621, 0.1621, 0.5195, 0.3368)
        scaled = loop.simulate(vin, 0.1621 * k1, 0.1621 * k1, 0.5195 * k2 / k1, 0.3368 * k2)
        np.testing.assert_array_equal(plain["bits"], scaled["bits"])
        np.testing.assert_allclose(scaled["vs1"] - VDD / 2, k1 * (plain["vs1"] - VDD / 2), atol=1e-12)

    def test_late_chain_leaves_the_window(self):
        vin = loop.sine(256 + 3840, 0.3, 3840, VDD)
        right = steps.measure(loop.simulate(vin, A1, A1, C1, A2)["vs1"], VDD)
        late = steps.measure(loop.simulate(vin, A1, A1, C1, A2, late=True)["vs1"], VDD)
        self.assertTrue(right["vs1_min"] > 0.225 and right["vs1_max"] < 0.675)
        self.assertTrue(late["vs1_min"] < 0.225 or late["vs1_max"] > 0.675)

    def test_quantizer_gain_of_a_known_sequence(self):
        # Scaled V_s2 of +-0.5 gives E|y| / E[y^2] = 2
        vs2 = VDD / 2 + np.tile([0.225, -0.225], 200)
        self.assertAlmostEqual(loop.quantizer_gain(vs2, VDD, discard=0), 2.0)

    def test_refusals(self):
        vin = np.full(16, 0.45)
        with self.assertRaises(ValueError):
            loop.simulate(vin, A1, A1, C1, A2, taps=3)
        with self.assertRaises(ValueError):
            loop.simulate(np.array([0.45, np.nan]), A1, A1, C1, A2)
        with self.assertRaises(ValueError):
            loop.simulate(np.array([]), A1, A1, C1, A2)
        with self.assertRaises(ValueError):
            loop.simulate(vin, A1, A1, C1, A2, bits_start=(0, 2, 0))
        with self.assertRaises(ValueError):
            loop.quantizer_gain(np.full(257, 0.45), VDD, discard=256)


if __name__ == "__main__":
    unittest.main()
