#include "loop_figures.h"

#include <algorithm>
#include <cmath>
#include <complex>
#include <fstream>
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

double settled_mean(const std::vector<double>& errors)
{
    if (errors.size() < static_cast<size_t>(averaged_pairs))
        throw FigureError("fewer than " + std::to_string(averaged_pairs) + " compared pairs");
    double sum = 0;
    for (size_t index = errors.size() - averaged_pairs; index < errors.size(); ++index)
        sum += errors[index];
    return sum / averaged_pairs;
}

const char* mode_name(bool bypass) { return bypass ? "bypassed" : "reshaper-on"; }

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

double closed_loop_gain(double beta, double first_share, double decay, double mhz, double period_ns)
{
    using complex = std::complex<double>;
    double omega = 2 * pi * mhz * 1e-3 * period_ns;
    complex delay = std::exp(complex(0, -omega));
    complex lag = ((1 - first_share) + (first_share - decay) * delay) / (1.0 - decay * delay);
    complex open = beta * lag * delay / (1.0 - delay);
    return std::abs(open / (1.0 + open));
}

ClosedLoop closed_loop(double beta, double first_share, double decay, double period_ns)
{
    if (!(beta > 0))
        throw FigureError("loop gain " + number(beta) + " is not positive");

    // Jury test on z^2 + c1 z + c0, the closed loop's poles
    double c1 = beta * (1 - first_share) - 1 - decay;
    double c0 = decay + beta * (first_share - decay);
    if (!(std::fabs(c0) < 1 && 1 + c1 + c0 > 0 && 1 - c1 + c0 > 0))
        throw FigureError("the loop is unstable at beta " + number(beta));

    auto gain = [&](double mhz) { return closed_loop_gain(beta, first_share, decay, mhz, period_ns); };
    const double half_power = 1 / std::sqrt(2.0);
    const double step_mhz = 0.01;
    double nyquist_mhz = 0.5e3 / period_ns;

    ClosedLoop result;
    double peak = 0;
    bool crossed = false;
    for (double mhz = step_mhz; mhz <= nyquist_mhz + 1e-9; mhz += step_mhz) {
        double value = gain(mhz);
        if (value > peak) {
            peak = value;
            result.peak_mhz = mhz;
        }
        if (!crossed && value < half_power) {
            crossed = true;
            double low = mhz - step_mhz, high = mhz;
            for (int step = 0; step < 50; ++step) {
                double middle = (low + high) / 2;
                (gain(middle) < half_power ? high : low) = middle;
            }
            result.mhz = (low + high) / 2;
        }
    }
    if (!crossed)
        throw FigureError("the closed loop stays above -3 dB up to half the reference at beta " + number(beta));

    // golden section about the grid's peak
    double low = std::max(result.peak_mhz - step_mhz, 1e-6), high = std::min(result.peak_mhz + step_mhz, nyquist_mhz);
    const double golden = (std::sqrt(5.0) - 1) / 2;
    for (int step = 0; step < 60; ++step) {
        double left = high - golden * (high - low), right = low + golden * (high - low);
        if (gain(left) < gain(right))
            low = left;
        else
            high = right;
    }
    result.peak_mhz = (low + high) / 2;
    peak = std::max(peak, gain(result.peak_mhz));
    result.peaking_db = 20 * std::log10(peak);
    return result;
}

SteepestGain steepest_gain(const ChargeTable& table, double vctrl, double window_ps)
{
    double first = -std::numeric_limits<double>::infinity(), last = std::numeric_limits<double>::infinity();
    for (double row : table.rows()) {
        auto [low, high] = table.phase_range(row);
        first = std::max(first, low);
        last = std::min(last, high);
    }

    const double step_ps = 0.25;
    SteepestGain result;
    bool found = false;
    double previous = table.charge_fc(vctrl, first);
    for (double phase = first + step_ps; phase <= last + 1e-9; phase += step_ps) {
        double charge = table.charge_fc(vctrl, phase);
        if (charge == 0 || (charge > 0) != (previous > 0)) {
            double zero = charge == previous ? phase : phase - step_ps * charge / (charge - previous);
            if (!found || std::fabs(zero) < std::fabs(result.zero_ps))
                result.zero_ps = zero;
            found = true;
        }
        previous = charge;
    }
    if (!found)
        throw FigureError("the charge at " + number(vctrl) + " V never crosses zero");

    // a 5 ps chord, two steps of the fine table grid, since single steps carry the
    // simulator's noise
    const double chord_ps = 5;
    result.gain_fc_per_ps = -std::numeric_limits<double>::infinity();
    for (double phase = result.zero_ps - window_ps; phase <= result.zero_ps + window_ps + 1e-9; phase += step_ps) {
        double gain = -(table.charge_fc(vctrl, phase + chord_ps / 2) - table.charge_fc(vctrl, phase - chord_ps / 2)) / chord_ps;
        if (gain > result.gain_fc_per_ps) {
            result.gain_fc_per_ps = gain;
            result.phase_ps = phase;
        }
    }
    return result;
}

