#!/usr/bin/env python3
"""Write the logic bench's model tables, tests/cases/model_*, from schematic bench figures and the line's measured bias lag,
and line check points from the same line shape for the model's table tests."""

import math
import os
import sys

PERIOD_NS = 6.25

# Schematic figures of the signoff run on commit d0e0e20 (line, loop and pdcp benches) and the
# loop capacitor's corners. The pump current was taken at tt only and is used at every corner.
SHAPES = {
    "tt": dict(vdd=1.80, lock_band=3, lock_v=0.810, slope=4.87, step=0.12,
               pump_ua=29.0, cap_pf=1.82, gain=2.64, offset_ps=-23.9, first_error_ps=372),
    "ss": dict(vdd=1.71, lock_band=1, lock_v=0.695, slope=3.62, step=0.24,
               pump_ua=29.0, cap_pf=2.04, gain=3.35, offset_ps=-34.0, first_error_ps=268),
    "ff": dict(vdd=1.89, lock_band=7, lock_v=0.936, slope=4.80, step=0.10,
               pump_ua=29.0, cap_pf=1.61, gain=1.89, offset_ps=-17.1, first_error_ps=430),
}

# The line's bias lag: the share of a vctrl step still missing on the first edge launched
# after it, and the pole of the rest. Extracted-line figures of the bias_step bench (make
# bias-step), as the "Bias settling" table of the range and crossings document gives them.
BIAS = {
    "tt": dict(first_share=0.65, pole_mhz=23.8),
    "ss": dict(first_share=0.69, pole_mhz=22.9),
    "ff": dict(first_share=0.60, pole_mhz=29.4),
}

# comparator divider taps, as fractions of vdd
THRESHOLDS = (("low", 0.25), ("mid", 0.5), ("high", 0.714))

# The delay has the form (1 + alpha*band) * (a + A*exp(-vctrl/tau)). The constant part is
# this fraction of the delay at the lock point. With the lock point and slope held, 0.30
# fits the points of a signoff sim of the line bench at tt best, within 0.42 ns.
CONSTANT_FRACTION = 0.30

# the reshaper's gain holds over this many ps either side of the zero crossing
BOOST_HALF_WIDTH_PS = 100.0

# the start-up bench leaves vctrl 0.0 mV below the supply after 150 ns of preset from ground
PRESET_TAU_NS = 10.0
VCTRL_STEP = 0.025
CHECK_REACH = 0.05
PHASE_STEP_PS = 5
PHASE_SPAN_PS = 400


def line_shape(shape):
    band, v_lock, slope = shape["lock_band"], shape["lock_v"], shape["slope"]
    tau = (1 - CONSTANT_FRACTION) * PERIOD_NS / slope

    def make(alpha):
        base_at_lock = PERIOD_NS / (1 + alpha * band)
        constant = CONSTANT_FRACTION * base_at_lock
        amplitude = (1 - CONSTANT_FRACTION) * base_at_lock * math.exp(v_lock / tau)

        def delay(b, v):
            return (1 + alpha * b) * (constant + amplitude * math.exp(-v / tau))

        def lock_point(b):
            x = (PERIOD_NS / (1 + alpha * b) - constant) / amplitude
            return -tau * math.log(x) if x > 0 else None

        return delay, lock_point

    # largest step between adjacent lock points inside 0.4 to 1.4 V, as the line bench takes it
    def largest_step(alpha):
        _, lock_point = make(alpha)
        points = [lock_point(b) for b in range(8)]
        steps = [points[b + 1] - points[b] for b in range(7)
                 if points[b] is not None and points[b + 1] is not None
                 and 0.4 <= points[b] <= 1.4 and 0.4 <= points[b + 1] <= 1.4]
        return max(steps) if steps else 0.0

    low, high = 0.01, 0.5
    for _ in range(80):
        middle = (low + high) / 2
        if largest_step(middle) > shape["step"]:
            high = middle
        else:
            low = middle
    alpha = (low + high) / 2
    delay, lock_point = make(alpha)
    return delay, lock_point, alpha, tau


def charge_fc(shape, phase_ps, boosted):
    x = phase_ps - shape["offset_ps"]
    if boosted:
        inner = min(abs(x), BOOST_HALF_WIDTH_PS)
        outer = abs(x) - inner
        x = math.copysign(shape["gain"] * inner + outer, x)
    return -shape["pump_ua"] * x * 1e-3


