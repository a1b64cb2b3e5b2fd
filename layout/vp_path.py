import os
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "vp_path.gds")
PNG = os.path.join(ROOT, "doc", "vp_path_layout.png")   # written from this script with -rd png=1

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("vp_path")
kit = pya.Library.library_by_name("SG13_dev")
if kit is None:
    raise SystemExit("vp_path.py: no SG13_dev library (set KLAYOUT_PATH to the kit's klayout folder)")

LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
         "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
         "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
         "TopMetal1": (126, 0), "NWell": (31, 0), "EXTBlock": (111, 0),
         "Metal4.pin": (50, 2), "Metal4.text": (50, 25)}
layer = {name: ly.layer(*pair) for name, pair in LAYER.items()}

PITCH = 0.7      # track and spine pitch
WIRE = 0.29      # M2 to M4 wire width: a via and its 0.05 um enclosure


def snap(v):
    return round(v / 0.005) * 0.005


def rect(name, x0, y0, x1, y1, cell=top):
    box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.shapes(layer[name]).insert(box)


def place(pcell, x, y, params):
    cell = ly.cell(ly.add_pcell_variant(kit, kit.layout().pcell_id(pcell), params))
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
    return cell


def boxes(cell, name):
    """Distinct boxes of one layer of a placed PCell, in its own um."""
    found, it = set(), cell.begin_shapes_rec(layer[name])
    while not it.at_end():
        b = it.shape().bbox().transformed(it.trans()).to_dtype(ly.dbu)
        found.add((round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)))
        it.next()
    return sorted(found)


