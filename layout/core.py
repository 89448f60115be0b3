# ============================================================================
# core.py                  layout of the amplifier and the discriminator
# ============================================================================

import sys
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# One line a device, as in circuits/csa.spice and circuits/disc.spice. W and
# L in um; fingers split W into parallel gates of W/fingers, which LVS merges.
# Terminals are drain, gate, source, body.

CSA = {
    # name    model           W     L     fingers    drain     gate      source    body
    "M1":   ("nfet_01v8",     8,    1,    2,       ("n1",     "in",     "vss",    "vss")),
    "M2":   ("nfet_01v8",     4,    0.5,  1,       ("drain",  "vcasn",  "n1",     "vss")),
    "M3":   ("pfet_01v8_lvt", 8,    0.5,  2,       ("drain",  "vcasp",  "n2",     "vdd")),
    "M4a":  ("pfet_01v8",     1,    2,    1,       ("n2",     "vbp",    "vdd",    "vdd")),
    "M4b":  ("pfet_01v8",     1,    2,    1,       ("n2",     "vbp",    "vdd",    "vdd")),
    "M4c":  ("pfet_01v8",     1,    2,    1,       ("n2",     "vbp",    "vdd",    "vdd")),
    "M4d":  ("pfet_01v8",     1,    2,    1,       ("n2",     "vbp",    "vdd",    "vdd")),
    "M4e":  ("pfet_01v8",     1,    2,    1,       ("n2",     "vbp",    "vdd",    "vdd")),
    "M4f":  ("pfet_01v8",     1,    2,    1,       ("n2",     "vbp",    "vdd",    "vdd")),
    "Mf":   ("nfet_01v8",     3.36, 0.5,  1,       ("out",    "vgm",    "in",     "vss")),
    "Mra":  ("nfet_01v8",     0.84, 0.15, 1,       ("out",    "rst",    "mid",    "vss")),
    "Mrb":  ("nfet_01v8",     0.84, 0.15, 1,       ("mid",    "rst",    "in",     "vss")),
    "Mrd":  ("nfet_01v8",     0.42, 0.15, 1,       ("in",     "rst_n",  "in",     "vss")),
    "Mrm":  ("nfet_01v8",     0.84, 0.15, 1,       ("mid",    "rst_n",  "mid",    "vss")),
    "Min":  ("nfet_01v8",     0.42, 0.15, 1,       ("rst_n",  "rst",    "vss",    "vss")),
    "Mip":  ("pfet_01v8",     0.84, 0.15, 1,       ("rst_n",  "rst",    "vdd",    "vdd")),
    "Mdn":  ("nfet_01v8",     0.42, 4,    1,       ("done_n", "done",   "vss",    "vss")),
    "Mdp":  ("pfet_01v8",     0.42, 4,    1,       ("done_n", "done",   "vdd",    "vdd")),
    "Men":  ("nfet_01v8",     0.42, 4,    1,       ("done_d", "done_n", "vss",    "vss")),
    "Mep":  ("pfet_01v8",     0.42, 4,    1,       ("done_d", "done_n", "vdd",    "vdd")),
    "Mgn":  ("nfet_01v8",     0.42, 0.15, 1,       ("vgm",    "done_n", "vgf",    "vss")),
    "Mgp":  ("pfet_01v8",     0.42, 0.15, 1,       ("vgm",    "done_d", "vgf",    "vdd")),
    "Mia":  ("pfet_01v8",     0.42, 0.25, 1,       ("vgm",    "vgm",    "vgf",    "vgf")),
    "Mib":  ("pfet_01v8",     0.42, 0.25, 1,       ("vgf",    "vgf",    "vgm",    "vgf")),
}

# MIM plates: W, L, top plate, bottom plate
CSA_CAPS = {
    "Cfa":  (2.75, 2.75, "mid", "out"),
    "Cfb":  (2.75, 2.75, "mid", "in"),
    "Cgf":  (3.2,  3.2,  "vgm", "vss"),
    "Cgc":  (1.85, 1.85, "vgm", "out"),
}

