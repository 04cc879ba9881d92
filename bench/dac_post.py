"""Figures of the vr_dac bench (bench/dac.sp) from the files its runs wrote.

Run by signoff after the deck, in the project's root, with the run's folder in $SIGNOFF_DIR
(or given as the first argument). Prints `name = number` lines:
  lsb_fine_mv_per_us, lsb_full_mv_per_us  slope of V_diff per code, end points -31..+31
  fs_v_per_us          slope at code +31, full range
  monotonic            1 if the fine-range slope rises at every code from -31 to +31
  dnl_max_lsb          largest |step/LSB - 1| over -31..+31, fine range (full: dnl_full_max_lsb)
  compliance_v         largest |V_diff| up to which the slope at +31 and at -31 (full) stays
                       within 10 % of its value at V_diff = 0
  irst_mv              |vcp - vcn| 1 ns after irst crosses vdd/2, from V_diff = 0.4 V
  cm_v                 (vcp + vcn)/2 at code 0 after 110 us (fine, from V_diff = 0)
  drift_mv_100us       largest |V_diff change| from 10 to 110 us at code 0 (fine, DAC on) over
                       the three starts (+0.4 V, 0, about -0.35 V); each start's as drift_p_mv,
                       drift_z_mv, drift_m_mv; run with gmin = 1e-15 (the same at ngspice's
                       default gmin as drift_gmin_*: that gmin alone adds ~20 pA at 0.4 V)
  hold_mv_per_us       slope with ien = 0 while the code is +31 (full)
  power_mw             supply power of the DAC at code 0 (fine), mean over 10..110 us
  change_err_K_S       net charge error per code change, in fine LSB-cycles (one fine LSB
                       held for 20 ns), on V_diff = v(ip) - v(in): K is the pair changed
                       every 20 ns (z_p1: 0/+1, z_m1: 0/-1, m1p1: -1/+1, m4p4: +4/-4) or
                       rand (30 codes in -4..4), S the start (p: +0.4 V, z: 0, m: -0.4 V).
                       Ten pairs after two warm-up pairs, against the rates of the holds of
                       the same run; change_err_max_lsb is the largest |.| of them all.
                       The sequence starts at 1.4 us (p, z) or 4.5 us (m)
"""
import os
import sys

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


# run 6: the deck's code sequence (20 ns a code from STEP_T0), which must equal its `compose seq`
STEP_SEQ = ([0] * 6 + [1] * 6 + [0, 1] * 12 + [-1] * 6 + [0, -1] * 12 + [-1, 1] * 12 + [4] * 6 + [-4] * 6
            + [4, -4] * 12 + [1, -2, 2, -4, -3, 4, -3, 1, -4, 4, -1, -4, -3, 2, 2, -3, -1, -3, 4, 2, -4, -3,
                                 -1, -4, 2, -4, -1, -4, 4, -2] + [0] * 2)
STEP_T0, STEP_TC = 1.4e-6, 20e-9
STEP_HOLDS = {0: 0, 1: 6, -1: 36, 4: 90, -4: 96}
STEP_PAIRS = {'z_p1': 12, 'z_m1': 42, 'm1p1': 66, 'm4p4': 102}
STEP_RAND = (126, 156)


def change_errors(t, vd, seq=STEP_SEQ, t0=STEP_T0, tc=STEP_TC):
    """Net error of V_diff per code change, in LSB-cycles, for each pair and the random part.

    Rates of the holds (cycles 1.5 to 5.5 of each) give the ideal: the hold rate of each code
    for a pair, and the straight line through the five holds for the random part. V_diff is
    read 50 ps before a change, where the previous code has acted for a whole cycle."""
    def v(i):
        return at(t, vd, t0 + i * tc - 50e-12)
    if t[-1] < t0 + len(seq) * tc - tc:
        raise ValueError('the steps run ended at %.4g s, before its sequence' % t[-1])
    rate = {c: (v(i + 5.5) - v(i + 1.5)) / (4 * tc) for c, i in STEP_HOLDS.items()}
    codes = sorted(rate)
    mc = sum(codes) / len(codes)
    mr = sum(rate[c] for c in codes) / len(codes)
    lsb = sum((c - mc) * (rate[c] - mr) for c in codes) / sum((c - mc) ** 2 for c in codes)
    if lsb <= 0:
        raise ValueError('the holds give no rising slope per code (%.4g V/s)' % lsb)
    unit = lsb * tc
    out = {}
    for key, i in STEP_PAIRS.items():
        a, b = seq[i], seq[i + 1]
        got = v(i + 24) - v(i + 4)
        ideal = 10 * tc * (rate[a] + rate[b])
        out[key] = (got - ideal) / 20 / unit
    i0, i1 = STEP_RAND
    changes = sum(1 for i in range(i0, i1) if seq[i] != seq[i - 1])
    ideal = sum((mr + lsb * (seq[i] - mc)) * tc for i in range(i0, i1))
    out['rand'] = (v(i1) - v(i0) - ideal) / changes / unit
    return out, lsb


def largest_magnitude(values):
    if not values:
        raise ValueError('no values to pick the largest from')
    return max(abs(x) for x in values)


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
    errors = []
    for start, tag, t0 in (('0', 'p', STEP_T0), ('1', 'z', STEP_T0), ('2', 'm', STEP_T0 + 3.1e-6)):
        d = load(p('dac_steps_%s' % start))
        vd = [a - b for a, b in zip(d['v(xdut.ip)'], d['v(xdut.in)'])]
        errs, lsb = change_errors(d['time'], vd, t0=t0)
        fig['steps_vdiff_%s_v' % tag] = at(d['time'], vd, t0)
        fig['steps_lsb_%s_mv_per_us' % tag] = lsb * 1e-3
        for key, e in errs.items():
            fig['change_err_%s_%s' % (key, tag)] = e
            errors.append(e)
    fig['change_err_max_lsb'] = largest_magnitude(errors)

    for k, v in fig.items():
        print('%s = %.6g' % (k, v))


if __name__ == '__main__':
    main()
