#include <algorithm>
#include <bit>
#include <cstdint>
#include <cstdio>
#include <memory>
#include <random>
#include <string>

#include "Vsequencer.h"
#include "Vsequencer___024root.h"
#include "verilated.h"

namespace {

constexpr int steps_per_period = 30;
constexpr int taps_per_array = 16;
constexpr int hold_clocks = 12;
constexpr int synchroniser_clocks = 2;
constexpr int gate_clocks = 1;
constexpr int array_shifts[] = {0, 3, 5, 8};
constexpr int ticks_per_clock = 8;
constexpr int failures_shown = 20;

int tap_of_step(int step) {
    const int phase = step % steps_per_period;
    return std::min(phase, steps_per_period - phase);
}

uint64_t taps_of_step(int step) {
    uint64_t enables = 0;
    for (int array = 0; array < 4; ++array)
        enables |= uint64_t{1} << (array * taps_per_array + tap_of_step(step + array_shifts[array]));
    return enables;
}

uint64_t taps_of_ring(uint32_t ring) {
    uint64_t enables = 0;
    for (int stage = 0; stage < steps_per_period; ++stage)
        if (ring >> stage & 1)
            enables |= taps_of_step(stage);
    return enables;
}

// expected outputs from the count of rising edges since pd fell
// the enables leave registers behind the clock gate, which passes its first edge one clock after bias_en
struct Reference {
    bool pd = true;
    long edges = 0;

    bool bias_en() const { return !pd && edges >= synchroniser_clocks; }

    bool enables_on() const { return !pd && edges >= synchroniser_clocks + gate_clocks; }

    int step() const {
        const long running = edges - synchroniser_clocks - hold_clocks + 1;
        return running > 0 ? int(running % steps_per_period) : 0;
    }

    uint64_t tap_en() const { return enables_on() ? taps_of_step(step()) : 0; }
};

class Bench {
public:
    Bench() : context(std::make_unique<VerilatedContext>()), dut(std::make_unique<Vsequencer>(context.get())) {}

    ~Bench() { dut->final(); }

    void check(bool good, const std::string& what) {
        ++checks;
        if (good)
            return;
        if (++failures <= failures_shown)
            std::printf("FAIL at tick %ld: %s\n", time, what.c_str());
    }

    void check_outputs(const char* where) {
        const bool bias_en = dut->bias_en;
        const uint64_t tap_en = dut->tap_en;
        char text[160];
        std::snprintf(text, sizeof text, "%s: bias_en %d tap_en %016llx, expected %d %016llx", where, int(bias_en),
                      static_cast<unsigned long long>(tap_en), int(model.bias_en()),
                      static_cast<unsigned long long>(model.tap_en()));
        check(bias_en == model.bias_en() && tap_en == model.tap_en(), text);
    }

    // clk rises at tick 0 of each clock and falls at half period
    void drive() {
        dut->clk = time % ticks_per_clock < ticks_per_clock / 2;
        dut->pd = model.pd;
        dut->eval();
    }

    // in power-down only the synchroniser is clocked
    void check_gated_clock() {
        const bool gated_clock = dut->rootp->sequencer__DOT__gated_clk;
        if (model.pd && pd_held)
            check(!gated_clock || gated_clock_before, "gated clock rises in power-down");
        gated_clock_before = gated_clock;
        pd_held = model.pd;
    }

    void tick(const char* where) {
        drive();
        if (time % ticks_per_clock == 0 && !model.pd)
            ++model.edges;
        check_outputs(where);
        check_gated_clock();
        ++time;
    }

    void tick_unchecked() {
        drive();
        ++time;
    }

    void run_clocks(int clocks, const char* where) {
        for (int i = 0; i < clocks * ticks_per_clock; ++i)
            tick(where);
    }

    void run_to_phase(int phase, const char* where) {
        while (time % ticks_per_clock != phase)
            tick(where);
    }

    void set_pd(bool level) {
        model.pd = level;
        if (level)
            model.edges = 0;
    }

    uint32_t ring() const { return dut->rootp->sequencer__DOT__ring; }

