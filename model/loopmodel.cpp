#include "loop_figures.h"
#include "loop_model.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <iostream>
#include <optional>
#include <string>
#include <vector>

using namespace loop_model;

namespace {

const char* help_text = R"(usage: loopmodel --tables DIR [--corner NAME] [--preset-band B --preset-vctrl V [--preset-only]]

Runs the loop model with the Verilated controller on the block tables in DIR
(line.tbl, line_start.tbl, charge_on.tbl, charge_bypass.tbl, comparator.tbl,
loop.tbl, bias.tbl, retime.tbl) and prints "name = number" lines.

  --tables DIR        folder of the tables
  --corner NAME       corner name, for messages only
  --preset-band B     preset run in band B from vctrl V plus the table's pull-up:
  --preset-vctrl V    model_settle_ns, model_first_error_ps
  --preset-only       only the preset run; needs band B in line.tbl, and charge_on.tbl,
                      loop.tbl, bias.tbl and line_start.tbl
  --preset-us T       length of the preset run (default 2)
  --compare FILE      the transistor lock run's "# pair INDEX REF_NS ERROR_PS" lines
                      (loopmeas --series), compared pair by pair with the preset run:
                      model_error_pct, model_error_pair and the model's series
  --phases N          controller clock phases over a period for the ratio sweep
                      (default 16): ratio_glitch_phases
  --check-line FILE   line delays measured between the table's points ("band vctrl_v
                      delay_ns" lines): line_interp_error_ps, the worst interpolation error,
                      and with the cold start line_interp_search_ps, the worst where the
                      band search reads each band that it released
  --help

Exit status: 0 when every figure was made, 1 when a table is missing, garbled or
too short for the run, or a figure could not be made (its line is left out),
2 for a bad command line.
)";

struct Options {
    std::string tables;
    std::string corner;
    std::optional<int> preset_band;
    std::optional<double> preset_vctrl;
    bool preset_only = false;
    double preset_us = 2;
    int phases = 16;
    std::string check_line;
    std::string compare;
};

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

double parse_number(const std::string& text, const std::string& what)
{
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw UsageError("bad " + what + " '" + text + "'");
    return value;
}

Options parse_options(int argc, char** argv)
{
    Options options;
    for (int index = 1; index < argc; ++index) {
        std::string argument = argv[index];
        auto value = [&]() -> std::string {
            if (index + 1 >= argc)
                throw UsageError(argument + " needs a value");
            return argv[++index];
        };
        if (argument == "--tables")
            options.tables = value();
        else if (argument == "--corner")
            options.corner = value();
        else if (argument == "--preset-band") {
            double band = parse_number(value(), "band");
            if (band != std::floor(band))
                throw UsageError("--preset-band must be an integer");
            options.preset_band = static_cast<int>(band);
        } else if (argument == "--preset-vctrl")
            options.preset_vctrl = parse_number(value(), "vctrl");
        else if (argument == "--preset-only")
            options.preset_only = true;
        else if (argument == "--preset-us") {
            options.preset_us = parse_number(value(), "run length");
            if (options.preset_us <= 0)
                throw UsageError("--preset-us must be positive");
        } else if (argument == "--phases") {
            double phases = parse_number(value(), "phase count");
            if (phases < 8 || phases != std::floor(phases))
                throw UsageError("--phases must be a whole number of at least 8");
            options.phases = static_cast<int>(phases);
        } else if (argument == "--check-line")
            options.check_line = value();
        else if (argument == "--compare")
            options.compare = value();
        else
            throw UsageError("unknown argument '" + argument + "'");
    }
    if (options.tables.empty())
        throw UsageError("--tables is required");
    if (options.preset_band.has_value() != options.preset_vctrl.has_value())
        throw UsageError("--preset-band and --preset-vctrl go together");
    if (options.preset_only && !options.preset_band)
        throw UsageError("--preset-only needs --preset-band and --preset-vctrl");
    if (!options.compare.empty() && !options.preset_band)
        throw UsageError("--compare needs --preset-band and --preset-vctrl");
    return options;
}

