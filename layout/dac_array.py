#!/usr/bin/env python3
"""One side of the split DAC array, drawn with klayout.db within the limits of layout/dac_rules.toml."""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import dac_sweep  # noqa: E402

RULES = ROOT / "layout" / "dac_rules.toml"
PDK_ROOT = dac_sweep.PDK_ROOT
SCHEMATIC = ROOT / "spice" / "dac_array.spice"
OUTPUT = ROOT / "build" / "gds" / "dac_array.gds"
CELL = "dac_array"

LAYERS = {"met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
          "via3": (70, 44), "met4": (71, 20), "capm": (89, 44)}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# KIT RULES (sky130A KLayout deck and Magic tech file)
GRID = 0.005
CAPM_M3_ENCLOSURE = 0.14
PLATE_SPACING = 1.25  # 1.2 from the bottom plate (capm.2b_a) and 1.34 from capm in Magic
CAPM_VIA = 0.14  # capm enclosure of via3 and capm spacing to a plain via3
VIA2_TO_CAPM = 0.2  # Magic wants 0.1 from its grown via2
VIA1, VIA2, VIA3 = 0.15, 0.2, 0.2
VIA_SPACE = 0.2
ENCLOSE = 0.085  # on two adjacent sides of via1 and via2
M4_VIA3 = 0.065
ROUTE = 0.3  # met1, met2 and met3 minimum width
SPACE = 0.3

# DRAWING CHOICES
BOTTOM_WIDTH = 0.3  # the bottom-net width that crossing_af in dac_rules.toml assumes
TAB = 0.36  # bottom-plate tab that holds the via2 or the top_m via3
ROW_GAP = 1.25  # plate to plate down a column, with no grid line between
TRACK_PITCH = 0.6
TRACKS = 4
SPOT_MARGIN = 0.1  # grid met3 beyond a dummy's via2 onto it
VIA_SPOT = SPOT_MARGIN + VIA2 / 2  # depth of that via2 into the column line
EDGE_MARGIN = 0.25
COLLECTOR_PITCH = 0.6
FRAME_TOP = 2.0
# top_l met4 over the bridge beyond its strap (w, h um). It adds the C_TS,l/31 of
# the bridge's sizing as wiring, which does not move with the MIM's cap corner as
# C_TS,l itself does not. The width follows the bridge needed, as
# scripts/dac_couplings.py finds it from the extraction.
BRIDGE_TRIM = (1.06, 4.0)
SPARE_PAD_X = 1.6  # via3 column of a dummy that a top net crosses, beside that net


def snap(value):
    return round(value / GRID) * GRID


def nm(value):
    return int(round(snap(value) * 1000))


@dataclass
class Site:
    column: int
    row: int
    kind: str  # unit, dummy, bridge
    net: str = "avss"  # top plate
    bottom: str = "avss"  # bottom plate
    tab: str = "left"
    cover: str = ""  # top net strap that crosses a dummy
    lift: float = 0.0  # above the pitch, to clear a tab below


@dataclass
class Drawing:
    layout: db.Layout
    cell: db.Cell
    shapes: dict = field(default_factory=dict)  # (net, layer): Region
    labels: list = field(default_factory=list)

    def add(self, net, layer, left, bottom, right, top):
        box = db.Box(nm(min(left, right)), nm(min(bottom, top)), nm(max(left, right)), nm(max(bottom, top)))
        self.shapes.setdefault((net, layer), db.Region()).insert(box)

    def region(self, net, layer):
        return self.shapes.get((net, layer), db.Region()).merged()

    def layer(self, layer, nets=None):
        region = db.Region()
        for (net, name), shapes in self.shapes.items():
            if name == layer and (nets is None or net in nets):
                region += shapes
        return region.merged()

    def label(self, text, layer, x, y):
        self.labels.append((text, layer, x, y))

    def write(self, path):
        for name, spec in LAYERS.items():
            index = self.layout.layer(*spec)
            self.cell.shapes(index).insert(self.layer(name))
        for text, layer, x, y in self.labels:
            self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.Text(text, db.Trans(nm(x), nm(y))))
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# INPUTS

def read_rules(path=RULES):
    rules = tomllib.loads(path.read_text())
    layers = rules["layout"]["layers"]
    for key, wanted in (("top_nets", "met4"), ("bottom_nets", "met2"), ("shield", "met4")):
        if layers[key].split(",")[0].strip() != wanted:
            raise SystemExit(f"{path.name}: this script draws {key} on {wanted}, the rules ask for {layers[key]}")
    return rules