DISC = {
    #  name     model            W     L     fingers  drain     gate      source    body
    "MT1":  ("pfet_01v8",        1,    2,    1,  ("tail",   "vbd",    "vdd",    "vdd")),
    "MT2":  ("pfet_01v8",        1,    2,    1,  ("tail",   "vbd",    "vdd",    "vdd")),
    "MT3":  ("pfet_01v8",        1,    2,    1,  ("tail",   "vbd",    "vdd",    "vdd")),
    "MT4":  ("pfet_01v8",        1,    2,    1,  ("tail",   "vbd",    "vdd",    "vdd")),
    "MT5":  ("pfet_01v8",        1,    2,    1,  ("tail",   "vbd",    "vdd",    "vdd")),
    "MT6":  ("pfet_01v8",        1,    2,    1,  ("tail",   "vbd",    "vdd",    "vdd")),
    "MPA1": ("pfet_01v8_lvt",    5,    2,    1,  ("trim_n", "inp",    "tail",   "tail")),
    "MPA2": ("pfet_01v8_lvt",    5,    2,    1,  ("trim_n", "inp",    "tail",   "tail")),
    "MPB1": ("pfet_01v8_lvt",    5,    2,    1,  ("trim_p", "inn",    "tail",   "tail")),
    "MPB2": ("pfet_01v8_lvt",    5,    2,    1,  ("trim_p", "inn",    "tail",   "tail")),
    "DP1":  ("pfet_01v8_lvt",    5,    2,    1,  ("tail",   "tail",   "tail",   "tail")),
    "DP2":  ("pfet_01v8_lvt",    5,    2,    1,  ("tail",   "tail",   "tail",   "tail")),
    "MDA1": ("nfet_01v8",        1,    2,    1,  ("trim_n", "trim_n", "vss",    "vss")),
    "MDA2": ("nfet_01v8",        1,    2,    1,  ("trim_n", "trim_n", "vss",    "vss")),
    "MDA3": ("nfet_01v8",        1,    2,    1,  ("trim_n", "trim_n", "vss",    "vss")),
    "MDA4": ("nfet_01v8",        1,    2,    1,  ("trim_n", "trim_n", "vss",    "vss")),
    "MDB1": ("nfet_01v8",        1,    2,    1,  ("trim_p", "trim_p", "vss",    "vss")),
    "MDB2": ("nfet_01v8",        1,    2,    1,  ("trim_p", "trim_p", "vss",    "vss")),
    "MDB3": ("nfet_01v8",        1,    2,    1,  ("trim_p", "trim_p", "vss",    "vss")),
    "MDB4": ("nfet_01v8",        1,    2,    1,  ("trim_p", "trim_p", "vss",    "vss")),
    "MXA1": ("nfet_01v8",        1,    2,    1,  ("trim_n", "trim_p", "vss",    "vss")),
    "MXA2": ("nfet_01v8",        1,    2,    1,  ("trim_n", "trim_p", "vss",    "vss")),
    "MXA3": ("nfet_01v8",        1,    2,    1,  ("trim_n", "trim_p", "vss",    "vss")),
    "MXB1": ("nfet_01v8",        1,    2,    1,  ("trim_p", "trim_n", "vss",    "vss")),
    "MXB2": ("nfet_01v8",        1,    2,    1,  ("trim_p", "trim_n", "vss",    "vss")),
    "MXB3": ("nfet_01v8",        1,    2,    1,  ("trim_p", "trim_n", "vss",    "vss")),
    "MNA1": ("nfet_01v8",        1,    2,    1,  ("mirror", "trim_n", "vss",    "vss")),
    "MNA2": ("nfet_01v8",        1,    2,    1,  ("mirror", "trim_n", "vss",    "vss")),
    "MNA3": ("nfet_01v8",        1,    2,    1,  ("mirror", "trim_n", "vss",    "vss")),
    "MNB1": ("nfet_01v8",        1,    2,    1,  ("comp",   "trim_p", "vss",    "vss")),
    "MNB2": ("nfet_01v8",        1,    2,    1,  ("comp",   "trim_p", "vss",    "vss")),
    "MNB3": ("nfet_01v8",        1,    2,    1,  ("comp",   "trim_p", "vss",    "vss")),
    "MMA":  ("pfet_01v8",        2,    2,    1,  ("mirror", "mirror", "vdd",    "vdd")),
    "MMB":  ("pfet_01v8",        2,    2,    1,  ("comp",   "mirror", "vdd",    "vdd")),
    "MCH":  ("nfet_01v8_lvt",    0.42, 0.5,  1,  ("comp",   "comp",   "trim_p", "vss")),
    "MCL":  ("nfet_01v8",        0.42, 0.5,  1,  ("trim_p", "clamp",  "comp",   "vss")),
    "MR1":  ("pfet_01v8",        0.5,  20,   1,  ("clamp",  "vbd",    "vdd",    "vdd")),
    "MR2":  ("nfet_01v8",        4,    0.5,  4,  ("clamp",  "clamp",  "clamp_low", "vss")),
    "MR3":  ("nfet_01v8",        4,    0.15, 4,  ("clamp_low", "clamp_low", "vss", "vss")),
    "MS":   ("pfet_01v8",        0.5,  20,   1,  ("starve", "vss",    "vdd",    "vdd")),
    "MOP":  ("pfet_01v8",        0.42, 0.15, 1,  ("hit",    "comp",   "starve", "vdd")),
    "MON":  ("nfet_01v8",        1,    0.15, 1,  ("hit",    "comp",   "vss",    "vss")),
}

