#!/usr/bin/env python3
"""Parasitic sweeps of the split DAC at three corners and the layout rules that follow from them."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac_dnl  # noqa: E402
import spicedeck  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dac_weights.sp"
RUN_DIR = ROOT / "build" / "dac_sweep"
RULES = ROOT / "layout" / "dac_rules.toml"
PLOTS = ROOT / "doc" / "img"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A" / "libs.tech" / "combined"
KIT_CELLS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
MAGIC_TECH = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"

# The corners of the converter's sign-off, with the kit's resistor and capacitor
# corners that go with them
CORNERS = (
    {"name": "tt", "process": "tt", "rescap": "typical", "vdd": 1.8, "dvdd": 1.8, "temp": 27},
    {"name": "ss_1v62_m40", "process": "ss", "rescap": "high", "vdd": 1.62, "dvdd": 1.62, "temp": -40},
    {"name": "ff_1v98_125", "process": "ff", "rescap": "low", "vdd": 1.98, "dvdd": 1.98, "temp": 125},
)
JOBS = 3
RUN_MINUTES = 10

# The kit's MIM figures (sw_cap_mim_ca, sw_cap_mim_dw): 2 fF/um2 on a side grown by 0.15 um
UNIT_FF = 2.0 * (5 + 0.15) ** 2
VREF = 1.2

# Wire loads that the dac_array schematic already carries, and what sits on the
# two top nodes in the bench besides them
WIRE_TOP_L_FF = 3.8
WIRE_TOP_M_FF = 6.0
TOP_L_SIZING_FF = 4.8

# The schematic's wire estimates from before the array was drawn, on both sides.
# The drawn array replaced them with its extraction, so the sweeps add them here
# and stay the pre-layout synthesis that the layout rules come from.
WIRE_ESTIMATES = [
    f"Cw_top_m top_m 0 {WIRE_TOP_M_FF}f", f"Cw_top_l top_l 0 {WIRE_TOP_L_FF}f",
    f"Cw_top_m_p top_m_p 0 {WIRE_TOP_M_FF}f", f"Cw_top_l_p top_l_p 0 {WIRE_TOP_L_FF}f",
    # the 0.015 um of extra bridge length that sized the schematic bridge for 4.8 fF on top_l
    "Cbridge_trim top_l top_m 0.155f", "Cbridge_trim_p top_l_p top_m_p 0.155f",
]


@dataclass(frozen=True)
class Sweep:
    param: str
    title: str
    between: str
    values_ff: tuple
    share_lsb: float


# DNL SHARES
# 0.14 LSB of DNL goes to parasitics. The net step at every 32nd code takes
# 0.05 of it, split between the top_l load left over after the bridge sizing and
# C_TT. The reserve is kept for what the sweeps do not cover.
SWEEPS = (
    Sweep("c_ts_l", "C_TS,l beyond the bridge sizing", "top_l to ground", (0, 0.5, 1, 1.5, 2, 3), 0.025),
    Sweep("c_tt", "C_TT", "top_m to top_l", (0, 0.02, 0.04, 0.06, 0.08, 0.1), 0.025),
    Sweep("c_tb_m", "C_TB on top_m", "top_m to bot5", (0, 0.02, 0.04, 0.06, 0.08, 0.1), 0.03),
    Sweep("c_tb_l", "C_TB on top_l", "top_l to bot4", (0, 0.5, 1, 1.5, 2, 3), 0.03),
    Sweep("c_bb", "C_BB", "bot9 to bot8", (0, 50, 100, 200, 400), 0.01),
    Sweep("c_ts_m", "C_TS,m", "top_m to ground", (0, 20, 40, 60, 90, 120), 0.01),
)
RESERVE_LSB = 0.01
PARASITIC_BUDGET_LSB = 0.14
NET_STEP_LIMIT_LSB = 0.05
TOP_M_LOAD_LIMIT_FF = 2 * UNIT_FF

# LAYOUT ASSUMPTIONS
TOP_WIDTH_UM = 0.4
BOTTOM_WIDTH_UM = 0.3
SHIELD_GAP_UM = 2.0
BRIDGE_RUN_UM = 5.0
VIA3_CUTS = 4
CROSSING_SHARE = 0.5


def parse_figures(text):
    """Every 'name = number' line of an ngspice log, as a dict."""
    figures = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE):
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def weights_from_log(text, prefix="weight"):
    """Bit weights in mV, bit 0 first, from the log of one run of the deck (N side by default)."""
    figures = parse_figures(text)
    missing = [k for k in range(10) if f"{prefix}{k}_mv" not in figures]
    if missing:
        raise ValueError(f"no {prefix} for bits {missing} in the simulation log")
    return [figures[f"{prefix}{k}_mv"] for k in range(10)]


def top_m_load_ff(weights):
    """Capacitance on top_m besides the MSB array and the bridge path, from the MSB weight."""
    total = 16 * UNIT_FF * VREF / (weights[9] * 1e-3)
    return total - 32 * UNIT_FF


# SIMULATION

def kit_cell(name):
    text = KIT_CELLS.read_text()
    match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise RuntimeError(f"{name} not found in {KIT_CELLS}")
    return match.group(0) + "\n"


def model_lines(corner):
    """The kit's continuous models at one corner, as the combined library's sections load them."""
    process, rescap = corner["process"], corner["rescap"]
    level = {"typical": "nom"}.get(rescap, rescap)
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    names = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{level}.spice",
             f"continuous/parameters_cap_{level}.spice"]
    names += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    names += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{rescap}__cap_{rescap}.spice", f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    return lines + [f".include {MODELS / name}" for name in names]


def deck_text(corner, param, value_ff):
    lines = [f"* DAC weights at {corner['name']}, {param or 'no parasitic'} = {value_ff:g} fF"]
    lines += model_lines(corner)
    lines += [
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']} dvdd={corner['dvdd']}",
        f".include {RUN_DIR / 'kit_cells.spice'}",
        ".control",
        "set num_threads=1",
        ".endc",
        f".include {DECK}",
    ]
    lines += WIRE_ESTIMATES
    if param:
        lines.append(f".param {param}={value_ff:g}f")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run_all(reuse=False):
    """Weights of every sweep point, keyed by (corner, parameter, value), all corners side by side."""
    jobs = {}
    for corner in CORNERS:
        jobs[f"{corner['name']}/base"] = (corner["name"], "base", 0.0)
        for sweep in SWEEPS:
            for index, value in enumerate(sweep.values_ff):
                if value > 0:
                    jobs[f"{corner['name']}/{sweep.param}_{index}"] = (corner["name"], sweep.param, float(value))
    if reuse:
        return {key: weights_from_log((RUN_DIR / f"{name}.log").read_text()) for name, key in jobs.items()}
    for corner in CORNERS:
        (RUN_DIR / corner["name"]).mkdir(parents=True, exist_ok=True)
    (RUN_DIR / "kit_cells.spice").write_text(kit_cell("sky130_fd_sc_hd__buf_2") + kit_cell("sky130_fd_sc_hd__inv_2"))
    by_name = {corner["name"]: corner for corner in CORNERS}
    decks = {name: deck_text(by_name[corner], None if param == "base" else param, value)
             for name, (corner, param, value) in jobs.items()}
    logs = spicedeck.run(decks, RUN_DIR, minutes=RUN_MINUTES, jobs=JOBS)
    return {key: weights_from_log(logs[name]) for name, key in jobs.items()}


# BOUNDS

def corner_bounds(results, corner):
    """Bound of each parasitic at one corner, with the points of its sweep."""
    base = results[(corner, "base", 0.0)]
    rows = []
    for sweep in SWEEPS:
        points = []
        for value in sweep.values_ff:
            weights = base if value == 0 else results[(corner, sweep.param, float(value))]
            code, change = dac_dnl.dnl_change(weights, base)
            points.append({"value_ff": float(value), "code": code, "dnl_change_lsb": change,
                           "net_step_lsb": dac_dnl.net_step(weights),
                           "top_m_load_ff": top_m_load_ff(weights)})
        values = [p["value_ff"] for p in points]
        bound, reached = dac_dnl.crossing(values, [p["dnl_change_lsb"] for p in points], sweep.share_lsb)
        slope = np.polyfit(values, [p["dnl_change_lsb"] for p in points], 1)[0]
        row = {"sweep": sweep, "points": points, "bound_ff": bound, "reached": reached,
               "slope_lsb_per_ff": float(slope), "limited_by": "DNL share", "corner": corner}
        if sweep.param == "c_ts_m":
            gain_bound, gain_reached = dac_dnl.crossing(
                values, [p["top_m_load_ff"] for p in points], TOP_M_LOAD_LIMIT_FF)
            row["gain_bound_ff"] = gain_bound
            if gain_reached and gain_bound < bound:
                row.update(bound_ff=gain_bound, reached=True, limited_by="top_m load of 2 Cu (gain)")
        rows.append(row)
    return base, rows


def bounds(results):
    """Per corner, the baseline weights and bound rows; and for each parasitic the row of the
    corner with the tightest bound, which the layout obeys."""
    per_corner = {corner["name"]: corner_bounds(results, corner["name"]) for corner in CORNERS}
    tightest = []
    for index, sweep in enumerate(SWEEPS):
        candidates = [per_corner[corner["name"]][1][index] for corner in CORNERS]
        row = dict(min(candidates, key=lambda candidate: candidate["bound_ff"]))
        row["by_corner"] = {candidate["corner"]: candidate for candidate in candidates}
        tightest.append(row)
    return per_corner, tightest


# LAYOUT LIMITS FROM THE MAGIC TECH FILE

def tech_figures(path=MAGIC_TECH):
    """The nominal capacitance figures that the rules use (aF/um2, aF/um)."""
    text = path.read_text()
    wanted = {
        "sidewall_m4": r"defaultsidewall\s+allm4\s+metal4\s+([\d.]+)\s+([\d.]+)",
        "area_m4": r"defaultareacap\s+allm4\s+metal4\s+([\d.]+)",
        "overlap_m4_m3": r"defaultoverlap\s+allm4\s+metal4\s+allm3\s+metal3\s+([\d.]+)",
        "fringe_m4_onto_m3": r"defaultsideoverlap\s+allm4\s+metal4\s+allm3\s+metal3\s+([\d.]+)",
        "fringe_m3_onto_m4": r"defaultsideoverlap\s+allm3\s+metal3\s+allm4\s+metal4\s+([\d.]+)",
        "overlap_m4_m2": r"defaultoverlap\s+allm4\s+metal4\s+allm2\s+metal2\s+([\d.]+)",
        "fringe_m4_onto_m2": r"defaultsideoverlap\s+allm4\s+metal4\s+allm2\s+metal2\s+([\d.]+)",
        "fringe_m2_onto_m4": r"defaultsideoverlap\s+allm2\s+metal2\s+allm4\s+metal4\s+([\d.]+)",
        "sidehalo": r"^\s*sidehalo\s+([\d.]+)",
    }
    figures = {}
    for key, pattern in wanted.items():
        match = re.search(pattern, text, re.MULTILINE)
        if not match:
            raise RuntimeError(f"{key} not found in {path}")
        values = [float(g) for g in match.groups()]
        figures[key] = values if len(values) > 1 else values[0]
    return figures


def fringe_fraction(overlap, near_um, far_um, halo_um):
    """Share of an edge's fringe that lands on a strip from near to far (Magic's arctangent model)."""
    multiplier = overlap * 0.02
    far_um = min(far_um, halo_um)
    if far_um <= near_um:
        return 0.0
    return 0.6366 * (math.atan(multiplier * far_um) - math.atan(multiplier * near_um))


def lateral_af_per_um(tech, layer, gap_um):
    """Top-net met4 strip beside a foreign plate on met3 (or wire on met2) at a lateral gap."""
    overlap = tech[f"overlap_m4_{layer}"]
    down = tech[f"fringe_m4_onto_{layer}"] * fringe_fraction(overlap, gap_um, gap_um + 100, tech["sidehalo"])
    up = tech[f"fringe_{layer}_onto_m4"] * fringe_fraction(overlap, gap_um, gap_um + TOP_WIDTH_UM, tech["sidehalo"])
    return down + up


def crossing_af(tech):
    """A top-net met4 wire crossing a met2 bottom net at right angles."""
    halo = tech["sidehalo"]
    area = tech["overlap_m4_m2"] * TOP_WIDTH_UM * BOTTOM_WIDTH_UM
    top_edges = 2 * BOTTOM_WIDTH_UM * tech["fringe_m4_onto_m2"] * fringe_fraction(tech["overlap_m4_m2"], 0, halo, halo)
    bottom_edges = 2 * TOP_WIDTH_UM * tech["fringe_m2_onto_m4"] * fringe_fraction(tech["overlap_m4_m2"], 0, halo, halo)
    return area + top_edges + bottom_edges


def layout_limits(rows, tech):
    bound = {row["sweep"].param: row["bound_ff"] for row in rows}
    sidewall, offset = tech["sidewall_m4"]
    limits = {}

    limits["top_gap_at_bridge_um"] = BRIDGE_RUN_UM * sidewall / (bound["c_tt"] * 1e3) - offset

    per_um_shielded = tech["area_m4"] * TOP_WIDTH_UM + 2 * sidewall / (SHIELD_GAP_UM + offset)
    limits["top_per_um_af"] = per_um_shielded
    limits["top_l_longest_um"] = (WIRE_TOP_L_FF + bound["c_ts_l"]) * 1e3 / per_um_shielded
    limits["top_l_tolerance_um"] = bound["c_ts_l"] * 1e3 / per_um_shielded
    limits["top_m_longest_um"] = (WIRE_TOP_M_FF + bound["c_ts_m"]) * 1e3 / per_um_shielded

    gaps = (0.5, 1.0, 2.0, 4.0, tech["sidehalo"])
    limits["gaps_um"] = gaps
    for net in ("m", "l"):
        budget_af = bound[f"c_tb_{net}"] * 1e3
        for layer in ("m3", "m2"):
            runs = []
            for gap in gaps:
                per_um = lateral_af_per_um(tech, layer, gap)
                runs.append((1 - CROSSING_SHARE) * budget_af / per_um if per_um > 0 else math.inf)
            limits[f"top_{net}_run_beside_{layer}_um"] = runs
        limits[f"top_{net}_crossings"] = int(CROSSING_SHARE * budget_af // crossing_af(tech))
    limits["crossing_af"] = crossing_af(tech)
    limits["lateral_m3_af_per_um"] = [lateral_af_per_um(tech, "m3", g) for g in gaps]
    limits["lateral_m2_af_per_um"] = [lateral_af_per_um(tech, "m2", g) for g in gaps]
    return limits


# OUTPUT

def number(value, digits=4):
    if math.isinf(value):
        return "inf"
    return f"{value:.{digits}g}"


def write_rules(per_corner, rows, tech, limits, path=RULES):
    base = per_corner["tt"][0]
    names = [corner["name"] for corner in CORNERS]
    sidewall, offset = tech["sidewall_m4"]
    out = []
    add = out.append
    add("# Generated by scripts/dac_sweep.py. Do not edit: rerun `python3 scripts/dac_sweep.py`.")
    add("# Bounds on the split DAC's parasitics from sweeps of the schematic DAC (drivers and kit")
    add(f"# capacitors, one side) at {', '.join(names)}, and the layout limits that follow from them.")
    add("# Each bound is the tightest of the corners, and set_by names the corner that set it.")
    add("")
    add("[source]")
    add('deck = "benches/dac_weights.sp"')
    add("corners = [" + ", ".join(f'"{name}"' for name in names) + "]")
    add('models = "$PDK_ROOT/sky130A/libs.tech/combined, continuous models with the corner\'s resistors and capacitors"')
    add("supply_v = [" + ", ".join(str(corner["vdd"]) for corner in CORNERS) + "]")
    add("temp_c = [" + ", ".join(str(corner["temp"]) for corner in CORNERS) + "]")
    add('tech = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech"')
    add(f"unit_ff = {number(UNIT_FF)}")
    add('reading = "top_m 31 ns after each ctl edge, each bit set from the sampling code"')
    add("")
    add("# DNL BUDGET")
    add("# Each parasitic's share is the largest change of DNL, at any code, that it may cause")
    add("# on its own against the schematic with no added parasitic.")
    add("[budget]")
    add(f"parasitics_lsb = {PARASITIC_BUDGET_LSB}")
    add(f"net_step_lsb = {NET_STEP_LIMIT_LSB}")
    for row in rows:
        add(f"{row['sweep'].param}_lsb = {row['sweep'].share_lsb}")
    add(f"reserve_lsb = {RESERVE_LSB}")
    add("")
    add("# SCHEMATIC WITH NO ADDED PARASITIC")
    code, worst = dac_dnl.worst_dnl(base)
    add("[baseline]")
    add("weights_mv = [" + ", ".join(f"{w:.6g}" for w in base) + "]  # bit 0 first")
    add(f"lsb_mv = {dac_dnl.lsb(base):.6g}")
    codes, steps = dac_dnl.split_steps(base)
    add(f"step_at_32_lsb = {steps[0]:.4f}  # the bridge's own step")
    add(f"net_step_lsb = {dac_dnl.net_step(base):.4f}  # furthest from 1 of every 32nd code, within 1 +/- {NET_STEP_LIMIT_LSB}")
    add(f"worst_dnl_lsb = {worst:.4f}")
    add(f"worst_dnl_code = {code}")
    add(f"top_m_load_ff = {top_m_load_ff(base):.4g}  # besides the MSB array and the bridge path")
    add("net_step_lsb_by_corner = {" + ", ".join(
        f"{name} = {dac_dnl.net_step(per_corner[name][0]):.4f}" for name in names) + "}")
    add("worst_dnl_lsb_by_corner = {" + ", ".join(
        f"{name} = {dac_dnl.worst_dnl(per_corner[name][0])[1]:.4f}" for name in names) + "}")
    add("")
    add("# BOUNDS")
    add("# bound_ff is the largest added value whose DNL change stays within the share, taken")
    add("# between sweep points as linear. reached = false means the sweep never met the share,")
    add("# and the bound is then the last swept value.")
    for row in rows:
        sweep = row["sweep"]
        add(f"[bound.{sweep.param}]")
        add(f'name = "{sweep.title}"')
        add(f'between = "{sweep.between}"')
        add(f"bound_ff = {number(row['bound_ff'])}")
        add(f'set_by = "{row["corner"]}"')
        add("bound_ff_by_corner = {" + ", ".join(
            f"{name} = {number(row['by_corner'][name]['bound_ff'])}" for name in names) + "}")
        add(f"share_lsb = {sweep.share_lsb}")
        add(f"reached = {'true' if row['reached'] else 'false'}")
        add(f'limited_by = "{row["limited_by"]}"')
        add(f"slope_lsb_per_ff = {number(row['slope_lsb_per_ff'])}")
        if "gain_bound_ff" in row:
            add(f"gain_bound_ff = {number(row['gain_bound_ff'])}  # top_m load reaches 2 Cu")
        add(f"# swept points at {row['corner']}")
        add(f"swept_ff = [{', '.join(number(p['value_ff']) for p in row['points'])}]")
        changes = ", ".join(f"{p['dnl_change_lsb']:.4f}" for p in row["points"])
        steps = ", ".join(f"{p['net_step_lsb']:.4f}" for p in row["points"])
        add(f"dnl_change_lsb = [{changes}]")
        add(f"net_step_lsb = [{steps}]")
        add("")
    add("# BRIDGE")
    add(f"# The bridge is Cu (1 + C_TS,l/(31 Cu)) for {TOP_L_SIZING_FF} fF on top_l: the reset switch and")
    add(f"# {WIRE_TOP_L_FF} fF of wiring and shield. After extraction it is sized again from the")
    add("# extracted C_TS,l and C_TT, and the net step must then hold on its own.")
    add("[bridge]")
    add(f"top_l_sizing_ff = {TOP_L_SIZING_FF}")
    add(f"top_l_tolerance_ff = {number(rows[0]['bound_ff'])}")
    add(f"net_step_lsb = [{1 - NET_STEP_LIMIT_LSB}, {1 + NET_STEP_LIMIT_LSB}]")
    add("")
    add("# LAYOUT LIMITS")
    add("# Figures from the nominal section of the Magic tech file, in aF/um2 and aF/um:")
    add(f"#   met4 sidewall {sidewall} with offset {offset}: C/L = {sidewall}/(s + {offset}) at gap s")
    add(f"#   met4 area {tech['area_m4']}; sidehalo {tech['sidehalo']} um, beyond which nothing is extracted")
    add(f"#   met4 over met3: overlap {tech['overlap_m4_m3']}, fringe {tech['fringe_m4_onto_m3']} down and "
        f"{tech['fringe_m3_onto_m4']} up")
    add(f"#   met4 over met2: overlap {tech['overlap_m4_m2']}, fringe {tech['fringe_m4_onto_m2']} down and "
        f"{tech['fringe_m2_onto_m4']} up")
    add("# Magic spreads an edge's fringe over the layer beside it as 0.6366 (atan(k far) - atan(k near)),")
    add("# k = 0.02 x overlap figure per um, near and far being the strip's distances from the edge.")
    add(f"# Top nets are {TOP_WIDTH_UM} um wide and bottom nets {BOTTOM_WIDTH_UM} um.")
    add("")
    add("[layout.layers]")
    add('top_nets = "met4, over their own units only"')
    add('bottom_nets = "met2, under the array"')
    add('shield = "met4, grounded, between top_m and top_l wiring"')
    add('bridge = "drawn as a unit, among grounded dummies on all four sides, over a grounded met2 plate"')
    add("dummy_rings = 1")
    add(f"via3_cuts_per_unit = {VIA3_CUTS}  # every unit, the bridge and every dummy alike")
    add("")
    add("# top_m and top_l met4 side by side with no shield between may only meet at the")
    add(f"# bridge, over at most {BRIDGE_RUN_UM} um. gap >= run x {sidewall} / C_TT - {offset}.")
    add("[layout.top_m_to_top_l]")
    add(f"parallel_run_um = {BRIDGE_RUN_UM}")
    add(f"least_gap_um = {number(limits['top_gap_at_bridge_um'], 3)}")
    add("")
    add(f"# A top net between grounded shields {SHIELD_GAP_UM} um away on both sides carries")
    add(f"# {tech['area_m4']} x {TOP_WIDTH_UM} + 2 x {sidewall}/({SHIELD_GAP_UM} + {offset}) = "
        f"{limits['top_per_um_af']:.1f} aF/um. top_l is held to the wiring the bridge is sized for")
    add("# within the C_TS,l tolerance, and top_m to its own wire load plus the C_TS,m bound.")
    add("[layout.wire_length]")
    add(f"width_um = {TOP_WIDTH_UM}")
    add(f"shield_gap_um = {SHIELD_GAP_UM}")
    add(f"af_per_um = {limits['top_per_um_af']:.1f}")
    add(f"top_l_longest_um = {limits['top_l_longest_um']:.0f}")
    add(f"top_l_tolerance_um = {limits['top_l_tolerance_um']:.0f}")
    add(f"top_m_longest_um = {limits['top_m_longest_um']:.0f}")
    add("")
    add("# Half of each top net's C_TB bound goes to running beside foreign bottom plates (met3)")
    add("# or bottom nets (met2), half to crossing bottom nets. The runs are the longest total")
    add("# length at each lateral gap, with the coupling per um beside them. A crossing of a")
    add("# bottom net costs crossing_af, so top_m crosses none. Coupling that every unit of a")
    add("# side sees alike only scales the weights, so a common-centroid strap pattern counts")
    add("# here only by what differs from one bit to another.")
    add("[layout.top_to_bottom]")
    add(f"gaps_um = [{', '.join(number(g) for g in limits['gaps_um'])}]")
    add(f"beside_met3_af_per_um = [{', '.join(f'{c:.2f}' for c in limits['lateral_m3_af_per_um'])}]")
    add(f"beside_met2_af_per_um = [{', '.join(f'{c:.2f}' for c in limits['lateral_m2_af_per_um'])}]")
    for net in ("m", "l"):
        for layer in ("m3", "m2"):
            runs = limits[f"top_{net}_run_beside_{layer}_um"]
            add(f"top_{net}_run_beside_{layer}_um = [{', '.join(number(r, 3) for r in runs)}]")
    add(f"crossing_af = {limits['crossing_af']:.1f}")
    add(f"top_m_crossings = {limits['top_m_crossings']}")
    add(f"top_l_crossings = {limits['top_l_crossings']}")
    add("least_bridge_gap_to_bottom_nets_um = " + number(tech["sidehalo"]))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out) + "\n")


def plot(rows, folder=PLOTS):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    colours = {"tt": "tab:blue", "ss_1v62_m40": "tab:purple", "ff_1v98_125": "tab:orange"}
    for row in rows:
        sweep = row["sweep"]
        figure, axes = plt.subplots(figsize=(4, 2.8), dpi=80)
        for name, corner_row in row["by_corner"].items():
            values = [p["value_ff"] for p in corner_row["points"]]
            changes = [p["dnl_change_lsb"] for p in corner_row["points"]]
            axes.plot(values, changes, "o-", markersize=3, color=colours[name], label=name)
        for sign in (1, -1):
            axes.axhline(sign * sweep.share_lsb, color="tab:red", linestyle="--", linewidth=1)
        if row["reached"]:
            axes.axvline(row["bound_ff"], color="tab:green", linewidth=1)
        axes.set_xlabel(f"{sweep.title} ({sweep.between}), fF", fontsize=8)
        axes.set_ylabel("DNL change, LSB", fontsize=8)
        axes.set_title(f"schematic DAC: bound {number(row['bound_ff'], 3)} fF, set at {row['corner']}", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.legend(fontsize=6)
        axes.grid(True, linewidth=0.3)
        figure.tight_layout()
        figure.savefig(folder / f"dac_sweep_{sweep.param}.png")
        plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-plots", action="store_true", help="write the rules only")
    parser.add_argument("--reuse", action="store_true", help="read the logs of the last sweep instead of simulating")
    arguments = parser.parse_args()

    results = run_all(arguments.reuse)
    per_corner, rows = bounds(results)
    tech = tech_figures()
    limits = layout_limits(rows, tech)
    write_rules(per_corner, rows, tech, limits)
    if not arguments.no_plots:
        plot(rows)
    for row in rows:
        print(f"{row['sweep'].param}: bound {number(row['bound_ff'])} fF at {row['corner']} ({row['limited_by']}, "
              f"{'reached' if row['reached'] else 'not reached'})")
    for name, (base, _) in per_corner.items():
        print(f"net step at {name}: {dac_dnl.net_step(base):.4f} LSB")
    print(f"wrote {RULES.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
