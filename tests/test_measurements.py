"""Measurement snippets of the testbenches on signals with known answers"""

import math
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MEASURE = ROOT / "benches" / "measure"
VALUE = re.compile(r"^\s*(?:[a-z]+\d*\.)?([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)
ERROR = re.compile(r"(?im)^\s*(error|.*failed!)")


def snippet(name):
    """A snippet with its own .include lines read in, as the sign-off tool reads a deck."""
    text = (MEASURE / f"{name}.control").read_text()
    return re.sub(r"(?m)^\.include (\S+)$", lambda match: (ROOT / match[1]).read_text(), text)


def run(deck):
    """Run a deck in a fresh folder; return (values, output)."""
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
        (Path(folder) / "deck.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    values = {}
    for name, text in VALUE.findall(output):
        try:
            values[name.lower()] = float(text)
        except ValueError:
            pass
    return values, output


def pulse(start, end, low, high, edge=1e-9):
    """PWL points of one pulse from low to high between start and end."""
    return [(start, low), (start + edge, high), (end, high), (end + edge, low)]


def pwl(points, final):
    points = sorted(points)
    text = " ".join(f"{time:.6e} {level:.6e}" for time, level in points)
    return f"pwl(0 {points[0][1]:.6e} {text} {final:.6e} {points[-1][1]:.6e})"


def gaussian(name, node, center, base, height, width=200e-9):
    return f"b{name} {node} 0 v = {base} + {height} * exp(-((time - {center}) / {width}) ^ 2)\nr{name} {node} 0 1meg\n"


def frame_phases(sync_first, frames, peak_cycle=36, latency=2.7, period=25e-9, spacing=4e-6):
    """PWL levels of az_track, pk_track and cmp_strobe for frames SYNC at sync_first + spacing k."""
    az, pk, strobe = [], [], []
    for frame in frames:
        start = sync_first + spacing * frame + latency * period
        az += pulse(start, start + (peak_cycle + 6) * period, 1.2, 0.0)
        pk += pulse(start + peak_cycle * period, start + (peak_cycle + 6) * period, 1.2, 0.0)
        strobe += pulse(start + (peak_cycle + 2) * period, start + (peak_cycle + 5) * period, 0.0, 1.2)
    return az, pk, strobe


class TesterProcedure(unittest.TestCase):
    """DELAY = round((t_peak - t_probe) / 25 ns) - L, clamped to 0..63, and TEST released"""

    def code(self, peak_after_sync, probe_delay="10n"):
        deck = f"""tester procedure on a known probe peak
.param sync_first=507n probe_delay={probe_delay} sync_latency=3 tester_from=0.9u tester_to=2.3u dvdd=1.2
.csparam sync_first={{sync_first}} probe_delay={{probe_delay}} sync_latency={{sync_latency}}
.csparam tester_from={{tester_from}} tester_to={{tester_to}} logic_supply={{dvdd}}
{gaussian("probe", "PROBE", 507e-9 + peak_after_sync, 1.0, 0.4)}
""" + "".join(f"vdelay{bit} delay{bit} 0 dc 0\nrdelay{bit} delay{bit} 0 1k\n" for bit in range(6)) + f"""vtest test 0 dc 1.2
rtest test 0 1k
.control
stop when time > $&tester_to
tran 1n 3u
{snippet("tester")}
delete all
resume
""" + "".join(f"meas tran level{bit} find v(delay{bit}) at=2.9u\n" for bit in range(6)) + """meas tran test_level find v(test) at=2.9u
.endc
.end
"""
        values, output = run(deck)
        self.assertIn("delay_code", values, output)
        bits = sum((values[f"level{bit}"] > 0.6) << bit for bit in range(6))
        self.assertEqual(bits, values["delay_code"], "pins disagree with the printed code")
        self.assertLess(values["test_level"], 0.1, "TEST not released")
        return values["delay_code"]

    def test_code_of_a_typical_peak(self):
        print("tester procedure: typical peak", flush=True)
        self.assertEqual(self.code(1.05e-6), 39)

    def test_rounding_and_probe_delay_sign(self):
        print("tester procedure: probe delay subtracted", flush=True)
        self.assertEqual(self.code(1.0375e-6), 38)
        self.assertEqual(self.code(1.0375e-6, "-10n"), 39)

    def test_clamped_at_63(self):
        print("tester procedure: clamp", flush=True)
        self.assertEqual(self.code(1.74e-6), 63)


class PhasedTesterProcedure(unittest.TestCase):
    """Peak cycle of the phase sources: the timed code, no earlier than cycle 4, or cycle 19 in QTH mode"""

    def peak(self, peak_after_sync, qmode):
        deck = f"""tester procedure of the phase sources on a known probe peak
.param sync_first=507n probe_delay=10n sync_latency=3 tester_from=0.9u tester_to=2.3u dvdd=1.2
.param peak_cycle=36 test_mode=1 qmode={qmode}
.csparam sync_first={{sync_first}} probe_delay={{probe_delay}} sync_latency={{sync_latency}}
.csparam tester_from={{tester_from}} tester_to={{tester_to}} qmode={{qmode}}
{gaussian("probe", "PROBE", 507e-9 + peak_after_sync, 1.0, 0.4)}
vcycle cycle 0 dc {{peak_cycle}}
rcycle cycle 0 1k
vtest test 0 dc {{test_mode}}
rtest test 0 1k
.control
tran 1n 3u
{snippet("normal_frames")}
reset
op
print v(cycle) v(test)
.endc
.end
"""
        values, output = run(deck)
        self.assertIn("v(cycle)", output, output)
        cycle = float(re.search(r"v\(cycle\) = (\S+)", output)[1])
        test = float(re.search(r"v\(test\) = (\S+)", output)[1])
        self.assertEqual(test, 0.0, "TEST not released")
        return cycle

    def test_timed_code_in_vth_mode(self):
        print("phased tester procedure: VTH mode keeps the timed code", flush=True)
        self.assertEqual(self.peak(1.05e-6, 0), 39)

    def test_early_peak_in_qth_mode(self):
        print("phased tester procedure: QTH mode holds no earlier than cycle 19", flush=True)
        self.assertEqual(self.peak(0.5e-6, 1), 19)
        self.assertEqual(self.peak(1.05e-6, 1), 39)

    def test_missing_mode_fails(self):
        print("phased tester procedure: a deck without qmode fails", flush=True)
        deck_values, output = run(f"""no mode
.param sync_first=507n probe_delay=10n sync_latency=3 tester_from=0.9u tester_to=2.3u peak_cycle=36 test_mode=1
.csparam sync_first={{sync_first}} probe_delay={{probe_delay}} sync_latency={{sync_latency}}
.csparam tester_from={{tester_from}} tester_to={{tester_to}}
{gaussian("probe", "PROBE", 507e-9 + 1.05e-6, 1.0, 0.4)}
.control
tran 1n 3u
{snippet("normal_frames")}
print peak
.endc
.end
""")
        self.assertRegex(output, ERROR, "a missing mode gave no error")


class HeldValues(unittest.TestCase):
    """Baseline 20 ns after the AZ hold, peak at the strobe rise"""

    def test_held_amplitude(self):
        print("held values: known frame", flush=True)
        az, pk, strobe = frame_phases(0.507e-6, [1])
        start = 0.507e-6 + 4e-6 + 2.7 * 25e-9
        base = [(0, 1.0), (start + 10e-9, 1.0), (start + 12e-9, 1.004), (start + 40e-9, 1.004), (start + 45e-9, 1.07)]
        peak = [(0, 1.0), (start + 0.5e-6, 1.0), (start + 0.9e-6, 1.55), (start + 36 * 25e-9, 1.6), (6e-6, 1.6)]
        deck = f"""held values on known phases
.param dvdd=1.2
.csparam logic_supply={{dvdd}}
.subckt fake
vaz az_track 0 {pwl(az, 9e-6)}
vstb cmp_strobe 0 {pwl(strobe, 9e-6)}
vpk hold_pk 0 {pwl(peak, 9e-6)}
xcore core
.ends
.subckt core
vbase az_top 0 {pwl(base, 9e-6)}
.ends
xdut fake
.control
tran 1n 8u
let half = logic_supply / 2
let frame_start = 4.5u
{snippet("held")}
print held_base held_peak held_amplitude
.endc
.end
"""
        values, output = run(deck)
        self.assertAlmostEqual(values.get("held_base", math.nan), 1.004, places=4, msg=output)
        self.assertAlmostEqual(values["held_peak"], 1.6, places=4)
        self.assertAlmostEqual(values["held_amplitude"], 0.596, places=4)


class ProbeComparison(unittest.TestCase):
    """Peak error and peak time error are magnitudes, each peak from its own baseline"""

    def compare(self, gain, lag, offset=0.05):
        deck = f"""probe against shaper
.param sync_first=507n tester_from=0.9u tester_to=2.3u
.csparam sync_first={{sync_first}} tester_from={{tester_from}} tester_to={{tester_to}}
.subckt fake
{gaussian("shaper", "sh", 1.55e-6, 1.0, 0.4)}.ends
xdut fake
{gaussian("probe", "PROBE", 1.55e-6 + lag, 1.0 + offset, 0.4 * gain)}
.control
tran 1n 2.4u
{snippet("compare_probe")}
.endc
.end
"""
        return run(deck)

    def test_probe_high_and_late(self):
        print("probe comparison: 2% high, 12 ns late", flush=True)
        values, output = self.compare(1.02, 12e-9)
        self.assertAlmostEqual(values.get("peak_error_pct", math.nan), 2.0, delta=0.02, msg=output)
        self.assertAlmostEqual(values["peak_time_error_ns"], 12.0, delta=1.0)
        self.assertAlmostEqual(values["probe_lag_ns"], 12.0, delta=1.0)

    def test_probe_low_and_early(self):
        print("probe comparison: 3% low, 20 ns early", flush=True)
        values, output = self.compare(0.97, -20e-9, offset=-0.03)
        self.assertAlmostEqual(values.get("peak_error_pct", math.nan), 3.0, delta=0.02, msg=output)
        self.assertAlmostEqual(values["peak_time_error_ns"], 20.0, delta=1.0)
        self.assertAlmostEqual(values["probe_lag_ns"], -20.0, delta=1.0)

    def test_missing_probe_node_fails(self):
        print("probe comparison: missing node", flush=True)
        deck = f"""probe node missing
.param sync_first=507n tester_from=0.9u tester_to=2.3u
.csparam sync_first={{sync_first}} tester_from={{tester_from}} tester_to={{tester_to}}
.subckt fake
{gaussian("shaper", "sh", 1.55e-6, 1.0, 0.4)}.ends
xdut fake
.control
tran 1n 2.4u
{snippet("compare_probe")}
.endc
.end
"""
        values, output = run(deck)
        self.assertTrue(ERROR.search(output), "a missing probe node gave no error")


class Linearity(unittest.TestCase):
    """Least-squares line over six amplitudes, largest deviation in % of the 5 pe span"""

    @staticmethod
    def expected(amplitudes):
        charges = range(6)
        count = 6
        sum_q, sum_a = sum(charges), sum(amplitudes)
        sum_qq = sum(q * q for q in charges)
        sum_qa = sum(q * a for q, a in zip(charges, amplitudes))
        slope = (count * sum_qa - sum_q * sum_a) / (count * sum_qq - sum_q * sum_q)
        offset = (sum_a - slope * sum_q) / count
        return 100 * max(abs(a - slope * q - offset) for q, a in zip(charges, amplitudes)) / (5 * slope), slope

    def fit(self, amplitudes):
        lines = "".join(f"let amplitude[{step}] = {value}\nlet charge[{step}] = {step}\n" for step, value in enumerate(amplitudes))
        deck = f"""linearity fit
v1 a 0 1
r1 a 0 1
.control
op
let amplitude = vector(6)
let charge = vector(6)
{lines}{snippet("fit_inl")}
.endc
.end
"""
        return run(deck)

    def check(self, amplitudes):
        values, output = self.fit(amplitudes)
        inl, slope = self.expected(amplitudes)
        self.assertAlmostEqual(values.get("inl_pct", math.nan), inl, places=4, msg=output)
        self.assertAlmostEqual(values["gain_mv_per_pe"], 1000 * slope, places=3)
        return inl

    def test_straight_line(self):
        print("linearity: straight line", flush=True)
        self.assertLess(self.check([0.003 + 0.2 * q for q in range(6)]), 1e-6)

    def test_bent_high_and_low(self):
        print("linearity: deviations of either sign", flush=True)
        high = self.check([0.2 * q + (0.01 if q == 3 else 0) for q in range(6)])
        low = self.check([0.2 * q - (0.02 if q == 1 else 0) for q in range(6)])
        self.assertGreater(high, 0.5)
        self.assertGreater(low, high)

    def test_compressed_top(self):
        print("linearity: compressed top", flush=True)
        self.assertGreater(self.check([0.2 * q - 0.004 * q * q for q in range(6)]), 1.0)


class FrameJudgement(unittest.TestCase):
    """A frame is wrong when HIT disagrees with the charge or no strobe occurs"""

    frames_charges = [0, 0.15, 0.45, 1, 5, 0, 0.2, 0.6]
    overload_charges = [20, 0.45, 0.15, 50, 0.45, 0.15, 100, 0.45, 0.15]
    pileup_charges = [0, 0.33, 5, 0.33, 5, 0.25, 20, 0.33, 20, 0.25, 100, 0.33]

    def deck(self, charges, hits, strobed, hit_node="HIT", compose=True, pulsed=None, period=4e-6):
        sync_first = 0.507e-6
        pulsed = [True] * len(charges) if pulsed is None else pulsed
        anode = "".join(
            f"iin{frame} anode 0 pulse(0 1u {sync_first + period * (frame + 1) + 20e-9:.6e} 1n 1n 4n 1)\n"
            for frame, on in enumerate(pulsed) if on)
        az, pk, strobe = frame_phases(sync_first, [frame + 1 for frame, on in enumerate(strobed) if on], spacing=period)
        hit = [(0, 0.0)]
        for frame, level in enumerate(hits):
            change = sync_first + period * (frame + 1) + 1.1e-6
            hit += [(change, hit[-1][1]), (change + 1e-9, 1.2 * level)]
        stop = sync_first + period * (len(charges) + 1)
        listed = f"compose charges values {' '.join(str(charge) for charge in charges)}\n" if compose else ""
        return f"""frame judgement
.param sync_first=507n dvdd=1.2 threshold_pe=0.3 lead=20n
.csparam sync_first={{sync_first}} logic_supply={{dvdd}} threshold_pe={{threshold_pe}} pulse_lead={{lead}}
.csparam sync_period={period:.6e}
.subckt fake
vstb cmp_strobe 0 {pwl(strobe + [(0, 0.0)], stop + 1e-6)}
.ends
xdut fake
vhit {hit_node} 0 {pwl(hit, stop + 1e-6)}
{anode}ranode anode 0 1k
.control
tran 2n {stop:.6e}
{listed}{snippet("judge_frames")}
.endc
.end
"""

    def judge(self, hits, strobed, charges=None, period=4e-6):
        values, output = run(self.deck(charges or self.frames_charges, hits, strobed, period=period))
        self.assertIn("wrong_decisions", values, output)
        return values["wrong_decisions"]

    def test_all_right(self):
        print("frame judgement: all right", flush=True)
        self.assertEqual(self.judge([0, 0, 1, 1, 1, 0, 0, 1], [True] * 8), 0)

    def test_wrong_hits(self):
        print("frame judgement: one false hit, one missed hit", flush=True)
        self.assertEqual(self.judge([0, 1, 1, 1, 1, 0, 0, 1], [True] * 8), 1)
        self.assertEqual(self.judge([0, 0, 1, 1, 1, 0, 0, 0], [True] * 8), 1)

    def test_missing_strobe(self):
        print("frame judgement: no decision in frame 6", flush=True)
        self.assertEqual(self.judge([0, 0, 1, 1, 1, 0, 0, 1], [True] * 5 + [False] + [True] * 2), 1)

    def test_overload_frames_right(self):
        print("frame judgement: nine overload frames, all right", flush=True)
        self.assertEqual(self.judge([1, 1, 0] * 3, [True] * 9, self.overload_charges), 0)

    def test_overload_frames_wrong_in_both_orders(self):
        print("frame judgement: blinded frames early and late", flush=True)
        early = self.judge([1, 0, 0, 1, 1, 0, 1, 1, 0], [True] * 9, self.overload_charges)
        late = self.judge([1, 1, 0, 1, 1, 0, 1, 0, 1], [True] * 9, self.overload_charges)
        self.assertEqual(early, 1)
        self.assertEqual(late, 2)

    def test_overload_frame_without_hit_or_strobe(self):
        print("frame judgement: overload frame missed, last frame undecided", flush=True)
        hits = [0, 1, 0, 1, 1, 0, 1, 1, 0]
        self.assertEqual(self.judge(hits, [True] * 8 + [False], self.overload_charges), 2)

    def test_pileup_frames_at_the_shortest_period(self):
        print("frame judgement: pile-up frames 3.75 us apart, right and with one miss", flush=True)
        right = [0, 1, 1, 1, 1, 0, 1, 1, 1, 0, 1, 1]
        missed = right[:7] + [0] + right[8:]
        self.assertEqual(self.judge(right, [True] * 12, self.pileup_charges, period=3.75e-6), 0)
        self.assertEqual(self.judge(missed, [True] * 12, self.pileup_charges, period=3.75e-6), 1)

    def test_missing_hit_node_fails(self):
        print("frame judgement: missing HIT node", flush=True)
        deck = self.deck(self.frames_charges, [0] * 8, [True] * 8, hit_node="NOHIT")
        values, output = run(deck)
        self.assertNotIn("wrong_decisions", values, output)
        self.assertTrue(ERROR.search(output), "a missing HIT node gave no error")

    def test_unresolved_pulse_fails(self):
        print("frame judgement: anode pulse of frame 4 stepped over", flush=True)
        pulsed = [True] * 3 + [False] + [True] * 4
        values, output = run(self.deck(self.frames_charges, [0, 0, 1, 1, 1, 0, 0, 1], [True] * 8, pulsed=pulsed))
        self.assertNotIn("wrong_decisions", values, output)
        self.assertIn("1 anode pulses unresolved", output)

    def test_missing_charges_fails(self):
        print("frame judgement: no charges listed", flush=True)
        values, output = run(self.deck(self.frames_charges, [0] * 8, [True] * 8, compose=False))
        self.assertNotIn("wrong_decisions", values, output)
        self.assertTrue(ERROR.search(output), "a missing charge list gave no error")


class VblMovement(unittest.TestCase):
    """Largest VBL excursion of either sign between the two holds, and its image at SH"""

    def movement(self, bump):
        sync_first = 0.507e-6
        az, pk, strobe = frame_phases(sync_first, [5])
        hold = sync_first + 20e-6 + 2.7 * 25e-9
        vbl = [(0, 1.0), (hold + 0.3e-6, 1.0), (hold + 0.5e-6, 1.0 + bump), (hold + 0.6e-6, 1.0), (hold + 2e-6, 1.0 + 3 * bump)]
        deck = f"""vbl movement
.param sync_first=507n dvdd=1.2 last_stage_gain=9
.csparam sync_first={{sync_first}} logic_supply={{dvdd}} last_stage_gain={{last_stage_gain}}
.subckt fake
vaz az_track 0 {pwl(az, 30e-6)}
vpk pk_track 0 {pwl(pk, 30e-6)}
vvbl vbl 0 {pwl(vbl, 30e-6)}
vsh sh 0 dc 1.02
.ends
xdut fake
.control
tran 2n 26u
let big_start = sync_first + 20u
{snippet("vbl_movement")}
.endc
.end
"""
        values, output = run(deck)
        self.assertIn("vbl_move_mv", values, output)
        self.assertAlmostEqual(values["baseline_v"], 1.02, places=4)
        return values["vbl_move_mv"], values["vbl_at_sh_mv"]

    def test_rise_and_dip(self):
        print("vbl movement: rise and dip", flush=True)
        rise, rise_at_sh = self.movement(0.5e-3)
        dip, _ = self.movement(-0.7e-3)
        self.assertAlmostEqual(rise, 0.5, delta=0.01)
        self.assertAlmostEqual(rise_at_sh, 4.0, delta=0.08)
        self.assertAlmostEqual(dip, 0.7, delta=0.01)


class ThresholdShift(unittest.TestCase):
    """Margin over the held baseline plus threshold of one frame against a settled frame, in pe of the held gain"""

    spacing = 3.75e-6

    def deck(self, settled, shifted, gain_amplitude=1.0, strobed=(1, 2, 3)):
        sync_first = 0.507e-6
        az, pk, strobe = frame_phases(sync_first, list(strobed), spacing=self.spacing)
        levels = {1: settled, 2: (1.0, 1.0 + gain_amplitude), 3: shifted}
        plate, peak = [(0, 1.0)], [(0, 1.0)]
        for frame, (plate_level, peak_level) in levels.items():
            start = sync_first + self.spacing * frame
            plate += [(start, plate[-1][1]), (start + 1e-9, plate_level)]
            peak += [(start, peak[-1][1]), (start + 1e-9, peak_level)]
        stop = sync_first + self.spacing * 4.5
        return f"""threshold shift on known holds
.param dvdd=1.2 sync_first=507n spacing={self.spacing}
.csparam logic_supply={{dvdd}} gain_charge=5
.csparam settled_start={{sync_first + spacing}} gain_start={{sync_first + 2 * spacing}}
.csparam shifted_start={{sync_first + 3 * spacing}}
.subckt fake
vaz az_track 0 {pwl(az, stop)}
vstb cmp_strobe 0 {pwl(strobe + [(0, 0.0)], stop)}
vpk hold_pk 0 {pwl(peak, stop)}
xcore core
.ends
.subckt core
vplate az_top 0 {pwl(plate, stop)}
.ends
xdut fake
.control
tran 2n {stop:.6e}
set shift_name = shift_after_test_pe
{snippet("threshold_shift")}
.endc
.end
"""

    def shift(self, settled, shifted, gain_amplitude=1.0):
        values, output = run(self.deck(settled, shifted, gain_amplitude))
        self.assertIn("shift_after_test_pe", values, output)
        return values["shift_after_test_pe"]

    def test_frame_read_low_and_high(self):
        print("threshold shift: 0.02 pe low, then 0.05 pe high", flush=True)
        self.assertAlmostEqual(self.shift((1.06, 1.07), (1.064, 1.070)), -0.02, delta=1e-4)
        self.assertAlmostEqual(self.shift((1.064, 1.070), (1.06, 1.076)), 0.05, delta=1e-4)

    def test_gain_from_the_large_frame(self):
        print("threshold shift: gain halved doubles the shift", flush=True)
        self.assertAlmostEqual(self.shift((1.06, 1.07), (1.064, 1.070), gain_amplitude=0.5), -0.04, delta=2e-4)

    def test_shifted_frame_without_strobe_fails(self):
        print("threshold shift: no strobe in the shifted frame", flush=True)
        values, output = run(self.deck((1.06, 1.07), (1.064, 1.070), strobed=(1, 2)))
        self.assertNotIn("shift_after_test_pe", values, output)
        self.assertTrue(ERROR.search(output), "a frame without a strobe gave no error")

    def test_missing_gain_frame_fails(self):
        print("threshold shift: no gain frame", flush=True)
        values, output = run(self.deck((1.06, 1.07), (1.064, 1.070), strobed=(1, 3)))
        self.assertNotIn("shift_after_test_pe", values, output)
        self.assertTrue(ERROR.search(output), "a missing gain frame gave no error")


class LowPass(unittest.TestCase):
    """Time constant of each reference low-pass from its corner, ten of the slower printed"""

    def deck(self, vcm_tau, vblref_tau, vcm_node="vcm"):
        return f"""two known low-passes
.subckt bias
vref vref 0 dc 1 ac 1
.ends
.subckt fake
xbias bias
rvcm xbias.vref {vcm_node} 1meg
cvcm {vcm_node} 0 {vcm_tau / 1e6}
rvblref xbias.vref vblref 1meg
cvblref vblref 0 {vblref_tau / 1e6}
.ends
xdut fake
.control
ac dec 100 10 100k
{snippet("low_pass")}
.endc
.end
"""

    def measure(self, vcm_tau, vblref_tau):
        values, output = run(self.deck(vcm_tau, vblref_tau))
        self.assertIn("ten_tau_us", values, output)
        return values

    def test_known_filters_in_both_orders(self):
        print("low-pass: 60 and 83 us, both orders", flush=True)
        first = self.measure(60e-6, 83e-6)
        second = self.measure(83e-6, 60e-6)
        self.assertAlmostEqual(first["vcm_tau_us"], 60.0, delta=0.3)
        self.assertAlmostEqual(first["vblref_tau_us"], 83.0, delta=0.4)
        self.assertAlmostEqual(first["ten_tau_us"], 830.0, delta=4)
        self.assertAlmostEqual(second["vcm_tau_us"], 83.0, delta=0.4)
        self.assertAlmostEqual(second["ten_tau_us"], 830.0, delta=4)

    def test_missing_filter_node_fails(self):
        print("low-pass: missing VCM node", flush=True)
        values, output = run(self.deck(60e-6, 83e-6, vcm_node="vcm_elsewhere"))
        self.assertNotIn("ten_tau_us", values, output)
        self.assertTrue(ERROR.search(output), "a missing VCM node gave no error")

    def test_corner_outside_the_sweep_fails(self):
        print("low-pass: corner below the sweep", flush=True)
        values, output = run(self.deck(60e-6, 0.1))
        self.assertNotIn("ten_tau_us", values, output)
        self.assertTrue(ERROR.search(output), "a corner outside the sweep gave no error")


class LoopGain(unittest.TestCase):
    """Tian's probe on a three-pole loop whose margins are known in closed form"""

    @staticmethod
    def expected(gain, first, second, third):
        count = 200001
        best_unity, best_phase = None, None
        for index in range(count):
            frequency = 10 ** (1 + 9 * index / (count - 1))
            value = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second) * (1 + 1j * frequency / third))
            phase = -sum(math.degrees(math.atan(frequency / pole)) for pole in (first, second, third))
            if best_unity is None and abs(value) < 1:
                best_unity = 180 + phase
            if best_phase is None and phase < -180:
                best_phase = -20 * math.log10(abs(value))
        return best_unity, best_phase

    def margins(self, gain, first, second, third):
        deck = f"""loop gain of a known loop
vin inp 0 dc 0
e1 x 0 inp fb_one {gain}
r1 x y 1k
c1 y 0 {1 / (2 * math.pi * 1e3 * first)}
e2 z 0 y 0 1
r2 z y2 1k
c2 y2 0 {1 / (2 * math.pi * 1e3 * second)}
e3 driver 0 y2 0 1
rout driver out_one 100
cload fb_one 0 {1 / (2 * math.pi * 100 * third)}
vprobe_one fb_one out_one dc 0 ac 1
iprobe_one 0 out_one dc 0 ac 0
.control
ac dec 50 10 10g
alter vprobe_one acmag=0
alter iprobe_one acmag=1
ac dec 50 10 10g
set loop = one
{snippet("loop_gain")}
.endc
.end
"""
        values, output = run(deck)
        self.assertIn("phase_margin_deg", values, output)
        return values["phase_margin_deg"], values["gain_margin_db"]

    def test_comfortable_loop(self):
        print("loop gain: comfortable loop", flush=True)
        phase, gain = self.margins(1000, 1e3, 10e6, 1.59e9)
        expected_phase, expected_gain = self.expected(1000, 1e3, 10e6, 1.59e9)
        self.assertAlmostEqual(phase, expected_phase, delta=0.5)
        self.assertAlmostEqual(gain, expected_gain, delta=0.5)

    def test_marginal_loop(self):
        print("loop gain: marginal loop", flush=True)
        phase, gain = self.margins(10000, 1e3, 3e6, 30e6)
        expected_phase, expected_gain = self.expected(10000, 1e3, 3e6, 30e6)
        self.assertLess(phase, 40)
        self.assertAlmostEqual(phase, expected_phase, delta=0.5)
        self.assertAlmostEqual(gain, expected_gain, delta=0.5)


