#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

namespace {

struct Wave {
    std::string name;
    bool initialHigh = false;
    bool piecewise = false;
    std::vector<double> toggles;
    std::vector<std::pair<double, double>> points;
};

struct Run {
    std::vector<std::string> arguments;
    int status = 0;
    std::vector<std::vector<std::string>> checks;
};

struct Case {
    std::string name;
    std::string folder;
    double spanStart = 0;
    double spanStop = 0;
    double low = 0;
    double high = 1.8;
    double ramp = 20e-12;
    std::string plotName = "Transient Analysis";
    std::string flags = "real";
    long truncate = 0;
    std::string input;
    std::vector<std::string> ngspice;
    std::vector<Wave> waves;
    std::vector<Run> runs;
};

[[noreturn]] void fail(const std::string& message)
{
    throw std::runtime_error(message);
}

double number(const std::string& text)
{
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0')
        fail("cannot read '" + text + "' as a number");
    return value;
}

// "a,b,c" fills entries 0, 1, 2, and "K:v" jumps to entry K
std::vector<double> numberList(const std::string& text)
{
    std::vector<double> values;
    std::stringstream parts(text);
    std::string part;
    while (std::getline(parts, part, ',')) {
        size_t colon = part.find(':');
        if (colon != std::string::npos) {
            values.resize(std::lround(number(part.substr(0, colon))), 0.0);
            part = part.substr(colon + 1);
        }
        values.push_back(number(part));
    }
    return values;
}

std::string restOfLine(const std::string& line, const std::string& keyword)
{
    size_t at = line.find(keyword) + keyword.size();
    size_t first = line.find_first_not_of(" \t", at);
    return first == std::string::npos ? "" : line.substr(first);
}

Wave& waveNamed(Case& test, const std::string& name)
{
    for (Wave& wave : test.waves)
        if (wave.name == name)
            return wave;
    Wave wave;
    wave.name = name;
    test.waves.push_back(wave);
    return test.waves.back();
}

void addClock(Case& test, const std::vector<std::string>& words)
{
    std::map<std::string, std::string> keys;
    for (size_t index = 2; index < words.size(); ++index) {
        size_t equals = words[index].find('=');
        if (equals == std::string::npos)
            fail("clock: expected key=value, got '" + words[index] + "'");
        keys[words[index].substr(0, equals)] = words[index].substr(equals + 1);
    }
    for (const char* required : {"period", "count"})
        if (!keys.count(required))
            fail(std::string("clock: missing ") + required);

    double period = number(keys["period"]);
    double delay = keys.count("delay") ? number(keys["delay"]) : 0.0;
    long count = std::lround(number(keys["count"]));
    std::vector<double> widths = keys.count("width") ? numberList(keys["width"]) : std::vector<double>{period / 2};
    std::vector<double> shifts = keys.count("shift") ? numberList(keys["shift"]) : std::vector<double>{};
    std::vector<double> riseShifts = keys.count("rshift") ? numberList(keys["rshift"]) : std::vector<double>{};
    std::vector<double> fallShifts = keys.count("fshift") ? numberList(keys["fshift"]) : std::vector<double>{};
    std::vector<double> pattern = keys.count("pshift") ? numberList(keys["pshift"]) : std::vector<double>{0.0};

    auto entry = [](const std::vector<double>& list, long cycle) {
        return cycle < static_cast<long>(list.size()) ? list[cycle] : 0.0;
    };

    Wave& wave = waveNamed(test, words[1]);
    for (long cycle = 0; cycle < count; ++cycle) {
        double base = delay + cycle * period + entry(shifts, cycle) + pattern[cycle % pattern.size()];
        wave.toggles.push_back(base + entry(riseShifts, cycle));
        wave.toggles.push_back(base + widths[cycle % widths.size()] + entry(fallShifts, cycle));
    }
}

Case readCase(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        fail("cannot open case " + path);

    Case test;
    size_t slash = path.find_last_of('/');
    test.folder = slash == std::string::npos ? "." : path.substr(0, slash);
    std::string base = slash == std::string::npos ? path : path.substr(slash + 1);
    test.name = base.substr(0, base.find('.'));

    std::string line;
    while (std::getline(in, line)) {
        std::string clean = line.substr(0, line.find('#'));
        std::istringstream stream(clean);
        std::vector<std::string> words;
        for (std::string word; stream >> word;)
            words.push_back(word);
        if (words.empty())
            continue;
        const std::string& keyword = words[0];
        auto need = [&](size_t count) {
            if (words.size() < count)
                fail("'" + keyword + "' needs " + std::to_string(count - 1) + " values");
        };

        if (keyword == "span") {
            need(3);
            test.spanStart = number(words[1]);
            test.spanStop = number(words[2]);
        } else if (keyword == "levels") {
            need(3);
            test.low = number(words[1]);
            test.high = number(words[2]);
        } else if (keyword == "ramp") {
            need(2);
            test.ramp = number(words[1]);
        } else if (keyword == "clock") {
            need(2);
            addClock(test, words);
        } else if (keyword == "toggles") {
            need(3);
            Wave& wave = waveNamed(test, words[1]);
            for (size_t index = 2; index < words.size(); ++index)
                wave.toggles.push_back(number(words[index]));
        } else if (keyword == "drop") {
            need(4);
            Wave& wave = waveNamed(test, words[1]);
            double from = number(words[2]);
            double to = number(words[3]);
            wave.toggles.erase(std::remove_if(wave.toggles.begin(), wave.toggles.end(),
                                              [&](double t) { return t >= from && t <= to; }),
                               wave.toggles.end());
        } else if (keyword == "invert") {
            need(2);
            waveNamed(test, words[1]).initialHigh = true;
        } else if (keyword == "pwl") {
            need(4);
            Wave& wave = waveNamed(test, words[1]);
            wave.piecewise = true;
            for (size_t index = 2; index + 1 < words.size(); index += 2)
                wave.points.push_back({number(words[index]), number(words[index + 1])});
        } else if (keyword == "plotname") {
            test.plotName = restOfLine(clean, "plotname");
        } else if (keyword == "flags") {
            test.flags = restOfLine(clean, "flags");
        } else if (keyword == "truncate") {
            need(2);
            test.truncate = std::lround(number(words[1]));
        } else if (keyword == "input") {
            need(2);
            test.input = words[1];
        } else if (keyword == "ngspice") {
            need(3);
            test.ngspice = {words[1], words[2]};
        } else if (keyword == "run") {
            Run run;
            run.arguments.assign(words.begin() + 1, words.end());
            test.runs.push_back(run);
        } else if (keyword == "status" || keyword == "expect" || keyword == "absent" ||
                   keyword == "stderr" || keyword == "edges") {
            if (test.runs.empty())
                fail("'" + keyword + "' before any 'run'");
            if (keyword == "status") {
                need(2);
                test.runs.back().status = std::stoi(words[1]);
            } else if (keyword == "stderr") {
                test.runs.back().checks.push_back({"stderr", restOfLine(clean, "stderr")});
            } else {
                test.runs.back().checks.push_back(words);
            }
        } else {
            fail("unknown keyword '" + keyword + "'");
        }
    }
    if (test.runs.empty())
        fail("case has no 'run'");
    return test;
}

double level(const Case& test, const Wave& wave, size_t count)
{
    bool high = wave.initialHigh != (count % 2 == 1);
    return high ? test.high : test.low;
}

double valueAt(const Case& test, const Wave& wave, double time)
{
    if (wave.piecewise) {
        const auto& points = wave.points;
        if (time <= points.front().first)
            return points.front().second;
        for (size_t index = 1; index < points.size(); ++index)
            if (time <= points[index].first) {
                auto [time0, value0] = points[index - 1];
                auto [time1, value1] = points[index];
                return value0 + (value1 - value0) * (time - time0) / (time1 - time0);
            }
        return points.back().second;
    }

    double half = test.ramp / 2;
    auto done = std::upper_bound(wave.toggles.begin(), wave.toggles.end(), time - half);
    size_t completed = static_cast<size_t>(done - wave.toggles.begin());
    if (done != wave.toggles.end() && *done - half < time) {
        double fraction = (time - (*done - half)) / test.ramp;
        double before = level(test, wave, completed);
        double after = level(test, wave, completed + 1);
        return before + fraction * (after - before);
    }
    return level(test, wave, completed);
}

void appendDouble(std::string& bytes, double value)
{
    std::uint64_t bits;
    std::memcpy(&bits, &value, sizeof bits);
    for (int index = 0; index < 8; ++index)
        bytes.push_back(static_cast<char>((bits >> (8 * index)) & 0xff));
}

void writeRaw(Case& test, const std::string& path)
{
    // time grid on every ramp corner, so linear interpolation is exact
    std::vector<double> grid{test.spanStart, test.spanStop};
    for (Wave& wave : test.waves) {
        std::sort(wave.toggles.begin(), wave.toggles.end());
        for (size_t index = 1; index < wave.toggles.size(); ++index)
            if (wave.toggles[index] - wave.toggles[index - 1] < test.ramp)
                fail(wave.name + ": toggles closer than the ramp");
        for (double toggle : wave.toggles) {
            grid.push_back(toggle - test.ramp / 2);
            grid.push_back(toggle + test.ramp / 2);
        }
        for (auto [time, value] : wave.points)
            grid.push_back(time);
    }
    std::sort(grid.begin(), grid.end());
    grid.erase(std::unique(grid.begin(), grid.end(), [](double a, double b) { return b - a < 1e-18; }), grid.end());
    grid.erase(std::remove_if(grid.begin(), grid.end(),
                              [&](double t) { return t < test.spanStart || t > test.spanStop; }),
               grid.end());

    bool complex = test.flags.find("complex") != std::string::npos;
    std::ostringstream header;
    header << "Title: " << test.name << "\n"
           << "Date: none\n"
           << "Plotname: " << test.plotName << "\n"
           << "Flags: " << test.flags << "\n"
           << "No. Variables: " << test.waves.size() + 1 << "\n"
           << "No. Points: " << grid.size() << "\n"
           << "Variables:\n"
           << "\t0\ttime\ttime\n";
    for (size_t index = 0; index < test.waves.size(); ++index) {
        const std::string& name = test.waves[index].name;
        header << "\t" << index + 1 << "\t" << name << "\t" << (name.rfind("i(", 0) == 0 ? "current" : "voltage") << "\n";
    }
    header << "Binary:\n";

    // data, point by point
    std::string bytes = header.str();
    for (double time : grid) {
        appendDouble(bytes, time);
        if (complex)
            appendDouble(bytes, 0.0);
        for (const Wave& wave : test.waves) {
            appendDouble(bytes, valueAt(test, wave, time));
            if (complex)
                appendDouble(bytes, 0.0);
        }
    }
    if (test.truncate > 0)
        bytes.resize(bytes.size() - std::min<size_t>(bytes.size(), test.truncate));

    std::ofstream out(path, std::ios::binary);
    out << bytes;
    if (!out)
        fail("cannot write " + path);
}

int execute(const std::vector<std::string>& command, const std::string& folder,
            const std::string& outPath, const std::string& errPath)
{
    pid_t child = fork();
    if (child < 0)
        fail("fork failed");
    if (child == 0) {
        int out = open(outPath.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        int err = open(errPath.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (out < 0 || err < 0 || chdir(folder.c_str()) != 0)
            _exit(126);
        dup2(out, STDOUT_FILENO);
        dup2(err, STDERR_FILENO);
        std::vector<char*> argv;
        for (const std::string& word : command)
            argv.push_back(const_cast<char*>(word.c_str()));
        argv.push_back(nullptr);
        execvp(argv[0], argv.data());
        std::fprintf(stderr, "cannot run %s: %s\n", argv[0], std::strerror(errno));
        _exit(127);
    }
    int status = 0;
    waitpid(child, &status, 0);
    return WIFEXITED(status) ? WEXITSTATUS(status) : 128 + WTERMSIG(status);
}

std::string readText(const std::string& path)
{
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string absolute(const std::string& path)
{
    if (!path.empty() && path[0] == '/')
        return path;
    char buffer[4096];
    if (!getcwd(buffer, sizeof buffer))
        fail("getcwd failed");
    return std::string(buffer) + "/" + path;
}

int checkRun(const Run& run, int index, int status, const std::string& out, const std::string& err)
{
    int failures = 0;
    auto report = [&](bool ok, const std::string& what) {
        std::cout << (ok ? "  ok    " : "  FAIL  ") << "run " << index << ": " << what << "\n";
        if (!ok)
            ++failures;
    };

    report(status == run.status, "exit status " + std::to_string(status) + ", expected " + std::to_string(run.status));
    if (run.status != 0)
        report(err.find("loopmeas: ") != std::string::npos, "message on stderr");

    std::map<std::string, double> figures;
    std::vector<std::vector<std::string>> edgeLines;
    std::istringstream lines(out);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::vector<std::string> parts;
        for (std::string word; words >> word;)
            parts.push_back(word);
        if (!line.empty() && line[0] == '#') {
            if (parts.size() == 5 && parts[1] == "edge")
                edgeLines.push_back(parts);
            continue;
        }
        char* end = nullptr;
        bool valid = parts.size() == 3 && parts[1] == "=" && (std::strtod(parts[2].c_str(), &end), *end == '\0');
        report(valid, "stdout line '" + line + "' is a figure");
        if (valid)
            figures[parts[0]] = std::strtod(parts[2].c_str(), nullptr);
    }

    for (const std::vector<std::string>& check : run.checks) {
        const std::string& kind = check[0];
        if (kind == "expect") {
            if (check.size() != 4)
                fail("expect NAME VALUE TOLERANCE");
            double wanted = number(check[2]);
            double tolerance = number(check[3]);
            auto found = figures.find(check[1]);
            if (found == figures.end()) {
                report(false, check[1] + " missing, expected " + check[2]);
                continue;
            }
            std::ostringstream what;
            what.precision(12);
            what << check[1] << " = " << found->second << ", expected " << wanted << " +- " << tolerance;
            report(std::fabs(found->second - wanted) <= tolerance, what.str());
        } else if (kind == "absent") {
            report(!figures.count(check[1]), check[1] + " not printed");
        } else if (kind == "stderr") {
            report(err.find(check[1]) != std::string::npos, "stderr holds '" + check[1] + "'");
        } else if (kind == "edges") {
            if (check.size() < 4)
                fail("edges NAME rise|fall TOLERANCE TIMES...");
            double tolerance = number(check[3]);
            std::vector<double> found;
            for (const auto& parts : edgeLines)
                if (parts[2] == check[1] && parts[3] == check[2])
                    found.push_back(number(parts[4]));
            size_t wanted = check.size() - 4;
            report(found.size() == wanted, check[1] + " " + check[2] + ": " + std::to_string(found.size()) +
                                               " edges, expected " + std::to_string(wanted));
            for (size_t index = 0; index < std::min(found.size(), wanted); ++index) {
                double expected = number(check[4 + index]);
                std::ostringstream what;
                what.precision(15);
                what << check[1] << " " << check[2] << " " << index << " at " << found[index] << ", expected " << expected;
                report(std::fabs(found[index] - expected) <= tolerance, what.str());
            }
        }
    }
    return failures;
}

}

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::cerr << "usage: casecheck LOOPMEAS CASE WORKFOLDER\n";
        return 2;
    }
    try {
        std::string loopmeas = absolute(argv[1]);
        Case test = readCase(argv[2]);
        std::string work = absolute(argv[3]);
        std::string base = work + "/" + test.name;

        // input file
        std::string rawPath;
        if (!test.ngspice.empty()) {
            std::string deck = absolute(test.folder + "/" + test.ngspice[0]);
            rawPath = work + "/" + test.ngspice[1];
            // the deck appends its plots, so a file left from an earlier run must go
            std::remove(rawPath.c_str());
            int status = execute({"ngspice", "-b", deck}, work, base + ".ngspice.log", base + ".ngspice.err");
            if (status != 0)
                fail("ngspice failed (status " + std::to_string(status) + "), see " + base + ".ngspice.err");
        } else if (test.input == "missing") {
            rawPath = base + ".absent.raw";
            std::remove(rawPath.c_str());
        } else if (!test.input.empty()) {
            rawPath = absolute(test.folder + "/" + test.input);
        } else {
            rawPath = base + ".raw";
            writeRaw(test, rawPath);
        }

        // runs
        int failures = 0;
        for (size_t index = 0; index < test.runs.size(); ++index) {
            const Run& run = test.runs[index];
            std::vector<std::string> command{loopmeas, rawPath};
            command.insert(command.end(), run.arguments.begin(), run.arguments.end());
            std::string outPath = base + ".run" + std::to_string(index + 1) + ".out";
            std::string errPath = base + ".run" + std::to_string(index + 1) + ".err";
            int status = execute(command, work, outPath, errPath);
            std::string out = readText(outPath);
            std::string err = readText(errPath);
            std::cout << test.name << " run " << index + 1 << "\n" << out << err;
            failures += checkRun(run, static_cast<int>(index + 1), status, out, err);
        }
        std::cout << test.name << ": " << (failures == 0 ? "passed" : std::to_string(failures) + " failed checks") << "\n";
        return failures == 0 ? 0 : 1;
    } catch (const std::exception& error) {
        std::cerr << "casecheck: " << error.what() << "\n";
        return 2;
    }
}
