"""Waveforms and tables of the model bench's decks turned into the model's parameters.

Every function raises ValueError on a missing, short or garbled input: a parameter that
cannot be measured is never guessed.
"""
import math
import re
from pathlib import Path

import numpy as np

STEPS_PER_CYCLE = 50
TARGET_HZ = 800e6

NOISE_NAMES = ("ring_white_c_s", "ring_flicker_corner_hz", "bbpd_sigma_s", "ref_jitter_s")
SCALARS = ("temp_c", "vdd_v", "f_ref_hz", "ring_restart_s", "ring_restart_phase", "prop_mismatch",
           "dac_fine_vps", "dac_full_vps", "dac_leak_vps", "dac_leak_slope_per_s", "dac_vdiff_max_v",
           "rc_tau_s", "irst_residue_v", "dac_code_step_lsb", "bbpd_offset_s", "dac_step_tau_s") + NOISE_NAMES + (
           "ring_vtoi_tau_s", "logic_pin_delay_s", "logic_gear_delay_s", "prop_sign_delay_s")
LISTS = {"ring_kistv_hz_per_a": 8, "prop_ip_a": 32, "prop_boost": 3, "dac_change_lsb": 2, "dac_step_lsb": 18}
ORDER = (["temp_c", "vdd_v", "f_ref_hz", "ring_vdiff_v"] + [f"ring_f_hz_{b}" for b in range(8)]
         + ["ring_kistv_hz_per_a", "ring_restart_s", "ring_restart_phase", "prop_ip_a", "prop_boost",
            "prop_mismatch", "dac_fine_vps", "dac_full_vps", "dac_leak_vps", "dac_leak_slope_per_s",
            "dac_change_lsb", "dac_vdiff_max_v", "rc_tau_s", "irst_residue_v", "dac_code_step_lsb",
            "bbpd_offset_s"]
         + list(NOISE_NAMES))
# written when measured; the model leaves their terms out without them
OPTIONAL = (("dac_step_lsb", "dac_step_tau_s") + tuple(f"ring_kistv_hz_per_a_{b}" for b in range(8))
            + ("ring_vtoi_tau_s", "logic_pin_delay_s", "logic_gear_delay_s", "prop_sign_delay_s"))
POLE_TAUS = np.exp(np.linspace(np.log(0.05e-9), np.log(30e-9), 400))


# files

