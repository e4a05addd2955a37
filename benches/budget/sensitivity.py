#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sensitivity.py    flip point shift per unit of device mismatch
# ----------------------------------------------------------------------------
"""Builds a probe copy of the detector netlist with a DC source in series with
one gate (or one resistor made longer), and reads how far the flip point moves.

The deck is the offset bench's, cut to the read strobe. The strobe before it
is always taken at PRE_PS of skew, so the previous decision is fixed. The
master latch difference a short time after its clock edge grows from the
sampled input, so it is linear in small offsets; dividing its change by its
change for 1 ps of skew gives ps per mV (or per percent). Both signs of each
offset are run and averaged to remove the square term.

Usage: sensitivity.py BASE_RUN_DIR OUT_DIR SKEW0_PS|auto FLIP [GROUP ...]
BASE_RUN_DIR is a run folder of the offset bench (for its header and cells);
with auto, the readings are taken at the flip point that run found."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
PRE_PS = -30.0
READ_TIMES = ["5.44n", "5.47n", "5.50n"]
STOP = "5.55n"

# group: (hierarchical instance path of the device, kind, step)
# kind g: volts in series with the gate; r: fraction added to the length
GROUPS = {
    "attn_ratio":      ("xattn7.xr2", "r", 0.005),
    "mux_lane":        ("xmuxa.xmn7", "g", 1e-3),
    "mux_group":       ("xmuxa.xmng1", "g", 1e-3),
    "lvc_pair_shared": ("xlvca.xmpia", "g", 1e-3),
    "lvc_pair_degen":  ("xlvca.xmpib", "g", 1e-3),
    "lvc_tail_shared": ("xlvca.xmta", "g", 1e-3),
    "lvc_tail_split":  ("xlvca.xmtb1", "g", 1e-3),
    "lvc_sink":        ("xlvca.xmsp", "g", 1e-3),
    "lvc_sink_res":    ("xlvca.xrsp0", "r", 0.005),
    "lvc_cascode":     ("xlvca.xmcp", "g", 1e-3),
    "lvc_load":        ("xlvca.xrlp", "r", 0.005),
    "lvc_degen_res":   ("xlvca.xrdeg", "r", 0.005),
    "vref_divider":    ("xbias.xrlo00", "r", 0.005),
    "pol_quad":        ("xcore.xpola.xmq1", "g", 1e-3),
    "pol_quad_x":      ("xcore.xpola.xmq3", "g", 1e-3),
    "pol_switch":      ("xcore.xpola.xmsd", "g", 1e-3),
    "pol_tail":        ("xcore.xpola.xmtail", "g", 1e-3),
    "pol_load":        ("xcore.xpola.xrlp", "r", 0.005),
    "tvc_pair_a":      ("xcore.xtvc.xma1", "g", 1e-3),
    "tvc_pair_b":      ("xcore.xtvc.xmb1", "g", 1e-3),
    "tvc_tail":        ("xcore.xtvc.xmta", "g", 1e-3),
    "tvc_load":        ("xcore.xtvc.xrlp", "r", 0.005),
    "latch_in":        ("xcore.xlat.xmin1", "g", 1e-3),
    "latch_regen":     ("xcore.xlat.xmrg1", "g", 1e-3),
    "latch_load":      ("xcore.xlat.xrmp", "r", 0.005),
    "bias_line_lvc":   ("xbias.xmo0", "g", 1e-3),
    "bias_line_pol":   ("xbias.xmo2", "g", 1e-3),
    "bias_line_tvc":   ("xbias.xmo4", "g", 1e-3),
    "bias_line_clk":   ("xbias.xmo5", "g", 1e-3),
    "bias_line_latch": ("xbias.xmo7", "g", 1e-3),
    "lvc_diode":       ("xlvca.xmd", "g", 1e-3),
    "pol_diode":       ("xcore.xpola.xmdio", "g", 1e-3),
    "clk_pair":        ("xcore.xclk.xmb1", "g", 1e-3),
}


# under 0.2 ps each in the first budget, left out of a default run
MINOR = ["mux_lane", "mux_group", "lvc_tail_shared", "lvc_degen_res", "vref_divider", "pol_switch"]


def join_lines(text):
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def subckts(lines):
    blocks, name, body = {}, None, []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            name, body = fields[1], [line]
        elif name is not None:
            body.append(line)
            if fields and fields[0].lower() == ".ends":
                blocks[name] = body
                name = None
    return blocks


def cell_of(line):
    fields = [f for f in line.split() if "=" not in f]
    return fields[-1]


def probe_netlist(blocks, path, kind, value):
    """Copies of every subckt on the path, the last with its device changed."""
    names = path.split(".")
    chain, cell = [], "measureskew"
    for name in names[:-1]:
        line = next(l for l in blocks[cell] if l.split() and l.split()[0] == name)
        chain.append((cell, name))
        cell = cell_of(line)
    chain.append((cell, names[-1]))
    text = []
    for depth, (cell, instance) in enumerate(chain):
        body = []
        for line in blocks[cell]:
            fields = line.split()
            if fields and fields[0].lower() == ".subckt":
                fields[1] += "_probe"
                line = " ".join(fields)
            elif fields and fields[0] == instance:
                if depth < len(chain) - 1:
                    child = cell_of(line)
                    line = re.sub(r"\b%s\b" % re.escape(child), child + "_probe", line)
                elif kind == "g":
                    gate = fields[2]
                    fields[2] = "probe_gate"
                    line = " ".join(fields) + "\nvprobe probe_gate %s %.6g" % (gate, value)
                else:
                    length = float(re.search(r"\bl=([0-9.e+-]+)", line).group(1))
                    line = re.sub(r"\bl=[0-9.e+-]+", "l=%.6g" % (length * (1 + value)), line)
            body.append(line)
        text += body
    return "\n".join(text)


def dq_source(skew_ps, pre_ps):
    pre, now = pre_ps * 1e-12, skew_ps * 1e-12
    points = [(0, "{vdd/2}"), (1e-9 + pre, "{vdd/2}"), (1.1875e-9 + pre, "{dq_low}"),
              (2.5e-9 + pre, "{dq_low}"), (2.875e-9 + pre, "{dq_high}"),
              (3.75e-9 + pre, "{dq_high}"), (4.125e-9 + pre, "{dq_low}"),
              (5e-9 + now, "{dq_low}"), (5.375e-9 + now, "{dq_high}"),
              (6.25e-9 + now, "{dq_high}")]
    return "vdq7 s_dq7 0 pwl(" + " ".join("%.6g %s" % p for p in points) + ")"


def build(base, out_dir, tag, extra_cells, top_cell, skew_ps):
    run_sp = open(os.path.join(base, "run.sp")).read()
    head, rest = run_sp.split(".control", 1)
    tail = rest.split(".endc", 1)[1]
    head = re.sub(r"^vdq7 .*$", dq_source(skew_ps, PRE_PS), head, flags=re.M)
    head = re.sub(r"^xdut (.*) measureskew\s*$", r"xdut \1 " + top_cell, head, flags=re.M)
    head = re.sub(r"^\.tran .*$", ".tran 10p %s" % STOP, head, flags=re.M)
    head = re.sub(r"^\.save .*$", ".save v(xdut.xcore.xlat.mp) v(xdut.xcore.xlat.mn)", head, flags=re.M)
    head = head.replace(".include cells.spice", ".include cells.spice\n.include probe_%s.spice" % tag)
    control = [".control", "run", "let master = v(xdut.xcore.xlat.mp) - v(xdut.xcore.xlat.mn)"]
    for k, when in enumerate(READ_TIMES):
        control.append("meas tran m%d find master at=%s" % (k, when))
        control.append("echo probe_m%d $&m%d" % (k, k))
    control.append(".endc")
    open(os.path.join(out_dir, "probe_%s.spice" % tag), "w").write(extra_cells + "\n")
    deck = os.path.join(out_dir, "run_%s.sp" % tag)
    open(deck, "w").write(head + "\n".join(control) + tail)
    return deck


def simulate(out_dir, deck):
    result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=out_dir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    open(deck.replace(".sp", ".log"), "w").write(log)
    if "gmin stepping failed" in log and "source stepping failed" in log:
        print("failed %s: operating point" % deck, flush=True)
        return None
    values = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].startswith("probe_m"):
            values[int(fields[0][7:])] = float(fields[1])
    if result.returncode != 0 or len(values) != len(READ_TIMES):
        sys.exit("sensitivity: no reading from %s" % deck)
    return [values[k] for k in range(len(READ_TIMES))]


def main():
    base, out_dir, skew0, flip = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4]
    if skew0 == "auto":
        found = re.findall(r"^offset_ps = (\S+)", open(os.path.join(base, "run.log")).read(), re.M)
        if not found:
            sys.exit("sensitivity: no flip point in %s/run.log" % base)
        skew0 = found[-1]
    skew0 = float(skew0)
    names = sys.argv[5:] or [name for name in GROUPS if name not in MINOR]
    os.makedirs(out_dir, exist_ok=True)
    spiceinit = os.path.join(base, "..", "..", "..", "spice", ".spiceinit")
    open(os.path.join(out_dir, ".spiceinit"), "w").write(open(spiceinit).read())

    # current cells replace the base run's copies
    cells = open(os.path.join(base, "cells.spice")).read()
    blocks = subckts(join_lines(cells))
    for name in os.listdir(os.path.join(ROOT, "cells")):
        own = subckts(join_lines(open(os.path.join(ROOT, "cells", name)).read()))
        blocks.update(own)
    text = []
    for name, body in blocks.items():
        text += body
    open(os.path.join(out_dir, "cells.spice"), "w").write("\n".join(text) + "\n")
    run_sp = open(os.path.join(base, "run.sp")).read()
    run_sp = re.sub(r"^\.param flip=[0-9.]+", ".param flip=%s" % flip, run_sp, flags=re.M)
    # the deck's own skew_core and measureskew come from cells/
    run_sp = re.sub(r"^\.subckt skew_core.*?^\.ends skew_core\s*$", "", run_sp, flags=re.M | re.S)
    run_sp = re.sub(r"^\.subckt measureskew.*?^\.ends measureskew\s*$", "", run_sp, flags=re.M | re.S)
    os.makedirs(os.path.join(out_dir, "base"), exist_ok=True)
    open(os.path.join(out_dir, "base", "run.sp"), "w").write(run_sp)
    base = os.path.join(out_dir, "base")

    jobs = [("skew_lo", "", "measureskew", skew0 - 0.5),
            ("skew_hi", "", "measureskew", skew0 + 0.5)]
    for name in names:
        path, kind, step = GROUPS[name]
        for sign, label in ((1, "plus"), (-1, "minus")):
            extra = probe_netlist(blocks, path, kind, sign * step)
            jobs.append(("%s_%s" % (name, label), extra, "measureskew_probe", skew0))

    readings = {}
    for tag, extra, top, skew in jobs:
        deck = build(base, out_dir, tag, extra, top, skew)
        readings[tag] = simulate(out_dir, deck)
        if readings[tag] is None:
            continue
        print("reading %-26s %s" % (tag, " ".join("%9.5f" % v for v in readings[tag])), flush=True)

    if readings["skew_hi"] is None or readings["skew_lo"] is None:
        sys.exit("sensitivity: no slope reading")
    slope = [hi - lo for hi, lo in zip(readings["skew_hi"], readings["skew_lo"])]
    print("slope_v_per_ps %s" % " ".join("%.5f" % s for s in slope))
    for name in names:
        path, kind, step = GROUPS[name]
        unit = 1e-3 if kind == "g" else 0.01
        if readings.get(name + "_plus") is None or readings.get(name + "_minus") is None:
            print("sensitivity %-16s failed" % name)
            continue
        per_unit = []
        for k in range(len(READ_TIMES)):
            change = (readings[name + "_plus"][k] - readings[name + "_minus"][k]) / 2
            per_unit.append(-change / slope[k] * unit / step)
        print("sensitivity %-16s %s %s" % (name, " ".join("%8.3f" % s for s in per_unit),
                                            "ps/mV" if kind == "g" else "ps/%"))


if __name__ == "__main__":
    main()
