#include "common.h"
#include "edges.h"
#include "loop_figures.h"
#include "raw_file.h"

#include <cmath>
#include <cstdio>
#include <functional>
#include <iostream>
#include <optional>
#include <string>
#include <utility>
#include <vector>

using namespace meas;

namespace {

const char* helpText = R"(usage: loopmeas FILE.raw --ref NAME --tref SECONDS --segment RATIO:START:STOP ... [options]

Reads the first transient plot of an ngspice binary raw file and prints loop
figures as "name = number" lines. Table lines start with '#'.

signals and thresholds
  --vth VOLTS            edge threshold (default vdd/2 when --vdd is given)
  --hysteresis VOLTS     width of the band around --vth that an edge must cross (default 0)
  --ref NAME             reference tap (ph0)
  --fb NAME              feedback tap (ph8): spe_signed_ps, spe_ps, lock_ns
  --settle               with --fb: settle_ns, the time from which the phase error stays
                         within 10 % of its first deviation from the settled mean
  --ripple T0:T1         with --fb: ripple_ps, the peak-to-peak of the four-cycle pattern
                         of the phase error over the pairs from T0 to T1 seconds, less a
                         fitted line, and ripple_pairs
  --taps NAME,NAME,...   combiner taps 1..N: tapK_ps, tap_spacing_err_ps
  --out NAME             clock output: pp_jitter_ps, period_rK_ps, period_fK_ps,
                         duty_pct (x4 segment), ratio_errors (every segment)
  --supply NAME          supply current, with --vdd VOLTS: power_mw (x4 segment)
  --flag NAME            a logic flag such as lock: flag_rise_ns, flag_falls

timing
  --tref SECONDS         reference period
  --segment R:T0:T1      ratio R (0.5, 1, 2 or 4) from T0 to T1 seconds; repeat for each
                         segment. The first one is the lock segment for phase and taps.
  --ratio-from SECONDS   count ratio errors only in reference cycles that start
                         at or after this time (default: every cycle)
  --settle-cycles N      output figures on the last N reference cycles of the x4
                         segment (default: every whole cycle after the first two)
  --averaged-pairs N     the settled mean of the phase error over the last N pairs of
                         the first segment (default 20, at least 2)

tables and checks
  --series               print the phase error series as '# pair ref_ns error_ps'
  --list-edges NAME      print the edges of NAME as '# edge NAME rise|fall SECONDS'
  --help

Exit status: 0 when every requested figure was made, 1 when a figure could not
be made (its line is left out), 2 for a bad command line or an unreadable file.
)";

struct Options {
    std::string file;
    std::optional<double> threshold;
    double hysteresis = 0;
    std::string reference;
    std::string feedback;
    std::string output;
    std::string supply;
    std::string flag;
    std::vector<std::string> taps;
    std::optional<double> vdd;
    std::optional<double> referencePeriod;
    std::vector<Segment> segments;
    int lastCycles = 0;
    double ratioFrom = 0;
    int averagedPairs = 20;
    bool series = false;
    bool settle = false;
    std::optional<std::pair<double, double>> ripple;
    std::vector<std::string> listed;
};

std::vector<std::string> split(const std::string& text, char separator)
{
    std::vector<std::string> parts;
    size_t begin = 0;
    while (true) {
        size_t end = text.find(separator, begin);
        parts.push_back(text.substr(begin, end - begin));
        if (end == std::string::npos)
            return parts;
        begin = end + 1;
    }
}

Segment parseSegment(const std::string& text)
{
    std::vector<std::string> parts = split(text, ':');
    if (parts.size() != 3)
        throw MeasError("--segment '" + text + "': expected RATIO:START:STOP");
    Segment segment{parseNumber(parts[0], "--segment ratio"), parseNumber(parts[1], "--segment start"),
                    parseNumber(parts[2], "--segment stop")};
    double edges = 2 * segment.ratio;
    if (segment.ratio <= 0 || edges != std::round(edges))
        throw MeasError("--segment '" + text + "': ratio must be a positive multiple of 0.5");
    if (!(segment.stop > segment.start))
        throw MeasError("--segment '" + text + "': stop must come after start");
    return segment;
}