# ----------------------------------------------------------------------------
# Floor plans
# ----------------------------------------------------------------------------
# Each cell is a bottom row facing up and a top row facing down, with the
# wiring channel between them. A row holds groups of devices on one tap,
# named by the net of that tap. "A+B" draws parallel units as fingers of one
# device, a trailing "~" mirrors a device (source on the right).
#
# The channel holds one metal2 track a net: bottom-row nets, nets that both
# rows reach, top-row nets, listed from the bottom ("" leaves a track
# free, "a/b" puts two nets that never overlap on one track). A net with
# tracks on both sides is joined by a metal1 column at the left end, or at
# the right end if listed in right. shields gives a net a track of its
# guard net on each side, unless the neighbouring entry is that net
# already; guard tracks run a pitch past both ends of the net they guard
# and take a via wherever a wire of their net crosses them. A device in
# ties also takes its tap net to that net's track. spread, in nm, moves a
# device's contacts away from its gates. A device in short has a single
# contact at the channel end of its source and of its drain, and no local
# interconnect along them, which is enough for the nanoamperes of a
# feedback device. caps lists the MIM plates left to right after the bottom
# row, and the two in pair share one top strap.

# mid has a vss track on each side. in takes the lowest track, so that no
# in wire crosses out, and only the out contacts of Mra and Mf cross in. The reset switches keep
# their contacts clear of their gates, which holds mid's coupling to rst
# and to rst_n small and equal. Mf stands 1 um clear of Mra, away from the
# reset lines, and faces Cfb with its in side. vgm holds its charge
# through the isolator, so it runs between two vss tracks from Mf's gate
# to the isolator, and vgf takes the next track up with a vss track above
# it as well. The two long inverters stand between Mgp and Mgn, so that no
# done line crosses a vgm or vgf wire, at the cost of longer vgm and vgf
# tracks, and Mep and Men face the switches with their supply contacts.
# done_n falls first, while Mgp still joins vgm to vgf, so the charge it
# couples is shared with vgf. done_d rises after Mgp has opened and its
# charge stays on vgm, where it weighs about two and a half times as much.
# Mgp's gate wire therefore reaches two tracks further than Mgn's, and
# Mgp keeps its contacts further from its gate as a fine trim, so that the
# two steps cancel. done runs between them, clear of vgm and vgf. The
# isolator has a well of its own at vgf, tied through Mia's source.
CSA_PLAN = {
    "bottom":   [("vss", ["M2~", "M1", "Min", "Mrd", "Mrb", "Mrm", "Mra", "+1", "Mf~"])],
    "top":      [("vdd", ["Mip", "+0.1", "M3", "+0.1", "M4a+M4b+M4c+M4d+M4e+M4f", "Mgp~", "Mep", "Mdp"]),
                 ("vss", ["Mdn~", "Men~", "Mgn"]),
                 ("vgf", ["Mia~", "Mib"])],
    "nets_n":   ["in", "mid", "n1/out", "vcasn", "rst", "rst_n"],
    "nets_mid": ["drain/vss", "vgm", "vgf"],
    "nets_p":   ["vcasp", "n2", "vbp/done_d", "done/rst_n", "done_n/rst"],
    "shields":  {"mid": "vss", "vgm": "vss", "vgf": "vss"},
    "right":    [],
    "ties":     ["Min", "Mdn", "Mia"],
    "caps":     ["Cfb", "Cfa", "Cgc", "Cgf"],
    "pair":     ("Cfb", "Cfa"),
    "spread":   {"Mf": 250, "Mrd": 250, "Mrb": 250, "Mrm": 250, "Mra": 250, "Mgn": 250, "Mgp": 650},
    "short":    ["Mf"],
}

