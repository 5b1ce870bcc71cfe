#!/usr/bin/env python3
"""Kowgain gain stage layout (cells/gainstage.spice), drawn with gdstk on IHP SG13G2.

    python layout/gainstage.py build/gds/gainstage.gds

Devices come from the kit's PCells (nmosHV, pmosHV, cmim, ptap1, ntap1), made headless with
KLayout's Python in this one process and flattened; every wire is drawn here.

Floorplan, left to right:
  PMOS column (one NWell, VDDA rail on its left) | channel A | NMOS column (VSS rail) |
  channel B | MIM array.
Each transistor is one row: S/D stripes vertical, gate fingers joined by a poly strap on top
(Metal1 gate bus), sources joined below (Metal1 source bus), drains by a Metal2 bus across the
fingers, a tap strip under the row. The three buses leave to the right on Metal2 stubs, each to
its net's vertical Metal3 track in the channel. Nets used in both columns are joined by Metal2
jumpers above the columns. The MIM bottom plates of the main units reach channel B on Metal4
lines under the array; their top plates (G) are one TopMetal1 sheet, tapped at one corner onto
the G track, which is the rightmost of channel B and spans only the input gate and the auto-zero
switch.

MIM array, inside a ring of VSS dummies (both plates on VSS) at 6.5 um pitch:
  main units of 16 u (4.755 um square, 34.7 fF), 12 x 10 in common centroid: Cin 60, X 40,
  Cf 19, and one held off (bottom plate on VSS) beside the centre;
  above them the trim array: the 31 trim units, every bit from the same unit u (1.15 um square,
  2.17 fF) with the same wiring (bit 4 16 u, bit 3 8, bit 2 4, bit 1 2, bit 0 1), in two rows
  of 16 in point-symmetric pairs with a dummy u at each row end; their bottom-plate lines run on
  Metal3 in the corridor between the rows, away from G's TopMetal1.
Bit 4 was one main unit beside bits 0-3 drawn from u: the wiring and edges of the small units
added 0.5 to 1.7 fF to each bit, so bits 0-3 summed 0.65 fF above bit 4 and the carry from code
15 to 16 raised the gain (extraction, `signoff extract signoff/gainstage.toml gainstage`).
"""
import os
import sys
import tempfile

import gdstk

G5NM = 0.005  # manufacturing grid, um


def snap(v):
    return round(v / G5NM) * G5NM


# ---- layers (GDS layer, datatype) -----------------------------------------------------------
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "MIM": (36, 0), "TGO": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "Vmim": (129, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25)}

# ---- devices of cells/gainstage.spice: name, kind, d, g, s, finger width, l, fingers, dummies
PMOS_ROWS = [
    ("M3", "p", "OUT", "VCP", "NP", 10.0, 1.0, 12, True),
    ("M4", "p", "NP", "IBGS", "VDDA", 10.0, 2.0, 10, False),
    ("MPD", "p", "IBGS", "IBGS", "VDDA", 10.0, 2.0, 5, False),
    ("MPA", "p", "VCN", "IBGS", "VDDA", 5.0, 2.0, 5, False),
    ("MPC2", "p", "VCP", "VCP", "NPC", 10.0, 1.0, 3, False),
    ("MPC1", "p", "NPC", "VCP", "VDDA", 3.0, 2.0, 1, False),
    ("SXCP", "p", "XF", "G5_B", "CB", 4.0, 0.4, 2, False),
] + [("I%sP" % n, "p", n + "_B", n, "VDDA", 2.0, 0.4, 1, False)
     for n in ("AZ", "G5", "T0", "T1", "T2", "T3", "T4")]