Options parseOptions(int argc, char** argv)
{
    Options options;
    for (int index = 1; index < argc; ++index) {
        std::string argument = argv[index];
        auto value = [&]() -> std::string {
            if (index + 1 >= argc)
                throw MeasError(argument + " needs a value");
            return argv[++index];
        };

        if (argument == "--vth")
            options.threshold = parseNumber(value(), argument);
        else if (argument == "--hysteresis")
            options.hysteresis = parseNumber(value(), argument);
        else if (argument == "--ref")
            options.reference = value();
        else if (argument == "--fb")
            options.feedback = value();
        else if (argument == "--out")
            options.output = value();
        else if (argument == "--supply")
            options.supply = value();
        else if (argument == "--flag")
            options.flag = value();
        else if (argument == "--taps")
            options.taps = split(value(), ',');
        else if (argument == "--vdd")
            options.vdd = parseNumber(value(), argument);
        else if (argument == "--tref")
            options.referencePeriod = parseNumber(value(), argument);
        else if (argument == "--segment")
            options.segments.push_back(parseSegment(value()));
        else if (argument == "--settle-cycles")
            options.lastCycles = static_cast<int>(parseCount(value(), argument));
        else if (argument == "--averaged-pairs")
            options.averagedPairs = static_cast<int>(parseCount(value(), argument));
        else if (argument == "--ratio-from")
            options.ratioFrom = parseNumber(value(), argument);
        else if (argument == "--settle")
            options.settle = true;
        else if (argument == "--ripple") {
            std::string text = value();
            std::vector<std::string> parts = split(text, ':');
            if (parts.size() != 2)
                throw MeasError("--ripple '" + text + "': expected START:STOP");
            options.ripple = {parseNumber(parts[0], "--ripple start"), parseNumber(parts[1], "--ripple stop")};
            if (!(options.ripple->second > options.ripple->first))
                throw MeasError("--ripple '" + text + "': stop must come after start");
        } else if (argument == "--series")
            options.series = true;
        else if (argument == "--list-edges")
            options.listed.push_back(value());
        else if (argument.size() > 1 && argument[0] == '-')
            throw MeasError("unknown option " + argument + " (see --help)");
        else if (options.file.empty())
            options.file = argument;
        else
            throw MeasError("more than one input file: " + options.file + " and " + argument);
    }

    if (options.file.empty())
        throw MeasError("no raw file given (see --help)");
    if (!options.threshold && options.vdd)
        options.threshold = *options.vdd / 2;
    if (!options.threshold)
        throw MeasError("--vth or --vdd is needed for the edge threshold");
    if (options.hysteresis < 0)
        throw MeasError("--hysteresis must not be negative");
    if (options.lastCycles == 1)
        throw MeasError("--settle-cycles must be at least 2");
    if (options.averagedPairs < 2)
        throw MeasError("--averaged-pairs must be at least 2");

    bool wantsFigures = !options.feedback.empty() || !options.output.empty() ||
                        !options.supply.empty() || !options.taps.empty();
    if (wantsFigures && (options.reference.empty() || !options.referencePeriod || options.segments.empty()))
        throw MeasError("figures need --ref, --tref and at least one --segment");
    if (!wantsFigures && options.listed.empty() && options.flag.empty())
        throw MeasError("nothing to measure: give --fb, --taps, --out, --supply or --flag (see --help)");
    if (options.referencePeriod && !(*options.referencePeriod > 0))
        throw MeasError("--tref must be positive");
    if (options.settle && options.feedback.empty())
        throw MeasError("--settle needs --fb");
    if (options.ripple && options.feedback.empty())
        throw MeasError("--ripple needs --fb");
    if (!options.supply.empty() && !options.vdd)
        throw MeasError("--supply needs --vdd");
    return options;
}

// round to a millionth of the unit so that arithmetic noise does not print as 7.4e-12
void print(const Figure& figure)
{
    double value = std::round(figure.value * 1e6) / 1e6;
    std::printf("%s = %.10g\n", figure.name.c_str(), value == 0 ? 0.0 : value);
}

}

