import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


class ReadingTest(unittest.TestCase):
    def test_transfer_known_answer(self):
        self.assertAlmostEqual(bench.temperature_c(0), -50.0)
        self.assertAlmostEqual(bench.temperature_c(960), 115.0)
        self.assertAlmostEqual(bench.temperature_c(437), 25.109375)

    def test_errors_known_answer(self):
        readings = {-40.0: 58, 25.0: 436, 105.0: 900}
        high, low = bench.sweep_errors(readings)
        self.assertAlmostEqual(high, bench.temperature_c(58) + 40.0)
        self.assertAlmostEqual(low, bench.temperature_c(900) - 105.0)
        self.assertAlmostEqual(high, -0.03125)
        self.assertAlmostEqual(low, -0.3125)

    def test_worst_cold_then_hot(self):
        high, low = bench.sweep_errors({-40.0: 70, 105.0: 893})
        self.assertAlmostEqual(high, 2.03125)
        self.assertAlmostEqual(low, -1.515625)

    def test_worst_hot_then_cold(self):
        high, low = bench.sweep_errors({-40.0: 49, 105.0: 914})
        self.assertAlmostEqual(high, 2.09375)
        self.assertAlmostEqual(low, -1.578125)

    def test_error_sign(self):
        high, low = bench.sweep_errors({25.0: 448})
        self.assertGreater(low, 0.0)
        self.assertAlmostEqual(high, 2.0)

    def test_no_readings_fail(self):
        with self.assertRaises(bench.BenchError):
            bench.sweep_errors({})

    def test_resolution_known_answer(self):
        # Two values one dout apart: 0.5 dout rms, 165 K / 960 a dout.
        self.assertAlmostEqual(bench.resolution_mk([436, 437] * 32), 500.0 * 165.0 / 960.0)
        self.assertAlmostEqual(bench.resolution_mk([440] * 64), 0.0)

    def test_resolution_needs_two(self):
        with self.assertRaises(bench.BenchError):
            bench.resolution_mk([440])

    def test_kept_codes(self):
        codes = list(range(1, 21))
        self.assertEqual(bench.kept_codes(codes, 5, 16), list(range(5, 21)))
        with self.assertRaises(bench.BenchError):
            bench.kept_codes(codes, 6, 16)


class SweepFileTest(unittest.TestCase):
    def test_errors_known_answer(self):
        trimmed = {temp: 0 for temp in bench.SWEEP_C}
        untrimmed = {temp: 960 for temp in bench.SWEEP_C}
        trimmed[25.0] = 448
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "sweep.csv"
            bench.write_sweep(path, trimmed, untrimmed)
            rows = [line.split(",") for line in path.read_text().splitlines()[1:]]
        self.assertEqual(len(rows), len(bench.SWEEP_C))
        table = {float(row[0]): (float(row[1]), float(row[2])) for row in rows}
        self.assertAlmostEqual(table[25.0][0], 2.0)
        self.assertAlmostEqual(table[-40.0][0], -10.0)
        self.assertAlmostEqual(table[-40.0][1], 155.0)

    def test_missing_temperature_fails(self):
        trimmed = {temp: 448 for temp in bench.SWEEP_C[1:]}
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(KeyError):
            bench.write_sweep(Path(folder) / "sweep.csv", trimmed, trimmed)


class RunnerOutputTest(unittest.TestCase):
    def parse(self, case):
        return bench.parse_run((CASES / case).read_text())

    def test_known_run(self):
        conversions, frames = self.parse("model_run_known.log")
        self.assertEqual(conversions[:6], [7, 7, 7, 8, 6, 7])
        self.assertEqual(len(conversions), 20)
        self.assertEqual(frames, [448, 447])

    def test_gap_fails(self):
        with self.assertRaises(bench.BenchError):
            self.parse("model_run_gap.log")

    def test_garbled_fails(self):
        with self.assertRaises(bench.BenchError):
            self.parse("model_run_garbled.log")

    def test_code_out_of_range_fails(self):
        with self.assertRaises(bench.BenchError):
            self.parse("model_run_code16.log")

    def test_missing_file_fails(self):
        with self.assertRaises(FileNotFoundError):
            self.parse("model_run_no_such.log")


