# ============================================================================
# test_circuits.py             device rules of the channel netlists
# ============================================================================

import glob
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CIRCUITS = sorted(glob.glob(os.path.join(ROOT, "circuits", "*.spice")))
OWN_CELLS = {"csa", "repbias_core", "repbias", "disc", "trimdac", "pixel"}
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
MIM = "sky130_fd_pr__cap_mim_m3_1"
WIRE = re.compile(r"^Cw_\w+$")


def elements(path):
    """Element lines of a netlist, continuation lines joined."""
    lines = []
    for raw in open(path):
        line = raw.split(";")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line for line in lines if not line.startswith(".")]


def model_of(fields):
    names = [field for field in fields[1:] if "=" not in field]
    return names[-1]


# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

def check_netlist(path):
    problems = []
    for line in elements(path):
        fields = line.split()
        name = fields[0]
        if name[0] in "Cc" and WIRE.match(name):
            continue
        if name[0] not in "Xx":
            problems.append(f"{name}: only kit devices and wire estimates belong here")
            continue
        model = model_of(fields)
        params = {key.lower(): value for key, value in
                  (field.split("=", 1) for field in fields[1:] if "=" in field)}
        if "m" in params:
            problems.append(f"{name}: m= on an instance")
        if MOS.match(model):
            missing = {"w", "l", "ad", "as", "pd", "ps"} - params.keys()
            if missing:
                problems.append(f"{name}: missing {', '.join(sorted(missing))}")
        elif model != MIM and model not in OWN_CELLS:
            problems.append(f"{name}: unknown model {model}")
    return problems


def test_netlists_found():
    names = {os.path.basename(path) for path in CIRCUITS}
    assert {"csa.spice", "repbias.spice", "disc.spice", "trimdac.spice", "pixel.spice"} <= names


@pytest.mark.parametrize("path", CIRCUITS, ids=os.path.basename)
def test_kit_devices_only(path):
    assert check_netlist(path) == []


# ----------------------------------------------------------------------------
# The rules catch what they are for
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("line, problem", [
    ("Vbias a 0 0.5", "only kit devices"),
    ("Rload a b 10k", "only kit devices"),
    ("Bsrc a 0 V=1", "only kit devices"),
    ("X1 d g s b sky130_fd_pr__nfet_01v8 W=1 L=1", "missing ad, as, pd, ps"),
    ("X2 d g s b sky130_fd_pr__nfet_01v8 W=1 L=1 ad=1 as=1 pd=1 ps=1 m=2", "m= on"),
    ("X3 a b nokit_cap W=1 L=1", "unknown model"),
])
def test_rules_reject(tmp_path, line, problem):
    path = tmp_path / "bad.spice"
    path.write_text(f".subckt bad a b\n{line}\n.ends bad\n")
    found = check_netlist(str(path))
    assert len(found) == 1 and problem in found[0]


def test_rules_accept_kit_devices(tmp_path):
    path = tmp_path / "good.spice"
    path.write_text(
        ".subckt good a b vss\n"
        "X1 a b vss vss sky130_fd_pr__nfet_01v8 W=1 L=1\n"
        "+ ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
        "X2 a b sky130_fd_pr__cap_mim_m3_1 W=2 L=2\n"
        "Cw_a a vss 2f\n"
        ".ends good\n")
    assert check_netlist(str(path)) == []
