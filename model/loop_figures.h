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

struct Bandwidth {
    double decay = 0;  // r = e(n+1)/e(n) about the settled error
    double mhz = 0;
    double settled_error_ps = 0;
    double step_ps = 0;
    int fitted_cycles = 0;
};

// from lock in band, a small vctrl step that moves the error by step_ps
Bandwidth loop_bandwidth(const Tables& tables, int band, bool bypass, double step_ps = 15,
                         const LoopOptions& options = {});

struct ColdStart {
    bool locked = false;
    double lock_us = 0;
    bool cal_fail = false;
    int band = -1;
};

// reset, release, band search, lock; at most max_us of model time after the release
ColdStart cold_start(Loop& loop, double max_us);

struct RatioChanges {
    int changes = 0;
    int glitches = 0;
    int late_selects = 0;
    int unlocked_phases = 0;
};

// every ordered pair of ratios at each of phases controller clock offsets spread over a period
RatioChanges ratio_changes(const Tables& tables, int phases, double max_us, const LoopOptions& options = {});

struct Settling {
    double settle_ns = 0;
    double first_error_ps = 0;
    double settled_error_ps = 0;
    int pairs = 0;
};

// preset run as the transistor loop bench starts it
Settling preset_settling(const Tables& tables, int band, double vctrl, double run_us,
                         const LoopOptions& options = {});

}
