"""Spectrum figures against synthetic bitstreams of known SNR, and the file rules."""

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from model.spectrum import MeasureError, analyse, read_bitstream

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"


def dithered(length, tones, seed=1):
    """Bits whose mean is the sum of the (bin, amplitude) tones, with white noise and no distortion.

    With uniform dither d in [-1, 1), a bit is 1 with probability (1 + x) / 2, so the +-1
    stream has mean x and a mean noise variance of 1 - sum(A^2) / 2.
    """
    n = np.arange(length)
    signal = sum(amplitude * np.sin(2 * np.pi * tone * n / length) for tone, amplitude in tones)
    dither = np.random.default_rng(seed).uniform(-1, 1, length)
    return (signal + dither > 0).astype(np.int8)


def expected_snr_db(length, osr, tones):
    """SNR of the first tone over the white noise of the whole band, in dB."""
    band_bins = length // (2 * osr)
    variance = 1 - sum(amplitude**2 for _, amplitude in tones) / 2
    signal = tones[0][1] ** 2 / 2
    return 10 * np.log10(signal / (variance * 2 * (band_bins - 4) / length))


class KnownStreams(unittest.TestCase):
    length = 65536
    osr = 16

    def test_sinad_and_snr_of_one_tone(self):
        tones = [(301, 0.5)]
        figures = analyse(dithered(self.length, tones), osr=self.osr)
        expected = expected_snr_db(self.length, self.osr, tones)
        self.assertEqual(figures["tone_bin"], 301)
        self.assertEqual(figures["band_bins"], 2048)
        self.assertAlmostEqual(figures["sinad_db"], expected, delta=0.5)
        self.assertAlmostEqual(figures["snr_db"], expected, delta=0.5)
        self.assertAlmostEqual(figures["signal_dbfs"], 20 * np.log10(0.5), delta=0.2)

    def test_thd_of_a_second_harmonic(self):
        # a large harmonic, because the noise in its three bins sets the scatter of THD
        tones = [(301, 0.6), (602, 0.3)]
        figures = analyse(dithered(self.length, tones), osr=self.osr)
        self.assertAlmostEqual(figures["thd_db"], 20 * np.log10(0.3 / 0.6), delta=0.5)
        self.assertAlmostEqual(figures["snr_db"], expected_snr_db(self.length, self.osr, tones), delta=0.5)
        self.assertLess(figures["sinad_db"], figures["snr_db"] - 1)

    def test_snr_scales_the_noise_over_the_harmonic_bins(self):
        # harmonics of bin 3 up to the 400th cover bins 5 to 1201, so 847 noise bins stand for 2044
        tones = [(3, 0.5)]
        figures = analyse(dithered(self.length, tones), osr=self.osr, harmonics=400)
        self.assertEqual(figures["noise_bins"], 847)
        self.assertAlmostEqual(figures["snr_db"], expected_snr_db(self.length, self.osr, tones), delta=0.5)

    def test_larger_tone_is_picked_in_both_orders(self):
        larger_first = analyse(dithered(self.length, [(101, 0.5), (301, 0.2)]), osr=self.osr)
        larger_second = analyse(dithered(self.length, [(101, 0.2), (301, 0.5)]), osr=self.osr)
        self.assertEqual(larger_first["tone_bin"], 101)
        self.assertEqual(larger_second["tone_bin"], 301)


