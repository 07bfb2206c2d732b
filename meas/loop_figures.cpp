#include "loop_figures.h"

#include "common.h"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace meas {

namespace {

const double lockBand = 10e-12;

std::string describe(const Segment& segment)
{
    std::ostringstream text;
    text << "segment x" << segment.ratio << " from " << segment.start * 1e9 << " to "
         << segment.stop * 1e9 << " ns";
    return text.str();
}

std::string nanoseconds(double time)
{
    std::ostringstream text;
    text << time * 1e9 << " ns";
    return text.str();
}

std::vector<double> halfOpen(const std::vector<double>& edges, double start, double stop)
{
    std::vector<double> inside;
    for (double edge : edges)
        if (edge >= start && edge < stop)
            inside.push_back(edge);
    return inside;
}

double spread(const std::vector<double>& values)
{
    auto [smallest, largest] = std::minmax_element(values.begin(), values.end());
    return *largest - *smallest;
}

double settledMean(const std::vector<PhasePair>& series, int averagedPairs)
{
    if (series.size() < static_cast<size_t>(averagedPairs))
        throw MeasError("phase error needs " + std::to_string(averagedPairs) +
                        " feedback/reference pairs in the first segment, found " +
                        std::to_string(series.size()));

    double sum = 0;
    for (size_t index = series.size() - averagedPairs; index < series.size(); ++index)
        sum += series[index].error;
    return sum / averagedPairs;
}

}

std::vector<PhasePair> phaseErrorSeries(const Edges& reference, const Edges& feedback,
                                        const Segment& window)
{
    std::vector<PhasePair> series;
    for (double feedbackEdge : edgesWithin(feedback.rising, window.start, window.stop)) {
        double referenceEdge = nearestEdge(reference.rising, feedbackEdge);
        if (std::isnan(referenceEdge) || referenceEdge < window.start || referenceEdge > window.stop)
            continue;
        series.push_back({referenceEdge, referenceEdge - feedbackEdge});
    }
    return series;
}

std::vector<Figure> staticPhaseError(const std::vector<PhasePair>& series, int averagedPairs)
{
    double mean = settledMean(series, averagedPairs);
    return {{"spe_signed_ps", mean * 1e12}, {"spe_ps", std::fabs(mean) * 1e12}};
}

Figure lockTime(const std::vector<PhasePair>& series, int averagedPairs)
{
    double mean = settledMean(series, averagedPairs);

    long lastOutside = -1;
    for (size_t index = 0; index < series.size(); ++index)
        if (std::fabs(series[index].error - mean) > lockBand)
            lastOutside = static_cast<long>(index);
    if (lastOutside == static_cast<long>(series.size()) - 1)
        throw MeasError("lock never settles: the last phase error (" +
                        std::to_string(series.back().error * 1e12) + " ps) is more than 10 ps from the mean of the last " +
                        std::to_string(averagedPairs) + " (" + std::to_string(mean * 1e12) + " ps)");

    // a loop still settling inside the averaged pairs biases the static phase error
    long firstAveraged = static_cast<long>(series.size()) - averagedPairs;
    if (lastOutside >= firstAveraged)
        throw MeasError("lock settles inside the last " + std::to_string(averagedPairs) +
                        " pairs (pair " + std::to_string(lastOutside + 1) + " of " + std::to_string(series.size()) +
                        " is more than 10 ps from their mean), so the segment is too short");

    double time = lastOutside < 0 ? 0.0 : series[lastOutside + 1].referenceTime;
    return {"lock_ns", time * 1e9};
}

