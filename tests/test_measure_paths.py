import json
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest

from measure import cli, paths
from measure.wrdata import MeasureError

ROOT = Path(__file__).resolve().parents[1]
LAYERS = {**paths.METALS, **{name: layer for name, (layer, _, _) in paths.CUTS.items()}}
# the kit's targets at 27 C raised to 125 C by their TC1, and Black's factor from 105 to 125 C
HOT_SHEET_OHM = {"Metal1": 0.110 * (1 + 3400e-6 * 98), "Metal2": 0.088 * (1 + 3500e-6 * 98),
                 "Metal3": 0.088 * (1 + 3500e-6 * 98), "TopMetal1": 0.018 * (1 + 3700e-6 * 98)}
DERATING = 0.49973


def sheet(layer):
    return HOT_SHEET_OHM[layer]


def write_gds(path, shapes, child=(), places=()):
    """Boxes (layer, x0, y0, x1, y1) in the top cell, and `child` boxes in a cell placed at each of `places`."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    for layer, *box in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(kdb.DBox(*box))
    if child:
        cell = layout.create_cell("unit")
        for layer, *box in child:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(kdb.DBox(*box))
        for x, y in places:
            top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(x, y)))
    layout.write(str(path))
    return path


def write_case(folder, shapes, terminals, table, **child):
    """core.gds, core.paths.json and paths.toml in `folder`; table is {name: (current_ma, budget_ohm)}."""
    gds = write_gds(folder / "core.gds", shapes, **child)
    (folder / "core.paths.json").write_text(json.dumps({"paths": terminals}))
    (folder / "paths.toml").write_text("".join(
        f"[{name}]\ncurrent_ma = {current}\nbudget_ohm = {budget}\n\n" for name, (current, budget) in table.items()))
    return [str(gds), "--terminals", str(folder / "core.paths.json"), "--table", str(folder / "paths.toml")]


def strap(layer, x0, x1, y0, y1):
    return [layer, x0, y0, x1, y1]


def solved(folder, shapes, terminals, table, **child):
    """Each path's result, measured in process."""
    args = paths.parser().parse_args(write_case(folder, shapes, terminals, table, **child))
    drawn = paths.read_layout(args.gds)
    ends = paths.read_terminals(args.terminals)
    return {name: paths.solve_path(drawn, name, ends[name], budget, args.pitch)
            for name, budget in paths.read_table(args.table).items()}


# RESISTANCE

def test_straight_strap(tmp_path, measured):
    # 100 um of 1 um Metal2, fed and sunk over its end cells
    shapes = [strap("Metal2", 0, 100, 0, 1)]
    ends = {"line": {"sources": [strap("Metal2", 0, 0.25, 0, 1)], "sinks": [strap("Metal2", 99.75, 100, 0, 1)]}}
    figures = measured(paths.main, *write_case(tmp_path, shapes, ends, {"line": (1.0, 50.0)}))
    expected = sheet("Metal2") * 100 / 1
    assert figures["path_line_ohm"] == pytest.approx(expected, rel=0.02)
    assert figures["path_line_worst_ohm"] == pytest.approx(expected, rel=0.02)
    assert figures["paths_excess_ohm"] == pytest.approx(expected - 50.0, rel=0.02)


def test_narrow_strap_off_grid(tmp_path, measured):
    # 0.2 um wire under the 0.25 um pitch, set 0.1 um above the grid's origin by a wider pad
    shapes = [strap("Metal2", -1, 0, -0.37, 1), strap("Metal2", 0, 40, 0.1, 0.3), strap("Metal2", 40, 41, -0.37, 1)]
    ends = {"thin": {"sources": [strap("Metal2", -1, 0, -0.37, 1)], "sinks": [strap("Metal2", 40, 41, -0.37, 1)]}}
    figures = measured(paths.main, *write_case(tmp_path, shapes, ends, {"thin": (0.1, 100.0)}))
    assert figures["path_thin_ohm"] == pytest.approx(sheet("Metal2") * 40 / 0.2, rel=0.03)
    # 0.1 mA in 0.2 um is 0.5 mA/um against 2 mA/um derated
    assert figures["path_thin_em_ratio"] == pytest.approx(0.5 / (2 * DERATING), rel=0.03)


