import argparse
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import numpy as np
from scipy import sparse
from scipy.sparse import csgraph
from scipy.sparse.linalg import spsolve

from measure import cli
from measure.wrdata import MeasureError

# LAYERS
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal1": (126, 0)}
CUTS = {"Via1": ((19, 0), "Metal1", "Metal2"), "Via2": ((29, 0), "Metal2", "Metal3"),
        "Via3": ((49, 0), "Metal3", "Metal4"), "Via4": ((66, 0), "Metal4", "Metal5"),
        "TopVia1": ((125, 0), "Metal5", "TopMetal1")}

# RESISTANCE
ROOM_C = 27.0                                   # temperature of the kit's sheet targets
HOT_C = 125.0
SHEET_OHM = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
             "TopMetal1": 0.018}
TC1_PER_K = {"Metal1": 3400e-6, "Metal2": 3500e-6, "Metal3": 3500e-6, "Metal4": 3500e-6, "Metal5": 3500e-6,
             "TopMetal1": 3700e-6}
HOT_SHEET_OHM = {name: SHEET_OHM[name] * (1 + TC1_PER_K[name] * (HOT_C - ROOM_C)) for name in METALS}

# The vias are taken at their target resistance, because the process
# specification gives them no temperature coefficient.
CUT_OHM = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2}

# ELECTROMIGRATION
# The kit's limits hold for 11 years at 105 C. Black's equation, MTTF ~ J^-n
# exp(Ea / kT), with n = 2 and Ea = 0.9 eV scales them to the same life at
# 125 C, a factor of about 0.50.
LIMIT_C = 105.0
BLACK_EXPONENT = 2.0
ACTIVATION_EV = 0.9
BOLTZMANN_EV_PER_K = 8.617333e-5
DERATING = math.exp(ACTIVATION_EV / (BLACK_EXPONENT * BOLTZMANN_EV_PER_K)
                    * (1 / (HOT_C + 273.15) - 1 / (LIMIT_C + 273.15)))
METAL_LIMIT_MA_PER_UM = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
                         "TopMetal1": 15.0}
CUT_LIMIT_MA = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4}

# The metal density is the current crossing a row of grid edges over the
# metal's covered width there, not over the pitch, so that a wire under the
# pitch reads its own density. It is averaged over 1 um across the current, or
# over the whole width of a narrower wire, so that one grid edge beside a via
# landing or an inside corner does not stand for the wire.
AVERAGE_UM = 1.0

HBT_PINS = {"collector": 0, "base": 1, "emitter": 2}  # order of npn13G2's nodes

OPEN_OHM = 1e9
PITCH_UM = 0.25
NAME = re.compile(r"[a-z][a-z0-9_]*")


# INPUTS

@dataclass
class Budget:
    current_ma: float
    budget_ohm: float
    port: str = None    # the path has one source for each npn13G2 with its `pin` on this port
    pin: str = None


@dataclass
class Terminal:
    layer: str
    box: tuple  # x0, y0, x1, y1 in um

    def __str__(self):
        return f"{self.layer} " + " ".join(f"{value:g}" for value in self.box)


@dataclass
class Terminals:
    sources: list
    sinks: list


def positive_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def read_table(path):
    try:
        table = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from None
    budgets = {}
    for name, entry in table.items():
        if not NAME.fullmatch(name) or not isinstance(entry, dict):
            raise MeasureError(f"{path}: {name!r} is not a path table")
        if set(entry) not in ({"current_ma", "budget_ohm"}, {"current_ma", "budget_ohm", "port", "pin"}):
            raise MeasureError(f"{path}: path {name} needs current_ma and budget_ohm, perhaps port and pin, "
                               "and nothing else")
        if not all(positive_number(entry[key]) for key in ("current_ma", "budget_ohm")):
            raise MeasureError(f"{path}: path {name} needs a positive current_ma and budget_ohm")
        if "port" in entry and not (isinstance(entry["port"], str) and entry["port"] and entry["pin"] in HBT_PINS):
            raise MeasureError(f"{path}: path {name} needs a port name and a pin of {', '.join(HBT_PINS)}")
        budgets[name] = Budget(float(entry["current_ma"]), float(entry["budget_ohm"]), entry.get("port"), entry.get("pin"))
    if not budgets:
        raise MeasureError(f"{path}: no paths")
    return budgets


