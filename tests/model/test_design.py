import os
import tempfile
import unittest

from model import design

CASES = os.path.join(os.path.dirname(__file__), "..", "cases")


def case(name):
    return os.path.join(CASES, name)


class Sizes(unittest.TestCase):
    def test_capacitors_of_the_sizes_file(self):
        counts = design.capacitors()
        self.assertEqual(counts["cs"], 48)
        self.assertEqual(counts["unit_f"], 12.3e-15)

    def test_garbled_sizes_are_refused(self):
        good = "namespace eval tilsa::size {\n    variable capacitors {\n        unit_ff 12.3\n" + "".join(
            f"        {key} 10\n" for key in ("cs", "ca", "cf", "cs1", "cs2", "cf2")) + "    }\n}\n"
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "sizes.tcl")
            for name, text in (("good", good), ("no cf2", good.replace("        cf2 10\n", "")),
                               ("fraction", good.replace("cs 10", "cs 10.5")), ("zero", good.replace("ca 10", "ca 0")),
                               ("two values", good.replace("cf 10", "cf 10 20")), ("no dict", "")):
                with open(path, "w") as handle:
                    handle.write(text)
                with self.subTest(name=name):
                    if name == "good":
                        self.assertEqual(design.capacitors(path)["cf2"], 10)
                    else:
                        with self.assertRaises(design.DesignError):
                            design.capacitors(path)
        with self.assertRaises(design.DesignError):
            design.capacitors(case("no_such_sizes.tcl"))


class Specification(unittest.TestCase):
    def test_corners_and_limits(self):
        corners = design.corners(case("spec_good.toml"))
        self.assertEqual(list(corners), ["tt_0", "ss_60"])
        self.assertEqual(corners["ss_60"], {"process": "ss", "temp": 60.0, "vdd": 0.7})
        self.assertEqual(design.specification(case("spec_good.toml")),
                         {"vdd": 0.7, "clock_hz": 2000.0, "sinad_db": 70.0})

    def test_garbled_specifications_are_refused(self):
        for name in ("spec_corner_garbled.toml", "spec_corner_repeated.toml", "spec_corner_no_vdd.toml",
                     "spec_corner_temp.toml", "spec_absent.toml"):
            with self.subTest(name=name), self.assertRaises(design.DesignError):
                design.corners(case(name))
        for name in ("spec_no_clock.toml", "spec_two_supplies.toml", "spec_no_sinad.toml"):
            with self.subTest(name=name), self.assertRaises(design.DesignError):
                design.specification(case(name))


if __name__ == "__main__":
    unittest.main()
