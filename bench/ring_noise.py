"""Random noise of the ring, the reference drivers and the detector at one corner, for the loop
model: an estimate from .noise and the ring's impulse sensitivity function (doc/noise.md)."""
import math
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
F_NOMINAL = 800e6
F_TOLERANCE = 0.1
NODES = ("p1", "p2", "p3", "n1", "n2", "n3")
KICKS_PER_NODE = 5
KICK_GAP = 2.4                  # cycles from one kick to the next, at least
KICK_SETTLE = 1.8               # cycles from a kick to the crossing that reads it, at least
WARMUP = 6                      # cycles before the first kick
KICK_CHARGE = 2e-15
KICK_WIDTH = 10e-12
HALF_KICKS = 8                  # kicks repeated at half the charge
LINEAR_TOLERANCE = 0.05
STEPS_PER_CYCLE = 200
BIAS_POINTS = 12                # pinned bias points a cycle
CAP_EVERY = 3                   # node capacitance at every third of them
NOISE_FREQ = 1e6
OFFSET = 1e6
LOOP_BW = 2.1e6                 # the bandwidth that BWCAL closes the loop on
BAND_EDGE = 25e6
PIN_ON, PIN_OFF = 1e-3, 1e12
FD_STEP = 1e-3
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COMPONENTS = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs")


class NoiseError(RuntimeError):
    pass


# inputs
def corner(header):
    text = Path(header).read_text()
    vdd = re.search(r"(?im)^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", text)
    temp = re.search(r"(?im)^\s*\.temp\s+([-+0-9.eE]+)\s*$", text)
    if not vdd or not temp:
        raise NoiseError(f"the header {header} sets no vdd or no temperature")
    return float(vdd[1]), float(temp[1])


def kit_cells(names):
    text = (Path(os.environ["PDK_ROOT"]) / KIT_CELLS).read_text()
    out = []
    for name in names:
        match = re.search(rf"(?ims)^\.subckt {re.escape(name)} .*?^\.ends\b.*?$", text)
        if not match:
            raise NoiseError(f"the kit has no {name}")
        out.append(match[0])
    return "\n".join(out) + "\n"