def read_terminal(path, name, item):
    if not (isinstance(item, list) and len(item) == 5 and isinstance(item[0], str)
            and all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                    for value in item[1:])):
        raise MeasureError(f"{path}: path {name}: {item!r} is not [layer, x0, y0, x1, y1]")
    layer, x0, y0, x1, y1 = item
    if layer not in METALS:
        raise MeasureError(f"{path}: path {name}: {layer!r} is not one of {', '.join(METALS)}")
    if not (x1 > x0 and y1 > y0):
        raise MeasureError(f"{path}: path {name}: {item!r} has no area")
    return Terminal(layer, (float(x0), float(y0), float(x1), float(y1)))


def read_terminals(path):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if not (isinstance(data, dict) and set(data) == {"paths"} and isinstance(data["paths"], dict)):
        raise MeasureError(f'{path}: expected {{"paths": {{NAME: {{"sources": [...], "sinks": [...]}}}}}}')
    paths = {}
    for name, entry in data["paths"].items():
        if not (isinstance(entry, dict) and set(entry) == {"sources", "sinks"}):
            raise MeasureError(f"{path}: path {name} needs sources and sinks and nothing else")
        ends = {}
        for side in ("sources", "sinks"):
            if not (isinstance(entry[side], list) and entry[side]):
                raise MeasureError(f"{path}: path {name} has no {side}")
            ends[side] = [read_terminal(path, name, item) for item in entry[side]]
        paths[name] = Terminals(**ends)
    return paths


