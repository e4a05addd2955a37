#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# budget.py    mismatch budget from sensitivities and device sigmas
# ----------------------------------------------------------------------------
"""Usage: budget.py SIGMA_FILE SENSITIVITY_FILE [SENSITIVITY_FILE ...]

SIGMA_FILE is the output of sigma.py, each SENSITIVITY_FILE that of
sensitivity.py for one mode. Each group's share is its sensitivity (the
middle read time) times the device sigma, times the square root of the
number of devices in the detector that carry the same sensitivity."""

import math
import re
import sys

# group: (device sigma name, devices in the detector, factor on the sigma)
# The attenuator ratio moves with all three of its resistors, R1 being two
# units in series. A vref unit is one of 7 under the tap and 33 above it.
K = 0.175
COUNTS = {
    "attn_ratio":      ("attn_res", 2, math.sqrt(1.5)),
    "mux_lane":        ("mux_pass", 2, 1.0),
    "mux_group":       ("mux_pass", 2, 1.0),
    "lvc_pair_shared": ("lvc_pair_shared", 4, 1.0),
    "lvc_pair_degen":  ("lvc_pair_degen", 4, 1.0),
    "lvc_tail_shared": ("lvc_tail", 2, 1.0),
    "lvc_tail_split":  ("lvc_tail", 4, 1.0),
    "lvc_sink":        ("lvc_sink", 4, 1.0),
    "lvc_sink_res":    ("lvc_sink_res", 40, 1.0),
    "lvc_cascode":     ("lvc_cascode", 4, 1.0),
    "lvc_load":        ("lvc_load", 4, 1.0),
    "lvc_degen_res":   ("lvc_degen_res", 2, 1.0),
    "vref_divider":    ("vref_unit", 1, math.sqrt((1 - K) ** 2 / 7 + K ** 2 / 33) * 7 / (1 - K)),
    "pol_quad":        ("pol_quad", 4, 1.0),
    "pol_switch":      ("pol_switch", 2, 1.0),
    "pol_tail":        ("pol_tail", 2, 1.0),
    "pol_load":        ("pol_load", 4, 1.0),
    "tvc_pair_a":      ("tvc_pair", 2, 1.0),
    "tvc_pair_b":      ("tvc_pair", 2, 1.0),
    "tvc_tail":        ("tvc_tail", 2, 1.0),
    "tvc_load":        ("tvc_load", 2, 1.0),
    "latch_in":        ("latch_in", 2, 1.0),
    "latch_regen":     ("latch_regen", 2, 1.0),
    "latch_load":      ("latch_load", 2, 1.0),
    "bias_line_lvc":   ("bias_out", 2, 1.0),
    "bias_line_pol":   ("bias_out", 2, 1.0),
    "bias_line_tvc":   ("bias_out", 1, 1.0),
    "bias_line_clk":   ("bias_out", 1, 1.0),
    "bias_line_latch": ("bias_out", 1, 1.0),
    "lvc_diode":       ("lvc_diode", 2, 1.0),
    "pol_diode":       ("block_diode", 2, 1.0),
    "clk_pair":        ("clk_pair", 2, 1.0),
}


def read_sigma(path):
    sigma = {}
    for line in open(path):
        match = re.match(r"^(\S+)\s+device sigma\s+([0-9.]+)", line)
        if match:
            sigma[match.group(1)] = float(match.group(2))
    return sigma


def read_sensitivity(path):
    figures = {}
    for line in open(path):
        fields = line.split()
        if fields and fields[0] == "sensitivity":
            figures[fields[1]] = abs(float(fields[3]))
    # polarity A uses the quad of its mode, polarity B always the first
    if "pol_quad_x" in figures:
        figures["pol_quad"] = max(figures["pol_quad"], figures.pop("pol_quad_x"))
    return figures


def main():
    sigma = read_sigma(sys.argv[1])
    modes = [read_sensitivity(path) for path in sys.argv[2:]]
    if not sigma or not all(modes):
        sys.exit("budget: empty input")
    print("| Group | Devices | Device sigma | " +
          " | ".join("Sensitivity, mode %d | Share, mode %d (ps)" % (k, k) for k in range(len(modes))) + " |")
    totals = [0.0] * len(modes)
    for group, (device, count, factor) in COUNTS.items():
        if not all(group in mode for mode in modes):
            continue
        if device not in sigma:
            sys.exit("budget: no sigma for %s" % device)
        unit = "%" if group.endswith(("ratio", "load", "res", "divider")) else "mV"
        row = ["%s" % group, "%d" % count, "%.3f %s" % (sigma[device], unit)]
        for k, mode in enumerate(modes):
            share = mode[group] * sigma[device] * factor * math.sqrt(count)
            totals[k] += share ** 2
            row += ["%.3f ps/%s" % (mode[group], unit), "%.2f" % share]
        print("| " + " | ".join(row) + " |")
    print("| Root sum of squares | | | " +
          " | ".join("| %.2f" % math.sqrt(t) for t in totals) + " |")


if __name__ == "__main__":
    main()
