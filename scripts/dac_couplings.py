#!/usr/bin/env python3
"""Top-plate couplings of the extracted DAC array against their bounds, and the bridge they call for."""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import dac_sweep  # noqa: E402

NETLIST = ROOT / "build" / "extracted" / "dac_array.spice"
RULES = ROOT / "layout" / "dac_rules.toml"
DOC = ROOT / "doc" / "dac_synthesis.md"
HEADING = "## Extracted couplings"

CELL = "dac_array"
MSB_BITS = range(9, 4, -1)
LSB_BITS = range(4, -1, -1)
GROUNDS = {"0", "gnd", "avss", "untied_substrate", "vsubs"}

# The kit's nominal MIM figures (sw_cap_mim_ca, sw_cap_mim_dw)
MIM_FF_PER_UM2 = 2.0
MIM_GROWTH_UM = 0.15
MIM = "sky130_fd_pr__cap_mim_m3_1"

# The reset switch on top_l, besides the array's own wiring, that the bridge is sized for
SWITCH_FF = dac_sweep.TOP_L_SIZING_FF - dac_sweep.WIRE_TOP_L_FF


@dataclass
class Array:
    units: dict  # bottom net: [fF of each MIM whose top plate is that bit's top net]
    bridge_ff: float
    wiring: dict  # frozenset of two nets: fF of extracted wiring between them


def top_net(bit):
    return "top_m" if bit >= 5 else "top_l"


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([a-z]*)", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "m": 1e-3}
    if match[2] not in scale:
        raise ValueError(f"unknown unit in {text}")
    return float(match[1]) * scale[match[2]]