def load_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    with open(path) as text:
        names = text.readline().split()
        rows = []
        for number, line in enumerate(text, 2):
            words = line.split()
            if len(words) != len(names):
                raise ValueError(f"{path} line {number}: {len(words)} columns, not {len(names)}")
            try:
                rows.append([float(w) for w in words])
            except ValueError:
                raise ValueError(f"{path} line {number}: not numbers") from None
    if len(names) < 2 or len(rows) < 2:
        raise ValueError(f"{path} holds no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    return {name: data[:, k] for k, name in enumerate(names)}


def header_value(text, pattern, what):
    found = re.findall(pattern, text, flags=re.I | re.M)
    if len(found) != 1:
        raise ValueError(f"the header gives {len(found)} {what} lines, not one")
    return float(found[0])


def header_temperature(text):
    return header_value(text, r"^\s*\.temp\s+(\S+)\s*$", ".temp")


def header_vdd(text):
    return header_value(text, r"^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", "vdd")


def logged_values(text, names):
    """`name = number` lines that a deck echoed, for the names asked; each must be there once."""
    out = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise ValueError(f"the log gives {len(found)} values of {name}, not one")
        try:
            out[name] = float(found[0])
        except ValueError:
            raise ValueError(f"{name} = {found[0]} is not a number") from None
        if not math.isfinite(out[name]):
            raise ValueError(f"{name} = {found[0]} is not finite")
    return out


# edges and the ring

def rising_edges(t, v, level):
    """Rising crossings of level, by linear interpolation between samples."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if len(t) < 2 or len(t) != len(v):
        raise ValueError("a waveform needs two samples or more, as many times as values")
    above = v >= level
    k = np.nonzero(~above[:-1] & above[1:])[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def ring_frequency(edges, start, stop, skip, count):
    """Frequency over `count` periods of the edges after `start`, the first `skip` edges left
    out (the settling of a restart or a step); every edge used lies before `stop`."""
    e = np.asarray(edges)
    e = e[(e > start) & (e < stop)]
    if len(e) < skip + count + 1:
        raise ValueError(f"{len(e)} edges between {start:.4g} s and {stop:.4g} s, {skip + count + 1} needed")
    e = e[skip:skip + count + 1]
    return count / (e[-1] - e[0])


def check_steps(t, start, stop, freq, least=STEPS_PER_CYCLE):
    """The simulator's largest step inside [start, stop] is at most a period over `least`."""
    t = np.asarray(t)
    inside = t[(t >= start) & (t <= stop)]
    if len(inside) < 2:
        raise ValueError("no time steps inside the window")
    steps = 1 / (freq * np.max(np.diff(inside)))
    if steps < least * 0.999:
        raise ValueError(f"{steps:.1f} time steps a cycle at {freq / 1e6:.1f} MHz, under {least}")


def restart(t, run, edges, level, settle=4):
    """Delay from run's rising crossing to the first rising edge after it, and the ring's phase
    (cycles) at that edge on the train of the steady edges (from edge `settle` on), which the
    model's ring keeps after a restart: 0 when the first edge lies on that train, 0.1 when the
    next edge comes 0.9 of a period after it."""
    starts = rising_edges(t, run, level)
    if len(starts) != 1:
        raise ValueError(f"run rises {len(starts)} times, not once")
    e = np.asarray(edges)
    e = e[e > starts[0]]
    if len(e) < settle + 3:
        raise ValueError(f"{len(e)} edges after the restart, {settle + 3} needed")
    k = np.arange(settle, len(e))
    period, origin = np.polyfit(k, e[settle:], 1)
    spread = np.sqrt(np.mean((e[settle:] - (origin + period * k)) ** 2))
    late = e[0] - origin
    if late < 0:
        if -late > max(3 * spread, 0.5e-12):
            raise ValueError(f"the first edge after a restart comes {-late * 1e12:.2f} ps early on the "
                             "steady train, which the model's restart cannot take")
        late = 0.0
    return e[0] - starts[0], (late / period) % 1.0


def band_for(target, vdiff, curves):
    """The band whose range holds target and whose centre (V_diff = 0) lies nearest it, by
    ratio."""
    vdiff = np.asarray(vdiff)
    centre = int(np.argmin(np.abs(vdiff)))
    if abs(vdiff[centre]) > 1e-9:
        raise ValueError("the V_diff points hold no 0")
    held = [b for b, f in enumerate(curves) if min(f) <= target <= max(f)]
    if not held:
        raise ValueError(f"no band holds {target / 1e6:.1f} MHz")
    return min(held, key=lambda b: abs(math.log(curves[b][centre] / target)))


def vdiff_for(target, vdiff, freq):
    """V_diff where a band's curve (rising, piecewise linear) meets target."""
    f = np.asarray(freq, float)
    if len(f) != len(vdiff) or len(f) < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("a band's frequency must rise at every V_diff point")
    if not f[0] <= target <= f[-1]:
        raise ValueError(f"{target / 1e6:.1f} MHz lies outside the band")
    return float(np.interp(target, f, vdiff))


def device_nets(words):
    """The nets of one netlist element: a subcircuit's up to its cell name, a primitive's two or
    four."""
    kind = words[0][0].lower()
    if kind == "x":
        end = next((i for i, w in enumerate(words) if "=" in w), len(words)) - 1
        return words[1:end]
    if kind == "m":
        return words[1:5]
    if kind in "rcl":
        return words[1:3]
    raise ValueError(f"element {words[0]} is of no kind that an input stage holds")


def input_stage(netlist, cell, inputs, name, depth=2, supplies=("vdd", "vss")):
    """A bench copy of what a cell presents at its inputs: its devices within `depth` nets of
    them, walking through no other port, and those whose every net is then reached (the diodes
    that end the reached ports).
    Returns the copy as a subcircuit and its ports, in the cell's order."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ends\b", netlist)
    if not match:
        raise ValueError(f"the netlist has no {cell}")
    ports = match[1].split()
    body = re.sub(r"\n\+", " ", match[2])
    devices = [line.split() for line in body.split("\n") if line.strip() and line.strip()[0].lower() in "xmrcl"]
    nets = [device_nets(d) for d in devices]
    reached, frontier = set(inputs), set(inputs)
    for _ in range(depth):
        # the cell's other ports end the walk: what lies behind them is the cell's inside
        frontier = {n for ns in nets if set(ns) & frontier for n in ns} - set(supplies) - reached
        reached |= frontier
        frontier -= set(ports)
    known = reached | set(supplies)
    kept = [(d, ns) for d, ns in zip(devices, nets) if set(ns) <= known]
    for net in reached - set(ports):
        if sum(ns.count(net) for _, ns in kept) < 2:
            raise ValueError(f"net {net} of the copy of {cell}'s inputs is left open")
    for net in inputs:
        if not any(net in ns for _, ns in kept):
            raise ValueError(f"the copy of {cell}'s inputs holds nothing on {net}")
    outer = [p for p in ports if p in known]
    text = f".subckt {name} {' '.join(outer)}\n" + "\n".join(" ".join(d) for d, _ in kept) + f"\n.ends {name}\n"
    return text, outer


# proportional path

def prop_figures(x1, boosted, codes):
    """Ip per trim code (mean of source and sink magnitudes at x1), the boost ratios and the
    source/sink mismatch. x1[up] holds the 32 codes' currents at x1 (up 1 and 0), boosted[boost]
    [up] those at x4 and x16 for the trim codes `codes`; every current as measured into istv, a
    source positive, a sink negative."""
    table = {}
    for boost, given, count in ((1, {1: x1}, 32), (4, boosted, len(codes)), (16, boosted, len(codes))):
        for up in (1, 0):
            try:
                values = np.asarray(x1[up] if boost == 1 else given[boost][up], float)
            except (KeyError, TypeError):
                raise ValueError(f"no currents for boost x{boost}, up = {up}") from None
            if values.shape != (count,) or not np.all(np.isfinite(values)):
                raise ValueError(f"boost x{boost}, up = {up}: {count} finite currents needed")
            if np.any(values * (1 if up else -1) <= 0):
                raise ValueError(f"boost x{boost}, up = {up}: a current of the wrong sign")
            table[boost, up] = np.abs(values)
    if not codes or any(not 0 <= c <= 31 for c in codes):
        raise ValueError("the boosted currents' trim codes must lie in 0..31")
    source, sink = table[1, 1], table[1, 0]
    ratios = [1.0]
    for boost in (4, 16):
        ratios.append(float(np.mean(np.concatenate([table[boost, 1] / source[codes], table[boost, 0] / sink[codes]]))))
    mismatch = float((source.sum() - sink.sum()) / (source.sum() + sink.sum()))
    return list((source + sink) / 2), ratios, mismatch


# integral path

def value_at(t, v, when):
    t = np.asarray(t)
    if not t[0] <= when <= t[-1]:
        raise ValueError(f"{when:.4g} s lies outside the run (0 to {t[-1]:.4g} s)")
    return float(np.interp(when, t, v))


def slope(t, v, start, stop, low=-np.inf, high=np.inf):
    """Least-squares slope of v over [start, stop], only where low <= v <= high."""
    t, v = np.asarray(t), np.asarray(v)
    keep = (t >= start) & (t <= stop) & (v >= low) & (v <= high)
    if np.count_nonzero(keep) < 10:
        raise ValueError(f"{np.count_nonzero(keep)} samples for a slope, 10 needed")
    return float(np.polyfit(t[keep], v[keep], 1)[0])


def compliance(t, vdiff, segments, half=10e-9, every=5e-9, tolerance=0.10):
    """Largest |V_diff| up to which the slope of each driven segment stays within `tolerance`
    of its value nearest V_diff = 0; segments are (start, stop) of constant codes. Where a
    segment never leaves that band, the span it swept counts."""
    t, vdiff = np.asarray(t), np.asarray(vdiff)
    limit = np.inf
    for start, stop in segments:
        times = np.arange(start + half, stop - half, every)
        if len(times) < 10:
            raise ValueError("a compliance segment shorter than ten slope points")
        level = np.interp(times, t, vdiff)
        local = (np.interp(times + half, t, vdiff) - np.interp(times - half, t, vdiff)) / (2 * half)
        reference = local[np.argmin(np.abs(level))]
        if reference == 0:
            raise ValueError("a compliance segment does not move")
        bad = np.abs(local / reference - 1) > tolerance
        limit = min(limit, np.min(np.abs(level[bad])) if bad.any() else np.max(np.abs(level)))
    return float(limit)


def rc_lag(t, v_in, v_out, start, stop, low=-np.inf, high=np.inf):
    """Time constant of a first-order lag from its output's delay behind a ramp at its input:
    on a steady ramp of rate a, v_out = v_in - a*tau. Only where low <= v_in <= high."""
    rate = slope(t, v_in, start, stop, low, high)
    if rate == 0:
        raise ValueError("the input does not ramp")
    t, v_in = np.asarray(t), np.asarray(v_in)
    keep = (t >= start) & (t <= stop) & (v_in >= low) & (v_in <= high)
    return float(np.mean(v_in[keep] - np.asarray(v_out)[keep]) / rate)


def irst_residue(t, vdiff, irst, level, after=1e-9):
    """V_diff `after` the first rising crossing of irst at level."""
    edges = rising_edges(t, irst, level)
    if len(edges) < 1:
        raise ValueError("irst never rises")
    return value_at(t, vdiff, edges[0] + after)


def change_errors(t, vdiff, seq, start, period, holds, windows, hold=4, before=50e-12):
    """Net error of every code change, in fine LSB-cycles, over each window (i0, i1) of the
    code sequence seq (code i from start + i*period): the V_diff change over the window less
    what the codes integrate at the rates of the holds, over the number of changes. V_diff is
    read `before` each window's edges, so a window holds the change at i0 and not the one at
    i1. Both ends must close a hold of one code: the integrators then lead the RC filter's
    capacitors by the same charge, and the drivers' delay cancels. holds maps a code to the
    first index of `hold` codes held, whose last cycle but a half gives its settled rate; the
    fine LSB is half the rate of +1 less that of -1."""
    t = np.asarray(t)
    if t[-1] < start + len(seq) * period - before:
        raise ValueError(f"the run ends at {t[-1]:.4g} s, before its code sequence")

    def v(i):
        return value_at(t, vdiff, start + i * period - before)

    rate = {}
    for code, i in holds.items():
        if list(seq[i:i + hold]) != [code] * hold:
            raise ValueError(f"the hold of {code} at index {i} is not {hold} codes of {code}")
        rate[code] = (v(i + hold - 0.5) - v(i + hold - 1.5)) / period
    if 1 not in rate or -1 not in rate:
        raise ValueError("the holds of +1 and -1 are needed for the LSB")
    lsb = (rate[1] - rate[-1]) / 2
    if lsb <= 0:
        raise ValueError(f"the holds give no rising slope per code ({lsb:.4g} V/s)")
    out = {}
    for name, (i0, i1) in windows.items():
        if not hold <= i0 < i1 <= len(seq) or len(set(seq[i0 - hold:i0]) | set(seq[i1 - hold:i1])) != 1:
            raise ValueError(f"window {name} must start and end on a hold of one code")
        if any(seq[i] not in rate for i in range(i0, i1)):
            raise ValueError(f"window {name} holds a code with no hold")
        changes = sum(1 for i in range(i0, i1) if seq[i] != seq[i - 1])
        if changes == 0:
            raise ValueError(f"window {name} holds no change")
        ideal = sum(rate[seq[i]] for i in range(i0, i1)) * period
        out[name] = (v(i1) - v(i0) - ideal) / changes / (lsb * period)
    return out, lsb, rate


def code_step(t, vdiff, seq, start, period, taus=(4e-9, 8e-9, 13e-9, 20e-9, 30e-9)):
    """The charge that each code change moves at once, in fine LSB-cycles per code of change:
    k in V = v0 + integral of (r0 + lsb*code) + k*lsb*period*sum(dcode*(1 - exp(-(t - ti)/tau))),
    fitted by least squares over the sequence (code i from start + i*period) for each tau;
    the tau with the least residual is kept. The changes' net error (change_errors) averages
    both directions, in which this term cancels."""
    t, vdiff = np.asarray(t, float), np.asarray(vdiff, float)
    stop = start + len(seq) * period
    if t[0] > start or t[-1] < stop:
        raise ValueError(f"the run does not hold the code sequence from {start:.4g} to {stop:.4g} s")
    changes = [(start + i * period, seq[i] - seq[i - 1]) for i in range(1, len(seq)) if seq[i] != seq[i - 1]]
    if not changes:
        raise ValueError("the code sequence holds no change")
    inside = (t >= start) & (t <= stop)
    tt, vv = t[inside], vdiff[inside]
    index = np.minimum(((tt - start) // period).astype(int), len(seq) - 1)
    code = np.asarray(seq, float)[index]
    integral = np.concatenate([[0.0], np.cumsum((code[1:] + code[:-1]) / 2 * np.diff(tt))])
    best = None
    for tau in taus:
        spread = np.zeros_like(tt)
        for when, dcode in changes:
            after = tt > when
            spread[after] += dcode * (1 - np.exp(-(tt[after] - when) / tau))
        a = np.column_stack([np.ones_like(tt), tt - start, integral, spread])
        x, *_ = np.linalg.lstsq(a, vv, rcond=None)
        rms = float(np.sqrt(np.mean((a @ x - vv) ** 2)))
        if x[2] <= 0:
            raise ValueError("the fit gives no rising slope per code")
        k = x[3] / (x[2] * period)
        if best is None or rms < best[2]:
            best = (float(k), tau, rms)
    return best

def step_keys():
    """The model's order of dac_step_lsb: the codes two edges back, one edge back and now, each
    in -1..+1, with the last two unequal; of the two codes after one, the lower first."""
    return [(b, p, c) for b in (-1, 0, 1) for p in (-1, 0, 1) for c in (-1, 0, 1) if c != p]


def history_steps(t, vdiff, codes, start, period, lsb, taus=tuple(np.arange(3e-9, 20.01e-9, 0.5e-9)), tail=4):
    """The charge of each code change (fine LSB-cycles) by the codes at its edge and at the two
    edges before, landing through one pole tau: fitted by least squares to every cycle's V_diff
    change less lsb*code*period, code i from start + i*period, over a grid of tau; the tau
    with the least residual is kept. Returns the table in step_keys' order, tau and the rms
    residual per cycle. A key that the sequence never visits cannot be measured and fails."""
    t, vdiff = np.asarray(t, float), np.asarray(vdiff, float)
    codes = [int(c) for c in codes]
    stop = start + len(codes) * period
    if len(t) < 2 or t[0] > start or t[-1] < stop or not np.all(np.isfinite(vdiff)):
        raise ValueError(f"the run does not hold the code sequence from {start:.4g} to {stop:.4g} s")
    if not lsb > 0:
        raise ValueError(f"the fine LSB is {lsb:g} V/s")
    keys = step_keys()
    edges = [k for k in range(2, len(codes)) if codes[k] != codes[k - 1]]
    seen = {(codes[k - 2], codes[k - 1], codes[k]) for k in edges}
    if any(c not in (-1, 0, 1) for c in codes) or set(keys) - seen:
        raise ValueError(f"the sequence leaves out {sorted(set(keys) - seen)} or holds codes outside -1..+1")
    # V_diff just before each change: the drivers add some 0.2 ns
    at = np.interp(start + np.arange(len(codes) + 1) * period - 50e-12, t, vdiff)
    unit = lsb * period
    excess = (np.diff(at) - unit * np.asarray(codes, float)) / unit
    best = None
    for tau in taus:
        landed = -math.expm1(-period / tau)
        a = np.zeros((len(codes), len(keys) + 1))
        a[:, -1] = 1
        for k in edges:
            column = keys.index((codes[k - 2], codes[k - 1], codes[k]))
            for j in range(tail):
                if k + j < len(codes):
                    a[k + j, column] += landed * (1 - landed) ** j
        rows = slice(2, len(codes))
        x, *_ = np.linalg.lstsq(a[rows], excess[rows], rcond=None)
        rms = float(np.sqrt(np.mean((a[rows] @ x - excess[rows]) ** 2)))
        if best is None or rms < best[2]:
            best = ([float(v) for v in x[:-1]], float(tau), rms)
    return best


def pole_fit(edges, step, end, baseline=8e-9, taus=POLE_TAUS):
    """The ring's V-to-I pole from its rising edges around a V_diff step at time step: a line
    through the edges of the baseline before it gives the old frequency, and the phase gained
    after it, up to end, is fitted as df*(u - tau*(1 - exp(-u/tau))), u = t - step, by least
    squares in df for each tau of the grid. The tau with the least residual and its df; a tau
    at either end of the grid fails."""
    edges = np.asarray(edges, float)
    before = edges[(edges > step - baseline) & (edges < step)]
    after = edges[(edges >= step) & (edges < end)]
    if len(before) < 4 or len(after) < 8:
        raise ValueError(f"{len(before)} edges before the step and {len(after)} after it: too few")
    f0, phase0 = np.polyfit(before, np.arange(len(before)), 1)
    gained = np.arange(len(before), len(before) + len(after)) - (phase0 + f0 * after)
    u = after - step
    best = None
    for tau in taus:
        shape = u - tau * (1 - np.exp(-u / tau))
        df = float(shape @ gained / (shape @ shape))
        residual = float(np.sum((gained - df * shape) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(tau), df)
    residual, tau, df = best
    if tau in (float(taus[0]), float(taus[-1])):
        raise ValueError(f"the pole's best fit lies at the grid's end ({tau:.3g} s)")
    return tau, df, f0


def crossing_after(t, v, level, start, stop):
    """The first crossing of level, either way, within [start, stop], by linear interpolation."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    window = np.nonzero((t >= start) & (t <= stop))[0]
    if len(window) < 2:
        raise ValueError(f"no samples between {start:.4g} and {stop:.4g} s")
    for i, j in zip(window[:-1], window[1:]):
        if (v[i] - level) * (v[j] - level) <= 0 and v[i] != v[j]:
            return float(t[i] + (level - v[i]) * (t[j] - t[i]) / (v[j] - v[i]))
    raise ValueError(f"no crossing of {level:.4g} between {start:.4g} and {stop:.4g} s")


def step_delay(t, cause, level, response, start, stop, settle):
    """From cause's crossing of level within [start, stop] to the response's crossing of the
    midpoint between its values settle before and settle after the cause; a response that
    moves by less than a tenth of its value before fails."""
    when = crossing_after(t, cause, level, start, stop)
    old, new = value_at(t, response, when - settle), value_at(t, response, when + settle)
    if not abs(new - old) > 0.1 * abs(old):
        raise ValueError(f"the response hardly moves after {when:.4g} s ({old:.4g} to {new:.4g})")
    return crossing_after(t, response, (old + new) / 2, when - settle, when + settle) - when


def line(x, y):
    """Intercept and slope of the least-squares line through the points, and the largest
    residual."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 2 or len(x) != len(y) or len(set(x)) < 2 or not np.all(np.isfinite(y)):
        raise ValueError("a line needs two distinct points or more")
    gradient, intercept = np.polyfit(x, y, 1)
    return float(intercept), float(gradient), float(np.max(np.abs(y - intercept - gradient * x)))


# the parameter file and the model

def params_text(values, comments=(), without=()):
    """model.params: every name of the model's table once but those in without, the optional
    ones when given, lists with their counts, numbers finite; comments first."""
    lines = [f"# {c}" for c in comments]
    if not isinstance(values.get("corner"), str) or not re.fullmatch(r"\w+", values["corner"]):
        raise ValueError("corner must be one word")
    lines.append(f"corner = {values['corner']}")
    extra = [n for n in values if n.startswith("noise_source_")]
    unknown = set(values) - set(ORDER) - set(OPTIONAL) - set(extra) - {"corner"} - {f"ring_f_hz_{b}" for b in range(8)}
    if set(without) - set(NOISE_NAMES):
        raise ValueError(f"only the noise figures may be left out, not {sorted(set(without) - set(NOISE_NAMES))}")
    if unknown:
        raise ValueError(f"unknown parameters: {sorted(unknown)}")
    points = len(np.atleast_1d(values.get("ring_vdiff_v", [])))
    if points < 5:
        raise ValueError("ring_vdiff_v needs five points or more")
    for name in ORDER + [n for n in OPTIONAL if n in values] + sorted(extra):
        if name not in values:
            if name in without:
                continue
            raise ValueError(f"parameter {name} is missing")
        items = np.atleast_1d(np.asarray(values[name], float))
        want = 1 if name in SCALARS or name in extra else LISTS.get(name, points)
        if len(items) != want:
            raise ValueError(f"{name} has {len(items)} values, not {want}")
        if not np.all(np.isfinite(items)):
            raise ValueError(f"{name} holds a value that is not finite")
        lines.append(f"{name} = " + " ".join(f"{x:.9g}" for x in items))
    return "\n".join(lines) + "\n"


def check_noise(found):
    """The noise estimates' names: the four that the model needs, and noise_source_* lines."""
    if not isinstance(found, dict):
        raise ValueError("the noise estimate is not a table of names")
    missing = [n for n in NOISE_NAMES if n not in found]
    unknown = [n for n in found if n not in NOISE_NAMES and not n.startswith("noise_source_")]
    if missing or unknown:
        raise ValueError(f"noise estimate: missing {missing}, unknown {unknown}")
    for name, value in found.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"noise estimate {name} = {value!r} is not a finite number")
    return dict(found)


def model_figures(text):
    """The model's `name = number` lines, in order; none at all is a failure."""
    found = re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", text)
    if not found:
        raise ValueError("the model printed no figures")
    return [(name, float(value)) for name, value in found]
