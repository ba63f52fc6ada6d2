# ==============================================================================
# test_measure.py -- tone, noise, loop and settling figures
# ==============================================================================
import io
import math
import unittest
import unittest.mock
from pathlib import Path

from measure import MeasureError, band, data, law, loop, noise, runlog, settle, sinefit
from measure.__main__ import main

CASES = Path(__file__).parent / "cases"


def read(name, count):
    return data.columns(CASES / name, count)


class Tone(unittest.TestCase):
    def test_gain_and_sign(self):
        times, source, _, output = read("tone_56db.txt", 4)
        self.assertAlmostEqual(sinefit.gain_db(times, output, source, 100), 56.0, delta=0.005)
        self.assertAlmostEqual(sinefit.gain_db(times, source, output, 100), -56.0, delta=0.005)

    def test_amplitude_and_phase(self):
        times, source, _, output = read("tone_56db.txt", 4)
        amplitude, phase = sinefit.fundamental(times, output, 100)
        self.assertAlmostEqual(amplitude / (10e-6 * 10 ** 2.8), 1.0, delta=1e-4)
        self.assertAlmostEqual(phase, 0.3, delta=1e-3)

    def test_wrong_frequency_misses(self):
        times, source, _, output = read("tone_56db.txt", 4)
        amplitude, _ = sinefit.fundamental(times, output, 200)
        self.assertLess(amplitude, 0.05 * 10e-6 * 10 ** 2.8)

    def test_short_record(self):
        times, source, _, output = read("tone_short.txt", 4)
        with self.assertRaises(MeasureError):
            sinefit.gain_db(times, output, source, 100)
        with self.assertRaises(MeasureError):
            sinefit.gain_db(*read("tone_56db.txt", 4)[:2], read("tone_56db.txt", 4)[3], 100, periods=4)


class Noise(unittest.TestCase):
    def test_white(self):
        frequencies, density = read("noise_white.txt", 2)
        self.assertAlmostEqual(noise.integrated_rms(frequencies, density), 100e-9 * math.sqrt(999), delta=1e-12)

    def test_flicker(self):
        frequencies, density = read("noise_flicker.txt", 2)
        self.assertAlmostEqual(noise.integrated_rms(frequencies, density), math.sqrt(1e-12 * math.log(1000)), delta=1e-12)

    def test_band_not_covered(self):
        with self.assertRaises(MeasureError):
            noise.integrated_rms(*read("noise_narrow.txt", 2))

    def test_negative_density(self):
        frequencies, density = read("noise_white.txt", 2)
        with self.assertRaises(MeasureError):
            noise.integrated_rms(frequencies, [-value for value in density])

    def test_command_line_in_microvolts(self):
        self.assertEqual(main(["noise", str(CASES / "noise_white.txt")]), 0)
        self.assertEqual(main(["noise", str(CASES / "noise_narrow.txt")]), 1)