NMOS_ROWS = (
    # beside the MIM array: the trim switches and the inverters
    [("I%sN" % n, "n", n + "_B", n, "VSS", 1.0, 0.45, 1, False)
     for n in ("AZ", "G5", "T0", "T1", "T2", "T3", "T4")]
    + [("SL%d" % k, "n", "TF%d" % k, "T%d_B" % k, "VSS", 1.0, 0.45, 1, False) for k in (4, 3, 2, 1, 0)]
    + [("ST%d" % k, "n", "TF%d" % k, "T%d" % k, "FB", 1.0, 0.45, 1, False) for k in (3, 2, 1, 0)]
    + [("ST4", "n", "TF4", "T4", "FB", 2.0, 0.45, 1, False),
       # below the array's G corner: the auto-zero switch and the input device, then the rest
       ("SAZ", "n", "G", "AZ", "OUTF", 1.0, 0.45, 1, False),
       ("M1", "n", "NN", "G", "VSS", 9.25, 1.0, 8, True),
       ("M2", "n", "OUT", "VCN", "NN", 9.25, 2.0, 16, True),
       ("SFO", "n", "FB", "AZ_B", "OUTF", 5.0, 0.45, 2, False),
       ("SFV", "n", "FB", "AZ", "VOS", 2.0, 0.45, 1, False),
       ("SXF", "n", "XF", "G5_B", "FB", 5.0, 0.45, 2, False),
       ("SXCN", "n", "XF", "G5", "CB", 4.0, 0.45, 1, False),
       ("MNC2", "n", "VCN", "VCN", "NNC", 9.25, 2.0, 4, False),
       ("MNC1", "n", "NNC", "VCN", "VSS", 2.0, 2.0, 1, False),
       ("MNB2", "n", "VCP", "VCN", "NNB", 9.25, 2.0, 4, False),
       ("MNB1", "n", "NNB", "VCN", "VSS", 2.0, 2.0, 1, False)])

PORTS = ["CB", "OUT", "OUTF", "AZ", "G5", "T0", "T1", "T2", "T3", "T4", "VOS", "IBGS",
         "VDDA", "VSS"]

# MIM units
A_MAIN = 4.755      # 16 u: 1.5 fF/um2 x 22.61 um2 + 40 aF/um x 19.02 um = 34.68 fF
A_TRIM = 1.15       # u: 2.168 fF
PITCH = 6.5         # TopMetal1 of the dummies 1.745 um from the G sheet (TM1.b 1.64)
COLS, ROWS = 12, 10
# trim array: 2 rows of TRIM_COLS units u in the top TRIM_RING_ROWS ring rows of the array
TRIM_COLS = 16
TRIM_GAP = 1.5        # between trim MIMs (MIM.b 0.6); their Metal5 plates 0.3 um apart
TRIM_ROW_PITCH = 6.5  # corridor of 4.15 um between the rows' plates for the six lines
TRIM_RING_ROWS = 2
TRIM_LINES = ["TF4", "TF3", "TF2", "TF1", "TF0", "VSS"]   # corridor lines, bottom up


def pcell_library(specs, gds_path, tmp):
    """Make the kit's PCells headless, flatten each into its own top cell, write one GDS."""
    os.makedirs(tmp, exist_ok=True)
    os.environ["TMPDIR"] = tmp
    tempfile.tempdir = tmp
    kpy = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path[:0] = [kpy, os.path.join(kpy, "pycell4klayout-api", "source", "python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers library SG13_dev
    ly = pya.Layout()
    ly.dbu = 0.001
    names = []
    for name, (pcell, params) in specs.items():
        var = ly.create_cell(pcell, "SG13_dev", params)
        if var is None:
            raise SystemExit("layout: PCell %s %r not made" % (pcell, params))
        top = ly.create_cell(name)
        top.insert(pya.CellInstArray(var.cell_index(), pya.Trans()))
        top.flatten(-1, True)
        if top.bbox().empty():
            raise SystemExit("layout: PCell %s %r is empty" % (pcell, params))
        names.append(name)
    for ci in [c.cell_index() for c in ly.each_cell() if c.name not in names]:
        if ly.is_valid_cell_index(ci):
            ly.delete_cell(ci)
    ly.write(gds_path)


class Drawing:
    def __init__(self, top):
        self.top = top

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise SystemExit("layout: empty rectangle on %s" % layer)
        ly, dt = L[layer]
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ly, datatype=dt))

    def via(self, layer, x, y):
        """One cut centred at (x, y): Via1..Via4 0.19 um, TopVia1 0.42 um, Cont 0.16 um."""
        h = {"Cont": 0.08, "TopVia1": 0.21}.get(layer, 0.095)
        x, y = snap(x), snap(y)
        self.rect(layer, x - h, y - h, x + h, y + h)

    def label(self, layer, text, x, y):
        ly, tt = TEXT[layer]
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=ly, texttype=tt))

    def ref(self, cell, x, y):
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y))))