class CoreTrip(unittest.TestCase):
    """Trip step at SH by bisection against its ideal 60 mV, in pe at 200 mV/pe, and alpha at th_sel"""

    def trip(self, trip_level, alpha, decision="dec"):
        deck = f"""core trip on a known comparator
.param dvdd=1.2 threshold_pe=0.3 gain_at_hold=0.2 sh_baseline=0.97 step_cycle=4
.param peak_cycle=36 phase_first=1u frame_period=1.5u search_low=0.02 search_high=0.1 bisection_steps=8
.csparam threshold_pe={{threshold_pe}} gain_at_hold={{gain_at_hold}} logic_supply={{dvdd}}
.csparam sh_baseline={{sh_baseline}} step_cycle={{step_cycle}} peak_cycle={{peak_cycle}}
.csparam phase_first={{phase_first}} frame_period={{frame_period}}
.csparam search_low={{search_low}} search_high={{search_high}} bisection_steps={{bisection_steps}}
vsh SH 0 pulse(0.97 0.97 1 20n 20n 1n 2)
vvth VTH 0 dc 0.0626
bdec {decision} 0 v = 1.2 * (v(SH) - 0.97 > {trip_level} ? 1 : 0)
rdec {decision} 0 1meg
.subckt core VTH
vselect select 0 pulse(0 1 {{phase_first + 68.5n + 27n}} 2n 2n 1 2)
btop az_top 0 v = 0.967 + {alpha} * v(VTH) * v(select)
.ends
xcore VTH core
.control
let run_end = phase_first + frame_period * bisection_steps
stop when time > 0.1u
tran 10n $&run_end
{snippet("core_trip")}
.endc
.end
"""
        return run(deck)

    def test_high_trip(self):
        print("core trip: 70 mV trip, alpha 0.95", flush=True)
        values, output = self.trip(0.070, 0.95)
        self.assertAlmostEqual(values.get("threshold_error_pe", math.nan), 0.05, delta=0.002, msg=output)
        self.assertAlmostEqual(values["alpha"], 0.95, delta=0.001)

    def test_low_trip(self):
        print("core trip: 45 mV trip, alpha 0.90", flush=True)
        values, output = self.trip(0.045, 0.90)
        self.assertAlmostEqual(values.get("threshold_error_pe", math.nan), -0.075, delta=0.002, msg=output)
        self.assertAlmostEqual(values["alpha"], 0.90, delta=0.001)

    def test_missing_decision_fails(self):
        print("core trip: no decision node", flush=True)
        values, output = self.trip(0.070, 0.95, decision="other")
        self.assertRegex(output, ERROR)


