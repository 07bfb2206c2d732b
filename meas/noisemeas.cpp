#include "common.h"
#include "edges.h"
#include "raw_file.h"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <string>
#include <vector>

using namespace meas;

namespace {

const char* helpText = R"(usage: noisemeas COMMAND [options]

Random jitter estimate from impulse sensitivities and .noise device noise.
Figures are printed as "name = number"; table lines start with '#'.

commands
  plan PRE.raw --paths FILE --vth V --tref S --edge N --kicks K --points P [--hold NAME,...] [--stages NAME,...]
      finds each path node's transition after source edge N of an unkicked run and
      prints its event, measure, snapshot and hold lines
  kicks --plan FILE --snapshots LOG --shift S --kicks K --settled EDGE --tref S
      sizes each node's kick from its capacitance and slope and prints the kick schedule
  isf KICK.raw --plan FILE --kicks FILE --vth V --tref S
      prints the impulse sensitivity of each node of each path
  combine --plan FILE --isf FILE --snapshots LOG --tref S --f0 HZ
          [--vctrl LOG] [--band LOW:HIGH] [--pn FILE]
      integrates the device noise through the sensitivities and, with the vctrl log, the
      loop with the line's lag, and prints rj_ps: the jitter of the worse output edge
      against a noiseless reference edge, one sample a reference cycle

Exit status: 0 when every figure was made, 1 when a figure could not be made,
2 for a bad command line or an input that is missing, garbled or incomplete.
)";

const double pi = 3.14159265358979323846;

class FigureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// a comment starts with a '#' word, since kit node names hold '#' too
std::vector<std::string> words(const std::string& line)
{
    size_t comment = 0;
    while ((comment = line.find('#', comment)) != std::string::npos && comment > 0 && line[comment - 1] != ' ' &&
           line[comment - 1] != '\t')
        ++comment;
    std::istringstream stream(line.substr(0, comment));
    std::vector<std::string> parts;
    for (std::string word; stream >> word;)
        parts.push_back(word);
    return parts;
}

// lines of a text file as words, with the file and line number for messages
struct Line {
    std::vector<std::string> parts;
    std::string where;
};

std::vector<Line> readLines(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw MeasError("cannot open " + path);
    std::vector<Line> lines;
    std::string text;
    int number = 0;
    while (std::getline(in, text)) {
        ++number;
        auto parts = words(text);
        if (!parts.empty())
            lines.push_back({parts, path + ":" + std::to_string(number)});
    }
    return lines;
}

void need(const Line& line, size_t count)
{
    if (line.parts.size() != count)
        throw MeasError(line.where + ": '" + line.parts[0] + "' needs " + std::to_string(count - 1) + " fields, found " +
                        std::to_string(line.parts.size() - 1));
}

double number(const Line& line, size_t index)
{
    return parseNumber(line.parts[index], line.where);
}

std::vector<std::string> split(const std::string& text, char separator)
{
    std::vector<std::string> parts;
    std::stringstream stream(text);
    for (std::string part; std::getline(stream, part, separator);)
        if (!part.empty())
            parts.push_back(part);
    return parts;
}

// command line: positional words and --key value pairs
struct Arguments {
    std::vector<std::string> positional;
    std::map<std::string, std::string> keys;

    bool has(const std::string& key) const { return keys.count(key) > 0; }
    std::string text(const std::string& key) const
    {
        auto found = keys.find(key);
        if (found == keys.end())
            throw MeasError("missing --" + key);
        return found->second;
    }
    double value(const std::string& key) const { return parseNumber(text(key), "--" + key); }
    long long count(const std::string& key) const { return parseCount(text(key), "--" + key); }
};

Arguments parseArguments(int argc, char** argv, int first, const std::set<std::string>& known)
{
    Arguments arguments;
    for (int index = first; index < argc; ++index) {
        std::string word = argv[index];
        if (word.rfind("--", 0) == 0) {
            std::string key = word.substr(2);
            if (!known.count(key))
                throw MeasError("unknown option " + word);
            if (index + 1 >= argc)
                throw MeasError(word + " needs a value");
            arguments.keys[key] = argv[++index];
        } else {
            arguments.positional.push_back(word);
        }
    }
    return arguments;
}

// plan

// GROUP:SIGNAL, GROUP*WEIGHT:SIGNAL for a node that stands for WEIGHT identical ones, or
// -:SIGNAL for a node that only times its neighbours' stages
struct PathNode {
    std::string group;
    std::string signal;
    int weight = 1;
    bool optional = false;
    bool timingOnly() const { return group == "-"; }
};

struct Path {
    std::string name;
    int tap = 0;
    std::string source;
    std::vector<PathNode> nodes;
};

std::vector<Path> readPaths(const std::string& file)
{
    std::vector<Path> paths;
    for (const Line& line : readLines(file)) {
        if (line.parts[0] != "path" || line.parts.size() < 5)
            throw MeasError(line.where + ": expected 'path NAME TAP SOURCE GROUP:SIGNAL ...'");
        Path path;
        path.name = line.parts[1];
        path.tap = static_cast<int>(parseCount(line.parts[2], line.where));
        path.source = line.parts[3];
        for (size_t index = 4; index < line.parts.size(); ++index) {
            std::string entry = line.parts[index];
            size_t colon = entry.find(':');
            if (colon == std::string::npos || colon == 0)
                throw MeasError(line.where + ": '" + entry + "' is not GROUP:SIGNAL");
            PathNode node;
            node.group = entry.substr(0, colon);
            node.signal = entry.substr(colon + 1);
            size_t star = node.group.find('*');
            if (star != std::string::npos) {
                node.weight = static_cast<int>(parseCount(node.group.substr(star + 1), line.where));
                node.group = node.group.substr(0, star);
                if (node.weight < 1 || node.group.empty() || node.group == "-")
                    throw MeasError(line.where + ": '" + entry + "' needs a group and a weight of 1 or more");
            }
            if (!node.signal.empty() && node.signal.back() == '?') {
                node.optional = true;
                node.signal.pop_back();
            }
            path.nodes.push_back(node);
        }
        paths.push_back(path);
    }
    if (paths.empty())
        throw MeasError(file + ": no path");
    return paths;
}

struct Crossing {
    double time = NAN;
    bool rising = false;
};

// first crossing of either sense after a time
Crossing firstCrossing(const Edges& edges, double after)
{
    Crossing found;
    auto rise = std::upper_bound(edges.rising.begin(), edges.rising.end(), after);
    auto fall = std::upper_bound(edges.falling.begin(), edges.falling.end(), after);
    if (rise != edges.rising.end())
        found = {*rise, true};
    if (fall != edges.falling.end() && (std::isnan(found.time) || *fall < found.time))
        found = {*fall, false};
    return found;
}

struct Event {
    int id = 0;
    std::string signal;
    std::string group;
    double cross = 0;
    bool rising = false;
    double begin = 0;
    double end = 0;
    double slope = 0;  // V/s at the crossing
};

struct Measure {
    std::string path;
    int tap = 0;
    int weight = 1;
    int id = 0;
    int previous = 0;
    int next = 0;
    int parity = 0;
};

