"""Figures of bench div, from the waveforms that bench/div.sp writes in $SIGNOFF_DIR (div_<f>).

A cycle runs from one rising edge of fdiv to the next, both taken at half the supply. Its length
in input periods must be an integer to within a quarter period (the input is a fixed-frequency
source), and cycle k must equal entry k of the deck's table: the m present while run = 0 sets
cycle 0, the m written after the rising edge that starts cycle k-1 sets cycle k.
"""
import os
import sys

import numpy as np

TABLE = [16, 15, 17, 20, 5, 19, 8, 7, 12, 6, 18, 9, 14, 10, 13, 11, 16]
SPEED = 16                        # cycles checked at the other frequencies (every N once)
FULL, FMIN = 800e6, 300e6
TRIES = [1400e6, 1800e6, 2200e6, 2500e6]   # speed tries, as in the deck: 1.2 x the ring's top from the cold slow crossing to the hot fast one


def load(folder, f):
    path = os.path.join(folder, "div_%de6" % round(f / 1e6))
    with open(path) as text:
        names = text.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, k] for k, name in enumerate(names)}


def crossings(t, v, level, rising):
    above = v > level
    idx = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def wrong(rise, f, count):
    """Indices k < count of the cycles whose length is not entry k (a missing cycle is wrong)."""
    length = np.diff(rise) * f
    return [k for k in range(count)
            if k >= len(length) or abs(length[k] - round(length[k])) > 0.25 or round(length[k]) != TABLE[k]]


def johnson_next(x):
    return ((x << 1) & 0xFF) | (1 - (x >> 7))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    half = vdd / 2
    w = load(folder, FULL)
    t, fdiv = w["time"], w["v(fdiv)"]
    rise, fall = crossings(t, fdiv, half, True), crossings(t, fdiv, half, False)
    fall = fall[fall > rise[0]] if len(rise) else fall
    bad = wrong(rise, FULL, len(TABLE))
    dyn_errors = len(bad)
    ratio_errors = len({TABLE[k] for k in bad})
    # N = 16 in the last cycle of the sequence
    k16 = len(TABLE) - 1
    duty16 = power = float("nan")
    if k16 + 1 < len(rise) and k16 < len(fall) and rise[k16] < fall[k16] < rise[k16 + 1]:
        period = rise[k16 + 1] - rise[k16]
        duty16 = 100 * (fall[k16] - rise[k16]) / period
        inside = (t >= rise[k16]) & (t <= rise[k16 + 1])
        power = -np.trapezoid(w["i(vdv)"][inside], t[inside]) / period * vdd * 1e3
    # the Johnson state at each falling edge of fdiv (mid-cycle), starting from the reset state 0
    state, johnson_errors = 0, 0
    for k in range(len(TABLE)):
        if k >= len(fall):
            johnson_errors += 1
            continue
        got = sum(int(np.interp(fall[k], t, w[f"v(j{b})"]) > half) << b for b in range(8))
        johnson_errors += got != johnson_next(state)
        state = got
    # the timing contract: how soon after each rising edge of fdiv does m move at the pins
    lags = []
    for b in range(5):
        for tm in np.concatenate([crossings(t, w[f"v(m{b})"], half, True), crossings(t, w[f"v(m{b})"], half, False)]):
            before = rise[rise <= tm]
            if len(before):
                lags.append(tm - before[-1])
    m_lag = min(lags) * 1e9 if lags else float("nan")
    # speed: the first 16 cycles (every N once) at 800 MHz and at each try; fmax is the last of
    # these before the first that divides wrong, so a try above a failing one does not count
    right = [not any(k < SPEED for k in bad)]
    for f in TRIES:
        v = load(folder, f)
        right.append(not wrong(crossings(v["time"], v["v(fdiv)"], half, True), f, SPEED))
    fmax = 0.0
    for f, ok in zip([FULL] + TRIES, right):
        if not ok:
            break
        fmax = f / 1e6
    v = load(folder, FMIN)
    fmin_ok = 0 if wrong(crossings(v["time"], v["v(fdiv)"], half, True), FMIN, SPEED) else 1
    print(f"ratio_errors = {ratio_errors}")
    print(f"dyn_errors = {dyn_errors}")
    print(f"duty16_pct = {duty16:.3f}")
    print(f"fmax_mhz = {fmax:.0f}")
    print(f"fmin_ok = {fmin_ok}")
    print(f"johnson_errors = {johnson_errors}")
    print(f"power_mw = {power:.4f}")
    print(f"m_lag_min_ns = {m_lag:.3f}")
    if bad:
        length = np.diff(rise) * FULL
        print("wrong cycles at 800 MHz (index: entry -> measured): " + ", ".join(
            f"{k}: {TABLE[k]} -> {length[k]:.2f}" if k < len(length) else f"{k}: missing" for k in bad), file=sys.stderr)


if __name__ == "__main__":
    main()