def read_units(path, cell):
    """{(pin, net): count} of the npn13G2 instances in the cell's subcircuit of a netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    found, inside, seen = {}, False, False
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            inside = words[1].lower() == cell.lower()
            seen |= inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            if nodes and nodes[-1] == "npn13g2":
                if len(nodes) != 5:
                    raise MeasureError(f"{path}: {words[0]} is an npn13G2 without four nodes")
                for pin, place in HBT_PINS.items():
                    found[pin, nodes[place]] = found.get((pin, nodes[place]), 0) + 1
    if not seen:
        raise MeasureError(f"{path}: no subcircuit {cell}")
    return found


# DRAWN METAL

@dataclass
class Drawn:
    cell: str
    dbu: float
    metal: dict  # merged, so that each polygon is one island of metal
    cut: dict    # merged, so that a cut drawn twice counts once

    def box(self, terminal):
        return kdb.DBox(*terminal.box).to_itype(self.dbu)


def read_layout(path, cell=None):
    if not Path(path).is_file():
        raise MeasureError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"{path}: {error}") from None
    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise MeasureError(f"{path}: no cell {cell}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise MeasureError(f"{path}: {len(tops)} top cells; name one with --cell")
        top = tops[0]

    def flat(layer):
        index = layout.find_layer(*layer)
        region = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))
        region.merge()
        return region

    return Drawn(top.name, layout.dbu, {name: flat(layer) for name, layer in METALS.items()},
                 {name: flat(layer) for name, (layer, _, _) in CUTS.items()})


def flood(drawn, seeds):
    """The metal islands and cuts joined to the seed terminals through any chain of cuts."""
    anchors = {name: kdb.Region() for name in METALS}
    for terminal in seeds:
        anchors[terminal.layer].insert(drawn.box(terminal))
    net = {name: drawn.metal[name].interacting(anchors[name]) for name in METALS}

    # Each round that does not settle adds at least one island
    rounds = sum(region.count() for region in drawn.metal.values()) + 1
    for _ in range(rounds):
        cuts = {name: drawn.cut[name].interacting(net[low] + net[high]) for name, (_, low, high) in CUTS.items()}
        landed = {name: anchors[name].dup() for name in METALS}
        for name, (_, low, high) in CUTS.items():
            landed[low] += cuts[name]
            landed[high] += cuts[name]
        grown = {name: drawn.metal[name].interacting(landed[name]) for name in METALS}
        if all(grown[name].count() == net[name].count() for name in METALS):
            return net, cuts
        net = grown
    raise MeasureError("the flood of the net did not settle")


# GRID

@dataclass
class Grid:
    layer: str
    x0: int             # dbu
    y0: int
    pitch: int
    fill: np.ndarray    # covered fraction of each cell, rows along y
    node: np.ndarray    # node number of each covered cell, -1 elsewhere

    def raster(self, region):
        rows, cols = self.fill.shape
        areas = region.rasterize(kdb.Point(self.x0, self.y0), kdb.Vector(self.pitch, self.pitch), cols, rows)
        return np.array(areas, dtype=float).reshape(rows, cols) / float(self.pitch) ** 2

    def cell_of(self, x, y):
        col, row = (x - self.x0) // self.pitch, (y - self.y0) // self.pitch
        rows, cols = self.fill.shape
        if 0 <= row < rows and 0 <= col < cols:
            return int(self.node[row, col])
        return -1


def harmonic(a, b):
    """Fill shared by two neighbouring cells: the series of their half cells."""
    total = a + b
    return np.divide(2 * a * b, total, out=np.zeros_like(total), where=(a > 0) & (b > 0))


def grids(net, pitch):
    found, count = {}, 0
    for name, region in net.items():
        if region.is_empty():
            continue
        bbox = region.bbox()
        cols = max(1, -(-bbox.width() // pitch))
        rows = max(1, -(-bbox.height() // pitch))
        grid = Grid(name, bbox.left, bbox.bottom, pitch, np.zeros((rows, cols)), np.full((rows, cols), -1))
        grid.fill = np.clip(grid.raster(region), 0.0, 1.0)
        covered = grid.fill > 0
        grid.node[covered] = count + np.arange(np.count_nonzero(covered))
        count += np.count_nonzero(covered)
        found[name] = grid
    return found, count


def lateral(grid):
    """Neighbour pairs of one layer and their conductance, along x then along y."""
    conductance = 1.0 / HOT_SHEET_OHM[grid.layer]
    pairs = []
    for first, second in (((slice(None), slice(None, -1)), (slice(None), slice(1, None))),
                          ((slice(None, -1), slice(None)), (slice(1, None), slice(None)))):
        share = harmonic(grid.fill[first], grid.fill[second])
        keep = share > 0
        pairs.append((grid.node[first][keep], grid.node[second][keep], share[keep] * conductance))
    return pairs


def cut_nodes(grids_by_layer, cuts, drawn):
    """Each cut's centre in um and the nodes below and above it; a cut with no net metal on one side joins nothing."""
    found = []
    for name, (_, low, high) in CUTS.items():
        for polygon in cuts[name].each():
            centre = polygon.bbox().center()
            below = grids_by_layer[low].cell_of(centre.x, centre.y) if low in grids_by_layer else -1
            above = grids_by_layer[high].cell_of(centre.x, centre.y) if high in grids_by_layer else -1
            if below >= 0 and above >= 0:
                found.append((name, centre.x * drawn.dbu, centre.y * drawn.dbu, below, above))
    return found


# SOLVE

@dataclass
class PathResult:
    name: str
    ohm: float
    worst_ohm: float
    worst_source: int
    em_ratio: float
    em_where: str
    opens: list         # (source number, terminal) reaching no sink


