#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <exception>
#include <filesystem>
#include <functional>
#include <map>
#include <memory>
#include <optional>
#include <string>
#include <vector>

#include "loop_model.h"
#include "Vedge_comb_ctrl.h"
#include "verilated.h"
#include "verilated_syms.h"

namespace {

using loop_model::Loop;
using loop_model::LoopOptions;
using loop_model::Tables;

constexpr int CTRL = 0;
constexpr int BAND = 1;
constexpr int SETTLE = 2;
constexpr int STATUS = 3;

constexpr int CTRL_MANUAL = 1 << 3;
constexpr int CTRL_RECAL = 1 << 4;
constexpr int STATUS_LOCK = 1 << 0;
constexpr int STATUS_DONE = 1 << 1;
constexpr int STATUS_FAIL = 1 << 2;
constexpr int STATUS_LOST = 1 << 3;

constexpr int RATIO_X4 = 3;
constexpr int LOCK_CODE = 0xC;
constexpr double PERIOD_NS = 6.25;

// the specification's lock time from start-up, band search included
constexpr double LOCK_BUDGET_NS = 10000;
constexpr long LOCK_BUDGET_CYCLES = static_cast<long>(LOCK_BUDGET_NS / PERIOD_NS);

// taps that each ratio toggles on, tap 8 included
const std::vector<int> RATIO_TAPS[4] = {{8}, {4, 8}, {2, 4, 6, 8}, {1, 2, 3, 4, 5, 6, 7, 8}};
const char* RATIO_NAMES[4] = {"x0.5", "x1", "x2", "x4"};

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));

std::string format(const char* pattern, ...)
{
    char text[512];
    va_list args;
    va_start(args, pattern);
    vsnprintf(text, sizeof text, pattern, args);
    va_end(args);
    return text;
}

int select_of(int ratio)
{
    int bits = 0;
    for (int tap : RATIO_TAPS[ratio])
        if (tap < 8)
            bits |= 1 << tap;
    return bits;
}

// a flop of the Verilated controller, found once by its RTL hierarchy
class Probe {
public:
    Probe(const Loop& loop, const std::string& scope_name, const char* variable)
    {
        std::string full = "TOP.edge_comb_ctrl" + scope_name;
        const VerilatedScope* scope = loop.controller().contextp()->scopeFind(full.c_str());
        if (!scope)
            throw std::runtime_error("no scope " + full);
        VerilatedVar* var = scope->varFind(variable);
        if (!var)
            throw std::runtime_error("no signal " + full + "." + variable);
        if (var->vltype() != VLVT_UINT8)
            throw std::runtime_error(full + "." + variable + " is wider than 8 bits");
        data_ = static_cast<const CData*>(var->datap());
    }

    int value() const { return *data_; }

private:
    const CData* data_;
};

// DR-21: rules that hold at every controller edge of every case, gathered across the
// loops of the case in progress and checked by the bench when the case ends
struct Invariants {
    long edges = 0;
    long lock_with_fail = 0;
    long lock_in_preset = 0;
    std::string first_with_fail;
    std::string first_in_preset;

    void clear() { *this = Invariants(); }
};

Invariants invariants;

// the comparators run in the four controller cycles before a window check (DR-18)
constexpr int CHECK_WAKE_CYCLES = 4;

// sequencer states, as in rtl/edge_comb_seq.sv
constexpr int SEQ_PRESET = 0;
constexpr int SEQ_RELEASE = 1;
constexpr int SEQ_ACQUIRE = 2;
constexpr int SEQ_DONE = 3;

struct Shape {
    std::string name;
    Tables tables;
    double vdd = 0;
    double low = 0;
    double mid = 0;
    double high = 0;

    double delay(int band, double vctrl, double scale) const { return scale * tables.line.delay_ns(band, vctrl); }

    // vctrl where the scaled line holds one period, if it lies between the rails
    std::optional<double> lock_point(int band, double scale) const
    {
        double bottom = 0;
        double top = vdd;
        if (delay(band, bottom, scale) < PERIOD_NS || delay(band, top, scale) > PERIOD_NS)
            return std::nullopt;
        for (int i = 0; i < 60; ++i) {
            double middle = (bottom + top) / 2;
            (delay(band, middle, scale) > PERIOD_NS ? bottom : top) = middle;
        }
        return (bottom + top) / 2;
    }

    // the highest band whose lock point lies below the mid threshold
    int expected_band(double scale) const
    {
        int chosen = 0;
        for (int band = 0; band < 8; ++band)
            if (delay(band, mid, scale) < PERIOD_NS)
                chosen = band;
        return chosen;
    }

    // line scale that puts the lock point of a band at a given vctrl
    double scale_for(int band, double vctrl) const { return PERIOD_NS / tables.line.delay_ns(band, vctrl); }
};

Shape load_shape(const std::filesystem::path& folder)
{
    Shape shape;
    shape.name = folder.filename().string().substr(std::string("model_").size());
    shape.tables = loop_model::read_tables(folder.string());
    if (!shape.tables.comparators || !shape.tables.charge_bypass)
        throw std::runtime_error(folder.string() + ": comparator or bypass charge table missing");
    shape.vdd = shape.tables.loop.vdd_v;
    shape.low = shape.tables.comparators->low.threshold_v;
    shape.mid = shape.tables.comparators->mid.threshold_v;
    shape.high = shape.tables.comparators->high.threshold_v;
    return shape;
}

// controller events seen at every clock edge
class Watch {
public:
    struct Release {
        long edge;
        int band;
        long below_mid_edge = -1;
    };

    Watch(Loop& loop, double mid) : mid_(mid) { loop.on_clock([this](const Loop& seen) { clock(seen); }); }

    // forget the trial in progress, for a reset or a recalibration
    void restart()
    {
        release_edge_ = -1;
        last_band_ = -1;
        paused_ = false;
    }

    void pause() { paused_ = true; }

    void set_settle_cycles(long cycles) { settle_cycles_ = cycles; }