int plan(const Arguments& arguments)
{
    if (arguments.positional.size() != 1)
        throw MeasError("plan needs one raw file");
    RawPlot plot = readRawFile(arguments.positional[0]);
    std::vector<Path> paths = readPaths(arguments.text("paths"));
    double threshold = arguments.value("vth");
    double period = arguments.value("tref");
    long long edge = arguments.count("edge");
    long long kicks = arguments.count("kicks");
    long long points = arguments.count("points");
    if (kicks < 2 || points < 1)
        throw MeasError("--kicks must be 2 or more and --points 1 or more");
    const std::vector<double>& time = plot.time();

    std::map<std::string, Edges> edgeCache;
    auto edgesOf = [&](const std::string& signal) -> const Edges& {
        auto found = edgeCache.find(signal);
        if (found == edgeCache.end())
            found = edgeCache.emplace(signal, findEdges(time, plot.signal(signal), threshold)).first;
        return found->second;
    };

    // events along each path; a node crossing that two paths share is one event
    std::vector<Event> events;
    std::vector<Measure> measures;
    std::map<std::string, std::pair<std::string, double>> sourceEdge;
    for (const Path& path : paths) {
        const Edges& source = edgesOf(path.source);
        if (static_cast<long long>(source.rising.size()) <= edge)
            throw FigureError(path.name + ": the source " + path.source + " has no rising edge " + std::to_string(edge));
        double start = source.rising[edge];
        sourceEdge[path.name] = {path.source, start};

        std::vector<int> chain;
        std::vector<int> weights;
        std::vector<Crossing> found(path.nodes.size());
        double after = start;
        for (size_t index = 0; index < path.nodes.size(); ++index) {
            found[index] = firstCrossing(edgesOf(path.nodes[index].signal), after);
            if (!path.nodes[index].optional) {
                if (std::isnan(found[index].time) || found[index].time > start + 2 * period)
                    throw FigureError(path.name + ": " + path.nodes[index].signal + " does not switch after " + std::to_string(after));
                after = found[index].time;
            }
        }
        // an optional node belongs to the path only when it switches before the next node does
        after = start;
        for (size_t index = 0; index < path.nodes.size(); ++index) {
            const PathNode& node = path.nodes[index];
            if (node.optional) {
                double limit = INFINITY;
                for (size_t later = index + 1; later < path.nodes.size(); ++later)
                    if (!path.nodes[later].optional) {
                        limit = found[later].time;
                        break;
                    }
                if (std::isnan(found[index].time) || found[index].time > limit)
                    continue;
            }
            int id = 0;
            for (const Event& event : events)
                if (event.signal == node.signal && std::fabs(event.cross - found[index].time) < 1e-12)
                    id = event.id;
            if (id == 0) {
                Event event;
                event.id = static_cast<int>(events.size()) + 1;
                event.signal = node.signal;
                event.group = node.group;
                event.cross = found[index].time;
                event.rising = found[index].rising;
                events.push_back(event);
                id = event.id;
            }
            chain.push_back(id);
            weights.push_back(node.timingOnly() ? 0 : node.weight);
            after = found[index].time;
        }

        for (size_t index = 0; index < chain.size(); ++index) {
            if (weights[index] == 0)
                continue;
            Measure measure;
            measure.path = path.name;
            measure.tap = path.tap;
            measure.weight = weights[index];
            measure.id = chain[index];
            measure.previous = index == 0 ? 0 : chain[index - 1];
            measure.next = index + 1 < chain.size() ? chain[index + 1] : 0;
            measure.parity = static_cast<int>(index % 2);
            measures.push_back(measure);
        }
    }

    // a shared event must keep its parity on every path, or its neighbours could be kicked with it
    std::map<int, int> parity;
    for (const Measure& measure : measures) {
        auto found = parity.find(measure.id);
        if (found != parity.end() && found->second != measure.parity)
            throw FigureError("event " + std::to_string(measure.id) + " has a different place on two paths");
        parity[measure.id] = measure.parity;
    }

    // window: the node's own transition, from where it leaves one rail to where it nears the
    // other, widened and cut at the stage end
    auto crossOf = [&](int id) { return events[id - 1].cross; };
    for (Event& event : events) {
        const std::vector<double>& value = plot.signal(event.signal);
        size_t at = static_cast<size_t>(std::lower_bound(time.begin(), time.end(), event.cross) - time.begin());
        at = std::min(at, time.size() - 1);
        double low = 0.1 * 2 * threshold;
        double high = 0.9 * 2 * threshold;
        auto before = [&](double sample) { return event.rising ? sample <= low : sample >= high; };
        auto after = [&](double sample) { return event.rising ? sample >= high : sample <= low; };
        double leave = time.front();
        for (size_t index = at; index > 0; --index)
            if (before(value[index])) {
                leave = time[index];
                break;
            }
        double settle = time.back();
        for (size_t index = at; index < time.size(); ++index)
            if (after(value[index])) {
                settle = time[index];
                break;
            }
        double stop = event.cross;
        for (const Measure& measure : measures)
            if (measure.id == event.id)
                stop = std::max(stop, measure.next ? crossOf(measure.next) : settle);
        size_t next = std::min(at, time.size() - 1);
        size_t last = next > 0 ? next - 1 : 0;
        event.slope = next > last ? std::fabs((value[next] - value[last]) / (time[next] - time[last])) : 0;
        if (!(event.slope > 0))
            throw FigureError(event.signal + " has no slope at its crossing");
        // kicks before a node leaves its rail still move slow neighbours, so the window starts
        // a whole transition earlier
        double width = settle - leave;
        event.begin = leave - width;
        event.end = std::min(stop, settle + 0.25 * width);
    }

    std::vector<std::string> held;
    for (const Path& path : paths) {
        held.push_back(path.source);
        for (const PathNode& node : path.nodes)
            held.push_back(node.signal);
    }
    if (arguments.has("hold"))
        for (const std::string& name : split(arguments.text("hold"), ','))
            held.push_back(name);
    std::vector<std::string> unique;
    for (const std::string& name : held)
        if (std::find(unique.begin(), unique.end(), name) == unique.end())
            unique.push_back(name);

    std::printf("# plan from %s, source edge %lld, threshold %.6g V\n", arguments.positional[0].c_str(), edge, threshold);

    // identical stages: the spread of their delays and of their output slopes at the crossing
    if (arguments.has("stages")) {
        std::vector<const Event*> stages;
        for (const std::string& name : split(arguments.text("stages"), ',')) {
            const Event* found = nullptr;
            for (const Event& event : events)
                if (event.signal == name && (!found || event.cross < found->cross))
                    found = &event;
            if (!found)
                throw FigureError("stage output " + name + " is not on a path");
            stages.push_back(found);
        }
        if (stages.size() < 3)
            throw MeasError("--stages needs three outputs or more");
        double low = INFINITY, high = -INFINITY, slopeLow = INFINITY, slopeHigh = -INFINITY, slopeSum = 0;
        for (size_t index = 1; index < stages.size(); ++index) {
            double delay = stages[index]->cross - stages[index - 1]->cross;
            low = std::min(low, delay);
            high = std::max(high, delay);
            slopeLow = std::min(slopeLow, stages[index]->slope);
            slopeHigh = std::max(slopeHigh, stages[index]->slope);
            slopeSum += stages[index]->slope;
        }
        std::printf("figure stage_delay_ps %.3f\n", (low + high) / 2 * 1e12);
        std::printf("figure stage_spread_ps %.3f\n", (high - low) * 1e12);
        std::printf("figure stage_slope_spread_pct %.3f\n", (slopeHigh - slopeLow) / (slopeSum / (stages.size() - 1)) * 100);
    }
    std::printf("tref %.9e\n", period);
    std::printf("edge %lld\n", edge);
    for (const auto& [name, start] : sourceEdge)
        std::printf("source %s %s %.9e\n", name.c_str(), start.first.c_str(), start.second);
    std::printf("# event ID SIGNAL GROUP CROSS_S SENSE BEGIN_S END_S SLOPE_V_PER_S\n");
    for (const Event& event : events)
        std::printf("event %d %s %s %.9e %s %.9e %.9e %.4e\n", event.id, event.signal.c_str(), event.group.c_str(), event.cross,
                    event.rising ? "rise" : "fall", event.begin, event.end, event.slope);
    std::printf("# measure PATH TAP WEIGHT ID PREVIOUS NEXT PARITY (0: the source edge, or the node's own crossing)\n");
    for (const Measure& measure : measures)
        std::printf("measure %s %d %d %d %d %d %d\n", measure.path.c_str(), measure.tap, measure.weight, measure.id,
                    measure.previous, measure.next, measure.parity);
    std::printf("# snapshot SNAP ID TIME_S, then hold SNAP SIGNAL VOLTS\n");
    int snapshot = 0;
    for (const Event& event : events) {
        if (event.group == "-")
            continue;
        for (long long point = 0; point < points; ++point) {
            double at = event.begin + (point + 0.5) / points * (event.end - event.begin);
            ++snapshot;
            std::printf("snapshot %d %d %.9e\n", snapshot, event.id, at);
            for (const std::string& name : unique) {
                const std::vector<double>& value = plot.signal(name);
                size_t index = static_cast<size_t>(std::lower_bound(time.begin(), time.end(), at) - time.begin());
                index = std::clamp<size_t>(index, 1, time.size() - 1);
                double fraction = (at - time[index - 1]) / (time[index] - time[index - 1]);
                std::printf("hold %d %s %.6f\n", snapshot, name.c_str(),
                            value[index - 1] + fraction * (value[index] - value[index - 1]));
            }
        }
    }
    return 0;
}

