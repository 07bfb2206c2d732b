#pragma once

#include <array>
#include <functional>
#include <limits>
#include <memory>
#include <optional>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

class Vedge_comb_ctrl;
class VerilatedContext;

namespace loop_model {

class TableError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Point {
    double x;
    double y;
};

// line.tbl: delay from ph0 to ph8 against vctrl, one curve a band
class LineTable {
public:
    static LineTable read(const std::string& path);

    bool has_band(int band) const;
    double lowest_vctrl(int band) const;
    double highest_vctrl(int band) const;

    // cubic Hermite in vctrl through the band's points, with the chords of the neighbours
    // as node slopes, extended with the end slope outside the grid
    double delay_ns(int band, double vctrl) const;
    double slope_ns_per_v(int band, double vctrl) const;
    const std::vector<Point>& points(int band) const { return curve(band); }

    // vctrl at which the delay equals period_ns, if the grid holds it
    std::optional<double> lock_vctrl(int band, double period_ns) const;

private:
    const std::vector<Point>& curve(int band) const;

    std::array<std::vector<Point>, 8> bands_;
};

// charge_on.tbl, charge_bypass.tbl: charge per cycle against phase error, a few vctrl rows
class ChargeTable {
public:
    static ChargeTable read(const std::string& path);

    double charge_fc(double vctrl, double phase_ps) const;
    std::vector<double> rows() const;
    // phase range of the row nearest vctrl
    std::pair<double, double> phase_range(double vctrl) const;
    ChargeTable scaled(double factor) const;

private:
    struct Row {
        double vctrl;
        std::vector<Point> curve;
    };
    std::vector<Row> rows_;
};

struct Comparator {
    double threshold_v = 0;
    int sense = 1;

    bool reads(double vrep) const { return sense > 0 ? vrep > threshold_v : vrep < threshold_v; }
};

struct ComparatorTable {
    Comparator low;
    Comparator mid;
    Comparator high;

    static ComparatorTable read(const std::string& path);
};

struct LoopConstants {
    double cap_pf = 0;
    double vdd_v = 0;
    double preset_v = 0;
    double preset_tau_ns = 0;
    double pullup_mv = 0;

    static LoopConstants read(const std::string& path);
};

// line_start.tbl: the time added to the settled delay of each of the first edges after
// release, mostly negative, since a line that has been idle runs its first edges fast
struct LineStart {
    std::vector<double> offset_ns;

    static LineStart read(const std::string& path);
};

// bias.tbl: the line's bias lines follow vctrl through a pole. first_share is the part of a
// vctrl step still missing from the first edge launched after it; the rest decays with tau_ns.
struct BiasLag {
    double first_share = 0;
    double tau_ns = 1;

    static BiasLag read(const std::string& path);
};

// retime.tbl: the select latches and the controller's select launch. The latches are
// transparent from window_open_ns to window_close_ns after the ph8 rising edge, and a
// select set up before the window reaches the taps select_delay_ns after ph8. The
// controller clock edge that launches sel lies clock_ns after a ph0 edge, and sel reaches
// the combiner launch_ns after that clock edge.
struct Retime {
    double select_delay_ns = 0.4;
    double window_open_ns = 0;
    double window_close_ns = 0;
    double clock_ns = 0.5;
    double launch_ns = 0;

    static Retime read(const std::string& path);
};

struct Tables {
    LineTable line;
    ChargeTable charge_on;
    std::optional<ChargeTable> charge_bypass;
    std::optional<ComparatorTable> comparators;
    LoopConstants loop;
    LineStart line_start;
    BiasLag bias;
    // not read for a preset run, which makes no ratio change
    Retime retime;
};

// output edges a reference cycle at a ratio code (0: x0.5 ... 3: x4)
int edges_per_cycle(int ratio);

// every table, or only line.tbl, charge_on.tbl, loop.tbl and bias.tbl for a preset run
Tables read_tables(const std::string& folder, bool preset_only = false);

struct LoopOptions {
    double period_ns = 6.25;
    double first_edge_ns = 0.5;
    // controller clock edge after every fourth reference edge; in lock ph8 sits within
    // the static phase error of the reference edge, so this is also the phase against ph8
    double clock_offset_ns = 0.5;
};

// one reference cycle, as step() leaves it
struct Cycle {
    long index = -1;
    double reference_ns = 0;

    // pair n: ph8 of edge n against ph0 of edge n+1, finished in this cycle
    bool compared = false;
    long pair = -1;
    double ph8_ns = 0;
    double error_ps = 0;

    // the edge launched at this cycle's reference edge, the vctrl its bias lines had
    // reached, and its delay from ph0 to ph8
    bool launched = false;
    double line_vctrl = 0;
    double launch_delay_ns = 0;

    // output edges of each launched edge whose tap 8 fired in this cycle, usually one
    std::vector<int> output_edges;
    long counted_edge = -1;
    // a select change that reached the taps after the next ph1 edge
    bool select_late = false;
    // a select change that reached the latches while they were transparent
    bool select_aperture = false;

    double vctrl = 0;
    int code = 0;
};

class Loop {
public:
    explicit Loop(const Tables& tables, const LoopOptions& options = {});
    ~Loop();
    Loop(const Loop&) = delete;
    Loop& operator=(const Loop&) = delete;

