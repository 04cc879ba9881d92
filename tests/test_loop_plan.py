import os
import sys
import threading
import time
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'bench'))
os.environ.setdefault('PDK_ROOT', '/nonexistent')
import loop  # noqa: E402


class FakeBench:
    def __init__(self):
        self.stopped = threading.Event()

    def stop(self):
        self.stopped.set()


class Plan(unittest.TestCase):
    def plan(self):
        self.log = []
        self.lock = threading.Lock()
        self.busy = 0
        self.most = 0
        return loop.Plan(FakeBench())

    def stage(self, name, seconds, value):
        def work(*inputs):
            with self.lock:
                self.busy += 1
                self.most = max(self.most, self.busy)
                self.log.append(("start", name, inputs))
            time.sleep(seconds)
            with self.lock:
                self.busy -= 1
                self.log.append(("end", name))
            return value
        return work

    def test_inputs_first_then_listed_order_on_two_workers(self):
        plan = self.plan()
        plan.add("a", self.stage("a", 0.05, 1))
        plan.add("b", self.stage("b", 0.01, 2), "a")
        plan.add("c", self.stage("c", 0.01, 3), "a", "b")
        plan.add("d", self.stage("d", 0.2, 4))
        plan.add("e", self.stage("e", 0.01, 5))
        results = plan.run()
        self.assertEqual(results, {"a": 1, "b": 2, "c": 3, "d": 4, "e": 5})
        starts = [entry[1] for entry in self.log if entry[0] == "start"]
        self.assertEqual(starts[:2], ["a", "d"])
        self.assertLess(starts.index("b"), starts.index("e"))
        self.assertIn(("start", "c", (1, 2)), self.log)
        self.assertLess(self.log.index(("end", "b")), self.log.index(("start", "c", (1, 2))))
        self.assertEqual(self.most, 2)

    def test_three_workers(self):
        self.log, self.lock, self.busy, self.most = [], threading.Lock(), 0, 0
        plan = loop.Plan(FakeBench(), workers=3)
        for name in "abcd":
            plan.add(name, self.stage(name, 0.1, name))
        plan.add("e", self.stage("e", 0.01, "e"), "a", "b", "c")
        self.assertEqual(plan.run(), {n: n for n in "abcde"})
        starts = [entry[1] for entry in self.log if entry[0] == "start"]
        self.assertEqual(sorted(starts[:3]), ["a", "b", "c"])
        self.assertEqual(self.most, 3)

    def test_failure_stops_the_plan(self):
        plan = self.plan()

        def broken():
            raise ValueError("deck failed")
        plan.add("a", broken)
        plan.add("b", self.stage("b", 0.01, 2), "a")
        plan.add("c", self.stage("c", 0.1, 3))
        with self.assertRaises(ValueError):
            plan.run()
        self.assertTrue(plan.bench.stopped.is_set())
        self.assertNotIn("b", [entry[1] for entry in self.log])

    def test_exit_in_a_stage_is_raised(self):
        plan = self.plan()
        plan.add("a", lambda: sys.exit(1))
        with self.assertRaises(SystemExit):
            plan.run()

    def test_unmet_input_fails(self):
        plan = self.plan()
        plan.add("a", self.stage("a", 0.01, 1), "missing")
        with self.assertRaises(RuntimeError):
            plan.run()


if __name__ == '__main__':
    unittest.main()