def mos_name(kind, wf, l, ng):
    return "gainstage_%shv_%s_%s_%d" % (kind, ("%g" % wf).replace(".", "p"),
                                        ("%g" % l).replace(".", "p"), ng)


# ---- one transistor row ---------------------------------------------------------------------
W_M2 = 0.29          # Metal2 stub and bus width (Via1/Via2 0.19 + 0.05 each side)
TAP_L = 0.8          # tap strip height


def draw_row(d, cells, dev, xc0, y0, shift=0.0):
    """Draw one device row with its origin (Activ lower left) at (xc0 + 2.0 + shift, y0).
    Returns the Metal2 stubs as (net, y, x_start) and the row's right end."""
    name, kind, nd, ng_, ns, wf, l, nf, dummy = dev
    ng = nf + 2 if dummy else nf
    P = l + 0.38                   # stripe pitch of the kit's PCell
    xd = xc0 + 2.0 + shift
    d.ref(cells[mos_name(kind, wf, l, ng)], xd, y0)
    wact = ng * P + 0.30
    xr = xd + wact + 1.0           # right end of the Metal1 gate and source buses
    sx = [xd + i * P for i in range(ng + 1)]           # stripe left edges
    if dummy:
        roles = ["S"] + ["S" if k % 2 == 0 else "D" for k in range(nf + 1)] + ["S"]
        real = list(range(1, nf + 1))
        dums = [0, ng - 1]
    else:
        roles = ["S" if k % 2 == 0 else "D" for k in range(nf + 1)]
        real = list(range(nf))
        dums = []
    # sources: stripes down into the Metal1 source bus
    ys0, ys1 = y0 - 0.75, y0 - 0.45
    for i, r in enumerate(roles):
        if r == "S":
            d.rect("Metal1", sx[i] + 0.07, ys0, sx[i] + 0.23, y0 + 0.01)
    d.rect("Metal1", xd + 0.07, ys0, xr, ys1)
    # dummy gates on the source bus
    for j in dums:
        xp = sx[j] + 0.34
        d.rect("GatPoly", xp, ys0, xp + l, y0 - 0.17)
        d.via("Cont", xp + l / 2, y0 - 0.60)
    # gates: fingers up into a poly strap, contacts into the Metal1 gate bus
    yg0, yg1 = y0 + wf + 0.25, y0 + wf + 0.55
    for j in real:
        xp = sx[j] + 0.34
        d.rect("GatPoly", xp, y0 + wf + 0.17, xp + l, yg1)
        d.via("Cont", xp + l / 2, y0 + wf + 0.40)
    xg0 = sx[real[0]] + 0.34
    d.rect("GatPoly", xg0, yg0, sx[real[-1]] + 0.34 + l, yg1)
    d.rect("Metal1", xg0, yg0, xr, yg1)
    # drains: Via1 on each drain stripe into a Metal2 bus across the device
    yd = y0 + snap(wf / 2)
    drains = [i for i, r in enumerate(roles) if r == "D"]
    for i in drains:
        xc = sx[i] + 0.15
        d.rect("Metal1", xc - 0.105, yd - 0.145, xc + 0.105, yd + 0.145)
        d.via("Via1", xc, yd)
    stubs = [(nd, yd, sx[drains[0]] + 0.15 - 0.145)]
    # gate and source leave on Metal2 at the right end
    xv = xr - 0.30
    d.via("Via1", xv, y0 + wf + 0.40)
    stubs.append((ng_, y0 + wf + 0.40, xv - 0.145))
    d.via("Via1", xv, y0 - 0.60)
    stubs.append((ns, y0 - 0.60, xv - 0.145))
    # tap strip under the row, from the column rail to the right end
    tap = "gainstage_%stap_%s" % ("p" if kind == "n" else "n",
                                  ("%g" % snap(xr - xc0)).replace(".", "p"))
    d.ref(cells[tap], xc0, y0 - 2.0)
    return stubs, xr, xr - xc0


