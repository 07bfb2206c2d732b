#include "raw_file.h"

#include "common.h"

#include <cerrno>
#include <cstdint>
#include <cstring>
#include <fstream>
#include <sstream>

namespace meas {

namespace {

struct PlotHeader {
    std::string title;
    std::string plotName;
    bool complex = false;
    long long variableCount = -1;
    long long pointCount = -1;
    std::vector<std::string> names;
};

bool startsWith(const std::string& text, const std::string& prefix)
{
    return text.compare(0, prefix.size(), prefix) == 0;
}

std::string afterColon(const std::string& line)
{
    return trim(line.substr(line.find(':') + 1));
}

double decodeLittleEndian(const unsigned char* bytes)
{
    std::uint64_t bits = 0;
    for (int index = 7; index >= 0; --index)
        bits = (bits << 8) | bytes[index];
    double value;
    std::memcpy(&value, &bits, sizeof value);
    return value;
}

// returns false at a clean end of file before any header line
bool readHeader(std::istream& in, const std::string& path, int plotIndex, PlotHeader& header)
{
    std::string where = path + " (plot " + std::to_string(plotIndex + 1) + ")";
    std::string line;
    bool sawAnything = false;
    bool sawBinary = false;

    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (!sawAnything && trim(line).empty())
            continue;
        sawAnything = true;

        if (line == "Binary:") {
            sawBinary = true;
            break;
        }
        if (line == "Values:")
            throw MeasError(where + ": ASCII raw data is not read, write the file with filetype=binary");

        if (startsWith(line, "Title:")) {
            header.title = afterColon(line);
        } else if (startsWith(line, "Plotname:")) {
            header.plotName = afterColon(line);
        } else if (startsWith(line, "Flags:")) {
            std::string flags = lowerCase(afterColon(line));
            header.complex = flags.find("complex") != std::string::npos;
        } else if (startsWith(line, "No. Variables:")) {
            header.variableCount = parseCount(afterColon(line), where + ": No. Variables");
        } else if (startsWith(line, "No. Points:")) {
            header.pointCount = parseCount(afterColon(line), where + ": No. Points");
        } else if (startsWith(line, "Variables:")) {
            if (header.variableCount < 1)
                throw MeasError(where + ": 'Variables:' comes before a valid 'No. Variables:'");
            for (long long index = 0; index < header.variableCount; ++index) {
                if (!std::getline(in, line))
                    throw MeasError(where + ": header ends inside the variable list");
                std::istringstream fields(line);
                std::string number, name, type;
                if (!(fields >> number >> name >> type))
                    throw MeasError(where + ": garbled variable line '" + trim(line) + "'");
                if (parseCount(number, where + ": variable index") != index)
                    throw MeasError(where + ": variable '" + name + "' is out of order");
                header.names.push_back(name);
            }
        } else if (line.find(':') == std::string::npos) {
            throw MeasError(where + ": garbled header line '" + trim(line).substr(0, 60) + "'");
        }
    }

    if (!sawAnything)
        return false;
    if (!sawBinary)
        throw MeasError(where + ": header ends without 'Binary:'");
    if (header.variableCount < 1 || header.pointCount < 0)
        throw MeasError(where + ": header lacks 'No. Variables:' or 'No. Points:'");
    if (static_cast<long long>(header.names.size()) != header.variableCount)
        throw MeasError(where + ": header lacks the 'Variables:' list");
    return true;
}

}

const std::vector<double>& RawPlot::signal(const std::string& name) const
{
    std::string wanted = lowerCase(name);
    for (size_t index = 0; index < names.size(); ++index)
        if (lowerCase(names[index]) == wanted)
            return columns[index];

    std::string known;
    for (const std::string& candidate : names)
        known += (known.empty() ? "" : " ") + candidate;
    throw MeasError("signal '" + name + "' is not in the raw file (it holds: " + known + ")");
}

RawPlot readRawFile(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw MeasError(path + ": cannot open (" + std::strerror(errno) + ")");

    bool sawComplex = false;
    for (int plotIndex = 0;; ++plotIndex) {
        PlotHeader header;
        if (!readHeader(in, path, plotIndex, header)) {
            if (plotIndex == 0)
                throw MeasError(path + ": empty file");
            if (sawComplex)
                throw MeasError(path + ": holds only complex data (Flags: complex), which is not read; a transient plot is needed");
            throw MeasError(path + ": holds no transient plot");
        }

        bool transient = startsWith(lowerCase(header.plotName), "transient");
        long long valueBytes = header.complex ? 16 : 8;
        long long dataBytes = header.pointCount * header.variableCount * valueBytes;

        if (!transient) {
            sawComplex = sawComplex || header.complex;
            in.ignore(dataBytes);
            if (in.gcount() != dataBytes)
                throw MeasError(path + ": truncated in plot '" + header.plotName + "'");
            continue;
        }

        if (header.complex)
            throw MeasError(path + ": transient plot holds complex data (Flags: complex), which is not read");
        if (lowerCase(header.names.front()) != "time")
            throw MeasError(path + ": first variable is '" + header.names.front() + "', not time");

        std::vector<unsigned char> buffer(static_cast<size_t>(dataBytes));
        in.read(reinterpret_cast<char*>(buffer.data()), dataBytes);
        if (in.gcount() != dataBytes)
            throw MeasError(path + ": truncated, " + std::to_string(in.gcount()) + " of " +
                            std::to_string(dataBytes) + " data bytes for " +
                            std::to_string(header.pointCount) + " points of " +
                            std::to_string(header.variableCount) + " variables");

        RawPlot plot;
        plot.title = header.title;
        plot.plotName = header.plotName;
        plot.names = header.names;
        plot.columns.assign(header.names.size(), std::vector<double>(header.pointCount));
        const unsigned char* cursor = buffer.data();
        for (long long point = 0; point < header.pointCount; ++point)
            for (auto& column : plot.columns) {
                column[point] = decodeLittleEndian(cursor);
                cursor += 8;
            }

        const std::vector<double>& time = plot.time();
        for (long long point = 1; point < header.pointCount; ++point)
            if (!(time[point] >= time[point - 1]))
                throw MeasError(path + ": time runs backwards at point " + std::to_string(point));
        return plot;
    }
}

}