def via(x, y, lo, hi):
    """Cuts from metal lo up to metal hi at (x, y); pads of 0.4 um on the layers between (Mn.d area)."""
    for m in range(lo, hi + 1):
        half = 0.145 if m in (lo, hi) else 0.2
        rect(f"Metal{m}", x - half, y - half, x + half, y + half)
        if m < hi:
            rect(f"Via{m}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# ---- channels and spines ----
class Channel:
    """Horizontal Metal3 tracks, one a net, in the order listed from the bottom. VSS listed again is
    a shield track: it runs the channel's whole length and meets every VSS spine."""

    def __init__(self, y0, nets):
        self.y, self.shields = {}, []
        for k, net in enumerate(nets):
            if net in self.y:
                assert net == "VSS", net
                self.shields.append(y0 + k * PITCH)
            else:
                self.y[net] = y0 + k * PITCH
        self.xs = {net: [] for net in self.y}
        channels.append(self)

    def tap(self, net, x, y):
        """A Metal1 terminal at (x, y): Via1, a Metal2 riser to the track, Via2."""
        via(x, y, 1, 2)
        rect("Metal2", x - WIRE / 2, y, x + WIRE / 2, self.y[net])
        via(x, self.y[net], 2, 3)
        self.xs[net].append(x)

    def drop(self, net, x, y):
        """A Metal4 pad at (x, y) taken straight to the track."""
        rect("Metal4", x - WIRE / 2, y, x + WIRE / 2, self.y[net])
        via(x, self.y[net], 3, 4)
        self.xs[net].append(x)


channels = []


def mos(kind, x, y, w, l, ng, gate, sd, gate_at, sd_chan, gate_chan):
    """A kit MOS at (x, y); even strips to sd[0], odd to sd[1]; gate contacted on the gate_at side."""
    cell = place(kind, x, y, {"w": f"{w}u", "l": f"{l}u", "ng": ng})
    strips = {}
    for b in boxes(cell, "Metal1"):
        strips.setdefault(b[0], b)
    fingers = {}
    for b in boxes(cell, "GatPoly"):
        fingers.setdefault(b[0], b)
    act = boxes(cell, "Activ")
    low, high = min(b[1] for b in act), max(b[3] for b in act)
    for k, s in enumerate(sorted(strips.values())):
        cx = x + (s[0] + s[2]) / 2
        if gate_at == "bottom":
            rect("Metal1", cx - 0.145, y + s[3] - 0.05, cx + 0.145, y + s[3] + 0.24)
            sd_chan.tap(sd[k % 2], cx, y + s[3] + 0.095)
        else:
            rect("Metal1", cx - 0.145, y + s[1] - 0.24, cx + 0.145, y + s[1] + 0.05)
            sd_chan.tap(sd[k % 2], cx, y + s[1] - 0.095)
    fingers = sorted(fingers.values())
    middle = fingers[len(fingers) // 2]
    gx = x + (middle[0] + middle[2]) / 2
    # poly bar over all fingers beyond the active area, one contact on it
    sign, edge = (-1, y + low) if gate_at == "bottom" else (1, y + high)
    for f in fingers:
        rect("GatPoly", x + f[0], edge, x + f[2], edge + sign * 0.51)
    rect("GatPoly", min(x + fingers[0][0], gx - 0.15), edge + sign * 0.16,
         max(x + fingers[-1][2], gx + 0.15), edge + sign * 0.51)
    rect("Cont", gx - 0.08, edge + sign * 0.28, gx + 0.08, edge + sign * 0.44)
    rect("Metal1", gx - 0.145, edge + sign * 0.19, gx + 0.145, edge + sign * 0.53)
    gate_chan.tap(gate, gx, edge + sign * 0.36)
    return cell


def tap(kind, x, y, net, chan):
    """A 1 x 1 um substrate or well tie (ptap1, ntap1) at (x, y)."""
    place(kind, x, y, {"w": "1u", "l": "1u"})
    chan.tap(net, x + 0.5, y + 0.5)


def mim(x, y, size):
    """cap_cmim with its MIM's lower left at (x, y); returns the Metal5 plate's box."""
    place("cmim", x, y, {"w": f"{size}u", "l": f"{size}u"})
    return x - 0.6, y - 0.6, x + size + 0.6, y + size + 0.6


def top_plate(plate, yc):
    """The top plate taken to a Metal5 island right of the bottom plate: returns the island's centre.
    TopMetal1 needs 1.64 um and encloses TopVia1 by 0.42 um, so the bridge is a 1.64 um square."""
    xc = plate[2] + 0.61
    rect("TopMetal1", plate[2] - 1.5, yc - 0.82, xc + 0.82, yc + 0.82)
    rect("TopVia1", xc - 0.21, yc - 0.21, xc + 0.21, yc + 0.21)
    rect("Metal5", xc - 0.31, yc - 0.31, xc + 0.31, yc + 0.31)
    rect("Via4", xc - 0.095, yc - 0.095, xc + 0.095, yc + 0.095)
    return xc


def bottom_plate(x, y):
    """Via4 from a Metal5 plate to a Metal4 pad at (x, y)."""
    rect("Via4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# ---- OTA ----
# Resistor column at the left, then a PMOS row over an NMOS row; each row has its source and
# drain tracks on its outer side and its gate tracks on its inner side. Cc lies over the rows.
OTA_SPINES = ["pdb", "pbi", "d1", "x"]


def ota(x0, y0, inp, inn, out, suffix):
    n = {"INP": inp, "INN": inn, "OUT": out, "VDDA": "VDDA", "VSS": "VSS", "PB": "PB", "PD": "PD"}
    for local in ["pdb", "pbi", "tail", "d1", "x", "m3", "m4", "cz"]:
        n[local] = local + suffix

    ch3 = Channel(y0 + 0.5, [n[k] for k in ["VSS", "m3", "m4", "d1", "x", "OUT", "pdb", "cz"]])
    ch2 = Channel(y0 + 12.2, [n[k] for k in ["PD", "d1", "x"]])
    ch1 = Channel(y0 + 14.3, [n[k] for k in ["pbi", "pdb", "PD", "INN", "INP"]])
    ch0 = Channel(y0 + 23.0, [n[k] for k in ["VDDA", "tail", "pbi", "pdb", "PB", "d1", "x", "OUT"]])

    # nulling resistor: four rhigh bars in series, both ends at the bottom
    yr = y0 + 7.2
    for k in range(4):
        xr = x0 + 0.5 + 2.0 * k
        cell = place("rhigh", xr, yr, {"w": "0.5u", "l": "15u", "b": "0"})
        # Magic writes rhigh without EXTBlock and nSD: the same shapes again in the top cell
        for name in ("EXTBlock", "nSD"):
            for b in boxes(cell, name):
                rect(name, xr + b[0], yr + b[1], xr + b[2], yr + b[3])
    pin_low, pin_high = yr - 0.28, yr + 15.28
    for a, b, yj in [(0, 1, pin_high), (1, 2, pin_low), (2, 3, pin_high)]:
        rect("Metal1", x0 + 0.52 + 2.0 * a, yj - 0.13, x0 + 0.98 + 2.0 * b, yj + 0.13)
    ch3.tap(n["x"], x0 + 0.75, pin_low)
    ch3.tap(n["cz"], x0 + 6.75, pin_low)

    # PMOS row: the VDDA well, then the input pair's own well (bulk at the tail)
    yp = y0 + 18.0
    rect("NWell", x0 + 9.2, yp - 0.8, x0 + 44.9, yp + 3.0)
    tap("ntap1", x0 + 10.0, yp, n["VDDA"], ch0)
    tap("ntap1", x0 + 27.5, yp, n["VDDA"], ch0)
    pmos = [(12.0, 0.5, 1, 1, "PD", ["VDDA", "pdb"]),    # MIP
            (14.7, 1, 0.5, 1, "PD", ["PB", "pbi"]),      # MPS
            (16.9, 1, 0.5, 1, "pdb", ["VDDA", "pbi"]),   # MPU
            (19.1, 6, 2, 3, "pbi", ["VDDA", "tail"]),    # M5: 3 x 2u/2u
            (29.5, 12, 2, 6, "pbi", ["VDDA", "OUT"])]    # M7: 6 x 2u/2u
    for xd, w, l, ng, g, sd in pmos:
        mos("pmos", x0 + xd, yp, w, l, ng, n[g], [n[s] for s in sd], "bottom", ch0, ch1)
    rect("NWell", x0 + 46.8, yp - 0.8, x0 + 64.2, yp + 4.6)
    tap("ntap1", x0 + 47.6, yp, n["tail"], ch0)
    # M1 and M2 as two 4u fingers each, A B B A about the pair's centre
    for xd, g, d in [(49.6, "INN", "d1"), (53.3, "INP", "x"), (57.0, "INP", "x"), (60.7, "INN", "d1")]:
        mos("pmos", x0 + xd, yp, 4, 2, 1, n[g], [n["tail"], n[d]], "bottom", ch0, ch1)

    # NMOS row: gates up, sources and drains down
    yn = y0 + 7.0
    nmos = [(12.0, 0.5, 1, 1, "PD", ["VSS", "pdb"]),     # MIN
            (14.7, 0.5, 1, 1, "PD", ["VSS", "x"]),       # MNX
            (17.4, 4, 2, 1, "d1", ["VSS", "m3"]),        # M3A
            (21.1, 32, 1, 8, "d1", ["m3", "d1"]),        # M3B
            (35.2, 32, 1, 8, "d1", ["m4", "x"]),         # M4B
            (47.5, 4, 2, 1, "d1", ["VSS", "m4"]),        # M4A
            (51.2, 4, 1, 1, "x", ["VSS", "OUT"])]        # M6
    for xd, w, l, ng, g, sd in nmos:
        mos("nmos", x0 + xd, yn, w, l, ng, n[g], [n[s] for s in sd], "top", ch3, ch2)
    for xd in (10.0, 33.3, 53.9):
        tap("ptap1", x0 + xd, yn, n["VSS"], ch3)

    # Cc over the rows: bottom plate OUT, top plate cz
    plate = mim(x0 + 20.0, y0 + 6.5, 17)
    bottom_plate(x0 + 19.8, y0 + 6.3)
    via(x0 + 19.8, y0 + 6.3, 4, 4)
    ch3.drop(n["OUT"], x0 + 19.8, y0 + 6.3)
    xc = top_plate(plate, y0 + 15.0)
    via(xc, y0 + 15.0, 4, 4)
    ch3.drop(n["cz"], xc, y0 + 15.0)

    # the OTA's own spines
    for k, local in enumerate(OTA_SPINES):
        spines[n[local]] = [x0 + 64.8 + k * PITCH]


# ---- switches ----
def switches(x0, y0):
    chg = Channel(y0, ["RST", "TM", "CI", "SP", "SN", "SH", "RP", "RN", "CH", "SM"])
    # VIN has only VSS and VREFC beside it: a step on a neighbour at a rising CLK edge is sampled
    # by the other path (doc/notes/vin-coupling-drawn-path.md)
    chs = Channel(y0 + 9.7, ["OUT_P", "CIB_P", "VSS", "MRP", "VG_P", "CST_P", "VSS", "CHT_P", "CMT",
                             "VOUT", "VSS", "VIN", "VREFC", "CHT_N", "VSS", "CST_N", "VG_N", "MRN",
                             "VSS", "CIB_N", "OUT_N"])
    ys = y0 + 7.7
    row = [("OUT_P", "RST", "MRP", 1, 0.13), ("MRP", "RST", "VG_P", 1, 0.13),         # MRP1 MRP2
           ("MRP", "TM", "VREFC", 0.5, 0.13), ("CIB_P", "CI", "VG_P", 0.15, 2.5),     # MRP3 MCP
           ("CST_P", "SP", "VIN", 1, 0.13), ("CST_P", "SN", "VREFC", 1, 0.13),        # MSIP MSRP
           ("OUT_P", "RP", "VOUT", 1, 0.13), ("OUT_P", "CH", "CHT_P", 0.3, 0.13),     # MOP MHP
           ("CMT", "SH", "CHT_P", 0.3, 0.13), ("CST_P", "SH", "CST_N", 1, 0.13),      # MAP MSH
           ("CMT", "SM", "VREFC", 0.3, 0.13), ("CMT", "SH", "CHT_N", 0.3, 0.13),      # MCR MAN
           ("OUT_N", "CH", "CHT_N", 0.3, 0.13), ("OUT_N", "RN", "VOUT", 1, 0.13),     # MHN MON
           ("CST_N", "SP", "VREFC", 1, 0.13), ("CST_N", "SN", "VIN", 1, 0.13),        # MSRN MSIN
           ("CIB_N", "CI", "VG_N", 0.15, 2.5), ("MRN", "TM", "VREFC", 0.5, 0.13),     # MCN MRN3
           ("MRN", "RST", "VG_N", 1, 0.13), ("OUT_N", "RST", "MRN", 1, 0.13)]         # MRN2 MRN1
    x = x0 + 2.0
    for k, (d, g, s, w, l) in enumerate(row):
        if k in (7, 14):
            tap("ptap1", x, ys, "VSS", chs)
            x += 2.0
        cell = mos("nmos", x, ys, w, l, 1, g, [s, d], "bottom", chs, chg)
        x += cell.dbbox().width() + 1.0
    tap("ptap1", x0, ys, "VSS", chs)
    tap("ptap1", x, ys, "VSS", chs)


# ---- capacitor array ----
# Ci fills the two end columns, ten units tall, and Cs, Cm and Ch the six between, inside a ring of
# dummies. A Ci plate beside a Cs or Cm plate would couple Ci's floating plate to a virtual ground,
# which each reset charges and Ci pays back. So Ci has only Ci above and below it, and a grounded
# Metal5 strip stands in the gap towards the Cs columns. The pattern is symmetric under a half turn
# about the array's centre, with P and N swapped only for Cm and Ch, so each half's Cs and Ci share
# one centroid. Units hold their top and bottom plate nets, and columns list units from the bottom.
UNIT = {"CiP": ("OUT_P", "CIB_P"), "CiN": ("OUT_N", "CIB_N"), "CsP": ("CST_P", "VG_P"),
        "CsN": ("CST_N", "VG_N"), "CmP": ("CMT", "VG_P"), "CmN": ("CMT", "VG_N"),
        "ChP": ("CHT_P", "VSS"), "ChN": ("CHT_N", "VSS"), "dummy": ("VSS", "VSS")}
DUMMY = ["dummy"] * 10
CI_COLUMN = ["CiP", "CiN", "CiN", "CiP", "CiP", "CiN", "CiN", "CiP", "CiP", "CiN"]
CS_COLUMN = ["dummy", "CsP", "CsN", "CsP", "CsN", "CsN", "CsP", "CsN", "CsP", "dummy"]
CS_COLUMN_B = ["dummy", "CsN", "CsP", "CsN", "CsP", "CsP", "CsN", "CsP", "CsN", "dummy"]
MIDDLE = ["dummy", "dummy", "ChP", "CmP", "dummy", "CsP", "CsN", "CsN", "CsP", "dummy"]
SWAP = {"CmP": "CmN", "ChP": "ChN"}
COLUMNS = [DUMMY, CI_COLUMN, CS_COLUMN, CS_COLUMN_B, MIDDLE,
           [SWAP.get(u, u) for u in reversed(MIDDLE)], CS_COLUMN_B, CS_COLUMN, CI_COLUMN[::-1], DUMMY]
# Tracks under each column, left to right. No virtual ground runs under a Ci plate and no output
# under a Cs plate. CST has only VSS or its own VG beside it, because CST floats in phase 2 while
# CHT and VOUT step to the output, and Cs hands any charge so coupled to the virtual ground.
CI_TRACKS = ["OUT_P", "CIB_P", "VSS", "CIB_N", "OUT_N"]
CS_TRACKS = ["CST_P", "VG_P", "VSS", "VG_N", "CST_N"]
COLUMN_TRACKS = [["VSS"], CI_TRACKS, CS_TRACKS, CS_TRACKS,
                 ["CHT_P", "VSS", "CST_P", "VG_P", "VSS", "VG_N", "CST_N", "VSS", "CMT"],
                 ["CMT", "VSS", "CST_P", "VG_P", "VSS", "VG_N", "CST_N", "VSS", "CHT_N"],
                 CS_TRACKS, CS_TRACKS, CI_TRACKS, ["VSS"]]
SHIELDED_GAPS = [1, 7]   # the gaps right of these columns
PITCH_X, PITCH_Y, SIZE = 11.6, 9.7, 8.16


def cap_array(x0, y0, buses):
    y_top = y0 + 9 * PITCH_Y + SIZE + 1.2
    for i, (units, nets) in enumerate(zip(COLUMNS, COLUMN_TRACKS)):
        px = x0 + i * PITCH_X
        track, shields = {}, []
        for k, net in enumerate(nets):
            if net in track:
                shields.append(px + 1.2 + k * PITCH)
            else:
                track[net] = px + 1.2 + k * PITCH
        reach = {net: [] for net in nets}
        for j, unit in enumerate(units):
            py = y0 + j * PITCH_Y
            plate = mim(px + 0.6, py + 0.6, SIZE)
            upper, lower = UNIT[unit]
            bottom_plate(px + 0.45, py + 1.0)
            xc = top_plate(plate, py + 4.68)
            for xv, yv, net in [(px + 0.45, py + 1.0, lower), (xc, py + 4.68, upper)]:
                via(xv, yv, 3, 4)
                rect("Metal4", xv - 0.2, yv - 0.2, xv + 0.2, yv + 0.2)
                rect("Metal3", xv, yv - WIRE / 2, track[net], yv + WIRE / 2)
                via(track[net], yv, 3, 4)
                reach[net].append(yv)
        for net, x in track.items():
            if not reach[net]:
                continue
            rect("Metal4", x - WIRE / 2, buses.y[net], x + WIRE / 2, max(reach[net]))
            via(x, buses.y[net], 3, 4)
            buses.xs[net].append(x)
        for x in shields:
            rect("Metal4", x - WIRE / 2, buses.y["VSS"], x + WIRE / 2, y_top - 1.2)
            via(x, buses.y["VSS"], 3, 4)
            buses.xs["VSS"].append(x)
        # shield strip between the top plates' islands and the next column's bottom plates
        if i in SHIELDED_GAPS:
            xs = px + SIZE + 1.2 + 0.92 + 0.3, px + PITCH_X - 0.3
            rect("Metal5", xs[0], y0 - 1.2, xs[1], y_top)
            xm = (xs[0] + xs[1]) / 2
            rect("Via4", xm - 0.095, y0 - 0.895, xm + 0.095, y0 - 0.705)
            rect("Metal4", xm - 0.2, y0 - 1.0, xm + 0.2, y0 - 0.6)
            buses.drop("VSS", xm, y0 - 0.8)


# ---- floorplan ----
spines = {}
ARRAY_X, ARRAY_Y = 95.2, 10.0
buses = Channel(0.5, ["CMT", "CHT_P", "OUT_P", "CIB_P", "VSS", "VG_P", "CST_P", "VSS", "CST_N", "VG_N",
                      "VSS", "CIB_N", "OUT_N", "CHT_N"])
ota(0.0, 10.0, "VREFQ", "VG_N", "OUT_N", "_N")
switches(10.0, 39.5)
ota(0.0, 64.0, "VREFQ", "VG_P", "OUT_P", "_P")
cap_array(ARRAY_X, ARRAY_Y, buses)

# path spines, one a net that meets more than one channel, and VSS shields. A virtual ground has
# only VSS or its own CST beside it, CST only VSS or its own virtual ground, and Ci's floating
# plate only VSS or its own output. VIN has a VSS spine between it and the phase lines.
PORTS = ["VDDA", "VSS", "VIN", "VREFQ", "VREFC", "VOUT", "NB", "PB", "PD", "RST", "CI", "TM", "SM",
         "SP", "SN", "SH", "RD", "CH", "RP", "RN"]
SPINES = ["VDDA", "PB", "NB", "PD", "RD", "RST", "CI", "TM", "SM", "SP", "SN", "SH", "CH", "RP", "RN",
          "VSS", "VIN", "VREFC", "VREFQ", "VSS", "OUT_P", "CIB_P", "VSS", "VG_P", "CST_P", "VSS", "CHT_P", "CMT",
          "VOUT", "CHT_N", "VSS", "CST_N", "VG_N", "VSS", "CIB_N", "OUT_N", "VSS"]
for k, net in enumerate(SPINES):
    spines.setdefault(net, []).append(68.0 + k * PITCH)
TOP_Y = 95.0

for chan in channels:
    span = []
    for net, xs in chan.xs.items():
        if not xs:
            continue
        ends = xs + spines.get(net, [])
        span += ends
        yt = chan.y[net]
        rect("Metal3", min(ends) - WIRE / 2, yt - WIRE / 2, max(ends) + WIRE / 2, yt + WIRE / 2)
        for x in spines.get(net, []):
            via(x, yt, 3, 4)
    for yt in chan.shields:
        ends = span + spines["VSS"]
        rect("Metal3", min(ends) - WIRE / 2, yt - WIRE / 2, max(ends) + WIRE / 2, yt + WIRE / 2)
        for x in spines["VSS"]:
            via(x, yt, 3, 4)

met = {}
for chan in channels:
    for net, xs in chan.xs.items():
        met[net] = met.get(net, 0) + bool(xs)
lost = [net for net, count in met.items() if count > 1 and net not in spines]
if lost:
    raise SystemExit(f"vp_path.py: no spine for {lost}")

reach = {net: [] for net in spines}
for chan in channels:
    for net, xs in chan.xs.items():
        if xs and net in spines:
            reach[net].append(chan.y[net])
    reach["VSS"] += chan.shields
for net, xs in spines.items():
    ys = reach[net] + ([TOP_Y] if net in PORTS else [])
    if not reach[net] and net not in PORTS:
        raise SystemExit(f"vp_path.py: spine {net} meets no track")
    low = min(ys) if reach[net] else TOP_Y - 2.0
    for x in xs:
        rect("Metal4", x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, max(ys) + WIRE / 2)

# port labels at the top ends of their spines
for net in PORTS:
    x = spines[net][0]
    rect("Metal4.pin", x - WIRE / 2, TOP_Y - 1.0, x + WIRE / 2, TOP_Y + WIRE / 2)
    top.shapes(layer["Metal4.text"]).insert(pya.DText(net, pya.DTrans(x, TOP_Y - 0.5)))

os.makedirs(os.path.dirname(GDS), exist_ok=True)
ly.write(GDS)
box = top.dbbox()
print(f"vp_path: {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um2 -> {GDS}")

# ---- picture ----
if globals().get("png") == "1":
    view = pya.LayoutView()
    view.load_layout(GDS, False)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 900, int(900 * box.height() / box.width()))
    print(f"vp_path: {PNG}")