def read(text, cell=CELL):
    """The array's MIMs and wiring capacitors from the .subckt of a SPICE netlist."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text)
    if not body:
        raise ValueError(f"no .subckt {cell} in the netlist")
    ports = body[1].lower().split()
    missing = {"top_m", "top_l", "avss", *(f"bot{bit}" for bit in range(10))} - set(ports)
    if missing:
        raise ValueError(f"the .subckt {cell} lacks the ports {sorted(missing)}")
    units, bridge, wiring = {f"bot{bit}": [] for bit in range(10)}, [], {}
    for line in body[2].replace("\n+", " ").lower().split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("x") and MIM in words:
            top, bottom = words[1], words[2]
            size = dict(word.split("=", 1) for word in words[3:] if "=" in word)
            farads = MIM_FF_PER_UM2 * (number(size["w"]) + MIM_GROWTH_UM) * (number(size["l"]) + MIM_GROWTH_UM)
            if (top, bottom) == ("top_l", "top_m"):
                bridge.append(farads)
            elif bottom in units and top == top_net(int(bottom[3:])):
                units[bottom].append(farads)
            elif not (top in GROUNDS and bottom in GROUNDS):
                raise ValueError(f"a MIM from {top} to {bottom} belongs to no bit")
        elif words[0].startswith("c") and len(words) >= 4:
            a, b = ("avss" if node in GROUNDS else node for node in words[1:3])
            if a != b:
                key = frozenset((a, b))
                wiring[key] = wiring.get(key, 0.0) + number(words[3]) * 1e15
    if len(bridge) != 1:
        raise ValueError(f"expected one bridge from top_l to top_m, found {len(bridge)}")
    for bit in range(10):
        if len(units[f"bot{bit}"]) != 1 << (bit % 5):
            raise ValueError(f"bit {bit} has {len(units[f'bot{bit}'])} units")
    return Array(units, bridge[0], wiring)


def between(array, a, b):
    return array.wiring.get(frozenset((a, b)), 0.0)


def to_ground(array, net):
    """Wiring from net to every node that no bit drives: avss and the substrate."""
    return between(array, net, "avss")


# COUPLINGS

def bits(array):
    """Per bit: units, branch fF, coupling to its own top net, the common-centroid share and the rest."""
    rows = []
    for side, members in ((("top_m", MSB_BITS), ("top_l", LSB_BITS))):
        couplings = {bit: between(array, side, f"bot{bit}") for bit in members}
        count = sum(len(array.units[f"bot{bit}"]) for bit in members)
        per_unit = sum(couplings.values()) / count
        for bit in members:
            units = array.units[f"bot{bit}"]
            share = len(units) * per_unit
            rows.append({"bit": bit, "net": side, "units": len(units), "branch_ff": sum(units),
                         "coupling_ff": couplings[bit], "share_ff": share, "excess_ff": couplings[bit] - share,
                         "relative_pct": 100 * couplings[bit] / sum(units),
                         "excess_pct": 100 * (couplings[bit] - share) / sum(units)})
    return rows


def foreign(array):
    """Coupling of each top net to the bottom nets of the other array, fF."""
    return {"top_m": sum(between(array, "top_m", f"bot{bit}") for bit in LSB_BITS),
            "top_l": sum(between(array, "top_l", f"bot{bit}") for bit in MSB_BITS)}


def totals(array, rows, bounds):
    """What differs from bit to bit on each top net, against its bound."""
    away = foreign(array)
    out = {}
    for side, key in (("top_m", "c_tb_m"), ("top_l", "c_tb_l")):
        excess = sum(abs(row["excess_ff"]) for row in rows if row["net"] == side)
        out[side] = {"excess_ff": excess, "foreign_ff": away[side], "total_ff": excess + away[side],
                     "bound_ff": bounds[key]["bound_ff"]}
    return out


# BRIDGE

def bridge_needed(array, switch_ff=SWITCH_FF):
    """Bridge capacitance, MIM and wiring, for a split step of exactly 1 LSB.

    An LSB unit seen from top_m through the bridge must weigh 1/32 of an MSB unit:
    a Cb / (31 a + Cb + C_TS,l) = b / 32, a and b being the mean unit of each array
    with its own wiring to the bottom nets. With a = b = Cu this is Cu (1 + C_TS,l/(31 Cu)).
    """
    msb = sum(sum(array.units[f"bot{bit}"]) + between(array, "top_m", f"bot{bit}") for bit in MSB_BITS) / 31
    lsb = sum(sum(array.units[f"bot{bit}"]) + between(array, "top_l", f"bot{bit}") for bit in LSB_BITS) / 31
    load = to_ground(array, "top_l") + foreign(array)["top_l"] + switch_ff
    needed = msb * (31 * lsb + load) / (32 * lsb - msb)
    present = array.bridge_ff + between(array, "top_m", "top_l")
    return {"msb_unit_ff": msb, "lsb_unit_ff": lsb, "c_ts_l_ff": load, "switch_ff": switch_ff,
            "c_tt_ff": between(array, "top_m", "top_l"), "bridge_mim_ff": array.bridge_ff,
            "needed_ff": needed, "present_ff": present, "short_ff": needed - present}


# OUTPUT

def table(array, rules):
    bounds = rules["bound"]
    rows = bits(array)
    sums = totals(array, rows, bounds)
    size = bridge_needed(array)
    lines = [HEADING, "",
             "The table lists every capacitor of the extracted array (`signoff extract signoff/dac_array.toml "
             "dac_array`, written by `python3 scripts/dac_couplings.py --write`) from a top net to a bottom net, "
             "with the kit's nominal MIM figures for the branches. Coupling that every unit of a side sees alike "
             "scales the weights only. The share of each bit is its units' part of its side's coupling, and the "
             "rest is what the bounds hold. The coupling as a part of its branch is the measure of the synthesis "
             "method (\"Process-oriented synthesis of the DAC\").",
             "",
             "The bridge is a unit MIM with a top_l met4 trim over its plate. The MIM and the wiring together must "
             "give Cu (1 + C_TS,l/(31 Cu)), Cu being the mean unit with its own coupling. The trim is wiring, as "
             "C_TS,l is, so the two keep their ratio when the MIM moves with the kit's capacitor corner.",
             "",
             "| Bit | Top net | Units | Branch (fF) | Coupling (fF) | Share (fF) | Rest (fF) | Coupling of branch (%) | Rest of branch (%) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['bit']} | {row['net']} | {row['units']} | {row['branch_ff']:.1f} | {row['coupling_ff']:.4f} | "
                     f"{row['share_ff']:.4f} | {row['excess_ff']:+.4f} | {row['relative_pct']:.3f} | {row['excess_pct']:+.4f} |")
    lines += ["",
              "| Top net | Rest, all bits (fF) | To the other array's bottom nets (fF) | Total (fF) | Bound (fF) | Met |",
              "|---|---|---|---|---|---|"]
    for side, values in sums.items():
        lines.append(f"| {side} | {values['excess_ff']:.4f} | {values['foreign_ff']:.4f} | {values['total_ff']:.4f} | "
                     f"{values['bound_ff']:.4g} | {'yes' if values['total_ff'] <= values['bound_ff'] else 'no'} |")
    lines += ["",
              "| Quantity | Value (fF) |", "|---|---|",
              f"| Mean MSB unit with its own coupling | {size['msb_unit_ff']:.3f} |",
              f"| Mean LSB unit with its own coupling | {size['lsb_unit_ff']:.3f} |",
              f"| C_TS,l: top_l wiring to AVSS and substrate, and {size['switch_ff']:.1f} fF of reset switch | {size['c_ts_l_ff']:.3f} |",
              f"| C_TT: top_m to top_l wiring | {size['c_tt_ff']:.4f} |",
              f"| Bridge MIM | {size['bridge_mim_ff']:.3f} |",
              f"| Bridge needed, MIM and wiring | {size['needed_ff']:.3f} |",
              f"| Bridge drawn, MIM and wiring | {size['present_ff']:.3f} |", ""]
    return "\n".join(lines), rows, sums, size


def write_section(text, path=DOC):
    """Put the section in place of its old copy, or at the end."""
    document = path.read_text()
    start = document.find(HEADING)
    if start < 0:
        document = document.rstrip("\n") + "\n\n" + text
    else:
        following = re.search(r"(?m)^#{1,2} ", document[start + len(HEADING):])
        end = start + len(HEADING) + following.start() if following else len(document)
        document = document[:start] + text + ("\n" + document[end:] if following else "")
    path.write_text(document.rstrip("\n") + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=str(NETLIST), help="extracted netlist with .subckt dac_array")
    parser.add_argument("--write", action="store_true", help="write the table into the DAC synthesis notes")
    arguments = parser.parse_args()
    rules = tomllib.loads(RULES.read_text())
    array = read(Path(arguments.netlist).read_text())
    text, rows, sums, size = table(array, rules)
    print("non-proportional top-to-bottom coupling, share of its branch (Process-oriented synthesis of the DAC):")
    for row in rows:
        print(f"  bit {row['bit']}: {row['relative_pct']:.3f}% coupled, {row['excess_pct']:+.4f}% beyond the common share")
    for side, values in sums.items():
        print(f"{side}: {values['total_ff']:.4f} fF beyond the common share, bound {values['bound_ff']:.4g} fF")
    print(f"bridge: {size['present_ff']:.3f} fF drawn, {size['needed_ff']:.3f} fF needed "
          f"(C_TS,l {size['c_ts_l_ff']:.2f} fF, C_TT {size['c_tt_ff']:.3f} fF)")
    if arguments.write:
        write_section(text)
        print(f"wrote the table into {DOC.relative_to(ROOT)}")
    if any(values["total_ff"] > values["bound_ff"] for values in sums.values()) or not math.isfinite(size["needed_ff"]):
        raise SystemExit(1)


if __name__ == "__main__":
    main()