class ChargeStepHeld(unittest.TestCase):
    """Step of one frame from cycle 0 to the strobe, its spread after settle_cycle and its creep after creep_cycle"""

    def held(self, step, creep, node="OUT"):
        cycle = 25e-9
        zero = 1e-6
        points = [(0, 1.0), (zero + 2 * cycle, 1.0), (zero + 18 * cycle, 1.0 + step + 0.004),
                  (zero + 19 * cycle, 1.0 + step - 0.003), (zero + 21 * cycle, 1.0 + step + 0.0004),
                  (zero + 30 * cycle, 1.0 + step), (zero + 48 * cycle, 1.0 + step + creep)]
        deck = f"""held charge step
.param cycle=25n settle_cycle=21 creep_cycle=30 strobe_cycle=48
.csparam cycle={{cycle}} settle_cycle={{settle_cycle}} creep_cycle={{creep_cycle}} strobe_cycle={{strobe_cycle}}
vout {node} 0 {pwl(points, 3e-6)}
rout {node} 0 1meg
.control
tran 1n 3u
let frame_zero = 1u
{snippet("qth_held")}
print held_step held_flatness held_creep
.endc
.end
"""
        return run(deck)

    def test_rising_step_with_creep(self):
        print("charge step held: rising step, 50 uV of creep", flush=True)
        values, output = self.held(0.2, 50e-6)
        self.assertAlmostEqual(values.get("held_step", math.nan), 0.20005, delta=2e-6, msg=output)
        self.assertAlmostEqual(values["held_flatness"], 400e-6, delta=2e-6)
        self.assertAlmostEqual(values["held_creep"], 50e-6, delta=2e-6)

    def test_falling_step_keeps_its_sign(self):
        print("charge step held: falling step, creep down", flush=True)
        values, output = self.held(-0.1, -800e-6)
        self.assertAlmostEqual(values.get("held_step", math.nan), -0.1008, delta=2e-6, msg=output)
        self.assertAlmostEqual(values["held_flatness"], 1200e-6, delta=2e-6)
        self.assertAlmostEqual(values["held_creep"], 800e-6, delta=2e-6)

    def test_missing_output_fails(self):
        print("charge step held: no OUT node", flush=True)
        values, output = self.held(0.2, 0.0, node="other")
        self.assertRegex(output, ERROR)


