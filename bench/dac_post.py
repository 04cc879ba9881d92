"""Figures of the vr_dac bench from the files its runs wrote, in the run's folder ($SIGNOFF_DIR
or the first argument); the vr_dac design notes define them."""
import bisect
import os
import sys

import numpy as np

from wrdata import load


def at(t, y, tq):
    """Linear interpolation of y(t) at tq (t ascending); a time outside the record fails, as a
    run cut short would otherwise read its last value."""
    lo, hi = 0, len(t) - 1
    if tq < t[0] or tq > t[-1]:
        raise ValueError('no data at %.6g s: the record spans %.6g to %.6g s' % (tq, t[0], t[-1]))
    if tq == t[-1]:
        return y[-1]
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= tq:
            lo = mid
        else:
            hi = mid
    f = (tq - t[lo]) / (t[hi] - t[lo])
    return y[lo] + f * (y[hi] - y[lo])


def vdiff(d):
    return [a - b for a, b in zip(d['v(vcp)'], d['v(vcn)'])]


def code_slopes(d, lead, period, t_a, t_b):
    """Slope (V/s) of V_diff in each of 64 windows after the lead-in, keyed by the signed code."""
    t, vd = d['time'], vdiff(d)
    out = {}
    for u in range(64):
        t0 = lead + u * period
        s = (at(t, vd, t0 + t_b) - at(t, vd, t0 + t_a)) / (t_b - t_a)
        out[u if u < 32 else u - 64] = s
    return out


def lsb_dnl(s):
    lsb = (s[31] - s[-31]) / 62.0
    steps = [(s[c] - s[c - 1]) / lsb for c in range(-30, 32)]
    mono = 1 if all(x > 0 for x in steps) else 0
    dnl = max(abs(x - 1.0) for x in steps)
    return lsb, mono, dnl


# the steps runs' code sequence, 20 ns a code from STEP_T0; it must equal the deck's compose list
STEP_RAND = [1, -2, 2, -4, -3, 4, -3, 1, -4, 4, -1, -4, -3, 2, 2, -3, -1, -3, 4, 2, -4, -3, -1, -4, 2,
             -4, -1, -4, 4, -2, 0, 2, -2, 4, -3, 0, 4, -2, -3, -1]
STEP_SEQ = ([0] * 6 + [1] * 6 + [-1] * 6 + [4] * 6 + [-4] * 6 + [0, 0, 1, 1] * 8 + [0, 0, -1, -1] * 8
            + [4, 4, -4, -4] * 8 + STEP_RAND + [0] * 2)
STEP_T0, STEP_TC = 1.4e-6, 20e-9
STEP_HOLDS = {0: 0, 1: 6, -1: 12, 4: 18, -4: 24}
STEP_PAIRS = {(0, 1): 30, (0, -1): 62, (4, -4): 94}
STEP_PAIR_LEN = 32
STEP_RAND_AT = 126
STEP_DIRECTIONS = {(0, 1): 'z_p1', (1, 0): 'p1_z', (0, -1): 'z_m1', (-1, 0): 'm1_z', (4, -4): 'p4_m4',
                   (-4, 4): 'm4_p4'}
SETTLE_LSB = 0.1


def pin_delay(t, pin, seq=STEP_SEQ, t0=STEP_T0, tc=STEP_TC, edge=0.05e-9):
    """Mean time from the source's edge (the middle of its 0.1 ns ramp) to the DAC pin's crossing
    of half its swing, over the pin's toggles in the sequence: bit 0 of each code."""
    lo, hi = min(pin), max(pin)
    if hi - lo < 0.5:
        raise ValueError('the pin never toggles (%.3g V swing)' % (hi - lo))
    half = (lo + hi) / 2
    delays = []
    for i in range(1, len(seq)):
        if (seq[i] & 1) == (seq[i - 1] & 1):
            continue
        ts = t0 + i * tc + edge
        k = max(1, bisect.bisect_right(t, ts))
        while k < len(t) and t[k] <= ts + tc / 2 and not ((pin[k] - half) * (pin[k - 1] - half) <= 0
                                                         and pin[k] != pin[k - 1]):
            k += 1
        if k >= len(t) or t[k] > ts + tc / 2:
            raise ValueError('no crossing of the pin within half a cycle of %.6g s' % ts)
        tx = t[k - 1] + (half - pin[k - 1]) * (t[k] - t[k - 1]) / (pin[k] - pin[k - 1])
        delays.append(tx - ts)
    if not delays:
        raise ValueError('the sequence never toggles bit 0')
    return edge + sum(delays) / len(delays)