# MODEL IN ICARUS
@unittest.skipUnless(shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed")
class ModelTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp(prefix="model_test_"))
        cls.model = bench.Model(cls.folder, CASES / "model_ideal.params", 0)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def test_ideal_known_answer(self):
        # 27 C is mean code 7 exactly, so every frame reads 64 x 7; only the first
        # conversion after reset sits on the decision edge.
        codes, douts = self.model.run(27.0, 16, 0, frames=2)
        self.assertEqual(douts, [448, 448])
        self.assertEqual(codes[3:130], [7] * 127)

    def test_offset_and_trim_direction(self):
        _, stored = self.model.run(27.0, 16, 12, frames=1)
        self.assertEqual(stored, [436])
        _, lower = self.model.run(27.0, 17, 0, frames=1)
        _, higher = self.model.run(27.0, 15, 0, frames=1)
        self.assertLess(lower[0], 448)
        self.assertGreater(higher[0], 448)

    def test_top_numbering(self):
        # Mean code 10/11 from a zero residue after the two reset conversions: code 0 at
        # conversions 3 and 13, where the input ties with I_SAR, and code 1 elsewhere.
        codes, _ = self.model.run(-40.0, 16, 0, conversions=20, noise=0.0)
        self.assertEqual(len(codes), 20)
        self.assertEqual(codes[2:], [0] + [1] * 9 + [0] + [1] * 7)
        self.assertEqual(sum(bench.kept_codes(codes, 5, 16)) / 16, 0.9375)

    def test_garbled_parameters_fail(self):
        model = bench.Model(self.folder, CASES / "model_garbled.params", 0)
        with self.assertRaises(bench.BenchError):
            model.run(27.0, 16, 0, frames=1)

    def test_missing_table_fails(self):
        model = bench.Model(self.folder, CASES / "model_missing.params", 0)
        with self.assertRaises(bench.BenchError):
            model.run(27.0, 16, 0, frames=1)


# CHARACTERISATION READINGS
def tcl(script):
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as handle:
        handle.write(f"source {{{ROOT / 'model' / 'characterise.tcl'}}}\n{script}")
    try:
        return subprocess.run(["tclsh", handle.name], capture_output=True, text=True)
    finally:
        Path(handle.name).unlink()


@unittest.skipUnless(shutil.which("tclsh"), "tclsh is not installed")
class CharacterisationTest(unittest.TestCase):
    POINT = "set point [dict create iptat 2.0e-6 iref 1.5e-6 zero 0.0 unit 100e-9 weights {1 2 4 8}]\n"
    PLAN = "{{1 5 0} {0 4 4} {0 2 4} {0 5 4}}"

    def core(self, case):
        return tcl(self.POINT + f"set core [core_point {{{CASES / case}}} {self.PLAN} $point 1.2]\n"
                   "foreach key {comparator bracket offset gain reset shift} {puts \"$key [dict get $core $key]\"}\n")

    def test_core_known_answer(self):
        # Built with a residue offset of -3 nA, gain +2%, a reset residue of -20 nA, 5 nA
        # more I_PTAT in place than in the block deck and a comparator that flips at +30 nA.
        done = self.core("model_core_known.txt")
        self.assertEqual(done.returncode, 0, done.stderr)
        values = {key: float(value) for key, value in (line.split() for line in done.stdout.splitlines())}
        self.assertAlmostEqual(values["comparator"], 30e-9, delta=1e-12)
        self.assertAlmostEqual(values["bracket"], 100e-9, delta=1e-12)
        self.assertAlmostEqual(values["offset"], -3e-9, delta=1e-12)
        self.assertAlmostEqual(values["gain"], 0.02, delta=1e-6)
        self.assertAlmostEqual(values["reset"], -20e-9, delta=1e-12)
        self.assertAlmostEqual(values["shift"], 5e-9, delta=1e-12)

    def test_core_garbled_fails(self):
        done = self.core("model_core_garbled.txt")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("not a number", done.stderr)

    def test_core_missing_fails(self):
        done = self.core("model_core_no_such.txt")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no table", done.stderr)

    def noise(self, case):
        return tcl(f"puts [noise_rms {{{CASES / case}}}]\n")

    def test_noise_known_answer(self):
        # 1 uV/rtHz over 100 Hz to 10 GHz at 1e5 V/A, the part below 12.5 kHz 64 times.
        done = self.noise("model_noise_known.txt")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(float(done.stdout), 1.0000391e-6, delta=1e-12)

    def test_noise_nan_fails(self):
        done = self.noise("model_noise_nan.txt")
        self.assertNotEqual(done.returncode, 0)

    def test_noise_negative_fails(self):
        done = self.noise("model_noise_negative.txt")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("noise density", done.stderr)

    def test_interpolation_no_extrapolation(self):
        done = tcl("puts [interpolate {-40 105} {1.0 2.0} 32.5]\n")
        self.assertAlmostEqual(float(done.stdout), 1.5)
        done = tcl("puts [interpolate {-40 105} {1.0 2.0} 110]\n")
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