@pytest.mark.parametrize("side", [4, 2])
def test_via_array(tmp_path, side):
    # side x side Via1 in a child cell placed once, between a Metal1 and a Metal2 plate
    cuts = [("Via1", 0.5 * i + 0.155, 0.5 * j + 0.155, 0.5 * i + 0.345, 0.5 * j + 0.345)
            for i in range(side) for j in range(side)]
    plate = 0.5 * side
    shapes = [strap("Metal1", 0, plate, 0, plate), strap("Metal2", 0, plate, 0, plate)]
    ends = {"stack": {"sources": [strap("Metal1", 0, plate, 0, plate)], "sinks": [strap("Metal2", 0, plate, 0, plate)]}}
    result = solved(tmp_path, shapes, ends, {"stack": (1.0, 1.0)}, child=cuts, places=[(0, 0)])["stack"]
    assert result.ohm == pytest.approx(9.0 / side**2, rel=0.03)
    assert result.em_ratio == pytest.approx(1.0 / side**2 / (0.4 * DERATING), rel=0.05)
    assert result.em_where.startswith("Via1")


def test_cut_drawn_twice_counts_once(tmp_path):
    cut = ("Via1", 0.155, 0.155, 0.345, 0.345)
    shapes = [strap("Metal1", 0, 0.5, 0, 0.5), strap("Metal2", 0, 0.5, 0, 0.5), cut]
    ends = {"stack": {"sources": [strap("Metal1", 0, 0.5, 0, 0.5)], "sinks": [strap("Metal2", 0, 0.5, 0, 0.5)]}}
    result = solved(tmp_path, shapes, ends, {"stack": (1.0, 1.0)}, child=[cut], places=[(0, 0)])["stack"]
    assert result.ohm == pytest.approx(9.0, rel=0.01)


def fed_strap(feed):
    """Ten sources along 40 um of 2 um Metal2, sunk at 0.5 um at the end or the centre."""
    centres = [2.0 + 4 * k for k in range(10)]
    sources = [strap("Metal2", x - 0.5, x + 0.5, 0, 2) for x in centres]
    sink = strap("Metal2", 0, 0.5, 0, 2) if feed == "end" else strap("Metal2", 19.75, 20.25, 0, 2)
    # each source's voltage on the 1D line from point sources: a length shared with another source's
    # way to the sink carries that source's current too
    if feed == "end":
        distance, side = np.array(centres) - 0.5, np.ones(10)
    else:
        distance, side = np.abs(np.array(centres) - 20) - 0.25, np.sign(np.array(centres) - 20)
    shared = np.where(side[:, None] == side[None, :], np.minimum(distance[:, None], distance[None, :]), 0.0)
    volts = sheet("Metal2") / 2 * shared.sum(axis=1) / 10
    return {"sources": sources, "sinks": [sink]}, volts.mean(), volts.max()


def test_centre_feed_against_end_feed(tmp_path):
    shapes = [strap("Metal2", 0, 40, 0, 2)]
    results = {}
    for feed in ("end", "centre"):
        ends, mean, worst = fed_strap(feed)
        folder = tmp_path / feed
        folder.mkdir()
        results[feed] = solved(folder, shapes, {"strap": ends}, {"strap": (1.0, 1.0)})["strap"]
        assert results[feed].ohm == pytest.approx(mean, rel=0.03)
        assert results[feed].worst_ohm == pytest.approx(worst, rel=0.03)
    assert results["end"].worst_source == 9
    assert results["end"].ohm > 3.5 * results["centre"].ohm