CAL_WINDOWS = ((-0.22e-6, -0.14e-6), (-0.14e-6, -0.02e-6))


def rc_share(t, v_int, v_out, t0=STEP_T0, windows=CAL_WINDOWS):
    """Share of the ramp's capacitance behind the RC, alpha = C_rc / (C_int + C_rc), from the
    calibration current that the deck drives into the RC's outputs before the sequence, on and
    then off (windows relative to t0). The integrators and the RC's outputs ramp apart while the
    RC's current settles (about 11 ns), but v_int - alpha * (v_int - v_out) counts every side's
    charge and ramps straight: alpha is fitted so that it does, with one line a window, from 1 ns
    after each edge."""
    rows, rhs = [], []
    for n, (wa, wb) in enumerate(windows):
        ta, tb = t0 + wa + 1e-9, t0 + wb
        k0, k1 = bisect.bisect_left(t, ta), bisect.bisect_right(t, tb)
        if k1 - k0 < 10:
            raise ValueError('the calibration window at %.6g s holds %d points' % (ta, k1 - k0))
        for k in range(k0, k1):
            row = [0.0] * (1 + 2 * len(windows))
            row[0] = v_int[k] - v_out[k]
            row[1 + 2 * n] = 1.0
            row[2 + 2 * n] = (t[k] - ta) * 1e6
            rows.append(row)
            rhs.append(v_int[k])
    sol = np.linalg.lstsq(np.array(rows), np.array(rhs), rcond=None)[0]
    alpha = sol[0]
    if not 0.05 < alpha < 0.8:
        raise ValueError('the RC share fits as %.4g, no plausible value' % alpha)
    return alpha


def hold_rates(t, vd, seq, t0, tc, delay):
    """Rate of V_diff in each hold (cycles 1.5 to 5.5 of it) and the line through them (lsb per
    code, rate at code 0)."""
    def v(x):
        return at(t, vd, t0 + x * tc + delay)
    rate = {c: (v(i + 5.5) - v(i + 1.5)) / (4 * tc) for c, i in STEP_HOLDS.items()}
    for c, i in STEP_HOLDS.items():
        if any(seq[j] != c for j in range(i, i + 6)):
            raise ValueError('the hold of %d at cycle %d does not hold it' % (c, i))
    codes = sorted(rate)
    mc = sum(codes) / len(codes)
    mr = sum(rate[c] for c in codes) / len(codes)
    lsb = sum((c - mc) * (rate[c] - mr) for c in codes) / sum((c - mc) ** 2 for c in codes)
    if lsb <= 0:
        raise ValueError('the holds give no rising slope per code (%.4g V/s)' % lsb)
    return rate, lsb, mr - lsb * mc


def step_changes(t, vd, delay, seq=STEP_SEQ, t0=STEP_T0, tc=STEP_TC):
    """Each code change's error and settling time.

    A change at cycle i acts from t_i = t0 + i*tc + delay (the pin's crossing). Its error is what
    V_diff gains from t_i to the next change, less the new code's rate over that time, in fine
    LSB-cycles (lsb * tc). Its settling time is the last moment in that span at which the error so
    far, V(t) - V(t_i) - rate*(t - t_i), lies more than SETTLE_LSB from its final value.
    Returns [(cycle, old code, new code, error, settling time)] and the LSB (V/s)."""
    if t[-1] < t0 + len(seq) * tc + delay:
        raise ValueError('the steps run ended at %.4g s, before its sequence' % t[-1])
    rate, lsb, offset = hold_rates(t, vd, seq, t0, tc, delay)
    unit = lsb * tc
    changes = [i for i in range(1, len(seq)) if seq[i] != seq[i - 1]]
    out = []
    for n, i in enumerate(changes):
        j = changes[n + 1] if n + 1 < len(changes) else len(seq)
        ta, tb = t0 + i * tc + delay, t0 + j * tc + delay
        r = rate.get(seq[i], offset + lsb * seq[i])
        va = at(t, vd, ta)
        final = (at(t, vd, tb) - va - r * (tb - ta)) / unit
        last = ta
        for k in range(bisect.bisect_right(t, ta), bisect.bisect_left(t, tb)):
            e = (vd[k] - va - r * (t[k] - ta)) / unit
            if abs(e - final) > SETTLE_LSB:
                last = t[k]
        out.append((i, seq[i - 1], seq[i], final, last - ta))
    return out, lsb


