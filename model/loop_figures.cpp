#include "loop_figures.h"

#include <algorithm>
#include <cmath>
#include <iterator>
#include <sstream>

namespace loop_model {

namespace {

const int address_ctrl = 0;
const int averaged_pairs = 20;
const double pi = 3.14159265358979323846;

std::string number(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

// pair errors of a run, one a compared pair
struct Series {
    std::vector<double> ph8_ns;
    std::vector<double> error_ps;

    void add(const Cycle& cycle)
    {
        if (!cycle.compared)
            return;
        ph8_ns.push_back(cycle.ph8_ns);
        error_ps.push_back(cycle.error_ps);
    }
};

double settled_mean(const std::vector<double>& errors)
{
    if (errors.size() < static_cast<size_t>(averaged_pairs))
        throw FigureError("fewer than " + std::to_string(averaged_pairs) + " compared pairs");
    double sum = 0;
    for (size_t index = errors.size() - averaged_pairs; index < errors.size(); ++index)
        sum += errors[index];
    return sum / averaged_pairs;
}

// distance from centre to the nearer end of the boosted region, where the on-mode charge
// slope, taken over 20 ps to ride over table noise, is at least 1.5 times the bypassed one
double boosted_reach(const ChargeTable& on, const ChargeTable& bypassed, double vctrl, double centre_ps)
{
    auto [low_on, high_on] = on.phase_range(vctrl);
    auto [low_off, high_off] = bypassed.phase_range(vctrl);
    double low = std::max(low_on, low_off) + 10;
    double high = std::min(high_on, high_off) - 10;
    auto slope = [&](const ChargeTable& table, double phase) {
        return -(table.charge_fc(vctrl, phase + 10) - table.charge_fc(vctrl, phase - 10)) / 20;
    };
    auto boosted = [&](double phase) { return slope(on, phase) >= 1.5 * slope(bypassed, phase) && slope(on, phase) > 0; };
    double reach = 0;
    while (centre_ps - reach > low && centre_ps + reach < high && boosted(centre_ps - reach) && boosted(centre_ps + reach))
        reach += 1;
    return reach;
}

}

int table_band(const Tables& tables, double period_ns)
{
    double mid = 0.5 * tables.loop.vdd_v;
    for (int band = 7; band >= 0; --band) {
        if (!tables.line.has_band(band))
            continue;
        std::optional<double> lock = tables.line.lock_vctrl(band, period_ns);
        if (lock && *lock < mid)
            return band;
    }
    // with every lock point above mid-supply the search clears every bit
    if (tables.line.has_band(0) && tables.line.lock_vctrl(0, period_ns))
        return 0;
    return -1;
}

Bandwidth loop_bandwidth(const Tables& tables, int band, bool bypass, double step_ps, const LoopOptions& options)
{
    std::optional<double> lock = tables.line.lock_vctrl(band, options.period_ns);
    if (!lock)
        throw FigureError("band " + std::to_string(band) + " of line.tbl holds no lock point");

    Loop loop(tables, options);
    loop.preset_start(band, *lock);
    if (bypass)
        loop.write(address_ctrl, loop.read(address_ctrl) | 0x04);
    else
        loop.write(address_ctrl, loop.read(address_ctrl) & ~0x04);
    if (loop.bypass() != bypass)
        throw FigureError("the controller did not take the reshaper mode");

    // settle to the static phase error, where the table's charge is zero
    double previous = NAN;
    int quiet = 0;
    for (long cycle = 0; cycle < 20000 && quiet < 20; ++cycle) {
        const Cycle& step = loop.step();
        if (!step.compared)
            continue;
        quiet = std::fabs(step.error_ps - previous) < 1e-6 ? quiet + 1 : 0;
        previous = step.error_ps;
    }
    if (quiet < 20)
        throw FigureError(std::string(bypass ? "bypassed" : "reshaper-on") + " loop does not settle in band " +
                          std::to_string(band));

    Bandwidth result;
    result.settled_error_ps = previous;
    result.step_ps = std::min(step_ps, 0.5 * boosted_reach(tables.charge_on, *tables.charge_bypass, loop.vctrl(), previous));
    if (result.step_ps < 2)
        throw FigureError("the reshaper's boosted region around " + number(previous) + " ps is under 4 ps wide");
    step_ps = result.step_ps;

    // a vctrl step that moves the next error by step_ps; higher vctrl shortens the line
    double slope = tables.line.slope_ns_per_v(band, loop.vctrl());
    if (!(slope < 0))
        throw FigureError("line.tbl delay does not fall with vctrl at the lock point of band " + std::to_string(band));
    loop.set_vctrl(loop.vctrl() + step_ps * 1e-3 / -slope);

    std::vector<double> deviation;
    for (int count = 0; count < 2000 && deviation.size() < 400; ++count) {
        const Cycle& step = loop.step();
        if (step.compared)
            deviation.push_back(step.error_ps - result.settled_error_ps);
    }
    // the first pair after the step may still carry an edge launched before it
    while (!deviation.empty() && std::fabs(deviation.front()) < 0.5 * step_ps)
        deviation.erase(deviation.begin());
    if (deviation.size() < 2)
        throw FigureError("no phase error follows the step");

    // log-linear fit while the deviation stays well above numerical noise
    double first = deviation.front();
    double floor = std::max(0.01 * std::fabs(first), 1e-4);
    double sum_n = 0, sum_y = 0, sum_nn = 0, sum_ny = 0;
    int count = 0;
    for (size_t index = 0; index < deviation.size(); ++index) {
        double value = deviation[index];
        if (std::fabs(value) < floor)
            break;
        if ((value > 0) != (first > 0) && index > 0) {
            std::ostringstream message;
            message << (bypass ? "bypassed" : "reshaper-on") << " loop overshoots after a phase step (cycle " << index
                    << ": " << value << " ps after " << deviation[index - 1] << " ps), so its bandwidth is not that of a first-order sampled loop";
            throw FigureError(message.str());
        }
        double y = std::log(std::fabs(value));
        sum_n += index;
        sum_y += y;
        sum_nn += double(index) * index;
        sum_ny += index * y;
        ++count;
    }
    if (count < 2)
        throw FigureError("the step error is gone within one cycle; the loop gain is too high to fit");
    double slope_fit = (count * sum_ny - sum_n * sum_y) / (count * sum_nn - sum_n * sum_n);
    result.decay = std::exp(slope_fit);
    result.fitted_cycles = count;
    if (!(result.decay < 1))
        throw FigureError(std::string(bypass ? "bypassed" : "reshaper-on") + " loop does not pull a phase step back (r = " +
                          number(result.decay) + ")");
    double reference_mhz = 1e3 / options.period_ns;
    result.mhz = -std::log(result.decay) * reference_mhz / (2 * pi);
    return result;
}

ColdStart cold_start(Loop& loop, double max_us)
{
    loop.set_reset(true);
    loop.run(8);
    double release_ns = loop.time_ns();
    loop.set_reset(false);

    long max_cycles = static_cast<long>(max_us * 1e3 / loop.options().period_ns) + 1;
    loop.run_until([](const Loop& state) { return state.lock() || state.cal_fail(); }, max_cycles);

    ColdStart result;
    result.locked = loop.lock();
    result.lock_us = result.locked ? (loop.clock_ns() - release_ns) * 1e-3 : 0;
    result.cal_fail = loop.cal_fail();
    result.band = loop.band();
    return result;
}

RatioChanges ratio_changes(const Tables& tables, int phases, double max_us, const LoopOptions& options)
{
    // every ordered pair of the four ratios once, from x4 back to x4
    static const int sequence[] = {3, 0, 1, 2, 3, 1, 3, 2, 0, 2, 1, 0, 3};
    const int change_cycles = 12;
    const int steady_cycles = 12;

    RatioChanges result;
    for (int phase = 0; phase < phases; ++phase) {
        LoopOptions shifted = options;
        shifted.clock_offset_ns = options.period_ns * phase / phases;
        Loop loop(tables, shifted);
        ColdStart start = cold_start(loop, max_us);
        if (!start.locked)
            ++result.unlocked_phases;
        if ((loop.read(address_ctrl) & 0x03) != sequence[0])
            throw FigureError("the controller does not start at x4");

        // a cycle between the change's write and its end may show either count
        int old_edges = edges_per_cycle(sequence[0]);
        int new_edges = old_edges;
        loop.on_step([&](const Cycle& cycle) {
            int miss = 0;
            for (int edges : cycle.output_edges)
                miss += std::min(std::abs(edges - old_edges), std::abs(edges - new_edges));
            if (cycle.select_late) {
                ++result.late_selects;
                miss = std::max(miss, 1);
            }
            result.glitches += miss;
        });

        loop.run(steady_cycles);
        for (size_t index = 1; index < std::size(sequence); ++index) {
            int control = loop.read(address_ctrl) & ~0x13;
            new_edges = edges_per_cycle(sequence[index]);
            loop.write(address_ctrl, control | sequence[index]);
            loop.run(change_cycles);
            old_edges = new_edges;
            loop.run(steady_cycles);
            ++result.changes;
        }
        loop.on_step(nullptr);
    }
    return result;
}

Settling preset_settling(const Tables& tables, int band, double vctrl, double run_us, const LoopOptions& options)
{
    Loop loop(tables, options);
    loop.preset_start(band, vctrl);
    Series series;
    long cycles = static_cast<long>(run_us * 1e3 / options.period_ns);
    for (long cycle = 0; cycle < cycles; ++cycle)
        series.add(loop.step());

    Settling result;
    result.pairs = static_cast<int>(series.error_ps.size());
    result.settled_error_ps = settled_mean(series.error_ps);
    result.first_error_ps = series.error_ps.front();
    double band_ps = 0.1 * std::fabs(result.first_error_ps - result.settled_error_ps);
    if (!(band_ps > 0))
        throw FigureError("the first phase error equals the settled one, so there is nothing to settle");

    long last_outside = -1;
    for (size_t index = 0; index < series.error_ps.size(); ++index)
        if (std::fabs(series.error_ps[index] - result.settled_error_ps) > band_ps)
            last_outside = static_cast<long>(index);
    if (last_outside >= result.pairs - averaged_pairs)
        throw FigureError("the phase error is not within 10 % of its first deviation before the last " +
                          std::to_string(averaged_pairs) + " pairs of " + number(run_us) + " us");
    result.settle_ns = series.ph8_ns[last_outside + 1];
    return result;
}

}