class Loop(unittest.TestCase):
    def gain(self, name):
        frequencies, ret_re, ret_im, _, fwd_re, fwd_im = read(f"loop_{name}_v.txt", 6)
        _, cur_re, cur_im = read(f"loop_{name}_i.txt", 3)
        return frequencies, loop.double_injection([complex(a, b) for a, b in zip(ret_re, ret_im)],
                                                  [complex(a, b) for a, b in zip(fwd_re, fwd_im)],
                                                  [complex(a, b) for a, b in zip(cur_re, cur_im)])

    def test_recovers_loop_gain(self):
        frequencies, gain = self.gain("onepole")
        self.assertAlmostEqual(abs(gain[0]), 100 / abs(1 + 1j * frequencies[0] / 1e3), delta=1e-6)

    def test_one_pole(self):
        frequencies, gain = self.gain("onepole")
        self.assertAlmostEqual(loop.phase_margin(frequencies, gain), 180 - math.degrees(math.atan(math.sqrt(100 ** 2 - 1))), delta=0.1)
        self.assertAlmostEqual(loop.unity_frequency(frequencies, gain), 1e3 * math.sqrt(100 ** 2 - 1), delta=50)

    def test_three_poles(self):
        frequencies, gain = self.gain("threepole")
        self.assertAlmostEqual(loop.phase_margin(frequencies, gain), 45.0, delta=0.5)

    def test_loop_below_one(self):
        frequencies, gain = self.gain("onepole")
        small = [value / 200 for value in gain]
        self.assertEqual(loop.phase_margin(frequencies, small, below_one=True), 180.0)
        with self.assertRaises(MeasureError):
            loop.phase_margin(frequencies, small)
        self.assertAlmostEqual(loop.phase_margin(frequencies, gain, below_one=True),
                               loop.phase_margin(frequencies, gain), delta=1e-9)

    def test_reversed_probe(self):
        frequencies, gain = self.gain("onepole")
        with self.assertRaises(MeasureError):
            loop.phase_margin(frequencies, [-value for value in gain])

    def test_worst_in_both_orders(self):
        self.assertEqual(loop.worst([62.0, 48.0]), 48.0)
        self.assertEqual(loop.worst([48.0, 62.0]), 48.0)
        with self.assertRaises(MeasureError):
            loop.worst([])

    def test_command_line(self):
        files = [str(CASES / name) for name in ("loop_onepole_v.txt", "loop_onepole_i.txt", "loop_threepole_v.txt", "loop_threepole_i.txt")]
        self.assertEqual(main(["loop", "--name", "pm_deg", *files]), 0)
        self.assertEqual(main(["loop", "--name", "pm_deg", *files[:3]]), 1)


class Settling(unittest.TestCase):
    def test_one_percent(self):
        times, values = read("settle_exp.txt", 2)
        self.assertAlmostEqual(settle.settling_time(times, values, 2e-6, 0.01), 1e-6 * math.log(100), delta=2e-8)
        self.assertAlmostEqual(settle.settling_time(times, values, 1e-6, 0.01), 1e-6 * (1 + math.log(100)), delta=2e-8)

    def test_not_settled(self):
        with self.assertRaises(MeasureError):
            settle.settling_time(*read("settle_short.txt", 2), 2e-6, 0.001)


class Law(unittest.TestCase):
    def test_span_and_steps(self):
        figures = law.span(CASES / "span_law.txt")
        self.assertAlmostEqual(figures["span_db"], 30.0, delta=1e-6)
        self.assertAlmostEqual(figures["step_min_db"], 1.1, delta=1e-6)
        self.assertAlmostEqual(figures["step_max_db"], 2.9, delta=1e-6)
        self.assertAlmostEqual(figures["c08_error_db"], -0.9, delta=1e-6)

    def test_reversed_law(self):
        figures = law.span(CASES / "span_reversed.txt")
        self.assertAlmostEqual(figures["span_db"], -30.0, delta=1e-6)
        self.assertAlmostEqual(figures["step_min_db"], -2.9, delta=1e-6)
        self.assertAlmostEqual(figures["step_max_db"], -1.1, delta=1e-6)

    def test_missing_and_garbled_code(self):
        for name in ("span_missing.txt", "span_garbled.txt", "no_such_log.txt"):
            with self.assertRaises(MeasureError):
                law.span(CASES / name)

    def test_worst_in_both_orders(self):
        names = ["psrr_c00", "psrr_c08", "psrr_c15"]
        for case in ("psrr_codes.txt", "psrr_codes_reversed.txt"):
            self.assertEqual(law.worst(CASES / case, names, lowest=True), 52.25)
            self.assertEqual(law.worst(CASES / case, names, lowest=False), 71.5)

    def test_worst_missing_figure(self):
        with self.assertRaises(MeasureError):
            law.worst(CASES / "psrr_codes.txt", ["psrr_c00", "psrr_c04"], lowest=True)
        with self.assertRaises(MeasureError):
            law.worst(CASES / "psrr_codes.txt", [], lowest=True)

    def test_command_line(self):
        self.assertEqual(main(["worst", str(CASES / "psrr_codes.txt"), "psrr_c00", "psrr_c08", "--name", "psrr_db", "--lowest"]), 0)
        self.assertEqual(main(["span", str(CASES / "span_missing.txt")]), 1)