def direction_figures(changes):
    """Mean error and longest settling for each direction of the pairs (the first two changes of
    each pair's block left out as warm-up), and the worst of the random part: the error of
    largest magnitude and the longest settling."""
    out = {}
    for (a, b), start in STEP_PAIRS.items():
        inside = [c for c in changes if start + 2 < c[0] < start + STEP_PAIR_LEN]
        for x, y in ((a, b), (b, a)):
            sel = [c for c in inside if (c[1], c[2]) == (x, y)]
            if len(sel) < 4:
                raise ValueError('only %d changes %+d -> %+d in the sequence' % (len(sel), x, y))
            name = STEP_DIRECTIONS[(x, y)]
            out[name] = (sum(c[3] for c in sel) / len(sel), max(c[4] for c in sel))
    rand = [c for c in changes if STEP_RAND_AT < c[0] < STEP_RAND_AT + len(STEP_RAND)]
    if not rand:
        raise ValueError('no changes in the random part')
    worst = largest_magnitude([c[3] for c in rand], signed=True)
    out['rand'] = (worst, max(c[4] for c in rand))
    return out


def largest_magnitude(values, signed=False):
    """The largest |x|; with signed, that x itself."""
    if not values:
        raise ValueError('no values to pick the largest from')
    x = max(values, key=abs)
    return x if signed else abs(x)