def read_capacitors(path=SCHEMATIC):
    """(w, l) of a unit and of the bridge, from the schematic."""
    sizes = {}
    for name, w, l in re.findall(r"(?im)^(X\w+)\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)", path.read_text()):
        sizes[name.lower()] = (float(w), float(l))
    units = {size for name, size in sizes.items() if re.fullmatch(r"xc\d_\d+", name)}
    if len(units) != 1 or "xcbridge" not in sizes:
        raise SystemExit(f"{path.name}: expected one unit size and a bridge, found {sorted(units)}")
    return units.pop(), sizes["xcbridge"]


# PLACEMENT
# Each column of a block runs from row 1 up to row 8. Point symmetry about the
# block centre puts every bit's centroid there, and each column lists its bits in
# runs so that every bottom-plate stub reaches its track without crossing another.
MSB_COLUMNS = (
    (9, 9, 9, 9, 8, 8, 7, 6),
    (9, 9, 9, 9, 8, 8, 7, 5),
    (None, 7, 8, 8, 9, 9, 9, 9),
    (6, 7, 8, 8, 9, 9, 9, 9),
)


def placement():
    """Sites of the array: ring, MSB block, separator column, LSB block, bridge and the dummy above it."""
    sites = {}
    columns, rows = 11, 10
    for column in range(columns):
        for row in range(rows):
            tab = "right" if column > 5 else "left"
            sites[column, row] = Site(column, row, "dummy", tab=tab)
    for index, bits in enumerate(MSB_COLUMNS):
        for row, bit in enumerate(bits, start=1):
            msb, lsb = (index + 1, row), (9 - index, row)
            if bit is None:
                sites[msb].cover, sites[lsb].cover = "top_m", "top_l"
                continue
            sites[msb] = Site(*msb, "unit", "top_m", f"bot{bit}", "left")
            sites[lsb] = Site(*lsb, "unit", "top_l", f"bot{bit - 5}", "right")
    for column in range(1, 5):
        sites[column, 0].cover = sites[column, rows - 1].cover = "top_m"
    sites[5, rows - 1] = Site(5, rows - 1, "bridge", "top_l", "top_m", "top")
    sites[5, rows] = Site(5, rows, "dummy", lift=TAB)
    return sites


def check_placement(sites, rules):
    units = [site for site in sites.values() if site.kind == "unit"]
    counts = {}
    for site in units:
        counts.setdefault(site.bottom, []).append((site.column, site.row))
    for bit in range(10):
        wanted = 1 << (bit % 5)
        places = counts.get(f"bot{bit}", [])
        if len(places) != wanted:
            raise SystemExit(f"bit {bit} has {len(places)} units, not {wanted}")
    for net, centre in (("top_m", 2.5), ("top_l", 7.5)):
        for bit in range(16):
            places = [(c, r) for c, r in counts.get(f"bot{bit}", []) if sites[c, r].net == net]
            if len(places) > 1:
                x = sum(c for c, _ in places) / len(places)
                y = sum(r for _, r in places) / len(places)
                if abs(x - centre) > 1e-9 or abs(y - 4.5) > 1e-9:
                    raise SystemExit(f"bot{bit} is not common-centroid: ({x}, {y})")
    rings = rules["layout"]["layers"]["dummy_rings"]
    for site in units:
        for dc in range(-rings, rings + 1):
            for dr in range(-rings, rings + 1):
                neighbour = sites.get((site.column + dc, site.row + dr))
                if neighbour is None or (neighbour.kind == "unit" and neighbour.net != site.net):
                    raise SystemExit(f"unit at {site.column, site.row} lacks its ring of dummies")
    bridge = next(site for site in sites.values() if site.kind == "bridge")
    for dc, dr in ((1, 0), (-1, 0), (0, 1), (0, -1)):
        if sites.get((bridge.column + dc, bridge.row + dr), Site(0, 0, "none")).kind != "dummy":
            raise SystemExit("the bridge must have a grounded dummy on all four sides")


# GEOMETRY

