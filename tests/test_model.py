import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))
import characterise  # noqa: E402
from measure import MeasureError, read_table  # noqa: E402
from test_measure import write_table  # noqa: E402

OSDI = ROOT / "build" / "model" / "rank_cell.osdi"

ROW = {"maximum": 1, "offset1_mv": 1.5, "offset2_mv": -2.0, "gain1": 0.99, "gain2": 0.995, "center_v": 0.6,
       "width_mv": 5.0, "tau_ns": 100.0, "slew_v_per_us": 2.0}


def step_response(slew_rate, tau, swing, duration=2e-6, points=20001):
    """x' = SR tanh((swing - x) / (SR tau)) from 0, by small forward steps."""
    time = np.linspace(0, duration, points)
    output = np.zeros(points)
    for index in range(1, points):
        slope = slew_rate * math.tanh((swing - output[index - 1]) / (slew_rate * tau))
        output[index] = output[index - 1] + slope * (time[index] - time[index - 1])
    return time, output


class Fits(unittest.TestCase):
    def test_line_of_known_offset_and_gain(self):
        winner = np.linspace(0.3, 0.9, 7)
        offset, gain = characterise.fit_line(winner, 0.6 + 0.98 * (winner - 0.6) - 2e-3, 0.6)
        self.assertAlmostEqual(offset, -2e-3, places=9)
        self.assertAlmostEqual(gain, 0.98, places=9)

    def test_line_offset_sign_follows_the_output(self):
        winner = np.linspace(0.3, 0.9, 7)
        self.assertGreater(characterise.fit_line(winner, winner + 1e-3, 0.6)[0], 0)
        self.assertLess(characterise.fit_line(winner, winner - 1e-3, 0.6)[0], 0)

    def test_line_of_two_points_fails(self):
        with self.assertRaises(MeasureError):
            characterise.fit_line([0.3, 0.9], [0.3, 0.9], 0.6)

    def test_line_over_a_narrow_span_fails(self):
        with self.assertRaises(MeasureError):
            characterise.fit_line([0.60, 0.61, 0.62], [0.60, 0.61, 0.62], 0.6)

    def test_width_of_a_maximum_and_a_minimum(self):
        for maximum in (True, False):
            output = float(characterise.smooth_select(0.60, 0.63, 8e-3, maximum))
            self.assertAlmostEqual(characterise.fit_width(0.60, 0.63, output, maximum), 8e-3, places=8)

    def test_width_in_both_orders(self):
        first = characterise.fit_width(0.60, 0.63, float(characterise.smooth_select(0.60, 0.63, 4e-3, True)), True)
        second = characterise.fit_width(0.63, 0.60, float(characterise.smooth_select(0.63, 0.60, 4e-3, True)), True)
        self.assertAlmostEqual(first, 4e-3, places=8)
        self.assertAlmostEqual(second, 4e-3, places=8)

    def test_output_beyond_the_winner_takes_the_least_width(self):
        self.assertEqual(characterise.fit_width(0.60, 0.63, 0.629, True), 1e-5)
        self.assertEqual(characterise.fit_width(0.60, 0.63, 0.601, False), 1e-5)

    def test_output_out_of_reach_fails(self):
        with self.assertRaises(MeasureError):
            characterise.fit_width(0.60, 0.63, 0.9, True)

    def test_corner_of_a_single_pole(self):
        frequency = np.logspace(3, 9, 241)
        response = 0.99 / (1 + 1j * frequency / 1.6e6)
        self.assertAlmostEqual(characterise.corner_frequency(frequency, response) / 1.6e6, 1, places=2)

    def test_response_that_never_falls_fails(self):
        frequency = np.logspace(3, 6, 31)
        with self.assertRaises(MeasureError):
            characterise.corner_frequency(frequency, 1 / (1 + 1j * frequency / 1e8))

    def test_slew_of_a_model_step_in_both_directions(self):
        tau, slew_rate, swing = 100e-9, 1.5e6, 0.4
        time, output = step_response(slew_rate, tau, swing)
        rising = characterise.transition_time(time, output, 0, 2e-6)
        falling = characterise.transition_time(time, swing - output, 0, 2e-6)
        self.assertAlmostEqual(rising, falling, places=12)
        self.assertAlmostEqual(rising / characterise.model_transition_time(slew_rate, swing, tau), 1, places=3)
        self.assertAlmostEqual(characterise.fit_slew(rising, swing, tau) / slew_rate, 1, places=2)

    def test_slew_rate_is_not_off_by_two(self):
        tau, swing = 100e-9, 0.4
        slow = characterise.fit_slew(characterise.model_transition_time(1e6, swing, tau), swing, tau)
        fast = characterise.fit_slew(characterise.model_transition_time(2e6, swing, tau), swing, tau)
        self.assertAlmostEqual(fast / slow, 2, places=3)

    def test_step_faster_than_the_pole_fails(self):
        with self.assertRaises(MeasureError):
            characterise.fit_slew(100e-9, 0.4, 100e-9)

    def test_flat_waveform_fails(self):
        time = np.linspace(0, 1e-6, 101)
        with self.assertRaises(MeasureError):
            characterise.transition_time(time, 0.6 + 0 * time, 0, 1e-6)