    std::vector<Release> releases;
    std::vector<std::string> early_clears;
    std::vector<std::string> short_locks;
    long lock_rises = 0;
    long lock_falls = 0;
    long wrong_codes_in_lock = 0;
    // DR-18: comparators stopped while the controller reads them, running in steady lock
    // away from a window check, or started too late for one
    std::vector<std::string> stale_window;
    std::vector<std::string> noisy_lock;
    std::vector<std::string> late_wake;
    long window_checks = 0;
    long check_losses = 0;

private:
    void clock(const Loop& loop)
    {
        long edge = loop.clock_edges();
        if (edge != comparator_edge_) {
            comparators(loop, edge);
            comparator_edge_ = edge;
        }
        if (loop.startb() && !last_startb_) {
            release_edge_ = edge;
            releases.push_back({edge, loop.band()});
        }
        if (loop.startb() && !releases.empty() && releases.back().below_mid_edge < 0 && loop.vctrl() < mid_)
            releases.back().below_mid_edge = edge;

        // a trial bit is cleared when the band drops it
        int dropped = last_band_ < 0 ? 0 : last_band_ & ~loop.band();
        if (dropped && !paused_ && release_edge_ >= 0 && edge - release_edge_ < settle_cycles_)
            early_clears.push_back(format("band %d to %d %ld cycles after release", last_band_, loop.band(),
                                          edge - release_edge_));

        // DR-21: lock never beside cal_fail, and never with the loop in preset
        ++invariants.edges;
        if (loop.lock() && loop.cal_fail()) {
            if (!invariants.lock_with_fail++)
                invariants.first_with_fail = format(", first at edge %ld", edge);
        }
        if (loop.lock() && !loop.startb()) {
            if (!invariants.lock_in_preset++)
                invariants.first_in_preset = format(", first at edge %ld", edge);
        }

        // lock needs 64 clean codes in a row as the detector saw them: the code that the
        // controller took at an edge reaches the detector through the two synchroniser flops
        // at the second edge after it, the flops hold 0000 in reset, and the detector counts
        // only at edges that find the sequencer in ACQUIRE or DONE (DR-22)
        bool in_reset = !reset_->value() || !last_reset_;
        recent_clean_.push_back(!in_reset && loop.clock_code() == LOCK_CODE);
        if (recent_clean_.size() > 3)
            recent_clean_.erase(recent_clean_.begin());
        bool seen_clean = recent_clean_.size() == 3 && recent_clean_.front();
        detector_run_ = !in_reset && last_detecting_ && seen_clean ? detector_run_ + 1 : 0;
        int state = state_->value();
        last_detecting_ = state == SEQ_ACQUIRE || state == SEQ_DONE;
        last_reset_ = reset_->value();
        if (loop.lock() && !last_lock_) {
            ++lock_rises;
            if (detector_run_ < 64)
                short_locks.push_back(format("lock at edge %ld after %ld clean codes at the detector", edge,
                                             detector_run_));
        }
        if (!loop.lock() && last_lock_)
            ++lock_falls;
        if (loop.lock() && last_lock_ && loop.clock_code() != LOCK_CODE)
            ++wrong_codes_in_lock;
        last_band_ = loop.band();
        last_startb_ = loop.startb();
        last_lock_ = loop.lock();
    }

    // comp_en is a flop, so it follows what the controller held after the edge before
    void comparators(const Loop& loop, long edge)
    {
        if (!state_) {
            state_ = std::make_unique<Probe>(loop, ".sequencer", "state");
            check_count_ = std::make_unique<Probe>(loop, ".lock_detect", "check_count");
            reset_ = std::make_unique<Probe>(loop, ".reset_sync", "rst_sync_n");
        }
        int state = state_->value();
        bool detecting = state == SEQ_ACQUIRE || state == SEQ_DONE;
        bool searching = state == SEQ_PRESET || state == SEQ_RELEASE;
        int count = check_count_->value();
        bool on = loop.comp_en();
        // a reset clears comp_en at once, which is no stop of a reading
        if (!reset_->value()) {
            was_reading_ = false;
            was_locked_ = false;
            awake_run_ = 0;
            last_count_ = count;
            return;
        }
        if (was_reading_ && !on && stale_window.size() < 4)
            stale_window.push_back(format("comparators stopped at edge %ld while their reading is used", edge));
        // in steady lock they run only from the wake before a check to the edge after it
        bool wake = count > 255 - CHECK_WAKE_CYCLES || count == 0;
        if (was_locked_ && loop.lock() && on && !wake && noisy_lock.size() < 4)
            noisy_lock.push_back(format("comparators running in lock at edge %ld, check count %d", edge, count));
        // a window check took place at this edge when the count stood at 255 before it
        if (was_locked_ && last_count_ == 255) {
            ++window_checks;
            if (!loop.lock())
                ++check_losses;
            if (awake_run_ < CHECK_WAKE_CYCLES && late_wake.size() < 4)
                late_wake.push_back(format("window check at edge %ld after %ld running cycles", edge, awake_run_));
        }
        awake_run_ = on ? awake_run_ + 1 : 0;
        was_reading_ = searching || (detecting && !loop.lock());
        was_locked_ = loop.lock() && detecting;
        last_count_ = count;
    }

    double mid_;
    std::unique_ptr<Probe> state_;
    std::unique_ptr<Probe> check_count_;
    std::unique_ptr<Probe> reset_;
    long comparator_edge_ = -1;
    bool was_reading_ = false;
    bool was_locked_ = false;
    long awake_run_ = 0;
    int last_count_ = 0;
    long detector_run_ = 0;
    bool last_reset_ = false;
    bool last_detecting_ = false;
    std::vector<bool> recent_clean_;
    long settle_cycles_ = 40;
    long release_edge_ = -1;
    int last_band_ = -1;
    bool last_startb_ = false;
    bool last_lock_ = false;
    bool paused_ = false;
};

// a loop with its controller, from reset
struct Run {
    std::unique_ptr<Loop> loop;
    std::unique_ptr<Watch> watch;
    double start_ns = 0;

    Run(const Shape& shape, double line_scale = 1, double charge_scale = 1, const LoopOptions& options = {})
    {
        loop = std::make_unique<Loop>(shape.tables, options);
        watch = std::make_unique<Watch>(*loop, shape.mid);
        loop->set_line_scale(line_scale);
        loop->set_charge_scale(charge_scale);
        reset(8);
        watch->set_settle_cycles(4L * loop->read(SETTLE));
    }

    void reset(long cycles)
    {
        watch->restart();
        loop->set_reset(true);
        loop->run(cycles);
        loop->set_reset(false);
        start_ns = loop->time_ns();
    }

    // the reset synchroniser drops register writes for two clocks after rst_n rises
    void wait_for_registers() { loop->run(4 * 4); }

    // a recalibration drops band bits at once, which is no trial decision
    void recalibrate(int control)
    {
        watch->pause();
        loop->write(CTRL, control | CTRL_RECAL);
        start_ns = loop->time_ns();
        loop->run(8);
        watch->restart();
    }

    bool wait_lock(long cycles = LOCK_BUDGET_CYCLES)
    {
        return loop->run_until([](const Loop& seen) { return seen.lock(); }, cycles);
    }

    bool wait_done(long cycles = LOCK_BUDGET_CYCLES)
    {
        return loop->run_until([](const Loop& seen) { return seen.lock() || seen.cal_fail(); }, cycles);
    }

