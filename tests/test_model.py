"""Model extraction and model bench on cases with known answers"""

import re
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import extract  # noqa: E402
import model  # noqa: E402

TYPICAL = ROOT / "model" / "params" / "tt.params"


class PeakError(unittest.TestCase):
    """Magnitude of the model's amplitude error against the transistors'"""

    def test_model_high_and_low(self):
        self.assertAlmostEqual(model.peak_error_pct(0.204, 0.200), 2.0)
        self.assertAlmostEqual(model.peak_error_pct(0.196, 0.200), 2.0)

    def test_factor_of_two(self):
        self.assertAlmostEqual(model.peak_error_pct(0.400, 0.200), 100.0)
        self.assertAlmostEqual(model.peak_error_pct(0.100, 0.200), 50.0)

    def test_transistor_amplitude_not_positive_fails(self):
        with self.assertRaises(model.BenchError):
            model.peak_error_pct(0.2, 0.0)
        with self.assertRaises(model.BenchError):
            model.peak_error_pct(0.2, -0.2)


class ModelRuns(unittest.TestCase):
    """The model in Icarus with good, scaled, missing and garbled parameter files"""

    def setUp(self):
        self.folder_handle = tempfile.TemporaryDirectory()
        self.folder = Path(self.folder_handle.name)
        self.addCleanup(self.folder_handle.cleanup)
        self.lines = TYPICAL.read_text().splitlines()

    def parameters(self, name, lines):
        path = self.folder / name
        path.write_text("\n".join(lines) + "\n")
        return path

    def scaled(self, name, factor):
        lines = []
        for line in self.lines:
            if line.startswith(name + " = "):
                line = f"{name} = {float(line.split('=')[1]) * factor:.9g}"
            lines.append(line)
        return lines

    def amplitudes(self, path):
        frames, _ = model.run_model(self.folder, path, [0.0, 1.0, 5.0], 32)
        return [frame["amplitude_v"] for frame in frames]

    def test_known_gain_error_of_either_sign(self):
        print("running the model at three gains", flush=True)
        nominal = self.amplitudes(TYPICAL)
        self.assertGreater(nominal[1], 0.15)
        for factor in (1.03, 0.97):
            changed = self.amplitudes(self.parameters("scaled.params", self.scaled("charge_gain_v", factor)))
            for charge in (1, 2):
                self.assertAlmostEqual(model.peak_error_pct(changed[charge], nominal[charge]), 3.0, delta=0.02)

    def test_pedestal_moves_the_amplitude(self):
        shifted = []
        for line in self.lines:
            if line.startswith("pk_pedestal_v = "):
                line = f"pk_pedestal_v = {float(line.split('=')[1]) + 0.004:.9g}"
            shifted.append(line)
        nominal = self.amplitudes(TYPICAL)
        changed = self.amplitudes(self.parameters("shifted.params", shifted))
        self.assertAlmostEqual(changed[1] - nominal[1], 0.004, delta=1e-5)

    def test_missing_file_fails(self):
        with self.assertRaises(model.BenchError):
            model.run_model(self.folder, self.folder / "absent.params", [1.0], 32)

    def test_garbled_value_fails(self):
        lines = [line.replace("= ", "= x") if line.startswith("alpha") else line for line in self.lines]
        with self.assertRaises(model.BenchError):
            model.run_model(self.folder, self.parameters("garbled.params", lines), [1.0], 32)

    def test_missing_parameter_fails(self):
        lines = [line for line in self.lines if not line.startswith("biquad2_q")]
        with self.assertRaises(model.BenchError):
            model.run_model(self.folder, self.parameters("short.params", lines), [1.0], 32)

    def test_unknown_or_repeated_parameter_fails(self):
        for extra in ("gain_typo = 1.0", "alpha = 0.9"):
            with self.subTest(extra=extra), self.assertRaises(model.BenchError):
                model.run_model(self.folder, self.parameters("long.params", self.lines + [extra]), [1.0], 32)

    def test_out_of_range_fails(self):
        with self.assertRaises(model.BenchError):
            model.run_model(self.folder, self.parameters("negative.params", self.scaled("csa_decay_s", -1.0)),
                            [1.0], 32)