// a slow band may end where the line drops pulses, but must reach below mid-supply,
// where the band search reads it, or past its own lock point
void check_band(const Tables& tables, int band)
{
    if (!tables.line.has_band(band))
        throw TableError("line.tbl has no band " + std::to_string(band));
    const double margin = 0.005;
    double vdd = tables.loop.vdd_v;
    double lowest = tables.line.lowest_vctrl(band);
    bool reaches_mid = lowest <= vdd / 2 + margin || tables.line.delay_ns(band, lowest) >= LoopOptions{}.period_ns;
    if (!reaches_mid || tables.line.highest_vctrl(band) < vdd - 0.2 - margin) {
        char message[200];
        std::snprintf(message, sizeof message, "line.tbl band %d covers %.3f to %.3f V, short of %.3f (or its lock point) to %.3f V", band,
                      tables.line.lowest_vctrl(band), tables.line.highest_vctrl(band), vdd / 2, vdd - 0.2);
        throw TableError(message);
    }
}

struct CheckPoint {
    int band;
    double vctrl;
    double delay_ns;
};

std::vector<CheckPoint> read_check_points(const LineTable& line, const std::string& path)
{
    FILE* file = std::fopen(path.c_str(), "r");
    if (!file)
        throw TableError(path + ": cannot open");
    std::vector<CheckPoint> points;
    char text[256];
    int number = 0;
    while (std::fgets(text, sizeof text, file)) {
        ++number;
        std::string content(text);
        if (content.find_first_not_of(" \t\r\n") == std::string::npos || content[content.find_first_not_of(" \t")] == '#')
            continue;
        CheckPoint point{-1, 0, 0};
        char extra = 0;
        if (std::sscanf(text, "%d %lf %lf %c", &point.band, &point.vctrl, &point.delay_ns, &extra) != 3 ||
            !line.has_band(point.band) || point.vctrl < line.lowest_vctrl(point.band) ||
            point.vctrl > line.highest_vctrl(point.band)) {
            std::fclose(file);
            throw TableError(path + ":" + std::to_string(number) + ": not a check point inside line.tbl");
        }
        points.push_back(point);
    }
    std::fclose(file);
    if (points.empty())
        throw TableError(path + ": no check point");
    return points;
}

double interp_error_ps(const LineTable& line, const CheckPoint& point)
{
    return std::fabs(line.delay_ns(point.band, point.vctrl) - point.delay_ns) * 1e3;
}

double line_interp_error_ps(const LineTable& line, const std::vector<CheckPoint>& points)
{
    double worst = 0;
    for (const CheckPoint& point : points)
        worst = std::max(worst, interp_error_ps(line, point));
    return worst;
}

// A trial band is read where vctrl comes to rest, at its lock point, or when vctrl passes
// the mid threshold on its way down, so every band that the cold start released needs a
// check point between the table's points around its lock point, or around the threshold
// when the band holds none.
double line_interp_search_ps(const Tables& tables, const std::vector<CheckPoint>& points,
                             const std::vector<int>& releases, double period_ns)
{
    if (releases.empty())
        throw FigureError("the cold start released no band");
    double worst = 0;
    std::vector<int> bands = releases;
    std::sort(bands.begin(), bands.end());
    bands.erase(std::unique(bands.begin(), bands.end()), bands.end());
    for (int band : bands) {
        const std::vector<Point>& grid = tables.line.points(band);
        std::optional<double> lock = tables.line.lock_vctrl(band, period_ns);
        double read = std::clamp(lock ? *lock : tables.comparators->mid.threshold_v, grid.front().x, grid.back().x);
        size_t upper = 1;
        while (upper + 1 < grid.size() && grid[upper].x < read)
            ++upper;
        double low = grid[upper - 1].x, high = grid[upper].x;
        // on a table point either neighbouring interval will do
        if (read == high && upper + 1 < grid.size())
            high = grid[upper + 1].x;
        if (read == low && upper >= 2)
            low = grid[upper - 2].x;

        bool covered = false;
        for (const CheckPoint& point : points)
            if (point.band == band && point.vctrl > low && point.vctrl < high) {
                covered = true;
                worst = std::max(worst, interp_error_ps(tables.line, point));
            }
        if (!covered) {
            char message[200];
            std::snprintf(message, sizeof message, "no check point in band %d between %.4f and %.4f V, around %s at %.4f V",
                          band, low, high, lock ? "its lock point" : "the mid threshold", read);
            throw FigureError(message);
        }
    }
    return worst;
}