    double since_start_ns() const { return loop->time_ns() - start_ns; }
    int status() { return loop->read(STATUS); }
    int status_band() { return (status() >> 4) & 7; }
};

class Case {
public:
    explicit Case(std::string name) : name(std::move(name)) {}

    bool check(bool passed, const std::string& what)
    {
        ++checks;
        if (!passed)
            misses.push_back(what);
        return passed;
    }

    std::string name;
    int checks = 0;
    std::vector<std::string> misses;
};

class Bench {
public:
    explicit Bench(std::string only) : only_(std::move(only)) {}

    bool wanted(const std::string& name) const { return name.find(only_) != std::string::npos; }

    void run(const std::string& name, const std::function<void(Case&)>& body)
    {
        if (!wanted(name))
            return;
        Case test(name);
        invariants.clear();
        try {
            body(test);
        } catch (const std::exception& error) {
            test.check(false, std::string("stopped: ") + error.what());
        }
        check_invariants(test);
        record(test);
    }

    void record(const Case& test)
    {
        ++cases_;
        failures_ += static_cast<int>(test.misses.size());
        if (test.misses.empty()) {
            std::printf("pass %s\n", test.name.c_str());
        } else {
            std::string reason;
            for (const auto& miss : test.misses)
                reason += (reason.empty() ? "" : "; ") + miss;
            std::printf("miss %s: %s\n", test.name.c_str(), reason.c_str());
        }
        std::fflush(stdout);
    }

    int failures() const { return failures_; }
    int cases() const { return cases_; }

    // DR-21, at every controller edge of the case
    static void check_invariants(Case& test)
    {
        test.check(invariants.edges > 0, "no controller edge watched");
        test.check(invariants.lock_with_fail == 0,
                   format("%ld edges with lock and cal_fail high together", invariants.lock_with_fail) +
                       invariants.first_with_fail);
        test.check(invariants.lock_in_preset == 0,
                   format("%ld edges with lock high and startb low", invariants.lock_in_preset) +
                       invariants.first_in_preset);
    }

private:
    std::string only_;
    int failures_ = 0;
    int cases_ = 0;
};

void check_watch(Case& test, const Watch& watch, const std::string& label = "")
{
    test.check(watch.stale_window.empty(), label + (watch.stale_window.empty() ? "" : watch.stale_window[0]));
    test.check(watch.noisy_lock.empty(), label + (watch.noisy_lock.empty() ? "" : watch.noisy_lock[0]));
    test.check(watch.late_wake.empty(), label + (watch.late_wake.empty() ? "" : watch.late_wake[0]));
    test.check(watch.early_clears.empty(),
               label + "trial bit cleared early, " + (watch.early_clears.empty() ? "" : watch.early_clears[0]));
    test.check(watch.short_locks.empty(), label + (watch.short_locks.empty() ? "" : watch.short_locks[0]));
}

// cold start to lock in the band that the table puts the lock point in; returns the lock time
double lock_from_reset(Case& test, const Shape& shape, double scale = 1, const std::string& label = "")
{
    int band = shape.expected_band(scale);
    Run run(shape, scale);
    bool locked = run.wait_lock();
    double lock_us = run.since_start_ns() / 1000;
    test.check(locked, label + format("no lock within %.0f us", LOCK_BUDGET_NS / 1000));
    if (!locked)
        return -1;
    test.check(run.loop->band() == band, label + format("band %d, expected %d", run.loop->band(), band));
    test.check(run.status_band() == band, label + format("STATUS band %d, expected %d", run.status_band(), band));
    test.check(run.status() & STATUS_LOCK, label + "STATUS lock clear with lock high");
    test.check(!run.loop->cal_fail(), label + "cal_fail set");
    run.loop->run(8);
    test.check(run.status() & STATUS_DONE, label + "cal_done clear after lock");
    check_watch(test, *run.watch, label);
    double vctrl = run.loop->vctrl();
    test.check(vctrl > shape.low && vctrl < shape.high, label + format("vctrl %.3f V outside the window at lock", vctrl));

    // lock holds once the loop has settled
    run.loop->run(2000);
    test.check(run.loop->lock() && run.watch->lock_falls == 0, label + "lock dropped after it was declared");
    test.check(!(run.status() & STATUS_LOST), label + "loss_of_lock set in steady lock");
    auto point = shape.lock_point(band, scale);
    test.check(point && std::fabs(run.loop->vctrl() - *point) < 0.03,
               label + format("vctrl %.3f V settled away from the lock point %.3f V", run.loop->vctrl(),
                              point ? *point : -1.0));
    return lock_us;
}

void case_lock(Bench& bench, const Shape& shape)
{
    bench.run("lock_" + shape.name, [&](Case& test) {
        double lock_us = lock_from_reset(test, shape);
        std::printf("  lock_%s: band %d, lock %.2f us after reset\n", shape.name.c_str(), shape.expected_band(1), lock_us);
    });
}

// reference beyond the range of every band: calibration fails and lock never rises
void case_beyond(Bench& bench, const Shape& shape, bool slowest, int percent)
{
    std::string name = format("beyond_%s_%dpct", slowest ? "slowest" : "fastest", percent);
    bench.run(name, [&](Case& test) {
        double factor = 1 + percent / 100.0;
        double scale = slowest ? PERIOD_NS / (factor * shape.tables.line.delay_ns(7, shape.low))
                               : factor * PERIOD_NS / shape.tables.line.delay_ns(0, shape.high);
        Run run(shape, scale);
        bool done = run.wait_done();
        run.loop->run(2000);
        test.check(done && run.loop->cal_fail(), "cal_fail not set");
        test.check(run.status() & STATUS_FAIL, "STATUS cal_fail clear");
        test.check(run.watch->lock_rises == 0, "lock declared");
        test.check(!run.loop->lock(), "lock high at the end");
    });
}

// lock point exactly at the mid threshold: either neighbouring band is right, and it must lock
void case_mid_supply(Bench& bench, const Shape& shape)
{
    bench.run("lock_point_at_mid_" + shape.name, [&](Case& test) {
        int band = std::clamp(shape.expected_band(1), 1, 7);
        double scale = shape.scale_for(band, shape.mid);
        Run run(shape, scale);
        bool locked = run.wait_lock();
        test.check(locked, "no lock");
        test.check(run.loop->band() == band || run.loop->band() == band - 1,
                   format("band %d, expected %d or %d", run.loop->band(), band, band - 1));
        test.check(!run.loop->cal_fail(), "cal_fail set");
        double vctrl = run.loop->vctrl();
        test.check(vctrl > shape.low && vctrl < shape.high, format("vctrl %.3f V outside the window", vctrl));
    });
}

