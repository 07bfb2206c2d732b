#include "controller_preset.h"

#include "verilated.h"
#include "verilated_syms.h"

#include <cstdint>
#include <stdexcept>
#include <string>

namespace loop_model {

const int preset_lock_shortfall = 4;

namespace {

const int sequencer_acquire = 2;
const int ratio_x4 = 3;
const int lock_threshold = 64;

void load(VerilatedContext& context, const std::string& scope_name, const char* variable, uint64_t value)
{
    std::string full = "TOP.edge_comb_ctrl" + scope_name;
    const VerilatedScope* scope = context.scopeFind(full.c_str());
    if (!scope)
        throw std::runtime_error("controller preset: no scope " + full);
    VerilatedVar* var = scope->varFind(variable);
    if (!var)
        throw std::runtime_error("controller preset: no signal " + full + "." + variable);
    switch (var->vltype()) {
    case VLVT_UINT8:
        *static_cast<CData*>(var->datap()) = static_cast<CData>(value);
        break;
    case VLVT_UINT16:
        *static_cast<SData*>(var->datap()) = static_cast<SData>(value);
        break;
    case VLVT_UINT32:
        *static_cast<IData*>(var->datap()) = static_cast<IData>(value);
        break;
    case VLVT_UINT64:
        *static_cast<QData*>(var->datap()) = value;
        break;
    default:
        throw std::runtime_error("controller preset: " + full + "." + variable + " has an unexpected type");
    }
}

}

void apply_controller_preset(VerilatedContext& context, int band)
{
    load(context, ".reset_sync", "stage", 1);
    load(context, ".reset_sync", "rst_sync_n", 1);

    load(context, ".regs", "ratio", ratio_x4);
    load(context, ".regs", "sel", 0x7f);
    load(context, ".regs", "bypass", 0);
    load(context, ".regs", "band_manual", 1);
    load(context, ".regs", "manual_band", band);
    load(context, ".regs", "settle", 14);
    load(context, ".regs", "recal", 0);
    load(context, ".regs", "loss_of_lock", 0);

    load(context, ".sequencer", "state", sequencer_acquire);
    load(context, ".sequencer", "trial", 0);
    load(context, ".sequencer", "band", band);
    load(context, ".sequencer", "count", 0);
    load(context, ".sequencer", "startb", 1);
    load(context, ".sequencer", "comp_en", 1);
    load(context, ".sequencer", "cal_done", 0);
    load(context, ".sequencer", "cal_fail", 0);

    // {vc_low, vc_mid, vc_high} inside the window and below mid, code 1100
    load(context, ".comp_synchroniser", "stage", 0b100);
    load(context, ".comp_synchroniser", "out", 0b100);
    load(context, ".code_synchroniser", "stage", 0b1100);
    load(context, ".code_synchroniser", "out", 0b1100);

    load(context, ".lock_detect", "lock", 0);
    load(context, ".lock_detect", "clean_count", lock_threshold - preset_lock_shortfall);
    load(context, ".lock_detect", "wrong_count", 0);
    load(context, ".lock_detect", "check_count", 0);
}

}