# ngspice
def run_deck(folder, name, header, netlist, body, control, extra=()):
    includes = [header, netlist, *extra]
    deck = folder / f"{name}.sp"
    deck.write_text(f"* ring noise: {name}\n" + "".join(f'.include "{p}"\n' for p in includes)
                    + f".options reltol=1e-3\n{body}\n.control\nset num_threads=1\nset filetype=ascii\n{control}\n.endc\n.end\n")
    log, err = folder / f"{name}.log", folder / f"{name}.err"
    # stderr apart: its notes land in the middle of printed lines otherwise
    with open(log, "w") as out, open(err, "w") as errors:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=errors)
    text = log.read_text(errors="replace")
    bad = [line for line in (text + err.read_text(errors="replace")).split("\n")
           if re.search(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix", line)]
    if done.returncode != 0 or bad:
        raise NoiseError(f"ngspice failed in {name} ({log}): {bad[:3] or done.returncode}")
    return text


def read_columns(path, count):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or len(data) < 10:
        raise NoiseError(f"{path} holds {data.shape} values, not {count} vectors")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def read_raw(path):
    """The first plot of an ascii raw file: {vector name: values}."""
    lines = Path(path).read_text().split("\n")
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values = lines.index("Values:") + 1
        numbers = " ".join(lines[values:values + count * points]).split()
        table = np.array([float(x) for x in numbers if not re.fullmatch(r"\d+", x) or "." in x])
    except (StopIteration, ValueError, IndexError) as err:
        raise NoiseError(f"{path} is not an ascii raw file ({err})")
    if table.size != count * points:
        raise NoiseError(f"{path}: {table.size} values for {count} vectors of {points} points")
    return dict(zip(names, table.reshape(points, count).T))


def printed(text, tag):
    """Scalars printed after an `echo tag` line: {name: value}, up to the next tag."""
    block = text.split(f"@{tag}\n", 1)
    if len(block) < 2:
        raise NoiseError(f"the log has no block {tag}")
    body = block[1].split("\n@", 1)[0]
    values = dict(re.findall(r"(?m)^(\S+) = (-?[\d.]+(?:e[-+]?\d+)?)\s*$", body))
    return {k: float(v) for k, v in values.items()}


def device_noise(vectors, frequency):
    """Per-device white and 1/f densities (squared, per Hz) at one frequency from a noise plot's
    per-device vectors (transistors onoise.DEV.PART, resistors onoise_DEV_PART): {device: (white, flicker)}."""
    out = {}
    for name, value in vectors.items():
        if name == "onoise_spectrum" or not name.startswith(("onoise.", "onoise_")):
            continue
        if name.endswith(tuple("." + c for c in COMPONENTS) + ("_1overf", "_thermal")):
            continue
        total = float(value[0]) ** 2
        flicker = float(vectors.get(name + (".1overf" if name[6] == "." else "_1overf"), [0.0])[0]) ** 2
        out[name[7:]] = (max(total - flicker, 0.0), flicker)
    if not out:
        raise NoiseError("the noise plot holds no per-device vectors")
    spectrum = float(vectors["onoise_spectrum"][0]) ** 2
    summed = sum(w + f for w, f in out.values())
    if abs(summed - spectrum) > 0.02 * spectrum:
        raise NoiseError(f"the devices' noise ({summed:.4g}) does not add up to the total ({spectrum:.4g}) at {frequency:g} Hz")
    return out


# measurements on waveforms
def crossings(t, v, level, rising=True):
    above = v >= level
    k = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def periodic_interp(x, y, xq):
    x = np.mod(np.asarray(x, float), 1.0)
    order = np.argsort(x)
    return np.interp(np.mod(xq, 1.0), x[order], np.asarray(y, float)[order], period=1.0)


def periodic_mean(x, y, points=4096):
    """Mean over a cycle of samples at spread phases x (cycles), linear between them."""
    if len(x) < 3:
        raise ValueError("fewer than three phases")
    return float(np.mean(periodic_interp(x, y, (np.arange(points) + 0.5) / points)))


def phase_shifts(free, kicked, kicks, period):
    """Phase step of each kick (rad, positive when the kick advances the ring): the crossings of
    the kicked run against the same crossings of the free run, read at the last crossing before
    the next kick and at least KICK_SETTLE cycles after this one."""
    free, kicked, kicks = np.asarray(free, float), np.asarray(kicked, float), np.asarray(kicks, float)
    if len(free) < 4 or len(kicks) < 1:
        raise ValueError("too few crossings or kicks")
    n = min(len(free), len(kicked))
    if len(free) < len(kicked) - 1 or np.max(np.abs(kicked[:n] - free[:n])) > 0.2 * period:
        raise ValueError("the kicked run's crossings do not pair with the free run's")
    offset = kicked[:n] - free[:n]
    shifts = []
    for k, at in enumerate(kicks):
        before = np.nonzero(free[:n] < at)[0]
        limit = kicks[k + 1] if k + 1 < len(kicks) else np.inf
        after = np.nonzero(kicked[:n] < limit)[0]
        if len(before) == 0 or len(after) == 0 or kicked[after[-1]] < at + KICK_SETTLE * period:
            raise ValueError(f"kick {k} at {at:.4g} s has no settled crossing after it")
        shifts.append(-2 * math.pi * (offset[after[-1]] - offset[before[-1]]) / period)
    return np.array(shifts)


def kick_phases(ckp_rises, kicks, period):
    """Phase (cycles) of each kick after the last rising ckp crossing before it."""
    out = []
    for at in kicks:
        before = ckp_rises[ckp_rises < at]
        if len(before) == 0:
            raise ValueError(f"no ckp crossing before the kick at {at:.4g} s")
        out.append((at - before[-1]) / period)
    return np.mod(out, 1.0)


# the combination
def combine(h, white, flicker):
    """White and flicker FM of the ring from its phase sensitivity h (rad/C) at each node and
    bias point and the noise injected there. white: single-sided white current densities (A^2/Hz)
    in the same shape as h; flicker: (node index, beta) pairs, one a device, beta the device's
    signed 1/f current amplitude at 1 Hz (A/sqrt(Hz)) at each bias point. Returns the
    single-sided white density of the angular frequency (rad^2/s^2/Hz) and its 1/f coefficient
    A (S = A/f)."""
    h, white = np.asarray(h, float), np.asarray(white, float)
    if h.shape != white.shape or h.ndim != 2:
        raise ValueError("h and white differ in shape")
    if np.any(white < 0) or not np.all(np.isfinite(white)) or not np.all(np.isfinite(h)):
        raise ValueError("a noise density is negative or not finite")
    s_white = float(np.sum(np.mean(h ** 2 * white, axis=1)))
    a_flicker = 0.0
    for node, beta in flicker:
        beta = np.asarray(beta, float)
        if beta.shape != h[node].shape:
            raise ValueError("a flicker amplitude does not match the bias points")
        a_flicker += float(np.mean(h[node] * beta)) ** 2
    return s_white, a_flicker


def white_c(s_white, f0):
    """var(t_k - kT) = c kT for a white angular-frequency density s_white."""
    return s_white / (2 * (2 * math.pi * f0) ** 2)


def phase_noise_dbc(s_white, a_flicker, offset):
    return 10 * math.log10((s_white + a_flicker / offset) / (2 * (2 * math.pi * offset) ** 2))


def jitter_between(s_white, a_flicker, f0, f1, f2):
    """rms time error from the phase noise integrated from f1 to f2 (both sidebands)."""
    phase = s_white / (4 * math.pi ** 2) * (1 / f1 - 1 / f2) + a_flicker / (8 * math.pi ** 2) * (1 / f1 ** 2 - 1 / f2 ** 2)
    return math.sqrt(phase) / (2 * math.pi * f0)


def edge_jitter(s_current, current, cap, vdd):
    """rms time error of one edge: white current noise s_current (A^2/Hz, single-sided)
    integrated over the edge's 10-90 % time 0.8 vdd C / I, against its drive current I. Taking the
    noise at the switching point for the whole edge makes this a bound."""
    if current <= 0 or cap <= 0 or s_current < 0:
        raise ValueError("an edge needs a positive current and capacitance")
    window = 0.8 * vdd * cap / current
    return math.sqrt(s_current / 2 * window) / current


# circuits
def ring_circuit(vdd, band, vdiff):
    bits = "\n".join(f"vband{i} band{i} 0 {vdd * ((band >> i) & 1):g}" for i in range(3))
    return f"""{bits}
vdd vdd 0 {vdd}
vrun run 0 {vdd}
vvcp vcps 0 {vdd / 2 + vdiff / 2:.6f}
vvcn vcns 0 {vdd / 2 - vdiff / 2:.6f}
rvcp vcps vcp 16k
rvcn vcns vcn 16k
xbias vdd 0 0 ib_bbpd ib_prop ib_dac ib_ring vr_bias
xdbb ib_bbpd ib_bbpd 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xddc ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdpr ib_prop ib_prop 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xring vdd 0 vcp vcn istv band0 band1 band2 run ib_ring ckp ckn vr_ring
xbuf vdd 0 ckp ckn clk_out vr_buf
* vr_buf's load: 100 fF and the clkbuf_16's input (7 fF) as a capacitor, to keep the transients short
cload clk_out 0 107f
xdivin vdd 0 ckp vr_div_ckload
cwp ckp 0 3f
cwn ckn 0 3f
"""


def kick_sources(schedule, amplitude):
    lines = ["vks ks 0 1"]
    for node in NODES:
        points = ["0 0"]
        for at, where in schedule:
            if where == node:
                points += [f"{at:.6e} 0", f"{at + KICK_WIDTH / 2:.6e} {amplitude:.6e}", f"{at + KICK_WIDTH:.6e} 0"]
        lines.append(f"vkw_{node} kw_{node} 0 pwl({' '.join(points)})")
        lines.append(f"bk_{node} 0 xring.{node} i=v(ks)*v(kw_{node})")
    return "\n".join(lines)


# the impulse sensitivity function
def ring_transient(folder, header, netlist, vdd, band, vdiff, name, stop, schedule=None, half_stop=None):
    step = 1 / (STEPS_PER_CYCLE * F_NOMINAL)
    vectors = ["v(ckp)"] + [f"v(xring.{n})" for n in NODES] + ["v(istv)", "v(xring.vbp)"]
    body = ring_circuit(vdd, band, vdiff) + (kick_sources(schedule, 2 * KICK_CHARGE / KICK_WIDTH) if schedule else "")
    body += "\n.ic v(xring.p1)=0"
    control = f"save {' '.join(vectors)}\ntran {step:.4g} {stop:.6g} 0 {step:.4g}\nwrdata {name}.txt {' '.join(vectors)}"
    if half_stop:
        control += f"\nalter vks dc=0.5\ntran {step:.4g} {half_stop:.6g} 0 {step:.4g}\nwrdata {name}_half.txt {' '.join(vectors)}"
    run_deck(folder, name, header, netlist, body, control, [ROOT / "bench/div_ckload.spice"])
    runs = [read_columns(folder / f"{name}.txt", len(vectors))]
    if half_stop:
        runs.append(read_columns(folder / f"{name}_half.txt", len(vectors)))
    return runs


def ckp_crossings(t, v, vdd):
    both = np.sort(np.concatenate([crossings(t, v, vdd / 2), crossings(t, v, vdd / 2, rising=False)]))
    return crossings(t, v, vdd / 2), both


def plan_kicks(rises, node_offset, period):
    """Kick times: node j gets phases (j + 6 i + 0.5)/30 of its own cycle, i = 0..4, so that the
    30 kicks spread evenly over one cycle when every node is read against its own rising
    crossing. Each next kick is the one of those left that lands soonest, at least KICK_GAP
    cycles after the one before."""
    total = len(NODES) * KICKS_PER_NODE
    pool = [(float(np.mod((j + len(NODES) * i + 0.5) / total + node_offset[node], 1.0)), node)
            for j, node in enumerate(NODES) for i in range(KICKS_PER_NODE)]
    schedule, earliest = [], rises[WARMUP]
    while pool:
        landings = []
        for ckp_phase, node in pool:
            cycle = np.searchsorted(rises, earliest - ckp_phase * period)
            if cycle >= len(rises):
                raise NoiseError("the free run is too short for the kicks")
            landings.append(rises[cycle] + ckp_phase * period)
        pick = int(np.argmin(landings))
        schedule.append((landings[pick], pool.pop(pick)[1]))
        earliest = landings[pick] + KICK_GAP * period
    return schedule


def measure_isf(folder, header, netlist, vdd, band, vdiff, report):
    cycles = WARMUP + (KICK_GAP + 0.15) * len(NODES) * KICKS_PER_NODE + KICK_SETTLE + 3
    stop = cycles / (F_NOMINAL * (1 - F_TOLERANCE))
    start = time.perf_counter()
    (t, (ckp, *rest)), = ring_transient(folder, header, netlist, vdd, band, vdiff, "ring_free", stop)
    rises, free_both = ckp_crossings(t, ckp, vdd)
    if len(rises) < WARMUP + 10:
        raise NoiseError(f"the ring did not run (band {band}, V_diff {vdiff:+.3f} V)")
    period = float(np.mean(np.diff(rises[WARMUP - 2:])))
    f0 = 1 / period
    if abs(f0 / F_NOMINAL - 1) > F_TOLERANCE:
        raise NoiseError(f"the ring runs at {f0 / 1e6:.1f} MHz, not near {F_NOMINAL / 1e6:.0f} MHz")
    node_rise = {}
    for node, v in zip(NODES, rest[:6]):
        r = crossings(t, v, vdd / 2)
        r = r[r > rises[WARMUP - 1]]
        node_rise[node] = r
    node_offset = {n: float(np.mod((node_rise[n][0] - rises[WARMUP - 1]) / period, 1.0)) for n in NODES}
    schedule = plan_kicks(rises, node_offset, period)
    last = schedule[-1][0] + (KICK_SETTLE + 1.5) * period
    if last > t[-1]:
        raise NoiseError("the free run is too short for the kicks")
    half_stop = schedule[HALF_KICKS][0] - 0.05 * period
    report["time_free_s"] = time.perf_counter() - start

    start = time.perf_counter()
    (tk, (ckpk, *_)), (th, (ckph, *_)) = ring_transient(folder, header, netlist, vdd, band, vdiff, "ring_kicked", last,
                                                        schedule, half_stop)
    report["time_kicked_s"] = time.perf_counter() - start
    kicks = np.array([at for at, _ in schedule])
    nodes = [n for _, n in schedule]
    rises_k, kicked_both = ckp_crossings(tk, ckpk, vdd)
    shifts = phase_shifts(free_both, kicked_both, kicks, period)
    _, half_both = ckp_crossings(th, ckph, vdd)
    half = phase_shifts(free_both[:len(half_both)], half_both, kicks[:HALF_KICKS], period)
    spread = np.max(np.abs(2 * half - shifts[:HALF_KICKS])) / np.max(np.abs(shifts[:HALF_KICKS]))
    if spread > LINEAR_TOLERANCE:
        raise NoiseError(f"kicks of {KICK_CHARGE * 1e15:g} fC are not linear: halving moves the shifts by {100 * spread:.1f} %")
    ckp_phase = kick_phases(rises_k, kicks, period)
    node_phase = np.array([np.mod(x - node_offset[n], 1.0) for x, n in zip(ckp_phase, nodes)])
    h = shifts / KICK_CHARGE
    report.update(f0=f0, linearity=spread, kicks=len(kicks))
    return {"f0": f0, "period": period, "t": t, "waves": rest, "rises": rises, "node_offset": node_offset,
            "node": nodes, "phase": node_phase, "h": h, "ckp_phase": ckp_phase}


# device noise at the cycle's bias points
def pin_lines():
    lines = []
    for n in NODES:
        lines += [f"vpin_{n} xring.{n} 0 dc 0 ac 0", f"hsn_{n} hn_{n} 0 vpin_{n} 1"]
    for b, node in (("istv", "istv"), ("vbp", "xring.vbp")):
        lines += [f"vpb_{b} pb_{b} 0 dc 0 ac 0", f"rpb_{b} {node} pb_{b} {PIN_ON:g} noisy=0"]
    lines += ["iinj 0 istv dc 0", "esum1 es1 0 istv 0 1", "esum2 esum es1 xring.vbp 0 1"]
    return "\n".join(lines)


def print_pins(tag):
    return f"echo @{tag}\nprint " + " ".join(f"i(vpin_{n})" for n in NODES) + " v(istv) v(xring.vbp)"


def measure_bias_points(folder, header, netlist, vdd, band, vdiff, isf, report):
    start = time.perf_counter()
    t, waves, rises, period = isf["t"], isf["waves"], isf["rises"], isf["period"]
    t0 = rises[WARMUP]
    times = t0 + (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS * period
    settled = (t >= t0) & (t <= t0 + 4 * period)
    v_istv, v_vbp = float(np.mean(waves[6][settled])), float(np.mean(waves[7][settled]))
    control = [f"alter vpb_istv dc={v_istv:.6f}", f"alter vpb_vbp dc={v_vbp:.6f}"]
    for m, at in enumerate(times):
        control += [f"alter vpin_{n} dc={np.interp(at, t, waves[k]):.6f}" for k, n in enumerate(NODES)]
        control += [f"alter rpb_istv {PIN_ON:g}", f"alter rpb_vbp {PIN_ON:g}", "op", print_pins(f"m{m}_base")]
        for n in NODES:
            control += [f"noise v(hn_{n}) vpin_{n} lin 1 {NOISE_FREQ:g} {NOISE_FREQ:g} 1", f"write nz_m{m}_{n}.raw", "destroy all"]
        for n in NODES if m % CAP_EVERY == 0 else ():
            control += [f"alter @vpin_{n}[acmag]=1", "ac lin 1 1e8 1e8", f"echo @m{m}_ac_{n}", f"print i(vpin_{n})",
                        f"alter @vpin_{n}[acmag]=0", "destroy all"]
        control += [f"alter vpb_istv dc={v_istv + FD_STEP:.6f}", "op", print_pins(f"m{m}_istv"), f"alter vpb_istv dc={v_istv:.6f}"]
        control += [f"alter vpb_vbp dc={v_vbp + FD_STEP:.6f}", "op", print_pins(f"m{m}_vbp"), f"alter vpb_vbp dc={v_vbp:.6f}"]
        control += [f"alter rpb_istv {PIN_OFF:g}", f"alter rpb_vbp {PIN_OFF:g}", "op", print_pins(f"m{m}_free"),
                    "alter iinj dc=1e-6", "op", print_pins(f"m{m}_inj"), "alter iinj dc=0"]
        if m == 0:
            for out, name in (("v(istv)", "a"), ("v(xring.vbp)", "b"), ("v(esum)", "s")):
                control += [f"noise {out} vpin_p1 lin 1 {NOISE_FREQ:g} {NOISE_FREQ:g} 1", f"write nzb_{name}.raw", "destroy all"]
        control.append("destroy all")
    text = run_deck(folder, "ring_bias_points", header, netlist, ring_circuit(vdd, band, vdiff) + pin_lines(),
                    "\n".join(control), [ROOT / "bench/div_ckload.spice"])
    report["time_noise_s"] = time.perf_counter() - start

    x_node = {n: np.mod((times - rises[WARMUP]) / period - isf["node_offset"][n], 1.0) for n in NODES}
    pins = {}
    for m in range(BIAS_POINTS):
        for state in ("base", "istv", "vbp", "free", "inj"):
            values = printed(text, f"m{m}_{state}")
            pins[m, state] = np.array([values[f"i(vpin_{n})"] for n in NODES])
    cap = np.zeros((len(NODES), BIAS_POINTS // CAP_EVERY))
    for m in range(0, BIAS_POINTS, CAP_EVERY):
        for k, n in enumerate(NODES):
            block = text.split(f"@m{m}_ac_{n}\n", 1)
            found = re.search(r"i\(vpin_\w+\) = (-?[\d.e+-]+),(-?[\d.e+-]+)", block[1] if len(block) > 1 else "")
            if not found:
                raise NoiseError(f"no admittance at node {n}, bias point {m}")
            cap[k, m // CAP_EVERY] = -float(found[2]) / (2 * math.pi * 1e8)
    white = np.zeros((len(NODES), BIAS_POINTS))
    flicker = {}
    for m in range(BIAS_POINTS):
        for k, n in enumerate(NODES):
            for device, (w, f) in device_noise(read_raw(folder / f"nz_m{m}_{n}.raw"), NOISE_FREQ).items():
                white[k, m] += w
                sign = 1.0 if "pfet" in device else -1.0
                flicker.setdefault((k, device), np.zeros(BIAS_POINTS))[m] = sign * math.sqrt(f * NOISE_FREQ)
    g_istv = np.array([(pins[m, "istv"] - pins[m, "base"]) / FD_STEP for m in range(BIAS_POINTS)]).T
    g_vbp = np.array([(pins[m, "vbp"] - pins[m, "base"]) / FD_STEP for m in range(BIAS_POINTS)]).T
    g_inj = np.array([(pins[m, "inj"] - pins[m, "free"]) / 1e-6 for m in range(BIAS_POINTS)]).T
    bias = {name: read_raw(folder / f"nzb_{name}.raw") for name in "abs"}
    bias = {name: device_noise(vectors, NOISE_FREQ) for name, vectors in bias.items()}
    return {"x": x_node, "cap": cap, "white": white, "flicker": flicker, "g_istv": g_istv, "g_vbp": g_vbp,
            "g_inj": g_inj, "bias": bias}


def bias_group(device):
    return "control" if device in ("rvcp", "rvcn") else "bias"


def combine_ring(isf, points):
    """h at each node's bias points (the composite ISF, every node read against its own rising
    crossing), the stage devices through it, and the shared bias through the stages' currents."""
    h = np.array([periodic_interp(isf["phase"], isf["h"], points["x"][n]) for n in NODES])
    groups = {}
    groups["stage_white"] = combine(h, points["white"], [])[0]
    groups["stage_flicker"] = combine(h, np.zeros_like(h), [(k, beta) for (k, _), beta in points["flicker"].items()])[1]
    k_istv = float(np.sum(np.mean(h * points["g_istv"], axis=1)))
    k_vbp = float(np.sum(np.mean(h * points["g_vbp"], axis=1)))
    k_inj = float(np.sum(np.mean(h * points["g_inj"], axis=1)))
    a, b, s = (points["bias"][name] for name in "abs")
    for group in ("bias", "control"):
        for part, index in (("white", 0), ("flicker", 1)):
            total = 0.0
            for device in a:
                if bias_group(device) != group:
                    continue
                pa, pb, ps = a[device][index], b[device][index], s[device][index]
                total += k_istv ** 2 * pa + k_vbp ** 2 * pb + k_istv * k_vbp * (ps - pa - pb)
            groups[f"{group}_{part}"] = max(total, 0.0) * (NOISE_FREQ if part == "flicker" else 1.0)
    return h, groups, {"k_istv": k_istv, "k_vbp": k_vbp, "kistv_hz_per_a": k_inj / (2 * math.pi)}


# the reference drivers and the detector
EDGE_PINS = {"refsrc": "refsrc", "refb": "refb", "ref": "ref", "rb": "xbbpd.rb", "ck": "xbbpd.ck", "fdiv": "fdiv",
             "f1": "xbbpd.f1", "f1t": "xbbpd.f1t", "fd": "xbbpd.fd", "f2": "xbbpd.f2", "fdb": "xbbpd.fdb"}
# each stage: output pin, and the pinned levels (in vdd) that hold it at its switching point
EDGE_STATES = {
    "odd": ({"refsrc": 1, "refb": 0.5, "ref": 1, "rb": 0.5, "fdiv": 1, "f1": 0.5, "f2": 1, "fdb": 0.5},
            ("refb", "rb", "f1", "fdb")),
    "even": ({"refsrc": 1, "refb": 0, "ref": 0.5, "rb": 0, "ck": 0.5, "fdiv": 1, "f1": 0, "f1t": 0, "fd": 0.5, "f2": 0.5},
             ("ref", "ck", "fd", "f2")),
}
LATCH_NOISE_V = 1e-3            # a bound on the latch's input-referred rms noise


def measure_edges(folder, header, netlist, vdd, report):
    start = time.perf_counter()
    (folder / "ring_noise_kit.spice").write_text(kit_cells(["sky130_fd_sc_hd__clkinv_4", "sky130_fd_sc_hd__buf_1"]))
    loads = [f"xd{n} {n} {n} 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58" for n in ("ib_prop", "ib_dac", "ib_ring")]
    lines = [f"vdd vdd 0 {vdd}", "xbias vdd 0 0 ib ib_prop ib_dac ib_ring vr_bias", *loads,
             "xrd1 refsrc 0 0 vdd vdd refb sky130_fd_sc_hd__clkinv_4",
             "xrd2 refb 0 0 vdd vdd ref sky130_fd_sc_hd__clkinv_4",
             "xir ref 0 0 vdd vdd ref_l sky130_fd_sc_hd__buf_1",
             "xbbpd vdd 0 ref fdiv ib e eb vr_bbpd"]
    for pin, node in EDGE_PINS.items():
        lines += [f"vq_{pin} pq_{pin} 0 dc 0 ac 0", f"rq_{pin} {node} pq_{pin} {PIN_OFF:g} noisy=0", f"hq_{pin} hq_{pin}_o 0 vq_{pin} 1"]
    control = []
    for state, (levels, outputs) in EDGE_STATES.items():
        for pin in EDGE_PINS:
            held = pin in levels
            control += [f"alter rq_{pin} {PIN_ON if held else PIN_OFF:g}", f"alter vq_{pin} dc={vdd * levels.get(pin, 0):.6f}"]
        control += ["op", f"echo @{state}_op", "print " + " ".join(f"i(vq_{p})" for p in outputs)]
        for pin in outputs:
            control += [f"noise v(hq_{pin}_o) vq_{pin} lin 1 {NOISE_FREQ:g} {NOISE_FREQ:g} 1", f"write nze_{pin}.raw", "destroy all",
                        f"alter @vq_{pin}[acmag]=1", "ac lin 1 1e8 1e8", f"echo @{state}_ac_{pin}", f"print i(vq_{pin})",
                        f"alter @vq_{pin}[acmag]=0", "destroy all"]
    text = run_deck(folder, "edges", header, netlist, "\n".join(lines), "\n".join(control), [folder / "ring_noise_kit.spice"])
    sigma = {}
    for state, (levels, outputs) in EDGE_STATES.items():
        currents = printed(text, f"{state}_op")
        for pin in outputs:
            block = text.split(f"@{state}_ac_{pin}\n", 1)
            found = re.search(r"i\(vq_\w+\) = (-?[\d.e+-]+),(-?[\d.e+-]+)", block[1] if len(block) > 1 else "")
            if not found:
                raise NoiseError(f"no admittance at {pin}")
            cap = -float(found[2]) / (2 * math.pi * 1e8)
            white = sum(w for w, _ in device_noise(read_raw(folder / f"nze_{pin}.raw"), NOISE_FREQ).values())
            sigma[pin] = (edge_jitter(white, abs(currents[f"i(vq_{pin})"]), cap, vdd), abs(currents[f"i(vq_{pin})"]), cap)
    report["time_edges_s"] = time.perf_counter() - start
    ref = math.sqrt(sigma["refb"][0] ** 2 + sigma["ref"][0] ** 2)
    # fd and fdb cross at the latch: each path's own jitter moves the crossing by half of it
    slope = sigma["fd"][1] / sigma["fd"][2] + sigma["fdb"][1] / sigma["fdb"][2]
    data = (sigma["fd"][0] ** 2 + sigma["f2"][0] ** 2 + sigma["fdb"][0] ** 2) / 4 + sigma["f1"][0] ** 2
    detector = math.sqrt(sigma["rb"][0] ** 2 + sigma["ck"][0] ** 2 + data + (LATCH_NOISE_V / slope) ** 2)
    return ref, detector, sigma


# the whole
def measure_noise(folder: Path, header: str, netlist: str, band: int, vdiff: float) -> dict:
    """The parameters ring_white_c_s, ring_flicker_corner_hz, ref_jitter_s, bbpd_sigma_s and
    noise_source_* at the header's corner, the ring in band `band` at `vdiff`."""
    return estimate(folder, header, netlist, band, vdiff)[0]


def estimate(folder, header, netlist, band, vdiff, cross_check=False):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise NoiseError(f"{path} is missing")
    if not 0 <= int(band) <= 7 or not abs(vdiff) <= 0.5:
        raise NoiseError(f"band {band} or V_diff {vdiff} is out of range")
    vdd, temp = corner(header)
    report = {}
    begin = time.perf_counter()

    isf = measure_isf(folder, header, netlist, vdd, band, vdiff, report)
    say(f"ISF: free run {report['time_free_s']:.1f} s, kicked and half runs {report['time_kicked_s']:.1f} s")
    points = measure_bias_points(folder, header, netlist, vdd, band, vdiff, isf, report)
    say(f"device noise at {BIAS_POINTS} bias points: {report['time_noise_s']:.1f} s")
    ref_jitter, bbpd_sigma, edges = measure_edges(folder, header, netlist, vdd, report)
    say(f"reference drivers and detector: {report['time_edges_s']:.1f} s")

    f0 = isf["f0"]
    h, groups, gains = combine_ring(isf, points)
    s_white = sum(v for k, v in groups.items() if k.endswith("white"))
    a_flicker = sum(v for k, v in groups.items() if k.endswith("flicker"))
    if s_white <= 0:
        raise NoiseError("the white FM came out zero")
    at_offset = {k: (v if k.endswith("white") else v / OFFSET) for k, v in groups.items()}
    total_offset = sum(at_offset.values())
    result = {
        "ring_white_c_s": white_c(s_white, f0),
        "ring_flicker_corner_hz": a_flicker / s_white,
        "ref_jitter_s": ref_jitter,
        "bbpd_sigma_s": bbpd_sigma,
        "noise_source_ring_pn_1mhz_dbc_hz": phase_noise_dbc(s_white, a_flicker, OFFSET),
        "noise_source_ring_above_bw_s": jitter_between(s_white, a_flicker, f0, LOOP_BW, BAND_EDGE),
        "noise_source_ring_stages_above_bw_s": jitter_between(groups["stage_white"], groups["stage_flicker"], f0, LOOP_BW, BAND_EDGE),
    }
    for k, v in at_offset.items():
        result[f"noise_source_share_{k}"] = v / total_offset
    cap = np.mean(points["cap"], axis=1)
    q_max = cap * vdd
    gamma = isf["h"] * np.array([q_max[NODES.index(n)] for n in isf["node"]])
    details = {"f0": f0, "temp": temp, "vdd": vdd, "q_max": dict(zip(NODES, q_max)), "gamma": gamma, "h": h,
               "groups": groups, "gains": gains, "edges": edges, "s_white": s_white, "a_flicker": a_flicker,
               "isf": isf, "points": points, "report": report}
    if cross_check:
        details["cross_check"] = cross_checks(folder, header, netlist, vdd, band, vdiff, isf, report)
    write_summary(folder, result, details)
    say(f"total {time.perf_counter() - begin:.1f} s")
    return result, details


def say(text):
    print(f"ring noise estimate: {text}", flush=True)


def gamma_stats(phase, gamma):
    return math.sqrt(periodic_mean(phase, np.asarray(gamma) ** 2)), periodic_mean(phase, gamma)


def write_summary(folder, result, d):
    isf, gains = d["isf"], d["gains"]
    lines = [f"# ring noise estimate at {d['temp']:g} C, {d['vdd']:g} V: an estimate from .noise and the ISF",
             f"f0_hz {d['f0']:.6g}", f"kicks {d['report']['kicks']}", f"linearity_spread {d['report']['linearity']:.4f}"]
    rms, dc = gamma_stats(isf["phase"], d["gamma"])
    lines += [f"gamma_rms_all {rms:.4f}", f"gamma_dc_all {dc:.4f}"]
    for n in NODES:
        pick = [k for k, m in enumerate(isf["node"]) if m == n]
        r, c = gamma_stats(isf["phase"][pick], d["gamma"][pick])
        lines.append(f"node {n} q_max_c {d['q_max'][n]:.4g} gamma_rms {r:.4f} gamma_dc {c:.4f}")
    lines += [f"k_istv_rad_s_per_v {gains['k_istv']:.4g}", f"k_vbp_rad_s_per_v {gains['k_vbp']:.4g}",
              f"kistv_isf_hz_per_a {gains['kistv_hz_per_a']:.4g}"]
    lines += [f"group {k} {v:.4g}" for k, v in d["groups"].items()]
    lines += [f"edge {pin} sigma_s {s:.4g} current_a {i:.4g} cap_f {c:.4g}" for pin, (s, i, c) in d["edges"].items()]
    lines += [f"kick {m} {x:.4f} {g:.5f}" for m, x, g in zip(isf["node"], isf["phase"], d["gamma"])]
    lines += [f"{k} {v:.6g}" for k, v in result.items()]
    for k, v in d.get("cross_check", {}).items():
        lines.append(f"cross_check {k} {v:.6g}")
    (folder / "ring_noise.txt").write_text("\n".join(lines) + "\n")


# cross-checks: the ring's current gain and the period jitter under a known white noise
CHECK_CYCLES = 160
CHECK_SAMPLE = 10e-12
CHECK_SEED = 20240


def cross_checks(folder, header, netlist, vdd, band, vdiff, isf, report):
    start = time.perf_counter()
    out = {}
    step = 1 / (STEPS_PER_CYCLE * F_NOMINAL)
    freq = {}
    for name, current in (("plus", 1e-6), ("minus", -1e-6)):
        body = ring_circuit(vdd, band, vdiff) + f"\niinj 0 istv dc {current:g}\n.ic v(xring.p1)=0"
        run_deck(folder, f"check_istv_{name}", header, netlist, body,
                 f"save v(ckp)\ntran {step:.4g} 20n 0 {step:.4g}\nwrdata check_istv_{name}.txt v(ckp)",
                 [ROOT / "bench/div_ckload.spice"])
        t, (v,) = read_columns(folder / f"check_istv_{name}.txt", 1)
        r = crossings(t, v, vdd / 2)[WARMUP:]
        freq[name] = (len(r) - 1) / (r[-1] - r[0])
    out["kistv_transient_hz_per_a"] = (freq["plus"] - freq["minus"]) / 2e-6

    # white noise into p1 alone, stationary: c = S mean(h_p1^2) / (2 w0^2)
    pick = [k for k, n in enumerate(isf["node"]) if n == "p1"]
    composite = isf["h"]
    mean_h2 = periodic_mean(isf["phase"], composite ** 2)
    target = (0.3e-12) ** 2 / isf["period"]
    density = target * 2 * (2 * math.pi * isf["f0"]) ** 2 / mean_h2
    sigma = math.sqrt(density / (2 * CHECK_SAMPLE))
    stop = (WARMUP + CHECK_CYCLES + 2) * isf["period"]
    rng = np.random.default_rng(CHECK_SEED)
    samples = rng.normal(0.0, sigma, int(stop / CHECK_SAMPLE) + 2)
    points = " ".join(f"{k * CHECK_SAMPLE:.4e} {s:.4e}" for k, s in enumerate(samples))
    body = ring_circuit(vdd, band, vdiff) + f"\ninz 0 xring.p1 pwl({points})\n.ic v(xring.p1)=0"
    run_deck(folder, "check_white", header, netlist, body,
             f"save v(ckp)\ntran {CHECK_SAMPLE:.4g} {stop:.6g} 0 {min(step, CHECK_SAMPLE):.4g}\nwrdata check_white.txt v(ckp)",
             [ROOT / "bench/div_ckload.spice"])
    t, (v,) = read_columns(folder / "check_white.txt", 1)
    r = crossings(t, v, vdd / 2)[WARMUP:]
    out["white_c_predicted_s"] = density * mean_h2 / (2 * (2 * math.pi * isf["f0"]) ** 2)
    out["white_c_predicted_p1_s"] = density * periodic_mean(isf["phase"][pick], composite[pick] ** 2) / (2 * (2 * math.pi * isf["f0"]) ** 2)
    out["white_c_transient_s"] = accumulation(np.diff(r)) / isf["period"]
    periods = np.diff(r)
    out["white_periods"] = len(periods)
    out["p1_kicks"] = len(pick)
    report["time_check_s"] = time.perf_counter() - start
    say(f"cross-checks: {report['time_check_s']:.1f} s")
    return out


def accumulation(periods, lags=2):
    """var(t_k - kT)/k for large k from a run of periods: their variance and covariances up to
    `lags` (a kick's phase step spreads over two periods while the amplitude settles)."""
    d = np.asarray(periods, float) - np.mean(periods)
    if len(d) < 10 * (lags + 1):
        raise ValueError("too few periods")
    return float(np.mean(d * d) + 2 * sum(np.mean(d[:-j] * d[j:]) for j in range(1, lags + 1)))


def plot(path, result, details):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.logspace(4, 8, 200)
    fig, ax = plt.subplots(figsize=(6, 3.8), dpi=90)
    labels = {"stage_white": "ring stages, white", "stage_flicker": "ring stages, 1/f",
              "bias_white": "ring bias and vr_bias, white", "bias_flicker": "ring bias and vr_bias, 1/f",
              "control_white": "control resistors, white", "control_flicker": "control resistors, 1/f"}
    total = np.zeros_like(f)
    for key, value in details["groups"].items():
        s = value if key.endswith("white") else value / f
        total += s
        if value > 0:
            ax.semilogx(f, 10 * np.log10(s / (2 * (2 * np.pi * f) ** 2)), label=labels.get(key, key))
    ax.semilogx(f, 10 * np.log10(total / (2 * (2 * np.pi * f) ** 2)), "k", lw=2, label="ring, total")
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(f"free-running ring at {details['f0'] / 1e6:.0f} MHz, {details['temp']:g} C, {details['vdd']:g} V (estimate)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    fig.text(0.01, 0.01, "generated by bench/plot_noise.py from the model bench's noise/ring_noise.txt", fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