def densest(current, width, cells):
    """Largest current over covered width among windows of `cells` edges side by side
    within one stretch of metal, or a whole stretch that is narrower. Lines run along
    axis 0, the stretches along axis 1. Returns (density, line, first, last)."""
    lines, length = current.shape
    covered = width > 0
    starts = covered & ~np.concatenate([np.zeros((lines, 1), bool), covered[:, :-1]], axis=1)
    label = (np.cumsum(starts.ravel()) * covered.ravel()).reshape(lines, length)
    ids = label.ravel()
    best = (0.0, 0, 0, 0)

    run_length = np.bincount(ids)
    run_current = np.bincount(ids, current.ravel())
    run_width = np.bincount(ids, width.ravel())
    short = np.flatnonzero(run_length <= cells)
    short = short[short > 0]
    if short.size:
        density = run_current[short] / run_width[short]
        pick = short[np.argmax(density)]
        where = np.argwhere(label == pick)
        best = (float(density.max()), int(where[0, 0]), int(where[0, 1]), int(where[-1, 1]))

    if length >= cells:
        summed = [np.cumsum(np.pad(values, ((0, 0), (1, 0))), axis=1) for values in (current, width)]
        window_current, window_width = (total[:, cells:] - total[:, :-cells] for total in summed)
        inside = (label[:, : length - cells + 1] == label[:, cells - 1:]) & (label[:, cells - 1:] > 0)
        if np.any(inside):
            density = np.where(inside, window_current / np.where(inside, window_width, 1.0), 0.0)
            line, first = np.unravel_index(np.argmax(density), density.shape)
            if density[line, first] > best[0]:
                best = (float(density[line, first]), int(line), int(first), int(first + cells - 1))
    return best


def metal_em(grid, volts, dbu):
    """Worst density over the layer's limit and where it lies, from the node voltages in mV."""
    pitch_um = grid.pitch * dbu
    cells = max(1, round(AVERAGE_UM / pitch_um))
    conductance = 1.0 / HOT_SHEET_OHM[grid.layer]
    level = np.zeros(grid.fill.shape)
    covered = grid.node >= 0
    level[covered] = volts[grid.node[covered]]

    share_x = harmonic(grid.fill[:, :-1], grid.fill[:, 1:])
    share_y = harmonic(grid.fill[:-1, :], grid.fill[1:, :])
    current_x = np.abs(share_x * conductance * (level[:, :-1] - level[:, 1:]))
    current_y = np.abs(share_y * conductance * (level[:-1, :] - level[1:, :]))

    limit = METAL_LIMIT_MA_PER_UM[grid.layer] * DERATING
    worst = (0.0, "")
    if share_x.size:
        # current along x crosses a column boundary, averaged along y
        density, line, first, last = densest(current_x.T, share_x.T * pitch_um, cells)
        x = (grid.x0 + (line + 1) * grid.pitch) * dbu
        y = (grid.y0 + (first + last + 1) / 2 * grid.pitch) * dbu
        worst = max(worst, (density / limit, f"{grid.layer} at ({x:.3f}, {y:.3f}) um, {density:.4g} mA/um along x"))
    if share_y.size:
        density, line, first, last = densest(current_y, share_y * pitch_um, cells)
        y = (grid.y0 + (line + 1) * grid.pitch) * dbu
        x = (grid.x0 + (first + last + 1) / 2 * grid.pitch) * dbu
        worst = max(worst, (density / limit, f"{grid.layer} at ({x:.3f}, {y:.3f}) um, {density:.4g} mA/um along y"))
    return worst


