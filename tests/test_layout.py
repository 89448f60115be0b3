# ============================================================================
# test_layout.py             drawn amplifier against its netlist
# ============================================================================

import ast
import copy
import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "core.py"
NETLIST = ROOT / "circuits" / "csa.spice"
MIM = "sky130_fd_pr__cap_mim_m3_1"


# ----------------------------------------------------------------------------
# Readers and comparison
# ----------------------------------------------------------------------------

def tables(path=SCRIPT):
    """The device, plate and port tables of the layout script, read without klayout."""
    values = {}
    for node in ast.parse(Path(path).read_text()).body:
        if isinstance(node, ast.Assign) and isinstance(node.targets[0], ast.Name):
            values[node.targets[0].id] = node.value
    return {name: ast.literal_eval(values[name]) for name in ("CSA", "CSA_CAPS", "PORTS")}


def subcircuit(path, cell):
    """Ports and element lines of one subcircuit."""
    ports, lines, inside = None, [], False
    for raw in Path(path).read_text().splitlines():
        fields = raw.split("*")[0].split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and fields[1] == cell:
            ports, inside = fields[2:], True
        elif inside and fields[0].lower() == ".ends":
            return ports, lines
        elif inside:
            lines.append(fields)
    raise ValueError(f"{path}: no complete subcircuit {cell}")


def number(fields, key):
    """A parameter such as W=3.36; a suffix or a missing key raises."""
    for field in fields:
        if field.upper().startswith(key + "="):
            return float(field.split("=", 1)[1])
    raise ValueError(f"{fields[0]} has no {key}")


def compare(drawn, path, cell="csa"):
    """Every difference between the drawn tables and the subcircuit, one line each."""
    ports, lines = subcircuit(path, cell)
    devices, caps = dict(drawn["CSA"]), dict(drawn["CSA_CAPS"])
    problems = []
    if drawn["PORTS"][cell].split() != ports:
        problems.append(f"ports: drawn {drawn['PORTS'][cell]}, netlist {' '.join(ports)}")
    for fields in lines:
        name, model = fields[0][1:], next(field for field in fields if field.startswith("sky130_fd_pr__"))
        size = (number(fields, "W"), number(fields, "L"))
        if model == MIM:
            netlist = size + tuple(fields[1:3])
            table = caps.pop(name, None)
        else:
            netlist = (model.removeprefix("sky130_fd_pr__"),) + size + tuple(fields[1:5])
            entry = devices.pop(name, None)
            table = entry and (entry[0], entry[1], entry[2]) + tuple(entry[4])
        if table is None:
            problems.append(f"{name}: in the netlist, not drawn")
        elif tuple(table) != netlist:
            problems.append(f"{name}: drawn {table}, netlist {netlist}")
    problems += [f"{name}: drawn, not in the netlist" for name in list(devices) + list(caps)]
    return problems


# ----------------------------------------------------------------------------
# Tables against the netlist
# ----------------------------------------------------------------------------

def test_drawn_tables_match_the_netlist():
    assert compare(tables(), NETLIST) == []


@pytest.mark.parametrize("change, name", [
    (lambda t: t["CSA"].update(Mgn=("nfet_01v8", 0.42, 0.15, 1, ("vgm", "done", "vgf", "vss"))), "Mgn"),
    (lambda t: t["CSA"].update(Mgp=("pfet_01v8", 0.42, 0.15, 1, ("vgm", "done", "vgf", "vdd"))), "Mgp"),
    (lambda t: t["CSA"].update(Mdn=("nfet_01v8", 0.42, 0.15, 1, ("done_n", "done", "vss", "vss"))), "Mdn"),
    (lambda t: t["CSA"].pop("Men"), "Men"),
    (lambda t: t["CSA"].update(Mf=("nfet_01v8", 0.42, 0.5, 1, ("out", "vgm", "in", "vss"))), "Mf"),
    (lambda t: t["CSA"].update(Mia=("pfet_01v8", 0.42, 1, 1, ("vgm", "vgm", "vgf", "vdd"))), "Mia"),
    (lambda t: t["CSA_CAPS"].update(Cgf=(3, 3, "vgm", "vss")), "Cgf"),
    (lambda t: t["CSA_CAPS"].update(Cgc=(1.85, 1.85, "out", "vgm")), "Cgc"),
    (lambda t: t["CSA"].pop("Mib"), "Mib"),
    (lambda t: t["CSA"].update(Mx=t["CSA"]["Mdn"]), "Mx"),
    (lambda t: t["PORTS"].update(csa="in drain out done rst vgf vcasn vcasp vbp vdd vss"), "ports"),
])
def test_each_slip_is_named(change, name):
    drawn = copy.deepcopy(tables())
    change(drawn)
    problems = compare(drawn, NETLIST)
    assert len(problems) == 1 and problems[0].startswith(name + ":")


def test_fingers_split_the_width_only():
    drawn = copy.deepcopy(tables())
    drawn["CSA"]["M1"] = ("nfet_01v8", 8, 1, 4, ("n1", "in", "vss", "vss"))
    assert compare(drawn, NETLIST) == []


@pytest.mark.parametrize("case", ["layout_csa_garbled.spice", "layout_csa_open.spice", "layout_no_csa.spice"])
def test_unreadable_netlists_raise(case):
    with pytest.raises(ValueError):
        compare(tables(), CASES / case)


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        compare(tables(), tmp_path / "csa.spice")


# ----------------------------------------------------------------------------
# Channel of the drawn amplifier
# ----------------------------------------------------------------------------
# The script needs klayout.db, which only $PYTHON_EXE carries, so these run
# it in that interpreter and fail when there is none.

PROBE = """
import importlib.util, json, sys
spec = importlib.util.spec_from_file_location("core", sys.argv[1])
core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core)
plan = dict(core.CSA_PLAN, **json.loads(sys.argv[2]))
layout = core.db.Layout()
layout.dbu = 0.001
cell = core.Core(layout, "csa", core.CSA, plan, core.CSA_CAPS)
cell.draw()
spans = {net: [min(xs), max(xs)] for (net, y), xs in cell.links.items() if cell.any_track(net) == y}
print(json.dumps({"tracks": cell.tracks_n, "spans": spans,
                  "shields": [[net, y, target, min(cell.links[(net, y)]), max(cell.links[(net, y)])]
                              for net, y, target in cell.shields]}))
"""


def probe(**plan):
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name a Python with the klayout module"
    return subprocess.run([python, "-c", PROBE, str(SCRIPT), json.dumps(plan)],
                          capture_output=True, text=True)


def test_mid_vgm_and_vgf_have_a_guard_on_each_side():
    run = probe()
    assert run.returncode == 0, run.stderr
    drawn = json.loads(run.stdout)
    for target in ("mid", "vgm", "vgf"):
        y = drawn["tracks"][target]
        start, end = drawn["spans"][target]
        guards = [shield for shield in drawn["shields"] if shield[2] == target]
        assert sorted(shield[1] - y for shield in guards) == [-500, 500]
        assert all(shield[0] == "vss" for shield in guards)
        assert all(shield[3] <= start - 500 and shield[4] >= end + 500 for shield in guards)


def test_nets_on_one_track_must_not_overlap():
    run = probe(nets_n=["in/mid", "n1/out", "vcasn", "rst", "rst_n"])
    assert run.returncode != 0
    assert "the tracks of in and mid overlap" in run.stderr


def test_a_guard_that_no_wire_reaches_is_refused():
    run = probe(shields={"mid": "vdd", "vgm": "vss"})
    assert run.returncode != 0
    assert "no vdd wire crosses the shield of mid" in run.stderr