@pytest.mark.parametrize("order", [("high", "low"), ("low", "high")])
def test_summary_picks_the_worse_path(tmp_path, measured, order):
    # high: 30 um of 1 um Metal2 (3.55 ohm) against 1 ohm; low: 10 um of 1 um (1.18 ohm) against 2 ohm,
    # but at 3 mA it has the larger electromigration ratio
    shapes = [strap("Metal2", 0, 30, 0, 1), strap("Metal2", 0, 10, 5, 6)]
    ends = {
        "high": {"sources": [strap("Metal2", 0, 0.25, 0, 1)], "sinks": [strap("Metal2", 29.75, 30, 0, 1)]},
        "low": {"sources": [strap("Metal2", 0, 0.25, 5, 6)], "sinks": [strap("Metal2", 9.75, 10, 5, 6)]},
    }
    table = {"high": (1.0, 1.0), "low": (3.0, 2.0)}
    figures = measured(paths.main, *write_case(tmp_path, shapes, {name: ends[name] for name in order},
                                               {name: table[name] for name in order}))
    assert figures["paths_excess_ohm"] == pytest.approx(sheet("Metal2") * 30 - 1.0, rel=0.02)
    assert figures["paths_em_ratio"] == pytest.approx(3.0 / (2 * DERATING), rel=0.02)
    assert figures["path_high_em_ratio"] == pytest.approx(1.0 / (2 * DERATING), rel=0.02)


# ELECTROMIGRATION

def test_via_and_metal_density(tmp_path):
    # 0.3 mA through 0.5 um Metal1 (0.6 mA/um), one Via1 and 1 um Metal2 (0.3 mA/um)
    shapes = [strap("Metal1", 0, 10, 0, 0.5), ("Via1", 9.655, 0.155, 9.845, 0.345), strap("Metal2", 9.5, 20, -0.25, 0.75)]
    ends = {"chain": {"sources": [strap("Metal1", 0, 0.25, 0, 0.5)], "sinks": [strap("Metal2", 19.75, 20, -0.25, 0.75)]}}
    result = solved(tmp_path, shapes, ends, {"chain": (0.3, 10.0)})["chain"]
    assert result.em_ratio == pytest.approx(0.3 / (0.4 * DERATING), rel=0.01)
    assert result.em_where.startswith("Via1 at (9.750, 0.250)")
    expected = sheet("Metal1") * 9.75 / 0.5 + 9.0 + sheet("Metal2") * 10.1 / 1.0
    assert result.ohm == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("layer, width, limit", [("Metal1", 0.5, 1.0), ("Metal3", 0.5, 2.0), ("TopMetal1", 2.0, 15.0)])
def test_metal_density(tmp_path, layer, width, limit):
    shapes = [strap(layer, 0, 20, 0, width)]
    ends = {"wire": {"sources": [strap(layer, 0, 0.25, 0, width)], "sinks": [strap(layer, 19.75, 20, 0, width)]}}
    result = solved(tmp_path, shapes, ends, {"wire": (4.0, 100.0)})["wire"]
    assert result.em_ratio == pytest.approx(4.0 / width / (limit * DERATING), rel=0.02)
    assert result.em_where.startswith(layer) and "along x" in result.em_where


def test_wide_plate_reads_its_own_density(tmp_path):
    # 5 mA along a 10 um Metal2 plate fed over its whole width is 0.5 mA/um everywhere, so the
    # 1 um windows read the plate's density and do not inflate it
    shapes = [strap("Metal2", 0, 20, 0, 10)]
    ends = {"plate": {"sources": [strap("Metal2", 0, 0.25, 0, 10)], "sinks": [strap("Metal2", 19.75, 20, 0, 10)]}}
    result = solved(tmp_path, shapes, ends, {"plate": (5.0, 100.0)})["plate"]
    assert result.em_ratio == pytest.approx(0.5 / (2 * DERATING), rel=0.01)
    assert result.ohm == pytest.approx(sheet("Metal2") * 19.75 / 10, rel=0.01)


def test_constants():
    assert paths.DERATING == pytest.approx(DERATING, abs=1e-4)
    for layer, ohm in HOT_SHEET_OHM.items():
        assert paths.HOT_SHEET_OHM[layer] == pytest.approx(ohm)


def test_densest_picks_window_and_whole_stretch():
    # one line, two stretches: a narrow one (2 edges) and a wide one whose middle 4 edges crowd
    current = np.array([[1.0, 1.0, 0.0, 0.1, 0.1, 2.0, 2.0, 2.0, 2.0, 0.1, 0.1]])
    width = np.array([[0.25, 0.25, 0.0] + [0.25] * 8])
    density, line, first, last = paths.densest(current, width, 4)
    assert (density, line, first, last) == (pytest.approx(8.0), 0, 5, 8)
    density, line, first, last = paths.densest(current[:, ::-1], width[:, ::-1], 4)
    assert (density, first, last) == (pytest.approx(8.0), 2, 5)
    assert paths.densest(current[:, :2], width[:, :2], 4) == (pytest.approx(4.0), 0, 0, 1)


