#include <random>

#include "cases.h"
#include "logic_tb.h"

namespace logic_tb {

namespace {

// seeded register writes from a manual lock, one chance in eight a cycle; then the bring-up
// writes, after which the loop must lock again at 800 MHz
void storm(Bench& bench, const Params& tt, uint64_t seed, long cycles) {
    bench.run_case("storm_seed" + std::to_string(seed), [&](const std::string& c) {
        Loop loop(tt, seed);
        loop.set_noise(sources(RingNoise::measured));
        int band = vanramp::nearest_band(loop.ring(), 800e6);
        double v = loop.ring().solve_vdiff(band, 800e6);
        vanramp::manual_start(loop, 16, band, 16);
        loop.preset(v, 0.0);
        Watch w(loop);
        w.run(2000);

        std::mt19937_64 random(seed);
        int writes = 0, refused = 0, missed = 0;
        std::string first_miss;
        long quiet_until = -1;      // a refused target, checked if no other target follows
        long refused_at = -1;
        int refused_value = 0;
        for (long i = 0; i < cycles; ++i) {
            uint64_t r = random();
            if ((r & 7) == 0) {
                int addr = int((r >> 3) & 3), data = int((r >> 5) & 0xff);
                w.write(addr, data);
                ++writes;
                if (addr == 0) {
                    int n = data & 0x1f;
                    if (n < 8 || n > 16) {
                        refused_at = loop.cycle();
                        refused_value = n;
                        quiet_until = loop.cycle() + 3;
                    } else {
                        refused_at = -1;
                    }
                }
                ++i;
            } else {
                w.step();
            }
            if (refused_at >= 0 && loop.cycle() >= quiet_until) {
                ++refused;
                if (!loop.outputs().cal_fail) {
                    ++missed;
                    if (first_miss.empty())
                        first_miss = "target " + std::to_string(refused_value) + " at cycle " +
                                     std::to_string(refused_at) + ": " + w.snapshot();
                }
                refused_at = -1;
            }
        }

        bench.check(c + "/legal", w.illegal.empty(),
                    w.illegal.empty() ? std::to_string(writes) + " writes in " + std::to_string(cycles) +
                                            " cycles; every state in the enum, d in -31..31, no x4+x16, m 5 or 8..16; " +
                                            w.path(8)
                                      : w.illegal);
        bench.check(c + "/refused_targets", missed == 0,
                    missed == 0 ? std::to_string(refused) + " targets outside 8..16, each raised cal_fail"
                                : std::to_string(missed) + " of " + std::to_string(refused) + " missed, first " +
                                      first_miss);

        // bring-up writes: band and trim, manual mode left and taken again, then the target
        w.write(2, 0x00);
        w.write(3, (band << 5) | 16);
        w.write(2, 0x02);
        w.run(3);
        w.write(0, 16);
        long from = loop.cycle();
        bool locked = w.run_until(20000, [&] { return w.loop.outputs().lock; });
        bench.check(c + "/recover", locked,
                    locked ? "LOCK " + std::to_string(loop.cycle() - from) + " cycles after the bring-up writes"
                           : "no LOCK in 20000 cycles: " + w.path(6) + "; " + w.snapshot());
        if (!locked) return;
        w.phases.clear();
        w.recording = true;
        w.run(1025);
        double worst = worst_window_error(w.phases, loop.t_ref(), 128, 800e6);
        bench.check(c + "/fout", worst <= fout_tolerance, "largest 128-cycle error " + fmt(worst * 100, 3) + " %");
    });
}

}

void storm_cases(Bench& bench, const Params& tt) {
    storm(bench, tt, 11, 10000);
    storm(bench, tt, 12, 10000);
}

}