// shared readers

struct Plan {
    double period = 0;
    long long edge = 0;
    std::map<std::string, double> source;
    std::map<std::string, std::string> sourceSignal;
    std::vector<Event> events;
    std::vector<Measure> measures;
    struct Snapshot {
        int id = 0;
        double time = 0;
    };
    std::map<int, Snapshot> snapshots;

    const Event& event(int id) const
    {
        if (id < 1 || id > static_cast<int>(events.size()))
            throw MeasError("plan: no event " + std::to_string(id));
        return events[id - 1];
    }
};

Plan readPlan(const std::string& file)
{
    Plan plan;
    bool sawPeriod = false;
    bool sawEdge = false;
    for (const Line& line : readLines(file)) {
        const std::string& key = line.parts[0];
        if (key == "tref") {
            need(line, 2);
            plan.period = number(line, 1);
            sawPeriod = true;
        } else if (key == "edge") {
            need(line, 2);
            plan.edge = parseCount(line.parts[1], line.where);
            sawEdge = true;
        } else if (key == "source") {
            need(line, 4);
            plan.sourceSignal[line.parts[1]] = line.parts[2];
            plan.source[line.parts[1]] = number(line, 3);
        } else if (key == "event") {
            need(line, 9);
            Event event;
            event.id = static_cast<int>(parseCount(line.parts[1], line.where));
            event.signal = line.parts[2];
            event.group = line.parts[3];
            event.cross = number(line, 4);
            if (line.parts[5] != "rise" && line.parts[5] != "fall")
                throw MeasError(line.where + ": sense must be rise or fall");
            event.rising = line.parts[5] == "rise";
            event.begin = number(line, 6);
            event.end = number(line, 7);
            event.slope = number(line, 8);
            if (event.id != static_cast<int>(plan.events.size()) + 1)
                throw MeasError(line.where + ": events must be numbered 1, 2, ... in order");
            if (!(event.begin < event.end) || !(event.slope > 0))
                throw MeasError(line.where + ": the window is empty or the slope is not positive");
            plan.events.push_back(event);
        } else if (key == "measure") {
            need(line, 8);
            Measure measure;
            measure.path = line.parts[1];
            measure.tap = static_cast<int>(parseCount(line.parts[2], line.where));
            measure.weight = static_cast<int>(parseCount(line.parts[3], line.where));
            measure.id = static_cast<int>(parseCount(line.parts[4], line.where));
            measure.previous = static_cast<int>(parseCount(line.parts[5], line.where));
            measure.next = static_cast<int>(parseCount(line.parts[6], line.where));
            measure.parity = static_cast<int>(parseCount(line.parts[7], line.where));
            plan.measures.push_back(measure);
        } else if (key == "snapshot") {
            need(line, 4);
            Plan::Snapshot snapshot;
            snapshot.id = static_cast<int>(parseCount(line.parts[2], line.where));
            snapshot.time = number(line, 3);
            plan.snapshots[static_cast<int>(parseCount(line.parts[1], line.where))] = snapshot;
        } else if (key == "hold") {
            need(line, 4);
        } else if (key == "figure") {
            need(line, 3);
        } else {
            throw MeasError(line.where + ": unknown line '" + key + "'");
        }
    }
    if (!sawPeriod || !sawEdge || plan.events.empty() || plan.measures.empty())
        throw MeasError(file + ": the plan lacks tref, edge, events or measures");
    for (const Measure& measure : plan.measures) {
        plan.event(measure.id);
        if (measure.previous)
            plan.event(measure.previous);
        if (measure.next)
            plan.event(measure.next);
        if (!measure.previous && !plan.source.count(measure.path))
            throw MeasError(file + ": path " + measure.path + " has no source edge");
    }
    for (const auto& [number, snapshot] : plan.snapshots)
        plan.event(snapshot.id);
    return plan;
}

// "NAME ARGS..." rows that the decks echo, anywhere in an ngspice log
std::vector<Line> logRows(const std::string& file, const std::string& name)
{
    std::vector<Line> rows;
    for (Line& line : readLines(file))
        if (line.parts[0] == name)
            rows.push_back(line);
    return rows;
}

struct Spectrum {
    std::vector<double> frequency;
    std::vector<double> density;  // one-sided, unit^2/Hz

    void add(double f, double value, const std::string& where)
    {
        if (!(f > 0) || !(value >= 0))
            throw MeasError(where + ": a spectrum point needs a positive frequency and a density of 0 or more");
        if (!frequency.empty() && f <= frequency.back())
            throw MeasError(where + ": frequencies must rise");
        frequency.push_back(f);
        density.push_back(value);
    }