# OPENS

def test_open_source_is_named(tmp_path, capsys):
    # source 1 sits on an island of Metal2 with no cut to the rest
    shapes = [strap("Metal2", 0, 10, 0, 1), strap("Metal2", 0, 10, 3, 4)]
    ends = {"split": {"sources": [strap("Metal2", 0, 0.25, 0, 1), strap("Metal2", 0, 0.25, 3, 4)],
                      "sinks": [strap("Metal2", 9.75, 10, 0, 1)]}}
    paths.main(write_case(tmp_path, shapes, ends, {"split": (1.0, 1.0)}))
    output = capsys.readouterr()
    assert "path_split_ohm = 1000000000.0" in output.out
    assert "path_split_worst_ohm = 1000000000.0" in output.out
    assert "split: source 1 (Metal2 0 3 0.25 4) reaches no sink" in output.err
    assert "source 0" not in output.err.split("reaches no sink")[0].splitlines()[-1]
    # the open source's share flows through the other: 1 mA in 1 um of Metal2
    ratio = float(output.out.split("path_split_em_ratio = ")[1].split()[0])
    assert ratio == pytest.approx(1.0 / (2 * DERATING), rel=0.02)


def test_source_with_no_metal_is_open(tmp_path, measured):
    shapes = [strap("Metal2", 0, 10, 0, 1)]
    ends = {"gap": {"sources": [strap("Metal2", 0, 0.25, 0, 1), strap("Metal3", 0, 0.25, 0, 1)],
                    "sinks": [strap("Metal2", 9.75, 10, 0, 1)]}}
    figures = measured(paths.main, *write_case(tmp_path, shapes, ends, {"gap": (1.0, 1.0)}))
    assert figures["path_gap_ohm"] == 1e9
    assert figures["paths_excess_ohm"] == pytest.approx(1e9 - 1.0)


# UNITS FROM THE NETLIST

NETLIST = """* core, extracted
.subckt core ve out vss
X1 out b1 ve vss npn13g2 nx=4
X2 out b2
+ ve vss npn13g2 nx=4
X3 vss vss vss vss npn13g2 nx=4
C1 ve vss 1f
.ends
.subckt other ve vss
X9 vss vss ve vss npn13g2 nx=1
.ends
"""


def with_units(args, table, netlist=NETLIST):
    Path(args[4]).write_text(table)
    (Path(args[0]).parent / "core.spice").write_text(netlist)
    return args + ["--netlist", str(Path(args[0]).parent / "core.spice")]


def two_sources(tmp_path):
    shapes = [strap("Metal2", 0, 10, 0, 1)]
    ends = {"line": {"sources": [strap("Metal2", 0, 0.25, 0, 1), strap("Metal2", 5, 5.25, 0, 1)],
                     "sinks": [strap("Metal2", 9.75, 10, 0, 1)]}}
    return write_case(tmp_path, shapes, ends, {"line": (1.0, 1.0)})


def test_sources_match_the_units_on_the_port(tmp_path, measured):
    args = with_units(two_sources(tmp_path), '[line]\ncurrent_ma = 1\nbudget_ohm = 1\nport = "VE"\npin = "emitter"\n')
    assert "path_line_ohm" in measured(paths.main, *args)


@pytest.mark.parametrize("table, netlist", [
    ('port = "ve"\npin = "collector"\n', NETLIST),
    ('port = "out"\npin = "collector"\n', NETLIST.replace("X2 out", "X2 vss")),
    ('port = "ve"\npin = "emitter"\n', NETLIST.replace(".subckt core", ".subckt spare")),
    ('port = "ve"\npin = "emitter"\n', NETLIST.replace("X1 out b1 ve vss", "X1 out b1 ve")),
    ('port = "ve"\npin = "gate"\n', NETLIST),
    ('port = "ve"\n', NETLIST),
], ids=["no unit on the port", "one unit short", "no subcircuit", "three nodes", "bad pin", "port without pin"])
def test_units_that_do_not_match_fail(tmp_path, table, netlist):
    args = with_units(two_sources(tmp_path), "[line]\ncurrent_ma = 1\nbudget_ohm = 1\n" + table, netlist)
    with pytest.raises(MeasureError):
        paths.main(args)


