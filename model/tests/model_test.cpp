#include "loop_figures.h"
#include "loop_model.h"

#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <string>

using namespace loop_model;

namespace {

const double pi = 3.14159265358979323846;
const double period_ns = 6.25;

int failures = 0;

void expect_near(const char* what, double value, double expected, double tolerance)
{
    bool good = std::fabs(value - expected) <= tolerance;
    std::printf("%s %s = %.6g, expected %.6g within %.3g\n", good ? "ok  " : "FAIL", what, value, expected, tolerance);
    if (!good)
        ++failures;
}

void expect(const char* what, bool good)
{
    std::printf("%s %s\n", good ? "ok  " : "FAIL", what);
    if (!good)
        ++failures;
}

// -3 dB of beta z^-1 / (1 - (1 - beta) z^-1), from |H|^2 = 1/2
double first_order_mhz(double beta)
{
    double cosine = (1 + (1 - beta) * (1 - beta) - 2 * beta * beta) / (2 * (1 - beta));
    return std::acos(cosine) / (2 * pi * period_ns * 1e-3);
}

// amplitude of the loop's output phase for a unit sine on the reference, from the
// difference equations themselves
double driven_amplitude(double beta, double first_share, double decay, double mhz)
{
    double omega = 2 * pi * mhz * 1e-3 * period_ns;
    double vctrl = 0, previous_vctrl = 0, lag = 0, output = 0;
    double in_phase = 0, quadrature = 0;
    const int settle = 2000, cycles = 40000;
    for (int n = 0; n < settle + cycles; ++n) {
        lag = decay * lag + first_share * (vctrl - previous_vctrl);
        output = vctrl - lag;
        if (n >= settle) {
            in_phase += output * std::cos(omega * n);
            quadrature += output * std::sin(omega * n);
        }
        previous_vctrl = vctrl;
        vctrl += beta * (std::sin(omega * n) - output);
    }
    return 2 * std::hypot(in_phase, quadrature) / cycles;
}

void closed_loop_first_order()
{
    ClosedLoop loop = closed_loop(0.5, 0, 0.3);
    expect_near("beta 0.5, no lag: -3 dB MHz", loop.mhz, 18.40, 0.005);
    expect_near("beta 0.5, no lag: closed form", loop.mhz, first_order_mhz(0.5), 1e-6);
    expect_near("beta 0.5, no lag: peaking dB", loop.peaking_db, 0, 1e-6);
    expect_near("beta 0.2, no lag: -3 dB MHz", closed_loop(0.2, 0, 0.3).mhz, first_order_mhz(0.2), 1e-6);
}

void closed_loop_lag()
{
    double first_share = 0.65, decay = std::exp(-period_ns / 5.6), beta = 0.6;
    ClosedLoop loop = closed_loop(beta, first_share, decay);
    expect_near("-3 dB of the driven loop", driven_amplitude(beta, first_share, decay, loop.mhz), 1 / std::sqrt(2.0), 0.002);
    expect_near("peak of the driven loop", driven_amplitude(beta, first_share, decay, loop.peak_mhz),
                std::pow(10, loop.peaking_db / 20), 0.002);
    expect("peaking above 0.5 dB", loop.peaking_db > 0.5);
    expect("the lag raises the bandwidth", loop.mhz > first_order_mhz(beta));
    for (double offset : {-2.0, 2.0})
        expect("peak above its neighbours",
               driven_amplitude(beta, first_share, decay, loop.peak_mhz + offset) < std::pow(10, loop.peaking_db / 20));

    bool refused = false;
    try {
        closed_loop(2.5, first_share, decay);
    } catch (const FigureError&) {
        refused = true;
    }
    expect("an unstable loop is refused", refused);
}

// shoulders 0.15 fC/ps (steep side) and 0.10 fC/ps beside a 0.05 fC/ps centre
void shoulders(const std::string& cases)
{
    Tables tables = read_tables(cases + "/model_tt");
    tables.charge_on = ChargeTable::read(cases + "/model_shoulders.tbl");
    tables.charge_bypass = ChargeTable::read(cases + "/model_shoulders_mirrored.tbl");
    tables.bias = {0, 1};

    int band = table_band(tables, period_ns);
    double lock = *tables.line.lock_vctrl(band, period_ns);
    double k = -tables.line.slope_ns_per_v(band, lock);
    double shoulder_beta = k * 0.15 / tables.loop.cap_pf;
    double centre_beta = k * 0.05 / tables.loop.cap_pf;

    for (bool mirrored : {false, true}) {
        Bandwidth figure = loop_bandwidth(tables, band, mirrored);
        std::printf("%s table:\n", mirrored ? "mirrored" : "shoulder");
        expect_near("zero ps", figure.gain.zero_ps, mirrored ? 10 : -10, 1e-6);
        expect_near("steepest gain fC/ps", figure.gain.gain_fc_per_ps, 0.15, 1e-9);
        expect("steepest gain on the steep shoulder",
               mirrored ? figure.gain.phase_ps > 22 && figure.gain.phase_ps < 43 : figure.gain.phase_ps < -22 && figure.gain.phase_ps > -43);
        expect_near("beta", figure.beta, shoulder_beta, 1e-9);
        expect_near("-3 dB MHz", figure.loop.mhz, first_order_mhz(shoulder_beta), 1e-6);
        expect("not the centre's bandwidth", figure.loop.mhz > 2 * first_order_mhz(centre_beta));
    }

    // beyond 40 ps of the zero the steep shoulder is out of reach
    tables.charge_on = ChargeTable::read(cases + "/model_shoulders_far.tbl");
    expect_near("gain with the shoulder beyond 40 ps", loop_bandwidth(tables, band, false).gain.gain_fc_per_ps, 0.05, 1e-9);
}

// a vctrl step just before a launch, with the pump held
void lag_step(const std::string& cases)
{
    Tables tables = read_tables(cases + "/model_tt");
    tables.bias = {0.6, 5.0};
    double decay = std::exp(-period_ns / 5.0);
    int band = table_band(tables, period_ns);
    double lock = *tables.line.lock_vctrl(band, period_ns);

    Loop loop(tables);
    loop.preset_start(band, lock);
    loop.stick_pump(0, 1000);
    while (!loop.step().launched)
        ;
    expect_near("nothing left on the first edge after release", loop.last().line_vctrl, loop.vctrl(), 1e-12);
    loop.run(20);
    double before = loop.vctrl();
    const double step = 0.01;
    loop.set_vctrl(before + step);

    double after = before + step;
    const Cycle& first = loop.step();
    expect("an edge launched after the step", first.launched);
    expect_near("share left on the first edge", (after - first.line_vctrl) / step, 0.6, 1e-9);
    expect_near("its delay ns", first.launch_delay_ns, tables.line.delay_ns(band, first.line_vctrl), 1e-12);
    double missing = (first.launch_delay_ns - tables.line.delay_ns(band, after)) /
                     (tables.line.delay_ns(band, before) - tables.line.delay_ns(band, after));
    expect_near("share of the delay change left on the first edge", missing, 0.6, 0.01);
    const Cycle& second = loop.step();
    expect_near("share left on the second edge", (after - second.line_vctrl) / step, 0.6 * decay, 1e-9);
    const Cycle& third = loop.step();
    expect_near("share left on the third edge", (after - third.line_vctrl) / step, 0.6 * decay * decay, 1e-9);
}

// a lock run's transistor series against the model on that run's tables
double agreement_pct(const std::string& folder, double charge_scale)
{
    Tables tables = read_tables(folder, true);
    tables.charge_on = tables.charge_on.scaled(charge_scale);
    double mid = 0.5 * tables.loop.vdd_v;
    tables.comparators = ComparatorTable{{0, 1}, {mid, 1}, {tables.loop.vdd_v, 1}};
    PairSeries transistor = read_pair_series(folder + "/transistor_series.txt");

    FILE* file = std::fopen((folder + "/preset.txt").c_str(), "r");
    int band = -1;
    double vctrl = 0;
    bool read = file && std::fscanf(file, "band %d vctrl %lf", &band, &vctrl) == 2;
    if (file)
        std::fclose(file);
    if (!read)
        throw TableError(folder + "/preset.txt: no 'band B vctrl V' line");

    PairSeries model = preset_run(tables, band, vctrl + tables.loop.pullup_mv * 1e-3, 2);
    Agreement match = agreement(model, transistor);
    std::printf("%s, charge times %.2f: model_error_pct %.2f at pair %d\n", folder.c_str(), charge_scale, match.error_pct,
                match.worst_pair);
    return match.error_pct;
}

// On these tables the first pair, which no charge has reached yet, decides the figure.
void agreement_scaled(const std::string& cases)
{
    for (const char* corner : {"tt", "ss"})
        expect("reshaper charge times 1.5 fails the 20 % row", agreement_pct(cases + "/agreement_" + corner, 1.5) > 20);
}
}

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::fprintf(stderr, "usage: model_test CASE CASES_FOLDER\n");
        return 2;
    }
    std::string cases = argv[2];
    std::map<std::string, std::function<void()>> tests = {
        {"closed_loop_first_order", closed_loop_first_order},
        {"closed_loop_lag", closed_loop_lag},
        {"shoulders", [&] { shoulders(cases); }},
        {"lag_step", [&] { lag_step(cases); }},
        {"agreement_scaled", [&] { agreement_scaled(cases); }},
    };
    auto test = tests.find(argv[1]);
    if (test == tests.end()) {
        std::fprintf(stderr, "model_test: unknown case %s\n", argv[1]);
        return 2;
    }
    try {
        test->second();
    } catch (const std::exception& error) {
        std::fprintf(stderr, "model_test: %s\n", error.what());
        return 1;
    }
    return failures == 0 ? 0 : 1;
}