    // power law between points, flat beyond the ends
    double at(double f) const
    {
        if (f <= frequency.front())
            return density.front();
        if (f >= frequency.back())
            return density.back();
        size_t index = static_cast<size_t>(std::upper_bound(frequency.begin(), frequency.end(), f) - frequency.begin());
        double f0 = frequency[index - 1], f1 = frequency[index];
        double s0 = density[index - 1], s1 = density[index];
        if (s0 <= 0 || s1 <= 0)
            return s0 + (s1 - s0) * (f - f0) / (f1 - f0);
        return s0 * std::pow(s1 / s0, std::log(f / f0) / std::log(f1 / f0));
    }
};

// integral of a sampled density from low to high, exact for a power law between points
double integrate(const std::vector<double>& frequency, const std::vector<double>& density, double low, double high)
{
    std::vector<double> f{low};
    for (double point : frequency)
        if (point > low && point < high)
            f.push_back(point);
    f.push_back(high);
    Spectrum spectrum;
    for (size_t index = 0; index < frequency.size(); ++index)
        spectrum.add(frequency[index], density[index], "integral");
    double total = 0;
    for (size_t index = 1; index < f.size(); ++index) {
        double f0 = f[index - 1], f1 = f[index];
        double s0 = spectrum.at(f0), s1 = spectrum.at(f1);
        if (s0 <= 0 || s1 <= 0 || std::fabs(s0 - s1) < 1e-12 * (s0 + s1)) {
            total += 0.5 * (s0 + s1) * (f1 - f0);
            continue;
        }
        double slope = std::log(s1 / s0) / std::log(f1 / f0);
        if (std::fabs(slope + 1) < 1e-9)
            total += s0 * f0 * std::log(f1 / f0);
        else
            total += s0 * f0 / (slope + 1) * (std::pow(f1 / f0, slope + 1) - 1);
    }
    return total;
}

// kicks

int kicks(const Arguments& arguments)
{
    Plan plan = readPlan(arguments.text("plan"));
    double target = arguments.value("shift");
    long long count = arguments.count("kicks");
    long long first = arguments.count("settled");
    double period = arguments.value("tref");
    if (count < 2)
        throw MeasError("--kicks must be 2 or more");

    std::map<int, double> capacitance;
    for (const Line& row : logRows(arguments.text("snapshots"), "snap_cap")) {
        need(row, 3);
        int id = static_cast<int>(parseCount(row.parts[1], row.where));
        double value = number(row, 2);
        if (!(value > 0))
            throw MeasError(row.where + ": capacitance must be positive");
        capacitance[id] = value;
    }
    for (const Event& event : plan.events)
        if (event.group != "-" && !capacitance.count(event.id))
            throw MeasError(arguments.text("snapshots") + ": no capacitance for event " + std::to_string(event.id) + " (" +
                            event.signal + ")");

    // source edges: one reference once the line has settled, 2K kicked (even and odd nodes in
    // turn), two at half charge, one reference
    long long reference0 = first;
    long long kicked0 = reference0 + 1;
    long long half0 = kicked0 + 2 * count;
    long long reference1 = half0 + 2;
    long long middle = count / 2;
    std::printf("# kick schedule: settled from edge %lld, %lld kicks a node, sized for %.3g ps at the crossing slope\n", first, count,
                target * 1e12);
    std::printf("reference %lld\nreference %lld\n", reference0, reference1);
    std::printf("half %lld %lld\n", half0, middle);
    double stop = 0;
    for (const Event& event : plan.events)
        stop = std::max(stop, event.end + (reference1 - plan.edge) * period);
    std::printf("last %lld\n", reference1);
    std::printf("stop %.6e\n", stop + 0.3e-9);
    std::printf("# kick ID EDGE INDEX START_S WIDTH_S CHARGE_C\n");
    for (const Event& event : plan.events) {
        if (event.group == "-")
            continue;
        int parity = -1;
        for (const Measure& measure : plan.measures)
            if (measure.id == event.id)
                parity = measure.parity;
        double step = (event.end - event.begin) / (count - 1);
        double width = std::round(std::max(15e-12, std::min(step, 40e-12)) / 1e-12) * 1e-12;
        // the charge that moves a straight edge of this slope by the target shift
        double charge = capacitance[event.id] * event.slope * target;
        // corners on a 0.5 ps grid, 0.35 ps off whole ps: with corners a few fs from the
        // reference's breakpoints, and at ss with corners 0.25 ps off, runs stopped with a time
        // step too small
        auto place = [&](long long edge, long long index, double q) {
            double centre = event.begin + index * step + (edge - plan.edge) * period;
            double start = (std::round((centre - width / 2) / 0.5e-12 - 0.5) + 0.5) * 0.5e-12 + 0.1e-12;
            std::printf("kick %d %lld %lld %.7e %.4e %.4e\n", event.id, edge, index, start, width, q);
        };
        for (long long index = 0; index < count; ++index)
            place(kicked0 + 2 * index + parity, index, charge);
        place(half0 + parity, middle, charge / 2);
    }
    return 0;
}

// isf

struct Kick {
    int id = 0;
    long long edge = 0;
    long long index = 0;
    double start = 0;
    double width = 0;
    double charge = 0;
};

struct KickPlan {
    std::vector<long long> references;
    long long halfEdge = -1;
    long long halfIndex = -1;
    long long last = -1;
    std::vector<Kick> kicks;
};

KickPlan readKicks(const std::string& file)
{
    KickPlan plan;
    for (const Line& line : readLines(file)) {
        const std::string& key = line.parts[0];
        if (key == "reference") {
            need(line, 2);
            plan.references.push_back(parseCount(line.parts[1], line.where));
        } else if (key == "half") {
            need(line, 3);
            plan.halfEdge = parseCount(line.parts[1], line.where);
            plan.halfIndex = parseCount(line.parts[2], line.where);
        } else if (key == "last") {
            need(line, 2);
            plan.last = parseCount(line.parts[1], line.where);
        } else if (key == "stop") {
            need(line, 2);
        } else if (key == "kick") {
            need(line, 7);
            Kick kick;
            kick.id = static_cast<int>(parseCount(line.parts[1], line.where));
            kick.edge = parseCount(line.parts[2], line.where);
            kick.index = parseCount(line.parts[3], line.where);
            kick.start = number(line, 4);
            kick.width = number(line, 5);
            kick.charge = number(line, 6);
            plan.kicks.push_back(kick);
        } else {
            throw MeasError(line.where + ": unknown line '" + key + "'");
        }
    }
    if (plan.references.empty() || plan.halfEdge < 0 || plan.kicks.empty())
        throw MeasError(file + ": the schedule lacks reference edges, the half-charge edges or kicks");
    return plan;
}

