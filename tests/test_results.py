import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import results  # noqa: E402

HEAD = "row,where,value,unit,netlist\n"
ROWS = [{"name": "lock_all", "figure": "loop.phase_err_ps", "max": 50},
        {"name": "bandwidth", "figure": "model.bw_mhz", "min": 1.5, "max": 3},
        {"name": "lock_time", "figure": "loop.lock_time_us", "stretch": True}]


class Results(unittest.TestCase):
    def setUp(self):
        self.dir = pathlib.Path(tempfile.mkdtemp())
        (self.dir / "spec").mkdir()

    def run_values(self, text):
        (self.dir / "spec" / "values.csv").write_text(text)
        return results.values(self.dir)

    def test_corners_in_order_whatever_the_file_order(self):
        for lines in (["lock_all,fast,11.63,ps,schematic", "lock_all,tt,26.54,ps,schematic"],
                      ["lock_all,tt,26.54,ps,schematic", "lock_all,fast,11.63,ps,schematic"]):
            found = self.run_values(HEAD + "\n".join(lines) + "\nbandwidth,tt,2.13,MHz,schematic\n")
            text = results.table(ROWS, found, set(), "abc1234")
            line = next(l for l in text.splitlines() if l.startswith("| lock_all"))
            self.assertIn("tt 26.54, fast 11.63 ps", line)
            self.assertTrue(line.endswith("| met |"))

    def test_status_from_pending_and_stretch(self):
        found = self.run_values(HEAD + "lock_all,tt,61,ps,schematic\nbandwidth,tt,2.13,MHz,schematic\n"
                                "lock_time,tt,0.52,us,schematic\n")
        text = results.table(ROWS, found, {"lock_all"}, "abc1234")
        self.assertIn("| lock_all | loop.phase_err_ps | ≤ 50 | tt 61 ps | schematic | pending |", text)
        self.assertIn("| bandwidth | model.bw_mhz | 1.5 to 3 | tt 2.13 MHz | schematic | met |", text)
        self.assertIn("| lock_time | loop.lock_time_us | reported | tt 0.52 us | schematic | reported |", text)
        self.assertIn("commit abc1234", text)

    def test_row_without_figure_and_not_pending_fails(self):
        found = self.run_values(HEAD + "lock_all,tt,26.54,ps,schematic\n")
        with self.assertRaises(SystemExit):
            results.table(ROWS, found, set(), "abc1234")
        text = results.table(ROWS, found, {"bandwidth"}, "abc1234")
        self.assertIn("| bandwidth | model.bw_mhz | 1.5 to 3 | no figure |  | pending |", text)

    def test_missing_or_garbled_values_fail(self):
        with self.assertRaises(SystemExit):
            results.values(self.dir)
        for text in (HEAD, "row,value\nlock_all,26.54\n", HEAD + "lock_all,tt,nan?,ps,schematic\n"):
            with self.assertRaises(SystemExit):
                self.run_values(text)

    def test_markers(self):
        page = self.dir / "page.md"
        page.write_text(f"intro\n{results.BEGIN}\nold\n{results.END}\nafter\n")
        results.write(page, f"{results.BEGIN}\nnew\n{results.END}")
        self.assertEqual(page.read_text(), f"intro\n{results.BEGIN}\nnew\n{results.END}\nafter\n")
        for body in ("no markers\n", f"{results.END}\n{results.BEGIN}\n", f"{results.BEGIN}\n{results.BEGIN}\n{results.END}\n"):
            page.write_text(body)
            with self.assertRaises(SystemExit):
                results.write(page, "x")

    def test_pending_rows(self):
        pending = self.dir / "pending"
        pending.write_text("# note\nvanramp:spec:agree_settle   80 % at tt\nring-layout   not built\n"
                           "vanramp:spec:logic_bench  26 failures\n")
        self.assertEqual(results.pending_rows(pending), {"agree_settle", "logic_bench"})

    def test_configuration_rows_include_the_locked_file(self):
        names = [row["name"] for row in results.rows_of(results.CONFIG)]
        self.assertIn("lock_tt", names)
        self.assertIn("agree_settle", names)
        self.assertLess(names.index("lock_tt"), names.index("agree_settle"))

    def test_samples_as_their_range(self):
        rows = [{"name": "duty", "figure": "duty.duty_pct", "min": 46, "max": 54}]
        for lines in (["duty,tt sample 2,48.5,%,schematic", "duty,tt sample 1,50.9,%,schematic"],
                      ["duty,tt sample 1,50.9,%,schematic", "duty,tt sample 2,48.5,%,schematic"]):
            found = self.run_values(HEAD + "\n".join(lines) + "\nduty,slow sample 1,51.3,%,schematic\n")
            text = results.table(rows, found, set(), "abc1234")
            self.assertIn("| tt 48.5 to 50.9 (2 samples), slow 51.3 to 51.3 (1 samples) % |", text)

    def test_values_at_one_point_as_their_range(self):
        lines = ["bandwidth,tt,2.02,MHz,model", "bandwidth,slow,2.31,MHz,model", "bandwidth,tt,1.66,MHz,model",
                 "bandwidth,tt,2.4,MHz,model"]
        found = self.run_values(HEAD + "lock_all,tt,26.54,ps,schematic\n" + "\n".join(lines) + "\n")
        line = next(l for l in results.table(ROWS, found, set(), "abc1234").splitlines() if l.startswith("| bandwidth"))
        self.assertIn("| tt 1.66 to 2.4 (3 values), slow 2.31 MHz |", line)

    def model_log(self, corner, text):
        folder = self.dir / "spec" / "model" / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "command.log").write_text(text)

    def test_operating_points_lowest_highest_and_800(self):
        self.model_log("tt", "bw_n16_band = 6\nbw_n16_trim = 24\nbw_n16_mhz = 2.02\nbw_mhz = 2.02\n"
                             "bw_n10_band = 4\nbw_n10_trim = 24\nbw_n10_mhz = 2.41\n"
                             "bw_n16to15_band = 5\nbw_n16to15_trim = 27\nbw_n16to15_mhz = 1.55\nnoise = 3\n")
        self.model_log("slow", "bw_n9_band = 4\nbw_n9_trim = 25\nbw_n9_mhz = 2.6\n"
                               "bw_n16to8_band = 3\nbw_n16to8_trim = 28\nbw_n16to8_mhz = 1.9\n")
        found = results.operating_points(self.dir, ["tt", "slow"])
        self.assertEqual(found["tt"]["n16to15"], {"band": 5, "trim": 27, "mhz": 1.55})
        text = results.bandwidth_table(found, "abc1234")
        tt_absent = ", ".join(results.point_name(results.point_label(*p)) for p in results.BW_POINTS
                              if results.point_label(*p) not in ("n16", "n10", "n16to15"))
        self.assertIn("| tt | 3 | 1.55 MHz (N = 15 after 16, 5, 27) | 2.41 MHz (N = 10, 4, 24) | 2.02 MHz (6, 24) | "
                      f"{tt_absent} |", text)
        self.assertIn("| slow | 2 | 1.9 MHz (N = 8 after 16, 3, 28) | 2.6 MHz (N = 9, 4, 25) | no figure | N = 16, ", text)
        self.assertIn("commit abc1234", text)

    def test_every_point_printed_leaves_no_absent_point(self):
        self.model_log("tt", "".join(f"bw_{results.point_label(*p)}_band = 5\nbw_{results.point_label(*p)}_trim = 24\n"
                                     f"bw_{results.point_label(*p)}_mhz = 2\n" for p in results.BW_POINTS))
        text = results.bandwidth_table(results.operating_points(self.dir, ["tt"]), "abc1234")
        self.assertIn(f"| tt | {len(results.BW_POINTS)} | 2 MHz", text)
        self.assertTrue(next(l for l in text.splitlines() if l.startswith("| tt")).endswith("| none |"))

    def test_bandwidth_row_from_the_operating_points_when_bw_mhz_is_unprinted(self):
        found = self.run_values(HEAD + "lock_all,tt,26.54,ps,schematic\n")
        operating = {"tt": {"n16": {"mhz": 2.02}, "n16to15": {"mhz": 1.41}},
                     "fast": {"n8": {"mhz": 2.46}, "n16to9": {"mhz": 2.08}}}
        line = next(l for l in results.table(ROWS, found, {"bandwidth"}, "abc1234", operating).splitlines()
                    if l.startswith("| bandwidth"))
        self.assertIn("| missed at tt; no bw_mhz, since points gave no figure (bandwidth table); lowest at each "
                      "corner: tt 1.41 (N = 15 after 16), fast 2.08 (N = 9 after 16) MHz | model | pending |", line)
        operating["tt"]["n16to15"]["mhz"] = 1.6
        line = next(l for l in results.table(ROWS, found, {"bandwidth"}, "abc1234", operating).splitlines()
                    if l.startswith("| bandwidth"))
        self.assertIn("| within the limit at every point with a figure; ", line)

    def test_operating_points_missing_or_garbled_fail(self):
        with self.assertRaises(SystemExit):
            results.operating_points(self.dir, ["tt"])
        self.model_log("tt", "jitter_ps = 10\n")
        with self.assertRaises(SystemExit):
            results.operating_points(self.dir, ["tt"])
        self.model_log("tt", "bw_n12_mhz = 1.8\n")
        with self.assertRaises(SystemExit):
            results.bandwidth_table(results.operating_points(self.dir, ["tt"]), "abc1234")

    def test_six_digits(self):
        found = self.run_values(HEAD + "lock_all,tt,799.982,MHz,schematic\nbandwidth,tt,2.13,MHz,schematic\n")
        self.assertIn("tt 799.982 MHz", results.table(ROWS, found, set(), "abc1234"))


if __name__ == "__main__":
    unittest.main()