// every band boundary: the upper band's lock point 10 mV either side of the mid threshold
void case_boundaries(Bench& bench, const Shape& shape)
{
    bench.run("band_boundaries_" + shape.name, [&](Case& test) {
        for (int upper = 1; upper < 8; ++upper) {
            for (double offset : {0.010, -0.010}) {
                double scale = shape.scale_for(upper, shape.mid + offset);
                int expected = offset > 0 ? upper - 1 : upper;
                auto point = shape.lock_point(expected, scale);
                // a boundary whose lower band cannot lock inside the window is a calibration failure case
                if (!point || *point < shape.low || *point > shape.high)
                    continue;
                test.check(shape.expected_band(scale) == expected,
                           format("upper band %d at mid %+.0f mV: the table selects band %d", upper, offset * 1000,
                                  shape.expected_band(scale)));
                lock_from_reset(test, shape, scale, format("upper band %d at mid %+.0f mV: ", upper, offset * 1000));
            }
        }
    });
}

void case_reset_mid_search(Bench& bench, const Shape& shape)
{
    bench.run("reset_mid_search", [&](Case& test) {
        Run run(shape);
        bool second_trial = run.loop->run_until(
            [](const Loop& seen) { return seen.band() != 4 && seen.startb(); }, LOCK_BUDGET_CYCLES);
        test.check(second_trial, "the search never reached its second trial");
        run.loop->run(40);

        run.watch->restart();
        run.loop->set_reset(true);
        run.loop->run(8);
        test.check(!run.loop->startb(), "startb high in reset");
        test.check(!run.loop->lock() && !run.loop->cal_fail(), "lock or cal_fail high in reset");
        test.check((run.status() & 0x0f) == 0, format("STATUS %#04x in reset", run.status()));
        run.loop->set_reset(false);
        run.start_ns = run.loop->time_ns();

        bool locked = run.wait_lock();
        int band = shape.expected_band(1);
        test.check(locked, "no lock after the reset");
        test.check(run.loop->band() == band, format("band %d after the reset, expected %d", run.loop->band(), band));
        check_watch(test, *run.watch, "after the reset: ");
    });
}

void case_recal(Bench& bench, const Shape& shape)
{
    bench.run("recalibration", [&](Case& test) {
        Run run(shape);
        if (!test.check(run.wait_lock(), "no first lock"))
            return;
        run.loop->run(400);
        long releases = static_cast<long>(run.watch->releases.size());

        run.recalibrate(RATIO_X4);
        test.check(!(run.loop->read(CTRL) & CTRL_RECAL), "recal did not clear itself");
        test.check(!run.loop->lock(), "lock still high after recal");
        test.check(!run.loop->startb(), "no preset after recal");

        bool locked = run.wait_lock();
        int band = shape.expected_band(1);
        test.check(locked, "no lock after recal");
        test.check(run.loop->band() == band, format("band %d, expected %d", run.loop->band(), band));
        long trials = static_cast<long>(run.watch->releases.size()) - releases;
        test.check(trials == 4, format("%ld releases after recal, expected three trials and the final one", trials));
        check_watch(test, *run.watch);
    });
}

void case_manual(Bench& bench, const Shape& shape, int band)
{
    bench.run(format("manual_band_%d_%s", band, shape.name.c_str()), [&](Case& test) {
        auto point = shape.lock_point(band, 1);
        bool inside = point && *point > shape.low && *point < shape.high;
        Run run(shape);
        run.wait_for_registers();
        run.loop->write(BAND, band);
        run.recalibrate(RATIO_X4 | CTRL_MANUAL);
        test.check(run.loop->band() == band, format("band %d, expected %d", run.loop->band(), band));
        long releases = static_cast<long>(run.watch->releases.size());

        bool done = run.wait_done();
        run.loop->run(2000);
        test.check(static_cast<long>(run.watch->releases.size()) - releases == 1, "more than one release");
        test.check(run.status_band() == band, format("STATUS band %d", run.status_band()));
        if (inside) {
            test.check(done && run.loop->lock(), "no lock in the manual band");
            test.check(!run.loop->cal_fail(), "cal_fail set");
        } else {
            test.check(done && run.loop->cal_fail(), "cal_fail not set with the lock point outside the window");
            test.check(!run.loop->lock() && run.watch->lock_rises == 0, "lock declared");
        }
        check_watch(test, *run.watch);
    });
}

// loss of lock is sticky, survives a relock and clears on a write of 1
void check_sticky(Case& test, Run& run)
{
    if (!test.check(run.status() & STATUS_LOST, "loss_of_lock not set"))
        return;
    bool relocked = run.wait_lock();
    test.check(relocked, "no relock after the disturbance ended");
    test.check(run.status() & STATUS_LOST, "loss_of_lock cleared by the relock");
    run.loop->write(STATUS, 0);
    run.loop->run(4);
    test.check(run.status() & STATUS_LOST, "loss_of_lock cleared by a write of 0");
    run.loop->write(STATUS, STATUS_LOST);
    run.loop->run(4);
    test.check(!(run.status() & STATUS_LOST), "loss_of_lock not cleared by a write of 1");
}

void ramp_line(Run& run, double from, double to, long cycles)
{
    for (long i = 1; i <= cycles; ++i) {
        run.loop->set_line_scale(from + (to - from) * static_cast<double>(i) / static_cast<double>(cycles));
        run.loop->step();
    }
}

// a slow line shift that carries vctrl out of the window: only the window check can see it
void case_loss_shift(Bench& bench, const Shape& shape, bool slower)
{
    bench.run(slower ? "loss_line_slower" : "loss_line_faster", [&](Case& test) {
        int band = shape.expected_band(1);
        double edge = slower ? shape.high + 0.05 : shape.low - 0.05;
        double sized = shape.scale_for(band, edge);
        double scale = slower ? std::max(sized, 1.33) : std::min(sized, 0.77);
        std::printf("  %s: line scale %.3f\n", test.name.c_str(), scale);

        Run run(shape);
        if (!test.check(run.wait_lock(), "no first lock"))
            return;
        run.loop->run(400);
        ramp_line(run, 1, scale, 1500);
        bool lost = run.loop->run_until([](const Loop& seen) { return !seen.lock(); }, 4 * 600);
        test.check(lost, "lock held with vctrl outside the window");
        double vctrl = run.loop->vctrl();
        test.check(vctrl < shape.low || vctrl > shape.high, format("vctrl %.3f V still inside the window", vctrl));

        // no lock while the window is missed
        long rises = run.watch->lock_rises;
        run.loop->run(4 * 600);
        test.check(run.watch->lock_rises == rises, "lock declared with vctrl outside the window");

        ramp_line(run, scale, 1, 1500);
        check_sticky(test, run);
        check_watch(test, *run.watch);
    });
}