class ChargeSteps(unittest.TestCase):
    """Unit from code 63, worst ratio error of the codes from 15 up, unit against its design value"""

    def steps(self, steps, codes=(0, 5, 15, 50, 63), cq_ratio=1.0, design=4.0):
        lines = "".join(f"let code[{index}] = {code}\n" for index, code in enumerate(codes))
        lines += "".join(f"let step_mv[{index}] = {step}\n" for index, step in enumerate(steps))
        deck = f"""charge steps
v1 a 0 1
r1 a 0 1
.control
op
let code = vector({len(codes)})
let step_mv = vector({len(steps)})
{lines}let cq_ratio = {cq_ratio}
let unit_design_mv = {design}
let linearity_from = 15
{snippet("qth_steps")}
.endc
.end
"""
        return run(deck)

    @staticmethod
    def line(errors, pedestal=0.2, unit=4.0):
        codes = (0, 5, 15, 50, 63)
        return [pedestal + unit * code * (1 + errors.get(code, 0.0) / 100) for code in codes]

    def test_straight_line(self):
        print("charge steps: straight line with a pedestal", flush=True)
        values, output = self.steps(self.line({}))
        self.assertAlmostEqual(values.get("unit_mv", math.nan), 4.0, places=6, msg=output)
        self.assertAlmostEqual(values["pedestal_mv"], 0.2, places=6)
        self.assertAlmostEqual(values["linearity_pct"], 0.0, places=6)
        self.assertAlmostEqual(values["unit_error_pct"], 0.0, places=6)

    def test_unit_error_follows_the_capacitor(self):
        print("charge steps: unit against its design value, C_q 10% high", flush=True)
        values, output = self.steps(self.line({}, unit=4.2), cq_ratio=1.1)
        self.assertAlmostEqual(values.get("unit_error_pct", math.nan), 100 * (4.2 * 1.1 / 4.0 - 1), places=4, msg=output)
        values, output = self.steps(self.line({}, unit=3.6))
        self.assertAlmostEqual(values.get("unit_error_pct", math.nan), -10.0, places=4, msg=output)

    def test_worst_code_in_both_orders(self):
        print("charge steps: worst ratio error, either order and sign", flush=True)
        values, output = self.steps(self.line({15: 1.0, 50: -2.0, 5: 10.0}))
        self.assertAlmostEqual(values.get("linearity_pct", math.nan), -2.0, places=4, msg=output)
        values, output = self.steps(self.line({15: -2.0, 50: 1.0}))
        self.assertAlmostEqual(values.get("linearity_pct", math.nan), -2.0, places=4, msg=output)
        values, output = self.steps(self.line({15: 3.0, 50: -1.0}))
        self.assertAlmostEqual(values.get("linearity_pct", math.nan), 3.0, places=4, msg=output)

    def test_falling_steps_fail(self):
        print("charge steps: falling steps", flush=True)
        values, output = self.steps([-value for value in self.line({})])
        self.assertRegex(output, ERROR)
        self.assertNotIn("unit_error_pct", values)

    def test_missing_step_fails(self):
        print("charge steps: one step missing", flush=True)
        values, output = self.steps(self.line({})[:4])
        self.assertRegex(output, ERROR)
        self.assertNotIn("unit_error_pct", values)


