#include "loop_model.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>

namespace loop_model {

namespace {

struct Line {
    int number;
    std::vector<std::string> words;
};

class TableFile {
public:
    explicit TableFile(const std::string& path) : path_(path)
    {
        std::ifstream stream(path);
        if (!stream)
            throw TableError(path + ": cannot open");
        std::string text;
        int number = 0;
        while (std::getline(stream, text)) {
            ++number;
            std::istringstream split(text);
            Line line{number, {}};
            std::string word;
            while (split >> word)
                line.words.push_back(word);
            if (line.words.empty() || line.words.front()[0] == '#')
                continue;
            lines_.push_back(line);
        }
        if (stream.bad())
            throw TableError(path + ": read error");
        if (lines_.empty())
            throw TableError(path + ": no data lines");
    }

    const std::vector<Line>& lines() const { return lines_; }

    [[noreturn]] void fail(const Line& line, const std::string& message) const
    {
        throw TableError(path_ + ":" + std::to_string(line.number) + ": " + message);
    }

    void expect_columns(const Line& line, size_t count) const
    {
        if (line.words.size() != count)
            fail(line, "expected " + std::to_string(count) + " columns, found " +
                           std::to_string(line.words.size()));
    }

    double number(const Line& line, size_t column, const char* what) const
    {
        const std::string& word = line.words.at(column);
        char* end = nullptr;
        errno = 0;
        double value = std::strtod(word.c_str(), &end);
        if (end == word.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            fail(line, std::string("bad ") + what + " '" + word + "'");
        return value;
    }

    const std::string& path() const { return path_; }

private:
    std::string path_;
    std::vector<Line> lines_;
};

double interpolate(const std::vector<Point>& curve, double x)
{
    size_t upper = 1;
    while (upper + 1 < curve.size() && curve[upper].x < x)
        ++upper;
    const Point& a = curve[upper - 1];
    const Point& b = curve[upper];
    return a.y + (b.y - a.y) * (x - a.x) / (b.x - a.x);
}

double gradient(const std::vector<Point>& curve, double x)
{
    size_t upper = 1;
    while (upper + 1 < curve.size() && curve[upper].x < x)
        ++upper;
    const Point& a = curve[upper - 1];
    const Point& b = curve[upper];
    return (b.y - a.y) / (b.x - a.x);
}

// cubic hermite with the chord slopes of the neighbours, linear past the ends; the
// line's curve bends too much near the floor current for straight segments 50 mV apart
double node_slope(const std::vector<Point>& curve, size_t index)
{
    size_t last = curve.size() - 1;
    size_t before = index == 0 ? 0 : index - 1;
    size_t after = index == last ? last : index + 1;
    return (curve[after].y - curve[before].y) / (curve[after].x - curve[before].x);
}

double smooth(const std::vector<Point>& curve, double x, bool derivative)
{
    if (curve.size() < 3 || x <= curve.front().x || x >= curve.back().x)
        return derivative ? gradient(curve, x) : interpolate(curve, x);

    size_t upper = 1;
    while (curve[upper].x < x)
        ++upper;
    const Point& a = curve[upper - 1];
    const Point& b = curve[upper];
    double width = b.x - a.x;
    double t = (x - a.x) / width;
    double slope_a = node_slope(curve, upper - 1) * width;
    double slope_b = node_slope(curve, upper) * width;
    if (derivative)
        return ((6 * t * t - 6 * t) * a.y + (3 * t * t - 4 * t + 1) * slope_a + (-6 * t * t + 6 * t) * b.y +
                (3 * t * t - 2 * t) * slope_b) / width;
    return (2 * t * t * t - 3 * t * t + 1) * a.y + (t * t * t - 2 * t * t + t) * slope_a +
           (-2 * t * t * t + 3 * t * t) * b.y + (t * t * t - t * t) * slope_b;
}

}

LineTable LineTable::read(const std::string& path)
{
    TableFile file(path);
    LineTable table;
    int previous_band = -1;
    for (const Line& line : file.lines()) {
        file.expect_columns(line, 3);
        double band_value = file.number(line, 0, "band");
        double vctrl = file.number(line, 1, "vctrl_v");
        double delay = file.number(line, 2, "delay_ns");
        int band = static_cast<int>(std::lround(band_value));
        if (band_value != band || band < 0 || band > 7)
            file.fail(line, "band must be an integer from 0 to 7");
        if (delay <= 0)
            file.fail(line, "delay must be positive");
        if (band < previous_band)
            file.fail(line, "rows must be sorted by band");
        if (band != previous_band && !table.bands_[band].empty())
            file.fail(line, "band " + std::to_string(band) + " appears twice");
        std::vector<Point>& curve = table.bands_[band];
        if (!curve.empty() && vctrl <= curve.back().x)
            file.fail(line, "vctrl must rise within a band");
        curve.push_back({vctrl, delay});
        previous_band = band;
    }
    for (int band = 0; band < 8; ++band)
        if (table.bands_[band].size() == 1)
            throw TableError(path + ": band " + std::to_string(band) + " has a single point");
    return table;
}

bool LineTable::has_band(int band) const
{
    return band >= 0 && band < 8 && !bands_[band].empty();
}

const std::vector<Point>& LineTable::curve(int band) const
{
    if (!has_band(band))
        throw TableError("line.tbl has no band " + std::to_string(band));
    return bands_[band];
}

double LineTable::lowest_vctrl(int band) const { return curve(band).front().x; }

double LineTable::highest_vctrl(int band) const { return curve(band).back().x; }

double LineTable::delay_ns(int band, double vctrl) const { return smooth(curve(band), vctrl, false); }

double LineTable::slope_ns_per_v(int band, double vctrl) const { return smooth(curve(band), vctrl, true); }

std::optional<double> LineTable::lock_vctrl(int band, double period_ns) const
{
    const std::vector<Point>& points = curve(band);
    for (size_t index = 1; index < points.size(); ++index) {
        const Point& a = points[index - 1];
        const Point& b = points[index];
        if ((a.y - period_ns) * (b.y - period_ns) > 0 || a.y == b.y)
            continue;

        // bisection on the interpolated curve
        double low = a.x, high = b.x;
        for (int step = 0; step < 60; ++step) {
            double middle = (low + high) / 2;
            if ((delay_ns(band, middle) - period_ns) * (a.y - period_ns) > 0)
                low = middle;
            else
                high = middle;
        }
        return (low + high) / 2;
    }
    return std::nullopt;
}

ChargeTable ChargeTable::read(const std::string& path)
{
    TableFile file(path);
    ChargeTable table;
    for (const Line& line : file.lines()) {
        file.expect_columns(line, 3);
        double vctrl = file.number(line, 0, "vctrl_v");
        double phase = file.number(line, 1, "phase_ps");
        double charge = file.number(line, 2, "charge_fc");
        if (table.rows_.empty() || table.rows_.back().vctrl != vctrl) {
            for (const Row& row : table.rows_)
                if (row.vctrl == vctrl)
                    file.fail(line, "the lines of one vctrl row must be together");
            table.rows_.push_back({vctrl, {}});
        }
        std::vector<Point>& curve = table.rows_.back().curve;
        if (!curve.empty() && phase <= curve.back().x)
            file.fail(line, "phase must rise within a vctrl row");
        curve.push_back({phase, charge});
    }
    for (const Row& row : table.rows_)
        if (row.curve.size() < 2) {
            std::ostringstream message;
            message << path << ": the row at vctrl " << row.vctrl << " V has a single point";
            throw TableError(message.str());
        }
    std::sort(table.rows_.begin(), table.rows_.end(),
              [](const Row& a, const Row& b) { return a.vctrl < b.vctrl; });
    return table;
}

// Bilinear within the table. Beyond its phase range the end slope carries on, because the
// pump then integrates its current over a pulse as long as the error. Outside the outer
// vctrl rows the nearest row is used.
double ChargeTable::charge_fc(double vctrl, double phase_ps) const
{
    if (rows_.size() == 1 || vctrl <= rows_.front().vctrl)
        return interpolate(rows_.front().curve, phase_ps);
    if (vctrl >= rows_.back().vctrl)
        return interpolate(rows_.back().curve, phase_ps);
    size_t upper = 1;
    while (rows_[upper].vctrl < vctrl)
        ++upper;
    const Row& a = rows_[upper - 1];
    const Row& b = rows_[upper];
    double weight = (vctrl - a.vctrl) / (b.vctrl - a.vctrl);
    return (1 - weight) * interpolate(a.curve, phase_ps) + weight * interpolate(b.curve, phase_ps);
}

std::vector<double> ChargeTable::rows() const
{
    std::vector<double> levels;
    for (const Row& row : rows_)
        levels.push_back(row.vctrl);
    return levels;
}

std::pair<double, double> ChargeTable::phase_range(double vctrl) const
{
    const Row* nearest = &rows_.front();
    for (const Row& row : rows_)
        if (std::fabs(row.vctrl - vctrl) < std::fabs(nearest->vctrl - vctrl))
            nearest = &row;
    return {nearest->curve.front().x, nearest->curve.back().x};
}

ChargeTable ChargeTable::scaled(double factor) const
{
    ChargeTable table = *this;
    for (Row& row : table.rows_)
        for (Point& point : row.curve)
            point.y *= factor;
    return table;
}

ComparatorTable ComparatorTable::read(const std::string& path)
{
    TableFile file(path);
    ComparatorTable table;
    std::map<std::string, Comparator*> slots = {{"low", &table.low}, {"mid", &table.mid}, {"high", &table.high}};
    std::map<std::string, bool> seen;
    for (const Line& line : file.lines()) {
        file.expect_columns(line, 3);
        const std::string& name = line.words[0];
        auto slot = slots.find(name);
        if (slot == slots.end())
            file.fail(line, "unknown comparator '" + name + "'");
        if (seen[name])
            file.fail(line, "comparator '" + name + "' given twice");
        seen[name] = true;
        slot->second->threshold_v = file.number(line, 1, "threshold_v");
        double sense = file.number(line, 2, "sense");
        if (sense != 1 && sense != -1)
            file.fail(line, "sense must be 1 or -1");
        slot->second->sense = static_cast<int>(sense);
    }
    for (const auto& slot : slots)
        if (!seen[slot.first])
            throw TableError(path + ": no row for comparator '" + slot.first + "'");
    return table;
}

// key-value tables: every key once, none unknown, none missing
static void read_keys(TableFile& file, const std::string& path, const std::map<std::string, double*>& slots,
               const std::function<void(const Line&, const std::string&, double)>& check)
{
    std::map<std::string, bool> seen;
    for (const Line& line : file.lines()) {
        file.expect_columns(line, 2);
        const std::string& key = line.words[0];
        auto slot = slots.find(key);
        if (slot == slots.end())
            file.fail(line, "unknown key '" + key + "'");
        if (seen[key])
            file.fail(line, "key '" + key + "' given twice");
        seen[key] = true;
        *slot->second = file.number(line, 1, key.c_str());
        check(line, key, *slot->second);
    }
    for (const auto& slot : slots)
        if (!seen.count(slot.first))
            throw TableError(path + ": no line for '" + slot.first + "'");
}

LoopConstants LoopConstants::read(const std::string& path)
{
    TableFile file(path);
    LoopConstants constants;
    std::map<std::string, double*> slots = {{"cap_pf", &constants.cap_pf},
                                           {"vdd_v", &constants.vdd_v},
                                           {"preset_v", &constants.preset_v},
                                           {"preset_tau_ns", &constants.preset_tau_ns},
                                           {"pullup_mv", &constants.pullup_mv}};
    read_keys(file, path, slots, [&](const Line& line, const std::string& key, double value) {
        if (key != "pullup_mv" && value <= 0)
            file.fail(line, key + " must be positive");
    });
    if (constants.preset_v > constants.vdd_v)
        throw TableError(path + ": preset_v lies above vdd_v");
    return constants;
}

LineStart LineStart::read(const std::string& path)
{
    TableFile file(path);
    LineStart start;
    for (const Line& line : file.lines()) {
        file.expect_columns(line, 2);
        double edge = file.number(line, 0, "edge");
        if (edge != static_cast<double>(start.offset_ns.size() + 1))
            file.fail(line, "edges must count up from 1");
        start.offset_ns.push_back(file.number(line, 1, "offset_ns"));
    }
    if (start.offset_ns.empty())
        throw TableError(path + ": no edge");
    return start;
}

BiasLag BiasLag::read(const std::string& path)
{
    TableFile file(path);
    BiasLag bias;
    std::map<std::string, double*> slots = {{"first_share", &bias.first_share}, {"tau_ns", &bias.tau_ns}};
    read_keys(file, path, slots, [&](const Line& line, const std::string& key, double value) {
        if (key == "first_share" && (value < 0 || value > 1.5))
            file.fail(line, "first_share must lie from 0 to 1.5");
        if (key == "tau_ns" && value <= 0)
            file.fail(line, "tau_ns must be positive");
    });
    return bias;
}

Retime Retime::read(const std::string& path)
{
    TableFile file(path);
    Retime retime;
    std::map<std::string, double*> slots = {{"select_delay_ns", &retime.select_delay_ns},
                                           {"window_open_ns", &retime.window_open_ns},
                                           {"window_close_ns", &retime.window_close_ns},
                                           {"clock_ns", &retime.clock_ns},
                                           {"launch_ns", &retime.launch_ns}};
    read_keys(file, path, slots, [&](const Line& line, const std::string& key, double value) {
        if (value < 0)
            file.fail(line, key + " must not be negative");
    });
    if (retime.window_close_ns < retime.window_open_ns)
        throw TableError(path + ": window_close_ns lies before window_open_ns");
    if (retime.select_delay_ns < retime.window_open_ns)
        throw TableError(path + ": select_delay_ns lies before window_open_ns");
    return retime;
}

Tables read_tables(const std::string& folder, bool preset_only)
{
    auto in = [&](const char* name) { return folder + "/" + name; };
    Tables tables{LineTable::read(in("line.tbl")), ChargeTable::read(in("charge_on.tbl")), std::nullopt,
                  std::nullopt, LoopConstants::read(in("loop.tbl")), {}, BiasLag::read(in("bias.tbl")), {}};
    // a table set without a start table stands for a settled line
    if (std::ifstream(in("line_start.tbl")).good())
        tables.line_start = LineStart::read(in("line_start.tbl"));
    if (!preset_only) {
        tables.charge_bypass = ChargeTable::read(in("charge_bypass.tbl"));
        tables.comparators = ComparatorTable::read(in("comparator.tbl"));
        tables.retime = Retime::read(in("retime.tbl"));
    }
    return tables;
}

}
