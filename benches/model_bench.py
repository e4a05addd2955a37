#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py    real-number model against the transistors
# ----------------------------------------------------------------------------

import os
import re
import resource
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

import skew_search
from skew_search import HISTORY_PS, PERIOD, RAMP, RunFailed

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "measureskew.sv"
TESTBENCH = ROOT / "benches" / "model_tb.sv"

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

WAKEUP_NS = 200                # front ends from power-down release
WAKEUP_STEP_PS = 250           # its transient step cap
RELEASE = 1e-9                 # pd falls here in the wake-up run
WARMUP_STROBES = 16            # front ends from the operating point, whose end state starts the conversion run
WARMUP_STEP_PS = 50            # its transient step cap
CORE_GUESS_PS = (0.6, 3.3)     # converter-output skew at the flip point in each mode, to centre the first run
FIRST_SPAN_PS = 1.5            # its test strobes stand this far either side of that centre
MASTER_LINEAR_MV = 100         # a run whose test strobes gave a larger master figure is repeated closer in
MASTER_AIM_MV = 50             # the repeated run's test strobes stand where the figure is about this
CLOSEST_SPAN_PS = 0.3
CONVERSION_RUNS = 3
STOP_AFTER = 1.75e-9           # the conversion run ends this long after its last DQS crossing
BIAS_BAND = 0.05               # bias line current within 5 % of its final value
VREF_BAND = 1e-3               # vref within 1 mV
FRONT_END_BAND_PS = 1.0        # front-end skew within 1 ps of its final value
MODEL_WINDOW_PS = 50.0         # model flip points are searched within this
MODEL_COARSE_PS = 0.5
MODEL_FINE_PS = 0.01
NOISE_PAIRS = 400              # history and test pairs of the model's noise check
RATE_SKEWS_PS = [index * 0.5 for index in range(-16, 17) if index]   # skews of the wrong-decision record
RATE_STROBES = 200             # strobes at each of them, one after another as in training
TRANSISTOR_TOLERANCE_PS = 0.1

PARAMETERS = ("DQ_RISE_DELAY_PS", "DQ_FALL_DELAY_PS", "DQS_RISE_DELAY_PS",
              "CORE_FLIP_IN_PHASE_AFTER_LEAD_PS", "CORE_FLIP_IN_PHASE_AFTER_LAG_PS",
              "CORE_FLIP_OUT_PHASE_AFTER_LEAD_PS", "CORE_FLIP_OUT_PHASE_AFTER_LAG_PS",
              "NOISE_SIGMA_PS", "WAKEUP_NS", "LATENCY_PS")


class WindowEdge(Exception):
    pass


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def run_spice(place, text):
    """Run one deck in its own folder; a failed operating point, an error or a missing file fails."""
    place.mkdir(parents=True, exist_ok=True)
    (place / "run.sp").write_text(text)
    before = cpu_seconds()
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (place / "run.log").write_text(log + f"\nCPU seconds of this run: {cpu_seconds() - before:.1f}\n")
    if done.returncode != 0:
        raise RunFailed(f"ngspice exited with {done.returncode} in {place}")
    skew_search.check_log(log)
    return log


def values(log, names):
    return skew_search.parse(log, names)


# ----------------------------------------------------------------------------
# Block runs: front ends, then front ends and core
# ----------------------------------------------------------------------------

FRONT_ENDS = """\
xattna  dq   adq  pd vdda vssa attn
xattnb  dqs  adqs pd vdda vssa attn
xmuxa   vssa vssa vssa vssa vssa vssa vssa adq  vdda vdda vdda mxa vdda vssa tg_mux8
xmuxb   adqs vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa mxb vdda vssa tg_mux8
xlvca   mxa  vref lap lan {line0} pd vdda vssa lvc
xlvcb   mxb  vref lbp lbn ib1 pd vdda vssa lvc
xbias   pd   ib0  ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vref bias_ok vdda vssa bias
cw_mxa  mxa  vssa 10f
cw_mxb  mxb  vssa 10f
cw_lap  lap  vssa 8f
cw_lan  lan  vssa 8f
cw_lbp  lbp  vssa 8f
cw_lbn  lbn  vssa 8f
cw_vref vref vssa 40f
cw_ib0  ib0  vssa 20f
cw_ib1  ib1  vssa 20f
"""

