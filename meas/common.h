#pragma once

#include <stdexcept>
#include <string>

namespace meas {

class MeasError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// whole-string parse, so "0.9x" and "" are rejected rather than read as 0.9 and 0
double parseNumber(const std::string& text, const std::string& what);
long long parseCount(const std::string& text, const std::string& what);

std::string trim(const std::string& text);
std::string lowerCase(std::string text);

}