class Parameters(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def rows(self):
        return {cell: dict(ROW, maximum=int(characterise.is_maximum(cell))) for cell in characterise.CELLS}

    def test_table_round_trip(self):
        characterise.write_parameters(self.folder / "p.txt", self.rows())
        self.assertEqual(characterise.read_parameters(self.folder / "p.txt"), self.rows())

    def test_missing_table_fails(self):
        with self.assertRaises(MeasureError):
            characterise.read_parameters(self.folder / "absent.txt")

    def test_missing_cell_fails(self):
        rows = self.rows()
        del rows["lta2"]
        characterise.write_parameters(self.folder / "p.txt", rows)
        with self.assertRaises(MeasureError):
            characterise.read_parameters(self.folder / "p.txt")

    def test_garbled_and_truncated_rows_fail(self):
        characterise.write_parameters(self.folder / "p.txt", self.rows())
        text = (self.folder / "p.txt").read_text()
        for broken in (text.replace("0.99 ", "0.9x ", 1), text.replace(" 2\n", "\n", 1), text.replace("1.5", "nan", 1)):
            (self.folder / "p.txt").write_text(broken)
            with self.assertRaises(MeasureError):
                characterise.read_parameters(self.folder / "p.txt")

    def test_model_output_of_known_parameters(self):
        self.assertAlmostEqual(float(characterise.model_output(ROW, 0.8, 0.3)), 0.6 + 0.99 * 0.2 + 1.5e-3, places=6)
        self.assertAlmostEqual(float(characterise.model_output(ROW, 0.3, 0.8)), 0.6 + 0.995 * 0.2 - 2e-3, places=6)
        low = dict(ROW, maximum=0)
        self.assertAlmostEqual(float(characterise.model_output(low, 0.8, 0.3)), 0.6 - 0.995 * 0.3 - 2e-3, places=6)


class Agreement(unittest.TestCase):
    def points(self, out_shift):
        a = np.array([0.25, 0.40, 0.60, 0.61])
        b = np.array([0.60, 0.60, 0.25, 0.60])
        c = np.array([0.95, 0.95, 0.95, 0.95])
        out = characterise.median3(a, b, c) + np.asarray(out_shift)
        return {"v(source_a)": a, "v(source_b)": b, "v(source_c)": c, "v(out)": out}

    def test_known_difference(self):
        difference, first, second = characterise.selection_error_difference(
            self.points([1e-3, 0, 0, 0]), self.points([-2e-3, 0, 0, 0]))
        self.assertAlmostEqual(difference, 3e-3, places=12)
        self.assertAlmostEqual(first, 1e-3, places=12)
        self.assertAlmostEqual(second, 2e-3, places=12)

    def test_worst_in_both_orders(self):
        for shifts in ([4e-3, 1e-3, 0, 0], [1e-3, 4e-3, 0, 0]):
            difference, _, _ = characterise.selection_error_difference(self.points(shifts), self.points([0] * 4))
            self.assertAlmostEqual(difference, 4e-3, places=12)

    def test_close_inputs_are_left_out(self):
        difference, _, _ = characterise.selection_error_difference(
            self.points([0, 0, 0, 50e-3]), self.points([0] * 4))
        self.assertEqual(difference, 0)

    def test_different_points_fail(self):
        other = self.points([0] * 4)
        other["v(source_a)"] = other["v(source_a)"] + 1e-3
        with self.assertRaises(MeasureError):
            characterise.selection_error_difference(self.points([0] * 4), other)

    def test_sweep_tables_are_counted(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        write_table(folder / "sweep_a_0.txt", self.points([0] * 4))
        with self.assertRaises(MeasureError):
            characterise.voter_points(folder)


class Decks(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def test_top_netlist_loses_its_includes_only(self):
        text = characterise.top_without_includes(ROOT / "netlist" / "darmedianvoter.sp")
        self.assertNotIn(".include", text)
        self.assertIn(".subckt darmedianvoter", text)
        self.assertIn("xlta2 max_ab C min_maxab_c", text)

    def test_top_netlist_without_the_voter_fails(self):
        (self.folder / "top.sp").write_text(".include bias.sp\n.subckt other A B\n.ends other\n")
        with self.assertRaises(MeasureError):
            characterise.top_without_includes(self.folder / "top.sp")

    def test_ngspice_error_fails(self):
        deck = "* broken\nv1 a 0 dc 1\nx1 a 0 nosuchcell\n.control\nop\necho deck finished\n.endc\n.end\n"
        with self.assertRaises(MeasureError):
            characterise.run_decks(self.folder, {"broken": deck})

    def test_missing_vector_fails(self):
        deck = "* missing\nv1 a 0 dc 1\nr1 a 0 1k\n.control\nop\nprint v(nothing)\necho deck finished\n.endc\n.end\n"
        with self.assertRaises(MeasureError):
            characterise.run_decks(self.folder, {"missing": deck})

    def test_deck_that_stops_early_fails(self):
        deck = "* short\nv1 a 0 dc 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
        with self.assertRaises(MeasureError):
            characterise.run_decks(self.folder, {"short": deck})

    def test_clean_deck_passes(self):
        deck = "* clean\nv1 a 0 dc 1\nr1 a 0 1k\n.control\nop\necho deck finished\n.endc\n.end\n"
        characterise.run_decks(self.folder, {"clean": deck})


class Command(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def run_command(self, environment):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
        clean = {name: value for name, value in os.environ.items() if name not in names}
        return subprocess.run([sys.executable, str(ROOT / "model" / "characterise.py")], cwd=ROOT,
                              env=clean | environment, capture_output=True, text=True)

    def test_without_signoff_environment_fails(self):
        self.assertNotEqual(self.run_command({}).returncode, 0)

    def test_missing_netlist_fails(self):
        (self.folder / "header.spice").write_text(".param vdd=1.2\n")
        result = self.run_command({"SIGNOFF_DIR": str(self.folder), "SIGNOFF_HEADER": str(self.folder / "header.spice"),
                                   "SIGNOFF_NETLIST": str(self.folder / "absent.spice"), "SIGNOFF_VDD": "1.2"})
        self.assertEqual(result.returncode, 1)
        self.assertIn("absent.spice", result.stderr)
        self.assertNotIn("sel_error_diff_mv", result.stdout)


class VerilogModel(unittest.TestCase):
    """rank_cell.va in ngspice against the equations that the fit assumes."""

    def setUp(self):
        if not OSDI.is_file():
            self.fail(f"{OSDI} is missing; make model builds it")
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def run_deck(self, body):
        # as tight as the model voter's deck
        (self.folder / "deck.sp").write_text(f"""* rank_cell check
.control
pre_osdi {OSDI}
.endc
.option reltol=1e-6
.model high rank_cell maximum=1 offset1=1.5m offset2=-2m gain1=0.99 gain2=0.995 center=0.6 width=5m
+ tau=100n slew_rate=2e6
.model low rank_cell maximum=0 offset1=1.5m offset2=-2m gain1=0.99 gain2=0.995 center=0.6 width=5m
+ tau=100n slew_rate=2e6
nhigh y1 y2 high high
nlow y1 y2 low low
cload high 0 2p
v1 y1 0 dc 0.6 ac 1 pwl(0 0.4 100n 0.4 101n 0.8)
v2 y2 0 dc 0.3
.control
set wr_singlescale
set wr_vecnames
{body}
echo deck finished
.endc
.end
""")
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=self.folder, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("deck finished", result.stdout)

    def test_dc_follows_the_equations(self):
        self.run_deck("dc v2 0.3 0.9 0.005\nwrdata dc.txt v(y1) v(y2) v(high) v(low)")
        table = read_table(self.folder / "dc.txt")
        y1, y2 = table["v(y1)"], table["v(y2)"]
        for name, maximum in (("v(high)", 1), ("v(low)", 0)):
            expected = characterise.model_output(dict(ROW, maximum=maximum), y1, y2)
            self.assertLess(np.max(np.abs(table[name] - expected)), 1e-5)

    def test_pole_is_tau(self):
        self.run_deck("ac dec 40 10k 100meg\nwrdata ac.txt v(high)")
        table = read_table(self.folder / "ac.txt")
        pole = characterise.corner_frequency(table["frequency"].real, table["v(high)"])
        self.assertAlmostEqual(pole * 2 * math.pi * 100e-9, 1, places=2)

    def test_step_follows_the_slew_limit(self):
        self.run_deck("tran 1n 2u 0 1n\nwrdata tran.txt v(high)")
        table = read_table(self.folder / "tran.txt")
        time, output = table["time"], table["v(high)"]
        swing = float(output[-1] - output[0])
        measured = characterise.transition_time(time, output, 100e-9, 2e-6)
        self.assertAlmostEqual(measured / characterise.model_transition_time(2e6, swing, 100e-9), 1, places=2)


if __name__ == "__main__":
    unittest.main()
