"""Short tests of the model bench's measurement, fit and offset file on inputs with known answers."""

import importlib.util
import math
import pathlib
import subprocess
import sys
import tempfile
import unittest

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)
import model_offset  # noqa: E402

VDD = 1.8
STEP = 0.05e-9


def edge(time, start, rising, width=0.1e-9):
    """A 0 to VDD ramp (or VDD to 0) from start over width."""
    share = numpy.clip((time - start) / width, 0, 1)
    return VDD * (share if rising else 1 - share)


def waves(delays, inputs, capture_wrong=None):
    """Clock, out and the flop's output for the given decision time of every edge from FIRST_EDGE."""
    last = max(inputs)
    time = numpy.arange(0, (last + 1) * model.PERIOD, STEP)
    clk = numpy.zeros_like(time)
    for number in range(last + 1):
        start = number * model.PERIOD - 0.05e-9
        clk = numpy.maximum(clk, numpy.where(time < start + model.PERIOD / 2, edge(time, start, True), 0))
        clk = numpy.where(time >= start + model.PERIOD / 2, edge(time, start + model.PERIOD / 2, False), clk)
    out = numpy.zeros_like(time)
    qout = numpy.zeros_like(time)
    for number in range(model.FIRST_EDGE, last + 1):
        change = number * model.PERIOD + delays[number]
        high = inputs[number] > 0
        out = numpy.where(time >= change - 0.05e-9, edge(time, change - 0.05e-9, high), out)
        bit = high if number != capture_wrong else not high
        qout = numpy.where(time >= number * model.PERIOD + 25.5e-9, VDD * bit, qout)
    return {"time": time, "clk": clk, "out": out, "qout": qout, "vdrv": numpy.full_like(time, VDD),
            "vin": numpy.zeros_like(time)}


class Schedule(unittest.TestCase):
    def test_sizes_and_signs(self):
        inputs = model.schedule()
        self.assertEqual(inputs[1], 1.0)
        self.assertEqual(inputs[2], -1.0)
        self.assertEqual(inputs[model.FIRST_EDGE], 1.0)
        rising_last = model.FIRST_EDGE + model.EDGES_PER_SIZE * len(model.SIZES_MV) - 1
        self.assertEqual(inputs[rising_last], -100.0)
        self.assertEqual(inputs[rising_last + 1], model.FALLING_MV[0])
        self.assertEqual(max(inputs) - rising_last, len(model.FALLING_MV))

    def test_recovering_edges(self):
        inputs = model.schedule()
        flagged = [edge for edge in sorted(inputs) if model.recovering(inputs, edge)]
        self.assertEqual([inputs[edge] for edge in flagged], [-1.0, 1.0, -1.0, 1.0])
        self.assertEqual([inputs[edge - 1] for edge in flagged], [100.0, -100.0, 400.0, -400.0])
        self.assertFalse(model.recovering({1: 1.0, 2: -1.0}, 2))
        self.assertFalse(model.recovering({1: 100.0, 2: 1.0}, 2))
        self.assertFalse(model.recovering({1: 5.0, 2: -1.0}, 2))
        self.assertFalse(model.recovering({2: -1.0}, 2))

    def test_pwl_reaches_each_value_before_its_edge(self):
        inputs = model.schedule()
        numbers = [float(field) for field in model.input_pwl(inputs).split()]
        times, values = numpy.array(numbers[0::2]), numpy.array(numbers[1::2])
        self.assertTrue(numpy.all(numpy.diff(times) > 0))
        for number in (2, model.FIRST_EDGE, max(inputs)):
            self.assertAlmostEqual(numpy.interp(number * model.PERIOD, times, values), inputs[number] * 1e-3)


class CoreDecisions(unittest.TestCase):
    def test_known_times_and_worst_of_each_sign(self):
        inputs = model.schedule()
        delays = {number: 1.0e-9 for number in inputs}
        delays[model.FIRST_EDGE] = 1.3e-9       # 1 mV, positive
        delays[model.FIRST_EDGE + 1] = 0.8e-9   # 1 mV, negative
        delays[model.FIRST_EDGE + 3] = 1.1e-9   # 1 mV, negative
        rows = model.core_decisions(waves(delays, inputs), inputs)
        table = model.worst_by_size(rows)
        self.assertAlmostEqual(table[1.0][1], 1.3e-9, delta=5e-12)
        self.assertAlmostEqual(table[1.0][-1], 1.1e-9, delta=5e-12)
        self.assertAlmostEqual(table[100.0][-1], 1.0e-9, delta=5e-12)
        flagged = [row["edge"] for row in rows if row["recovering"]]
        self.assertEqual(flagged, [edge for edge in sorted(inputs) if model.recovering(inputs, edge)])

    def test_worst_in_both_orders(self):
        first = [{"input_mv": 3.0, "tdec": 2e-9}, {"input_mv": 3.0, "tdec": 1e-9}]
        self.assertEqual(model.worst_by_size(first)[3.0][1], 2e-9)
        self.assertEqual(model.worst_by_size(first[::-1])[3.0][1], 2e-9)

    def test_wrong_capture_fails(self):
        inputs = model.schedule()
        delays = {number: 1.0e-9 for number in inputs}
        with self.assertRaises(model.BadInput):
            model.core_decisions(waves(delays, inputs, capture_wrong=model.FIRST_EDGE + 5), inputs)

    def test_missing_decision_fails(self):
        inputs = model.schedule()
        delays = {number: 1.0e-9 for number in inputs}
        delays[model.FIRST_EDGE + 2] = 30e-9
        with self.assertRaises(model.BadInput):
            model.core_decisions(waves(delays, inputs), inputs)

    def test_missing_vector_fails(self):
        inputs = model.schedule()
        wave = waves({number: 1e-9 for number in inputs}, inputs)
        del wave["qout"]
        with self.assertRaises(model.BadInput):
            model.core_decisions(wave, inputs)


