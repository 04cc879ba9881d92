"""Figures of the vr_prop bench from the files its runs wrote, in the run's folder ($SIGNOFF_DIR
or the first argument); the vr_prop design notes define them."""
import os
import sys

from wrdata import load


def mean(t, y, ta, tb):
    """Time average of y over the simulator's own steps inside [ta, tb]. The trapezoidal sum
    over whole steps is the charge that trap integration conserves; interpolating inside a
    step would pick up trap's step-to-step ringing of a capacitive current (here ~1 uA)."""
    j = [k for k in range(len(t)) if ta <= t[k] <= tb]
    q = 0.0
    for a, b in zip(j[:-1], j[1:]):
        q += 0.5 * (y[a] + y[b]) * (t[b] - t[a])
    return q / (t[j[-1]] - t[j[0]])


def sweep(d):
    """Source and sink current (A, both positive) for each of the 32 codes."""
    t, i = d['time'], d['i(vm)']
    src, snk = [], []
    for k in range(32):
        t0 = 4e-6 * k
        src.append(mean(t, i, t0 + 1.5e-6, t0 + 2.0e-6))
        snk.append(-mean(t, i, t0 + 3.5e-6, t0 + 4.0e-6))
    return src, snk


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.environ.get('SIGNOFF_DIR', '.')
    p = lambda n: os.path.join(run, n)
    fig = {}

    sw = {}
    for b in (1, 4, 16):
        sw[b] = sweep(load(p('prop_b%d.txt' % b)))
    src, snk = sw[1]
    fig['ip_min_na'] = src[0] * 1e9
    fig['ip_max_na'] = src[31] * 1e9
    fig['ip_min_sink_na'] = snk[0] * 1e9
    fig['ip_max_sink_na'] = snk[31] * 1e9
    steps = [100 * (x[k] / x[k - 1] - 1) for x in (src, snk) for k in range(1, 32)]
    fig['step_max_pct'] = max(steps)
    fig['step_min_pct'] = min(steps)
    fig['monotonic'] = 1 if min(steps) > 0 else 0
    for b in (4, 16):
        r = [sw[b][s][k] / sw[1][s][k] for s in (0, 1) for k in range(32)]
        fig['boost%d' % b] = sum(r) / len(r)
        fig['boost%d_worst' % b] = max(r, key=lambda x: abs(x - b))
    mm = [abs(sw[b][0][k] - sw[b][1][k]) / (0.5 * (sw[b][0][k] + sw[b][1][k]))
          for b in (1, 4, 16) for k in range(32)]
    fig['mismatch_pct'] = 100 * max(mm)

    # power at trim 31, x16, up (run 3's last window)
    d = load(p('prop_b16.txt'))
    fig['power_mw'] = -mean(d['time'], d['i(vdd)'], 125.5e-6, 126.0e-6) * d['v(vdd)'][-1] * 1e3
    fig['istv_v'] = d['v(istv)'][-1]

    # pen = 0
    d = load(p('prop_off.txt'))
    t, i = d['time'], d['i(vm)']
    fig['off_na'] = max(abs(mean(t, i, a, a + 20e-9)) for a in [2e-6 + 20e-9 * n for n in range(50)]) * 1e9

    # dynamic: up toggling every 20 ns; up at the pin rises at 20 ns + 40 ns n. Per half
    # cycle: the charge against the static current x 20 ns; per whole cycle: the net current
    # against the static (I_source - I_sink)/2 (pump_*_na: charge that toggling alone puts
    # into istv), and the up-edge charge beyond the static currents (kick_*_fc: a charge
    # that the down edge takes back)
    d = load(p('prop_dyn.txt'))
    t, i = d['time'], d['i(vm)']
    errs = []
    for base, k in ((0.0, 0), (4e-6, 31)):
        qs, qk = [], []
        for n in range(25, 95):
            a = base + 20e-9 + 40e-9 * n
            qs.append(mean(t, i, a, a + 20e-9))
            qk.append(-mean(t, i, a + 20e-9, a + 40e-9))
        ms, mk = sum(qs) / len(qs), sum(qk) / len(qk)
        es = 100 * (ms / src[k] - 1)
        ek = 100 * (mk / snk[k] - 1)
        fig['dyn_src_err_t%d_pct' % k] = es
        fig['dyn_snk_err_t%d_pct' % k] = ek
        fig['pump_t%d_na' % k] = ((ms - mk) - (src[k] - snk[k])) / 2 * 1e9
        fig['kick_t%d_fc' % k] = ((ms - src[k]) + (mk - snk[k])) / 2 * 20e-9 * 1e15
        errs.append((es, ek))
    fig['dyn_src_err_pct'] = max((e[0] for e in errs), key=abs)
    fig['dyn_snk_err_pct'] = max((e[1] for e in errs), key=abs)

    # compliance
    def comp(name):
        d = load(p(name))
        t, i = d['time'], d['i(vm)']
        v = [mean(t, i, a + 1.5e-6, a + 2.0e-6) for a in (0, 2e-6, 4e-6, 6e-6)]
        return v, d['v(istv)'][-1]
    mid, vmid = comp('prop_mid.txt')
    lo, vlo = comp('prop_lo.txt')
    hi, vhi = comp('prop_hi.txt')
    fig['istv_lo_v'] = vlo
    fig['istv_mid_v'] = vmid
    fig['istv_hi_v'] = vhi
    fig['comp_err_pct'] = 100 * max(abs(x / m - 1) for m, x in
                                    list(zip(mid, lo)) + list(zip(mid, hi)))

    for k, v in fig.items():
        print('%s = %.6g' % (k, v))


if __name__ == '__main__':
    main()