# converters loaded by the schematic polarity cells, the other bias lines by block diodes
FRONT_END_LOADS = """\
vam0    ib0  ib0m 0
xpola   lap  lan  flip pap pan ib2 pd vdda vssa polarity
xpolb   lbp  lbn  vssa pbp pbn ib3 pd vdda vssa polarity
cw_pap  pap  vssa 30f
cw_pan  pan  vssa 30f
cw_pbp  pbp  vssa 30f
cw_pbn  pbn  vssa 30f
xl4     ib4  vssa line_load
xl5     ib5  vssa line_load
xl6     ib6  vssa line_load
xl7     ib7  vssa line_load
xl8     ib8  vssa line_load
"""

LINE_LOAD = """\
.subckt line_load ib vssa
xmd     ib     ib     vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ib   ib     vssa   20f
.ends line_load
"""

CORE = """\
xcore   lap  lan  lbp lbn flip qp qn ib2 ib3 ib4 ib5 ib6 ib7 pd vdda vssa skew_core
xout    qp   qn   lead ib8 pd vdda vssa cml2cmos
cw_ib2  ib2  vssa 20f
cw_ib3  ib3  vssa 20f
cw_ib4  ib4  vssa 20f
cw_ib5  ib5  vssa 20f
cw_ib6  ib6  vssa 20f
cw_ib7  ib7  vssa 20f
cw_ib8  ib8  vssa 20f
cw_lead lead vssa 10f
"""

# nodes of the front ends whose warm-up state starts the conversion run
FRONT_END_STATE = re.compile(r"^\.ic v\((s_dq|s_dqs|dq|dqs|xdut\.(xattn[ab]|xmux[ab]|xlvc[ab]|xbias)\.\S+|"
                             r"xdut\.(adq|adqs|mxa|mxb|lap|lan|lbp|lbn|vref|ib0|ib1|bias_ok))\)")


def path_subckt(core):
    body = FRONT_ENDS.format(line0="ib0" if core else "ib0m") + (CORE if core else FRONT_END_LOADS)
    return ".subckt signal_path dq dqs flip pd lead vdda vssa\n" + body + ".ends signal_path\n"


def pin_source(name, node, skews, inverted, first_rise):
    points = skew_search.pin_points(skews, inverted, first_rise)
    words = " ".join(f"{time * 1e12:.4f}p {level}" for time, level in points)
    return f"{name} {node} 0 pwl({words})"


def path_deck(title, flip, netlist, header, core, skews=None, first_rise=0.0):
    """A deck of the signal path; with no skews both pins rest at their mean."""
    pins = [pin_source("vdqs", "s_dqs", [0.0] * len(skews), False, first_rise),
            pin_source("vdq", "s_dq", skews, bool(flip), first_rise)] if skews else \
        ["vdqs s_dqs 0 {vdd/2}", "vdq  s_dq  0 {vdd/2}"]
    lines = [
        title,
        f'.include "{header}"',
        f'.include "{netlist}"',
        *([] if core else [f'.include "{ROOT}/cells/polarity.spice"', LINE_LOAD]),
        path_subckt(core),
        "xdut dq dqs flip pd lead vdda vssa signal_path",
        "vdda vdda 0 {vdd}",
        "vssa vssa 0 0",
        f"vflip flip 0 {{{flip}*vdd}}",
        *pins,
        "rdqs s_dqs dqs 50",
        "rdq  s_dq  dq  50",
    ]
    return lines