void check_charge(const ChargeTable& table, const char* name)
{
    for (double row : table.rows()) {
        auto [low, high] = table.phase_range(row);
        if (low > -200 || high < 200) {
            char message[200];
            std::snprintf(message, sizeof message, "%s row at %.3f V covers %.0f to %.0f ps, short of -200 to 200 ps",
                          name, row, low, high);
            throw TableError(message);
        }
    }
}

const int cold_start_us = 60;

void print(const char* name, double value, int decimals)
{
    double rounded = std::round(value * std::pow(10, decimals)) / std::pow(10, decimals);
    std::printf("%s = %.*f\n", name, decimals, rounded == 0 ? 0.0 : rounded);
}

}

int main(int argc, char** argv)
{
    for (int index = 1; index < argc; ++index)
        if (std::string(argv[index]) == "--help" || std::string(argv[index]) == "-h") {
            std::fputs(help_text, stdout);
            return 0;
        }

    Options options;
    try {
        options = parse_options(argc, argv);
    } catch (const UsageError& error) {
        std::cerr << "loopmodel: " << error.what() << "\n";
        return 2;
    }
    std::string where = options.corner.empty() ? "" : " (" + options.corner + ")";

    Tables tables;
    LoopOptions loop_options;
    int band = -1;
    try {
        tables = read_tables(options.tables, options.preset_only);
        if (tables.line_start.offset_ns.empty())
            throw TableError(options.tables + "/line_start.tbl: missing");
        check_charge(tables.charge_on, "charge_on.tbl");
        if (options.preset_band) {
            // the preset run moves vctrl from the pulled-up start down to the lock point
            int preset_band = *options.preset_band;
            if (!tables.line.has_band(preset_band))
                throw TableError("line.tbl has no band " + std::to_string(preset_band));
            double vctrl = *options.preset_vctrl;
            double top = vctrl + tables.loop.pullup_mv * 1e-3;
            if (vctrl - 0.1 < tables.line.lowest_vctrl(preset_band) - 1e-6 ||
                top > tables.line.highest_vctrl(preset_band) + 1e-6)
                throw TableError("band " + std::to_string(preset_band) + " of line.tbl does not cover the preset run from " +
                                 std::to_string(top) + " V down to " + std::to_string(vctrl - 0.1) + " V");
        }
        if (!options.preset_only) {
            for (int each = 0; each < 8; ++each)
                check_band(tables, each);
            check_charge(*tables.charge_bypass, "charge_bypass.tbl");
            // the controller clock as the retime table measured it against ph0
            loop_options.clock_offset_ns = tables.retime.clock_ns;
            band = table_band(tables, loop_options.period_ns);
            if (band < 0)
                throw TableError("no band of line.tbl holds the period");
        }
    } catch (const TableError& error) {
        std::cerr << "loopmodel" << where << ": " << error.what() << "\n";
        return 1;
    }

    int failures = 0;
    auto attempt = [&](const char* group, const std::function<void()>& body) {
        try {
            body();
        } catch (const std::exception& error) {
            std::cerr << "loopmodel" << where << ": " << group << ": " << error.what() << "\n";
            ++failures;
        }
    };

    std::vector<CheckPoint> check_points;
    if (!options.check_line.empty())
        attempt("line check", [&] {
            check_points = read_check_points(tables.line, options.check_line);
            print("line_interp_error_ps", line_interp_error_ps(tables.line, check_points), 2);
        });

    if (!options.preset_only) {
        attempt("bandwidth", [&] {
            Bandwidth on = loop_bandwidth(tables, band, false, loop_options);
            Bandwidth bypassed = loop_bandwidth(tables, band, true, loop_options);
            for (const auto& [mode, figure] : {std::pair{"on", on}, std::pair{"bypass", bypassed}})
                std::printf("# bandwidth %s: band %d lock point %.4f V, K %.3f ns/V, C %.3f pF, zero %.2f ps, "
                            "steepest gain %.4f fC/ps at %.2f ps, lag %.3f with r %.4f\n",
                            mode, band, figure.lock_vctrl, figure.k_ns_per_v, figure.cap_pf, figure.gain.zero_ps,
                            figure.gain.gain_fc_per_ps, figure.gain.phase_ps, tables.bias.first_share, figure.decay);
            print("bandwidth_on_mhz", on.loop.mhz, 3);
            print("bandwidth_bypass_mhz", bypassed.loop.mhz, 3);
            print("bandwidth_mhz", std::max(on.loop.mhz, bypassed.loop.mhz), 3);
            print("peaking_on_db", on.loop.peaking_db, 3);
            print("peaking_bypass_db", bypassed.loop.peaking_db, 3);
            print("peaking_db", std::max(on.loop.peaking_db, bypassed.loop.peaking_db), 3);
            print("beta_on", on.beta, 4);
            print("beta_bypass", bypassed.beta, 4);
        });
        print("band_table", band, 0);

        attempt("lock", [&] {
            Loop loop(tables, loop_options);
            ColdStart start = cold_start(loop, cold_start_us);
            print("lock_reached", start.locked, 0);
            // a cold start that never locks reports the run length, a lower bound that fails the row
            if (start.locked)
                print("lock_us", start.lock_us, 3);
            else {
                std::printf("# lock_us: no lock within the %d us run, printed as the run length\n", cold_start_us);
                print("lock_us", cold_start_us, 3);
            }
            print("band_model", start.band, 0);
            print("cal_fail", start.cal_fail, 0);
            std::printf("# band search: released in band");
            for (int each : start.releases)
                std::printf(" %d", each);
            std::printf("\n");
            if (!options.check_line.empty())
                attempt("line check", [&] {
                    if (check_points.empty())
                        throw FigureError("no check point was read");
                    print("line_interp_search_ps",
                          line_interp_search_ps(tables, check_points, start.releases, loop_options.period_ns), 2);
                });
        });

        attempt("ratio", [&] {
            RatioChanges changes = ratio_run(tables, 60, loop_options);
            if (changes.unlocked_phases > 0)
                std::printf("# ratio changes: no lock at the controller clock phase\n");
            print("ratio_glitches", changes.glitches, 0);
            print("ratio_changes", changes.changes, 0);
            print("ratio_late_selects", changes.late_selects, 0);
            print("ratio_aperture_selects", changes.aperture_selects, 0);

            // the same changes with the controller clock at every phase against ph8
            RatioChanges sweep = ratio_changes(tables, options.phases, 60, loop_options);
            if (sweep.unlocked_phases > 0)
                std::printf("# ratio sweep: %d of %d clock phases ran without lock\n", sweep.unlocked_phases,
                            options.phases);
            print("ratio_glitch_phases", sweep.glitching_phases, 0);
            print("ratio_phases", options.phases, 0);
        });
    }

    if (options.preset_band) {
        double start = *options.preset_vctrl + tables.loop.pullup_mv * 1e-3;
        if (!tables.comparators) {
            // no comparator.tbl in a preset-only run: the readings only steer the lock flag, not printed here
            double mid = 0.5 * tables.loop.vdd_v;
            tables.comparators = ComparatorTable{{0, 1}, {mid, 1}, {tables.loop.vdd_v, 1}};
        }
        PairSeries series;
        attempt("preset", [&] {
            series = preset_run(tables, *options.preset_band, start, options.preset_us, loop_options);
            if (series.error_ps.empty())
                throw FigureError("the preset run compared no pair");
        });
        if (!series.error_ps.empty()) {
            attempt("settling", [&] { print("model_settle_ns", settling(series).settle_ns, 3); });
            print("model_first_error_ps", series.error_ps.front(), 2);
        }
        if (!options.compare.empty() && !series.error_ps.empty())
            attempt("agreement", [&] {
                Agreement match = agreement(series, read_pair_series(options.compare));
                print("transistor_first_error_ps", match.transistor_first_ps, 2);
                print("model_error_pct", match.error_pct, 2);
                print("model_error_pair", match.worst_pair, 0);
                for (size_t index = 0; index < series.error_ps.size(); ++index)
                    std::printf("# model_pair %zu %.6f %.4f\n", index, series.time_ns[index], series.error_ps[index]);
            });
    }

    return failures == 0 ? 0 : 1;
}