int main(int argc, char** argv)
{
    for (int index = 1; index < argc; ++index)
        if (std::string(argv[index]) == "--help" || std::string(argv[index]) == "-h") {
            std::fputs(helpText, stdout);
            return 0;
        }

    Options options;
    RawPlot plot;
    try {
        options = parseOptions(argc, argv);
        plot = readRawFile(options.file);

        // every named signal must exist before any figure is printed
        std::vector<std::string> needed = options.taps;
        for (const std::string& name : {options.reference, options.feedback, options.output, options.supply, options.flag})
            if (!name.empty())
                needed.push_back(name);
        needed.insert(needed.end(), options.listed.begin(), options.listed.end());
        for (const std::string& name : needed)
            plot.signal(name);
    } catch (const MeasError& error) {
        std::cerr << "loopmeas: " << error.what() << "\n";
        return 2;
    }

    const std::vector<double>& time = plot.time();
    auto edgesOf = [&](const std::string& name) {
        return findEdges(time, plot.signal(name), *options.threshold, options.hysteresis);
    };

    // edge tables
    for (const std::string& name : options.listed) {
        Edges edges = edgesOf(name);
        for (double edge : edges.rising)
            std::printf("# edge %s rise %.12e\n", name.c_str(), edge);
        for (double edge : edges.falling)
            std::printf("# edge %s fall %.12e\n", name.c_str(), edge);
    }

    // figure groups
    int failures = 0;
    auto attempt = [&](const char* group, const std::function<void()>& body) {
        try {
            body();
        } catch (const MeasError& error) {
            std::cerr << "loopmeas: " << group << ": " << error.what() << "\n";
            ++failures;
        }
    };

    Edges reference;
    if (!options.reference.empty())
        reference = edgesOf(options.reference);
    const Segment* fourTimes = nullptr;
    for (const Segment& segment : options.segments)
        if (segment.ratio == 4) {
            fourTimes = &segment;
            break;
        }

    if (!options.feedback.empty())
        attempt("phase error", [&] {
            std::vector<PhasePair> series = phaseErrorSeries(reference, edgesOf(options.feedback), options.segments.front());
            if (options.series)
                for (size_t index = 0; index < series.size(); ++index)
                    std::printf("# pair %zu %.6f %.4f\n", index, series[index].referenceTime * 1e9,
                                series[index].error * 1e12);
            for (const Figure& figure : staticPhaseError(series, options.averagedPairs))
                print(figure);
            print(lockTime(series, options.averagedPairs));
        });
    if (options.settle)
        attempt("settling", [&] {
            print(settleTime(phaseErrorSeries(reference, edgesOf(options.feedback), options.segments.front()), options.averagedPairs));
        });

    if (options.ripple)
        attempt("ripple", [&] {
            std::vector<PhasePair> series = phaseErrorSeries(reference, edgesOf(options.feedback), options.segments.front());
            for (const Figure& figure : ripple(series, options.ripple->first, options.ripple->second, *options.referencePeriod))
                print(figure);
        });

    if (!options.taps.empty())
        attempt("taps", [&] {
            std::vector<Edges> taps;
            for (const std::string& name : options.taps)
                taps.push_back(edgesOf(name));
            for (const Figure& figure : tapFigures(reference, taps, options.segments.front(), *options.referencePeriod))
                print(figure);
        });

    if (!options.output.empty()) {
        Edges output = edgesOf(options.output);
        attempt("output", [&] {
            if (!fourTimes)
                throw MeasError("no x4 segment given");
            for (const Figure& figure : outputFigures(reference, output, *fourTimes, options.lastCycles))
                print(figure);
        });
        attempt("ratio", [&] {
            Figure figure = ratioErrors(reference, output, options.segments, options.ratioFrom);
            std::printf("%s = %ld\n", figure.name.c_str(), std::lround(figure.value));
        });
    }

    if (!options.supply.empty())
        attempt("power", [&] {
            if (!fourTimes)
                throw MeasError("no x4 segment given");
            print(supplyPower(time, plot.signal(options.supply), *options.vdd, reference, *fourTimes));
        });

    if (!options.flag.empty())
        attempt("flag", [&] {
            for (const Figure& figure : flagFigures(edgesOf(options.flag)))
                print(figure);
        });

    return failures == 0 ? 0 : 1;
}