class ChargeStep(unittest.TestCase):
    """The model's charge threshold step, alpha N I_unit T / C_q, in QTH frames"""

    WINDOW_S = 16 * 25e-9

    def setUp(self):
        self.folder_handle = tempfile.TemporaryDirectory()
        self.folder = Path(self.folder_handle.name)
        self.addCleanup(self.folder_handle.cleanup)
        self.lines = TYPICAL.read_text().splitlines()
        self.values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in self.lines
                       if " = " in line and not line.startswith("#")}

    def parameters(self, name, lines):
        path = self.folder / name
        path.write_text("\n".join(lines) + "\n")
        return path

    def changed(self, name, value):
        return [f"{name} = {value}" if line.startswith(name + " = ") else line for line in self.lines]

    def run_charge(self, path, code, charges=(0.0,)):
        frames, output = model.run_model(self.folder, path, list(charges), 32, [f"+qcode={code}"])
        steps = [float(value) for value in re.findall(r"(?m)^step \d+ step_v = (\S+)$", output)]
        if len(steps) != len(charges):
            raise AssertionError(f"{len(steps)} step lines for {len(charges)} frames")
        return frames, steps

    def expected_step(self, code, unit=None, cap=None):
        unit = self.values["q_unit_a"] if unit is None else unit
        cap = self.values["q_cap_f"] if cap is None else cap
        return self.values["alpha"] * code * unit * self.WINDOW_S / cap

    def test_step_equation(self):
        print("model: charge step at QCODE 15", flush=True)
        _, steps = self.run_charge(TYPICAL, 15)
        self.assertAlmostEqual(steps[0] / self.expected_step(15), 1.0, delta=1e-4)
        self.assertAlmostEqual(steps[0], 0.0599, delta=0.0005)

    def test_step_follows_code(self):
        print("model: charge step at QCODE 0, 5 and 50", flush=True)
        steps = [self.run_charge(TYPICAL, code)[1][0] for code in (0, 5, 50)]
        self.assertEqual(steps[0], 0.0)
        self.assertAlmostEqual(steps[2] / steps[1], 10.0, delta=1e-3)
        self.assertAlmostEqual(steps[1] / self.expected_step(5), 1.0, delta=1e-4)

    def test_step_follows_unit_and_capacitor(self):
        print("model: charge step with the unit current and C_q doubled", flush=True)
        unit = 2 * self.values["q_unit_a"]
        cap = 2 * self.values["q_cap_f"]
        _, doubled = self.run_charge(self.parameters("unit.params", self.changed("q_unit_a", unit)), 15)
        _, halved = self.run_charge(self.parameters("cap.params", self.changed("q_cap_f", cap)), 15)
        self.assertAlmostEqual(doubled[0] / self.expected_step(15), 2.0, delta=2e-4)
        self.assertAlmostEqual(halved[0] / self.expected_step(15), 0.5, delta=1e-4)

    def test_decisions_on_both_sides(self):
        print("model: QTH decisions around 0.3 pe at QCODE 15", flush=True)
        frames, _ = self.run_charge(TYPICAL, 15, (0.25, 0.35, 0.0, 0.6))
        self.assertEqual([frame["hit"] for frame in frames], ["0", "1", "0", "1"])

    def test_threshold_frames_need_no_charge_parameters(self):
        print("model: VTH frames without the charge parameters, and a QTH frame that must fail", flush=True)
        lines = [line for line in self.lines if not line.startswith(("q_unit_a", "q_cap_f"))]
        path = self.parameters("vth.params", lines)
        frames, _ = model.run_model(self.folder, path, [0.0, 1.0], 32)
        self.assertEqual([frame["hit"] for frame in frames], ["0", "1"])
        with self.assertRaises(model.BenchError):
            self.run_charge(path, 15)

    def test_half_pair_fails(self):
        for name in ("q_unit_a", "q_cap_f"):
            lines = [line for line in self.lines if not line.startswith(name)]
            with self.subTest(missing=name), self.assertRaises(model.BenchError):
                model.run_model(self.folder, self.parameters("half.params", lines), [1.0], 32)

    def test_garbled_or_negative_charge_parameter_fails(self):
        for name, value in (("q_unit_a", "x2e-8"), ("q_cap_f", "-2e-12"), ("q_unit_a", "0")):
            with self.subTest(name=name, value=value), self.assertRaises(model.BenchError):
                model.run_model(self.folder, self.parameters("bad.params", self.changed(name, value)), [1.0], 32)