// a stuck pump that holds a wrong code for 16 reference cycles or more
void case_loss_pump(Bench& bench, const Shape& shape, double charge_fc)
{
    bench.run(charge_fc > 0 ? "loss_pump_stuck_up" : "loss_pump_stuck_down", [&](Case& test) {
        Run run(shape);
        if (!test.check(run.wait_lock(), "no first lock"))
            return;
        run.loop->run(400);
        run.loop->stick_pump(charge_fc, 80);
        long wrong = 0;
        long longest = 0;
        for (int i = 0; i < 120; ++i) {
            run.loop->step();
            wrong = run.loop->code() == LOCK_CODE ? 0 : wrong + 1;
            longest = std::max(longest, wrong);
        }
        std::printf("  %s: wrong code for %ld reference cycles\n", test.name.c_str(), longest);
        test.check(longest >= 16, format("the stuck pump held a wrong code for only %ld cycles", longest));
        run.loop->run(40);
        test.check(run.watch->lock_falls >= 1, "lock held through the stuck pump");
        check_sticky(test, run);
        check_watch(test, *run.watch);
    });
}

// DR-18: in lock the comparators are stopped between window checks, so a line shift that
// takes vctrl out of the window with clean codes is seen only at the next check; it must be
// seen at the first check after the shift, whose comparators start four cycles before it
// lock, then a line shift that takes vctrl above the window with clean codes, ended before
// the first window check; returns the line scale, or 0 when the loop did not lock
double shift_out_of_window(Case& test, const Shape& shape, Run& run)
{
    int band = shape.expected_band(1);
    double scale = std::max(shape.scale_for(band, shape.high + 0.05), 1.33);
    if (!test.check(run.wait_lock(), "no first lock"))
        return 0;
    run.loop->run(8);
    ramp_line(run, 1, scale, 400);
    run.loop->run(40);
    double vctrl = run.loop->vctrl();
    test.check(vctrl > shape.high, format("vctrl %.3f V still inside the window after the shift", vctrl));
    test.check(run.loop->lock() && run.watch->window_checks == 0,
               format("lock lost or a window check passed during the shift (%ld checks)", run.watch->window_checks));
    return scale;
}

void case_check_wake(Bench& bench, const Shape& shape)
{
    bench.run("window_check_wake", [&](Case& test) {
        Run run(shape);
        if (shift_out_of_window(test, shape, run) == 0)
            return;
        bool lost = run.loop->run_until([](const Loop& seen) { return !seen.lock(); }, 4 * 300);
        std::printf("  %s: lock lost at window check %ld\n", test.name.c_str(), run.watch->window_checks);
        test.check(lost, "lock held with vctrl outside the window");
        test.check(run.watch->window_checks == 1 && run.watch->check_losses == 1,
                   format("%ld window checks and %ld losses at a check, where the first check must lose lock",
                          run.watch->window_checks, run.watch->check_losses));
        check_watch(test, *run.watch);
    });
}

// DR-18: lock lost on wrong codes while the comparators are stopped and vctrl has left the
// window since the last check; the comparators start again at once, so lock must not
// return on the stale in-window reading
void case_stale_window(Bench& bench, const Shape& shape)
{
    bench.run("loss_codes_stale_window", [&](Case& test) {
        Run run(shape);
        double scale = shift_out_of_window(test, shape, run);
        if (scale == 0)
            return;
        run.loop->force_code(0b1110, 4);
        run.loop->run(4 * 8);
        test.check(run.watch->lock_falls == 1, format("%ld losses of lock after four wrong codes", run.watch->lock_falls));
        long rises = run.watch->lock_rises;
        run.loop->run(4 * 600);
        double vctrl = run.loop->vctrl();
        test.check(vctrl > shape.high, format("vctrl %.3f V back inside the window", vctrl));
        test.check(run.watch->lock_rises == rises, "lock declared again with vctrl outside the window");
        ramp_line(run, scale, 1, 400);
        check_sticky(test, run);
        check_watch(test, *run.watch);
    });
}

// four wrong codes drop lock; when the code turns clean right after them, lock must
// still wait for 64 clean codes
void case_loss_brief(Bench& bench, const Shape& shape)
{
    bench.run("loss_brief_relock", [&](Case& test) {
        Run run(shape);
        if (!test.check(run.wait_lock(), "no first lock"))
            return;
        run.loop->run(400);
        run.loop->force_code(0b1110, 4);
        run.loop->run(4 * 20);
        test.check(run.watch->lock_falls == 1, format("%ld losses of lock after four wrong codes", run.watch->lock_falls));
        test.check(!run.loop->lock(), "lock back within 20 controller cycles of the loss");
        test.check(run.status() & STATUS_LOST, "loss_of_lock not set");
        bool relocked = run.wait_lock();
        test.check(relocked, "no relock after the wrong codes");
        check_watch(test, *run.watch);
    });
}

void case_phase_jump(Bench& bench, const Shape& shape)
{
    bench.run("phase_jump", [&](Case& test) {
        // just beyond the span of delays that read the lock code, 0.8 to 1.14 periods
        for (double jump : {0.16 * PERIOD_NS * 1000, -0.22 * PERIOD_NS * 1000}) {
            long seen = 0;
            for (int alignment = 0; alignment < 4; ++alignment) {
                Run run(shape);
                if (!test.check(run.wait_lock(), "no first lock"))
                    return;
                run.loop->run(400 + alignment);
                run.loop->jump_reference(jump);
                run.loop->run(4000);
                seen += run.watch->wrong_codes_in_lock;
                test.check(run.watch->lock_falls == 0,
                           format("lock dropped after a %+.0f ps jump at alignment %d", jump, alignment));
                test.check(!(run.status() & STATUS_LOST),
                           format("loss_of_lock set by a %+.0f ps jump at alignment %d", jump, alignment));
            }
            std::printf("  phase_jump: %+.0f ps, %ld wrong codes at the controller over four alignments\n", jump, seen);
            test.check(seen > 0, format("a %+.0f ps jump never reached the lock detector", jump));
        }
    });
}

// ---- DR-21 and DR-22: the lock rule, the acquire time-out and recal, edge by edge ----

constexpr int WRONG_CODES[] = {0b1110, 0b1000, 0b0100, 0b1101};
// the sequencer's acquire window, as in rtl/edge_comb_seq.sv: counts 0 to 255
constexpr int ACQUIRE_LAST = 255;

// one controller edge; with a code, the controller reads it at that edge
void clock_edge(Run& run, std::optional<int> code = std::nullopt)
{
    if (code)
        run.loop->force_code(*code, 1);
    long edge = run.loop->clock_edges();
    while (run.loop->clock_edges() == edge)
        run.loop->step();
}