# The input pair is ABBA between dummies, in its own well at the tail. The
# second stage and the output inverter sit together at the bottom right,
# with their p-channel devices in a well of their own. comp is the slowest
# node of the discriminator, and its coupling to trim_p is multiplied by
# the second stage's gain. The contacts of these devices and of the pair
# keep 0.3 um from their gates, which takes a sixth off that coupling.
DISC_PLAN = {
    "bottom":   [("vss", ["MDA1", "MXA1", "MDB1", "MXB1", "MDA2", "MXA2", "MDB2", "MXB2",
                          "MDA3", "MXA3", "MDB3", "MXB3", "MDA4", "MDB4", "MR3", "MR2",
                          "MNA1+MNA2+MNA3", "MNB1+MNB2+MNB3", "+0.1", "MCH", "+0.1", "MCL", "MON"]),
                 ("vdd", ["MOP", "MMB", "MMA"])],
    "top":      [("tail", ["DP1", "MPA1", "MPB1", "MPB2~", "MPA2~", "DP2~"]),
                 ("vdd", ["MT1+MT2+MT3+MT4+MT5+MT6", "MS", "MR1"])],
    "nets_n":   ["comp", "", "vss", "clamp", "clamp_low", "mirror", "hit", "starve", "vdd", "tail", "trim_p", ""],
    "nets_mid": ["trim_n"],
    "nets_p":   ["", "trim_p", "vss", "starve", "tail", "vdd", "clamp", "vbd", "inn", "inp"],
    "right":    ["vss", "starve", "vdd", "tail", "clamp"],
    "ties":     ["MON", "MMA", "MS", "DP1", "DP2"],
    "spread":   {"MNB1": 250, "MCH": 250, "MCL": 250,
                 "MPA1": 250, "MPA2": 250, "MPB1": 250, "MPB2": 250, "DP1": 250, "DP2": 250},
    "caps":     [],
}

PORTS = {
    "csa":  "in drain out rst done vgf vcasn vcasp vbp vdd vss",
    "disc": "inp inn trim_p trim_n vbd hit vdd vss",
}

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------
# GDS numbers of the sky130A layer map; all sizes below are in nm.

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "boundary": (235, 4),
    "met1_label": (68, 5), "met2_label": (69, 5),
}

CONTACT     = 170     # licon and mcon
STUB        = 260     # met1 stub, wide enough for via1's 55 nm
STUB_PITCH  = 410     # gate stub to drain or source stub
DIFF_END    = 145     # contact centre to diffusion edge
HEAD        = 300     # diffusion to gate contact
DEVICE_GAP  = 340
TAP_GAP     = 400
TAP_HEIGHT  = 410
RAIL        = 480
TRACK       = 300
TRACK_PITCH = 500
CHANNEL_GAP = 650     # diffusion edge to the first track
MIM_GAP     = 1600    # capm to capm, over Magic's 1.34 um from foreign met3
PAD         = 520     # met3 landing of a top plate

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------


def um(value):
    return int(round(value * 1000 / 5)) * 5


