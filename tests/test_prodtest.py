import contextlib
import filecmp
import io
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
CASES = HERE / "cases" / "prodtest"
SCRIPT = ROOT / "prodtest" / "prodtest.py"
sys.path.insert(0, str(ROOT / "prodtest"))
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(CASES))
import make_cases  # noqa: E402
import measure  # noqa: E402
import prodtest  # noqa: E402
import prodtest_compare  # noqa: E402

OFFSET_TOLERANCE = 0.1e-3
GAIN_TOLERANCE = 0.001


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def good_files(case="known"):
    return sorted((CASES / case).glob("sweep_*.csv"))


def table_rows(text):
    """{(cell, input): (points, offset in V, gain)} from the printed table."""
    rows = {}
    for line in text.splitlines()[2:]:
        cell, name, points, offset, gain, _ = line.split()
        rows[(cell, name)] = (int(points), 1e-3 * float(offset), float(gain))
    return rows


class Cases(unittest.TestCase):
    def test_committed_cases_match_their_generator(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        for path in make_cases.write(folder):
            committed = CASES / path.relative_to(folder)
            self.assertTrue(filecmp.cmp(path, committed, shallow=False), f"{committed} differs from its generator")

    def test_generated_files_say_so(self):
        for path in CASES.rglob("*.csv"):
            self.assertTrue(path.read_bytes().startswith(make_cases.NOTE.encode()), path)


class KnownLines(unittest.TestCase):
    def check(self, case, truth):
        result = run(*good_files(case))
        self.assertEqual(result.returncode, 0, result.stderr)
        rows = table_rows(result.stdout)
        self.assertEqual(list(rows), list(truth))
        for key, (offset, gain) in truth.items():
            _, found_offset, found_gain = rows[key]
            self.assertAlmostEqual(found_offset, offset, delta=OFFSET_TOLERANCE, msg=f"{key} offset")
            self.assertAlmostEqual(found_gain, gain, delta=GAIN_TOLERANCE, msg=f"{key} gain")

    def test_known_offsets_and_gains(self):
        self.check("known", make_cases.KNOWN)

    def test_mirrored_signs(self):
        self.check("mirrored", make_cases.MIRRORED)

    def test_inputs_are_told_apart(self):
        for cell in ("LTA1", "WTA1", "LTA2", "WTA2"):
            first, second = [value for key, value in make_cases.KNOWN.items() if key[0] == cell]
            self.assertGreater(abs(first[0] - second[0]), 4 * OFFSET_TOLERANCE)

    def test_file_order_does_not_matter(self):
        forward, backward = run(*good_files()), run(*reversed(good_files()))
        self.assertEqual(forward.returncode, 0, forward.stderr)
        self.assertEqual(forward.stdout, backward.stdout)

    def test_offset_at_another_reference(self):
        result = run("--reference", 0.4, *good_files())
        self.assertEqual(result.returncode, 0, result.stderr)
        rows = table_rows(result.stdout)
        for key, (offset, gain) in make_cases.KNOWN.items():
            expected = make_cases.line(0.4, (offset, gain)) - 0.4
            self.assertAlmostEqual(rows[key][1], expected, delta=OFFSET_TOLERANCE, msg=str(key))

    def test_points_near_a_crossover_are_left_out(self):
        sweeps = [prodtest.read_tester_file(path) for path in good_files()]
        for fit in prodtest.fit_cells(sweeps):
            self.assertAlmostEqual(fit.offset, make_cases.KNOWN[(fit.cell, fit.input)][0], delta=OFFSET_TOLERANCE)

        # The bump of the cases moves some fit by more than the tolerance once closer points count.
        misses = [fit for fit in prodtest.fit_cells(sweeps, spacing=0.02)
                  if abs(fit.offset - make_cases.KNOWN[(fit.cell, fit.input)][0]) > OFFSET_TOLERANCE]
        self.assertTrue(misses)

    def test_points_exactly_30_mv_apart_count(self):
        sweeps = []
        for a, b, c in make_cases.sweeps(step=0.01):
            a, b, c = (np.round(level, 6) for level in (a, b, c))
            sweeps.append(prodtest.Sweep({"a_v": a, "b_v": b, "c_v": c}, make_cases.voter(a, b, c, make_cases.KNOWN)))
        a = np.concatenate([sweep.forced["a_v"] for sweep in sweeps])
        b = np.concatenate([sweep.forced["b_v"] for sweep in sweeps])
        self.assertEqual(np.sum(np.isclose(a - b, 0.03)), 2)
        fits = {(fit.cell, fit.input): fit for fit in prodtest.fit_cells(sweeps)}
        self.assertEqual(fits[("WTA1", "A")].points, np.sum(a - b > 0.03 - 1e-9))
        self.assertEqual(fits[("LTA1", "B")].points, np.sum(a - b > 0.03 - 1e-9))

    def test_inner_inputs_come_from_the_bus(self):
        # LTA2's first input is WTA1's output, whose offset a fit against a forced input would absorb.
        sweeps = [prodtest.read_tester_file(path) for path in good_files()]
        fits = {(fit.cell, fit.input): fit for fit in prodtest.fit_cells(sweeps)}
        self.assertAlmostEqual(fits[("LTA2", "max_ab")].offset, 3.5e-3, delta=OFFSET_TOLERANCE)
        self.assertAlmostEqual(fits[("WTA2", "min_ab")].offset, -4.5e-3, delta=OFFSET_TOLERANCE)


class BadFiles(unittest.TestCase):
    def refused(self, *paths):
        result = run(*paths)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("prodtest.py:", result.stderr)
        return result.stderr

    def test_every_bad_case_is_refused(self):
        cases = sorted((CASES / "bad").glob("*.csv"))
        kinds = {path.stem.split("_")[0] for path in cases}
        self.assertEqual(kinds, {"empty", "header", "garbled", "truncated", "out", "unknown", "missing"})
        for path in cases:
            with self.subTest(case=path.name):
                self.assertIn(path.name, self.refused(path))

    def test_bad_file_among_good_ones_gives_no_table(self):
        for name in ("truncated_block.csv", "out_of_order_forced.csv", "unknown_code.csv"):
            with self.subTest(case=name):
                self.refused(*good_files(), CASES / "bad" / name)

    def test_messages_name_the_fault(self):
        for name, words in (("empty.csv", "empty"), ("header_only.csv", "empty"), ("garbled_value.csv", "garbled"),
                            ("garbled_bytes.csv", "garbled"), ("truncated_line.csv", "truncated"),
                            ("truncated_block.csv", "truncated"), ("truncated_codes.csv", "truncated"),
                            ("out_of_order_codes.csv", "out of order"), ("out_of_order_points.csv", "out of order"),
                            ("out_of_order_forced.csv", "out of order"), ("out_of_order_repeat.csv", "out of order"),
                            ("unknown_code.csv", "unknown TM code"), ("missing_tbus.csv", "missing column tbus_v"),
                            ("missing_c.csv", "missing column c_v")):
            with self.subTest(case=name):
                self.assertIn(words, self.refused(CASES / "bad" / name))

    def test_zero_byte_file(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        (folder / "zero.csv").write_bytes(b"")
        self.assertIn("empty", self.refused(folder / "zero.csv"))

    def test_absent_file(self):
        self.refused(CASES / "absent.csv")

    def test_too_few_sweeps_to_fit_every_input(self):
        # Sweep 0 alone never selects LTA1's input A.
        self.assertIn("LTA1 input A", self.refused(good_files()[0]))


def fits_of(offsets, gains):
    return {key: (offset, gain) for key, offset, gain in zip(prodtest_compare.INPUTS, offsets, gains)}


class LineErrors(unittest.TestCase):
    def test_worst_end_in_both_orders(self):
        direct = fits_of([0] * 8, [1] * 8)
        for gain, end in ((1.01, 0.95), (0.99, 0.25)):
            bus = fits_of([0.5e-3] * 8, [gain] * 8)
            errors = prodtest_compare.line_errors(bus, direct, 0.25, 0.95)
            expected = 0.5e-3 + (gain - 1) * (end - 0.6)
            for error in errors.values():
                self.assertAlmostEqual(error, expected, delta=1e-9)

    def test_sign_is_kept(self):
        direct = fits_of([1e-3] * 8, [1] * 8)
        errors = prodtest_compare.line_errors(fits_of([0] * 8, [1] * 8), direct, 0.25, 0.95)
        self.assertAlmostEqual(errors[("LTA1", "A")], -1e-3, delta=1e-12)

    def test_worst_input_first_or_last(self):
        direct = fits_of([0] * 8, [1] * 8)
        for index in (0, 7):
            offsets = [0.1e-3] * 8
            offsets[index] = -1.5e-3
            errors = prodtest_compare.line_errors(fits_of(offsets, [1] * 8), direct, 0.25, 0.95)
            self.assertAlmostEqual(prodtest_compare.worst(errors), 1.5e-3, delta=1e-12)

    def test_table_round_trip(self):
        result = run(*good_files())
        fits = prodtest_compare.parse_table(result.stdout)
        self.assertAlmostEqual(fits[("WTA1", "B")][0], 4.0e-3, delta=OFFSET_TOLERANCE)
        self.assertAlmostEqual(fits[("WTA1", "B")][1], 0.993, delta=GAIN_TOLERANCE)

    def test_unreadable_tables_fail(self):
        good = run(*good_files()).stdout
        lines = good.splitlines()
        broken = {"no table": "",
                  "missing row": "\n".join(lines[:-1]),
                  "row twice": "\n".join(lines + lines[-1:]),
                  "garbled number": good.replace("-3.000", "-3.0x0"),
                  "unknown input": good.replace("min_maxab_c", "out"),
                  "other header": good.replace("offset_mv", "offset_uv")}
        for name, text in broken.items():
            with self.subTest(case=name):
                with self.assertRaises(measure.MeasureError):
                    prodtest_compare.parse_table(text)

    def test_prodtest_failure_fails_the_post(self):
        with self.assertRaises(measure.MeasureError):
            prodtest_compare.run_prodtest([CASES / "bad" / "truncated_line.csv"])


class Bench(unittest.TestCase):
    """The post on tables shaped as the deck writes them, from the voter of the cases."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def write_tables(self, shift=0.0, supply=1.2):
        for index, (a, b, c) in enumerate(make_cases.sweeps(supply)):
            nodes = make_cases.voter(a, b, c, make_cases.KNOWN)
            for number, code in enumerate(make_cases.CODES):
                # the bus reads min_ab high by shift
                bus = nodes[code] + (shift if code == "01" else 0)
                columns = {"v(source_a)": a, "v(source_b)": b, "v(source_c)": c, "v(tbus)": bus,
                           "v(out)": nodes["00"], "v(xvoter.min_ab)": nodes["01"], "v(xvoter.max_ab)": nodes["10"],
                           "v(xvoter.min_maxab_c)": nodes["11"], "v(vdd)": np.full_like(a, supply)}
                rows = [" ".join(f"{value: .10e}" for value in row) for row in np.array(list(columns.values())).T]
                text = " " + " ".join(columns) + "\n" + "\n".join(rows) + "\n"
                (self.folder / f"sweep_{index}_tm_{number}.txt").write_text(text)

    def figures(self):
        stream = io.StringIO()
        with contextlib.redirect_stdout(stream):
            prodtest_compare.compare(self.folder)
        return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in stream.getvalue().splitlines()}

    def test_bus_equal_to_the_nodes(self):
        self.write_tables()
        figures = self.figures()
        self.assertLess(figures["line_error_mv"], 0.01)
        self.assertAlmostEqual(figures["offset_wta1_b_mv"], 4.0, delta=1e3 * OFFSET_TOLERANCE)
        self.assertEqual(len(list(self.folder.glob("tester_sweep_*.csv"))), 6)

    def test_bus_shifted_on_one_code(self):
        # LTA1 reads 1 mV high, and WTA2's first input with it, so its line drops by its gain times 1 mV.
        self.write_tables(shift=1e-3)
        figures = self.figures()
        self.assertAlmostEqual(figures["line_error_lta1_a_mv"], 1.0, delta=0.02)
        self.assertAlmostEqual(figures["line_error_wta2_min_ab_mv"], -1.003, delta=0.02)
        self.assertAlmostEqual(figures["line_error_wta1_a_mv"], 0.0, delta=0.01)
        self.assertAlmostEqual(figures["line_error_mv"], 1.003, delta=0.02)

    def test_missing_code_table_fails(self):
        self.write_tables()
        (self.folder / "sweep_3_tm_2.txt").unlink()
        with self.assertRaises(measure.MeasureError):
            self.figures()

    def test_no_tables_fail(self):
        with self.assertRaises(measure.MeasureError):
            self.figures()


if __name__ == "__main__":
    unittest.main()