// lock and cal_fail after each edge of a driven code sequence
struct Driven {
    std::vector<bool> lock;
    std::vector<bool> fail;

    static int first(const std::vector<bool>& seen, bool value)
    {
        auto found = std::find(seen.begin(), seen.end(), value);
        return found == seen.end() ? -1 : static_cast<int>(found - seen.begin());
    }
    int first_lock() const { return first(lock, true); }
    int first_unlock() const { return first(lock, false); }
    int first_fail() const { return first(fail, true); }
};

Driven drive_codes(Run& run, const std::vector<int>& codes)
{
    Driven seen;
    for (int code : codes) {
        clock_edge(run, code);
        seen.lock.push_back(run.loop->lock());
        seen.fail.push_back(run.loop->cal_fail());
    }
    return seen;
}

// the edge of a driven sequence at which lock must rise with the window held: the code read
// at edge i reaches the detector through the two synchroniser flops at edge i + 2, and lock
// rises at the edge of the 64th clean code in a row there; -1 if it never does. The
// sequence starts with a wrong code, so the two codes before it do not count.
int expected_lock_edge(const std::vector<int>& codes)
{
    int run_length = 0;
    for (int i = 0; i < static_cast<int>(codes.size()) - 2; ++i) {
        run_length = codes[i] == LOCK_CODE ? run_length + 1 : 0;
        if (run_length == 64)
            return i + 2;
    }
    return -1;
}

std::vector<int> code_run(int wrong, int clean, int wrong_code = WRONG_CODES[0])
{
    std::vector<int> codes(wrong, wrong_code);
    codes.resize(wrong + clean, LOCK_CODE);
    return codes;
}

// steps to the edge after which the sequencer is in ACQUIRE: a sequence driven from the
// next edge on has its edge i at acquire count i
bool reach_acquire(Run& run, long max_edges = 4000)
{
    Probe state(*run.loop, ".sequencer", "state");
    for (long i = 0; i < max_edges; ++i) {
        if (state.value() == SEQ_ACQUIRE)
            return true;
        clock_edge(run);
    }
    return false;
}

// DR-21: the 64th clean code reaches the detector at acquire count wrong + 65, which the
// sweep carries across 255, the last acquire cycle: lock up to it, a time-out after it
void case_acquire_end(Bench& bench, const Shape& shape)
{
    bench.run("lock_at_acquire_end", [&](Case& test) {
        std::string outcomes;
        for (int wrong = 186; wrong <= 194; ++wrong) {
            std::string where = format(" (%d wrong codes)", wrong);
            Run run(shape);
            run.loop->force_comparators(1, -1, 0);
            if (!test.check(reach_acquire(run), "no acquire" + where))
                return;
            std::vector<int> codes = code_run(wrong, 400);
            int expected = expected_lock_edge(codes);
            bool locks = expected <= ACQUIRE_LAST;
            Driven seen = drive_codes(run, codes);
            int status = run.status();
            outcomes += format(" %d:%s", wrong, seen.first_lock() >= 0 ? "lock" : seen.first_fail() >= 0 ? "fail" : "none");
            if (locks) {
                test.check(seen.first_lock() == expected,
                           format("lock at acquire count %d, expected %d", seen.first_lock(), expected) + where);
                test.check(seen.first_fail() < 0, format("cal_fail at acquire count %d", seen.first_fail()) + where);
                test.check((status & 0x07) == (STATUS_LOCK | STATUS_DONE), format("STATUS %#04x", status) + where);
            } else {
                test.check(seen.first_lock() < 0, format("lock at acquire count %d", seen.first_lock()) + where);
                test.check(seen.first_fail() == ACQUIRE_LAST,
                           format("cal_fail at acquire count %d, expected %d", seen.first_fail(), ACQUIRE_LAST) + where);
                test.check((status & 0x07) == (STATUS_FAIL | STATUS_DONE), format("STATUS %#04x", status) + where);
            }
            check_watch(test, *run.watch, where.substr(1) + ": ");
        }
        std::printf("  lock_at_acquire_end: wrong codes and outcome%s\n", outcomes.c_str());
    });
}

// DR-22: one, two and three wrong codes in a row keep lock, and so do wrong codes split by
// a clean one; four in a row drop it at the edge on which the detector sees the fourth
void case_wrong_codes(Bench& bench, const Shape& shape)
{
    bench.run("wrong_codes_in_lock", [&](Case& test) {
        Run run(shape);
        if (!test.check(run.wait_lock(), "no first lock"))
            return;
        run.loop->run(400);
        const int W = WRONG_CODES[0];
        const int C = LOCK_CODE;
        std::vector<std::vector<int>> keeps = {{WRONG_CODES[1]},
                                               {W, WRONG_CODES[2]},
                                               {WRONG_CODES[3], W, WRONG_CODES[1]},
                                               {W, C, W},
                                               {W, W, C, W, W},
                                               {W, W, W, C, W, W, W}};
        for (const auto& pattern : keeps) {
            std::vector<int> codes = pattern;
            codes.resize(pattern.size() + 16, C);
            Driven seen = drive_codes(run, codes);
            std::string label;
            for (int code : pattern)
                label += code == C ? "C" : "W";
            test.check(seen.first_unlock() < 0, format("lock dropped by %s at edge %d", label.c_str(), seen.first_unlock()));
        }
        test.check(run.watch->lock_falls == 0 && !(run.status() & STATUS_LOST),
                   "loss of lock from fewer than four wrong codes in a row");

        std::vector<int> codes = code_run(4, 16, WRONG_CODES[2]);
        Driven seen = drive_codes(run, codes);
        test.check(seen.first_unlock() == 3 + 2,
                   format("four wrong codes dropped lock at edge %d, expected 5", seen.first_unlock()));
        test.check(run.watch->lock_falls == 1, format("%ld losses of lock", run.watch->lock_falls));
        check_sticky(test, run);
        check_watch(test, *run.watch);
    });
}