int isf(const Arguments& arguments)
{
    if (arguments.positional.size() != 1)
        throw MeasError("isf needs one raw file");
    Plan plan = readPlan(arguments.text("plan"));
    KickPlan schedule = readKicks(arguments.text("kicks"));
    RawPlot plot = readRawFile(arguments.positional[0]);
    double threshold = arguments.value("vth");
    double period = arguments.value("tref");

    std::map<std::string, Edges> edgeCache;
    auto edgesOf = [&](const std::string& signal) -> const Edges& {
        auto found = edgeCache.find(signal);
        if (found == edgeCache.end())
            found = edgeCache.emplace(signal, findEdges(plot.time(), plot.signal(signal), threshold)).first;
        return found->second;
    };
    // crossing of an event, or of the path's source edge (id 0), for a source edge
    auto timeOf = [&](const Measure& measure, int id, long long edge) {
        std::string signal = id ? plan.event(id).signal : plan.sourceSignal.at(measure.path);
        bool rising = id ? plan.event(id).rising : true;
        double expected = (id ? plan.event(id).cross : plan.source.at(measure.path)) + (edge - plan.edge) * period;
        const Edges& edges = edgesOf(signal);
        double found = nearestEdge(rising ? edges.rising : edges.falling, expected);
        if (std::isnan(found) || std::fabs(found - expected) > period / 4)
            throw FigureError(signal + " has no edge within a quarter period of " + std::to_string(expected * 1e9) + " ns");
        return found;
    };
    auto delay = [&](const Measure& measure, long long edge) {
        int end = measure.next ? measure.next : measure.id;
        return timeOf(measure, end, edge) - timeOf(measure, measure.previous, edge);
    };

    // unkicked delays, and their spread as the floor of each measure's shifts
    std::map<size_t, double> reference;
    std::map<size_t, double> floors;
    for (size_t index = 0; index < plan.measures.size(); ++index) {
        double sum = 0;
        for (long long edge : schedule.references)
            sum += delay(plan.measures[index], edge);
        reference[index] = sum / schedule.references.size();
        floors[index] = 0;
        for (long long edge : schedule.references)
            floors[index] = std::max(floors[index], std::fabs(delay(plan.measures[index], edge) - reference[index]));
    }

    std::printf("# impulse sensitivity from %s\n", arguments.positional[0].c_str());
    std::set<std::pair<std::string, int>> paths;
    for (const Measure& measure : plan.measures)
        paths.insert({measure.path, measure.tap});
    for (const auto& [name, tap] : paths)
        std::printf("path %s %d\n", name.c_str(), tap);
    std::printf("# gamma PATH GROUP ID TAU_S GAMMA_S_PER_C SHIFT_S CHARGE_C\n");

    double ratioLow = INFINITY, ratioHigh = -INFINITY;
    int ratios = 0;
    double largest = 0;
    double lineFloor = 0;
    double otherFloor = 0;
    for (size_t index = 0; index < plan.measures.size(); ++index) {
        const Measure& measure = plan.measures[index];
        const Event& event = plan.event(measure.id);
        double fullShift = NAN;
        double halfShift = NAN;
        for (const Kick& kick : schedule.kicks) {
            if (kick.id != measure.id)
                continue;
            double shift = delay(measure, kick.edge) - reference[index];
            if (kick.edge == schedule.halfEdge || kick.edge == schedule.halfEdge + 1) {
                halfShift = shift;
                continue;
            }
            if (kick.index == schedule.halfIndex)
                fullShift = shift;
            // from the stage input's own crossing in that edge, since kicks upstream move it
            double input = timeOf(measure, measure.previous, kick.edge);
            double nominalInput = measure.previous ? plan.event(measure.previous).cross : plan.source.at(measure.path);
            double tau = kick.start + kick.width / 2 - (input + event.cross - nominalInput);
            largest = std::max(largest, std::fabs(shift));
            std::printf("gamma %s %s %d %.6e %.6e %.6e %.4e\n", measure.path.c_str(), event.group.c_str(), measure.id, tau,
                        shift / kick.charge, shift, kick.charge);
        }
        std::printf("# floor %s %d %.4f\n", measure.path.c_str(), measure.id, floors[index] * 1e12);
        bool inLine = event.group == "line" || event.group == "input";
        lineFloor = std::max(lineFloor, inLine ? floors[index] : 0.0);
        otherFloor = std::max(otherFloor, inLine ? 0.0 : floors[index]);
        // linearity where the full-charge shift stands well above its floor
        if (!std::isnan(fullShift) && !std::isnan(halfShift) && std::fabs(fullShift) > 10 * floors[index] &&
            std::fabs(fullShift) > 0.3e-12) {
            double ratio = halfShift / fullShift;
            ratioLow = std::min(ratioLow, ratio);
            ratioHigh = std::max(ratioHigh, ratio);
            ++ratios;
            std::printf("# half %s %d %.4f\n", measure.path.c_str(), measure.id, ratio);
        }
    }
    std::printf("shift_floor_line_ps = %.4f\n", lineFloor * 1e12);
    std::printf("shift_floor_combiner_ps = %.4f\n", otherFloor * 1e12);
    std::printf("shift_largest_ps = %.4f\n", largest * 1e12);
    if (ratios == 0)
        throw FigureError("no node gave a shift above 10 times its floor at the half-charge point, so linearity is unchecked");
    std::printf("half_charge_ratio_min = %.4f\n", ratioLow);
    std::printf("half_charge_ratio_max = %.4f\n", ratioHigh);
    std::printf("half_charge_nodes = %d\n", ratios);
    return 0;
}

// combine

struct Band {
    double low = 0;
    double high = 0;
    std::vector<double> grid;  // band ends, the spectra's points and 20 a decade
};

// noise of one event: the density at each snapshot, against time from the event's crossing
struct EventNoise {
    std::vector<double> tau;
    std::vector<Spectrum> spectra;

    // linear in tau between snapshots, held beyond them
    double at(double f, double when, bool whiteOnly) const
    {
        auto density = [&](size_t index) {
            const Spectrum& spectrum = spectra[index];
            double white = spectrum.density.back();
            return whiteOnly ? white : std::max(spectrum.at(f) - white, 0.0);
        };
        if (when <= tau.front())
            return density(0);
        if (when >= tau.back())
            return density(tau.size() - 1);
        size_t index = static_cast<size_t>(std::upper_bound(tau.begin(), tau.end(), when) - tau.begin());
        double fraction = (when - tau[index - 1]) / (tau[index] - tau[index - 1]);
        return density(index - 1) + fraction * (density(index) - density(index - 1));
    }
};

struct Source {
    std::string name;
    double variance = 0;          // in the band, s^2
    std::vector<double> density;  // edge time, s^2/Hz on the band grid
};

double trapezoid(const std::vector<double>& x, const std::vector<double>& y)
{
    double total = 0;
    for (size_t index = 1; index < x.size(); ++index)
        total += 0.5 * (y[index] + y[index - 1]) * (x[index] - x[index - 1]);
    return total;
}

// a sequence sampled once a reference cycle: power above fref/2 folds into the band, spread flat
std::vector<double> sampled(const Spectrum& spectrum, const Band& band, double nyquist)
{
    double folded = 0;
    if (spectrum.frequency.back() > nyquist)
        folded = integrate(spectrum.frequency, spectrum.density, nyquist, spectrum.frequency.back()) / nyquist;
    std::vector<double> density;
    for (double f : band.grid)
        density.push_back(spectrum.at(f) + folded);
    return density;
}

