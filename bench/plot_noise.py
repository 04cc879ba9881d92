#!/usr/bin/env python3
"""Writes doc/plots/phase_noise.png, the free-running ring's L(f) by source group, from
noise/ring_noise.txt in a run folder of the model bench (`python3 bench/model.py`).

usage: plot_noise.py [RUN_FOLDER [PNG]]
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ring_noise  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build/signoff/vanramp.sim.model/spec/model/tt"
GROUPS = ("stage_white", "stage_flicker", "bias_white", "bias_flicker", "control_white", "control_flicker")
HEAD = re.compile(r"^# ring noise estimate at (-?[0-9.]+) C, ([0-9.]+) V")


def read_details(path):
    """The plot's inputs from a ring_noise.txt: temperature, supply, f0 and every source group."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"no noise report: {error}") from None
    head = HEAD.match(lines[0]) if lines else None
    if not head:
        raise ValueError(f"{path}: the first line names no temperature and supply")
    details = {"temp": float(head.group(1)), "vdd": float(head.group(2)), "groups": {}}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            if words[:1] == ["f0_hz"]:
                details["f0"] = float(words[1])
            elif words[:1] == ["group"]:
                details["groups"][words[1]] = float(words[2])
        except (IndexError, ValueError):
            raise ValueError(f"{path}, line {number}: cannot read '{line}'") from None
    missing = [g for g in GROUPS if g not in details["groups"]]
    if "f0" not in details or missing:
        raise ValueError(f"{path}: no {'f0_hz' if 'f0' not in details else ', '.join(missing)}")
    if not details["f0"] > 0 or any(not v >= 0 for v in details["groups"].values()):
        raise ValueError(f"{path}: f0 or a group is not a positive figure")
    return details


def main(argv):
    run = Path(argv[0]) if argv else RUN
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "doc/plots/phase_noise.png"
    try:
        details = read_details(run / "noise/ring_noise.txt")
    except ValueError as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    ring_noise.plot(out, None, details)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