def wakeup(folder, netlist, header, log):
    """Both front ends and the bias from power-down release: wake-up time.

    The pins rest at their mean, where a toggling pin holds its attenuator in power-down, so the run takes
    few steps.
    """
    stop = RELEASE + WAKEUP_NS * 1e-9
    lines = path_deck("model wake-up: front ends after power-down release", 0, netlist, header, False)
    lines += [
        f"vpd pd 0 pwl(0 {{vdd}} {RELEASE * 1e12:.1f}p {{vdd}} {(RELEASE + 100e-12) * 1e12:.1f}p 0)",
        f".tran {WAKEUP_STEP_PS:g}p {stop * 1e12:.1f}p",
        ".save v(xdut.mxa) v(xdut.vref) i(v.xdut.vam0)",
        ".control",
        "run",
        "let last = length(time) - 1",
        "let line_end = i(v.xdut.vam0)[last]",
        "let vref_end = v(xdut.vref)[last]",
        "let mux_end = v(xdut.mxa)[last]",
        # the attenuated edge swings twice its mean in one ramp, so this band is its level for 1 ps
        f"let mux_band = 2 * mux_end / {RAMP * 1e12:g} * {FRONT_END_BAND_PS:g}",
        f"let line_error = abs(i(v.xdut.vam0) - line_end) - abs(line_end) * {BIAS_BAND:g}",
        f"let vref_error = abs(v(xdut.vref) - vref_end) - {VREF_BAND:g}",
        "let mux_error = abs(v(xdut.mxa) - mux_end) - mux_band",
        f"meas tran line_settle when line_error=0 cross=last from={RELEASE * 1e12:.1f}p",
        f"meas tran vref_settle when vref_error=0 cross=last from={RELEASE * 1e12:.1f}p",
        f"meas tran mux_settle when mux_error=0 cross=last from={RELEASE * 1e12:.1f}p",
        "print line_end vref_end mux_end mux_band",
        ".endc",
        ".end",
    ]
    output = run_spice(folder / "wakeup", "\n".join(lines) + "\n")
    return wakeup_figures(values(output, ["line_settle", "vref_settle", "mux_settle", "line_end", "mux_end"]), log)


def wakeup_figures(found, log):
    """Times from release for the bias line, vref and the attenuated level to settle."""
    if abs(found["line_end"]) < 10e-6:
        raise RunFailed(f"the bias line carries {found['line_end'] * 1e6:.2f} uA at the end of the wake-up run")
    figures = {"bias_settle_ns": (found["line_settle"] - RELEASE) * 1e9,
               "vref_settle_ns": (found["vref_settle"] - RELEASE) * 1e9,
               "attn_settle_ns": (found["mux_settle"] - RELEASE) * 1e9}
    if max(figures.values()) > 0.9 * WAKEUP_NS:
        raise RunFailed(f"the wake-up run ends before the front ends settle ({figures})")
    figures["wakeup_ns"] = max(figures.values())
    print(f"wake-up: bias line {found['line_end'] * 1e6:.2f} uA, multiplexer output {found['mux_end']:.4f} V",
          file=log, flush=True)
    return figures


def front_end_warmup(flip, folder, netlist, header):
    """Front ends from the operating point with the pins toggling.

    Returns the end state, which starts the conversion run, and the skew between the converter outputs on
    the last strobe less the pin skew, which centres the conversion run's test strobes.
    """
    pattern = skew_search.Pattern(flip, [HISTORY_PS] * WARMUP_STROBES, [], warmup=True)
    last = pattern.crossing(len(pattern.skews) - 1)
    lines = path_deck("model front ends: warm-up", flip, netlist, header, False, pattern.skews, pattern.first_rise)
    lines += [
        "vpd pd 0 0",
        f".tran {WARMUP_STEP_PS:g}p {pattern.stop * 1e12 + 100:.1f}p",
        ".save v(xdut.lap) v(xdut.lan) v(xdut.lbp) v(xdut.lbn)",
        ".control",
        f"stop when time = {pattern.state_time * 1e12:.1f}p",
        "run",
        "wrnodev state.ic",
        "let dq_out = v(xdut.lap) - v(xdut.lan)",
        "let dqs_out = v(xdut.lbp) - v(xdut.lbn)",
        f"meas tran dq_edge when dq_out=0 {'fall' if flip else 'rise'}=1 from={(last - PERIOD / 4) * 1e12:.1f}p",
        f"meas tran dqs_edge when dqs_out=0 rise=1 from={(last - PERIOD / 4) * 1e12:.1f}p",
        ".endc",
        ".end",
    ]
    place = folder / "front_ends"
    found = values(run_spice(place, "\n".join(lines) + "\n"), ["dq_edge", "dqs_edge"])
    front_end_ps = (found["dq_edge"] - found["dqs_edge"]) * 1e12 - HISTORY_PS
    state = place / "state.ic"
    if not state.is_file():
        raise RunFailed("the front-end warm-up wrote no state")
    kept = [line for line in state.read_text().splitlines() if FRONT_END_STATE.match(line)]
    if len(kept) < 50:
        raise RunFailed(f"the front-end state holds {len(kept)} front-end nodes")
    (place / "front_end.ic").write_text("\n".join(kept) + "\n")
    return (place / "front_end.ic").resolve(), front_end_ps