def write_shape(name, shape, folder):
    os.makedirs(folder, exist_ok=True)
    delay, lock_point, alpha, tau = line_shape(shape)
    vdd = shape["vdd"]
    selected = max((b for b in range(8) if lock_point(b) is not None and lock_point(b) < vdd / 2), default=0)
    if selected != shape["lock_band"]:
        sys.exit(f"error: the {name} line shape selects band {selected}, not {shape['lock_band']}")
    origin = f"# tests/cases/make_model_tables.py at {name}: generated from schematic bench figures, not simulated"
    locks = " ".join("-" if lock_point(b) is None else f"{lock_point(b):.3f}" for b in range(8))

    steps = int(round(vdd / VCTRL_STEP))
    grid = [round(i * VCTRL_STEP, 4) for i in range(steps)] + [vdd]
    with open(os.path.join(folder, "line.tbl"), "w") as out:
        out.write(origin + "\n")
        out.write(f"# lock point {shape['lock_v']} V in band {shape['lock_band']}, slope {shape['slope']} ns/V there, "
                  f"largest band step {shape['step']} V\n")
        out.write(f"# delay = (1 + {alpha:.4f}*band) * (a + A*exp(-vctrl/{tau:.4f})), lock points by band: {locks}\n")
        out.write("# band vctrl_v delay_ns\n")
        for b in range(8):
            for v in grid:
                out.write(f"{b} {v:.3f} {delay(b, v):.5f}\n")

    # check points halfway between the rows, near every band's lock point and vdd/2
    with open(os.path.join(folder, "line_check.txt"), "w") as out:
        out.write(origin + "\n")
        out.write(f"# line_check.txt: halfway between the rows of line.tbl within {CHECK_REACH} V of each band's lock point or vdd/2\n")
        out.write("# band vctrl_v delay_ns\n")
        for b in range(8):
            centres = [vdd / 2] + ([lock_point(b)] if lock_point(b) is not None else [])
            for low, high in zip(grid, grid[1:]):
                v = (low + high) / 2
                if any(abs(v - centre) <= CHECK_REACH for centre in centres):
                    out.write(f"{b} {v:.4f} {delay(b, v):.5f}\n")

    phases = range(-PHASE_SPAN_PS, PHASE_SPAN_PS + 1, PHASE_STEP_PS)
    for mode, boosted in (("on", True), ("bypass", False)):
        with open(os.path.join(folder, f"charge_{mode}.tbl"), "w") as out:
            out.write(origin + "\n")
            out.write(f"# pump {shape['pump_ua']} uA, zero crossing {shape['offset_ps']} ps"
                      + (f", gain {shape['gain']} times bypassed within {BOOST_HALF_WIDTH_PS:.0f} ps of it" if boosted else "")
                      + ", same at every vctrl\n")
            out.write("# vctrl_v phase_ps charge_fc\n")
            for v in (0.4, shape["lock_v"], 1.4):
                for p in phases:
                    out.write(f"{v:.3f} {p} {charge_fc(shape, p, boosted):.4f}\n")

    with open(os.path.join(folder, "comparator.tbl"), "w") as out:
        out.write(origin + "\n")
        out.write("# name threshold_v sense\n")
        for label, fraction in THRESHOLDS:
            out.write(f"{label} {fraction * vdd:.4f} 1\n")

    # the preset pull-up gives the loop bench's first phase error through the slope
    pullup_mv = shape["first_error_ps"] / shape["slope"]
    with open(os.path.join(folder, "loop.tbl"), "w") as out:
        out.write(origin + "\n")
        out.write(f"# pullup_mv is the loop bench's first phase error {shape['first_error_ps']} ps over the slope\n")
        out.write(f"cap_pf {shape['cap_pf']}\n")
        out.write(f"vdd_v {vdd}\n")
        out.write(f"preset_v {vdd}\n")
        out.write(f"preset_tau_ns {PRESET_TAU_NS}\n")
        out.write(f"pullup_mv {pullup_mv:.1f}\n")

    with open(os.path.join(folder, "line_start.tbl"), "w") as out:
        out.write(origin + "\n")
        out.write("# a settled line: the first edges after release take the table's delay\n")
        out.write("# edge offset_ns\n")
        out.write("1 0\n")


def write_bias(name, folder):
    bias = BIAS[name]
    tau_ns = 1e3 / (2 * math.pi * bias["pole_mhz"])
    with open(os.path.join(folder, "bias.tbl"), "w") as out:
        out.write(f"# tests/cases/make_model_tables.py at {name}: from the bias_step bench on the extracted line, not simulated here\n")
        out.write(f"# tau_ns is 1 / (2 pi {bias['pole_mhz']} MHz)\n")
        out.write(f"first_share {bias['first_share']}\n")
        out.write(f"tau_ns {tau_ns:.3f}\n")


def write_retime(name, folder):
    with open(os.path.join(folder, "retime.tbl"), "w") as out:
        out.write(f"# tests/cases/make_model_tables.py at {name}: no latch aperture and the select taken 0.4 ns after ph8,\n")
        out.write("# so the logic bench tests the controller's selects alone\n")
        out.write("select_delay_ns 0.4\n")
        out.write("window_open_ns 0\n")
        out.write("window_close_ns 0\n")
        out.write("clock_ns 0.5\n")
        out.write("launch_ns 0\n")


def main():
    here = os.path.dirname(os.path.abspath(__file__))
    for name, shape in SHAPES.items():
        write_shape(name, shape, os.path.join(here, f"model_{name}"))
        write_bias(name, os.path.join(here, f"model_{name}"))
        write_retime(name, os.path.join(here, f"model_{name}"))


if __name__ == "__main__":
    main()
