#pragma once

#include <string>
#include <vector>

namespace meas {

struct RawPlot {
    std::string title;
    std::string plotName;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& time() const { return columns.front(); }

    // case-insensitive, as ngspice folds node names to lower case
    const std::vector<double>& signal(const std::string& name) const;
};

// first transient plot only; anything not read in full throws MeasError
RawPlot readRawFile(const std::string& path);

}