def solve_path(drawn, name, terminals, budget, pitch_um):
    pitch = round(pitch_um / drawn.dbu)
    if pitch < 1 or abs(pitch * drawn.dbu - pitch_um) > 1e-9:
        raise MeasureError(f"the pitch {pitch_um} um is not a whole number of database units ({drawn.dbu} um)")
    net, cuts = flood(drawn, terminals.sources)
    layers, count = grids(net, pitch)

    # conductance between nodes: the metals, then one term for each cut
    first, second, conductance = [], [], []
    for grid in layers.values():
        for a, b, g in lateral(grid):
            first.append(a)
            second.append(b)
            conductance.append(g)
    joints = cut_nodes(layers, cuts, drawn)
    first.append(np.array([joint[3] for joint in joints], dtype=int))
    second.append(np.array([joint[4] for joint in joints], dtype=int))
    conductance.append(np.array([1.0 / CUT_OHM[joint[0]] for joint in joints]))
    first, second, conductance = (np.concatenate(parts) for parts in (first, second, conductance))
    links = sparse.coo_matrix((conductance, (first, second)), shape=(count, count)).tocsr()
    _, component = csgraph.connected_components(links, directed=False)

    # sinks held at 0 V; each source spread over its cells by covered area
    grounded = np.zeros(count, bool)
    for sink in terminals.sinks:
        grid = layers.get(sink.layer)
        if grid is not None:
            area = grid.raster(net[sink.layer] & kdb.Region(drawn.box(sink)))
            grounded[grid.node[area > 0]] = True
    reached = np.isin(component, np.unique(component[grounded]))
    spread, opens = [], []
    for number, source in enumerate(terminals.sources):
        grid = layers.get(source.layer)
        nodes, weights = np.zeros(0, int), np.zeros(0)
        if grid is not None:
            area = grid.raster(net[source.layer] & kdb.Region(drawn.box(source)))
            nodes = grid.node[area > 0]
            weights = area[area > 0]
            weights = weights[reached[nodes]]
            nodes = nodes[reached[nodes]]
        if nodes.size == 0:
            opens.append((number, source))
        spread.append((nodes, weights / weights.sum() if weights.size else weights))

    # An open source's share goes to the others, as the stack's bias would send it, so that the
    # electromigration of a path with an open is not read low.
    share = budget.current_ma / max(1, len(terminals.sources) - len(opens))
    injected = np.zeros(count)
    for nodes, weights in spread:
        np.add.at(injected, nodes, share * weights)
    free = reached & ~grounded
    volts = np.zeros(count)                     # mV, from mA and ohm
    if np.any(free):
        matrix = links + links.T
        laplacian = sparse.diags(np.asarray(matrix.sum(axis=1)).ravel()) - matrix
        volts[free] = np.atleast_1d(spsolve(laplacian[free][:, free].tocsc(), injected[free]))
    if not np.all(np.isfinite(volts)):
        raise MeasureError(f"path {name}: the solve gave no finite voltages")

    source_volts = np.array([float(weights @ volts[nodes]) if nodes.size else math.inf for nodes, weights in spread])
    worst_source = int(np.argmax(source_volts))
    if opens:
        ohm = worst_ohm = OPEN_OHM
    else:
        ohm = float(source_volts.mean() / budget.current_ma)
        worst_ohm = float(source_volts[worst_source] / budget.current_ma)

    # electromigration
    worst = (0.0, "nothing carries current")
    for cut, x, y, below, above in joints:
        current = abs(volts[below] - volts[above]) / CUT_OHM[cut]
        ratio = current / (CUT_LIMIT_MA[cut] * DERATING)
        if ratio > worst[0]:
            worst = (ratio, f"{cut} at ({x:.3f}, {y:.3f}) um, {current:.4g} mA a cut")
    for grid in layers.values():
        worst = max(worst, metal_em(grid, volts, drawn.dbu))
    return PathResult(name, ohm, worst_ohm, worst_source, worst[0], worst[1], opens)


# REPORT

def check_names(budgets, paths, table, terminals):
    missing = [name for name in budgets if name not in paths]
    extra = [name for name in paths if name not in budgets]
    if missing:
        raise MeasureError(f"{terminals} has no terminals for {', '.join(missing)} of {table}")
    if extra:
        raise MeasureError(f"{table} has no entry for {', '.join(extra)} of {terminals}")