class SettleWorst(unittest.TestCase):
    def test_latest_record_in_both_orders(self):
        fast, slow = str(CASES / "settle_exp.txt"), str(CASES / "settle_slow.txt")
        for files in ([fast, slow], [slow, fast]):
            with self.subTest(files=files), unittest.mock.patch("sys.stdout", new_callable=io.StringIO) as out:
                self.assertEqual(main(["settle", *files, "--start", "2e-6", "--band", "0.01"]), 0)
                self.assertAlmostEqual(float(out.getvalue().split("=")[1]), 3 * math.log(100), delta=0.05)

    def test_one_record_missing(self):
        self.assertEqual(main(["settle", str(CASES / "settle_exp.txt"), str(CASES / "no_such_record.txt"),
                               "--start", "2e-6", "--band", "0.01"]), 1)


class ToneAgainst(unittest.TestCase):
    def run_tone(self, *extra):
        with unittest.mock.patch("sys.stdout", new_callable=io.StringIO) as out:
            status = main(["tone", str(CASES / "tone_56db.txt"), "--frequency", "100", *extra])
        return status, dict(line.split(" = ") for line in out.getvalue().splitlines())

    def test_error_against_the_last_reference(self):
        status, figures = self.run_tone("--against", str(CASES / "tone_reference.txt"), "settled_gain_db")
        self.assertEqual(status, 0)
        self.assertAlmostEqual(float(figures["gain_error_db"]), -0.2, delta=0.005)

    def test_missing_reference(self):
        status, _ = self.run_tone("--against", str(CASES / "tone_reference.txt"), "held_gain_db")
        self.assertEqual(status, 1)


class RunLog(unittest.TestCase):
    def test_solved_log_passes(self):
        runlog.check(CASES / "log_solved.txt")
        self.assertEqual(main(["--log", str(CASES / "log_solved.txt"), "solved"]), 0)

    def test_fallback_fails(self):
        with self.assertRaises(MeasureError):
            runlog.check(CASES / "log_fallback.txt")
        self.assertEqual(runlog.fallbacks((CASES / "log_fallback.txt").read_text()),
                         ["Note: Transient op started", "Note: Transient op finished successfully"])

    def test_fallback_fails_a_figure_that_reads_well(self):
        self.assertEqual(main(["span", str(CASES / "log_fallback.txt")]), 0)
        self.assertEqual(main(["--log", str(CASES / "log_fallback.txt"), "span", str(CASES / "log_fallback.txt")]), 1)
        self.assertEqual(main(["--log", str(CASES / "log_solved.txt"), "--log", str(CASES / "log_fallback.txt"), "solved"]), 1)

    def test_missing_log_or_none_given(self):
        with self.assertRaises(MeasureError):
            runlog.check(CASES / "no_such_log.txt")
        self.assertEqual(main(["--log", str(CASES / "no_such_log.txt"), "solved"]), 1)
        self.assertEqual(main(["solved"]), 1)


