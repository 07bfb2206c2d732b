#include "common.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>

namespace meas {

double parseNumber(const std::string& text, const std::string& what)
{
    std::string clean = trim(text);
    if (clean.empty())
        throw MeasError(what + ": empty number");

    char* end = nullptr;
    errno = 0;
    double value = std::strtod(clean.c_str(), &end);
    if (*end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw MeasError(what + ": cannot read '" + clean + "' as a number");
    return value;
}

long long parseCount(const std::string& text, const std::string& what)
{
    std::string clean = trim(text);
    if (clean.empty())
        throw MeasError(what + ": empty count");

    char* end = nullptr;
    errno = 0;
    long long value = std::strtoll(clean.c_str(), &end, 10);
    if (*end != '\0' || errno == ERANGE || value < 0)
        throw MeasError(what + ": cannot read '" + clean + "' as a count");
    return value;
}

std::string trim(const std::string& text)
{
    const char* space = " \t\r\n";
    size_t first = text.find_first_not_of(space);
    if (first == std::string::npos)
        return "";
    size_t last = text.find_last_not_of(space);
    return text.substr(first, last - first + 1);
}

std::string lowerCase(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

}