Bandwidth loop_bandwidth(const Tables& tables, int band, bool bypass, const LoopOptions& options)
{
    std::optional<double> lock = tables.line.lock_vctrl(band, options.period_ns);
    if (!lock)
        throw FigureError("band " + std::to_string(band) + " of line.tbl holds no lock point");
    const ChargeTable* table = &tables.charge_on;
    if (bypass) {
        if (!tables.charge_bypass)
            throw FigureError("no charge_bypass.tbl");
        table = &*tables.charge_bypass;
    }

    Bandwidth result;
    result.lock_vctrl = *lock;
    result.k_ns_per_v = -tables.line.slope_ns_per_v(band, *lock);
    if (!(result.k_ns_per_v > 0))
        throw FigureError("line.tbl delay does not fall with vctrl at the lock point of band " + std::to_string(band));
    result.cap_pf = tables.loop.cap_pf;
    result.gain = steepest_gain(*table, *lock);
    if (!(result.gain.gain_fc_per_ps > 0))
        throw FigureError(std::string(mode_name(bypass)) + " charge does not fall with phase near its zero");
    result.beta = result.k_ns_per_v * result.gain.gain_fc_per_ps / result.cap_pf;
    result.decay = std::exp(-options.period_ns / tables.bias.tau_ns);
    result.loop = closed_loop(result.beta, tables.bias.first_share, result.decay, options.period_ns);
    return result;
}

ColdStart cold_start(Loop& loop, double max_us)
{
    loop.set_reset(true);
    loop.run(8);
    double release_ns = loop.time_ns();
    loop.set_reset(false);

    ColdStart result;
    long max_cycles = static_cast<long>(max_us * 1e3 / loop.options().period_ns) + 1;
    bool released = loop.startb();
    loop.run_until(
        [&](const Loop& state) {
            if (state.startb() && !released)
                result.releases.push_back(state.band());
            released = state.startb();
            return state.lock() || state.cal_fail();
        },
        max_cycles);

    result.locked = loop.lock();
    result.lock_us = result.locked ? (loop.clock_ns() - release_ns) * 1e-3 : 0;
    result.cal_fail = loop.cal_fail();
    result.band = loop.band();
    return result;
}

RatioChanges ratio_run(const Tables& tables, double max_us, const LoopOptions& options)
{
    // every ordered pair of the four ratios once, from x4 back to x4
    static const int sequence[] = {3, 0, 1, 2, 3, 1, 3, 2, 0, 2, 1, 0, 3};
    const int change_cycles = 12;
    const int steady_cycles = 12;

    RatioChanges result;
    Loop loop(tables, options);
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
        if (cycle.select_late)
            ++result.late_selects;
        if (cycle.select_aperture)
            ++result.aperture_selects;
        if (cycle.select_late || cycle.select_aperture)
            miss = std::max(miss, 1);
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
    return result;
}

RatioChanges ratio_changes(const Tables& tables, int phases, double max_us, const LoopOptions& options)
{
    RatioChanges result;
    for (int phase = 0; phase < phases; ++phase) {
        LoopOptions shifted = options;
        shifted.clock_offset_ns = options.period_ns * phase / phases;
        RatioChanges run = ratio_run(tables, max_us, shifted);
        result.changes += run.changes;
        result.glitches += run.glitches;
        result.late_selects += run.late_selects;
        result.aperture_selects += run.aperture_selects;
        result.unlocked_phases += run.unlocked_phases;
        if (run.glitches > 0)
            ++result.glitching_phases;
    }
    return result;
}