    // A new loop has vctrl at 0 and every controller flop at 0. A cold start holds
    // set_reset(true) over a few controller clocks first.
    void set_reset(bool asserted);
    // manual band, x4, sequencer released, lock counter short of its threshold, rst_n high,
    // startb seen high at release_ns; call before the first step()
    void preset_start(int band, double vctrl, double release_ns = 0.15);

    const Cycle& step();
    void run(long cycles);
    // steps until done() holds or max_cycles pass; true if done() held
    bool run_until(const std::function<bool(const Loop&)>& done, long max_cycles);

    // registers, through the controller's own port; write() steps to the clock edge that takes it
    void write(int address, int data);
    int read(int address);

    bool lock() const;
    bool cal_fail() const;
    bool startb() const;
    int band() const;
    int sel() const;  // bit k enables tap k (k = 1..7)
    bool bypass() const;
    bool comp_en() const;

    const LoopOptions& options() const { return options_; }
    double time_ns() const { return now_ns_; }
    double vctrl() const { return vctrl_; }
    double line_delay_ns() const;
    int code() const { return code_; }
    // the code that the controller read at its last clock edge
    int clock_code() const { return clock_code_; }
    const Cycle& last() const { return last_; }

    // disturbances for the logic testbench
    void set_line_scale(double scale) { line_scale_ = scale; }
    void set_charge_scale(double scale) { charge_scale_ = scale; }
    // a fixed charge every reference cycle in place of the detector's
    void stick_pump(double charge_fc, long cycles);
    // the reference edge that ends the next step() comes ps late, that edge alone
    void jump_reference(double ps);
    // forced comparator readings; -1 leaves that comparator to the table
    void force_comparators(int low, int mid, int high);
    // the controller reads this code in place of the sampler's for the next clock edges
    void force_code(int code, long clock_edges);
    void set_vctrl(double vctrl);

    // called after every controller clock edge, and at the end of every step()
    void on_clock(std::function<void(const Loop&)> observer) { observer_ = std::move(observer); }
    void on_step(std::function<void(const Cycle&)> observer) { step_observer_ = std::move(observer); }
    Vedge_comb_ctrl& controller() { return *controller_; }
    const Vedge_comb_ctrl& controller() const { return *controller_; }
    long clock_edges() const { return clock_edges_; }
    // last rising edge of the controller clock
    double clock_ns() const { return clock_ns_; }

private:
    static constexpr int taps = 8;

    struct Edge {
        long index;
        double launch_ns;
        double delay_ns;
        int fired = 0;
        int enabled = 0;

        double tap_time(int tap) const { return launch_ns + tap * delay_ns / taps; }
    };

    double reference_edge(long index) const;
    double clock_edge(long group) const;
    void advance_to(double time_ns);
    void reference_rise(long index);
    void reference_fall(long index);
    void clock_rise();
    void clock_fall();
    void window_open();
    void select_arrives();
    void fire_tap(Edge& edge);
    void compare(const Edge& feedback, double reference_ns);
    bool tap_high(int tap, double time_ns) const;
    void sample_code(double time_ns);
    void read_outputs();
    void eval();
    double limit(double vctrl) const;

    Tables tables_;
    LoopOptions options_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vedge_comb_ctrl> controller_;
    std::function<void(const Loop&)> observer_;
    std::function<void(const Cycle&)> step_observer_;
    bool evaluated_ = false;

    double now_ns_ = 0;
    long next_reference_ = 0;
    long clock_edges_ = 0;
    bool clock_high_ = false;
    double clock_ns_ = -1;
    double jump_ps_ = 0;
    long jump_edge_ = -1;

    double vctrl_ = 0;
    bool startb_ = false;
    int band_ = 0;
    int select_ = 0;
    bool bypass_ = false;
    bool comp_en_ = false;

    bool line_enable_ = false;
    double release_ns_ = -1;
    bool reference_enable_ = false;
    long first_edge_ = -1;
    std::vector<Edge> edges_;

    double lag_v_ = 0;
    double lag_vctrl_ = 0;
    double lag_ns_ = 0;

    std::array<int, 3> comparator_out_{};
    std::array<int, 3> comparator_force_{-1, -1, -1};
    int code_ = 0;
    int clock_code_ = 0;
    int code_force_ = 0;
    long code_force_edges_ = 0;

    // sel on its way from the controller, at the combiner's input, in the latches and at the taps
    int launched_select_ = 0;
    double arrival_ns_ = std::numeric_limits<double>::infinity();
    int visible_select_ = 0;
    int captured_select_ = 0;
    int active_select_ = 0;
    int pending_select_ = 0;
    double select_due_ns_ = std::numeric_limits<double>::infinity();
    double ph8_ns_ = 0;
    double open_ns_ = std::numeric_limits<double>::infinity();
    double close_ns_ = std::numeric_limits<double>::infinity();
    bool transparent_ = false;

    double line_scale_ = 1;
    double charge_scale_ = 1;
    double stuck_fc_ = 0;
    long stuck_cycles_ = 0;

    bool write_pending_ = false;
    int write_address_ = 0;
    int write_data_ = 0;

    Cycle last_;
    Cycle current_;
};

}