class ChargeThresholdNoise(unittest.TestCase):
    """Output noise weighted by its change over a window, kT/C and shot noise, referred to pe"""

    BOLTZMANN = 1.380649e-23
    CHARGE = 1.602176634e-19

    def noise(self, resistance, with_capacitor=True, analysis=True):
        deck = f"""charge threshold noise
.param noise_window=1.175u cq=2p source_current=1u source_time=400n alpha=0.945 threshold_gain=0.2
.csparam noise_window={{noise_window}} cq_value={{cq}} current_value={{source_current}} time_value={{source_time}}
.csparam alpha={{alpha}} threshold_gain={{threshold_gain}}
vin b 0 dc 0 ac 1
rin b a 1e12
rout a 0 {resistance}
{"cout a 0 1p" if with_capacitor else ""}
.control
tran 1n 10n
let noise_window = tran1.noise_window
let cq = tran1.cq_value
let kelvin = 300.15
let source_current = tran1.current_value
let source_time = tran1.time_value
let alpha = tran1.alpha
let threshold_gain = tran1.threshold_gain
{"noise v(a) vin dec 50 1k 1g" if analysis else ""}
{snippet("qth_noise")}
.endc
.end
"""
        return run(deck)

    def expected(self, resistance):
        tau = resistance * 1e-12
        amplifier = 2 * self.BOLTZMANN * 300.15 / 1e-12 * (1 - math.exp(-1.175e-6 / tau))
        ktc = self.BOLTZMANN * 300.15 / 2e-12
        source = self.CHARGE * 1e-6 * 400e-9 / 2e-12 ** 2
        return amplifier, ktc, source

    def check(self, resistance):
        values, output = self.noise(resistance)
        amplifier, ktc, source = self.expected(resistance)
        self.assertAlmostEqual(values.get("amplifier_uv", math.nan) / (1e6 * math.sqrt(amplifier)), 1.0, delta=0.04, msg=output)
        self.assertAlmostEqual(values["ktc_uv"], 1e6 * math.sqrt(ktc), delta=0.1)
        self.assertAlmostEqual(values["source_uv"], 1e6 * math.sqrt(source), delta=0.1)
        total = math.sqrt(amplifier + ktc + source) * 0.945 / 0.2
        self.assertAlmostEqual(values["noise_pe"] / total, 1.0, delta=0.02)

    def test_slow_output_noise(self):
        print("charge threshold noise: 1 us output pole, partly cancelled", flush=True)
        self.check(1e6)

    def test_fast_output_noise(self):
        print("charge threshold noise: 10 ns output pole, two whole samples", flush=True)
        self.check(1e4)

    def test_missing_analysis_fails(self):
        print("charge threshold noise: no noise analysis", flush=True)
        values, output = self.noise(1e6, analysis=False)
        self.assertRegex(output, ERROR)


