"""Noise shares on known device terms"""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import noise_shares  # noqa: E402

TERMS = """onoise_total = 5.000000e-04
onoise_total_n.xcsa.xm1.nsg13_hv_pmos = 3.000000e-04
onoise_total_n.xcsa.xm1.nsg13_hv_pmos_idid = 2.900000e-04
onoise_total_n.xcsa.xm1.nsg13_hv_pmos_flicker = 1.000000e-05
onoise_total_n.xcsa.xrf.nr1 = 2.000000e-04
onoise_total_n.xcsa.xrf.nr1_body thermal noise = 2.000000e-04
onoise_total_n.xbias.xr3.nr1 = 1.000000e-04
onoise_total_n.xshaper.xrp.nr1 = 2.000000e-04
onoise_total_n.xshaper.xsk1.xamp.xm4.nsg13_hv_nmos = 1.000000e-04
onoise_total_n.xcore.xm9.nsg13_hv_nmos = 1.000000e-04
onoise_total_riref = 1.000000e-04
"""


class Shares(unittest.TestCase):
    def test_known_terms(self):
        print("noise shares: known terms", flush=True)
        totals = noise_shares.device_terms(TERMS.split("\n"))
        self.assertEqual(len(totals), 7, totals)
        shares = noise_shares.shares(totals)
        whole = 9 + 4 + 1 + 4 + 1 + 1 + 1
        self.assertAlmostEqual(shares["csa_transistors"], 100 * 9 / whole, places=6)
        self.assertAlmostEqual(shares["csa_resistors"], 100 * 4 / whole, places=6)
        self.assertAlmostEqual(shares["bias"], 100 * 1 / whole, places=6)
        self.assertAlmostEqual(shares["shaper_resistors"], 100 * 4 / whole, places=6)
        self.assertAlmostEqual(shares["shaper_transistors"], 100 * 1 / whole, places=6)
        self.assertAlmostEqual(shares["core"], 100 * 1 / whole, places=6)
        self.assertAlmostEqual(shares["other"], 100 * 1 / whole, places=6)
        self.assertAlmostEqual(sum(shares.values()), 100, places=6)

    def test_missing_and_empty_files_fail(self):
        print("noise shares: missing and empty input", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FileNotFoundError):
                noise_shares.main(folder)
            (Path(folder) / "noise_terms.txt").write_text("onoise_total = 1e-4\n")
            self.assertEqual(noise_shares.main(folder), 1)


if __name__ == "__main__":
    unittest.main()