def conversion_pattern(centre, span=FIRST_SPAN_PS):
    """Skews of the conversion run: centre - span and centre + span behind a lagging history, and centre
    behind a leading one."""
    trials = [round(centre - span, 2), round(centre + span, 2)]
    skews, tests = [], []
    for history, skew in [(HISTORY_PS, trial) for trial in trials] + [(-HISTORY_PS, round(centre, 2))]:
        skews += [history, skew]
        tests.append((len(skews) - 1, history, skew))
    return skews, tests


def conversion_deck(flip, netlist, header, state, centre=0.0, span=FIRST_SPAN_PS):
    netlist_text = Path(netlist).read_text()
    node = lambda path: skew_search.core_node(netlist_text, path)
    skews, tests = conversion_pattern(centre, span)
    pattern = skew_search.Pattern(flip, skews, [strobe for strobe, _, _ in tests])
    stop = pattern.crossing(len(skews) - 1) + STOP_AFTER
    lines = path_deck("model conversion: front ends and core", flip, netlist, header, True, skews, pattern.first_rise)
    lines += [
        "vpd  pd   0 0",
        f'.include "{state}"',
        f".nodeset v({node('xlat.mp')})={{vdd}} v({node('xlat.mn')})={{vdd-0.45}} "
        f"v(xdut.qp)={{vdd}} v(xdut.qn)={{vdd-0.45}}",
        f".tran {skew_search.MAX_STEP_PS:g}p {stop * 1e12:.1f}p",
        f".save v(xdut.lap) v(xdut.lan) v(xdut.lbp) v(xdut.lbn) v({node('dp')}) v({node('dn')}) "
        f"v({node('clkp')}) v({node('clkn')}) v({node('xlat.mp')}) v({node('xlat.mn')})",
        ".control",
        "run",
        "let dq_out = v(xdut.lap) - v(xdut.lan)",
        "let dqs_out = v(xdut.lbp) - v(xdut.lbn)",
        f"let latch = v({node('dp')}) - v({node('dn')})",
        f"let clock = v({node('clkp')}) - v({node('clkn')})",
        f"let master = v({node('xlat.mp')}) - v({node('xlat.mn')})",
    ]
    for index, (strobe, _, skew) in enumerate(tests):
        cross = pattern.crossing(strobe)
        dq_first = cross + skew * 1e-12 - PERIOD / 4
        dq_second = dq_first + PERIOD / 2
        first_edge, second_edge = ("fall", "rise") if flip else ("rise", "fall")
        lines += [
            f"meas tran dq_{first_edge}_{index} when dq_out=0 {first_edge}=1 from={dq_first * 1e12:.1f}p",
            f"meas tran dq_{second_edge}_{index} when dq_out=0 {second_edge}=1 from={dq_second * 1e12:.1f}p",
            f"meas tran dqs_rise_{index} when dqs_out=0 rise=1 from={(cross - PERIOD / 4) * 1e12:.1f}p",
            f"meas tran clock_{index} when clock=0 rise=1 from={(cross - PERIOD / 4) * 1e12:.1f}p",
            f"let top_{index} = clock_{index} + {skew_search.CLOCK_WINDOW:.4e}",
            f"meas tran high_{index} max clock from=$&clock_{index} to=$&top_{index}",
            f"let switched_{index} = {skew_search.CLOCK_SWITCHED} * high_{index}",
            f"meas tran late_{index} when clock=$&switched_{index} rise=1 from=$&clock_{index}",
            f"meas tran latch_{index} find latch at=$&clock_{index}",
            f"meas tran master_{index} find master at=$&late_{index}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", tests, pattern


def slope_of(points):
    """Slope of the line through two (skew, value) points."""
    (s0, v0), (s1, v1) = points
    if s1 == s0 or v1 == v0:
        raise RunFailed(f"the conversion run gave no slope: {v0:g} at {s0:+g} ps and {v1:g} at {s1:+g} ps")
    return (v1 - v0) / (s1 - s0)


def conversion(flip, folder, netlist, header, state, log, centre=0.0, span=FIRST_SPAN_PS):
    """Front-end delays, conversion slope and core flip points from one run in steady state."""
    text, tests, pattern = conversion_deck(flip, netlist, header, state, centre, span)
    output = run_spice(folder, text)
    names = []
    for index in range(len(tests)):
        names += [f"dq_rise_{index}", f"dq_fall_{index}", f"dqs_rise_{index}", f"clock_{index}",
                  f"latch_{index}", f"master_{index}"]
    found = values(output, names)

    rise, fall, dqs, rows = [], [], [], []
    for index, (strobe, history, skew) in enumerate(tests):
        cross = pattern.crossing(strobe)
        dq_cross = cross + skew * 1e-12
        rising_at = dq_cross + (PERIOD / 2 if flip else 0.0)
        falling_at = dq_cross + (0.0 if flip else PERIOD / 2)
        rise.append((found[f"dq_rise_{index}"] - rising_at) * 1e12)
        fall.append((found[f"dq_fall_{index}"] - falling_at) * 1e12)
        dqs.append((found[f"dqs_rise_{index}"] - cross) * 1e12)
        compared = found[f"dq_fall_{index}"] if flip else found[f"dq_rise_{index}"]
        converter_skew = (compared - found[f"dqs_rise_{index}"]) * 1e12
        rows.append((history, skew, converter_skew, found[f"latch_{index}"], found[f"master_{index}"]))
        print(f"conversion: history {history:+.0f} ps, skew {skew:+.2f} ps, "
              f"at the converters {converter_skew:+.3f} ps, "
              f"latch input {found[f'latch_{index}'] * 1e3:+.3f} mV, master {found[f'master_{index}'] * 1e3:+.3f} mV",
              file=log, flush=True)

    figures = {"dq_rise_delay_ps": statistics.fmean(rise), "dq_fall_delay_ps": statistics.fmean(fall),
               "dqs_rise_delay_ps": statistics.fmean(dqs)}
    front_end_ps = (figures["dq_fall_delay_ps"] if flip else figures["dq_rise_delay_ps"]) - figures["dqs_rise_delay_ps"]
    figures["front_end_skew_ps"] = front_end_ps

    # Each history: the pin skew at which the master figure crosses zero, referred to the converter outputs
    # through the mean front-end skew, so that the front end's memory of the previous edge stays in the
    # core's flip point. The same at the measured converter outputs, where the latch input crosses zero
    # (the amplifier's zero), and the latch input at the flip point (the latch's own offset).
    # The leading history has one test strobe, and takes the slopes of the lagging one.
    lagging = [row for row in rows if row[0] == HISTORY_PS]
    pin_slope = slope_of([(row[1], row[4]) for row in lagging])
    master_slope = slope_of([(row[2], row[4]) for row in lagging])
    latch_slope = slope_of([(row[2], row[3]) for row in lagging])
    for name, history in (("after_lag", HISTORY_PS), ("after_lead", -HISTORY_PS)):
        _, skew, converter_skew, latch, master = [row for row in rows if row[0] == history][0]
        pin_ps = skew - master / pin_slope
        core_ps = converter_skew - master / master_slope
        zero_ps = converter_skew - latch / latch_slope
        figures[f"block_flip_{name}_ps"] = pin_ps
        figures[f"core_flip_{name}_ps"] = pin_ps + front_end_ps
        figures[f"converter_flip_{name}_ps"] = core_ps
        figures[f"amplifier_zero_{name}_ps"] = zero_ps
        figures[f"latch_offset_{name}_mv"] = latch_slope * (core_ps - zero_ps) * 1e3
    if latch_slope >= 0 or master_slope >= 0:
        raise RunFailed(f"the latch input ({latch_slope * 1e3:+.3f} mV/ps) and the master figure "
                        f"({master_slope * 1e3:+.3f} mV/ps) must both fall with skew")
    figures["master_slope_mv_ps"] = master_slope * 1e3
    figures["conversion_slope_mv_ps"] = -latch_slope * 1e3

    # where the next run should stand if the master figure left its linear stretch
    masters = [row[4] for row in lagging]
    figures["master_largest_mv"] = max(abs(master) for master in masters) * 1e3
    bracketed = masters[0] > 0 > masters[1]
    figures["next_centre_ps"] = figures["block_flip_after_lag_ps"] if bracketed else \
        lagging[0][1] - lagging[0][3] / slope_of([(row[1], row[3]) for row in lagging])
    figures["next_span_ps"] = min(max(MASTER_AIM_MV * 1e-3 / abs(pin_slope), CLOSEST_SPAN_PS), FIRST_SPAN_PS)
    figures["bracketed"] = float(bracketed)
    return figures


def conversions(flip, folder, netlist, header, state, centre, log):
    """Conversion runs, each closer to the flip point, until the master figure is read on its linear stretch."""
    span = FIRST_SPAN_PS
    for attempt in range(1, CONVERSION_RUNS + 1):
        figures = conversion(flip, folder / f"conversion{attempt}", netlist, header, state, log, centre, span)
        if figures["bracketed"] and figures["master_largest_mv"] <= MASTER_LINEAR_MV:
            break
        centre, span = figures["next_centre_ps"], figures["next_span_ps"]
        if attempt < CONVERSION_RUNS:
            print(f"conversion: master figure up to {figures['master_largest_mv']:.1f} mV, so the next run stands "
                  f"at {centre:+.2f} +- {span:.2f} ps", file=log, flush=True)
    else:
        print(f"conversion: the master figure still reached {figures['master_largest_mv']:.1f} mV in the last run",
              file=log, flush=True)
    for name in ("next_centre_ps", "next_span_ps", "bracketed"):
        del figures[name]
    figures["conversion_runs"] = attempt
    return figures


def noise(flip, folder, netlist, header, slope_mv_ps):
    """Latch input noise at the crossing operating point, over the conversion slope."""
    netlist_text = Path(netlist).read_text()
    node = lambda path: skew_search.core_node(netlist_text, path)
    lines = path_deck("model noise: front ends and core at the crossing", flip, netlist, header, True)
    lines = [line + " ac 1" if line.startswith("vdq ") else line for line in lines]
    # .noise is not supported with KLU, which the transients use
    lines += [
        "vpd  pd   0 0",
        ".option sparse",
        f".nodeset v({node('xlat.mp')})={{vdd}} v({node('xlat.mn')})={{vdd-0.45}} "
        f"v(xdut.qp)={{vdd}} v(xdut.qn)={{vdd-0.45}}",
        ".control",
        f"noise v({node('dp')}, {node('dn')}) vdq dec 20 1meg 50g",
        "setplot noise2",
        "let latch_noise_v = onoise_total",
        "print latch_noise_v",
        ".endc",
        ".end",
    ]
    output = run_spice(folder / "noise", "\n".join(lines) + "\n")
    found = values(output, ["latch_noise_v"])
    if not found["latch_noise_v"] > 0:
        raise RunFailed(f"the latch input noise is {found['latch_noise_v']:g} V")
    return {"noise_mv": found["latch_noise_v"] * 1e3, "noise_sigma_ps": found["latch_noise_v"] * 1e3 / slope_mv_ps}


# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------

class Model:
    """The real-number model, compiled once with a set of parameters, run on strobe patterns."""

    def __init__(self, folder, parameters, seed=1):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.count = 0
        for tool in ("iverilog", "vvp"):
            if not shutil.which(tool):
                raise RunFailed(f"{tool} is not installed")
        options = [f"-Pmodel_tb.{name}={parameters[name]!r}" for name in PARAMETERS if name in parameters]
        options.append(f"-Pmodel_tb.SEED={int(seed)}")
        self.binary = self.folder / "model.vvp"
        done = subprocess.run(["iverilog", "-g2012", "-o", str(self.binary), *options, str(MODEL), str(TESTBENCH)],
                              capture_output=True, text=True)
        (self.folder / "iverilog.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or not self.binary.is_file():
            raise RunFailed(f"iverilog failed: {(done.stdout + done.stderr).strip()}")

    def __call__(self, flip, skews):
        """Decisions (True for lead) of each strobe of the pattern."""
        self.count += 1
        pattern = self.folder / f"pattern{self.count:03d}.txt"
        pattern.write_text("".join(f"{skew:.4f}\n" for skew in skews))
        done = subprocess.run(["vvp", "-n", str(self.binary), f"+pattern={pattern}", f"+flip={int(flip)}"],
                              capture_output=True, text=True)
        (self.folder / f"run{self.count:03d}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise RunFailed(f"vvp exited with {done.returncode}")
        return read_decisions(done.stdout, skews)


def read_decisions(text, skews):
    """The lead decision of each strobe from the testbench's lines; a missing or unknown one fails."""
    decisions = {}
    for match in re.finditer(r"(?m)^strobe (\d+) (\S+) (\S+)\s*$", text):
        index, level = int(match[1]), match[3]
        if level not in ("0", "1"):
            raise RunFailed(f"the model's lead was {level} on strobe {index}")
        decisions[index] = level == "1"
    missing = [index for index in range(len(skews)) if index not in decisions]
    if missing:
        raise RunFailed(f"the model printed no decision for {len(missing)} of {len(skews)} strobes")
    return [decisions[index] for index in range(len(skews))]


def model_flip(model, flip, history):
    """Flip point of the model's test strobes behind a history strobe, by a coarse then a fine sweep."""
    low, high = -MODEL_WINDOW_PS, MODEL_WINDOW_PS
    for step in (MODEL_COARSE_PS, MODEL_FINE_PS):
        count = int(round((high - low) / step)) + 1
        trials = [low + index * step for index in range(count)]
        skews = []
        for trial in trials:
            skews += [history, trial]
        decisions = model(flip, skews)[1::2]
        leads = [trial for trial, lead in zip(trials, decisions) if lead]
        lags = [trial for trial, lead in zip(trials, decisions) if not lead]
        if not leads or not lags:
            side = "lead" if not lags else "lag"
            raise WindowEdge(f"the model decided {side} at every skew from {low:+.2f} to {high:+.2f} ps")
        if max(leads) > min(lags):
            raise RunFailed(f"the model's decisions are not monotonic: lead at {max(leads):+.3f} ps, "
                            f"lag at {min(lags):+.3f} ps")
        low, high = max(leads), min(lags)
    return 0.5 * (low + high)


def model_noise(model, flip, flip_ps, sigma_ps):
    """Sigma that the model's decisions show at one sigma past its after-lag flip point."""
    if sigma_ps <= 0:
        return 0.0
    skews = [HISTORY_PS, flip_ps + sigma_ps] * NOISE_PAIRS
    decisions = model(flip, skews)[1::2]
    share = sum(decisions) / len(decisions)
    if not 0 < share < 0.5:
        raise RunFailed(f"the model led on {share:.1%} of the strobes one sigma past its flip point")
    return sigma_ps / -statistics.NormalDist().inv_cdf(share)


def decision_rate(model, flip):
    """(skew, share of wrong decisions) at each of RATE_SKEWS_PS, with the model's noise.

    The first strobe at each skew follows the last one at the skew before, so it is not counted.
    """
    skews = [skew for skew in RATE_SKEWS_PS for _ in range(RATE_STROBES)]
    decisions = model(flip, skews)
    rows = []
    for index, skew in enumerate(RATE_SKEWS_PS):
        counted = decisions[index * RATE_STROBES + 1:(index + 1) * RATE_STROBES]
        rows.append((skew, sum(lead != (skew < 0) for lead in counted) / len(counted)))
    return rows


def model_parameters(flip, blocks):
    """Model parameters of this corner; the other mode's core flip points stay at the model's defaults."""
    mode = "OUT_PHASE" if flip else "IN_PHASE"
    return {
        "DQ_RISE_DELAY_PS": blocks["dq_rise_delay_ps"],
        "DQ_FALL_DELAY_PS": blocks["dq_fall_delay_ps"],
        "DQS_RISE_DELAY_PS": blocks["dqs_rise_delay_ps"],
        f"CORE_FLIP_{mode}_AFTER_LEAD_PS": blocks["core_flip_after_lead_ps"],
        f"CORE_FLIP_{mode}_AFTER_LAG_PS": blocks["core_flip_after_lag_ps"],
        "NOISE_SIGMA_PS": blocks["noise_sigma_ps"],
        "WAKEUP_NS": blocks["wakeup_ns"],
    }


def model_offset(folder, flip, parameters, seed=1):
    """Model flip points after a lag and after a lead with its noise off, and its noise check."""
    quiet = Model(folder / "quiet", parameters | {"NOISE_SIGMA_PS": 0.0}, seed)
    after_lag = model_flip(quiet, flip, HISTORY_PS)
    after_lead = model_flip(quiet, flip, -HISTORY_PS)
    figures = {"model_after_lag_ps": after_lag, "model_after_lead_ps": after_lead,
               "model_offset_ps": max(after_lag, after_lead, key=abs)}
    noisy = Model(folder / "noisy", parameters, seed)
    figures["model_noise_sigma_ps"] = model_noise(noisy, flip, after_lag, parameters["NOISE_SIGMA_PS"])

    # the datasheet's wrong-decision record, too long for transistors
    rates = decision_rate(noisy, flip)
    (folder / "decision_rate.csv").write_text("skew_ps,wrong_share\n" + "".join(f"{skew:g},{share:.5f}\n"
                                                                              for skew, share in rates))
    figures["model_wrong_share_5ps"] = max(share for skew, share in rates if abs(skew) == 5.0)
    return figures


# ----------------------------------------------------------------------------
# Transistor search
# ----------------------------------------------------------------------------

def transistor_offset(simulate, flip, seeds):
    """Flip points after a lag and after a lead on the whole detector, as the offset bench finds them."""
    flips, _, runs = skew_search.search(simulate, flip, [HISTORY_PS, -HISTORY_PS], aggressors=False, seeds=seeds,
                                        tolerance=TRANSISTOR_TOLERANCE_PS)
    return {"transistor_after_lag_ps": flips[0], "transistor_after_lead_ps": flips[1],
            "transistor_offset_ps": max(flips, key=abs), "transistor_runs": runs}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def block_runs(folder, netlist, header, flip, log=sys.stdout):
    blocks = wakeup(folder, netlist, header, log)
    state, front_end_ps = front_end_warmup(flip, folder, netlist, header)
    blocks |= conversions(flip, folder, netlist, header, state, CORE_GUESS_PS[flip] - front_end_ps, log)
    blocks |= noise(flip, folder, netlist, header, blocks["conversion_slope_mv_ps"])
    return blocks


def bench(folder, netlist, header, flip, log=sys.stdout):
    figures = {}
    blocks = block_runs(folder, netlist, header, flip, log)
    figures |= blocks

    parameters = model_parameters(flip, blocks)
    for name, value in parameters.items():
        print(f"model parameter {name}: {value:.4f}", file=log)
    outside = []
    try:
        figures |= model_offset(folder / "model", flip, parameters)
    except WindowEdge as edge:
        outside.append(f"model: {edge}, so its flip point lies outside the search window of "
                       f"+-{MODEL_WINDOW_PS:g} ps")
        figures |= {"model_offset_ps": 10 * MODEL_WINDOW_PS}

    simulate = skew_search.Simulator(folder / "transistor", netlist, header, log)
    slope = blocks["master_slope_mv_ps"] * 1e-3
    seeds = [(round(figures.get("model_after_lag_ps", 0.0), 2), slope),
             (round(figures.get("model_after_lead_ps", 0.0), 2), slope)]
    try:
        figures |= transistor_offset(simulate, flip, seeds)
    except skew_search.WindowEdge as edge:
        outside.append(f"transistors: {edge}, so the flip point lies outside the search window of "
                       f"+-{skew_search.WINDOW_PS:g} ps")
        figures |= {"transistor_offset_ps": 10 * skew_search.WINDOW_PS}

    # a search that left its window compares nothing, so the error takes a value that fails the row
    figures["offset_error_ps"] = abs(figures["model_offset_ps"] - figures["transistor_offset_ps"])
    for reason in outside:
        print(reason, file=log)
        figures["offset_error_ps"] = 10 * MODEL_WINDOW_PS
    for name in ("after_lag", "after_lead"):
        if f"model_{name}_ps" in figures and f"transistor_{name}_ps" in figures:
            figures[f"{name}_error_ps"] = abs(figures[f"model_{name}_ps"] - figures[f"transistor_{name}_ps"])
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    netlist, header = os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"]
    flip = int(float(os.environ.get("SIGNOFF_FLIP", "0")))
    try:
        figures = bench(folder, netlist, header, flip)
    except RunFailed as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        return 1
    figures["cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
