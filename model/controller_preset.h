#pragma once

class VerilatedContext;

namespace loop_model {

// Loads the controller's flops as the loop bench's wrapper does: manual band, x4, sequencer
// released and acquiring, lock counter short of its threshold, synchronisers holding clean
// readings. Must run before the model's first eval(), whose settle pass then brings the
// combinational logic in line with the loaded state.
void apply_controller_preset(VerilatedContext& context, int band);

extern const int preset_lock_shortfall;

}