def test_port_needs_a_netlist(tmp_path):
    args = with_units(two_sources(tmp_path), '[line]\ncurrent_ma = 1\nbudget_ohm = 1\nport = "ve"\npin = "emitter"\n')
    with pytest.raises(MeasureError, match="need --netlist"):
        paths.main(args[:-2])
    with pytest.raises(MeasureError, match="No such file"):
        paths.main(args[:-1] + [args[-1] + ".none"])


# BAD INPUTS

@pytest.fixture
def good(tmp_path):
    shapes = [strap("Metal2", 0, 10, 0, 1)]
    ends = {"line": {"sources": [strap("Metal2", 0, 0.25, 0, 1)], "sinks": [strap("Metal2", 9.75, 10, 0, 1)]}}
    return write_case(tmp_path, shapes, ends, {"line": (1.0, 1.0)})


def edit_json(args, change):
    path = Path(args[2])
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    return args


@pytest.mark.parametrize("spoil", [
    lambda args: [str(Path(args[0]).with_name("none.gds"))] + args[1:],
    lambda args: args[:2] + [args[2] + ".none"] + args[3:],
    lambda args: args[:4] + [args[4] + ".none"],
    lambda args: Path(args[0]).write_text("not a layout") and args,
    lambda args: Path(args[2]).write_text('{"paths": {"line": ') and args,
    lambda args: Path(args[4]).write_text("[line]\ncurrent_ma = \n") and args,
    lambda args: Path(args[4]).write_text("[line]\ncurrent_ma = 1.0\nbudget_ohm = 1.0\nwidth = 2\n") and args,
    lambda args: Path(args[4]).write_text("[line]\ncurrent_ma = -1.0\nbudget_ohm = 1.0\n") and args,
    lambda args: Path(args[4]).write_text("[line]\ncurrent_ma = 1.0\nbudget_ohm = 1.0\n[other]\ncurrent_ma = 1.0\n"
                                          "budget_ohm = 1.0\n") and args,
    lambda args: edit_json(args, lambda data: data["paths"].update(other=data["paths"]["line"])),
    lambda args: edit_json(args, lambda data: data["paths"]["line"]["sources"][0].__setitem__(0, "Metal9")),
    lambda args: edit_json(args, lambda data: data["paths"]["line"]["sinks"][0].__setitem__(0, "Via1")),
    lambda args: edit_json(args, lambda data: data["paths"]["line"]["sinks"][0].__setitem__(3, -1)),
    lambda args: edit_json(args, lambda data: data["paths"]["line"]["sinks"][0].pop()),
    lambda args: edit_json(args, lambda data: data["paths"]["line"].__setitem__("sinks", [])),
    lambda args: edit_json(args, lambda data: data["paths"]["line"].pop("sources")),
    lambda args: edit_json(args, lambda data: data.__setitem__("paths", [])),
], ids=["no gds", "no json", "no table", "garbled gds", "garbled json", "garbled table", "unknown key",
        "negative current", "path missing from json", "path missing from table", "bad layer", "cut as terminal",
        "no area", "short box", "no sinks", "no sources", "paths not a table"])
def test_bad_input_fails(good, capsys, spoil):
    args = spoil(good)
    assert cli.run(paths.main, "measure.paths", args) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("measure.paths: error: ")
    with pytest.raises(MeasureError):
        paths.main(args)


def test_command_line(good):
    done = subprocess.run([sys.executable, "-m", "measure.paths", *good], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0].startswith("path_line_ohm = ")
    bad = subprocess.run([sys.executable, "-m", "measure.paths", good[0] + ".none", *good[1:]], cwd=ROOT,
                         capture_output=True, text=True)
    assert bad.returncode == 1 and bad.stdout == ""
