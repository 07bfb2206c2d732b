#pragma once

#include "loop_model.h"

namespace loop_model {

class FigureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// highest band whose lock point lies below vdd/2, as the line bench chooses; band 0 if none
// does but band 0 holds the period; -1 if not even band 0 does
int table_band(const Tables& tables, double period_ns);

// closed loop of the sampled loop with the bias lag, at gain beta a reference cycle
struct ClosedLoop {
    double mhz = 0;          // lowest frequency where |H| falls below 1/sqrt(2)
    double peaking_db = 0;   // largest |H| below half the reference
    double peak_mhz = 0;
};

// |H(f)| with A(z) = beta L(z) z^-1 / (1 - z^-1), L(z) = ((1 - a) + (a - r) z^-1) / (1 - r z^-1)
double closed_loop_gain(double beta, double first_share, double decay, double mhz, double period_ns = 6.25);
ClosedLoop closed_loop(double beta, double first_share, double decay, double period_ns = 6.25);

// the detector's zero at vctrl and its steepest small-signal gain within window_ps of it
struct SteepestGain {
    double zero_ps = 0;
    double phase_ps = 0;
    double gain_fc_per_ps = 0;
};

SteepestGain steepest_gain(const ChargeTable& table, double vctrl, double window_ps = 40);

struct Bandwidth {
    double lock_vctrl = 0;
    double k_ns_per_v = 0;
    double cap_pf = 0;
    SteepestGain gain;
    double beta = 0;
    double decay = 0;  // r of the bias lag over one period
    ClosedLoop loop;
};

// at the lock point of band, on the mode's charge table
Bandwidth loop_bandwidth(const Tables& tables, int band, bool bypass, const LoopOptions& options = {});

struct ColdStart {
    bool locked = false;
    double lock_us = 0;
    bool cal_fail = false;
    int band = -1;
    // band of every release, the search's trials first and the final band last
    std::vector<int> releases;
};

// reset, release, band search, lock; at most max_us of model time after the release
ColdStart cold_start(Loop& loop, double max_us);

struct RatioChanges {
    int changes = 0;
    int glitches = 0;
    int late_selects = 0;
    int aperture_selects = 0;
    int unlocked_phases = 0;
    int glitching_phases = 0;
};

// every ordered pair of ratios from one cold start at the options' controller clock offset
RatioChanges ratio_run(const Tables& tables, double max_us, const LoopOptions& options = {});

// the same at each of phases controller clock offsets spread over a period
RatioChanges ratio_changes(const Tables& tables, int phases, double max_us, const LoopOptions& options = {});

// compared pairs of a run, in order
struct PairSeries {
    std::vector<double> time_ns;
    std::vector<double> error_ps;
};

// preset run as the transistor loop bench starts it
PairSeries preset_run(const Tables& tables, int band, double vctrl, double run_us, const LoopOptions& options = {});

struct Settling {
    double settle_ns = 0;
    double first_error_ps = 0;
    double settled_error_ps = 0;
    int pairs = 0;
};

Settling settling(const PairSeries& series);

// the "# pair INDEX REF_NS ERROR_PS" lines of loopmeas --series
PairSeries read_pair_series(const std::string& path);

struct Agreement {
    double model_first_ps = 0;
    double transistor_first_ps = 0;
    double error_pct = 0;  // worst |model - transistor| over the first pairs, of |transistor pair 0|
    int worst_pair = -1;
};

Agreement agreement(const PairSeries& model, const PairSeries& transistor, int pairs = 10);

}
