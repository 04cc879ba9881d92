import os
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "bench", "plot_layout.py")
PYTHON = os.environ.get("PYTHON_EXE", "")

# a 20 x 10 um cell with one metal1 shape, written by KLayout itself
MAKE_GDS = """
import sys, klayout.db as db
ly = db.Layout(); ly.dbu = 0.001
top = ly.create_cell("probe")
top.shapes(ly.layer(68, 20)).insert(db.Box(0, 0, 20000, 10000))
ly.write(sys.argv[1])
"""


def run(*args):
    return subprocess.run([PYTHON, SCRIPT, *args], capture_output=True, text=True)


class PlotLayout(unittest.TestCase):
    def setUp(self):
        self.assertTrue(PYTHON, "PYTHON_EXE (the Python with KLayout's module) is not set")
        self.dir = tempfile.TemporaryDirectory()
        self.png = os.path.join(self.dir.name, "out.png")

    def tearDown(self):
        self.dir.cleanup()

    def test_known_cell(self):
        gds = os.path.join(self.dir.name, "probe.gds")
        subprocess.run([PYTHON, "-c", MAKE_GDS, gds], check=True)
        res = run(gds, self.png, "200")
        self.assertEqual(res.returncode, 0, res.stderr)
        self.assertIn("probe, 20.0 x 10.0 um", res.stdout)
        with open(self.png, "rb") as f:
            head = f.read(24)
        self.assertEqual(head[:8], b"\x89PNG\r\n\x1a\n")
        width = int.from_bytes(head[16:20], "big")
        height = int.from_bytes(head[20:24], "big")
        self.assertEqual((width, height), (200, 100))

    def test_missing_gds(self):
        res = run(os.path.join(self.dir.name, "none.gds"), self.png)
        self.assertNotEqual(res.returncode, 0)
        self.assertIn("no GDS", res.stderr)
        self.assertFalse(os.path.exists(self.png))

    def test_garbled_gds(self):
        gds = os.path.join(self.dir.name, "bad.gds")
        with open(gds, "wb") as f:
            f.write(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
        res = run(gds, self.png)
        self.assertNotEqual(res.returncode, 0)
        self.assertFalse(os.path.exists(self.png))


if __name__ == "__main__":
    unittest.main()