Figure settleTime(const std::vector<PhasePair>& series, int averagedPairs)
{
    double mean = settledMean(series, averagedPairs);
    double step = std::fabs(series.front().error - mean);

    // a first error inside the settled pairs' own scatter leaves no step, and its 10 % band
    // would only time the noise
    double scatter = 0;
    for (size_t index = series.size() - averagedPairs; index < series.size(); ++index)
        scatter = std::max(scatter, std::fabs(series[index].error - mean));
    if (step <= scatter)
        throw MeasError("no step to settle from: the first phase error (" + std::to_string(series.front().error * 1e12) +
                        " ps) lies within " + std::to_string(scatter * 1e12) + " ps of the mean of the last " +
                        std::to_string(averagedPairs) + " pairs, the spread of those pairs about it");
    double band = 0.1 * step;

    long lastOutside = -1;
    for (size_t index = 0; index < series.size(); ++index)
        if (std::fabs(series[index].error - mean) > band)
            lastOutside = static_cast<long>(index);
    if (lastOutside >= static_cast<long>(series.size()) - averagedPairs)
        throw MeasError("the phase error is not within 10 % of its first deviation before the last " +
                        std::to_string(averagedPairs) + " pairs, so the segment is too short");

    // the model times a cycle by its ph8 edge
    const PhasePair& first = series[lastOutside + 1];
    return {"settle_ns", (first.referenceTime - first.error) * 1e9};
}

std::vector<Figure> ripple(const std::vector<PhasePair>& series, double start, double stop,
                           double referencePeriod, int cycles)
{
    std::vector<PhasePair> inside;
    for (const PhasePair& pair : series)
        if (pair.referenceTime >= start && pair.referenceTime < stop)
            inside.push_back(pair);
    size_t patterns = inside.size() / cycles;
    if (patterns < 3)
        throw MeasError("the ripple needs three whole patterns of " + std::to_string(cycles) + " pairs from " +
                        nanoseconds(start) + " to " + nanoseconds(stop) + ", found " +
                        std::to_string(inside.size()) + " pairs");
    inside.resize(patterns * cycles);
    for (size_t index = 1; index < inside.size(); ++index) {
        double step = inside[index].referenceTime - inside[index - 1].referenceTime;
        if (step < 0.5 * referencePeriod || step > 1.5 * referencePeriod)
            throw MeasError("a phase pair is missing before " + nanoseconds(inside[index].referenceTime) +
                            ", so the ripple's positions would slip");
    }

    // least-squares line over the pair index
    double count = static_cast<double>(inside.size());
    double sumX = 0, sumY = 0, sumXX = 0, sumXY = 0;
    for (size_t index = 0; index < inside.size(); ++index) {
        double x = static_cast<double>(index);
        sumX += x;
        sumY += inside[index].error;
        sumXX += x * x;
        sumXY += x * inside[index].error;
    }
    double slope = (count * sumXY - sumX * sumY) / (count * sumXX - sumX * sumX);
    double offset = (sumY - slope * sumX) / count;

    std::vector<double> pattern(cycles, 0.0);
    for (size_t index = 0; index < inside.size(); ++index)
        pattern[index % cycles] += (inside[index].error - offset - slope * static_cast<double>(index)) / patterns;
    return {{"ripple_ps", spread(pattern) * 1e12}, {"ripple_pairs", count}};
}

std::vector<Figure> flagFigures(const Edges& flag)
{
    if (flag.rising.empty())
        throw MeasError("the flag never rises");
    double rise = flag.rising.front();
    double falls = 0;
    for (double edge : flag.falling)
        if (edge > rise)
            ++falls;
    return {{"flag_rise_ns", rise * 1e9}, {"flag_falls", falls}};
}

