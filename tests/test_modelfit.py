# ==============================================================================
# test_modelfit.py -- fits of the model bench and the model run
# ==============================================================================
import math
import tempfile
import unittest
from pathlib import Path

from bench import model, ngspice
from measure import MeasureError, data, modelfit

CASES = Path(__file__).parent / "cases"
UT_300 = 8.617333262e-5 * 300.15


def columns(name):
    return data.columns(CASES / name, 2)


# ------------------------------------------------------------------------------
# Laws
# ------------------------------------------------------------------------------
class Exponential(unittest.TestCase):
    def test_known_slope(self):
        slope, bend, intercept = modelfit.exponential_law(*columns("model_expo_exact.txt"))
        self.assertAlmostEqual(slope, 21.0, delta=1e-3)
        self.assertAlmostEqual(bend, 0.0, delta=1e-3)
        self.assertAlmostEqual(math.exp(intercept), 40e-9, delta=40e-12)

    def test_known_bend(self):
        slope, bend, _ = modelfit.exponential_law(*columns("model_expo_bent.txt"))
        self.assertAlmostEqual(slope, 21.0, delta=0.01)
        self.assertAlmostEqual(bend, 0.4, delta=0.005)

    def test_slope_factor(self):
        self.assertAlmostEqual(modelfit.slope_factor(1 / (1.35 ** 2 * UT_300), UT_300), 1.35, places=9)
        with self.assertRaises(MeasureError):
            modelfit.slope_factor(-21.0, UT_300)

    def test_short_falling_and_negative(self):
        with self.assertRaises(MeasureError):
            modelfit.exponential_law(*columns("model_expo_short.txt"))
        volts, amps = columns("model_expo_exact.txt")
        with self.assertRaises(MeasureError):
            modelfit.exponential_law(volts[::-1], amps[::-1])
        with self.assertRaises(MeasureError):
            modelfit.exponential_law(volts, [-amp for amp in amps])

    def test_garbled_and_missing(self):
        with self.assertRaises(MeasureError):
            columns("model_expo_garbled.txt")
        with self.assertRaises(MeasureError):
            columns("no_such_case.txt")


class Laws(unittest.TestCase):
    def test_linear(self):
        scale, offset = modelfit.linear_law([2, 3, 4, 5], [0.5 * x + 0.01 for x in (2, 3, 4, 5)])
        self.assertAlmostEqual(scale, 0.5, places=9)
        self.assertAlmostEqual(offset, 0.01, places=9)

    def test_singular_line(self):
        with self.assertRaises(MeasureError):
            modelfit.linear_law([3, 3, 3], [1, 2, 3])
        with self.assertRaises(MeasureError):
            modelfit.linear_law([1, 2], [1, 2])

    def test_power(self):
        codes = [32, 48, 64, 80, 95]
        exponent, factor = modelfit.power_law(codes, [3e-6 * code ** (-1 / 1.27) for code in codes])
        self.assertAlmostEqual(-1 / exponent, 1.27, places=6)
        self.assertAlmostEqual(factor, 3e-6, delta=1e-12)
        with self.assertRaises(MeasureError):
            modelfit.power_law([32, 48, 0], [1, 2, 3])

    def test_stage(self):
        tails, gains = columns("model_stage.txt")
        for order in (1, -1):
            scale, power, specific = modelfit.stage_law(tails[::order], gains[::order], 20e-9)
            self.assertAlmostEqual(scale, 1.02, delta=0.005)
            self.assertAlmostEqual(power, 0.98, delta=0.002)
            self.assertAlmostEqual(specific / 30e-6, 1.0, delta=0.03)

    def test_stage_too_few_or_narrow(self):
        tails, gains = columns("model_stage.txt")
        with self.assertRaises(MeasureError):
            modelfit.stage_law(tails[:4], gains[:4], 20e-9)
        with self.assertRaises(MeasureError):
            modelfit.stage_law([30e-9, 31e-9, 32e-9, 33e-9, 34e-9], gains[:5], 20e-9)


# ------------------------------------------------------------------------------
# Band and noise
# ------------------------------------------------------------------------------
class Band(unittest.TestCase):
    def test_one_pole_edges(self):
        lower, upper = modelfit.band_edges(*columns("model_band.txt"), 100)
        self.assertAlmostEqual(lower / 0.2, 1.0, delta=0.01)
        self.assertAlmostEqual(upper / 9e3, 1.0, delta=0.01)

    def test_reference_outside_or_short(self):
        with self.assertRaises(MeasureError):
            modelfit.band_edges(*columns("model_band.txt"), 1e9)
        with self.assertRaises(MeasureError):
            modelfit.band_edges(*columns("model_band_short.txt"), 100)


