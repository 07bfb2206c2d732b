#pragma once

#include "edges.h"

#include <string>
#include <vector>

namespace meas {

struct Segment {
    double ratio;
    double start;
    double stop;
};

struct Figure {
    std::string name;
    double value;
};

struct PhasePair {
    double referenceTime;
    double error;
};

// each group throws MeasError when the edges it needs are missing

// e = t(ph0) - t(ph8) with each ph8 edge paired to the nearest ph0 edge, so a
// feedback edge that lands late gives a negative error
std::vector<PhasePair> phaseErrorSeries(const Edges& reference, const Edges& feedback,
                                        const Segment& window);
// the settled mean is taken over the last averagedPairs pairs
std::vector<Figure> staticPhaseError(const std::vector<PhasePair>& series, int averagedPairs);
Figure lockTime(const std::vector<PhasePair>& series, int averagedPairs);

// time from which e stays within 10 % of its first deviation from the settled mean
Figure settleTime(const std::vector<PhasePair>& series, int averagedPairs);

// the controller's four-cycle pattern in the phase error: the pairs whose reference edge
// lies in [start, stop), cut to whole patterns of `cycles` pairs from the first, less the
// straight line fitted to them (the loop may still be settling); the peak-to-peak of the
// mean over the patterns of each position. ripple_ps and ripple_pairs; at least three
// whole patterns, and no pair may be missing between them.
std::vector<Figure> ripple(const std::vector<PhasePair>& series, double start, double stop,
                           double referencePeriod, int cycles = 4);

// first rise of a flag and the falls after it
std::vector<Figure> flagFigures(const Edges& flag);

std::vector<Figure> tapFigures(const Edges& reference, const std::vector<Edges>& taps,
                               const Segment& window, double referencePeriod);

// lastCycles = 0 takes every whole reference cycle after the first two
std::vector<Figure> outputFigures(const Edges& reference, const Edges& output,
                                  const Segment& segment, int lastCycles);

// cycles that start before countFrom are left out of the count
Figure ratioErrors(const Edges& reference, const Edges& output,
                   const std::vector<Segment>& segments, double countFrom = 0);

Figure supplyPower(const std::vector<double>& time, const std::vector<double>& current,
                   double vdd, const Edges& reference, const Segment& segment);

}