std::vector<Figure> tapFigures(const Edges& reference, const std::vector<Edges>& taps,
                               const Segment& window, double referencePeriod)
{
    std::vector<double> starts = edgesWithin(reference.rising, window.start, window.stop);
    if (starts.size() < 2)
        throw MeasError("taps need two reference edges in the first segment, found " +
                        std::to_string(starts.size()));
    if (taps.size() < 2)
        throw MeasError("taps need at least two tap signals");

    double base = starts[starts.size() - 2];
    double next = starts.back();
    double step = referencePeriod / taps.size();

    // take the tap edge nearest its nominal place, so a buffer offset cannot slip a whole cycle
    std::vector<double> tapTimes;
    for (size_t index = 0; index < taps.size(); ++index) {
        if (taps[index].rising.empty())
            throw MeasError("tap " + std::to_string(index + 1) + " has no rising edge");
        tapTimes.push_back(nearestEdge(taps[index].rising, base + (index + 1) * step));
    }
    double nextFirst = nearestEdge(taps.front().rising, next + step);

    std::vector<Figure> figures;
    for (size_t index = 0; index < tapTimes.size(); ++index)
        figures.push_back({"tap" + std::to_string(index + 1) + "_ps", (tapTimes[index] - base) * 1e12});

    double worst = std::fabs(nextFirst - tapTimes.back() - step);
    for (size_t index = 0; index + 1 < tapTimes.size(); ++index)
        worst = std::max(worst, std::fabs(tapTimes[index + 1] - tapTimes[index] - step));
    figures.push_back({"tap_spacing_err_ps", worst * 1e12});
    return figures;
}

std::vector<Figure> outputFigures(const Edges& reference, const Edges& output,
                                  const Segment& segment, int lastCycles)
{
    std::vector<double> starts = edgesWithin(reference.rising, segment.start, segment.stop);
    long cycles = static_cast<long>(starts.size()) - 1;
    long first = lastCycles > 0 ? cycles - lastCycles : 2;
    if (first < 0 || cycles - first < 2)
        throw MeasError("output figures need " + std::to_string(lastCycles > 0 ? lastCycles : 4) +
                        " whole reference cycles in the " + describe(segment) + ", found " +
                        std::to_string(std::max(cycles, 0L)));

    double windowStart = starts[first];
    double windowStop = starts.back();
    long edgesPerCycle = std::lround(segment.ratio);

    // periods by edge kind and position
    std::vector<Figure> positionFigures;
    double jitter = 0;
    const char* kinds[] = {"rising", "falling"};
    const char* letters[] = {"r", "f"};
    for (int kind = 0; kind < 2; ++kind) {
        const std::vector<double>& all = kind == 0 ? output.rising : output.falling;
        std::vector<double> edges = halfOpen(all, windowStart, windowStop);
        if (edges.size() < 3)
            throw MeasError(std::string("output has ") + std::to_string(edges.size()) + " " + kinds[kind] +
                            " edges after settling in the " + describe(segment));

        std::vector<double> periods;
        for (size_t index = 0; index + 1 < edges.size(); ++index)
            periods.push_back(edges[index + 1] - edges[index]);
        jitter = std::max(jitter, spread(periods));

        // position 1 is the first edge after a reference edge
        std::vector<double> sum(edgesPerCycle, 0.0);
        std::vector<int> count(edgesPerCycle, 0);
        for (long cycle = first; cycle < cycles; ++cycle) {
            std::vector<double> inCycle = halfOpen(edges, starts[cycle], starts[cycle + 1]);
            if (static_cast<long>(inCycle.size()) != edgesPerCycle)
                throw MeasError("reference cycle at " + nanoseconds(starts[cycle]) + " holds " +
                                std::to_string(inCycle.size()) + " " + kinds[kind] + " output edges, " +
                                std::to_string(edgesPerCycle) + " expected");
            for (long position = 0; position < edgesPerCycle; ++position) {
                auto at = std::lower_bound(edges.begin(), edges.end(), inCycle[position]);
                if (at + 1 == edges.end())
                    continue;
                sum[position] += *(at + 1) - *at;
                ++count[position];
            }
        }
        for (long position = 0; position < edgesPerCycle; ++position)
            positionFigures.push_back({std::string("period_") + letters[kind] + std::to_string(position + 1) + "_ps",
                                       sum[position] / count[position] * 1e12});
    }

    // worst duty
    std::vector<double> rising = halfOpen(output.rising, windowStart, windowStop);
    double worstDuty = NAN;
    for (size_t index = 0; index + 1 < rising.size(); ++index) {
        auto fall = std::upper_bound(output.falling.begin(), output.falling.end(), rising[index]);
        if (fall == output.falling.end() || *fall >= rising[index + 1])
            throw MeasError("output has no falling edge between the rising edges at " +
                            nanoseconds(rising[index]) + " and " + nanoseconds(rising[index + 1]));
        double duty = 100 * (*fall - rising[index]) / (rising[index + 1] - rising[index]);
        double distance = std::fabs(duty - 50);
        double worstDistance = std::fabs(worstDuty - 50);
        if (std::isnan(worstDuty) || distance > worstDistance ||
            (distance == worstDistance && duty < worstDuty))
            worstDuty = duty;
    }

    std::vector<Figure> figures{{"pp_jitter_ps", jitter * 1e12}};
    figures.insert(figures.end(), positionFigures.begin(), positionFigures.end());
    figures.push_back({"duty_pct", worstDuty});
    return figures;
}