class Loop(unittest.TestCase):
    """An OTA of 80 dB with a pole at 100 Hz, in a loop of noise gain 106, read at 100 Hz."""

    def open_loop(self, frequency=100.0):
        value = 1e4 / (1 + 1j * frequency / 100.0)
        return value.real, value.imag

    def test_single_pole(self):
        dc, pole = modelfit.single_pole(100.0, *self.open_loop())
        self.assertAlmostEqual(dc, 1e4, delta=1e-6)
        self.assertAlmostEqual(pole, 100.0, delta=1e-9)
        dc, pole = modelfit.single_pole(1e3, *self.open_loop(1e3))
        self.assertAlmostEqual(pole, 100.0, delta=1e-9)

    def test_noise_gain(self):
        real, imaginary = self.open_loop()
        closed = abs(100 / (1 + 106 / complex(real, imaginary)))
        self.assertAlmostEqual(modelfit.noise_gain(closed, 100, real, imaginary), 106, delta=1e-6)

    def test_leading_phase_or_gain_above_ideal(self):
        real, imaginary = self.open_loop()
        with self.assertRaises(MeasureError):
            modelfit.single_pole(100.0, real, -imaginary)
        with self.assertRaises(MeasureError):
            modelfit.noise_gain(101, 100, real, imaginary)


class Servo(unittest.TestCase):
    def sweeps(self):
        ratio, frequency, gain = data.columns(CASES / "model_servo.txt", 3)
        ratios = sorted(set(ratio))
        return ratios, [([f for r, f in zip(ratio, frequency) if r == value],
                         [g for r, g in zip(ratio, gain) if r == value]) for value in ratios]

    def test_share_and_pole(self):
        ratios, sweeps = self.sweeps()
        for order in (1, -1):
            share, pole = modelfit.servo_law(ratios[::order], sweeps[::order], 100)
            self.assertAlmostEqual(share / 0.875, 1.0, delta=0.01)
            self.assertAlmostEqual(pole / 2e-3, 1.0, delta=0.01)

    def test_stage_pole(self):
        _, sweeps = self.sweeps()
        self.assertAlmostEqual(modelfit.upper_edge(*sweeps[1], 100) / 40e3, 1.0, delta=0.01)

    def test_no_servo_seen(self):
        ratios, sweeps = self.sweeps()
        flat = [(frequencies, [gain[-30]] * len(gain)) for frequencies, gain in sweeps]
        with self.assertRaises(MeasureError):
            modelfit.servo_law(ratios, flat, 100)
        with self.assertRaises(MeasureError):
            modelfit.servo_law(ratios[:1], sweeps[:1], 100)


class Noise(unittest.TestCase):
    def test_white_and_corner(self):
        white, corner = modelfit.noise_law(*columns("model_noise.txt"))
        self.assertAlmostEqual(white / 50e-9, 1.0, delta=0.01)
        self.assertAlmostEqual(corner / 100, 1.0, delta=0.01)

    def test_negative_or_narrow(self):
        frequencies, densities = columns("model_noise.txt")
        with self.assertRaises(MeasureError):
            modelfit.noise_law(frequencies, [-value for value in densities])
        with self.assertRaises(MeasureError):
            modelfit.noise_law(frequencies[:5], densities[:5])


class Rejection(unittest.TestCase):
    def rejection(self, f, zero=5e3):
        return 100 - 10 * math.log10(1 + (f / zero) ** 2)

    def test_known_zero(self):
        zero = modelfit.rejection_zero(1e3, self.rejection(1e3), 1e4, self.rejection(1e4))
        self.assertAlmostEqual(zero / 5e3, 1.0, delta=1e-6)

    def test_flat_and_too_steep(self):
        self.assertEqual(modelfit.rejection_zero(1e3, 90.0, 1e4, 90.0), 1e12)
        with self.assertRaises(MeasureError):
            modelfit.rejection_zero(1e3, 90.0, 1e4, 69.0)
        with self.assertRaises(MeasureError):
            modelfit.rejection_zero(1e4, 90.0, 1e3, 80.0)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        model_db, channel_db = [40.0, 42.3, 44.0], [40.1, 42.0, 44.0]
        index, error = modelfit.worst_error(model_db, channel_db)
        self.assertEqual(index, 1)
        self.assertAlmostEqual(error, 0.3)
        index, error = modelfit.worst_error(model_db[::-1], channel_db[::-1])
        self.assertEqual(index, 1)
        index, error = modelfit.worst_error([40.0, 42.0, 44.0], [40.3, 42.1, 44.0])
        self.assertEqual(index, 0)
        self.assertAlmostEqual(error, -0.3)

    def test_mismatched(self):
        with self.assertRaises(MeasureError):
            modelfit.worst_error([1.0, 2.0], [1.0])
        with self.assertRaises(MeasureError):
            modelfit.worst_error([float("nan")], [1.0])


