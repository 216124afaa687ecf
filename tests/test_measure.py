import contextlib
import io
import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "bench"))
import measure  # noqa: E402


def write_table(path, columns):
    """A table as ngspice's wrdata writes it with wr_vecnames and wr_singlescale."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = [" ".join(f"{value: .10e}" for value in row) for row in np.array(data).T]
    Path(path).write_text(" " + " ".join(names) + "\n" + "\n".join(rows) + "\n")


def printed(function, *arguments):
    stream = io.StringIO()
    with contextlib.redirect_stdout(stream):
        function(*arguments)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in stream.getvalue().splitlines()}


class Tables(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def test_real_and_complex_columns(self):
        write_table(self.folder / "t.txt", {"frequency": [1.0, 2.0], "v(x)": [1 + 2j, 3 - 4j]})
        table = measure.read_table(self.folder / "t.txt")
        self.assertEqual(list(table["frequency"]), [1.0, 2.0])
        self.assertEqual(list(table["v(x)"]), [1 + 2j, 3 - 4j])

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table(self.folder / "absent.txt")

    def test_garbled_row_fails(self):
        (self.folder / "t.txt").write_text(" time v(out)\n 0.0 1.0\n 1.0 abc\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_table(self.folder / "t.txt")

    def test_truncated_row_fails(self):
        (self.folder / "t.txt").write_text(" time v(out)\n 0.0 1.0\n 1.0\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_table(self.folder / "t.txt")

    def test_header_only_fails(self):
        (self.folder / "t.txt").write_text(" time v(out)\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_table(self.folder / "t.txt")

    def test_not_finite_fails(self):
        (self.folder / "t.txt").write_text(" time v(out)\n 0.0 nan\n 1.0 1.0\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_table(self.folder / "t.txt")

    def test_missing_column_fails(self):
        write_table(self.folder / "t.txt", {"time": [0, 1], "v(out)": [0, 1]})
        with self.assertRaises(measure.MeasureError):
            measure.column(measure.read_table(self.folder / "t.txt"), "v(a)")


class Selection(unittest.TestCase):
    def test_median_of_every_ordering(self):
        for a, b, c in [(1, 2, 3), (1, 3, 2), (2, 1, 3), (2, 3, 1), (3, 1, 2), (3, 2, 1)]:
            self.assertEqual(measure.median3(np.array([a]), np.array([b]), np.array([c]))[0], 2)

    def test_selection_error_known_value(self):
        a, b, c = np.array([0.3, 0.3]), np.array([0.5, 0.6]), np.array([0.8, 0.8])
        out = np.array([0.503, 0.6])
        self.assertAlmostEqual(measure.selection_error(a, b, c, out), 0.003, places=9)

    def test_close_inputs_are_left_out(self):
        a, b, c = np.array([0.3, 0.3]), np.array([0.5, 0.31]), np.array([0.8, 0.8])
        out = np.array([0.501, 0.9])
        self.assertAlmostEqual(measure.selection_error(a, b, c, out), 0.001, places=9)

    def test_worst_in_both_orders(self):
        a, b, c = np.full(2, 0.3), np.full(2, 0.5), np.full(2, 0.8)
        for out in ([0.502, 0.495], [0.495, 0.502]):
            self.assertAlmostEqual(measure.selection_error(a, b, c, np.array(out)), 0.005, places=9)
            self.assertAlmostEqual(measure.worst_signed(np.array(out) - 0.5), -0.005, places=9)

    def test_no_spaced_point_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.selection_error(*(np.full(3, 0.5),) * 4)

    def test_cell_error_sign(self):
        y1, y2, x = np.array([0.4, 0.6]), np.array([0.6, 0.4]), np.array([0.402, 0.397])
        self.assertEqual(list(np.round(measure.cell_error(y1, y2, x, "min"), 9)), [0.002, -0.003])
        self.assertEqual(list(np.round(measure.cell_error(y1, y2, x + 0.2, "max"), 9)), [0.002, -0.003])


class Windows(unittest.TestCase):
    def sequence(self, levels, length=5e-6, points=50):
        """Stepped inputs: each row of levels held for length, with one-sample edges."""
        time, columns = [], []
        for index, row in enumerate(levels):
            time += list(index * length + np.linspace(0, length, points, endpoint=False))
            columns += [row] * points
        return np.array(time), np.array(columns).T

    def test_right_and_wrong_picks(self):
        time, (a, b, c) = self.sequence([(0.3, 0.6, 0.9), (0.9, 0.3, 0.6), (0.6, 0.9, 0.3)])
        out = measure.median3(a, b, c)
        self.assertEqual(measure.wrong_picks(time, a, b, c, out), (0, 3))
        out[-1] = 0.3
        self.assertEqual(measure.wrong_picks(time, a, b, c, out), (1, 3))

    def test_spike_must_stay_between_good_channels(self):
        time, (a, b, c) = self.sequence([(0.3, 0.6, 0.9), (0.3, 1.2, 0.9), (0.3, 0.6, 0.9)], length=1e-6, points=20)
        time = np.concatenate([time, time[-1] + np.linspace(1e-7, 5e-6, 50)])
        a, b, c = (np.concatenate([x, np.full(50, x[-1])]) for x in (a, b, c))
        out = np.full_like(time, 0.6)
        self.assertEqual(measure.wrong_picks(time, a, b, c, out, window=3e-6), (0, 2))
        out[25:35] = 0.95
        self.assertEqual(measure.wrong_picks(time, a, b, c, out, window=3e-6), (1, 2))

    def test_nothing_to_judge_fails(self):
        time = np.linspace(0, 1e-6, 10)
        with self.assertRaises(measure.MeasureError):
            measure.wrong_picks(time, time, time, time, time)

    def test_rank_output_late_or_ringing_is_a_miss(self):
        time, (a, b, c) = self.sequence([(0.3, 0.6, 0.9), (0.6, 0.3, 0.9)])
        supply = np.full_like(time, 1.2)
        for kind, ideal in (("min", np.minimum(a, b)), ("max", np.maximum(a, b))):
            x = ideal.copy()
            cells = {"cell": (a, b, x, kind)}
            self.assertEqual(measure.cell_misses(time, (a, b, c), cells, supply), (0, 2))
            ringing = (time > 5e-6 + 2.5e-6) & (time < 5e-6 + 3e-6)
            x[ringing] += 0.03
            self.assertEqual(measure.cell_misses(time, (a, b, c), cells, supply), (1, 2))
            self.assertEqual(measure.cell_misses(time, (a, b, c), cells, supply, last_only=True), (0, 2))

    def test_rank_output_settling_inside_the_allowance_is_no_miss(self):
        time, (a, b, c) = self.sequence([(0.3, 0.6, 0.9), (0.6, 0.3, 0.9)])
        x = np.minimum(a, b) + 0.1 * ((time > 5e-6) & (time < 5e-6 + 1.5e-6))
        cells = {"lta": (a, b, x, "min")}
        self.assertEqual(measure.cell_misses(time, (a, b, c), cells, np.full_like(time, 1.2)), (0, 2))

    def test_rank_output_stuck_at_a_rail_is_a_miss_at_the_end(self):
        time, (a, b, c) = self.sequence([(0.3, 0.6, 0.9)], length=10e-6, points=200)
        x = np.full_like(time, 1.2)
        cells = {"wta": (a, b, x, "max")}
        self.assertEqual(measure.cell_misses(time, (a, b, c), cells, np.full_like(time, 1.2), last_only=True), (1, 1))

    def test_rank_output_outside_the_range_is_not_judged(self):
        time, (a, b, c) = self.sequence([(0.0, 0.6, 0.9)])
        cells = {"lta": (a, b, np.full_like(time, 0.2), "min"), "wta": (a, b, np.full_like(time, 0.6), "max")}
        self.assertEqual(measure.cell_misses(time, (a, b, c), cells, np.full_like(time, 1.2)), (0, 1))

    def test_settling_time_of_an_exponential(self):
        tau, step = 100e-9, 2e-6
        time = np.linspace(0, 6e-6, 60001)
        a = np.where(time < step, 0.3, 0.5)
        b, c = np.full_like(time, 0.32), np.full_like(time, 0.7)
        out = np.where(time < step, 0.32, 0.5 - 0.18 * np.exp(-(time - step) / tau))
        settle, = measure.settling_times(time, out, a, b, c)
        self.assertAlmostEqual(settle, tau * math.log(0.18 / 0.005), delta=2e-9)

    def test_settling_of_steps_in_both_orders(self):
        time = np.linspace(0, 12e-6, 120001)
        a = np.select([time < 2e-6, time < 7e-6], [0.3, 0.5], 0.3)
        b, c = np.full_like(time, 0.32), np.full_like(time, 0.7)
        slow, fast = 300e-9, 100e-9
        out = np.select([time < 2e-6, time < 7e-6],
                        [0.32, 0.5 - 0.18 * np.exp(-(time - 2e-6) / slow)],
                        0.32 + 0.18 * np.exp(-(time - 7e-6) / fast))
        first, second = measure.settling_times(time, out, a, b, c)
        self.assertAlmostEqual(first, slow * math.log(36), delta=2e-9)
        self.assertAlmostEqual(second, fast * math.log(36), delta=2e-9)

    def test_unsettled_output_fails(self):
        time = np.linspace(0, 4e-6, 4001)
        a = np.where(time < 2e-6, 0.3, 0.5)
        out = np.where(time < 2e-6, 0.32, 0.32 + (time - 2e-6) * 1e5)
        with self.assertRaises(measure.MeasureError):
            measure.settling_times(time, out, a, np.full_like(time, 0.32), np.full_like(time, 0.7))

    def test_mean_over_a_window(self):
        time = np.array([0, 1e-6, 3e-6, 4e-6])
        self.assertAlmostEqual(measure.mean_over(time, np.array([2.0, 2.0, 4.0, 4.0]), 0, 4e-6), 3.0)
        with self.assertRaises(measure.MeasureError):
            measure.mean_over(time, time, 5e-6, 6e-6)


class Loops(unittest.TestCase):
    def two_poles(self, frequency, gain=1000.0, first=15.9e3, second=15.9e6):
        s = 1j * frequency
        return gain / ((1 + s / first) * (1 + s / second))

    def test_margin_of_a_two_pole_loop(self):
        frequency = np.logspace(0, 10, 2001)
        crossing, margin = measure.phase_margin(frequency, self.two_poles(frequency))
        exact = np.logspace(0, 10, 2000001)
        index = np.argmax(np.abs(self.two_poles(exact)) <= 1)
        self.assertAlmostEqual(crossing / exact[index], 1, delta=2e-3)
        self.assertAlmostEqual(margin, 180 + np.degrees(np.angle(self.two_poles(exact[index]))), delta=0.1)

    def test_loop_below_one_fails(self):
        frequency = np.logspace(0, 10, 101)
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(frequency, self.two_poles(frequency, gain=0.5))

    def test_positive_feedback_fails(self):
        frequency = np.logspace(0, 10, 101)
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(frequency, -self.two_poles(frequency))

    def test_loop_never_crossing_fails(self):
        frequency = np.logspace(0, 3, 101)
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(frequency, self.two_poles(frequency))

    def test_probe_on_a_known_circuit(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        shutil.copy(HERE / "cases" / "known_loop.sp", folder)
        subprocess.run(["ngspice", "-b", "known_loop.sp"], cwd=folder, check=True, capture_output=True)
        crossing, margin = measure.probe_margin(folder, "known")
        load = 10e3 * 50e3 / 60e3
        frequency = np.logspace(0, 10, 2000001)
        s = 2j * np.pi * frequency
        exact = 1e-3 * 100e3 / (1 + s * 100e3 * 100e-12) * 1e-3 * load / (1 + s * load * 1e-12)
        index = np.argmax(np.abs(exact) <= 1)
        self.assertAlmostEqual(crossing / frequency[index], 1, delta=5e-3)
        self.assertAlmostEqual(margin, 180 + np.degrees(np.angle(exact[index])), delta=0.5)


class Benches(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def held_table(self, name, held, current, tail=0.45):
        sweep = np.linspace(0.3, 0.9, 7)
        levels = {"a": np.zeros(7), "b": sweep, "c": np.full(7, 0.6)}
        levels = {"a": levels[held], held: levels["a"]} | {key: value for key, value in levels.items() if key not in ("a", held)}
        columns = {"v-sweep": sweep} | {f"v(source_{key})": levels[key] for key in "abc"}
        columns["v(out)"] = measure.median3(*(levels[key] for key in "abc"))
        columns |= {f"i(vsource_{key})": (current if key == held else np.full(7, 1e-9)) for key in "abc"}
        columns["v(xvoter.xlta1.t)"] = np.full(7, tail)
        write_table(self.folder / f"held_{held}_{name}.txt", columns)

    def headroom_table(self, losing_level):
        """Two points per cell: the first input wins, then the second; the losing node sits at losing_level."""
        y1, y2 = np.array([0.6, 0.4]), np.array([0.4, 0.6])
        columns = {"v-sweep": np.array([0.0, 1.0]), "v(a)": y1, "v(b)": y2, "v(c)": y2,
                   "v(xvoter.min_ab)": y2, "v(xvoter.max_ab)": y1, "v(xvoter.min_maxab_c)": y1, "v(out)": y1}
        columns |= {f"v(source_{name})": columns[f"v({name})"] for name in "abc"}
        for cell, (first, second, follower) in measure.FIRST_STAGE.items():
            y1, y2 = (columns[name] for name in measure.CELL_NODES[cell][:2])
            winner_first = y1 < y2 if measure.CELLS[cell] == "min" else y1 > y2
            columns[f"v(xvoter.x{cell}.t)"] = np.full(2, 0.5)
            columns[f"v(xvoter.x{cell}.{follower})"] = np.full(2, 0.30)
            columns[f"v(xvoter.x{cell}.{first})"] = np.where(winner_first, 0.35, losing_level)
            columns[f"v(xvoter.x{cell}.{second})"] = np.where(winner_first, losing_level, 0.38)
        write_table(self.folder / "sweep_a_0.txt", columns)

    def test_headroom_judges_the_winning_node_only(self):
        for losing_level in (0.0, 0.5):
            self.headroom_table(losing_level)
            for margin in measure.headroom(measure.dc_points(self.folder, "sweep_*.txt")).values():
                self.assertAlmostEqual(margin, 0.12)

    def test_held_current_of_either_sign(self):
        for sign in (1, -1):
            for path in self.folder.glob("*.txt"):
                path.unlink()
            self.held_table("low", "a", sign * np.linspace(1e-6, 40e-6, 7))
            self.held_table("high", "b", -sign * np.full(7, 2e-6))
            figures = printed(measure.held_bench, self.folder)
            self.assertAlmostEqual(figures["held_current_ua"], 40, places=6)

    def test_held_current_worst_in_both_orders(self):
        self.held_table("low", "a", np.full(7, -3e-6))
        self.held_table("high", "a", np.full(7, 7e-6))
        self.assertAlmostEqual(printed(measure.held_bench, self.folder)["held_current_ua"], 7, places=6)
        self.held_table("low", "a", np.full(7, -9e-6))
        self.assertAlmostEqual(printed(measure.held_bench, self.folder)["held_current_ua"], 9, places=6)

    def test_held_current_is_the_held_pin_only(self):
        self.held_table("low", "c", np.full(7, 1e-6))
        self.assertAlmostEqual(printed(measure.held_bench, self.folder)["held_current_ua"], 1, places=6)

    def test_held_tail_voltage_is_printed(self):
        self.held_table("low", "a", np.full(7, 1e-6), tail=0.52)
        self.assertAlmostEqual(printed(measure.held_bench, self.folder)["t_held_a_low_v"], 0.52, places=6)

    def test_held_current_from_ngspice_in_both_orders(self):
        deck = (HERE / "cases" / "held_known_current.sp").read_text()
        self.assertIn(".param first=40u second=-25u", deck)
        for first, second, worst in (("40u", "-25u", 40), ("-25u", "40u", 40), ("-40u", "25u", 40)):
            for path in self.folder.glob("*"):
                path.unlink()
            text = deck.replace(".param first=40u second=-25u", f".param first={first} second={second}")
            (self.folder / "deck.sp").write_text(text)
            subprocess.run(["ngspice", "-b", "deck.sp"], cwd=self.folder, check=True, capture_output=True)
            self.assertAlmostEqual(printed(measure.held_bench, self.folder)["held_current_ua"], worst, places=3)

    def test_held_without_tables_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.held_bench(self.folder)

    def test_supply_current(self):
        time = np.linspace(0, 40e-6, 401)
        write_table(self.folder / "idd.txt", {"time": time, "i(vsupply)": np.where(time < 20e-6, -80e-6, -30e-6)})
        self.assertAlmostEqual(printed(measure.idd_bench, self.folder)["idd_ua"], 30, places=6)

    def test_command_fails_on_a_missing_table(self):
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(measure.main(["measure.py", "dc", str(self.folder)]), 1)
            self.assertEqual(measure.main(["measure.py", "nobench", str(self.folder)]), 2)


if __name__ == "__main__":
    unittest.main()