def ring_gains(path):
    """Gains (MHz/V) of each band's two halves, V_diff -0.4..0 and 0..+0.4 V, from the lines
    "band k f_mhz" (k = 0, 1, 2 for -0.4, 0, +0.4 V) that the deck appends; every band needs all
    three points, and a gain that is not positive fails."""
    freq = {}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != 3:
                raise ValueError('%s line %d: %r is not "band point frequency"' % (path, n, line.strip()))
            band, k, mhz = int(parts[0]), int(parts[1]), float(parts[2])
            if k not in (0, 1, 2) or not 0 <= band < 8 or not mhz > 0:
                raise ValueError('%s line %d: %r out of range' % (path, n, line.strip()))
            freq[(band, k)] = mhz
    gains = []
    for band in range(8):
        if any((band, k) not in freq for k in (0, 1, 2)):
            raise ValueError('%s: band %d lacks a point' % (path, band))
        for k in (0, 1):
            g = (freq[(band, k + 1)] - freq[(band, k)]) / 0.4
            if g <= 0:
                raise ValueError('%s: band %d gains %.4g MHz/V' % (path, band, g))
            gains.append(g)
    return gains


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.environ.get('SIGNOFF_DIR', '.')
    p = lambda n: os.path.join(run, n)
    fig = {}

    # fine and full range: slopes per code
    sf = code_slopes(load(p('dac_fine.txt')), 10e-6, 1e-6, 0.2e-6, 0.95e-6)
    lsb_f, mono, dnl = lsb_dnl(sf)
    fig['lsb_fine_mv_per_us'] = lsb_f * 1e-3
    fig['monotonic'] = mono
    fig['dnl_max_lsb'] = dnl
    fig['offset_fine_lsb'] = sf[0] / lsb_f
    su = code_slopes(load(p('dac_full.txt')), 2e-6, 0.25e-6, 0.1e-6, 0.24e-6)
    lsb_u, mono_u, dnl_u = lsb_dnl(su)
    fig['lsb_full_mv_per_us'] = lsb_u * 1e-3
    fig['fs_v_per_us'] = su[31] * 1e-6
    fig['fs_neg_v_per_us'] = su[-31] * 1e-6
    fig['monotonic_full'] = mono_u
    fig['dnl_full_max_lsb'] = dnl_u
    fig['full_over_fine'] = lsb_u / lsb_f

    # compliance: local slope over 20 ns against V_diff, away from the code changes
    d = load(p('dac_comp.txt'))
    t, vd = d['time'], vdiff(d)
    segs = [(-1, 0.15e-6, 1.65e-6), (+1, 1.75e-6, 4.85e-6), (-1, 4.95e-6, 6.45e-6)]
    pts = {+1: [], -1: []}
    h = 10e-9
    for sign, ta, tb in segs:
        tq = ta + h
        while tq < tb - h:
            sl = (at(t, vd, tq + h) - at(t, vd, tq - h)) / (2 * h)
            pts[sign].append((at(t, vd, tq), sl))
            tq += 5e-9
    comp = None
    reach = None
    for sign in (+1, -1):
        ref = min(pts[sign], key=lambda q: abs(q[0]))[1]
        bad = [abs(v) for v, sl in pts[sign] if abs(sl / ref - 1.0) > 0.10]
        span = max(abs(v) for v, sl in pts[sign])
        c = min(bad) if bad else span
        comp = c if comp is None else min(comp, c)
        reach = span if reach is None else min(reach, span)
    fig['compliance_v'] = comp
    fig['compliance_swept_v'] = reach
    fig['hold_mv_per_us'] = (at(t, vd, 7.4e-6) - at(t, vd, 6.6e-6)) / 0.8e-6 * 1e-3

    # irst: 1 ns after irst crosses vdd/2 at the DAC's pin
    d = load(p('dac_irst.txt'))
    t, ir = d['time'], d['v(irst)']
    vh = max(ir)
    k = next(i for i in range(1, len(t)) if ir[i] >= vh / 2 and ir[i - 1] < vh / 2)
    tx = t[k - 1] + (vh / 2 - ir[k - 1]) * (t[k] - t[k - 1]) / (ir[k] - ir[k - 1])
    fig['irst_mv'] = abs(at(t, vdiff(d), tx + 1e-9)) * 1e3

    # drift, common mode, power: set 1 (gmin = 1e-15) gives the figures, set 0 (ngspice's
    # default gmin) is printed beside them as drift_gmin_*
    for gi, pre in ((1, 'drift'), (0, 'drift_gmin')):
        drifts = {}
        for tag in ('p', 'z', 'm'):
            d = load(p('dac_drift_%s%d.txt' % (tag, gi)))
            t, vd = d['time'], vdiff(d)
            v0 = at(t, vd, 10e-6)
            drifts[tag] = (at(t, vd, 110e-6) - v0) * 1e3
            fig['%s_%s_mv' % (pre, tag)] = drifts[tag]
            if gi == 0:
                continue
            fig['drift_%s_start_v' % tag] = v0
            fig['cm_%s_v' % tag] = (d['v(vcp)'][-1] + d['v(vcn)'][-1]) / 2
            if tag == 'z':
                fig['cm_v'] = fig['cm_z_v']
                # mean supply current over 10..110 us, trapezoidal
                ti, ii = d['time'], d['i(vdd)']
                q = 0.0
                for j in range(1, len(ti)):
                    if ti[j] <= 10e-6:
                        continue
                    q += 0.5 * (ii[j] + ii[j - 1]) * (ti[j] - ti[j - 1])
                fig['power_mw'] = -q / 100e-6 * d['v(vdd)'][-1] * 1e3
        fig['%s_mv_100us' % pre] = max(abs(x) for x in drifts.values())

    # code changes every 20 ns
    errors, settles = [], []
    for start, tag, t0 in (('0', 'p', STEP_T0), ('1', 'z', STEP_T0), ('2', 'm', STEP_T0 + 3.1e-6)):
        d = load(p('dac_steps_%s' % start))
        t = d['time']
        v_int = [a - b for a, b in zip(d['v(xdut.ip)'], d['v(xdut.in)'])]
        v_out = [a - b for a, b in zip(d['v(vcp)'], d['v(vcn)'])]
        delay = pin_delay(t, d['v(d0)'], t0=t0)
        alpha = rc_share(t, v_int, v_out, t0=t0)
        vd = [a - alpha * (a - b) for a, b in zip(v_int, v_out)]
        changes, lsb = step_changes(t, vd, delay, t0=t0)
        fig['steps_vdiff_%s_v' % tag] = at(t, v_int, t0)
        fig['steps_rc_share_%s' % tag] = alpha
        fig['steps_lsb_%s_mv_per_us' % tag] = lsb * 1e-3
        fig['steps_pin_delay_%s_ps' % tag] = delay * 1e12
        for name, (err, settle) in direction_figures(changes).items():
            fig['change_err_%s_%s' % (name, tag)] = err
            fig['settle_ns_%s_%s' % (name, tag)] = settle * 1e9
            errors.append(err)
            settles.append(settle * 1e9)
    fig['change_err_max_lsb'] = largest_magnitude(errors)
    fig['settle_max_ns'] = max(settles)

    # band gains of the ring and the full scale in the weakest band
    gains = ring_gains(p('dac_ring.txt'))
    fig['ring_gain_min_mhz_per_v'] = min(gains)
    fig['full_scale_mhz_us'] = min(abs(fig['fs_v_per_us']), abs(fig['fs_neg_v_per_us'])) * min(gains)

    for k, v in fig.items():
        print('%s = %.6g' % (k, v))


if __name__ == '__main__':
    main()