    void force_ring(uint32_t state) { dut->rootp->sequencer__DOT__ring = state; }

    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vsequencer> dut;
    Reference model;
    long time = 0;
    long checks = 0;
    long failures = 0;
    bool gated_clock_before = false;
    bool pd_held = false;
};

bool one_hot(uint32_t ring) { return std::popcount(ring) == 1; }

int stage_of(uint32_t ring) { return std::countr_zero(ring); }

void power_up_and_sequence(Bench& bench) {
    bench.set_pd(true);
    bench.run_clocks(4, "power-up with pd high");

    bench.run_to_phase(3, "power-up with pd high");
    bench.set_pd(false);
    bench.run_clocks(synchroniser_clocks + hold_clocks + 5 * steps_per_period, "tap sequence");
}

void power_down_phases(Bench& bench) {
    for (int assert_phase = 1; assert_phase < ticks_per_clock; ++assert_phase) {
        for (int release_phase = 1; release_phase < ticks_per_clock; ++release_phase) {
            bench.run_to_phase(assert_phase, "running before pd");
            bench.set_pd(true);
            bench.tick("pd asserted");
            bench.run_clocks(3, "pd held");

            bench.run_to_phase(release_phase, "pd held");
            bench.set_pd(false);
            bench.run_clocks(synchroniser_clocks + hold_clocks + 3, "after pd release");
        }
    }

    // pulses shorter than one clock
    for (int width = 1; width < ticks_per_clock; ++width) {
        bench.run_to_phase(1, "running before pd pulse");
        bench.set_pd(true);
        for (int i = 0; i < width; ++i)
            bench.tick("short pd pulse");
        bench.set_pd(false);
        bench.run_clocks(synchroniser_clocks + hold_clocks + 3, "after short pd pulse");
    }
}

int recovery(Bench& bench, uint32_t state, const std::string& name) {
    bench.run_to_phase(ticks_per_clock - 1, "running before forced state");
    bench.force_ring(state);

    // the enables are registered, so they follow a forced state from the next clock on
    int clocks = 0;
    do {
        for (int i = 0; i < ticks_per_clock; ++i)
            bench.tick_unchecked();
        ++clocks;
        bench.check(bench.dut->tap_en == taps_of_ring(bench.ring()),
                    "tap enables do not map the ring " + std::to_string(clocks) + " clocks after " + name);
    } while (!one_hot(bench.ring()) && clocks <= steps_per_period);
    bench.check(clocks <= steps_per_period, "ring not one-hot " + std::to_string(clocks) + " clocks after " + name);

    // resume the reference at the recovered state
    const int step = stage_of(bench.ring());
    bench.model.edges = synchroniser_clocks + hold_clocks - 1 + step + 10L * steps_per_period;
    for (int i = 0; i < 2 * steps_per_period * ticks_per_clock; ++i) {
        if (bench.time % ticks_per_clock == 0)
            bench.check(one_hot(bench.ring()), "ring not one-hot while running after " + name);
        bench.tick(("after " + name).c_str());
    }
    return clocks;
}

void recovery_cases(Bench& bench) {
    bench.run_clocks(synchroniser_clocks + hold_clocks + 2, "running before forced states");

    const uint32_t all_stages = (uint32_t{1} << steps_per_period) - 1;
    int slowest = 0;
    slowest = std::max(slowest, recovery(bench, all_stages, "all ones"));
    slowest = std::max(slowest, recovery(bench, 0, "all zeros"));
    slowest = std::max(slowest, recovery(bench, (uint32_t{1} << 4) | (uint32_t{1} << 11), "stages 4 and 11"));
    slowest = std::max(slowest, recovery(bench, (uint32_t{1} << 29) | 1, "stages 0 and 29"));
    slowest = std::max(slowest, recovery(bench, 1, "stage 0 alone"));

    std::mt19937 generator(7);
    std::uniform_int_distribution<uint32_t> states(0, all_stages);
    for (int i = 0; i < 40; ++i)
        slowest = std::max(slowest, recovery(bench, states(generator), "random state " + std::to_string(i)));
    std::printf("slowest recovery to one-hot: %d clocks\n", slowest);
}

}  // namespace

int main() {
    Bench bench;

    power_up_and_sequence(bench);
    power_down_phases(bench);
    recovery_cases(bench);

    if (bench.checks == 0) {
        std::fprintf(stderr, "no checks ran\n");
        return 1;
    }
    std::printf("%ld checks over %ld ticks\n", bench.checks, bench.time);
    std::printf("failures = %ld\n", bench.failures);
    return 0;
}
