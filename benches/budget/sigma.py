#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sigma.py    kit mismatch sigma of each matched device, seeded
# ----------------------------------------------------------------------------
"""Each device is repeated COPIES times as a diode at its working current, with
the kit's mismatch switched on as the sample header does, and one operating
point is solved. The spread of the gate voltage (or of a resistor's value) is
the device sigma. Usage: sigma.py HEADER_RUN_SP OUT_DIR CELLS_DIR [DEVICE ...]"""

import math
import os
import re
import subprocess
import sys

COPIES = 200
SEED = 11

# name: (cell, instance, current in A at the working point)
DEVICES = {
    "lvc_pair_shared":   ("lvc", "xmpia", 32e-6),
    "lvc_pair_degen":    ("lvc", "xmpib", 63e-6),
    "lvc_tail":          ("lvc", "xmtb1", 63e-6),
    "lvc_sink":          ("lvc", "xmsp", 250e-6),
    "lvc_sink_res":      ("lvc", "xrsp0", 40e-6),
    "lvc_cascode":       ("lvc", "xmcp", 150e-6),
    "lvc_load":          ("lvc", "xrlp", 100e-6),
    "lvc_degen_res":     ("lvc", "xrdeg", 20e-6),
    "mux_pass":          ("tg_mux8", "xmn7", 20e-6),
    "attn_res":          ("attn", "xr2", 5e-6),
    "vref_unit":         ("bias", "xrlo00", 20e-6),
    "pol_quad":          ("polarity", "xmq1", 70e-6),
    "pol_switch":        ("polarity", "xmsd", 140e-6),
    "pol_tail":          ("polarity", "xmtail", 280e-6),
    "pol_load":          ("polarity", "xrlp", 140e-6),
    "tvc_pair":          ("tvc_amp", "xma1", 120e-6),
    "tvc_tail":          ("tvc_amp", "xmta", 240e-6),
    "tvc_load":          ("tvc_amp", "xrlp", 120e-6),
    "latch_in":          ("cml_latch", "xmin1", 40e-6),
    "latch_regen":       ("cml_latch", "xmrg1", 80e-6),
    "latch_load":        ("cml_latch", "xrmp", 80e-6),
    "bias_out":          ("bias", "xmo0", 40e-6),
    "lvc_diode":         ("lvc", "xmd", 40e-6),
    "block_diode":       ("polarity", "xmdio", 40e-6),
    "clk_pair":          ("clock_driver", "xmb1", 120e-6),
}

# working currents that follow the design, scaled from the tail sizes
SCALE_WITH_WIDTH = {"lvc_pair_shared": 8, "lvc_pair_degen": 16, "lvc_tail": 16, "lvc_sink": 50,
                    "lvc_cascode": 14}


def geometry(cells_dir, name):
    cell, instance, current = DEVICES[name]
    text = open(os.path.join(cells_dir, cell + ".spice")).read().replace("\n+", " ")
    line = next((l for l in text.splitlines() if l.split() and l.split()[0] == instance), None)
    if line is None:
        return None
    model = "n" if "nfet" in line else "p" if "pfet" in line else "r"
    value = {k: float(v) for k, v in re.findall(r"\b(w|l|nf)=([0-9.]+)", line)}
    if name in SCALE_WITH_WIDTH:
        current *= value["w"] / SCALE_WITH_WIDTH[name]
    return model, value["w"], value["l"], int(value.get("nf", 1)), current


def header(run_sp):
    lines = []
    for line in open(run_sp):
        if line.startswith(".include cells.spice"):
            break
        line = re.sub(r"MC_MM_SWITCH=0", "MC_MM_SWITCH=1", line)
        line = re.sub(r"seed=\d+", "seed=%d" % SEED, line)
        lines.append(line)
    return "".join(lines)


def device_lines(name, spec):
    kind, w, l, nf, current = spec
    out = []
    for k in range(COPIES):
        node = "%s_%d" % (name, k)
        if kind in ("n", "p"):
            area = w / nf * 0.29
            geometry = "w=%g l=%g nf=%d ad=%g as=%g pd=%g ps=%g" % (
                w, l, nf, area, area, 2 * w + 0.58, 2 * w + 0.58)
        if kind == "n":
            out.append("x%s %s %s 0 0 sky130_fd_pr__nfet_01v8 %s" % (node, node, node, geometry))
            out.append("i%s vsup %s %g" % (node, node, current))
        elif kind == "p":
            out.append("x%s %s %s vsup vsup sky130_fd_pr__pfet_01v8 %s" % (node, node, node, geometry))
            out.append("i%s %s 0 %g" % (node, node, current))
        else:
            out.append("x%s %s 0 0 sky130_fd_pr__res_high_po w=%g l=%g" % (node, node, w, l))
            out.append("i%s vsup %s %g" % (node, node, current))
    return out


def run(run_sp, out_dir, names, cells_dir):
    specs = {name: geometry(cells_dir, name) for name in names}
    os.makedirs(out_dir, exist_ok=True)
    deck = [header(run_sp), "vsup vsup 0 1.8"]
    for name in names:
        deck += device_lines(name, specs[name])
    deck += [".control", "op"]
    for name in names:
        for k in range(COPIES):
            deck.append("echo %s_%d $&v(%s_%d)" % (name, k, name, k))
    deck += [".endc", ".end", ""]
    path = os.path.join(out_dir, "sigma.sp")
    open(path, "w").write("\n".join(deck))
    spiceinit = os.path.join(os.path.dirname(run_sp), "..", "..", "..", "spice", ".spiceinit")
    if os.path.exists(spiceinit):
        open(os.path.join(out_dir, ".spiceinit"), "w").write(open(spiceinit).read())
    result = subprocess.run(["ngspice", "-b", "sigma.sp"], cwd=out_dir,
                            capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 2 and re.match(r"^[a-z_]+_\d+$", fields[0]):
            try:
                values.setdefault(fields[0].rsplit("_", 1)[0], []).append(float(fields[1]))
            except ValueError:
                pass
    if result.returncode != 0 or not values:
        sys.exit("sigma: ngspice failed in %s" % out_dir)
    figures = {}
    for name in names:
        data = values.get(name, [])
        if len(data) != COPIES:
            sys.exit("sigma: %s has %d of %d values" % (name, len(data), COPIES))
        kind = specs[name][0]
        if kind == "p":
            data = [1.8 - v for v in data]
        mean = sum(data) / len(data)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in data) / (len(data) - 1))
        if kind == "r":
            figures[name] = ("%", 100 * sigma / mean)
        else:
            figures[name] = ("mV", 1000 * sigma)
    return figures


def main():
    run_sp, out_dir, cells_dir = sys.argv[1], sys.argv[2], sys.argv[3]
    names = [name for name in sys.argv[4:] or list(DEVICES) if geometry(cells_dir, name)]
    for name, (unit, sigma) in run(run_sp, out_dir, names, cells_dir).items():
        kind, w, l, nf, current = geometry(cells_dir, name)
        print("%-18s device sigma %7.3f %s  pair sigma %7.3f %s  w=%g l=%g nf=%d at %.0f uA"
              % (name, sigma, unit, sigma * math.sqrt(2), unit, w, l, nf, current * 1e6))


if __name__ == "__main__":
    main()