# ------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------
class ModelRun(unittest.TestCase):
    """The model under Icarus with a law that has a closed form: no bend, no inversion, poles far away."""

    PARAMETERS = {"N": 1.3, "N_BEND": 0.0, "N_DAC": 1.25, "I_SCALE": 7.0, "VP_SCALE": 1.0, "VP_OFFSET": 0.0,
                  "K_STAGE": 1.0, "STAGE_POWER": 1.0, "I_SPEC_PAIR": 1.0, "C_STAGE": 0.0, "POLE_I0": 0.0,
                  "SERVO_SHARE": 0.875, "F_SERVO": 1e-7, "F_HIGHPASS": 1e-6, "F_OTA": 1e9, "A0_DB": 200.0,
                  "C_OTA": 0.0, "G_PSEUDO": 1e-13, "NOISE_WHITE": 5e-8, "NOISE_CORNER": 100.0,
                  "PSRR_DB": 90.0, "F_PSRR": 1e6}

    def expected(self, code, parameters):
        vptat = 0.25
        vp = (2 + code) / 23 * vptat
        tail = parameters["I_SCALE"] * 20e-9 * (20e-9 / 200e-9) ** (1 / parameters["N_DAC"]) \
            * math.exp(vp / (parameters["N"] ** 2 * UT_300))
        return 40 + 20 * math.log10(tail / 40e-9)

    def test_gain_against_code(self):
        with tempfile.TemporaryDirectory() as folder:
            gains = model.model_gains(folder, self.PARAMETERS, 1.8, 0.25)
            steeper = model.model_gains(folder, dict(self.PARAMETERS, N=1.2), 1.8, 0.25)
        for code in (0, 8, 15):
            self.assertAlmostEqual(gains[code], self.expected(code, self.PARAMETERS), delta=0.02)
        # The stage pole at IL / (n UT) into 2 pF sits near 90 kHz, so 100 Hz reads within 0.01 dB.
        self.assertAlmostEqual(steeper[15] - steeper[0], self.expected(15, dict(self.PARAMETERS, N=1.2))
                               - self.expected(0, dict(self.PARAMETERS, N=1.2)), delta=0.02)

    def test_comparator(self):
        # I0 at code 15 is near 1.1 uA, at code 0 near 40 nA, against 12.6 IL = 252 nA.
        steps = [("0", "0", "15", "rest"), ("1", "0", "15", "above"), ("1", "0", "0", "below"), ("1", "1", "15", "zeroing")]
        body = ["    initial begin", "{echo}", "        vdd = 1.8; vptat = 0.25; il = 20e-9; ib = 20e-9; ib_code = 6'd32;",
                "        inp = 0.9; inn = 0.9;"]
        for cal, zeroing, code, name in steps:
            body += [f"        cal = 1'b{cal}; cmp_rst = 1'b{zeroing}; gain_code = 4'd{code}; #1;",
                     f'        $display("comp {name} %b", comp);']
        body += ["        $finish;", "    end"]
        with tempfile.TemporaryDirectory() as folder:
            printed = model.run_model(folder, "comparator", self.PARAMETERS, "\n".join(body), 1.8, 0.25)
        found = dict(line.split()[1:] for line in printed.splitlines() if line.startswith("comp "))
        self.assertEqual(found, {"rest": "1", "above": "0", "below": "1", "zeroing": "x"})

    def test_unknown_parameter_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ngspice.SimulationError):
                model.model_gains(folder, dict(self.PARAMETERS, NOKIT_GAIN=1.0), 1.8, 0.25)


if __name__ == "__main__":
    unittest.main()