class FrameParsing(unittest.TestCase):
    """Frame lines that the model prints"""

    LINE = ("frame {k} charge_pe = {q:.4f} baseline_v = 1.000000 peak_v = 1.200000 amplitude_v = 0.200000 "
            "hit = 1 top_v = 1.201000 top_time_ns = 890.0")

    def text(self, charges, closing=True):
        lines = [self.LINE.format(k=k + 1, q=q) for k, q in enumerate(charges)]
        return "\n".join(lines + (["frames done"] if closing else [])) + "\n"

    def test_frames_read(self):
        frames = model.parse_model_frames(self.text([0.0, 1.0]), [0.0, 1.0])
        self.assertEqual([frame["amplitude_v"] for frame in frames], [0.2, 0.2])

    def test_missing_closing_line_fails(self):
        with self.assertRaises(model.BenchError):
            model.parse_model_frames(self.text([1.0], closing=False), [1.0])

    def test_garbled_frame_fails(self):
        with self.assertRaises(model.BenchError):
            model.parse_model_frames(self.text([1.0]).replace("0.200000", "0.2x0"), [1.0])

    def test_missing_frame_fails(self):
        with self.assertRaises(model.BenchError):
            model.parse_model_frames(self.text([1.0]), [1.0, 5.0])


class Fits(unittest.TestCase):
    """The fits recover known sections"""

    def setUp(self):
        self.samples = np.arange(0, 4e-6, extract.STEP) + extract.STEP / 2
        self.current = extract.pulse_current(self.samples, 100e-9, 1.0)

    def test_csa_fit(self):
        truth = [0.1, 1.2e-6, 40e-9]
        signal = extract.csa_response(*truth, self.current)
        found, rms = extract.fit(lambda p: extract.csa_response(*p, self.current) - signal, [0.09, 1.5e-6, 30e-9])
        for value, expected in zip(found, truth):
            self.assertAlmostEqual(value / expected, 1.0, delta=1e-3)
        self.assertLess(rms, 1e-6)

    def test_shaper_fit(self):
        csa = extract.csa_response(0.1, 1.5e-6, 30e-9, self.current)
        truth = [1.5e-6, 220e-9, 6e6, 0.75, 8e6, 0.45, 230e-9, 8.0]
        signal = extract.shaper_response(*truth, csa)
        start = [1.5e-6, 200e-9, 1 / 150e-9, 0.7, 1 / 180e-9, 0.9, 60e-9, 10.0]
        found, rms = extract.fit(lambda p: extract.shaper_response(*p, csa) - signal, start)
        self.assertLess(rms, 1e-3 * signal.max())
        self.assertAlmostEqual(extract.shaper_response(*found, csa).max() / signal.max(), 1.0, delta=1e-3)


class CoreValues(unittest.TestCase):
    """Comparator offset left over once the holds and alpha are counted"""

    LOG = """az_pedestal_v = -3.0e-03
threshold_pedestal_v = -2.0e-05
alpha = 0.94
az_drift_v_s = -20
pk_pedestal_v = -2.0e-03
pk_drift_v_s = -500
trip_step_v = {trip}
vth_trip_level = 0.0635
az_hold_to_strobe_s = 8.5e-07
pk_hold_to_strobe_s = 5.0e-08
"""

    def offset(self, trip):
        return extract.core_values(self.LOG.format(trip=trip))["comparator_offset_v"]

    def test_offset_of_either_sign(self):
        balanced = 0.94 * 0.0635 - 3.0e-3 - 2.0e-5 - 20 * 8.5e-7 + 2.0e-3 + 500 * 5.0e-8
        self.assertAlmostEqual(self.offset(balanced), 0.0, places=9)
        self.assertAlmostEqual(self.offset(balanced + 0.002), 0.002, places=9)
        self.assertAlmostEqual(self.offset(balanced - 0.002), -0.002, places=9)

    def test_missing_value_fails(self):
        with self.assertRaises(extract.ExtractionError):
            extract.core_values(self.LOG.format(trip=0.06).replace("alpha = 0.94\n", ""))

    def test_garbled_value_fails(self):
        for text in ("0.06.1", "nan"):
            with self.subTest(text=text), self.assertRaises(extract.ExtractionError):
                extract.core_values(self.LOG.format(trip=text))


class Tables(unittest.TestCase):
    """Transient tables that the block runs write"""

    def test_missing_or_short_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "chain.txt"
            with self.assertRaises(extract.ExtractionError):
                extract.read_table(path, 4)
            path.write_text("time a b c\n" + "".join(f"{k} 1 2 3\n" for k in range(10)))
            with self.assertRaises(extract.ExtractionError):
                extract.read_table(path, 4)
            path.write_text("time a b\n" + "".join(f"{k} 1 2\n" for k in range(200)))
            with self.assertRaises(extract.ExtractionError):
                extract.read_table(path, 4)


if __name__ == "__main__":
    unittest.main()
