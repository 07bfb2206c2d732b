#include "loop_model.h"

#include "controller_preset.h"

#include "Vedge_comb_ctrl.h"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <limits>

namespace loop_model {

namespace {

const double never = std::numeric_limits<double>::infinity();

}

int edges_per_cycle(int ratio)
{
    static const int edges[4] = {1, 2, 4, 8};
    if (ratio < 0 || ratio > 3)
        throw std::invalid_argument("ratio code must be 0 to 3");
    return edges[ratio];
}

Loop::Loop(const Tables& tables, const LoopOptions& options)
    : tables_(tables), options_(options), context_(std::make_unique<VerilatedContext>())
{
    context_->randReset(0);
    controller_ = std::make_unique<Vedge_comb_ctrl>(context_.get(), "TOP");
    controller_->clk = 0;
    controller_->rst_n = 1;
    controller_->reg_wr = 0;
    controller_->reg_addr = 0;
    controller_->reg_wdata = 0;
    controller_->vc_low = 0;
    controller_->vc_mid = 0;
    controller_->vc_high = 0;
    controller_->code = 0;
}

Loop::~Loop()
{
    // the Verilated destructor hangs when another loop's context is the thread's current one
    Verilated::threadContextp(context_.get());
    if (controller_)
        controller_->final();
}

void Loop::eval()
{
    evaluated_ = true;
    controller_->eval();
}

double Loop::reference_edge(long index) const
{
    double time = options_.first_edge_ns + index * options_.period_ns;
    if (index == jump_edge_)
        time += jump_ps_ * 1e-3;
    return time;
}

double Loop::limit(double vctrl) const { return std::clamp(vctrl, 0.0, tables_.loop.vdd_v); }

// while startb is low the preset PMOS pulls vctrl toward preset_v and no charge flows
void Loop::advance_to(double time_ns)
{
    if (time_ns <= now_ns_)
        return;
    if (!startb_) {
        const LoopConstants& loop = tables_.loop;
        vctrl_ = loop.preset_v + (vctrl_ - loop.preset_v) * std::exp(-(time_ns - now_ns_) / loop.preset_tau_ns);
    }
    now_ns_ = time_ns;
}

void Loop::read_outputs()
{
    bool startb = controller_->startb;
    if (startb_ && !startb) {
        line_enable_ = false;
        reference_enable_ = false;
        first_edge_ = -1;
        release_ns_ = -1;
    }
    if (!startb_ && startb)
        release_ns_ = now_ns_;
    startb_ = startb;
    band_ = controller_->band;
    select_ = (controller_->sel & 0x7f) << 1;
    if (select_ != launched_select_) {
        launched_select_ = select_;
        arrival_ns_ = now_ns_ + tables_.retime.launch_ns;
    }
    bypass_ = controller_->bypass;
    comp_en_ = controller_->comp_en;
}

bool Loop::lock() const { return controller_->lock; }
bool Loop::cal_fail() const { return controller_->cal_fail; }
bool Loop::startb() const { return startb_; }
int Loop::band() const { return band_; }
int Loop::sel() const { return select_; }
bool Loop::bypass() const { return bypass_; }
bool Loop::comp_en() const { return comp_en_; }

double Loop::line_delay_ns() const { return line_scale_ * tables_.line.delay_ns(band_, vctrl_); }

void Loop::set_reset(bool asserted)
{
    controller_->rst_n = asserted ? 0 : 1;
    eval();
    read_outputs();
}

void Loop::preset_start(int band, double vctrl, double release_ns)
{
    if (evaluated_)
        throw std::logic_error("preset_start() must come before anything else drives the controller");
    if (!tables_.line.has_band(band))
        throw TableError("line.tbl has no band " + std::to_string(band));
    apply_controller_preset(*context_, band);
    eval();
    read_outputs();
    if (!startb_ || band_ != band)
        throw std::runtime_error("the controller preset did not release the loop in band " + std::to_string(band));
    vctrl_ = limit(vctrl);
    captured_select_ = active_select_ = visible_select_ = launched_select_ = select_;
    arrival_ns_ = never;

    // the sampler and the comparator latches start from the readings of a loop in lock
    code_ = 0b1100;
    if (tables_.comparators) {
        const ComparatorTable& table = *tables_.comparators;
        comparator_out_ = {table.low.reads(vctrl_), table.mid.reads(vctrl_), table.high.reads(vctrl_)};
    }
    release_ns_ = release_ns;
    now_ns_ = release_ns;
}

void Loop::set_vctrl(double vctrl) { vctrl_ = limit(vctrl); }

void Loop::stick_pump(double charge_fc, long cycles)
{
    stuck_fc_ = charge_fc;
    stuck_cycles_ = cycles;
}

void Loop::jump_reference(double ps)
{
    jump_edge_ = next_reference_ + 1;
    jump_ps_ = ps;
}

void Loop::force_comparators(int low, int mid, int high) { comparator_force_ = {low, mid, high}; }

void Loop::force_code(int code, long clock_edges)
{
    code_force_ = code;
    code_force_edges_ = clock_edges;
}

bool Loop::tap_high(int tap, double time_ns) const
{
    for (const Edge& edge : edges_) {
        double rise = edge.tap_time(tap);
        if (rise <= time_ns && time_ns < rise + 0.5 * options_.period_ns)
            return true;
    }
    return false;
}

// code[3:0] = ph7, ph5, ph3, ph1
void Loop::sample_code(double time_ns)
{
    code_ = (tap_high(7, time_ns) << 3) | (tap_high(5, time_ns) << 2) | (tap_high(3, time_ns) << 1) |
            tap_high(1, time_ns);
}

void Loop::compare(const Edge& feedback, double reference_ns)
{
    double ph8_ns = feedback.tap_time(taps);
    double error_ps = (reference_ns - ph8_ns) * 1e3;

    // a pulse longer than a period holds the pump on for the whole cycle
    double period_ps = options_.period_ns * 1e3;
    double phase_ps = std::clamp(error_ps, -period_ps, period_ps);

    const ChargeTable* table = &tables_.charge_on;
    if (bypass_) {
        if (!tables_.charge_bypass)
            throw TableError("the controller bypasses the reshaper, and charge_bypass.tbl was not read");
        table = &*tables_.charge_bypass;
    }
    if (stuck_cycles_ == 0) {
        double charge = charge_scale_ * table->charge_fc(vctrl_, phase_ps);
        vctrl_ = limit(vctrl_ + charge / tables_.loop.cap_pf * 1e-3);
    }

    current_.compared = true;
    current_.pair = feedback.index;
    current_.ph8_ns = ph8_ns;
    current_.error_ps = error_ps;
}

void Loop::reference_rise(long index)
{
    double time = reference_edge(index);
    advance_to(time);

    if (stuck_cycles_ > 0) {
        vctrl_ = limit(vctrl_ + stuck_fc_ / tables_.loop.cap_pf * 1e-3);
        --stuck_cycles_;
    }

    if (!line_enable_)
        return;

    sample_code(time);

    // pairing by count: ph8 of edge n against ph0 of edge n+1
    if (reference_enable_ && !edges_.empty() && edges_.back().index == index - 1 && edges_.back().index >= first_edge_)
        compare(edges_.back(), time);

    // an idle line's bias lines sit at vctrl, so the lag starts empty
    if (first_edge_ < 0) {
        first_edge_ = index;
        lag_v_ = 0;
        lag_vctrl_ = vctrl_;
        lag_ns_ = time;
    }
    const BiasLag& bias = tables_.bias;
    lag_v_ = lag_v_ * std::exp(-(time - lag_ns_) / bias.tau_ns) + bias.first_share * (vctrl_ - lag_vctrl_);
    lag_vctrl_ = vctrl_;
    lag_ns_ = time;
    double line_vctrl = vctrl_ - lag_v_;

    double delay = line_scale_ * tables_.line.delay_ns(band_, line_vctrl);
    size_t ordinal = static_cast<size_t>(index - first_edge_);
    if (ordinal < tables_.line_start.offset_ns.size())
        delay += tables_.line_start.offset_ns[ordinal];
    // linear extension far below the grid can reach zero, which no line does
    delay = std::max(delay, 0.1);
    edges_.push_back({index, time, delay});
    current_.launched = true;
    current_.line_vctrl = line_vctrl;
    current_.launch_delay_ns = delay;
}

void Loop::reference_fall(long index)
{
    double time = reference_edge(index) + 0.5 * options_.period_ns;
    advance_to(time);

    if (line_enable_ && first_edge_ == index && !reference_enable_)
        reference_enable_ = true;
    if (startb_ && !line_enable_ && release_ns_ >= 0 && release_ns_ < time)
        line_enable_ = true;
}

void Loop::clock_rise()
{
    for (int which = 0; which < 3; ++which)
        if (comparator_force_[which] >= 0)
            comparator_out_[which] = comparator_force_[which];
    controller_->vc_low = comparator_out_[0];
    controller_->vc_mid = comparator_out_[1];
    controller_->vc_high = comparator_out_[2];
    clock_code_ = code_;
    if (code_force_edges_ > 0) {
        clock_code_ = code_force_;
        --code_force_edges_;
    }
    controller_->code = clock_code_;
    if (write_pending_) {
        controller_->reg_wr = 1;
        controller_->reg_addr = write_address_;
        controller_->reg_wdata = write_data_;
    }
    controller_->clk = 1;
    eval();
    if (write_pending_) {
        controller_->reg_wr = 0;
        write_pending_ = false;
        eval();
    }
    read_outputs();
    ++clock_edges_;
    if (observer_)
        observer_(*this);
}

// the comparators decide on the falling clock edge and hold their result while comp_en is low
void Loop::clock_fall()
{
    controller_->clk = 0;
    eval();
    read_outputs();
    if (!comp_en_)
        return;
    if (!tables_.comparators) {
        for (int which = 0; which < 3; ++which)
            if (comparator_force_[which] < 0)
                throw TableError("the comparators are read, and comparator.tbl was not read");
        return;
    }
    const ComparatorTable& table = *tables_.comparators;
    comparator_out_ = {table.low.reads(vctrl_), table.mid.reads(vctrl_), table.high.reads(vctrl_)};
}

double Loop::clock_edge(long group) const { return reference_edge(4 * group) + options_.clock_offset_ns; }

const Cycle& Loop::step()
{
    long index = next_reference_;
    double stop = reference_edge(index + 1);

    current_ = Cycle();
    current_.index = index;
    current_.reference_ns = reference_edge(index);

    if (!evaluated_) {
        eval();
        read_outputs();
    }
    reference_rise(index);

    bool fall_due = true;
    for (;;) {
        enum { none, fall, clock_up, clock_down, arrival, open, close, select, tap } kind = none;
        double time = stop;
        Edge* next_tap = nullptr;
        auto consider = [&](double candidate, decltype(kind) what) {
            if (candidate < time) {
                time = candidate;
                kind = what;
            }
        };

        if (fall_due)
            consider(reference_edge(index) + 0.5 * options_.period_ns, fall);
        // the divided clock falls two reference edges after it rose
        if (clock_high_)
            consider(reference_edge(4 * (clock_edges_ - 1) + 2) + options_.clock_offset_ns, clock_down);
        else
            consider(clock_edge(clock_edges_), clock_up);
        consider(arrival_ns_, arrival);
        consider(open_ns_, open);
        consider(close_ns_, close);
        consider(select_due_ns_, select);
        for (Edge& edge : edges_)
            if (edge.fired < taps && edge.tap_time(edge.fired + 1) < time) {
                next_tap = &edge;
                consider(edge.tap_time(edge.fired + 1), tap);
            }

        if (kind == none)
            break;
        advance_to(time);
        switch (kind) {
        case fall:
            fall_due = false;
            reference_fall(index);
            break;
        case clock_up:
            clock_high_ = true;
            clock_ns_ = time;
            clock_rise();
            break;
        case clock_down:
            clock_high_ = false;
            clock_fall();
            break;
        case arrival:
            select_arrives();
            break;
        case open:
            window_open();
            break;
        case close:
            transparent_ = false;
            close_ns_ = never;
            break;
        case select:
            active_select_ = pending_select_;
            select_due_ns_ = never;
            break;
        case tap:
            fire_tap(*next_tap);
            break;
        case none:
            break;
        }
    }
    advance_to(stop);

    double period = options_.period_ns;
    edges_.erase(std::remove_if(edges_.begin(), edges_.end(),
                                [&](const Edge& edge) {
                                    return edge.fired == taps && edge.tap_time(taps) + period < stop;
                                }),
                 edges_.end());

    ++next_reference_;
    current_.vctrl = vctrl_;
    current_.code = code_;
    last_ = current_;
    if (step_observer_)
        step_observer_(last_);
    return last_;
}

void Loop::fire_tap(Edge& edge)
{
    int tap = ++edge.fired;
    double time = edge.tap_time(tap);

    // a select change still on its way when ph1 rises can cut or add a pulse
    if (tap == 1 && select_due_ns_ < never)
        current_.select_late = true;

    bool enabled = tap == taps || (active_select_ >> tap & 1);
    if (enabled)
        ++edge.enabled;

    if (tap == taps) {
        ph8_ns_ = time;
        open_ns_ = time + tables_.retime.window_open_ns;
        close_ns_ = time + tables_.retime.window_close_ns;
        current_.output_edges.push_back(edge.enabled);
        current_.counted_edge = edge.index;
    }
}

// a select that arrived before the window is taken on this ph8 edge
void Loop::window_open()
{
    transparent_ = true;
    open_ns_ = never;
    if (visible_select_ != captured_select_) {
        captured_select_ = pending_select_ = visible_select_;
        select_due_ns_ = ph8_ns_ + tables_.retime.select_delay_ns;
    }
}

// A select that arrives while the latches are transparent passes straight through them,
// late and possibly while a tap pulse is already running, so it is flagged.
void Loop::select_arrives()
{
    visible_select_ = launched_select_;
    arrival_ns_ = never;
    if (transparent_ && visible_select_ != captured_select_) {
        const Retime& retime = tables_.retime;
        captured_select_ = pending_select_ = visible_select_;
        select_due_ns_ = now_ns_ + retime.select_delay_ns - retime.window_open_ns;
        current_.select_aperture = true;
    }
}

void Loop::run(long cycles)
{
    for (long cycle = 0; cycle < cycles; ++cycle)
        step();
}

bool Loop::run_until(const std::function<bool(const Loop&)>& done, long max_cycles)
{
    for (long cycle = 0; cycle < max_cycles; ++cycle) {
        step();
        if (done(*this))
            return true;
    }
    return false;
}

void Loop::write(int address, int data)
{
    write_pending_ = true;
    write_address_ = address;
    write_data_ = data;
    for (int cycle = 0; cycle < 8 && write_pending_; ++cycle)
        step();
    if (write_pending_)
        throw std::logic_error("the controller clock never took the register write");
}

int Loop::read(int address)
{
    controller_->reg_addr = address;
    eval();
    return controller_->reg_rdata;
}

}