// fails a calibration in a manual band inside the window by holding the code wrong from the
// recal on: cal_fail at the last acquire cycle, never lock
void fail_by_held_code(Case& test, const Shape& shape, Run& run)
{
    int band = shape.expected_band(1);
    auto point = shape.lock_point(band, 1);
    test.check(point && *point > shape.low && *point < shape.high, format("band %d locks outside the window", band));
    run.wait_for_registers();
    run.loop->write(BAND, band);
    run.loop->force_code(WRONG_CODES[0], 1L << 40);
    run.recalibrate(RATIO_X4 | CTRL_MANUAL);
    if (!test.check(reach_acquire(run), "no acquire in the manual band"))
        return;
    long acquire_edge = run.loop->clock_edges();
    bool failed = run.loop->run_until([](const Loop& seen) { return seen.cal_fail(); }, 4 * 400);
    long count = run.loop->clock_edges() - acquire_edge - 1;
    if (failed)
        std::printf("  %s: cal_fail at acquire count %ld in band %d\n", test.name.c_str(), count, band);
    test.check(failed, format("no cal_fail by acquire count %ld", count));
    test.check(!failed || count == ACQUIRE_LAST, format("cal_fail at acquire count %ld, expected %d", count, ACQUIRE_LAST));
    test.check(run.watch->lock_rises == 0, "lock with the code held wrong");
    int status = run.status();
    test.check((status & 0x07) == (STATUS_FAIL | STATUS_DONE), format("STATUS %#04x after the time-out", status));
    test.check(run.status_band() == band, format("STATUS band %d", run.status_band()));
}

void case_acquire_timeout(Bench& bench, const Shape& shape)
{
    bench.run("acquire_timeout_manual", [&](Case& test) {
        Run run(shape);
        fail_by_held_code(test, shape, run);
        // the controller does not retry, with the code clean again or not
        run.loop->force_code(LOCK_CODE, 0);
        run.loop->run(4 * 600);
        test.check(run.watch->lock_rises == 0 && run.loop->cal_fail(), "lock after the time-out");
        test.check(!run.loop->comp_en(), "comparators running after the failure");
        check_watch(test, *run.watch);
    });
}

void case_recal_after_failure(Bench& bench, const Shape& shape)
{
    bench.run("recal_after_failure", [&](Case& test) {
        Run run(shape);
        fail_by_held_code(test, shape, run);
        if (!run.loop->cal_fail())
            return;
        run.loop->force_code(LOCK_CODE, 0);
        run.loop->run(400);
        run.recalibrate(RATIO_X4);
        int status = run.status();
        test.check(!run.loop->cal_fail() && (status & 0x07) == 0, format("STATUS %#04x after recal", status));
        bool locked = run.wait_lock();
        int band = shape.expected_band(1);
        test.check(locked, "no lock after recal");
        test.check(run.loop->band() == band, format("band %d, expected %d", run.loop->band(), band));
        run.loop->run(2000);
        status = run.status();
        test.check((status & 0x07) == (STATUS_LOCK | STATUS_DONE), format("STATUS %#04x in lock after recal", status));
        check_watch(test, *run.watch);
    });
}

// DR-22: lock exactly at the 64th clean code as the detector saw it, and a wrong code as the
// 64th restarts the count
void case_lock_count(Bench& bench, const Shape& shape)
{
    bench.run("lock_after_64_codes", [&](Case& test) {
        for (int missing : {-1, 63}) {
            std::string where = missing < 0 ? " (64 clean codes)" : " (wrong code after 63 clean)";
            Run run(shape);
            run.loop->force_comparators(1, -1, 0);
            if (!test.check(reach_acquire(run), "no acquire" + where))
                return;
            std::vector<int> codes = code_run(8, 160);
            if (missing >= 0)
                codes[8 + missing] = WRONG_CODES[1];
            int expected = expected_lock_edge(codes);
            Driven seen = drive_codes(run, codes);
            std::printf("  lock_after_64_codes: lock at edge %d, expected %d%s\n", seen.first_lock(), expected,
                        where.c_str());
            test.check(expected > 0 && seen.first_lock() == expected,
                       format("lock at edge %d, expected %d", seen.first_lock(), expected) + where);
            check_watch(test, *run.watch, where.substr(1) + ": ");
        }
    });
}

// DR-22: recal in the second trial of the search starts the search again from band 4
void case_recal_mid_search(Bench& bench, const Shape& shape)
{
    bench.run("recal_mid_search", [&](Case& test) {
        Run run(shape);
        bool second_trial = run.loop->run_until(
            [](const Loop& seen) { return seen.band() != 4 && seen.startb(); }, LOCK_BUDGET_CYCLES);
        test.check(second_trial, "the search never reached its second trial");
        run.loop->run(40);
        long releases = static_cast<long>(run.watch->releases.size());
        run.recalibrate(RATIO_X4);
        test.check(run.loop->band() == 4 && !run.loop->startb(),
                   format("band %d, startb %d after recal", run.loop->band(), run.loop->startb()));
        bool locked = run.wait_lock();
        int band = shape.expected_band(1);
        test.check(locked, "no lock after recal");
        test.check(run.loop->band() == band, format("band %d, expected %d", run.loop->band(), band));
        long trials = static_cast<long>(run.watch->releases.size()) - releases;
        test.check(trials == 4, format("%ld releases after recal, expected three trials and the final one", trials));
        test.check(!run.loop->cal_fail(), "cal_fail set");
        check_watch(test, *run.watch);
    });
}

// DR-22: a new loss on the edge of a write 1 to loss_of_lock leaves it set
void case_loss_on_clear(Bench& bench, const Shape& shape)
{
    bench.run("loss_on_clear_write", [&](Case& test) {
        Run run(shape);
        if (!test.check(run.wait_lock(), "no first lock"))
            return;
        run.loop->run(400);
        // the first loss finds the flag clear, the second finds it set from the first
        for (int loss = 0; loss < 2; ++loss) {
            std::string where = loss == 0 ? " (flag clear before)" : " (flag set before)";
            drive_codes(run, code_run(4, 1));
            // the detector sees the fourth wrong code at the next edge, which takes the write
            test.check(run.loop->lock(), "lock dropped before the fourth wrong code" + where);
            run.loop->force_code(LOCK_CODE, 1);
            run.loop->write(STATUS, STATUS_LOST);
            test.check(!run.loop->lock(), "lock not dropped on the edge of the write" + where);
            test.check(run.status() & STATUS_LOST, "loss_of_lock cleared by a write on the edge of a loss" + where);
            if (!test.check(run.wait_lock(), "no relock" + where))
                return;
            run.loop->run(400);
        }
        test.check(run.watch->lock_falls == 2, format("%ld losses of lock, expected 2", run.watch->lock_falls));
        run.loop->write(STATUS, STATUS_LOST);
        run.loop->run(4);
        test.check(!(run.status() & STATUS_LOST), "loss_of_lock not cleared by a write of 1 in lock");
        check_watch(test, *run.watch);
    });
}