class NoiseParts(unittest.TestCase):
    groups = [("pair", ["xcore.xmip", "xcore.xmin"]), ("sinks", ["xcore.xms"]), ("pseudo", ["rnz"])]

    def test_groups_and_rest(self):
        total, elements = noise.parts(CASES / "noise_parts.txt")
        self.assertEqual(len(elements), 5)
        figures = noise.breakdown(total, elements, self.groups)
        self.assertAlmostEqual(figures["pair"], 5e-6, delta=1e-12)
        self.assertAlmostEqual(figures["sinks"], 3e-6, delta=1e-12)
        self.assertAlmostEqual(figures["pseudo"], 2e-6, delta=1e-12)
        self.assertAlmostEqual(figures["rest"], 1e-6, delta=1e-12)

    def test_parts_must_add_up(self):
        with self.assertRaises(MeasureError):
            noise.breakdown(*noise.parts(CASES / "noise_parts_short.txt"), self.groups)

    def test_empty_group_or_missing_log(self):
        with self.assertRaises(MeasureError):
            noise.breakdown(*noise.parts(CASES / "noise_parts.txt"), self.groups + [("stage", ["xgain."])])
        with self.assertRaises(MeasureError):
            noise.parts(CASES / "no_such_log.txt")
        with self.assertRaises(MeasureError):
            noise.parts(CASES / "span_law.txt")

    def test_command_line(self):
        with unittest.mock.patch("sys.stdout", new_callable=io.StringIO) as out:
            status = main(["noise", str(CASES / "noise_white.txt"), "--parts", str(CASES / "noise_parts.txt"),
                           "--group", "pair=xcore.xmip,xcore.xmin", "--group", "pseudo=rnz"])
        figures = dict(line.split(" = ") for line in out.getvalue().splitlines())
        self.assertEqual(status, 0)
        self.assertAlmostEqual(float(figures["vn_pair_uvrms"]), 5.0, delta=1e-6)
        self.assertAlmostEqual(float(figures["vn_rest_uvrms"]), math.sqrt(10), delta=1e-5)
        self.assertEqual(main(["noise", str(CASES / "noise_white.txt"), "--group", "pair=xmip"]), 1)
        self.assertEqual(main(["noise", str(CASES / "noise_white.txt"), "--parts", str(CASES / "noise_parts.txt"),
                               "--group", "pair"]), 1)


class Band(unittest.TestCase):
    def test_one_pole(self):
        self.assertAlmostEqual(band.lower_edge(*read("band_onepole.txt", 2), 100), 0.5, delta=0.005)

    def test_two_poles(self):
        self.assertAlmostEqual(band.lower_edge(*read("band_twopole.txt", 2), 100), 0.3 / math.sqrt(math.sqrt(2) - 1), delta=0.005)

    def test_reference_sets_the_level(self):
        frequencies, gains = read("band_onepole.txt", 2)
        self.assertLess(band.lower_edge(frequencies, gains, 1.0), 0.5)

    def test_sweep_too_short_or_reference_outside(self):
        with self.assertRaises(MeasureError):
            band.lower_edge(*read("band_short.txt", 2), 100)
        with self.assertRaises(MeasureError):
            band.lower_edge(*read("band_onepole.txt", 2), 1e6)
        frequencies, gains = read("band_onepole.txt", 2)
        with self.assertRaises(MeasureError):
            band.lower_edge(frequencies[::-1], gains[::-1], 100)

    def test_highest_edge_in_both_orders(self):
        one, two = str(CASES / "band_onepole.txt"), str(CASES / "band_twopole.txt")
        for files in ([one, two], [two, one]):
            with self.subTest(files=files), unittest.mock.patch("sys.stdout", new_callable=io.StringIO) as out:
                self.assertEqual(main(["band", *files, "--reference", "100"]), 0)
                self.assertAlmostEqual(float(out.getvalue().split("=")[1]), 0.5, delta=0.005)

    def test_gain_below_the_least(self):
        frequencies, gains = read("band_onepole.txt", 2)
        self.assertAlmostEqual(band.lower_edge(frequencies, gains, 100, least_db=55), 0.5, delta=0.005)
        with self.assertRaises(MeasureError):
            band.lower_edge(frequencies, gains, 100, least_db=57)
        self.assertEqual(main(["band", str(CASES / "band_onepole.txt"), "--reference", "100", "--least-gain", "57"]), 1)

    def test_garbled_or_missing_sweep(self):
        for name in ("band_garbled.txt", "no_such_sweep.txt"):
            self.assertEqual(main(["band", str(CASES / name), "--reference", "100"]), 1)


if __name__ == "__main__":
    unittest.main()