struct Vctrl {
    std::map<std::string, double> figures;
    std::map<std::string, Spectrum> spectra;
    std::map<long long, double> lagDelay;

    double figure(const std::string& name) const
    {
        auto found = figures.find(name);
        if (found == figures.end())
            throw MeasError("vctrl log: no vctrl_figure " + name);
        return found->second;
    }
    const Spectrum& spectrum(const std::string& name) const
    {
        auto found = spectra.find(name);
        if (found == spectra.end())
            throw MeasError("vctrl log: no vctrl_noise " + name);
        return found->second;
    }
};

Vctrl readVctrl(const std::string& file)
{
    Vctrl vctrl;
    for (const Line& row : logRows(file, "vctrl_figure")) {
        need(row, 3);
        vctrl.figures[row.parts[1]] = number(row, 2);
    }
    for (const Line& row : logRows(file, "vctrl_noise")) {
        need(row, 4);
        double root = number(row, 3);
        vctrl.spectra[row.parts[1]].add(number(row, 2), root * root, row.where);
    }
    for (const Line& row : logRows(file, "vctrl_lag")) {
        need(row, 3);
        long long edge = parseCount(row.parts[1], row.where);
        double delay = number(row, 2);
        if (!(delay > 0) || vctrl.lagDelay.count(edge))
            throw MeasError(row.where + ": a line delay must be positive and given once an edge");
        vctrl.lagDelay[edge] = delay;
    }
    return vctrl;
}

// line delay after a vctrl step: the first edge launched after the step misses firstShare
// of it, and the rest decays by ratio a cycle, read on the second and third edges. The edge
// before the first is in flight during the step and is not read.
struct Lag {
    double firstShare = 0;
    double ratio = 0;
};

Lag fitLag(const Vctrl& vctrl)
{
    const std::map<long long, double>& delay = vctrl.lagDelay;
    if (delay.empty())
        throw MeasError("vctrl log: no vctrl_lag rows");
    double edge = vctrl.figure("lag_step_edge");
    if (!(edge >= 3) || edge != std::floor(edge))
        throw MeasError("vctrl log: lag_step_edge must be a whole edge number of 3 or more");
    long long first = static_cast<long long>(edge);
    auto at = [&](long long index) {
        auto found = delay.find(index);
        if (found == delay.end())
            throw MeasError("vctrl log: no vctrl_lag for edge " + std::to_string(index));
        return found->second;
    };
    double before = (at(first - 3) + at(first - 2)) / 2;
    double after = (at(first + 6) + at(first + 7) + at(first + 8)) / 3;
    double change = after - before;
    auto left = [&](long long index) { return (after - at(first + index)) / change; };
    if (!(std::fabs(change) > 1e-13))
        throw FigureError("the vctrl step moved the line by " + std::to_string(change * 1e12) + " ps");
    Lag lag;
    lag.firstShare = left(0);
    lag.ratio = left(2) / left(1);
    if (!(lag.firstShare >= 0 && lag.firstShare < 1 && left(1) > 0 && lag.ratio > 0 && lag.ratio < 1))
        throw FigureError("the step response gives no first-order lag: shares " + std::to_string(left(0)) + ", " +
                          std::to_string(left(1)) + " and " + std::to_string(left(2)) + " left on the first three edges");
    return lag;
}

// the sampled loop: open loop beta L(z) z^-1 / (1 - z^-1), with the lag
// L(z) = ((1 - a) + (a - r) z^-1) / (1 - r z^-1)
struct Loop {
    double beta = 0;
    Lag lag;
    double period = 0;

    std::complex<double> delay(double f) const { return std::exp(std::complex<double>(0, -2 * pi * f * period)); }
    std::complex<double> open(double f) const
    {
        std::complex<double> back = delay(f);
        double a = lag.firstShare, r = lag.ratio;
        std::complex<double> line = ((1 - a) + (a - r) * back) / (1.0 - r * back);
        return beta * line * back / (1.0 - back);
    }
    // what is left of a delay error made inside the loop, and the part that the loop corrects
    std::complex<double> highPass(double f) const { return 1.0 / (1.0 + open(f)); }
    std::complex<double> corrected(double f) const { return 1.0 - highPass(f); }

    // closed-loop poles: z^2 + (beta (1 - a) - 1 - r) z + r + beta (a - r) = 0
    bool stable() const
    {
        double a = lag.firstShare, r = lag.ratio;
        std::complex<double> b = beta * (1 - a) - 1 - r, c = r + beta * (a - r);
        std::complex<double> root = std::sqrt(b * b - 4.0 * c);
        return std::abs((-b + root) / 2.0) < 1 && std::abs((-b - root) / 2.0) < 1;
    }
};

double decibels(double edgeDensity, double f0)
{
    double phase = std::pow(2 * pi * f0, 2) * edgeDensity / 2;
    return phase > 0 ? std::max(10 * std::log10(phase), -250.0) : -250.0;
}