// DR-14: vctrl crosses mid late in the trial, with the lock point 30 mV below it
void case_late_crossing(Bench& bench, const Shape& shape)
{
    bench.run("band_sample_late_crossing", [&](Case& test) {
        int band = shape.expected_band(1);
        double scale = shape.scale_for(band, shape.mid - 0.030);
        int expected = shape.expected_band(scale);
        test.check(expected == band, format("the shifted line selects band %d, not %d", expected, band));

        // crossing time of a release in the band alone, against the pump scale
        auto crossing = [&](double charge_scale) {
            Run run(shape, scale, charge_scale);
            run.wait_for_registers();
            run.loop->write(BAND, band);
            run.recalibrate(RATIO_X4 | CTRL_MANUAL);
            run.loop->run(4 * 300);
            for (const auto& release : run.watch->releases)
                if (release.band == band && release.below_mid_edge >= 0)
                    return static_cast<double>(release.below_mid_edge - release.edge);
            return 1e9;
        };
        // two loops alive at once deadlock in the Verilated destructor, so the probe goes first
        double settle = 0;
        {
            Run probe(shape);
            settle = 4.0 * probe.loop->read(SETTLE);
        }
        double low = 0.001;
        double high = 1;
        for (int i = 0; i < 24; ++i) {
            double middle = std::sqrt(low * high);
            (crossing(middle) > 0.8 * settle ? low : high) = middle;
        }
        double charge_scale = high;
        double fraction = crossing(charge_scale) / settle;
        std::printf("  %s: line scale %.4f, pump scale %.4f, mid crossed at %.2f of the settle count\n",
                    test.name.c_str(), scale, charge_scale, fraction);
        test.check(fraction > 0.7 && fraction < 0.9, format("mid crossed at %.2f of the settle count", fraction));

        Run run(shape, scale, charge_scale);
        bool locked = run.wait_lock(2 * LOCK_BUDGET_CYCLES);
        check_watch(test, *run.watch);
        test.check(locked, "no lock");
        test.check(run.loop->band() == band, format("band %d, expected %d", run.loop->band(), band));
    });
}

// ratio changes in lock, at several phases of the controller clock against ph8
void case_ratios(Bench& bench, const Shape& shape)
{
    if (!bench.wanted("ratio_"))
        return;
    std::map<std::pair<int, int>, Case> results;
    invariants.clear();
    for (int from = 0; from < 4; ++from)
        for (int to = 0; to < 4; ++to)
            if (from != to)
                results.emplace(std::make_pair(from, to),
                                Case(format("ratio_%s_to_%s", RATIO_NAMES[from], RATIO_NAMES[to])));

    std::string setup_miss;
    for (int phase = 0; phase < 8 && setup_miss.empty(); ++phase) {
        LoopOptions options;
        options.clock_offset_ns = 0.1 + phase * PERIOD_NS / 8;
        Run run(shape, 1, 1, options);
        if (!run.wait_lock()) {
            setup_miss = format("no lock at clock offset %.2f ns", options.clock_offset_ns);
            break;
        }
        run.loop->run(400);
        for (auto& [pair, test] : results) {
            auto [from, to] = pair;
            int edges_from = static_cast<int>(RATIO_TAPS[from].size());
            int edges_to = static_cast<int>(RATIO_TAPS[to].size());
            std::string where = format(" (offset %.2f ns)", options.clock_offset_ns);

            run.loop->write(CTRL, from);
            run.loop->run(12);
            test.check(run.loop->sel() == select_of(from), format("sel %#04x before the change", run.loop->sel()) + where);

            run.loop->write(CTRL, to);
            bool reached = false;
            bool glitch = false;
            bool late = false;
            for (int i = 0; i < 16; ++i) {
                const auto& cycle = run.loop->step();
                late |= cycle.select_late;
                for (int edges : cycle.output_edges) {
                    if (edges == edges_to)
                        reached = true;
                    else if (edges != edges_from || reached)
                        glitch = true;
                }
            }
            test.check(run.loop->sel() == select_of(to), format("sel %#04x after the change", run.loop->sel()) + where);
            test.check(reached, "the new edge count never came" + where);
            test.check(!glitch, "an output edge count of neither ratio" + where);
            test.check(!late, "select reached the taps after ph1" + where);
            test.check(run.loop->lock(), "lock dropped" + where);
        }
    }
    for (auto& [pair, test] : results) {
        if (!setup_miss.empty())
            test.check(false, setup_miss);
        Bench::check_invariants(test);
        bench.record(test);
    }
}

}

int main(int argc, char** argv)
{
    if (argc < 2 || argc > 3) {
        std::fprintf(stderr, "usage: logic_tb CASES_FOLDER [PART_OF_A_CASE_NAME]\n");
        return 2;
    }

    std::map<std::string, Shape> shapes;
    try {
        std::vector<std::filesystem::path> folders;
        for (const auto& entry : std::filesystem::directory_iterator(argv[1]))
            if (entry.is_directory() && entry.path().filename().string().rfind("model_", 0) == 0)
                folders.push_back(entry.path());
        std::sort(folders.begin(), folders.end());
        for (const auto& folder : folders) {
            Shape shape = load_shape(folder);
            shapes.emplace(shape.name, std::move(shape));
        }
        for (const char* name : {"tt", "ss", "ff"})
            if (!shapes.count(name))
                throw std::runtime_error(std::string("no model_") + name + " tables in " + argv[1]);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "error: %s\n", error.what());
        return 1;
    }
    const Shape& tt = shapes.at("tt");
    const Shape& ss = shapes.at("ss");

    Bench bench(argc == 3 ? argv[2] : "");
    for (const auto& [name, shape] : shapes)
        case_lock(bench, shape);

    for (bool slowest : {true, false})
        for (int percent : {5, 10})
            case_beyond(bench, tt, slowest, percent);

    for (const auto& [name, shape] : shapes) {
        case_mid_supply(bench, shape);
        case_boundaries(bench, shape);
    }

    case_reset_mid_search(bench, tt);
    case_recal(bench, tt);
    case_manual(bench, tt, tt.expected_band(1) - 1);
    case_manual(bench, ss, 5);

    case_loss_shift(bench, tt, true);
    case_loss_shift(bench, tt, false);
    case_loss_pump(bench, tt, 15);
    case_loss_pump(bench, tt, -15);
    case_loss_brief(bench, tt);
    case_check_wake(bench, tt);
    case_stale_window(bench, tt);
    case_phase_jump(bench, tt);

    case_acquire_end(bench, tt);
    case_wrong_codes(bench, tt);
    case_acquire_timeout(bench, tt);
    case_recal_after_failure(bench, tt);
    case_lock_count(bench, tt);
    case_recal_mid_search(bench, tt);
    case_loss_on_clear(bench, tt);

    case_late_crossing(bench, tt);
    case_ratios(bench, tt);

    std::printf("failures = %d\n", bench.failures());
    std::printf("cases = %d\n", bench.cases());
    return 0;
}
