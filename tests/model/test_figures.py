import contextlib
import io
import json
import os
import tempfile
import unittest

from model import figures

# Keys that later benches and the model note read
REQUIRED = ("range_occupation_pct", "max_step_nofir_pct", "max_step_fir_pct", "kq_at_a2_0p3368", "final_a1",
            "final_b1", "final_a2", "final_c1", "eq11_stnr_db", "min_osr_12enob", "sqnr_db_osr256",
            "sinad_scatter_db_8192", "dsm_vs2_min", "dsm_vs2_max")


class Figures(unittest.TestCase):
    def test_every_key_is_written_as_a_number(self):
        with tempfile.TemporaryDirectory() as folder, contextlib.redirect_stdout(io.StringIO()):
            figures.main(folder)
            with open(os.path.join(folder, "figures.json")) as handle:
                written = json.load(handle)
            self.assertTrue(os.path.getsize(os.path.join(folder, "locus.png")) > 0)
        for key in REQUIRED:
            with self.subTest(key=key):
                self.assertIsInstance(written[key], (int, float))


if __name__ == "__main__":
    unittest.main()