int combine(const Arguments& arguments)
{
    Plan plan = readPlan(arguments.text("plan"));
    double period = arguments.value("tref");
    double f0 = arguments.value("f0");
    double nyquist = 0.5 / period;

    // device noise at the snapshots
    std::map<int, Spectrum> snapshotSpectra;
    for (const Line& row : logRows(arguments.text("snapshots"), "snap_noise")) {
        need(row, 4);
        int snapshot = static_cast<int>(parseCount(row.parts[1], row.where));
        if (!plan.snapshots.count(snapshot))
            throw MeasError(row.where + ": snapshot " + std::to_string(snapshot) + " is not in the plan");
        double root = number(row, 3);
        snapshotSpectra[snapshot].add(number(row, 2), root * root, row.where);
    }
    std::map<int, EventNoise> noise;
    for (const auto& [snapshot, entry] : plan.snapshots) {
        auto found = snapshotSpectra.find(snapshot);
        if (found == snapshotSpectra.end())
            throw MeasError(arguments.text("snapshots") + ": no noise for snapshot " + std::to_string(snapshot));
        EventNoise& event = noise[entry.id];
        double tau = entry.time - plan.event(entry.id).cross;
        if (!event.tau.empty() && tau <= event.tau.back())
            throw MeasError("plan: the snapshots of event " + std::to_string(entry.id) + " are not in time order");
        if (!event.spectra.empty() && found->second.frequency != event.spectra.front().frequency)
            throw MeasError(arguments.text("snapshots") + ": the snapshots of event " + std::to_string(entry.id) +
                            " have different frequencies");
        event.tau.push_back(tau);
        event.spectra.push_back(found->second);
    }

    Band band;
    if (arguments.has("band")) {
        auto parts = split(arguments.text("band"), ':');
        if (parts.size() != 2)
            throw MeasError("--band needs LOW:HIGH");
        band.low = parseNumber(parts[0], "--band");
        band.high = parseNumber(parts[1], "--band");
    } else {
        band.low = 1e4;
        band.high = nyquist;
    }
    if (!(band.low > 0 && band.high > band.low && band.high <= nyquist * (1 + 1e-9)))
        throw MeasError("--band must lie inside 0 to fref/2");
    // the spectra's own points and 20 a decade, for the loop's response between them
    band.grid.push_back(band.low);
    for (double f : noise.begin()->second.spectra.front().frequency)
        if (f > band.low && f < band.high)
            band.grid.push_back(f);
    for (double f = band.low * std::pow(10.0, 0.05); f < band.high; f *= std::pow(10.0, 0.05))
        band.grid.push_back(f);
    band.grid.push_back(band.high);
    std::sort(band.grid.begin(), band.grid.end());
    band.grid.erase(std::unique(band.grid.begin(), band.grid.end(), [](double a, double b) { return b - a < 1e-9 * b; }),
                    band.grid.end());

    // impulse sensitivities
    std::map<std::string, int> taps;
    std::map<std::pair<std::string, int>, std::vector<std::pair<double, double>>> gamma;
    std::map<std::pair<std::string, int>, std::string> groups;
    for (const Line& line : readLines(arguments.text("isf"))) {
        if (line.parts[0] == "path") {
            need(line, 3);
            taps[line.parts[1]] = static_cast<int>(parseCount(line.parts[2], line.where));
        } else if (line.parts[0] == "gamma") {
            need(line, 8);
            int id = static_cast<int>(parseCount(line.parts[3], line.where));
            plan.event(id);
            gamma[{line.parts[1], id}].push_back({number(line, 4), number(line, 5)});
            groups[{line.parts[1], id}] = line.parts[2];
        } else if (line.parts[0].find('=') == std::string::npos && line.parts.size() > 1 && line.parts[1] != "=") {
            throw MeasError(line.where + ": unknown line '" + line.parts[0] + "'");
        }
    }
    if (taps.empty())
        throw MeasError(arguments.text("isf") + ": no path");
    for (const Measure& measure : plan.measures) {
        if (!taps.count(measure.path))
            throw MeasError(arguments.text("isf") + ": no sensitivity for path " + measure.path);
        auto found = gamma.find({measure.path, measure.id});
        if (found == gamma.end() || found->second.size() < 2)
            throw MeasError(arguments.text("isf") + ": path " + measure.path + " has no sensitivity for event " +
                            std::to_string(measure.id) + " (" + plan.event(measure.id).signal + ")");
        if (!noise.count(measure.id))
            throw MeasError("plan: event " + std::to_string(measure.id) + " has no snapshot");
    }

    std::optional<Vctrl> vctrl;
    std::optional<Loop> loop;
    int cells = 0;
    if (arguments.has("vctrl")) {
        vctrl = readVctrl(arguments.text("vctrl"));
        loop.emplace();
        loop->period = period;
        loop->beta = vctrl->figure("k_s_per_v") * vctrl->figure("g_c_per_s") / vctrl->figure("c_loop_f");
        loop->lag = fitLag(*vctrl);
        double count = vctrl->figure("feedback_cells");
        if (!(count >= 1) || count != std::floor(count))
            throw MeasError("vctrl log: feedback_cells must be a whole number of 1 or more");
        cells = static_cast<int>(count);
        if (!(loop->beta > 0) || !loop->stable())
            throw FigureError("beta = " + std::to_string(loop->beta) + " with the line's lag gives no stable loop");
    }

    struct PathResult {
        std::string name;
        int tap = 0;
        std::vector<Source> sources;
        double total = 0;
        double biasOpenLoop = NAN;
    };
    std::vector<PathResult> results;

    for (const auto& [name, tap] : taps) {
        PathResult result;
        result.name = name;
        result.tap = tap;
        if (loop && tap > cells)
            throw MeasError("path " + name + " ends at tap " + std::to_string(tap) + ", past the " + std::to_string(cells) +
                            " cells of the loop");
        // the loop corrects the delay of the cells up to the feedback tap and moves the input
        // cell with them, so tap t takes (t + 1)/cells of each correction
        double share = (tap + 1.0) / std::max(cells, 1);

        std::map<std::string, Source> byGroup;
        for (auto& [key, points] : gamma) {
            if (key.first != name)
                continue;
            std::sort(points.begin(), points.end());
            const EventNoise& event = noise.at(key.second);
            double copies = 0;
            for (const Measure& measure : plan.measures)
                if (measure.path == name && measure.id == key.second)
                    copies = measure.weight;
            std::vector<double> tau, weight;
            for (auto [when, value] : points)
                tau.push_back(when);

            // white: (S/2) times the integral of gamma squared, flat from 0 to fref/2
            for (auto [when, value] : points)
                weight.push_back(0.5 * event.at(0, when, true) * value * value);
            double white = trapezoid(tau, weight);

            // flicker: (integral of gamma sqrt(S)) squared at each frequency
            const std::string& group = groups.at(key);
            Source& source = byGroup[group];
            source.name = group;
            source.density.resize(band.grid.size(), 0.0);
            for (size_t index = 0; index < band.grid.size(); ++index) {
                double f = band.grid[index];
                weight.clear();
                for (auto [when, value] : points)
                    weight.push_back(value * std::sqrt(event.at(f, when, false)));
                double amplitude = trapezoid(tau, weight);
                double own = amplitude * amplitude + white / nyquist;

                // in the loop: a cell's error is seen at the feedback tap, and an input-stage
                // error at both detector inputs, one edge apart
                double gain = 1;
                double others = 0;
                if (loop && group == "line") {
                    std::complex<double> correction = share * loop->corrected(f);
                    gain = std::norm(1.0 - correction);
                    if (tap < cells)
                        others = (cells - tap) / static_cast<double>(tap) * std::norm(correction);
                } else if (loop && group == "input") {
                    std::complex<double> next = 1.0 / loop->delay(f);
                    gain = std::norm(1.0 - share * loop->corrected(f) * (1.0 - next));
                }
                source.density[index] += copies * own * (gain + others);
            }
        }
        for (auto& [group, source] : byGroup)
            result.sources.push_back(source);

        if (vctrl) {
            double slope = vctrl->figure("k_s_per_v");
            double capacitance = vctrl->figure("c_loop_f");
            double overlap = vctrl->figure("t_on_s");
            double switchCap = vctrl->figure("c_source_f") + vctrl->figure("c_sink_f");

            auto windowed = [&](const Spectrum& current, double window) {
                // charge of a current that flows for a window once a cycle
                double white = current.density.back();
                std::vector<double> charge;
                for (double f : band.grid)
                    charge.push_back(std::max(current.at(f) - white, 0.0) * window * window + white * window / nyquist / 2);
                return charge;
            };
            auto difference = [&](const Spectrum& with, const Spectrum& without) {
                Spectrum result;
                for (size_t index = 0; index < with.frequency.size(); ++index)
                    result.add(with.frequency[index], std::max(with.density[index] - without.at(with.frequency[index]), 0.0),
                               "difference");
                return result;
            };
            // charge into vctrl reaches the line through the lag and the loop: K/C times
            // A / (beta (1 + A))
            auto toEdge = [&](const std::string& sourceName, const std::vector<double>& charge) {
                Source source;
                source.name = sourceName;
                for (size_t index = 0; index < band.grid.size(); ++index) {
                    double f = band.grid[index];
                    double gain = std::norm(share * slope / capacitance * loop->corrected(f) / loop->beta);
                    source.density.push_back(gain * charge[index]);
                }
                return source;
            };

            const Spectrum& ideal = vctrl->spectrum("pump_ideal");
            const Spectrum& idle = vctrl->spectrum("idle");
            std::vector<double> pump = windowed(ideal, overlap);
            std::vector<double> bare = sampled(vctrl->spectrum("vrep_bare"), band, nyquist);
            for (size_t index = 0; index < band.grid.size(); ++index)
                pump[index] += idle.at(band.grid[index]) * period * period + switchCap * switchCap * bare[index];
            result.sources.push_back(toEdge("vctrl_pump", pump));
            result.sources.push_back(toEdge("vctrl_reference", windowed(difference(vctrl->spectrum("pump_total"), ideal), overlap)));
            std::vector<double> comparators = sampled(difference(vctrl->spectrum("vrep_comp"), vctrl->spectrum("vrep_bare")), band, nyquist);
            for (double& value : comparators)
                value *= switchCap * switchCap;
            result.sources.push_back(toEdge("vctrl_comparators", comparators));

            // bias of the line: the cells on vbn, the input cell on vbn_end. Both lines take most
            // of their noise from the same floor devices, so their cross-spectrum is read from the
            // noise of their difference and taken as real.
            std::vector<double> cellsBias = sampled(vctrl->spectrum("vbn"), band, nyquist);
            std::vector<double> inputBias = sampled(vctrl->spectrum("vbn_end"), band, nyquist);
            std::vector<double> differenceBias = sampled(vctrl->spectrum("vbn_diff"), band, nyquist);
            double perVolt = slope / vctrl->figure("bias_gain");
            double perVoltInput = slope / cells / vctrl->figure("bias_gain_end");
            auto biasDensity = [&](size_t index, std::complex<double> cellsGain, std::complex<double> inputGain) {
                double a = cellsBias[index], b = inputBias[index];
                double bound = std::sqrt(a * b);
                double cross = std::clamp((a + b - differenceBias[index]) / 2, -bound, bound);
                double density = std::norm(cellsGain) * a + std::norm(inputGain) * b +
                                 2 * std::real(cellsGain * std::conj(inputGain)) * cross;
                return std::max(density, 0.0);
            };
            Source line;
            line.name = "line_bias";
            std::vector<double> openLoop;
            for (size_t index = 0; index < band.grid.size(); ++index) {
                double f = band.grid[index];
                std::complex<double> correction = share * loop->corrected(f);
                std::complex<double> next = 1.0 / loop->delay(f);
                std::complex<double> cellsGain = (tap / static_cast<double>(cells) - correction) * perVolt;
                std::complex<double> inputGain = (1.0 - correction * (1.0 - next)) * perVoltInput;
                line.density.push_back(biasDensity(index, cellsGain, inputGain));
                openLoop.push_back(biasDensity(index, tap / static_cast<double>(cells) * perVolt, perVoltInput));
            }
            result.sources.push_back(line);
            result.biasOpenLoop = integrate(band.grid, openLoop, band.low, band.high);
        }

        for (Source& source : result.sources) {
            source.variance = integrate(band.grid, source.density, band.low, band.high);
            result.total += source.variance;
        }
        results.push_back(result);
    }

    // the worst output edge; a tie goes to the longer path
    const PathResult* worst = &results.front();
    for (const PathResult& result : results)
        if (result.total > worst->total || (result.total == worst->total && result.tap > worst->tap))
            worst = &result;

    for (const PathResult& result : results)
        std::printf("rj_%s_ps = %.4f\n", result.name.c_str(), std::sqrt(result.total) * 1e12);
    std::printf("rj_ps = %.4f\n", std::sqrt(worst->total) * 1e12);
    std::printf("worst_tap = %d\n", worst->tap);
    for (const Source& source : worst->sources)
        std::printf("rj_%s_ps = %.4f\n", source.name.c_str(), std::sqrt(source.variance) * 1e12);
    if (!std::isnan(worst->biasOpenLoop))
        std::printf("rj_line_bias_open_loop_ps = %.4f\n", std::sqrt(worst->biasOpenLoop) * 1e12);
    if (loop) {
        std::printf("beta = %.5f\n", loop->beta);
        std::printf("lag_first_share = %.4f\n", loop->lag.firstShare);
        std::printf("lag_tau_ns = %.4f\n", -period / std::log(loop->lag.ratio) * 1e9);
        // peaking of the high-pass on a fine grid up to fref/2
        double peak = 0, peakAt = 0;
        for (int step = 0; step <= 2000; ++step) {
            double f = band.low * std::pow(nyquist / band.low, step / 2000.0);
            double gain = std::abs(loop->highPass(f));
            if (gain > peak) {
                peak = gain;
                peakAt = f;
            }
        }
        std::printf("highpass_peak = %.4f\n", peak);
        std::printf("highpass_peak_mhz = %.3f\n", peakAt / 1e6);
    }

    if (arguments.has("pn")) {
        std::ofstream out(arguments.text("pn"));
        if (!out)
            throw MeasError("cannot write " + arguments.text("pn"));
        out << "# phase noise at " << f0 << " Hz, dBc/Hz, worst edge (tap " << worst->tap << "), estimate\n# f_hz total";
        for (const Source& source : worst->sources)
            out << " " << source.name;
        out << "\n";
        char text[64];
        for (size_t index = 0; index < band.grid.size(); ++index) {
            double total = 0;
            for (const Source& source : worst->sources)
                total += source.density[index];
            std::snprintf(text, sizeof text, "%.6e %.2f", band.grid[index], decibels(total, f0));
            out << text;
            for (const Source& source : worst->sources) {
                std::snprintf(text, sizeof text, " %.2f", decibels(source.density[index], f0));
                out << text;
            }
            out << "\n";
        }
        if (!out)
            throw MeasError("cannot write " + arguments.text("pn"));
    }
    return 0;
}

}

int main(int argc, char** argv)
{
    if (argc < 2 || std::string(argv[1]) == "--help" || std::string(argv[1]) == "-h") {
        std::cout << helpText;
        return argc < 2 ? 2 : 0;
    }
    std::string command = argv[1];
    try {
        if (command == "plan")
            return plan(parseArguments(argc, argv, 2, {"paths", "vth", "tref", "edge", "kicks", "points", "hold", "stages"}));
        if (command == "kicks")
            return kicks(parseArguments(argc, argv, 2, {"plan", "snapshots", "shift", "kicks", "settled", "tref"}));
        if (command == "isf")
            return isf(parseArguments(argc, argv, 2, {"plan", "kicks", "vth", "tref"}));
        if (command == "combine")
            return combine(parseArguments(argc, argv, 2, {"plan", "isf", "snapshots", "vctrl", "tref", "f0", "band", "pn"}));
        std::cerr << "noisemeas: unknown command '" << command << "'\n";
        return 2;
    } catch (const FigureError& error) {
        std::cerr << "noisemeas: " << error.what() << "\n";
        return 1;
    } catch (const std::exception& error) {
        std::cerr << "noisemeas: " << error.what() << "\n";
        return 2;
    }
}