class ChargeBisection(unittest.TestCase):
    """Trip charge of a known comparator by the bisection of the threshold and qth testbenches"""

    def trip(self, trip_pe, decision="dec", low=0.1, high=0.5, steps=8):
        deck = f"""bisection on a known comparator
.param dvdd=1.2 pe=1p amp={{pe / 5n}} phase_first=1u frame_period=2u peak_cycle=20 t_measured=1.05u
.csparam logic_supply={{dvdd}} amp={{amp}} phase_first={{phase_first}} frame_period={{frame_period}}
.csparam peak_cycle={{peak_cycle}} t_measured={{t_measured}}
imeasured IN 0 pulse(0 0 {{t_measured}} 1n 1n 4n {{frame_period}})
.subckt comparator IN
* the charge of each frame on 1 pF, cleared at the start of every frame, so 1 pC reads 1 V
ch IN 0 1p
sclear IN 0 clear 0 clearing
vclear clear 0 pulse(0 1 {{phase_first}} 1n 1n 20n {{frame_period}})
.model clearing sw vt=0.5 ron=1 roff=1e14
bdec {decision} 0 v = {{dvdd}} * (-v(IN) > {trip_pe} ? 1 : 0)
rdec {decision} 0 1meg
.ends
xdut IN comparator
.control
let run_end = phase_first + frame_period * {steps}
stop when time > 0.1u
tran 1n $&run_end
let low = {low}
let high = {high}
let bisection_steps = {steps}
{snippet("bisect_charge")}
let trip_pe = (low + high) / 2
print trip_pe
.endc
.end
"""
        return run(deck)

    def test_low_trip(self):
        print("charge bisection: trip at 0.27 pe", flush=True)
        values, output = self.trip(0.27)
        self.assertAlmostEqual(values.get("trip_pe", math.nan), 0.27, delta=0.002, msg=output)

    def test_high_trip_in_six_steps(self):
        print("charge bisection: trip at 1.04 pe, six steps over 0.9 to 1.1 pe", flush=True)
        values, output = self.trip(1.04, low=0.9, high=1.1, steps=6)
        self.assertAlmostEqual(values.get("trip_pe", math.nan), 1.04, delta=0.0035, msg=output)

    def test_missing_decision_fails(self):
        print("charge bisection: no decision node", flush=True)
        values, output = self.trip(0.27, decision="other")
        self.assertRegex(output, ERROR)


if __name__ == "__main__":
    unittest.main()
