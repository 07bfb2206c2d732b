#!/usr/bin/env python3
# Known answers of the noise_loop, noise_bias and noise_tap7 cases, from a cycle-by-cycle run of
# the loop with the line's lag (no transfer function), for white sources with the cases' inputs.
# Run: python3 tests/cases/noise_reference.py
import math

period = 6.25e-9
nyquist = 0.5 / period
band_low = 1e4
cells = 8
beta = 2e-9 * 1e-4 / 2e-12
share_first, ratio = 0.4, 0.5
slope_per_charge = 2e-9 / 2e-12


def response(tap, cell=0.0, on_path=True, input_cell=0.0, charge=0.0, bias_cells=0.0, bias_input=0.0, cycles=4000):
    """Output edges of tap after one unit of each source on edge 0: a cell's delay error,
    an input-stage error, charge into vctrl after edge 0, or a bias error of the cells and of
    the input cell."""
    start = -1
    vctrl = 0.0  # the cells' delay that vctrl asks for, s
    missing = 0.0  # the part the lag still holds back
    edges = []

    def inputs(n):
        return input_cell + bias_input if n == 0 else 0.0

    for n in range(start, cycles):
        correction = vctrl - missing
        cells_error = (cell + bias_cells) if n == 0 else 0.0
        own = 0.0
        if n == 0:
            own = input_cell + bias_input + (cell if on_path else 0.0) + bias_cells * tap / cells
        if n >= 0:
            edges.append(own + (tap + 1) / cells * correction)
        # detector: ph8 of edge n against ph0 of edge n + 1
        error = inputs(n) - inputs(n + 1) + cells_error + correction
        step = -beta * error + (slope_per_charge * charge if n == 0 else 0.0)
        vctrl += step
        missing = ratio * missing + share_first * step
    return edges


def in_band(edges, variance):
    # variance of a white sequence over 0 to fref/2, less the 0 to 10 kHz part at the DC gain
    power = sum(h * h for h in edges)
    dc = sum(edges)
    return variance * (power - dc * dc * band_low / nyquist)


def ps(value):
    return math.sqrt(value) * 1e12


node = 0.5 * 1e-22 * 1e4 ** 2 * 1e-9  # a node of 1e-22 A^2/Hz through 10 ps/fC for 1 ns, s^2
pump = 1e-22 * 2e-10 / nyquist / 2 * nyquist  # charge a cycle, C^2

print("noise_loop")
pump_loop = in_band(response(8, charge=1.0), pump)
line_loop = in_band(response(8, cell=1.0), node)
print("  rj_vctrl_pump_ps %.5f" % ps(pump_loop))
print("  rj_line_ps %.5f" % ps(line_loop))
print("  rj_ps %.5f" % ps(pump_loop + line_loop))
peak = max(abs(1 / (1 + beta * ((1 - share_first) + (share_first - ratio) * z) / (1 - ratio * z) * z / (1 - z)))
           for z in (complex(math.cos(-2 * math.pi * f * period), math.sin(-2 * math.pi * f * period))
                     for f in (band_low * (nyquist / band_low) ** (k / 4000) for k in range(4001))))
print("  highpass_peak %.4f" % peak)

print("noise_bias")
# vbn 5e-8 V/sqrt(Hz) and vbn_end half of it in phase, white to 1 GHz, so a sample holds S 1e9
bias = (5e-8) ** 2 * 1e9
per_volt, per_volt_input, follow = 2e-9, 2e-9 / cells, 0.5
bias_loop = in_band(response(8, bias_cells=per_volt, bias_input=per_volt_input * follow), bias)
apart = in_band(response(8, bias_cells=per_volt), bias) + in_band(response(8, bias_input=per_volt_input * follow), bias)
print("  rj_line_bias_ps %.5f" % ps(bias_loop))
print("  (independent lines would give %.5f)" % ps(apart))
print("  rj_line_bias_open_loop_ps %.5f" % ps(bias * (per_volt + per_volt_input * follow) ** 2 * (1 - band_low / nyquist)))

print("noise_tap7")
for tap in (8, 7):
    input_part = in_band(response(tap, input_cell=1.0), node)
    cell_part = tap * in_band(response(tap, cell=1.0), node) + (cells - tap) * in_band(response(tap, cell=1.0, on_path=False), node)
    tail = node * (1 - band_low / nyquist) * (4 if tap == 7 else 1)
    print("  tap %d: rj_input_ps %.5f rj_line_ps %.5f rj_combiner_ps %.5f rj_tap%d_ps %.5f" %
          (tap, ps(input_part), ps(cell_part), ps(tail), tap, ps(input_part + cell_part + tail)))