def check_units(budgets, paths, netlist, cell):
    """Every path that names a port has one source for each npn13G2 with its pin on that port."""
    asked = {name: budget for name, budget in budgets.items() if budget.port}
    if asked and netlist is None:
        raise MeasureError(f"paths {', '.join(asked)} name a port, so they need --netlist")
    if netlist is None:
        return
    units = read_units(netlist, cell)
    for name, budget in asked.items():
        count = units.get((budget.pin, budget.port.lower()), 0)
        if count != len(paths[name].sources):
            raise MeasureError(f"path {name} has {len(paths[name].sources)} sources, but {netlist} has {count} "
                               f"npn13G2 with its {budget.pin} on {budget.port}")


def figures(results, budgets):
    found = {}
    for result in results:
        found[f"path_{result.name}_ohm"] = result.ohm
        found[f"path_{result.name}_worst_ohm"] = result.worst_ohm
        found[f"path_{result.name}_em_ratio"] = result.em_ratio
    found["paths_excess_ohm"] = max(result.ohm - budgets[result.name].budget_ohm for result in results)
    found["paths_em_ratio"] = max(result.em_ratio for result in results)
    return found


def notes(results, budgets, terminals):
    lines = [f"limits of 11 years at {LIMIT_C:g} C derated to {HOT_C:g} C by Black's equation (n {BLACK_EXPONENT:g}, "
             f"Ea {ACTIVATION_EV:g} eV), a factor of {DERATING:.4f}; metal at {HOT_C:g} C by its TC1, vias at target; "
             f"metal density averaged over {AVERAGE_UM:g} um across the current or a narrower wire's width"]
    for result in results:
        budget = budgets[result.name]
        for number, source in result.opens:
            lines.append(f"{result.name}: source {number} ({source}) reaches no sink, so the path reads {OPEN_OHM:g} ohm")
        source = terminals[result.name].sources[result.worst_source]
        lines.append(f"{result.name}: {result.ohm:.4g} ohm against {budget.budget_ohm:g} at {budget.current_ma:g} mA, "
                     f"worst source {result.worst_source} ({source}) {result.worst_ohm:.4g} ohm; "
                     f"electromigration {result.em_ratio:.3g} of the limit, {result.em_where}")
    return lines


def parser():
    result = argparse.ArgumentParser(
        prog="measure.paths",
        description="Resistance and electromigration of listed paths of a drawn GDS. Each path's net is "
        "flooded from its sources through the cuts, rasterised layer by layer and solved at DC with the "
        "path's current split equally among its sources and its sinks at 0 V. Sheet resistance is taken "
        "at 125 C, the kit's electromigration limits derated from 105 to 125 C.",
    )
    result.add_argument("gds", help="layout to measure")
    result.add_argument("--terminals", required=True, help="JSON with each path's source and sink boxes")
    result.add_argument("--table", required=True, help="TOML with each path's current_ma and budget_ohm")
    result.add_argument("--pitch", type=cli.positive, default=PITCH_UM, help="grid pitch in um (default %(default)s)")
    result.add_argument("--cell", help="cell to measure (default the only top cell)")
    result.add_argument("--netlist", help="netlist of the cell, whose npn13G2 count on each path's port must "
                        "match the path's sources")
    return result


def main(argv=None):
    args = parser().parse_args(argv)
    budgets = read_table(args.table)
    paths = read_terminals(args.terminals)
    check_names(budgets, paths, args.table, args.terminals)
    drawn = read_layout(args.gds, args.cell)
    check_units(budgets, paths, args.netlist, drawn.cell)
    results = [solve_path(drawn, name, paths[name], budget, args.pitch) for name, budget in budgets.items()]
    for line in notes(results, budgets, paths):
        print(f"measure.paths: {line}", file=sys.stderr)
    cli.emit(figures(results, budgets))


if __name__ == "__main__":
    sys.exit(cli.run(main, "measure.paths"))
