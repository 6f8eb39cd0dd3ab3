"""Parsing of the logic testbench runner"""

import importlib.util
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_runner", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

GOOD = """model: 23 parameters read from model/params/tt.params
reset test: power-up with CLK stopped and SYNC, TEST, DELAY, QMODE and QCODE floating
unknown_outputs = 0
tester procedure in TEST
FAIL at 7751.5 ns: random frame 3 (DELAY 32, 0.600 pe, SYNC 0.1 ns after CLK, 50 ns wide): HIT 0, expected 1
289 frames decided, 3062 checks, 2 failed
failures = 2
logic bench done
benches/logic_tb.sv:583: $finish called at 1032051500 (1ps)
"""


class Judge(unittest.TestCase):

    def test_known_output(self):
        print("logic runner: known output", flush=True)
        self.assertEqual(logic.judge(GOOD), {"failures": 2, "unknown_outputs": 0})

    def test_missing_figure(self):
        print("logic runner: missing figure", flush=True)
        for name in logic.FIGURES:
            text = "\n".join(line for line in GOOD.split("\n") if not line.startswith(f"{name} ="))
            with self.assertRaises(logic.BenchError, msg=name):
                logic.judge(text)

    def test_garbled_value(self):
        print("logic runner: garbled values", flush=True)
        for garbled in ("failures = 2x", "failures = -1", "failures = ", "failures = nan", "failures = 1.5"):
            with self.assertRaises(logic.BenchError, msg=garbled):
                logic.judge(GOOD.replace("failures = 2", garbled))

    def test_repeated_figure(self):
        print("logic runner: repeated figure", flush=True)
        with self.assertRaises(logic.BenchError):
            logic.judge(GOOD.replace("unknown_outputs = 0", "unknown_outputs = 0\nunknown_outputs = 3"))

    def test_missing_closing_line(self):
        print("logic runner: missing closing line", flush=True)
        with self.assertRaises(logic.BenchError):
            logic.judge(GOOD.replace("logic bench done\n", "logic bench: time-out at 5000000 ns\n"))

    def test_failed_run(self):
        print("logic runner: non-zero exit", flush=True)
        with self.assertRaises(logic.BenchError):
            logic.judge(GOOD, returncode=1)


if __name__ == "__main__":
    unittest.main()