class Limits(unittest.TestCase):
    # 8192 cycles at OSR 256, the design's record, has 16 in-band bins
    length = 8192

    def test_tone_at_bin_2_refused_and_bin_3_accepted(self):
        with self.assertRaisesRegex(MeasureError, "below bin 3"):
            analyse(dithered(self.length, [(2, 0.5)]))
        figures = analyse(dithered(self.length, [(3, 0.5)]))
        self.assertEqual((figures["tone_bin"], figures["noise_bins"]), (3, 6))

    def test_tone_at_band_edge(self):
        with self.assertRaisesRegex(MeasureError, "tone at bin 16 is above bin 15"):
            analyse(dithered(self.length, [(16, 0.5)]))

        # Bin 15 passes the tone's own limit, but no harmonic of it is in the band, so THD
        # refuses it. The highest tone accepted is the last whose second harmonic reaches the band.
        with self.assertRaisesRegex(MeasureError, "no harmonic"):
            analyse(dithered(self.length, [(15, 0.5)]))
        with self.assertRaisesRegex(MeasureError, "no harmonic"):
            analyse(dithered(self.length, [(9, 0.5)]))
        self.assertEqual(analyse(dithered(self.length, [(7, 0.5)]))["tone_bin"], 7)

    def test_even_tone_refused(self):
        with self.assertRaisesRegex(MeasureError, "even"):
            analyse(dithered(self.length, [(4, 0.5)]))

    def test_given_tone_must_be_the_largest(self):
        bits = dithered(self.length, [(3, 0.5)])
        self.assertEqual(analyse(bits, tone_bin=3)["tone_bin"], 3)
        with self.assertRaisesRegex(MeasureError, "not tone_bin 5"):
            analyse(bits, tone_bin=5)

    def test_length_must_be_a_multiple_of_2_osr(self):
        with self.assertRaisesRegex(MeasureError, "8194 bits"):
            analyse(dithered(self.length + 2, [(3, 0.5)]))

    def test_2048_cycles_refused(self):
        # why the design runs 8192 cycles
        with self.assertRaisesRegex(MeasureError, "no noise bin"):
            analyse(dithered(2048, [(3, 0.5)]))

    def test_harmonic_at_band_edge(self):
        # third harmonic of bin 11 centred on band_bins (33), then on band_bins + 2 (31)
        tones = [(11, 0.5), (22, 0.2), (33, 0.25)]
        osr = 2048
        counted = analyse(dithered(2 * osr * 33, tones), osr=osr)
        left_out = analyse(dithered(2 * osr * 31, tones), osr=osr)

        # two of the three bins are in the band, which hold 5/6 of the third harmonic's power
        self.assertAlmostEqual(counted["thd_db"], 10 * np.log10((0.2**2 + 5 / 6 * 0.25**2) / 0.5**2), delta=0.5)
        self.assertAlmostEqual(left_out["thd_db"], 20 * np.log10(0.2 / 0.5), delta=0.5)

    def test_bits_other_than_0_and_1_refused(self):
        bits = 2 * dithered(self.length, [(3, 0.5)]) - 1
        with self.assertRaisesRegex(MeasureError, r"bits\[\d+\] is -1"):
            analyse(bits)


class Files(unittest.TestCase):
    def test_one_column_with_comments(self):
        bits = read_bitstream(CASES / "bitstream_comments.txt")
        self.assertEqual(bits.dtype, np.int8)
        self.assertEqual(bits.tolist(), [0, 1, 1, 0])

    def test_values_at_the_rail_margin_accepted(self):
        # at 0.7 V, 0.1 * vdd rounds below the 0.07 V written in the file
        for name, vdd in (("bitstream_rail_margin.txt", 0.9), ("bitstream_rail_margin_lv.txt", 0.7)):
            with self.subTest(name):
                self.assertEqual(read_bitstream(CASES / name, vdd=vdd).tolist(), [0, 1, 0, 1])

    def test_refusals(self):
        cases = [
            ("bitstream_past_low_rail.txt", "txt:1: 0.0901 V is more than 0.1 vdd"),
            ("bitstream_past_high_rail.txt", "txt:1: 0.8099 V is more than 0.1 vdd"),
            ("bitstream_between_rails.txt", "txt:2: 0.45 V"),
            ("bitstream_empty.txt", "no data lines"),
            ("bitstream_garbled.txt", "txt:3: '1O' is not one of 0, 1"),
            ("bitstream_value_two.txt", "txt:3: '2' is not one of 0, 1"),
            ("bitstream_mixed_columns.txt", "txt:3: 1 columns after 2"),
            ("bitstream_time_repeats.txt", "txt:3: time does not increase"),
            ("bitstream_nan.txt", "txt:2: 'nan' is not a finite number"),
            ("bitstream_absent.txt", "cannot be read"),
        ]
        for name, message in cases:
            with self.subTest(name), self.assertRaisesRegex(MeasureError, name.split(".")[0] + ".*" + message):
                read_bitstream(CASES / name, vdd=0.9)

    def test_two_columns_need_vdd(self):
        with self.assertRaisesRegex(MeasureError, "need vdd"):
            read_bitstream(CASES / "bitstream_rail_margin.txt")


class PostScript(unittest.TestCase):
    def run_script(self, folder, vdd="0.9"):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        environment["SIGNOFF_DIR"] = folder
        if vdd is not None:
            environment["SIGNOFF_VDD"] = vdd
        return subprocess.run([sys.executable, "benches/fft.py"], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=60)

    def test_good_run(self):
        bits = dithered(8192, [(3, 0.5)])
        with tempfile.TemporaryDirectory() as folder:
            dout = Path(folder) / "dout.txt"
            dout.write_text("".join(f" {n / 9e3:.8e}  {0.9 * bit:.8e}\n" for n, bit in enumerate(bits)))
            result = self.run_script(folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = analyse(bits)
        self.assertEqual(result.stdout.splitlines(),
                         [f"{name} = {figures[name]:.3f}" for name in ("sinad_db", "snr_db", "thd_db")])

    def test_missing_dout(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_script(folder)
        self.assertEqual(result.returncode, 1)
        self.assertRegex(result.stderr, r"^fft: .*dout\.txt: cannot be read")

    def test_vdd_unset(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_script(folder, vdd=None)
        self.assertEqual(result.returncode, 1)
        self.assertRegex(result.stderr, r"^fft: .*SIGNOFF_VDD")


if __name__ == "__main__":
    unittest.main()
