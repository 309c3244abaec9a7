import unittest

import numpy as np

from model import circuit, loop, spectrum

VDD = 0.9


def ideal(block, vin):
    k = block.coefficients()
    return loop.simulate(vin, k["a1"], k["a1"], k["c1"], k["a2"], taps=block.taps, vdd=block.vdd)


class ChargeModel(unittest.TestCase):
    def test_ideal_inverters_give_the_difference_equations(self):
        # Two formulations of the same timing: charge on the plates against the plan's equations
        vin = loop.sine(2048, 0.3, 3840, VDD)
        for taps in (4, 1):
            block = circuit.Block(taps=taps)
            model = circuit.Modulator(block).run(vin)
            equations = ideal(block, vin)
            np.testing.assert_array_equal(model["bits"], equations["bits"])
            np.testing.assert_allclose(model["vs1"], equations["vs1"], atol=1e-9)
            np.testing.assert_allclose(model["vs2"], equations["vs2"], atol=1e-8)

    def test_first_integrator_offsets_are_rejected(self):
        # CDS: a trip-point difference of I0 and I1 must not reach the bit density
        for trip1 in (0.43, 0.47):
            block = circuit.Block(trip0=0.45, trip1=trip1, trip2=0.45, gain1=300, gain2=300)
            run = circuit.Modulator(block).run(np.full(256 + 5120, 0.5))
            self.assertAlmostEqual(run["bits"][256:].mean() * VDD, 0.5, delta=0.5e-3)

    def test_second_integrator_centres_as_the_plan_says(self):
        # V_s1 centres on VDD/2 + (a2/c1)(V_in - VDD/2) - (1 + a2/c1)(V_trip2 - V_R)
        for trip2 in (0.434, 0.454):
            block = circuit.Block(trip0=0.444, trip1=0.46, trip2=trip2, threshold=0.43, gain1=300, gain2=300)
            k = block.coefficients()
            run = circuit.Modulator(block).run(np.full(256 + 2560, 0.55))
            centre = VDD / 2 + k["a2"] / k["c1"] * (0.55 - VDD / 2) - (1 + k["a2"] / k["c1"]) * (trip2 - 0.444)
            self.assertAlmostEqual(run["vs1"][256:].mean(), centre, delta=1e-3)

    def test_settling_time_constants_against_hand(self):
        block = circuit.Block(gbw1_hz=5e3, gbw2_hz=5e3)
        gm = 2 * np.pi * 1e-12 * 5e3
        unit = block.unit_f
        cs, ca, cf = 48 * unit, 192 * unit, 384 * unit
        cs1, cs2, cf2 = 32 * unit, 16 * unit, 65 * unit
        half = 1 / (2 * block.clock_hz)
        series = lambda x, y: x * y / (x + y)

        # I1 in phase 1 drives C_S1 and C_F in series with C_A, and in phase 2 C_F in series with C_S
        phase1 = half * gm * (cf / (cf + ca)) / (cs1 + block.load1_f + series(cf, ca))
        phase2 = half * gm * (cf / (cf + cs)) / (block.load1_f + series(cf, cs))
        second = half * gm * (cf2 / (cf2 + cs1 + cs2)) / (block.load2_f + series(cf2, cs1 + cs2))
        constants = circuit.Modulator(block).time_constants()
        self.assertAlmostEqual(constants[0][0] / phase1, 1, delta=1e-9)
        self.assertAlmostEqual(constants[1][0] / phase2, 1, delta=1e-9)
        self.assertAlmostEqual(constants[1][1] / second, 1, delta=1e-9)

    def test_fast_inverters_settle(self):
        vin = loop.sine(1024, 0.3, 3840, VDD)
        settled = circuit.Modulator(circuit.Block(gain1=200, gain2=200)).run(vin)
        fast = circuit.Modulator(circuit.Block(gain1=200, gain2=200, gbw1_hz=1e12, gbw2_hz=1e12)).run(vin)
        slow = circuit.Modulator(circuit.Block(gain1=200, gain2=200, gbw1_hz=2e3, gbw2_hz=2e3)).run(vin)
        np.testing.assert_allclose(fast["vs1"], settled["vs1"], atol=1e-9)
        self.assertGreater(np.max(np.abs(slow["vs1"] - settled["vs1"])), 1e-3)

    def test_noise_meets_eq11(self):
        # Small capacitors put kT/C far above the quantization noise, so the SNR is Eq. 11's
        length, tone, osr = 65536, 63, 128
        block = circuit.Block(unit_f=0.02e-15, load1_f=1e-15, load2_f=1e-15, temperature_k=300.0, seed=7)
        vin = loop.sine(length, 0.3, length / tone, VDD)
        measured = spectrum.analyse(circuit.Modulator(block).run(vin)["bits"], osr=osr, tone_bin=tone)["snr_db"]
        cs, ca = 48 * block.unit_f, 192 * block.unit_f
        kt = circuit.BOLTZMANN * 300.0
        expected = 10 * np.log10((0.3 ** 2 / 2) / (kt * (2 + cs / ca) / (cs * osr)))
        self.assertAlmostEqual(measured, expected, delta=0.5)

    def test_seed_is_fixed(self):
        vin = loop.sine(512, 0.3, 3840, VDD)
        first = circuit.Modulator(circuit.Block(temperature_k=300.0, unit_f=0.1e-15, seed=3)).run(vin)
        again = circuit.Modulator(circuit.Block(temperature_k=300.0, unit_f=0.1e-15, seed=3)).run(vin)
        other = circuit.Modulator(circuit.Block(temperature_k=300.0, unit_f=0.1e-15, seed=4)).run(vin)
        np.testing.assert_array_equal(first["vs1"], again["vs1"])
        self.assertFalse(np.array_equal(first["vs1"], other["vs1"]))

    def test_refusals(self):
        vin = np.full(16, 0.45)
        for bad in ({"taps": 2}, {"cs_units": 46}, {"cs1_units": 31}, {"cf_units": 0}, {"gap_s": 60e-6},
                    {"load2_f": -1e-15}, {"gbw1_hz": 5e3}):
            with self.subTest(**bad), self.assertRaises(ValueError):
                circuit.Modulator(circuit.Block(**bad)).run(vin)
        modulator = circuit.Modulator(circuit.Block())
        with self.assertRaises(ValueError):
            modulator.run(np.array([0.45, np.inf]))
        with self.assertRaises(ValueError):
            modulator.run(vin, bits_start=(1, 1))


if __name__ == "__main__":
    unittest.main()