@dataclass(frozen=True)
class Grid:
    unit: tuple
    bridge: tuple
    pitch_x: float
    pitch_y: float
    column_line: float

    def centre(self, site):
        return site.column * self.pitch_x, site.row * self.pitch_y + site.lift

    def size(self, site):
        return self.bridge if site.kind == "bridge" else self.unit

    def hole(self, site):
        """Half width and half height of the opening that the grounded met3 grid leaves round a plate."""
        w, l = self.size(site)
        margin = CAPM_M3_ENCLOSURE + PLATE_SPACING
        return w / 2 + margin, l / 2 + margin


def make_grid(unit, bridge):
    hole_x = unit[0] + 2 * (CAPM_M3_ENCLOSURE + PLATE_SPACING)
    plate_y = max(unit[1], bridge[1]) + 2 * CAPM_M3_ENCLOSURE
    column_line = snap(track_depth(TRACKS - 1) + BOTTOM_WIDTH / 2 + EDGE_MARGIN + 0.05)
    return Grid(unit, bridge, snap(hole_x + column_line), snap(plate_y + ROW_GAP), column_line)


def track_x(grid, site, depth):
    """x of the spot at a given depth into the column line on the site's tab side."""
    x, _ = grid.centre(site)
    hole_x, _ = grid.hole(site)
    sign = -1 if site.tab == "left" else 1
    return x + sign * (hole_x + depth)


def track_depth(index):
    return SPOT_MARGIN + VIA2 + ENCLOSE + VIA_SPACE + BOTTOM_WIDTH / 2 + index * TRACK_PITCH


