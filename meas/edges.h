#pragma once

#include <vector>

namespace meas {

struct Edges {
    std::vector<double> rising;
    std::vector<double> falling;
};

// an edge counts once the signal has crossed the whole hysteresis band, and its time
// is the last crossing of the threshold itself, so ringing gives one edge
Edges findEdges(const std::vector<double>& time, const std::vector<double>& value,
                double threshold, double hysteresis = 0.0);

// searches on a sorted list of edge times; edgesWithin takes [start, stop], countBetween [start, stop)
double nearestEdge(const std::vector<double>& edges, double time);
std::vector<double> edgesWithin(const std::vector<double>& edges, double start, double stop);
long countBetween(const std::vector<double>& edges, double start, double stop);

}