class Fit(unittest.TestCase):
    def test_recovers_t0_and_tau(self):
        t0, tau = 0.9e-9, 0.1e-9
        time = lambda size: t0 + tau * math.log(1.0 / size)  # noqa: E731
        fitted = model.fit(10.0, time(10.0), 100.0, time(100.0))
        self.assertAlmostEqual(fitted[0], t0, delta=1e-15)
        self.assertAlmostEqual(fitted[1], tau, delta=1e-15)
        swapped = model.fit(100.0, time(100.0), 10.0, time(10.0))
        self.assertAlmostEqual(swapped[0], t0, delta=1e-15)
        self.assertAlmostEqual(swapped[1], tau, delta=1e-15)

    def test_rising_time_fails(self):
        with self.assertRaises(model.BadInput):
            model.fit(10.0, 0.5e-9, 100.0, 0.6e-9)

    def test_error_is_the_worse_sign(self):
        core = {1: 1.0e-9, -1: 1.2e-9}
        self.assertAlmostEqual(model.error_pct(core, {1: 1.1e-9, -1: 1.1e-9}), 10.0)
        self.assertAlmostEqual(model.error_pct({1: 1.2e-9, -1: 1.0e-9}, {1: 1.1e-9, -1: 1.1e-9}), 10.0)
        self.assertAlmostEqual(model.error_pct({1: 1.0e-9, -1: 1.0e-9}, {1: 0.5e-9, -1: 1.0e-9}), 50.0)

    def test_error_needs_both_signs(self):
        with self.assertRaises(model.BadInput):
            model.error_pct({1: 1e-9, -1: 1e-9}, {1: 1e-9})


class Output(unittest.TestCase):
    def test_figure(self):
        self.assertEqual(model.read_figure("gain = 7\nnoise_mv = 0.21\n", "noise_mv"), 0.21)

    def test_garbled_figure_fails(self):
        for text in ("noise_mv = nan\n", "noise_mv = abc\n", "gain = 7\n", ""):
            with self.assertRaises(model.BadInput):
                model.read_figure(text, "noise_mv")

    def test_model_decisions(self):
        times = model.model_decisions("decision 1 0.900000\ndecision -1 1.100000\ndecision 1 0.950000\n")
        self.assertAlmostEqual(times[1], 0.95e-9)
        self.assertAlmostEqual(times[-1], 1.1e-9)

    def test_missing_model_decision_fails(self):
        for text in ("decision 1 0.9\ndecision -1 missing\n", "", "ready did not rise\n"):
            with self.assertRaises(model.BadInput):
                model.model_decisions(text)


class OffsetFile(unittest.TestCase):
    HEADER = "row,where,value,unit,netlist\n"

    def values(self, text):
        path = pathlib.Path(self.directory.name) / "values.csv"
        path.write_text(text)
        return path

    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.directory.cleanup()

    def test_worst_in_both_orders(self):
        low = 'offset_sigma,"tt cm=0.2, sigma of 30 samples",2.5,mV,extracted\n'
        high = 'offset_sigma,"tt cm=0.6, sigma of 30 samples",2.9,mV,extracted\n'
        other = "noise,tt,9.0,mV rms,extracted\n"
        for body in (low + high + other, other + high + low):
            worst = model_offset.worst_sigma(self.values(self.HEADER + body))
            self.assertEqual(worst["sigma"], 2.9)
            self.assertIn("cm=0.6", worst["where"])

    def test_missing_or_garbled_fails(self):
        cases = [self.HEADER, "a,b\n1,2\n", self.HEADER + "offset_sigma,tt,,mV,extracted\n",
                 self.HEADER + "offset_sigma,tt,2.8,V,extracted\n"]
        for text in cases:
            with self.assertRaises(model_offset.BadInput):
                model_offset.worst_sigma(self.values(text))
        with self.assertRaises(model_offset.BadInput):
            model_offset.worst_sigma(pathlib.Path(self.directory.name) / "absent.csv")

    def test_committed_file_is_readable(self):
        self.assertGreater(model.read_figure((ROOT / "model" / "offset.params").read_text(), "offset_sigma_mv"), 0)


if __name__ == "__main__":
    unittest.main()