PairSeries preset_run(const Tables& tables, int band, double vctrl, double run_us, const LoopOptions& options)
{
    Loop loop(tables, options);
    loop.preset_start(band, vctrl);
    PairSeries series;
    long cycles = static_cast<long>(run_us * 1e3 / options.period_ns);
    for (long cycle = 0; cycle < cycles; ++cycle) {
        const Cycle& step = loop.step();
        if (step.compared) {
            series.time_ns.push_back(step.ph8_ns);
            series.error_ps.push_back(step.error_ps);
        }
    }
    return series;
}

Settling settling(const PairSeries& series)
{
    Settling result;
    result.pairs = static_cast<int>(series.error_ps.size());
    result.settled_error_ps = settled_mean(series.error_ps);
    result.first_error_ps = series.error_ps.front();
    double step_ps = std::fabs(result.first_error_ps - result.settled_error_ps);

    // as loopmeas: a first error inside the settled pairs' scatter is no step
    double scatter_ps = 0;
    for (size_t index = series.error_ps.size() - averaged_pairs; index < series.error_ps.size(); ++index)
        scatter_ps = std::max(scatter_ps, std::fabs(series.error_ps[index] - result.settled_error_ps));
    if (step_ps <= scatter_ps)
        throw FigureError("no step to settle from: the first phase error lies within " + number(scatter_ps) +
                          " ps of the mean of the last " + std::to_string(averaged_pairs) + " pairs");
    double band_ps = 0.1 * step_ps;

    long last_outside = -1;
    for (size_t index = 0; index < series.error_ps.size(); ++index)
        if (std::fabs(series.error_ps[index] - result.settled_error_ps) > band_ps)
            last_outside = static_cast<long>(index);
    if (last_outside >= result.pairs - averaged_pairs)
        throw FigureError("the phase error is not within 10 % of its first deviation before the last " +
                          std::to_string(averaged_pairs) + " pairs");
    result.settle_ns = series.time_ns[last_outside + 1];
    return result;
}

PairSeries read_pair_series(const std::string& path)
{
    std::ifstream stream(path);
    if (!stream)
        throw FigureError(path + ": cannot open");
    PairSeries series;
    std::string text;
    int number = 0;
    while (std::getline(stream, text)) {
        ++number;
        std::istringstream split(text);
        std::vector<std::string> words;
        std::string word;
        while (split >> word)
            words.push_back(word);
        if (words.size() < 2 || words[0] != "#" || words[1] != "pair")
            continue;

        auto fail = [&](const std::string& message) {
            throw FigureError(path + ":" + std::to_string(number) + ": " + message);
        };
        if (words.size() != 5)
            fail("expected '# pair INDEX REF_NS ERROR_PS'");
        double values[3];
        for (int column = 0; column < 3; ++column) {
            const std::string& field = words[column + 2];
            char* end = nullptr;
            values[column] = std::strtod(field.c_str(), &end);
            if (end == field.c_str() || *end != '\0' || !std::isfinite(values[column]))
                fail("bad number '" + field + "'");
        }
        if (values[0] != static_cast<double>(series.error_ps.size()))
            fail("pair " + words[2] + " out of order, expected " + std::to_string(series.error_ps.size()));
        series.time_ns.push_back(values[1]);
        series.error_ps.push_back(values[2]);
    }
    if (stream.bad())
        throw FigureError(path + ": read error");
    return series;
}

Agreement agreement(const PairSeries& model, const PairSeries& transistor, int pairs)
{
    if (transistor.error_ps.size() < static_cast<size_t>(pairs))
        throw FigureError("the transistor series holds " + std::to_string(transistor.error_ps.size()) + " pairs, fewer than " +
                          std::to_string(pairs));
    if (model.error_ps.size() < static_cast<size_t>(pairs))
        throw FigureError("the model compared " + std::to_string(model.error_ps.size()) + " pairs, fewer than " +
                          std::to_string(pairs));
    Agreement result;
    result.model_first_ps = model.error_ps.front();
    result.transistor_first_ps = transistor.error_ps.front();
    if (!(std::fabs(result.transistor_first_ps) > 0))
        throw FigureError("the transistor series starts at zero phase error");

    double worst = -1;
    for (int index = 0; index < pairs; ++index) {
        double difference = std::fabs(model.error_ps[index] - transistor.error_ps[index]);
        if (difference > worst) {
            worst = difference;
            result.worst_pair = index;
        }
    }
    result.error_pct = 100 * worst / std::fabs(result.transistor_first_ps);
    return result;
}

}
