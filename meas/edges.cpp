#include "edges.h"

#include "common.h"

#include <algorithm>
#include <cmath>

namespace meas {

namespace {

enum class Level { unknown, low, high };

double crossingTime(double time0, double value0, double time1, double value1, double threshold)
{
    if (value1 == value0)
        return time1;
    return time0 + (threshold - value0) / (value1 - value0) * (time1 - time0);
}

}

Edges findEdges(const std::vector<double>& time, const std::vector<double>& value,
                double threshold, double hysteresis)
{
    if (hysteresis < 0)
        throw MeasError("hysteresis must not be negative");

    Edges edges;
    double lowLimit = threshold - hysteresis / 2;
    double highLimit = threshold + hysteresis / 2;
    auto levelOf = [&](double sample) {
        if (sample >= highLimit)
            return Level::high;
        if (sample < lowLimit)
            return Level::low;
        return Level::unknown;
    };

    size_t count = std::min(time.size(), value.size());
    if (count == 0)
        return edges;

    Level level = levelOf(value[0]);
    double lastUp = NAN;
    double lastDown = NAN;

    for (size_t index = 1; index < count; ++index) {
        double previous = value[index - 1];
        double sample = value[index];

        if (previous < threshold && sample >= threshold)
            lastUp = crossingTime(time[index - 1], previous, time[index], sample, threshold);
        else if (previous >= threshold && sample < threshold)
            lastDown = crossingTime(time[index - 1], previous, time[index], sample, threshold);

        Level now = levelOf(sample);
        if (now == Level::unknown || now == level)
            continue;
        if (level == Level::low)
            edges.rising.push_back(lastUp);
        else if (level == Level::high)
            edges.falling.push_back(lastDown);
        level = now;
    }
    return edges;
}

double nearestEdge(const std::vector<double>& edges, double time)
{
    if (edges.empty())
        return NAN;
    auto after = std::lower_bound(edges.begin(), edges.end(), time);
    if (after == edges.begin())
        return *after;
    if (after == edges.end())
        return edges.back();
    double later = *after;
    double earlier = *(after - 1);
    return (later - time < time - earlier) ? later : earlier;
}

std::vector<double> edgesWithin(const std::vector<double>& edges, double start, double stop)
{
    auto first = std::lower_bound(edges.begin(), edges.end(), start);
    auto last = std::upper_bound(edges.begin(), edges.end(), stop);
    return std::vector<double>(first, last < first ? first : last);
}

long countBetween(const std::vector<double>& edges, double start, double stop)
{
    auto first = std::lower_bound(edges.begin(), edges.end(), start);
    auto last = std::lower_bound(edges.begin(), edges.end(), stop);
    return last > first ? static_cast<long>(last - first) : 0;
}

}