class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*number) for key, number in LAYER.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.index[layer]).insert(db.Text(text, db.Trans(x, y)))

    def column(self, layer, x, y0, y1, size, pitch):
        """As many cuts as fit between y0 and y1, centred."""
        count = max(1, (y1 - y0 - size) // pitch + 1)
        start = (y0 + y1) // 2 - ((count - 1) * pitch) // 2
        centres = [start + k * pitch for k in range(count)]
        for y in centres:
            self.square(layer, x, y, size)
        return centres

    def row(self, layer, y, x0, x1, size, pitch):
        count = max(1, (x1 - x0 - size) // pitch + 1)
        start = (x0 + x1) // 2 - ((count - 1) * pitch) // 2
        for k in range(count):
            self.square(layer, start + k * pitch, y, size)

    def via1(self, x, y):
        self.square("via", x, y, 150)


# ----------------------------------------------------------------------------
# One transistor
# ----------------------------------------------------------------------------


class Transistor:
    """One transistor, gates contacted on the channel side (side +1 up, -1 down) of the diffusion edge.

    stubs holds (net, x, low, high) of the metal1 over each source and drain
    column, gates (net, x, y) where each gate's metal1 starts. spread moves
    the contacts further from the gates, and short keeps one cut a column.
    """

    def __init__(self, canvas, name, spec, x, edge, side, mirrored, spread=0, short=False):
        model, width, length, fingers, (drain, gate, source, body) = spec
        self.name, self.model = name, model
        w, l = um(width / fingers), um(length)
        reach = max(l // 2 + 140, STUB_PITCH) + spread
        contacts = [x + DIFF_END + 2 * reach * k for k in range(fingers + 1)]
        self.x0, self.x1 = x, contacts[-1] + DIFF_END
        self.depth, self.body = w, body
        self.stubs, self.gates = [], []
        far = edge - side * w

        def y(offset):
            return edge + side * offset

        canvas.box("diff", self.x0, edge, self.x1, far)
        ends = (source, drain) if not mirrored else (drain, source)
        for k, cx in enumerate(contacts):
            net = ends[k % 2]
            if short:
                cuts = [edge - side * 145]
                canvas.square("licon", cx, cuts[0], CONTACT)
                canvas.box("li", cx - 85, cuts[0] - 170, cx + 85, cuts[0] + 170)
                canvas.square("mcon", cx, cuts[0], CONTACT)
            else:
                canvas.column("licon", cx, min(edge, far) + 60, max(edge, far) - 60, CONTACT, 340)
                low, high = min(edge, far) + 60 - 85, max(edge, far) - 60 + 85
                if high - low < 340:
                    low, high = (low + high) // 2 - 170, (low + high) // 2 + 170
                canvas.box("li", cx - 85, low, cx + 85, high)
                cuts = canvas.column("mcon", cx, low, high, CONTACT, 360)
            self.stubs.append((net, cx, min(cuts) - 85 - 60, max(cuts) + 85 + 60))
        for k in range(fingers):
            gx = contacts[k] + reach
            head = y(HEAD + 85)
            canvas.box("poly", gx - l // 2, y(HEAD + 170 + 80), gx + l // 2, far - side * 130)
            canvas.box("poly", gx - 165, y(HEAD - 80), gx + 165, y(HEAD + 170 + 80))
            canvas.square("licon", gx, head, CONTACT)
            canvas.box("npc", gx - 185, y(HEAD - 100), gx + 185, y(HEAD + 170 + 100))
            canvas.box("li", gx - 85, y(HEAD - 85), gx + 85, y(HEAD + 170 + 85))
            canvas.square("mcon", gx, head, CONTACT)
            self.gates.append((gate, gx, y(HEAD - 60)))


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------


class Core:
    def __init__(self, layout, name, devices, plan, caps=None):
        self.canvas = Canvas(layout, name)
        self.devices, self.plan, self.caps = devices, plan, caps or {}
        self.name = name
        self.links = {}        # (net, track y) -> x of every via on that track
        self.wires = []        # (net, box) of every metal1 wire in the channel

    # Rows ------------------------------------------------------------------

    def place_row(self, names, x, edge, side):
        placed = []
        for entry in names:
            if entry.startswith("+"):
                x += um(float(entry[1:]))
                continue
            names = entry.rstrip("~").split("+")
            model, width, length, fingers, terminals = self.devices[names[0]]
            if any(self.devices[name] != self.devices[names[0]] for name in names):
                sys.exit(f"{self.name}: {entry} joins devices that differ")
            spec = (model, width * len(names), length, fingers * len(names), terminals)
            spread = self.plan.get("spread", {}).get(names[0], 0)
            short = names[0] in self.plan.get("short", [])
            device = Transistor(self.canvas, names[0], spec, x, edge, side, entry.endswith("~"), spread, short)
            placed.append(device)
            x = device.x1 + DEVICE_GAP

        # One implant over the row, so that no gap between devices is narrower than 0.38 um
        depth = max(device.depth for device in placed)
        x0, x1 = placed[0].x0, placed[-1].x1
        implant = "nsdm" if placed[0].model.startswith("nfet") else "psdm"
        self.canvas.box(implant, x0 - 125, edge + side * 125, x1 + 125, edge - side * (depth + 125))
        runs = []
        for device in placed:
            if "lvt" not in device.model:
                continue
            if runs and runs[-1][-1] is placed[placed.index(device) - 1]:
                runs[-1].append(device)
            else:
                runs.append([device])
        for run in runs:
            deepest = max(device.depth for device in run)
            self.canvas.box("lvtn", run[0].x0 - 180, edge + side * 180, run[-1].x1 + 180, edge - side * (deepest + 180))
        return placed

    def draw_tap(self, placed, edge, side, well):
        c = self.canvas
        depth = max(device.depth for device in placed)
        x0, x1 = placed[0].x0, placed[-1].x1
        centre = edge - side * (depth + TAP_GAP + TAP_HEIGHT // 2)
        c.box("tap", x0, centre - TAP_HEIGHT // 2, x1, centre + TAP_HEIGHT // 2)
        c.row("licon", centre, x0 + 100, x1 - 100, CONTACT, 340)
        c.box("li", x0, centre - 85, x1, centre + 85)
        c.row("mcon", centre, x0 + 100, x1 - 100, CONTACT, 360)
        c.box("met1", x0, centre - RAIL // 2, x1, centre + RAIL // 2)
        c.box("nsdm" if well else "psdm", x0 - 125, centre - TAP_HEIGHT // 2 - 125,
              x1 + 125, centre + TAP_HEIGHT // 2 + 125)
        if well:
            c.box("nwell", x0 - 305, centre - side * (TAP_HEIGHT // 2 + 180), x1 + 305, edge + side * 180)
        return centre, (x0, x1)

    # Wiring ----------------------------------------------------------------

    def wire(self, net, x, y0, y1):
        box = db.Box(x - STUB // 2, min(y0, y1), x + STUB // 2, max(y0, y1))
        self.canvas.cell.shapes(self.canvas.index["met1"]).insert(box)
        self.wires.append((net, box))

    def via(self, net, x, y):
        """A via onto the track; one close beside another of the net is left out, as check_wires bridges their metal1."""
        xs = self.links.setdefault((net, y), [])
        if all(abs(x - other) >= 320 for other in xs):
            self.canvas.via1(x, y)
        xs.append(x)

    def route(self, placed, side, rail_net, rail_y, tracks):
        """Metal1 from every contact to its net's track, and to the rail."""
        for device in placed:
            for net, x, low, high in device.stubs:
                ends = [low, high]
                if net == rail_net:
                    ends.append(rail_y)
                if net in tracks and (net != rail_net or device.name in self.plan["ties"]):
                    ends.append(tracks[net] + side * 160)
                    self.via(net, x, tracks[net])
                elif net != rail_net:
                    sys.exit(f"{self.name}: {device.name} needs a track for {net}")
                self.wire(net, x, min(ends), max(ends))
                for shield, y, _ in self.shields:
                    if shield == net and min(ends) < y < max(ends):
                        self.via(net, x, y)
            for net, x, start in device.gates:
                if net not in tracks:
                    sys.exit(f"{self.name}: {device.name} needs a track for its gate {net}")
                self.wire(net, x, start, tracks[net] + side * 160)
                self.via(net, x, tracks[net])

    def shielded(self, nets):
        """The track list with a track of the guard net on each side of a guarded net, unless one is there."""
        shields = self.plan.get("shields", {})
        entries = []
        for k, net in enumerate(nets):
            guard = shields.get(net)
            below = entries[-1] if entries else ""
            below = below[0] if isinstance(below, tuple) else below
            above = nets[k + 1] if k + 1 < len(nets) else ""
            if guard and guard not in below.split("/"):
                entries.append((guard, net))
            entries.append(net)
            if guard and guard not in above.split("/"):
                entries.append((guard, net))
        return entries

    def check_wires(self):
        """Metal1 of two nets must keep 0.14 um; two wires of one net that come closer are bridged."""
        for k, (net, box) in enumerate(self.wires):
            for other, neighbour in self.wires[k + 1:]:
                if not box.enlarged(139, 139).overlaps(neighbour) or box.touches(neighbour):
                    continue
                low, high = max(box.bottom, neighbour.bottom), min(box.top, neighbour.top)
                if net != other or high <= low:
                    sys.exit(f"{self.name}: {net} and {other} meet at {box.center()}; reorder the rows")
                self.canvas.box("met1", min(box.right, neighbour.right), low, max(box.left, neighbour.left), high)

    # MIM plates ------------------------------------------------------------

    def plate(self, x0, y0, width, length):
        """One plate and its top contacts; returns the plate's box."""
        c = self.canvas
        x1, y1 = x0 + um(width), y0 + um(length)
        c.box("capm", x0, y0, x1, y1)
        c.box("met3", x0 - 140, y0 - 140, x1 + 140, y1 + 140)
        c.box("met4", x0, y0, x1, y1)
        for vx in self.grid(x0 + 140, x1 - 140):
            for vy in self.grid(y0 + 140, y1 - 140):
                c.square("via3", vx, vy, 200)
        return db.Box(x0, y0, x1, y1)

    def mim(self, x0, y0, width, length, top, bottom, tab_x=None):
        """One plate with its bottom tab into the channel, at tab_x or in the middle; returns the plate's box."""
        c = self.canvas
        box = self.plate(x0, y0, width, length)
        tx, ty = box.center().x if tab_x is None else tab_x, self.any_track(bottom)
        edge = box.top + 140 if ty > box.top else box.bottom - 140
        c.box("met3", tx - 200, edge, tx + 200, ty + (200 if ty > box.top else -200))
        c.square("via2", tx, ty, 200)
        self.links.setdefault((bottom, ty), []).append(tx)
        return box

    def landing(self, net, x, y):
        """Metal4 from (x, y) to the net's track, down to metal2 through a met3 landing."""
        c = self.canvas
        track = self.any_track(net)
        c.box("met4", x - 200, y, x + 200, track)
        c.box("met4", x - PAD // 2, track - PAD // 2, x + PAD // 2, track + PAD // 2)
        c.square("via3", x, track, 200)
        c.box("met3", x - PAD // 2, track - PAD // 2, x + PAD // 2, track + PAD // 2)
        c.square("via2", x, track, 200)
        self.links.setdefault((net, track), []).append(x)

    @staticmethod
    def grid(low, high):
        count = max(1, (high - low - 200) // 400 + 1)
        start = (low + high) // 2 - ((count - 1) * 400) // 2
        return [start + k * 400 for k in range(count)]

    def any_track(self, net):
        return self.tracks_n.get(net, self.tracks_p.get(net))

    def draw_caps(self, bottom_end):
        """The plates in a line right of the bottom row, in the order of caps.

        The two plates of pair share one top strap from the middle of the
        gap between them, so both see the same wiring. Every other plate
        rises to its top plate's track at its left and to its bottom
        plate's track at its right.
        """
        c = self.canvas
        first, second = self.plan["pair"]
        x = bottom_end + 1000
        for name in self.plan["caps"]:
            if name == second:
                continue
            width, length, top, bottom = self.caps[name]
            y = -TAP_GAP - um(length)
            if name == first:
                other = self.caps[second]
                left = self.mim(x, y, width, length, top, bottom)
                right = self.mim(left.right + MIM_GAP, y, *other)
                centre = (left.top + left.bottom) // 2
                c.box("met4", left.right - 200, centre - 200, right.left + 200, centre + 200)
                self.landing(top, (left.right + right.left) // 2, centre)
                x = right.right + MIM_GAP
                continue
            box = self.mim(x, y, width, length, top, bottom, tab_x=x + um(width) - 600)
            self.landing(top, x + 600, box.top - 200)
            x = box.right + MIM_GAP

    # Whole cell ------------------------------------------------------------

    def draw_row(self, groups, x, edge, side, tracks):
        """Groups of devices left to right, each on its own tap; returns (net, rail y, x span) a group."""
        rails = []
        for net, names in groups:
            placed = self.place_row(names, x, edge, side)
            for device in placed:
                if device.body != net or device.model[0] != placed[0].model[0]:
                    sys.exit(f"{self.name}: {device.name} does not belong on the {net} tap")
            well = placed[0].model.startswith("pfet")
            rail_y, span = self.draw_tap(placed, edge, side, well)
            self.route(placed, side, net, rail_y, tracks)
            rails.append((net, rail_y, span))
            x = span[1] + 1270 + 2 * 305 + 200
        return rails

    def draw(self):
        c, plan = self.canvas, self.plan

        # Tracks from the bottom: bottom row's, both rows', top row's
        lists = [self.shielded(plan[key]) for key in ("nets_n", "nets_mid", "nets_p")]
        order = lists[0] + lists[1] + lists[2]
        low, mid = len(lists[0]), len(lists[0]) + len(lists[1])
        ys = [CHANNEL_GAP + k * TRACK_PITCH for k in range(len(order))]
        self.tracks_n, self.tracks_p = {}, {}
        for k, (entry, y) in enumerate(zip(order, ys)):
            for net in entry.split("/") if isinstance(entry, str) else []:
                if net and k < mid:
                    self.tracks_n[net] = y
                if net and k >= low:
                    self.tracks_p[net] = y

        # Guard tracks beside each shielded net, inserted or already there
        guards = plan.get("shields", {})
        self.shields = []
        for k, (entry, y) in enumerate(zip(order, ys)):
            names = entry.split("/") if isinstance(entry, str) else [entry[0]]
            for target in order[max(k - 1, 0):k] + order[k + 1:k + 2]:
                if isinstance(target, str) and guards.get(target) in names:
                    self.shields.append((guards[target], y, target))

        p_edge = CHANNEL_GAP + (len(order) - 1) * TRACK_PITCH + CHANNEL_GAP
        shared = [net for net in self.tracks_n if net in self.tracks_p and self.tracks_n[net] != self.tracks_p[net]]
        left = [net for net in shared if net not in plan["right"]]
        x_start = len(left) * TRACK_PITCH + 600

        bottom = self.draw_row(plan["bottom"], x_start, 0, +1, self.tracks_n)
        top = self.draw_row(plan["top"], x_start, p_edge, -1, self.tracks_p)
        rails = bottom + top

        # MIM plates right of the bottom row
        if plan["caps"]:
            self.draw_caps(max(span[1] for _, _, span in bottom))

        # Columns joining a net's tracks on both sides, at the left or right end
        far_right = max(x for xs in self.links.values() for x in xs) + 600
        for net in shared:
            if net in left:
                cx = 300 + left.index(net) * TRACK_PITCH
            else:
                cx = far_right + plan["right"].index(net) * TRACK_PITCH
            self.wire(net, cx, self.tracks_n[net] - 160, self.tracks_p[net] + 160)
            self.via(net, cx, self.tracks_n[net])
            self.via(net, cx, self.tracks_p[net])
        self.check_wires()

        # Shields run one pitch past both ends of the track that they guard
        for net, y, target in self.shields:
            if (net, y) not in self.links:
                sys.exit(f"{self.name}: no {net} wire crosses the shield of {target}")
            xs = self.links[(target, self.any_track(target))]
            self.links[(net, y)] += [min(xs) - TRACK_PITCH, max(xs) + TRACK_PITCH]

        # Tracks, each between its outermost vias
        spans = {}
        for (net, y), xs in self.links.items():
            c.box("met2", min(xs) - 200, y - TRACK // 2, max(xs) + 200, y + TRACK // 2)
            spans.setdefault(y, []).append((min(xs) - 200, max(xs) + 200, net))
        for y, row in spans.items():
            row.sort()
            for (_, end, net), (start, _, other) in zip(row, row[1:]):
                if start - end < 140:
                    sys.exit(f"{self.name}: the tracks of {net} and {other} overlap at y {y}")

        # Port labels
        for port in PORTS[self.name].split():
            track = self.any_track(port)
            if track is not None:
                xs = self.links[(port, track)]
                c.label("met2_label", (min(xs) + max(xs)) // 2, track, port)
            else:
                _, rail_y, span = next(rail for rail in rails if rail[0] == port)
                c.label("met1_label", (span[0] + span[1]) // 2, rail_y, port)

        box = c.cell.bbox()
        c.box("boundary", box.left, box.bottom, box.right, box.top)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------


def write(name, devices, plan, caps, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    core = Core(layout, name, devices, plan, caps)
    core.draw()
    layout.write(str(folder / f"{name}.gds"))


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    folder.mkdir(parents=True, exist_ok=True)
    write("csa", CSA, CSA_PLAN, CSA_CAPS, folder)
    write("disc", DISC, DISC_PLAN, None, folder)


if __name__ == "__main__":
    main()