Figure ratioErrors(const Edges& reference, const Edges& output, const std::vector<Segment>& segments,
                   double countFrom)
{
    long total = 0;
    auto edgesIn = [&](double start, double stop) {
        return countBetween(output.rising, start, stop) + countBetween(output.falling, start, stop);
    };
    for (size_t index = 0; index < segments.size(); ++index) {
        const Segment& segment = segments[index];
        std::vector<double> starts = edgesWithin(reference.rising, segment.start, segment.stop);
        if (starts.size() < 3)
            throw MeasError("ratio count: the " + describe(segment) +
                            " has no whole reference cycle after its first");

        long expected = std::lround(2 * segment.ratio);
        size_t first = 1;

        // the cycle that holds the select edge may show the old or the new count
        const Segment* previous = index > 0 ? &segments[index - 1] : nullptr;
        if (previous && previous->stop == segment.start) {
            auto before = std::lower_bound(reference.rising.begin(), reference.rising.end(), segment.start);
            if (before == reference.rising.begin() || *(before - 1) < previous->start)
                throw MeasError("ratio count: no reference edge of the " + describe(*previous) +
                                " before the select edge at " + nanoseconds(segment.start));
            double straddleStart = *(before - 1);
            if (straddleStart >= countFrom) {
                long count = edgesIn(straddleStart, starts[0]);
                long old = std::lround(2 * previous->ratio);
                total += std::min(std::labs(count - old), std::labs(count - expected));
            }
            first = 0;
        }

        for (size_t cycle = first; cycle + 1 < starts.size(); ++cycle) {
            if (starts[cycle] < countFrom)
                continue;
            total += std::labs(edgesIn(starts[cycle], starts[cycle + 1]) - expected);
        }
    }
    return {"ratio_errors", static_cast<double>(total)};
}

Figure supplyPower(const std::vector<double>& time, const std::vector<double>& current,
                   double vdd, const Edges& reference, const Segment& segment)
{
    std::vector<double> starts = edgesWithin(reference.rising, segment.start, segment.stop);
    if (starts.size() < 2)
        throw MeasError("power needs a whole reference cycle in the " + describe(segment));
    double start = starts.front();
    double stop = starts.back();

    auto delivered = [&](size_t index, double at) {
        double span = time[index] - time[index - 1];
        double fraction = span > 0 ? (at - time[index - 1]) / span : 1.0;
        return -(current[index - 1] + fraction * (current[index] - current[index - 1]));
    };

    double charge = 0;
    for (size_t index = 1; index < time.size(); ++index) {
        double low = std::max(time[index - 1], start);
        double high = std::min(time[index], stop);
        if (high <= low)
            continue;
        charge += 0.5 * (delivered(index, low) + delivered(index, high)) * (high - low);
    }
    double mean = charge / (stop - start);

    // ngspice counts a source's current positive when it flows in at the + node
    if (mean < 0)
        throw MeasError("supply takes in " + std::to_string(-mean * 1e6) +
                        " uA on average instead of delivering it; check the source and its sign");
    return {"power_mw", mean * vdd * 1e3};
}

}