def column(d, cells, rows, xc0, ytop):
    """Rows stacked downwards from ytop, each flush with the column's right side so that its
    stubs to the channel stay short; returns stubs, right end, bottom."""
    y = ytop
    stubs, xmax = [], xc0
    widths = [w for *_, w in row_widths(rows, 0.0)]
    for dev, w in zip(rows, widths):
        wf = dev[5]
        y0 = y - (wf + 0.55)
        s, xr, _ = draw_row(d, cells, dev, xc0, y0, max(widths) - w)
        stubs += s
        xmax = max(xmax, xr)
        y = y0 - 2.0 - 1.2
    return stubs, xmax, y + 0.6


def row_widths(rows, flush=True):
    """Device rows as (kind, wf, l, ng, tap strip length in um); with flush, every tap strip
    runs to the widest row's right end."""
    out = []
    for dev in rows:
        _, kind, _, _, _, wf, l, nf, dummy = dev
        ng = nf + 2 if dummy else nf
        out.append([kind, wf, l, ng, snap(2.0 + ng * (l + 0.38) + 0.30 + 1.0)])
    if flush:
        wmax = max(o[4] for o in out)
        for o in out:
            o[4] = wmax
    return [tuple(o) for o in out]


class Channel:
    """Vertical Metal3 tracks, one a net, at 0.6 um pitch from x0."""

    def __init__(self, d, x0, nets):
        self.d, self.x = d, {n: x0 + 0.145 + 0.6 * k for k, n in enumerate(nets)}
        self.span = {n: [] for n in nets}
        self.right = x0 + 0.6 * len(nets)

    def m2(self, net, y, xs):
        """Metal2 stub from xs (left of the channel) to the net's track, with its Via2."""
        x = self.x[net]
        self.d.rect("Metal2", xs, y - W_M2 / 2, x + 0.145, y + W_M2 / 2)
        self.d.via("Via2", x, y)
        self.span[net].append(y)

    def m4(self, net, y, xe, width=0.30):
        """Metal4 line from the net's track to xe (right of the channel), with its Via3."""
        x = self.x[net]
        self.d.rect("Metal4", x - 0.145, y - width / 2, xe, y + width / 2)
        self.d.via("Via3", x, y)
        self.span[net].append(y)

    def draw(self):
        for n, ys in self.span.items():
            if not ys:
                raise SystemExit("layout: track %s has nothing on it" % n)
            self.d.rect("Metal3", self.x[n] - 0.145, min(ys) - 0.25,
                        self.x[n] + 0.145, max(ys) + 0.25)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/gainstage.gds"
    work = os.path.join(os.path.dirname(os.path.abspath(out)), "..", "layout")
    work = os.path.normpath(work)
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)

    # ---- PCells ----
    specs = {}
    for rows in (PMOS_ROWS, NMOS_ROWS):
        for kind, wf, l, ng, tapw in row_widths(rows):
            pc = "pmosHV" if kind == "p" else "nmosHV"
            specs[mos_name(kind, wf, l, ng)] = (pc, {"w": "%gu" % (wf * ng), "l": "%gu" % l,
                                                     "ng": ng})
            tname = "gainstage_%stap_%s" % ("p" if kind == "n" else "n",
                                            ("%g" % tapw).replace(".", "p"))
            specs[tname] = ("ptap1" if kind == "n" else "ntap1",
                            {"w": "%gu" % tapw, "l": "%gu" % TAP_L})
    specs["gainstage_cmim_main"] = ("cmim", {"w": "%gu" % A_MAIN, "l": "%gu" % A_MAIN})
    specs["gainstage_cmim_trim"] = ("cmim", {"w": "%gu" % A_TRIM, "l": "%gu" % A_TRIM})
    pgds = os.path.join(work, "pcells.gds")
    pcell_library(specs, pgds, os.path.join(work, "pcell_tmp"))
    plib = gdstk.read_gds(pgds)
    cells = {c.name: c for c in plib.cells}
    missing = [n for n in specs if n not in cells]
    if missing:
        raise SystemExit("layout: PCells missing after flattening: %s" % missing)

    lib = gdstk.Library("gainstage", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("gainstage")
    d = Drawing(top)

    # ---- PMOS column at x = 0 ----
    ytop = 200.0
    xa0 = 0.0
    sa, xa_r, ya_bot = column(d, cells, PMOS_ROWS, xa0, ytop)
    # NWell and ThickGateOx over the whole column, VDDA rail on its left
    d.rect("NWell", xa0 - 1.2, ya_bot - 1.2, xa_r + 1.0, ytop + 1.2)
    d.rect("TGO", xa0 - 1.0, ya_bot - 1.0, xa_r + 0.5, ytop + 1.0)
    d.rect("Metal1", xa0, ya_bot - 1.0, xa0 + 1.0, ytop)
    nets_a = []
    for n, _, _ in sa:
        if n not in nets_a:
            nets_a.append(n)
    cha = Channel(d, xa_r + 1.5, nets_a)
    for n, y, xs in sa:
        cha.m2(n, y, xs)
    d.via("Via1", xa0 + 0.5, ya_bot - 0.6)
    cha.m2("VDDA", ya_bot - 0.6, xa0 + 0.355)

    # ---- NMOS column ----
    xb0 = cha.right + 3.0
    sb, xb_r, yb_bot = column(d, cells, NMOS_ROWS, xb0, ytop)
    d.rect("TGO", xb0 - 1.0, yb_bot - 1.0, xb_r + 0.5, ytop + 1.0)
    d.rect("Metal1", xb0, yb_bot - 1.0, xb0 + 1.0, ytop)
    bottom_plates = ["CB", "XF", "FB", "TF4", "TF3", "TF2", "TF1", "TF0"]
    nets_b = []
    for n, _, _ in sb:
        if n not in nets_b and n not in bottom_plates + ["G", "VSS"]:
            nets_b.append(n)
    nets_b += bottom_plates + ["VSS", "G"]   # VSS shields G from the trim tracks
    chb = Channel(d, xb_r + 1.5, nets_b)
    for n, y, xs in sb:
        chb.m2(n, y, xs)
    d.via("Via1", xb0 + 0.5, yb_bot - 0.6)
    chb.m2("VSS", yb_bot - 0.6, xb0 + 0.355)

    # ---- jumpers between the channels, above both columns ----
    yj = ytop + 2.0
    for n in nets_a:
        if n in chb.x:
            d.rect("Metal2", cha.x[n] - 0.145, yj - W_M2 / 2, chb.x[n] + 0.145, yj + W_M2 / 2)
            d.via("Via2", cha.x[n], yj)
            d.via("Via2", chb.x[n], yj)
            cha.span[n].append(yj)
            chb.span[n].append(yj)
            yj += 0.6

    # ---- MIM array ----
    g_stub_top = max(y for n, y, _ in sb if n == "G")
    ax0 = chb.right + 4.0                  # MIM lower left of dummy column 0
    ay0 = g_stub_top + 0.6 - 0.3 - PITCH   # ring row 1 (the G tap row) starts at G line - 0.3
    main = cc_pattern()
    unit = cells["gainstage_cmim_main"]
    small = cells["gainstage_cmim_trim"]

    def uxy(r, c):
        return ax0 + c * PITCH, ay0 + r * PITCH

    # ring rows: 0 dummies, 1 the G tap, 2 .. ROWS + 1 the main units, then TRIM_RING_ROWS for
    # the trim array, then the top row of dummies; the dummy columns 0 and COLS + 1 run the height
    nr, nc = ROWS + 3 + TRIM_RING_ROWS, COLS + 2
    for r in range(nr):
        for c in range(nc):
            if r in (0, nr - 1) or c in (0, nc - 1):
                d.ref(unit, *uxy(r, c))
    xl, yb = uxy(0, 0)
    xr_, yt = uxy(nr - 1, nc - 1)
    for (x0, y0, x1, y1) in [(xl, yb, xr_ + A_MAIN, yb + A_MAIN),           # bottom
                             (xl, yt, xr_ + A_MAIN, yt + A_MAIN),           # top
                             (xl, yb, xl + A_MAIN, yt + A_MAIN),            # left
                             (xr_, yb, xr_ + A_MAIN, yt + A_MAIN)]:         # right
        d.rect("Metal5", x0 - 0.6, y0 - 0.6, x1 + 0.6, y1 + 0.6)
        d.rect("TopMetal1", x0, y0, x1, y1)
    # dummy top plates to their bottom plates (VSS) in the gaps of the ring
    for c in range(nc - 1):
        for (yy,) in [(yb,), (yt,)]:
            xg = xl + c * PITCH + A_MAIN + (PITCH - A_MAIN) / 2
            d.via("TopVia1", xg, yy + A_MAIN / 2)
    for r in range(nr - 1):
        for xx in (xl, xr_):
            yg = yb + r * PITCH + A_MAIN + (PITCH - A_MAIN) / 2
            d.via("TopVia1", xx + A_MAIN / 2, yg)
    # dummy ring to VSS: Via4 under the top-left dummy, Metal4 to the VSS track
    yv = yt + 1.0
    d.via("Via4", xl - 0.355, yv)
    chb.m4("VSS", yv, xl - 0.205)

    # main units with their bottom-plate lines (Metal4 under the left margins); the unit beside
    # the centre that bit 4 had is held off (bottom plate on VSS), so that the G sheet and the
    # pattern stay whole
    yline = {"CB": 0.6, "XF": 1.6, "FB": 2.6, "VSS": 3.6}
    for r in range(ROWS):
        row_nets = {}
        for c in range(COLS):
            net = main[r][c]
            x, y = uxy(r + 2, c + 1)
            d.ref(unit, x, y)
            d.via("Via4", x - 0.355, y + yline[net])
            row_nets[net] = max(row_nets.get(net, 0), x - 0.205)
        for net, xe in row_nets.items():
            chb.m4(net, uxy(r + 2, 0)[1] + yline[net], xe)
    # ring row 1: the G tap pad at the left, joined to the G sheet by a 1.64 um bridge
    x1, y1 = uxy(1, 1)
    d.rect("Metal5", x1 - 0.6, y1 - 0.6, x1 + 1.4, y1 + 1.2)          # G pad
    d.via("TopVia1", x1 + 0.7, y1 + 0.7)
    d.via("Via4", x1 - 0.355, y1 + 0.3)
    chb.m4("G", y1 + 0.3, x1 - 0.205)
    # the G sheet: TopMetal1 over the main units
    gx0, gy0 = uxy(2, 1)
    gx1, gy1 = uxy(ROWS + 1, COLS)
    gxe, gye = gx1 + A_MAIN, gy1 + A_MAIN
    d.rect("TopMetal1", gx0, gy0, gxe, gye)
    d.rect("TopMetal1", x1, y1, x1 + 1.64, gy0 + 0.1)
    trim_array(d, chb, small, gxe, gye, uxy(nr - 1, 0)[1])

    cha.draw()
    chb.draw()

    # ---- labels: every port on its Metal3 track, and the inner net G ----
    for n in PORTS + ["G"]:
        ch = cha if n in cha.x and n not in chb.x else chb
        ys = ch.span[n]
        d.label("Metal3", n, ch.x[n], (min(ys) + max(ys)) / 2)

    lib.add(top, *top.dependencies(True))
    lib.write_gds(out)
    bb = top.bounding_box()
    print("layout: %s, %.1f x %.1f um = %.0f um2" % (out, bb[1][0] - bb[0][0],
                                                  bb[1][1] - bb[0][1],
                                                  (bb[1][0] - bb[0][0]) * (bb[1][1] - bb[0][1])))


def trim_array(d, chb, small, gxe, gye, y_ring):
    """The trim array between the G sheet's top edge gye and the top dummy row (MIM at y_ring):
    two rows of TRIM_COLS small units u, every trim unit of every bit the same cell with the same
    wiring, in point-symmetric pairs (trim_pattern), a dummy u at each row end (top plate on the
    G strip, bottom plate on VSS, so that every trim unit has a neighbour on both sides).
    G reaches each row as a 1.64 um TopMetal1 strip over its units (TM1.a), the two strips joined
    to the G sheet by a 1.64 um spine at the right end. The bottom-plate lines run on Metal3 in
    the corridor between the rows, out from under G's TopMetal1 and the gaps between plates; each
    unit reaches its line by the same Via4 in its plate's margin on the corridor side and a Metal4
    stub. Under a G strip there is only the units' own Metal5."""
    pat = trim_pattern()
    p = A_TRIM + TRIM_GAP                       # unit pitch along a row
    n = TRIM_COLS + 2                           # with the end dummies
    xs0 = gxe - 1.64                            # spine, flush with the G sheet's right edge
    xm0 = xs0 - 1.0 - A_TRIM - (n - 1) * p      # MIM left edge of the left end dummy
    h = 0.82 - A_TRIM / 2                       # strip overhang beyond the MIM (0.245 um)
    # rows centred between the G sheet and the top dummy row, TRIM_ROW_PITCH apart
    ya = snap((gye + y_ring - TRIM_ROW_PITCH - A_TRIM) / 2)
    rows_y = [ya, ya + TRIM_ROW_PITCH]
    if ya - h - gye < 1.64 or y_ring - (rows_y[1] + A_TRIM + h) < 1.64:
        raise SystemExit("layout: trim rows closer than TM1.b to the G sheet or the dummy row")
    # corridor lines, centred between the rows' plates, bottom up
    yc = (ya + A_TRIM + 0.6 + rows_y[1] - 0.6) / 2
    nets = TRIM_LINES
    yl = {net: snap(yc + (k - (len(nets) - 1) / 2) * 0.6) for k, net in enumerate(nets)}
    if min(yl.values()) - 0.15 < ya + A_TRIM + 0.6 + 0.2:
        raise SystemExit("layout: trim corridor too narrow for its lines")
    xend = {net: None for net in nets}
    for r, y in enumerate(rows_y):
        for c in range(n):
            net = "VSS" if c in (0, n - 1) else pat[r][c - 1]
            x = xm0 + c * p
            d.ref(small, x, y)
            # stub: row 0 from its top margin up, row 1 from its bottom margin down; the two
            # rows' stubs 0.55 um apart in x, mirror images about the unit's centre
            if r == 0:
                xv, yv = x + 0.30, y + A_TRIM + 0.355
            else:
                xv, yv = x + A_TRIM - 0.30, y - 0.355
            d.via("Via4", xv, yv)
            d.rect("Metal4", xv - 0.15, yv, xv + 0.15, yl[net])
            d.rect("Metal4", xv - 0.15, yv - 0.15, xv + 0.15, yv + 0.15)
            d.rect("Metal4", xv - 0.15, yl[net] - 0.15, xv + 0.15, yl[net] + 0.15)
            d.via("Via3", xv, yl[net])
            xend[net] = max(xend[net] or xv, xv)
        d.rect("TopMetal1", xm0 - h, y + A_TRIM / 2 - 0.82, xs0 + 1.64, y + A_TRIM / 2 + 0.82)
    d.rect("TopMetal1", xs0, gye - 0.1, xs0 + 1.64, rows_y[1] + A_TRIM / 2 + 0.82)
    # lines: Metal4 from the channel's track over the tracks beside it, then Metal3
    xin = chb.right + 0.6
    for net in nets:
        if xend[net] is None:
            raise SystemExit("layout: trim line %s has no unit" % net)
        chb.m4(net, yl[net], xin + 0.15)
        d.via("Via3", xin, yl[net])
        d.rect("Metal3", xin - 0.15, yl[net] - 0.15, xend[net] + 0.15, yl[net] + 0.15)


def trim_pattern():
    """Two rows of TRIM_COLS trim units u in point-symmetric pairs ((0, c) with
    (1, TRIM_COLS - 1 - c)), handed out from the centre outwards: bit 0 with the spare (a unit
    on VSS, the 32nd), bit 1, bit 2 two pairs, bit 3 four, bit 4 eight."""
    n = TRIM_COLS
    order = sorted(range(n), key=lambda c: (abs(c - (n - 1) / 2), c))
    want = [("TF0", 1), ("TF1", 1), ("TF2", 2), ("TF3", 4), ("TF4", 8)]
    grid = [[None] * n for _ in range(2)]
    k = 0
    for net, pairs in want:
        for _ in range(pairs):
            c = order[k]
            grid[0][c] = net
            grid[1][n - 1 - c] = "VSS" if net == "TF0" else net
            k += 1
    assert k == n and all(all(row) for row in grid), grid
    count = {}
    for row in grid:
        for net in row:
            count[net] = count.get(net, 0) + 1
    assert count == {"TF0": 1, "TF1": 2, "TF2": 4, "TF3": 8, "TF4": 16, "VSS": 1}, count
    return grid


def cc_pattern():
    """12 x 10 main units in common centroid: point-symmetric pairs, handed out from the
    centre outwards in proportion (Cin 30 pairs, X 20, Cf 9 and one pair next to the centre
    shared by Cf and a unit held off, its bottom plate on VSS: Cf has 19 units)."""
    pos = [(r, c) for r in range(ROWS) for c in range(COLS)]
    rc, cc = (ROWS - 1) / 2, (COLS - 1) / 2
    pairs = []
    for r, c in pos:
        q = (ROWS - 1 - r, COLS - 1 - c)
        if (r, c) < q:
            pairs.append(((r, c), q))
    pairs.sort(key=lambda p: ((p[0][0] - rc) ** 2 + (p[0][1] - cc) ** 2, p[0]))
    grid = [[None] * COLS for _ in range(ROWS)]
    a, b = pairs[0]                         # centre pair: one Cf unit and one held off
    grid[a[0]][a[1]], grid[b[0]][b[1]] = "FB", "VSS"
    want = {"CB": 30, "XF": 20, "FB": 9}
    got = {k: 0 for k in want}
    for k, (a, b) in enumerate(pairs[1:], start=1):
        net = max(want, key=lambda n: (want[n] * k / 59.0 - got[n], want[n]))
        got[net] += 1
        grid[a[0]][a[1]] = grid[b[0]][b[1]] = net
    assert got == want, got
    return grid


if __name__ == "__main__":
    main()