def cuts(drawing, net, layer, x, y, count, along="y", size=VIA3):
    """A line of square cuts centred on (x, y)."""
    pitch = size + VIA_SPACE
    for index in range(count):
        offset = (index - (count - 1) / 2) * pitch
        cx, cy = (x, y + offset) if along == "y" else (x + offset, y)
        drawing.add(net, layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def draw_capacitor(drawing, grid, site, rules):
    """capm, its met3 plate with the tab, and the via3 cuts on capm under a met4 pad."""
    x, y = grid.centre(site)
    w, l = grid.size(site)
    left, bottom = snap(x - w / 2), snap(y - l / 2)
    right, top = left + w, bottom + l
    drawing.add(site.net, "capm", left, bottom, right, top)
    plate = [left - CAPM_M3_ENCLOSURE, bottom - CAPM_M3_ENCLOSURE, right + CAPM_M3_ENCLOSURE, top + CAPM_M3_ENCLOSURE]
    if site.tab == "left":
        plate[0] -= TAB
    elif site.tab == "right":
        plate[2] += TAB
    else:
        plate[3] += TAB
    drawing.add(site.bottom, "met3", *plate)

    count = rules["layout"]["layers"]["via3_cuts_per_unit"]
    pad_x = x if not site.cover else x + SPARE_PAD_X
    cuts(drawing, site.net, "via3", pad_x, y, count)
    reach = (count * VIA3 + (count - 1) * VIA_SPACE) / 2 + M4_VIA3
    half = max(rules["layout"]["wire_length"]["width_um"], VIA3 + 2 * M4_VIA3) / 2
    drawing.add(site.net, "met4", pad_x - half, y - reach, pad_x + half, y + reach)


def draw_bottom_contact(drawing, grid, site, depth):
    """via2 in the tab and a met2 stub into the column line, to a track or to a via2 onto the grid."""
    x, y = grid.centre(site)
    w, _ = grid.size(site)
    sign = -1 if site.tab == "left" else 1
    via_x = x + sign * (w / 2 + VIA2_TO_CAPM + VIA2 / 2)
    half = VIA2 / 2 + ENCLOSE
    drawing.add(site.bottom, "via2", via_x - VIA2 / 2, y - VIA2 / 2, via_x + VIA2 / 2, y + VIA2 / 2)
    drawing.add(site.bottom, "met2", via_x - half, y - half, via_x + half, y + half)
    end = track_x(grid, site, depth)
    far = end + sign * BOTTOM_WIDTH / 2 * (depth != VIA_SPOT)
    drawing.add(site.bottom, "met2", via_x, y - BOTTOM_WIDTH / 2, far, y + BOTTOM_WIDTH / 2)
    if depth == VIA_SPOT:
        drawing.add("avss", "via2", end - VIA2 / 2, y - VIA2 / 2, end + VIA2 / 2, y + VIA2 / 2)
        drawing.add("avss", "met2", end - half, y - half, end + half, y + half)
    return end


def draw(rules, unit, bridge):
    sites = placement()
    check_placement(sites, rules)
    grid = make_grid(unit, bridge)
    width = rules["layout"]["wire_length"]["width_um"]
    half = width / 2
    layout = db.Layout()
    layout.dbu = 0.001
    drawing = Drawing(layout, layout.create_cell(CELL))

    rows = max(row for _, row in sites) + 1
    columns = max(column for column, _ in sites) + 1
    xs = [column * grid.pitch_x for column in range(columns)]
    ys = [row * grid.pitch_y for row in range(rows)]
    row_gap = [y + grid.pitch_y / 2 for y in ys]

    # CAPACITORS
    for site in sites.values():
        draw_capacitor(drawing, grid, site, rules)

    # BOTTOM NETS
    # Tracks run down the column lines under the grounded grid. The nearest track
    # serves the bit whose top unit is lowest in the column.
    tracks = {}
    for column in range(columns):
        stack = [sites[column, row] for row in range(rows) if (column, row) in sites]
        units = [site for site in stack if site.kind == "unit"]
        order = sorted({site.bottom for site in units}, key=lambda net: max(s.row for s in units if s.bottom == net))
        if len(order) > TRACKS:
            raise SystemExit(f"column {column} needs {len(order)} tracks")
        for site in stack:
            if site.kind == "unit":
                index = order.index(site.bottom)
                for other in order[:index]:
                    if max(s.row for s in units if s.bottom == other) >= site.row:
                        raise SystemExit(f"the stub at {site.column, site.row} would cross the track of {other}")
                end = draw_bottom_contact(drawing, grid, site, track_depth(index))
                tracks.setdefault((column, site.bottom), [end, grid.centre(site)[1]])
                tracks[column, site.bottom][1] = max(tracks[column, site.bottom][1], grid.centre(site)[1])
            elif site.kind == "dummy":
                draw_bottom_contact(drawing, grid, site, VIA_SPOT)

    hole_y0 = grid.hole(sites[0, 0])[1]
    collector_top = ys[0] - hole_y0 - EDGE_MARGIN - ROUTE
    nets = sorted({net for _, net in tracks}, key=lambda net: -int(net[3:]))
    level = {net: (9 - int(net[3:])) % 5 for net in nets}
    frame_left = xs[0] - grid.pitch_x / 2
    frame_right = xs[-1] + grid.pitch_x / 2
    spans = {}
    for (column, net), (x, top) in tracks.items():
        y = collector_top - level[net] * COLLECTOR_PITCH
        drawing.add(net, "met2", x - BOTTOM_WIDTH / 2, y - VIA1 / 2 - ENCLOSE, x + BOTTOM_WIDTH / 2, top + BOTTOM_WIDTH / 2)
        drawing.add(net, "via1", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
        spans.setdefault(net, []).append(x)
    for net, places in spans.items():
        y = collector_top - level[net] * COLLECTOR_PITCH
        msb = int(net[3:]) >= 5
        left = frame_left + EDGE_MARGIN if msb else min(places) - VIA1 / 2 - ENCLOSE
        right = max(places) + VIA1 / 2 + ENCLOSE if msb else frame_right - EDGE_MARGIN
        drawing.add(net, "met1", left, y - ROUTE / 2, right, y + ROUTE / 2)
        drawing.label(net, "met1", left + ROUTE / 2 if msb else right - ROUTE / 2, y)
    frame_bottom = collector_top - 4 * COLLECTOR_PITCH - ROUTE / 2 - EDGE_MARGIN - 0.5

    # GROUNDED GRID
    frame_top = ys[-1] + grid.pitch_y / 2 + FRAME_TOP
    frame = db.Region(db.Box(nm(frame_left), nm(frame_bottom), nm(frame_right), nm(frame_top)))
    for site in sites.values():
        x, y = grid.centre(site)
        hx, hy = grid.hole(site)
        hy = max(hy, grid.pitch_y / 2)
        frame -= db.Region(db.Box(nm(x - hx), nm(y - hy), nm(x + hx), nm(y + hy)))
    drawing.shapes.setdefault(("avss", "met3"), db.Region()).insert(frame)
    drawing.label("avss", "met3", frame_left + 0.5, frame_bottom + 0.5)

    # BRIDGE SURROUNDINGS
    bridge_site = next(site for site in sites.values() if site.kind == "bridge")
    bx, by = grid.centre(bridge_site)
    hx, hy = grid.hole(bridge_site)
    reach = grid.column_line / 2
    drawing.add("avss", "met2", bx - hx - reach, by - hy - 0.3, bx + hx + reach, by + hy + 0.3)
    for side in (-1, 1):
        for offset in (-2, 0, 2):
            cx = bx + side * (hx + reach / 2)
            drawing.add("avss", "via2", cx - VIA2 / 2, by + offset - VIA2 / 2, cx + VIA2 / 2, by + offset + VIA2 / 2)

    # TOP NETS
    # Every unit's strap crosses its whole site, so each unit sees the same wiring
    # above it. top_m straps also cross the ring dummies at both ends.
    msb_columns = sorted({c for (c, r), s in sites.items() if s.net == "top_m" and s.kind == "unit"})
    lsb_columns = sorted({c for (c, r), s in sites.items() if s.net == "top_l" and s.kind == "unit"})
    w_b, l_b = grid.bridge
    land_y = by + l_b / 2 + CAPM_VIA + GRID * 2 + VIA3 / 2
    land_x = bx - w_b / 2 + 1.0
    top_m_bus = land_y
    for column in msb_columns:
        drawing.add("top_m", "met4", xs[column] - half, row_gap[0] - grid.pitch_y, xs[column] + half, top_m_bus + half)
    drawing.add("top_m", "met4", xs[msb_columns[0]] - half, top_m_bus - half, land_x, top_m_bus + half)
    cuts(drawing, "top_m", "via3", land_x, land_y, 2, along="x")
    span = VIA3 + VIA_SPACE / 2 + M4_VIA3
    drawing.add("top_m", "met4", land_x - span, land_y - VIA3 / 2 - M4_VIA3, land_x + span, land_y + VIA3 / 2 + M4_VIA3)
    drawing.label("top_m", "met4", xs[msb_columns[0]], top_m_bus)

    # The top_l bus runs between the top row of LSB units and the ring, as far
    # from the units as the least gap of the rules allows.
    below = sites[lsb_columns[0], bridge_site.row - 1]
    plate_top = grid.centre(below)[1] + grid.size(below)[1] / 2 + CAPM_M3_ENCLOSURE
    top_l_bus = snap(plate_top + rules["layout"]["top_to_bottom"]["gaps_um"][0] + 2 * GRID + half)
    for column in lsb_columns:
        drawing.add("top_l", "met4", xs[column] - half, row_gap[0], xs[column] + half, top_l_bus + half)
    drawing.add("top_l", "met4", bx - half, top_l_bus - half, xs[lsb_columns[-1]] + half, top_l_bus + half)
    drawing.add("top_l", "met4", bx - half, top_l_bus - half, bx + half, by + grid.pitch_y / 2)
    trim_w, trim_h = BRIDGE_TRIM
    drawing.add("top_l", "met4", bx - half - trim_w / 2, by - trim_h / 2, bx + half + trim_w / 2, by + trim_h / 2)
    drawing.label("top_l", "met4", xs[lsb_columns[-1]], top_l_bus)

    # SHIELD
    # The last top_m strap faces the bridge's strap across a column line that no
    # dummy covers, so a grounded strap runs there up to just below the top_m bus.
    shield_x = xs[msb_columns[-1]] + grid.pitch_x / 2
    shield_top = top_m_bus - half - SPACE - 2 * GRID
    drawing.add("avss", "met4", shield_x - half, top_l_bus - half, shield_x + half, shield_top)
    for y in (top_l_bus, (top_l_bus + shield_top) / 2, shield_top - VIA3):
        cuts(drawing, "avss", "via3", shield_x, y, 1)

    # GROUNDED STRAPS
    # Dummies that no top net crosses carry a grounded strap of the same width,
    # tied to the frame at the ends of its column. Those that a top net crosses
    # take their via3 column beside it and a stub out to the column line.
    lowest = {column: min(r for c, r in sites if c == column) for column in range(columns)}
    highest = {column: max(r for c, r in sites if c == column) for column in range(columns)}
    for site in sites.values():
        if site.kind != "dummy":
            continue
        x, y = grid.centre(site)
        hx, hy = grid.hole(site)
        if site.cover:
            px = x + SPARE_PAD_X
            line = x + hx + 0.5
            drawing.add("avss", "met4", px - half, y - half, line + half, y + half)
            cuts(drawing, "avss", "via3", line, y, 1)
            continue
        low, high = y - grid.pitch_y / 2 - half, y + grid.pitch_y / 2 + half
        if site.column in lsb_columns and site.row == 0:
            high = row_gap[0] - half - SPACE - 0.1
        if site.column in lsb_columns and site.row == bridge_site.row:
            low = top_l_bus + half + SPACE + 0.1
        if (site.column, site.row) == (bridge_site.column, bridge_site.row - 1):
            high = top_l_bus - half - SPACE - 0.1
        if (site.column, site.row) == (bridge_site.column, bridge_site.row + 1):
            low = y - 1.0
        if site.row == lowest[site.column]:
            low = y - hy - 0.6
            cuts(drawing, "avss", "via3", x, y - hy - 0.35, 1)
        if site.row == highest[site.column]:
            high = y + hy + 0.6
            cuts(drawing, "avss", "via3", x, y + hy + 0.35, 1)
        drawing.add("avss", "met4", x - half, low, x + half, high)

    return drawing, sites, grid


# LIMITS

def beside(gap, gaps, per_um):
    """Coupling per um of a top net beside a bottom net at a lateral gap, linear between the listed gaps."""
    if gap < gaps[0]:
        return math.inf
    for (g0, c0), (g1, c1) in zip(zip(gaps, per_um), zip(gaps[1:], per_um[1:])):
        if g0 <= gap <= g1:
            return c0 + (c1 - c0) * (gap - g0) / (g1 - g0)
    return 0.0


def report(drawing, sites, grid, rules):
    """Hold the drawing to the limits and print each against its value."""
    problems = []
    width = rules["layout"]["wire_length"]["width_um"]
    top_m, top_l = drawing.region("top_m", "met4"), drawing.region("top_l", "met4")
    shields = drawing.region("avss", "met4")
    tech = dac_sweep.tech_figures()
    sidewall, offset = tech["sidewall_m4"]

    # top_m against top_l
    limit = rules["layout"]["top_m_to_top_l"]
    budget = limit["parallel_run_um"] * sidewall / (limit["least_gap_um"] + offset)
    coupling = 0.0
    for pair in top_m.separation_check(top_l, nm(limit["least_gap_um"]), False, db.Metrics.Projection, shielded=False).each():
        box = pair.bbox()
        run = min(pair.first.length(), pair.second.length()) / 1000
        gap = pair.distance() / 1000
        if not (shields & db.Region(box)).is_empty():
            continue
        coupling += run * sidewall / (gap + offset)
    print(f"top_m beside top_l unshielded: {coupling:.1f} aF by the sidewall figure, limit {budget:.1f} aF")
    if coupling > budget:
        problems.append("top_m runs too close to top_l")

    # crossings of bottom nets
    bottoms = db.Region()
    for bit in range(10):
        bottoms += drawing.region(f"bot{bit}", "met2")
    cover = drawing.layer("met3")
    exposed = bottoms - cover
    limits = rules["layout"]["top_to_bottom"]
    for net, region in (("top_m", top_m), ("top_l", top_l)):
        crossings = (region & exposed).merged().count()
        print(f"{net} crossings of bottom nets: {crossings}, limit {limits[net + '_crossings']}")
        if crossings > limits[f"{net}_crossings"]:
            problems.append(f"{net} crosses bottom nets {crossings} times")

    # runs beside bottom plates and exposed bottom nets
    # The run limits are a coupling budget, run x coupling per um at each listed
    # gap. A facing run is charged the coupling at its own gap, taken as linear
    # between listed gaps, and only what differs from the common-centroid share of
    # each bit counts, with the other array's bottom nets counted whole.
    gaps = limits["gaps_um"]
    units = [site for site in sites.values() if site.kind == "unit"]
    for net, region in (("top_m", top_m), ("top_l", top_l)):
        own = {bit: sum(1 for s in units if s.net == net and s.bottom == f"bot{bit}") for bit in range(10)}
        for layer, key in (("met3", "m3"), ("met2", "m2")):
            per_um = limits[f"beside_met{key[1]}_af_per_um"]
            runs = limits[f"{net}_run_beside_{key}_um"]
            budget = min(run * coupling for run, coupling in zip(runs, per_um) if math.isfinite(run))
            coupled = {}
            for bit in range(10):
                target = drawing.region(f"bot{bit}", layer)
                if layer == "met2":
                    target = target - cover
                pairs = region.separation_check(target, nm(gaps[-1]), False, db.Metrics.Projection, shielded=False)
                coupled[bit] = sum(min(p.first.length(), p.second.length()) / 1000 * beside(p.distance() / 1000, gaps, per_um)
                                   for p in pairs.each())
            members = sum(own.values())
            mean = sum(coupled[b] for b in own if own[b]) / members
            excess = sum(abs(coupled[b] - own[b] * mean) for b in own if own[b]) / 2
            excess += sum(coupled[b] for b in own if not own[b])
            print(f"{net} beside {layer} of bottom nets: {excess:.2f} aF beyond the common share, budget {budget:.1f} aF")
            if excess > budget:
                problems.append(f"{net} runs beside {layer} of bottom nets for {excess:.2f} aF")

    # wire lengths outside the net's own units
    wire = rules["layout"]["wire_length"]
    for net, region in (("top_m", top_m), ("top_l", top_l)):
        inside = db.Region()
        for site in sites.values():
            if site.net == net and site.kind != "dummy":
                x, y = grid.centre(site)
                inside.insert(db.Box(nm(x - grid.pitch_x / 2), nm(y - grid.pitch_y / 2), nm(x + grid.pitch_x / 2), nm(y + grid.pitch_y / 2)))
        length = (region - inside).area() / 1e6 / width
        longest = wire[f"{net}_longest_um"]
        print(f"{net} wiring beyond its own units: {length:.1f} um, limit {longest} um")
        if length > longest:
            problems.append(f"{net} wiring is {length:.1f} um long")

    # via3 cuts on every capacitor
    via3 = drawing.layer("via3")
    count = rules["layout"]["layers"]["via3_cuts_per_unit"]
    for key, capm in ((key, shapes) for key, shapes in drawing.shapes.items() if key[1] == "capm"):
        for plate in capm.merged().each():
            found = (via3 & db.Region(plate)).count()
            if found != count:
                problems.append(f"a capacitor of {key[0]} has {found} via3 cuts")
    print(f"via3 cuts: {count} on every unit, dummy and the bridge")

    # bridge: grounded met2 beneath, no bottom net within the gap
    bridge = next(site for site in sites.values() if site.kind == "bridge")
    plate = drawing.region("top_m", "met3")
    gap = limits["least_bridge_gap_to_bottom_nets_um"]
    nearest = math.inf
    for bit in range(10):
        for layer in ("met2", "met3"):
            pairs = plate.separation_check(drawing.region(f"bot{bit}", layer), nm(gap), False, db.Metrics.Projection)
            for pair in pairs.each():
                nearest = min(nearest, pair.distance() / 1000)
            if not (plate & drawing.region(f"bot{bit}", layer)).is_empty():
                nearest = 0
    under = plate - drawing.region("avss", "met2")
    print(f"bridge: nearest bottom net {'beyond ' + str(gap) if math.isinf(nearest) else f'{nearest:.2f}'} um, "
          f"least {gap} um, {'all' if under.is_empty() else 'not all'} of its plate over grounded met2")
    if nearest < gap or not under.is_empty():
        problems.append("a bottom net lies within the bridge's gap, or its plate is not over grounded met2")
    return problems


def picture(gds, path, size=(900, 620)):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PDK_ROOT / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    path.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(path), *size)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lenient", action="store_true", help="list broken limits but keep the GDS and exit 0")
    parser.add_argument("--png", help="also render the layout to this picture")
    arguments = parser.parse_args()
    rules = read_rules()
    unit, bridge = read_capacitors()
    drawing, sites, grid = draw(rules, unit, bridge)
    drawing.write(OUTPUT)
    if arguments.png:
        picture(OUTPUT, Path(arguments.png))
    problems = report(drawing, sites, grid, rules)
    box = drawing.cell.dbbox()
    print(f"wrote {OUTPUT.relative_to(ROOT)}: {box.width():.2f} x {box.height():.2f} um, "
          f"pitch {grid.pitch_x} x {grid.pitch_y} um, bridge {bridge[0]} x {bridge[1]} um")
    for problem in problems:
        print(f"limit broken: {problem}")
    if problems and not arguments.lenient:
        raise SystemExit(1)


if __name__ == "__main__":
    main()
