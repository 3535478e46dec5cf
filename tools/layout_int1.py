#!/usr/bin/env python3
import argparse
import json
import math
import os
import subprocess
import sys
from pathlib import Path

KLAYOUT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"

ACTIV = (1, 0)
PSD = (14, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
THICKOX = (44, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
MIM = (36, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

GATE_GAP = 0.45   # active edge to gate strap, leaves 0.27 between a strap and an unstrapped gate end
STRAP = 0.4       # poly strap height
WIRE = 0.3        # metal 2 and 3 wire width
PAD = 0.29        # metal around a 0.19 via


# PCELL GENERATION
# Runs under the kit's KLayout Python, one device a process.
def write_pcell(kind, params, name, path):
    import klayout.db as db
    sys.modules["pya"] = db
    sys.path.append(str(KLAYOUT_TECH / "python"))
    sys.path.append(str(KLAYOUT_TECH / "python/pycell4klayout-api/source/python"))
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    variant = layout.create_cell(kind, "SG13_dev", params)
    if variant is None:
        sys.exit(f"layout_int1: no PCell {kind}")
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(True)
    for layer in layout.layer_indexes():
        shapes = top.shapes(layer)
        for text in list(shapes.each(db.Shapes.STexts)):
            shapes.erase(text)
    options = db.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(str(path), options)


# DEVICES
class Device:
    def __init__(self, cell, x, y):
        active = max(cell.get_polygons(layer=ACTIV[0], datatype=ACTIV[1]), key=lambda p: p.area())
        (ax0, ay0), (ax1, ay1) = active.bounding_box()
        self.x0, self.y0, self.x1, self.y1 = x + ax0, y + ay0, x + ax1, y + ay1
        strips = [p.bounding_box() for p in cell.get_polygons(layer=METAL1[0], datatype=METAL1[1])]
        self.strips = sorted(x + (a[0] + b[0]) / 2 for a, b in strips)
        polys = [p.bounding_box() for p in cell.get_polygons(layer=GATPOLY[0], datatype=GATPOLY[1])]
        self.gates = sorted((x + a[0], x + b[0]) for a, b in polys)

    # strips alternate source and drain from the left
    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]


class Layout:
    def __init__(self, gdstk, build, name="kt_ota1"):
        self.gdstk = gdstk
        self.build = build
        self.name = name
        self.library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell(name)
        self.cells = {}

    def pcell(self, kind, w, l, ng):
        name = f"{self.name}_{kind}_w{w}_l{l}_ng{ng}".replace(".", "p")
        return self.generate(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, name)

    def generate(self, kind, params, name):
        if name not in self.cells:
            path = self.build / f"{name}.gds"
            python = os.environ.get("PYTHON_EXE", sys.executable)
            subprocess.run([python, __file__, "--pcell", kind, json.dumps(params), name, str(path)],
                           check=True)
            cell = next(c for c in self.gdstk.read_gds(str(path)).cells if c.name == name)
            self.library.add(cell)
            self.cells[name] = cell
        return self.cells[name]

    def place(self, kind, w, l, ng, x, y):
        cell = self.pcell(kind, w, l, ng)
        self.top.add(self.gdstk.Reference(cell, (x, y)))
        return Device(cell, x, y)

    def cap(self, side, x, y):
        """cap_cmim of side um with its MIM's lower left corner at (x, y)."""
        name = f"{self.name}_cmim_w{side}".replace(".", "p")
        cell = self.generate("cmim", {"w": f"{side}u", "l": f"{side}u"}, name)
        self.top.add(self.gdstk.Reference(cell, (x, y)))

    # SHAPES
    def box(self, layer, x0, y0, x1, y1):
        self.top.add(self.gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def hwire(self, layer, xa, xb, y, width=WIRE):
        self.box(layer, min(xa, xb) - PAD / 2, y - width / 2, max(xa, xb) + PAD / 2, y + width / 2)

    def vwire(self, layer, x, ya, yb, width=WIRE):
        self.box(layer, x - width / 2, min(ya, yb) - PAD / 2, x + width / 2, max(ya, yb) + PAD / 2)

    def via(self, cut, below, above, x, y):
        self.box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for layer in (below, above):
            self.box(layer, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def via1(self, x, y):
        self.via(VIA1, METAL1, METAL2, x, y)

    def via2(self, x, y):
        self.via(VIA2, METAL2, METAL3, x, y)

    def via3(self, x, y):
        self.via(VIA3, METAL3, METAL4, x, y)

    def via4(self, x, y):
        self.via(VIA4, METAL4, METAL5, x, y)

    def drop(self, x, y, step=0.6):
        """Metal 3 down to metal 1: via2 at x, via1 a step beside it."""
        self.via2(x, y)
        self.via1(x + step, y)
        self.hwire(METAL2, x, x + step, y)

    def contacts(self, x0, x1, y0, y1):
        pitch = 0.36
        count = max(1, int((x1 - x0 - 0.16) / pitch) + 1)
        start = (x0 + x1) / 2 - (count - 1) * pitch / 2
        yc = (y0 + y1) / 2
        for i in range(count):
            xc = start + i * pitch
            self.box(CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)

    def label(self, layer, name, x, y):
        self.box(PIN[layer], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.top.add(self.gdstk.Label(name, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    # GATES AND STRIPS
    def gate_strap(self, devices, side, metal_from=None, metal_to=None):
        """Poly strap with contacts across each device's gates, one metal 1 strap over all.
        side is +1 above the row, -1 below; returns the metal 1 centre line."""
        if side > 0:
            edge = max(d.y1 for d in devices) + GATE_GAP
            y0, y1 = edge, edge + STRAP
        else:
            edge = min(d.y0 for d in devices) - GATE_GAP
            y0, y1 = edge - STRAP, edge
        for d in devices:
            end = (d.y1 + 0.18) if side > 0 else (d.y0 - 0.18)
            for g0, g1 in d.gates:
                self.box(GATPOLY, g0, min(end, y0), g1, max(end, y1))
            self.box(GATPOLY, d.gates[0][0], y0, d.gates[-1][1], y1)
            self.contacts(d.gates[0][0] + 0.07, d.gates[-1][1] - 0.07, y0, y1)
        xa = min(d.x0 for d in devices) if metal_from is None else metal_from
        xb = max(d.x1 for d in devices) if metal_to is None else metal_to
        self.box(METAL1, xa, y0 + 0.05, xb, y1 - 0.05)
        return (y0 + y1) / 2

    def strip_to(self, x, y_from, y_to):
        """Extend a 0.16 um source or drain strip in metal 1."""
        self.box(METAL1, x - 0.08, min(y_from, y_to), x + 0.08, max(y_from, y_to))

    def track(self, xs, y, extra=()):
        """Metal 2 track over a row: a via1 on every strip in xs, reaching the points in extra."""
        for x in xs:
            self.via1(x, y)
        points = list(xs) + list(extra)
        self.hwire(METAL2, min(points), max(points), y)

    # TAPS
    def ntap(self, x0, x1, y0, y1):
        self.box(ACTIV, x0, y0, x1, y1)
        self.contacts(x0 + 0.07, x1 - 0.07, y0, y1)
        self.box(METAL1, x0 - 0.05, y0 - 0.05, x1 + 0.05, y1 + 0.05)

    def ptap(self, x0, x1, y0, y1):
        self.ntap(x0, x1, y0, y1)
        self.box(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)


def draw(layout):
    L = layout
    p, n = "pmosHV", "nmosHV"

    # ROW Y POSITIONS
    y_vss = 0.6          # substrate tap and VSS rail
    y_n1 = 2.7           # folding sinks, bias diodes
    y_n2 = 9.6           # NMOS cascodes
    y_p3 = 16.2          # input pair in its own well
    y_p2 = 28.9          # PMOS cascodes
    y_avdd = 37.15       # well tap and AVDD rail
    y_p1 = 38.5          # IBIAS mirror

    # Actives sit 1.2 um apart, and the pair, the sinks and the cascodes are mirrored
    # about the tail's centre (x = 19.81), so the drops between rows run straight.

    # P1: IBIAS MIRROR, GATES ON IBIAS
    # The output sources are split in halves and interleaved about the tail, srcp srcn
    # tail srcn srcp, so both share the tail's centre.
    mp_bn = L.place(p, 6, 2, 1, -3.88, y_p1)
    mp_srcp_a = L.place(p, 15, 2, 2, 0.0, y_p1)
    mp_srcn_a = L.place(p, 15, 2, 2, 6.26, y_p1)
    mp_tail = L.place(p, 60, 2, 6, 12.52, y_p1)
    mp_srcn_b = L.place(p, 15, 2, 2, 28.30, y_p1)
    mp_srcp_b = L.place(p, 15, 2, 2, 34.56, y_p1)
    mp_ref = L.place(p, 24, 2, 3, 40.82, y_p1)
    mp_bnc = L.place(p, 6, 2, 1, 49.46, y_p1)
    mp_cmb = L.place(p, 6, 2, 1, 53.34, y_p1)
    p1 = [mp_bn, mp_srcp_a, mp_srcn_a, mp_tail, mp_srcn_b, mp_srcp_b, mp_ref, mp_bnc, mp_cmb]

    # P2: PMOS CASCODES, GATES ON VBPC
    mp_casp = L.place(p, 14, 1, 2, 6.0, y_p2)
    mp_bpx = L.place(p, 1, 3, 1, 14.5, y_p2)
    mp_bpc = L.place(p, 2.8, 1, 1, 19.4, y_p2)
    mp_casn = L.place(p, 14, 1, 2, 30.56, y_p2)
    p2 = [mp_casp, mp_bpx, mp_bpc, mp_casn]

    # P3: INPUT PAIR IN QUARTERS A B B A B A A B (A = xmp_inp), END DUMMIES ON TAIL
    # Both centroids sit on the tail's centre, and each device has one quarter at each
    # distance from the well's side edges, so a well-proximity shift is common to both.
    probe = Device(L.pcell(p, 7.5, 1, 1), 0.0, 0.0)
    width = probe.x1 - probe.x0
    pitch = width + 1.2
    start = 19.81 - 4.5 * pitch - width / 2 - probe.x0
    row = [L.place(p, 7.5, 1, 1, start + pitch * k, y_p3) for k in range(10)]
    mp_dummy_l, quarters, mp_dummy_r = row[0], row[1:9], row[9]
    mp_inp = [d for d, o in zip(quarters, "ABBABAAB") if o == "A"]
    mp_inn = [d for d, o in zip(quarters, "ABBABAAB") if o == "B"]
    p3 = quarters
    p3_dummies = [mp_dummy_l, mp_dummy_r]

    # N2: NMOS CASCODES, GATES ON VBNC
    mn_casp = L.place(n, 7, 1, 2, 6.0, y_n2)
    mn_casn = L.place(n, 7, 1, 2, 30.56, y_n2)
    mn_bnx = L.place(n, 0.5, 4.5, 1, 40.1, y_n2)
    mn_bnc = L.place(n, 1.4, 1, 1, 46.5, y_n2)
    n2 = [mn_casp, mn_casn, mn_bnx, mn_bnc]

    # N1: FOLDING SINKS, COMMON CENTROID fixp fixn cmp cmn cmn cmp fixn fixp, END DUMMIES ON VSS
    order = ["fixp", "fixn", "cmp", "cmn", "cmn", "cmp", "fixn", "fixp"]
    sinks = [L.place(n, 4.5, 2, 1, 4.89 + 3.88 * k, y_n1) for k in range(len(order))]
    n1_dummies = [L.place(n, 4.5, 2, 1, 4.89 + 3.88 * k, y_n1) for k in (-1, len(order))]
    fix = [d for d, o in zip(sinks, order) if o.startswith("fix")]
    cm = [d for d, o in zip(sinks, order) if o.startswith("cm")]
    fp = [d for d, o in zip(sinks, order) if o.endswith("p")]
    fn = [d for d, o in zip(sinks, order) if o.endswith("n")]
    mn_bn = L.place(n, 1.8, 2, 1, 39.81, y_n1)
    mn_bpc = L.place(n, 1.8, 2, 1, 43.69, y_n1)
    mn_cmb = L.place(n, 1.8, 2, 1, 49.46, y_n1)
    n1 = n1_dummies + sinks + [mn_bn, mn_bpc, mn_cmb]

    # WELLS AND THICK OXIDE
    left = min(d.x0 for d in p1 + n1) - 0.62
    right = max(d.x1 for d in p1 + n1) + 0.62
    for row in (p1, p2, p3 + p3_dummies, n2, n1):
        L.box(THICKOX, min(d.x0 for d in row) - 0.62, min(d.y0 for d in row) - 0.62,
              max(d.x1 for d in row) + 0.62, max(d.y1 for d in row) + 0.62)
    L.box(NWELL, left, y_p2 - 0.62, right, max(d.y1 for d in p1) + 0.62)
    tail_tap = (y_p3 + 8.9, y_p3 + 9.4)
    p3_left, p3_right = mp_dummy_l.x0 - 0.4, mp_dummy_r.x1 + 0.4
    L.box(NWELL, p3_left - 0.62, y_p3 - 0.62, p3_right + 0.62, tail_tap[1] + 0.62)

    # TAPS AND RAILS
    L.ntap(left + 0.9, right - 0.9, y_avdd - 0.25, y_avdd + 0.25)
    L.ptap(left + 0.9, right - 0.9, y_vss - 0.25, y_vss + 0.25)
    for y in (y_avdd, y_vss):
        L.box(METAL1, left + 0.3, y - 0.4, right - 0.3, y + 0.4)
        L.box(METAL2, left + 0.3, y - 0.4, right - 0.3, y + 0.4)
        for k in range(int((right - left - 1.0) / 1.0)):
            L.via1(left + 0.8 + k, y)
    L.ntap(p3_left, p3_right, *tail_tap)
    L.label(METAL2, "AVDD", left + 0.6, y_avdd)
    L.label(METAL2, "VSS", left + 0.6, y_vss)

    # P1 WIRING
    rail_top = y_avdd + 0.4
    rail_bottom = y_vss + 0.4
    y_ibias = L.gate_strap(p1, +1)
    for d in p1:
        for x in d.sources:
            L.strip_to(x, d.y0, rail_top)
    for x in mp_ref.drains:
        L.strip_to(x, mp_ref.y1, y_ibias)
    L.label(METAL1, "IBIAS", mp_ref.x0 + 1.2, y_ibias)
    y_d1 = y_p1 + 1.0
    y_sp1, y_sn1 = y_d1 + 0.6, y_d1 + 1.2
    x_vbn, x_sp, x_tail, x_sn, x_vbnc, x_vcmb = -1.98, 8.2, 22.6, 31.42, 47.4, 51.3
    L.track(mp_bn.drains, y_d1, [x_vbn])
    L.track(mp_srcp_a.drains + mp_srcp_b.drains, y_sp1, [x_sp])
    L.track(mp_tail.drains, y_d1, [x_tail])
    L.track(mp_srcn_a.drains + mp_srcn_b.drains, y_sn1, [x_sn])
    L.track(mp_bnc.drains, y_d1, [x_vbnc])
    L.track(mp_cmb.drains, y_sp1, [x_vcmb])

    # P2 WIRING
    y_vbpc = L.gate_strap(p2, -1, metal_to=43.2)
    L.strip_to(mp_bpx.sources[0], mp_bpx.y1, y_avdd - 0.4)
    L.box(METAL1, mp_bpx.drains[0] - 0.08, y_p2 + 0.35, mp_bpc.sources[0] + 0.08, y_p2 + 0.65)
    L.strip_to(mp_bpc.drains[0], mp_bpc.y0, y_vbpc)
    y_s2, y_d2 = y_p2 + 5.9, y_p2 + 1.1
    x_outp, x_outn = 7.0, 32.62
    L.track(mp_casp.sources, y_s2, [x_sp])
    L.track(mp_casn.sources, y_s2, [x_sn])
    L.track(mp_casp.drains, y_d2, [x_outp])
    L.track(mp_casn.drains, y_d2, [x_outn])
    for x, y in ((x_sp, y_sp1), (x_sn, y_sn1)):
        L.via2(x, y)
        L.via2(x, y_s2)
        L.vwire(METAL3, x, y_s2, y)

    # P3 WIRING
    y_inp = L.gate_strap(mp_inp, +1, metal_from=quarters[0].x0, metal_to=quarters[-1].x1)
    y_inn = L.gate_strap(mp_inn, -1, metal_from=quarters[0].x0, metal_to=quarters[-1].x1)
    L.label(METAL1, "INP", quarters[0].x0 + 0.5, y_inp)
    L.label(METAL1, "INN", quarters[0].x0 + 0.5, y_inn)
    y_tail3, y_fn3, y_fp3 = y_p3 + 6.5, y_p3 + 3.5, y_p3 + 0.8
    x_fp3, x_fn3 = 19.81, 25.5
    tail_strips = [x for d in p3 for x in d.sources] + [x for d in p3_dummies for x in d.strips]
    L.track(tail_strips, y_tail3, [x_tail])

    # The end dummies have gate, source and drain on TAIL, so they stay off.
    for d in p3_dummies:
        y_gate = L.gate_strap([d], +1)
        L.strip_to(d.sources[0], d.y1, y_gate)
    L.track([x for d in mp_inp for x in d.drains], y_fn3, [x_fn3])
    L.track([x for d in mp_inn for x in d.drains], y_fp3, [x_fp3])
    y_tap3 = sum(tail_tap) / 2
    L.via2(x_tail, y_d1)
    L.drop(x_tail, y_tap3, step=-0.6)
    L.via2(x_tail, y_tail3)
    L.vwire(METAL3, x_tail, y_tail3, y_d1)

    # N2 WIRING
    y_vbnc = L.gate_strap(n2, +1)
    L.strip_to(mn_bnc.drains[0], mn_bnc.y1, y_vbnc)
    L.box(METAL1, mn_bnx.drains[0] - 0.08, y_n2 + 0.1, mn_bnc.sources[0] + 0.08, y_n2 + 0.4)
    y_dn2, y_sn2 = y_n2 + 2.6, y_n2 + 0.8
    x_fp2, x_fn2 = 8.2, 31.42
    L.track(mn_casp.drains, y_dn2, [x_outp])
    L.track(mn_casn.drains, y_dn2, [x_outn])
    L.track(mn_casp.sources, y_sn2, [x_fp2])
    L.track(mn_casn.sources, y_sn2, [x_fn2])
    for x in (x_outp, x_outn):
        L.via2(x, y_d2)
        L.via2(x, y_dn2)
        L.vwire(METAL3, x, y_dn2, y_d2)
    L.label(METAL3, "OUTP", x_outp, (y_d2 + y_dn2) / 2)
    L.label(METAL3, "OUTN", x_outn, (y_d2 + y_dn2) / 2)
    L.via2(x_vbnc, y_d1)
    L.drop(x_vbnc, y_vbnc, step=-0.6)
    L.vwire(METAL3, x_vbnc, y_vbnc, y_d1)
    x_vss_bnx = 39.6
    y_bnx = (mn_bnx.y0 + mn_bnx.y1) / 2
    L.track(mn_bnx.sources, y_bnx, [x_vss_bnx])
    L.via2(x_vss_bnx, y_bnx)
    L.via2(x_vss_bnx, y_vss)
    L.vwire(METAL3, x_vss_bnx, y_vss, y_bnx)

    # N1 WIRING
    y_vbn = L.gate_strap(fix + [mn_bn, mn_bpc], +1, metal_from=x_vbn - 0.3, metal_to=mn_bpc.x1)
    y_cmb = L.gate_strap([mn_cmb], +1)
    y_cmfb = L.gate_strap(cm, -1, metal_from=sinks[0].x0, metal_to=sinks[-1].x1)
    L.label(METAL1, "CMFB", sinks[0].x0 + 0.5, y_cmfb)
    for d in n1_dummies:
        L.gate_strap([d], -1)
        for x in d.strips:
            L.strip_to(x, d.y0, rail_bottom)
    for d in (mn_bn, mn_bpc, mn_cmb):
        L.strip_to(d.sources[0], d.y0, rail_bottom)
    L.strip_to(mn_bn.drains[0], mn_bn.y1, y_vbn)
    L.strip_to(mn_cmb.drains[0], mn_cmb.y1, y_cmb)
    y_vss1, y_fp1, y_fn1 = y_n1 + 0.6, y_n1 + 2.1, y_n1 + 3.6
    x_vss1 = (10.5, 29.0)
    L.track([d.sources[0] for d in sinks], y_vss1, x_vss1)
    L.track([d.drains[0] for d in fp], y_fp1, [x_fp2, x_fp3])
    L.track([d.drains[0] for d in fn], y_fn1, [x_fn2, x_fn3])
    for x in x_vss1:
        L.via2(x, y_vss1)
        L.via2(x, y_vss)
        L.vwire(METAL3, x, y_vss, y_vss1)
    for x, ya, yb in ((x_fp2, y_fp1, y_sn2), (x_fn2, y_fn1, y_sn2),
                      (x_fp3, y_fp1, y_fp3), (x_fn3, y_fn1, y_fn3)):
        L.via2(x, ya)
        L.via2(x, yb)
        L.vwire(METAL3, x, ya, yb)
    L.via2(x_vbn, y_d1)
    L.drop(x_vbn, y_vbn)
    L.vwire(METAL3, x_vbn, y_vbn, y_d1)
    L.via2(x_vcmb, y_sp1)
    L.drop(x_vcmb, y_cmb, step=-0.6)
    L.vwire(METAL3, x_vcmb, y_cmb, y_sp1)
    L.label(METAL3, "VCMB", x_vcmb, (y_cmb + y_d1) / 2)
    x_vbpc = 42.9
    y_bpc = (mn_bpc.y0 + mn_bpc.y1) / 2
    L.track(mn_bpc.drains, y_bpc, [x_vbpc])
    L.via2(x_vbpc, y_bpc)
    L.drop(x_vbpc, y_vbpc, step=-0.6)
    L.vwire(METAL3, x_vbpc, y_bpc, y_vbpc)

    # SUBSTRATE RING
    # A tap ring around the whole cell, joined to the VSS rail along the bottom
    (x0, y0), (x1, y1) = L.top.bounding_box()
    x0, y0, x1, y1 = x0 - 1.2, y0 - 1.2, x1 + 1.2, y1 + 1.2
    for a, b, c, d in ((x0, y0, x1, y0 + 0.5), (x0, y1 - 0.5, x1, y1)):
        L.ptap(a, c, b, d)
    for x in (x0, x1 - 0.5):
        L.box(ACTIV, x, y0, x + 0.5, y1)
        L.box(PSD, x - 0.1, y0 - 0.1, x + 0.6, y1 + 0.1)
        L.box(METAL1, x - 0.05, y0 - 0.05, x + 0.55, y1 + 0.05)
        for k in range(1, int((y1 - y0 - 1.0) / 0.72)):
            L.box(CONT, x + 0.17, y0 + 0.5 + 0.72 * k, x + 0.33, y0 + 0.66 + 0.72 * k)
    L.box(METAL1, x0 - 0.05, y0 - 0.05, x1 + 0.05, y_vss)


# SWITCHED-CAPACITOR NETWORK
UNIT = 9.07       # cap unit side
CENTRE = UNIT / 2
PLATE = 0.6       # metal 5 bottom plate beyond the MIM
LANE = 5.0        # free lane between the bottom plates of neighbouring columns
PX = UNIT + 2 * PLATE + LANE   # column pitch
PY = UNIT + 2 * PLATE + 1.6   # row pitch, a VSS strip 0.6 um from the plates on each side
LINE = 0.6        # metal 4 line pitch in a lane
TAB = 0.6         # metal 5 tab from a bottom plate to its line
ACTIVE = 1.13     # switch active width, strips at 0.15 and 0.98
SLOT = 4.4        # switch pitch
GATE = 1.2        # gate column beyond a drain or source strip
TRACK = 0.6       # metal 2 level pitch
TOP_WIDTH = 2.2   # top metal 2 wires and top metal 1 islands

Y_GATES = 0.6
Y_RAIL_N = 13.4
Y_NMOS = 15.4
Y_PMOS = 19.4
Y_RAIL_P = 25.0
Y_LEVELS = 26.8

# Core of one half, top row first. A is alpha Cu (14), U is Cu (2), I is Cint1 (8). The
# rows of A and U share the right plate and the rows of I the summing node.
CORE = ["AAAA", "IIII", "AUAA", "AAUA", "IIII", "AAAA"]

# Metal 4 lines in the two lanes that serve the core, left to right. The other three lanes
# hold one VSS line each.
LANES = {1: ["VSS", "I", "VSS", "A", "VSS", "U", "VSS"],
         3: ["VSS", "U", "VSS", "A", "VSS", "I", "VSS"]}

# SWITCH PLACEMENT
# Each entry is the slot's x in its half's own frame and the switch there, NMOS first, then
# the PMOS of the same gate. Half B, the right CMFB side and the right side of the chopper
# take the same slots mirrored. The skipped slots (9.8, 23.0, 27.4 and 40.6 in a half's frame,
# -22.6 in the chopper's) are where lane lines and cap drops come down to their levels.
HALF = {"A": [(1.0, ("xmp3", "xmp4")), (5.4, ("xrsa1", "xrsa2")), (14.2, ("xsra3", "xsra4")),
              (18.6, ("xsra1", "xsra2")), (31.8, ("xsaa1",)), (36.2, ("xsaa2",)),
              (45.0, ("xsua1",)), (49.4, ("xsua2",))],
        "B": [(1.0, ("xmp5", "xmp6")), (5.4, ("xrsb1", "xrsb2")), (14.2, ("xsrb3", "xsrb4")),
              (18.6, ("xsrb1", "xsrb2")), (31.8, ("xsab2",)), (36.2, ("xsab1",)),
              (45.0, ("xsub2",)), (49.4, ("xsub1",))]}
CMFB_SIDE = {"A": [(-37.4, ("xm1", "xm2")), (-41.8, ("xm3", "xm4")), (-46.2, ("xm5", "xm6")),
                   (-50.6, ("xm7", "xm8"))],
             "B": [(-37.4, ("xm9", "xm10")), (-41.8, ("xm11", "xm12")), (-46.2, ("xm13", "xm14")),
                   (-50.6, ("xm15", "xm16"))]}
# The chopper, from its centre outward, in the frame of the centre between the halves. The
# summing nodes read sump sumn sumn sump, so each has its two switches at equal distances
# from the centre. The OTA outputs read OTAOP OTAON OTAOP OTAON instead, so that their
# wires have the same length: in the mirrored order OTAOP took 5.7 fF more to ground.
CHOPPER_CENTRE = (-ACTIVE / 2, ("xmp1", "xmp2"))
CHOPPER = {"A": [(-9.365, ("xcxn",)), (-13.765, ("xcip",)), (-18.165, ("xcxon1", "xcxon2")),
                 (-26.965, ("xcop1", "xcop2"))],
           "B": [(-9.365, ("xcin",)), (-13.765, ("xcxp",)), (-18.165, ("xcxop1", "xcxop2")),
                 (-26.965, ("xcon1", "xcon2"))]}

# METAL 2 LEVELS, BOTTOM FIRST
# Gate nets lie below the switches and everything else above them, so no gate column runs
# beside an analog one. The lower analog levels carry the nets that only switches reach, the
# upper ones the nets that also come down from the plates. A pair is a net of half A and its
# counterpart of half B, each under its own array. VSS lies between every two analog levels.
GATE_LEVELS = ("P1D P1DB P2D P2DB CXB CX CSB CS PREHB PREH RSTHB RSTH SD SC SB SA "
               "P2B P2 P1B P1").split()
LEVELS = ["OTAP", "OTAN", "OTAOP", "OTAON", "VBE1", "VBE8", "VCM", "VCMB", ("crpa", "crna"), "CMFB",
          ("crpb", "crnb"), "sump", "sumn", ("ra", "rb"), ("OUTP", "OUTN"), ("lua", "lub"), ("laa", "lab")]

NETS = {"A": {"A": "laa", "U": "lua", "I": "OUTP", "R": "ra", "S": "sumn", "VSS": "VSS",
              "ct": "CMFB", "cb": "OUTP", "rt": "crpb", "rb": "crpa"},
        "B": {"A": "lab", "U": "lub", "I": "OUTN", "R": "rb", "S": "sump", "VSS": "VSS",
              "ct": "CMFB", "cb": "OUTN", "rt": "crnb", "rb": "crna"}}


def switches(netlist):
    """name: (model, drain, gate, source, w) of every MOS in the schematic."""
    devices = {}
    for line in Path(netlist).read_text().splitlines():
        fields = line.split(";")[0].split()
        if len(fields) > 5 and fields[5] in ("sg13_hv_nmos", "sg13_hv_pmos"):
            w = next(float(f[2:-1]) for f in fields if f.startswith("w="))
            devices[fields[0]] = (fields[5], fields[1], fields[2], fields[3], w)
    return devices


class Frame:
    """A half's own coordinates, x from its origin, mirrored for the right half."""

    def __init__(self, layout, origin, mirror):
        self.layout, self.origin, self.mirror = layout, origin, mirror

    def x(self, x):
        return self.origin - x if self.mirror else self.origin + x

    def local(self, x):
        return self.origin - x if self.mirror else x - self.origin

    def box(self, layer, x0, y0, x1, y1):
        a, b = self.x(x0), self.x(x1)
        self.layout.box(layer, min(a, b), y0, max(a, b), y1)

    def cap(self, side, x, y):
        self.layout.cap(side, min(self.x(x), self.x(x + side)), y)

    via = Layout.via
    via4 = Layout.via4
    vwire = Layout.vwire


# WIRING
# Each switch terminal rises to its net's level on its own metal 3 column, and each lane line
# and plate comes down to it on metal 4, so a net's wire runs only between the outermost of
# its own columns.
def levels(entries, y0):
    """net: y of its level, and the y of the VSS levels, bottom first."""
    y, shields = {}, []
    for k, entry in enumerate(entries):
        if entry == "VSS":
            shields.append(y0 + TRACK * k)
            continue
        for net in entry if isinstance(entry, tuple) else (entry,):
            y[net] = y0 + TRACK * k
    return y, shields


def rise(L, x, y, yt):
    """Metal 3 from a switch terminal up or down to a level."""
    L.vwire(METAL3, x, y, yt)
    L.via2(x, yt)


def fall(L, x, y, yt):
    """Metal 4 from a lane line or a plate down to a level."""
    L.vwire(METAL4, x, y, yt)
    L.via3(x, yt)
    L.box(METAL3, x - PAD / 2, yt - 0.3, x + PAD / 2, yt + 0.3)   # M3.d area
    L.via2(x, yt)


def run(L, net, xs, yt, ports):
    L.hwire(METAL2, min(xs), max(xs + [min(xs) + 1.0]), yt)
    if net in ports:
        L.label(METAL2, net, min(xs) + 0.2, yt)


def top_drop(L, x, y):
    """Top metal 2 down to metal 4 at (x, y)."""
    half = TOP_WIDTH / 2
    L.box(TOPMETAL2, x - half, y - half, x + half, y + half)
    L.box(TOPVIA2, x - 0.45, y - 0.45, x + 0.45, y + 0.45)
    L.box(TOPMETAL1, x - half, y - half, x + half, y + half)
    L.box(TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    L.box(METAL5, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    L.via4(x, y)


def top_via(L, x, y):
    L.box(TOPVIA2, x - 0.45, y - 0.45, x + 0.45, y + 0.45)


def dummy(L, x, y, side):
    """Dummy unit at (x, y) with its plates shorted through an island on side (l r b t)."""
    L.cap(UNIT, x, y)
    half = TOP_WIDTH / 2
    far = 1.6 + TOP_WIDTH / 2   # island centre beyond the MIM edge, 1.64 um from the top plate
    cx, cy = x + CENTRE, y + CENTRE
    if side in "lr":
        cy -= 2.5
        ix = x - far if side == "l" else x + UNIT + far
        iy = cy
        L.box(METAL5, min(ix - half - 0.1, x), iy - half - 0.1, max(ix + half + 0.1, x + UNIT), iy + half + 0.1)
        L.box(TOPMETAL2, min(ix, cx) - half, cy - half, max(ix, cx) + half, cy + half)
    else:
        ix = cx
        iy = y - far if side == "b" else y + UNIT + far
        L.box(METAL5, ix - half - 0.1, min(iy - half - 0.1, y), ix + half + 0.1, max(iy + half + 0.1, y + UNIT))
        L.box(TOPMETAL2, cx - half, min(iy, cy) - half, cx + half, max(iy, cy) + half)
    top_via(L, cx, cy)
    L.box(TOPMETAL1, ix - half, iy - half, ix + half, iy + half)
    L.box(TOPVIA1, ix - 0.21, iy - 0.21, ix + 0.21, iy + 0.21)
    top_via(L, ix, iy)


def array(F, y0, nets):
    """One half in F: the 6 by 4 core in a ring of dummies, left column at x = 0, bottom row
    at y0. Returns the net, x and lower end of every lane line and plate drop."""
    half = TOP_WIDTH / 2
    xs = [PX * c for c in range(6)]
    ys = [y0 + PY * r for r in range(8)]
    rows = CORE[::-1]

    # LANE LINES
    lines = {}
    for lane in range(5):
        kinds = LANES.get(lane, ["VSS"])
        centre = xs[lane] + UNIT + PLATE + LANE / 2
        for k, kind in enumerate(kinds):
            lines.setdefault((lane, kind), []).append(centre + LINE * (k - (len(kinds) - 1) / 2))
    tops = {}

    # Tabs from the left and the right of a lane sit 1 um apart, so they never meet.
    def tab(column, lane, kind, y):
        right = lane == column
        edge = xs[column] + UNIT + PLATE if right else xs[column] - PLATE
        x = min(lines[(lane, kind)], key=lambda v: abs(v - edge))
        y += -2.8 if right else -1.8
        if right:
            F.box(METAL5, edge - 0.1, y - TAB / 2, x + PAD / 2, y + TAB / 2)
        else:
            F.box(METAL5, x - PAD / 2, y - TAB / 2, edge + 0.1, y + TAB / 2)
        F.via4(x, y)
        tops[x] = max(tops.get(x, y), y)

    # DUMMY RING, BOTH PLATES ON VSS
    for c in range(6):
        for r, side in ((0, "b"), (7, "t")):
            dummy(F, xs[c], ys[r], side)
            tab(c, 0 if c == 0 else c - 1, "VSS", ys[r] + CENTRE)
    for r in range(1, 7):
        for c, side in ((0, "l"), (5, "r")):
            dummy(F, xs[c], ys[r], side)
            tab(c, 0 if c == 0 else c - 1, "VSS", ys[r] + CENTRE)

    # VSS STRIPS BETWEEN THE ROWS
    # A metal 5 strip between every two rows catches the fringe from each unit to the next
    # row, so every unit's parasitic is its own and not its neighbours'.
    vss_lines = [x for (lane, kind), xl in lines.items() if kind == "VSS" for x in xl]
    for r in range(7):
        y = ys[r] + UNIT + PLATE + 0.8
        F.box(METAL5, xs[0] - PLATE, y - 0.2, xs[5] + UNIT + PLATE, y + 0.2)
        for x in vss_lines:
            F.via4(x, y)
            tops[x] = max(tops.get(x, y), y)

    # The top metal 2 rows cross the lanes over a VSS patch, so they see no bottom-plate line.
    for r in range(1, 7):
        y = ys[r] + CENTRE + 2.5
        for lane in range(5):
            x0 = xs[lane] + UNIT + 2 * PLATE
            F.box(METAL5, x0, y - 1.3, x0 + LANE - 2 * PLATE, y + 1.3)
            for x in (v for v in vss_lines if x0 < v < x0 + LANE - 2 * PLATE):
                F.via4(x, y)

    # CORE UNITS
    for cc in range(4):
        c = cc + 1
        lane = 1 if c in (1, 2) else 3
        for rr in range(6):
            tab(c, lane, rows[rr][cc], ys[rr + 1] + CENTRE)
            top_via(F, xs[c] + CENTRE, ys[rr + 1] + CENTRE + 2.5)
            F.cap(UNIT, xs[c], ys[rr + 1])

    # LINES DOWN TO THEIR LEVELS
    # Every VSS line runs the full height, so it also shields the lines beside it.
    drops = []
    y_full = ys[7] + CENTRE - 1.8
    for (lane, kind), xl in lines.items():
        for x in xl:
            top = max(tops.get(x, y_full), y_full) if kind == "VSS" else tops[x]
            drops.append((nets[kind], F.x(x), top))

    # RIGHT PLATE AND SUMMING NODE ON TOP METAL 2
    # Each joiner runs down past the ring to a stack onto metal 4 below the array. Every row
    # strip runs on to the centre of the dummy at its far end, so it crosses every core unit
    # over its full width. Stopped at the last unit's centre, it gave the units of the end
    # columns (all alpha Cu) less coupling to their own bottom plate than the Cu units.
    y_drop = y0 - 6.5
    for net, xj in (("R", xs[0] - 7.0), ("S", xs[5] + UNIT + 7.0)):
        y_rows = [ys[rr + 1] + CENTRE + 2.5 for rr in range(6) if (rows[rr][0] == "I") == (net == "S")]
        ends = (xs[0] + CENTRE, xs[5] + CENTRE)
        for y in y_rows:
            F.box(TOPMETAL2, min(xj, ends[0]) - half, y - half, max(xj, ends[1]) + half, y + half)
        F.box(TOPMETAL2, xj - half, y_drop - half, xj + half, max(y_rows) + half)
        top_drop(F, xj, y_drop)
        drops.append((nets[net], F.x(xj), y_drop))
    return drops


def cmfb_cap(F, x, y, side, top, bottom):
    """A lone cap: its top plate through an island on its right, its bottom plate below it."""
    F.cap(side, x, y)
    half = TOP_WIDTH / 2
    cx, cy = x + side / 2, y + side / 2
    ix = x + side + 1.6 + half
    top_via(F, cx, cy)
    F.box(TOPMETAL2, cx - half, cy - half, ix + half, cy + half)
    top_drop(F, ix, cy)
    F.via4(cx, cy)
    return [(top, F.x(ix), cy), (bottom, F.x(cx), cy)]


def slot(L, F, x, names, devices):
    """A switch at x in F: the NMOS in the lower row and its PMOS right above it. Both
    straps sit below their devices. The NMOS gate falls on the right, the PMOS gate on the
    left past the NMOS, and drain and source rise through both. Returns the net, x and y of
    the drain and source columns and of each gate column."""
    terminals, gates = [], []
    for row, name in enumerate(names):
        model, drain, gate, source, w = devices.pop(name)
        assert model == ("sg13_hv_nmos", "sg13_hv_pmos")[row], name
        d = L.place(("nmosHV", "pmosHV")[row], w, 0.45, 1, min(F.x(x), F.x(x + ACTIVE)), (Y_NMOS, Y_PMOS)[row])
        x_gate = F.x(x + 0.98 + GATE if row == 0 else x + 0.15 - GATE)
        y_gate = L.gate_strap([d], -1, metal_from=min(d.x0, x_gate - 0.15), metal_to=max(d.x1, x_gate + 0.15))
        y_sd = d.y1 - 0.145
        for k, (xt, yt, net) in enumerate([(F.x(x + 0.15), y_sd, drain), (F.x(x + 0.98), y_sd, source),
                                           (x_gate, y_gate, gate)]):
            assert k == 2 or min(abs(xt - s) for s in d.strips) < 1e-6, name
            L.via1(xt, yt)
            L.via2(xt, yt)
            L.box(METAL2, xt - PAD / 2, yt - 0.3, xt + PAD / 2, yt + 0.3)   # M2.d area
            if k == 2:
                gates.append((net, xt, yt))
            elif row == 0:
                terminals.append((net, xt, yt))
    return terminals, gates


def draw_sc1(L, netlist):
    devices = switches(netlist)
    ports = ("AVDD VSS VBE1 VBE8 VCM OTAP OTAN OTAOP OTAON OUTP OUTN CMFB VCMB P1 P1B P2 P2B "
             "P1D P1DB P2D P2DB SA SB SC SD RSTH RSTHB PREH PREHB CS CSB CX CXB").split()

    gate_levels, _ = levels(GATE_LEVELS, Y_GATES)
    level, shields = levels(["VSS"] + [e for net in LEVELS for e in (net, "VSS")], Y_LEVELS)

    # Switch terminals on VSS reach the lowest shield, lane lines on VSS the highest.
    level["VSS"] = shields[0]

    # FRAMES
    # Half A has its array from x = 0 in its own frame, its CMFB caps and their switches to
    # the left, and half B is its mirror image about the chopper's centre.
    origin = 50.0
    centre = origin + 5 * PX + UNIT + 10.0
    frames = {"A": Frame(L, origin, False), "B": Frame(L, 2 * centre - origin, True)}
    y_array = shields[-1] + 10.0

    # CAPS
    drops = []
    for half, F in frames.items():
        drops += array(F, y_array, NETS[half])
        drops += cmfb_cap(F, -33.5, y_array, 5.72, NETS[half]["ct"], NETS[half]["cb"])
        drops += cmfb_cap(F, -22.5, y_array, 8.06, NETS[half]["rt"], NETS[half]["rb"])

    # SWITCHES
    groups = []
    for half, F in frames.items():
        groups.append((F, HALF[half]))
        groups.append((F, CMFB_SIDE[half]))
    middle = {"A": Frame(L, centre, False), "B": Frame(L, centre, True)}
    groups.append((middle["A"], [CHOPPER_CENTRE] + CHOPPER["A"]))
    # Half B's side lists the centre slot again, unplaced, for the grounded column beside it.
    groups.append((middle["B"], [(CHOPPER_CENTRE[0], None)] + CHOPPER["B"]))
    columns, terminals, gates = [], [], []
    for F, placed in groups:
        xs = [x for x, _ in placed]
        reach = []
        for x, pair in placed:
            if pair is None:
                reach.append([])
                continue
            pins, gate_pins = slot(L, F, x, pair, devices)
            terminals += pins
            gates += gate_pins
            reach.append([level[net] for net, _, _ in pins])
            columns += [F.x(x + 0.15 - GATE), F.x(x + 0.98 + GATE)]

        # A grounded metal 3 column between neighbouring switches, up to the shield above
        # their highest level, keeps their analog columns apart.
        order = sorted(range(len(xs)), key=lambda k: xs[k])
        for a, b in zip(order, order[1:]):
            if abs(xs[b] - xs[a] - SLOT) > 1e-6:
                continue
            x = F.x(xs[a] + ACTIVE / 2 + SLOT / 2)
            top = min(y for y in shields if y > max(reach[a] + reach[b]))
            L.vwire(METAL3, x, Y_PMOS - 0.2, top)
            for yt in shields:
                if yt <= top:
                    L.via2(x, yt)
    if devices:
        sys.exit(f"layout_int1: no place for {' '.join(devices)}")
    columns.sort()
    if min(b - a for a, b in zip(columns, columns[1:])) < 0.6:
        sys.exit(f"layout_int1: switch columns overlap near {[a for a, b in zip(columns, columns[1:]) if b - a < 0.6]}")

    # WELLS, TAPS AND RAILS
    left, right = columns[0] - 0.8, columns[-1] + 0.8
    L.box(THICKOX, left, Y_NMOS - 0.62, right, Y_PMOS + 4.62)
    L.box(NWELL, left, Y_PMOS - 1.0, right, Y_RAIL_P + 1.0)
    L.ptap(left - 1.2, right + 1.2, Y_RAIL_N - 0.25, Y_RAIL_N + 0.25)
    L.ntap(left + 0.7, right - 0.7, Y_RAIL_P - 0.25, Y_RAIL_P + 0.25)
    for a, b, y in ((left - 1.4, right + 1.4, Y_RAIL_N), (left + 0.6, right - 0.6, Y_RAIL_P)):
        L.box(METAL1, a, y - 0.4, b, y + 0.4)
        L.box(METAL2, a, y - 0.4, b, y + 0.4)
        for k in range(int(b - a - 1.0)):
            L.via1(a + 0.5 + k, y)
    L.label(METAL2, "VSS", left - 0.6, Y_RAIL_N)
    L.label(METAL2, "AVDD", left + 1.1, Y_RAIL_P)

    # VSS columns at both ends join the shields to the substrate rail.
    x0, x1 = left - 0.9, right + 0.9
    for x in (x0, x1):
        L.via2(x, Y_RAIL_N)
        L.vwire(METAL3, x, Y_RAIL_N, shields[-1])
        for yt in shields:
            L.via2(x, yt)

    # WIRES
    reach = {}
    for net, x, y in terminals:
        rise(L, x, y, level[net])
        reach.setdefault(net, []).append(x)
    for net, x, y in drops:
        fall(L, x, y, shields[-1] if net == "VSS" else level[net])
        reach.setdefault(net, []).append(x)
    for yt in shields:
        L.hwire(METAL2, x0, x1, yt)
    L.label(METAL2, "VSS", x0 + 0.2, shields[0])
    for net, yt in level.items():
        if net != "VSS":
            run(L, net, reach.get(net, [x0]), yt, ports)

    # GATE WIRES
    for net, x, y in gates:
        rise(L, x, y, gate_levels[net])
        reach.setdefault(net, []).append(x)
    for net, yt in gate_levels.items():
        run(L, net, reach.get(net, [x0]), yt, ports)


# PICTURE
def picture(library, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    colours = {NWELL: "#d8d8a0", ACTIV: "#3c9c3c", GATPOLY: "#c83232", METAL1: "#3264c8",
               METAL2: "#c8a032", METAL3: "#9b4dca", METAL4: "#32a0a0", METAL5: "#60c060", MIM: "#8c8c8c",
               TOPMETAL2: "#e07020"}
    top = library.top_level()[0]
    x0, y0 = top.bounding_box()[0]
    x1, y1 = top.bounding_box()[1]
    figure, axes = plt.subplots(figsize=(7, 7 * (y1 - y0) / (x1 - x0) + 0.5))
    for layer, colour in colours.items():
        shapes = [p.points for p in top.get_polygons(layer=layer[0], datatype=layer[1])]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45))
    for label in top.get_labels():
        if label.texttype == 25:
            axes.text(*label.origin, label.text, fontsize=6 if top.name == "kt_ota1" else 3,
                      ha="center", va="center")
    axes.autoscale()
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "--pcell":
        kind, params, name, path = sys.argv[2:6]
        write_pcell(kind, json.loads(params), name, path)
        return
    parser = argparse.ArgumentParser(description="Draw kt_ota1 or kt_sc1 on IHP SG13G2")
    parser.add_argument("--cell", choices=["kt_ota1", "kt_sc1"], default="kt_ota1")
    parser.add_argument("--out")
    parser.add_argument("--png")
    parser.add_argument("--netlist", default="spice/kt_sc1.sp")
    args = parser.parse_args()

    import gdstk
    out = Path(args.out or f"build/gds/{args.cell}.gds")
    build = out.parent / f"{args.cell}_pcells"
    build.mkdir(parents=True, exist_ok=True)
    layout = Layout(gdstk, build, args.cell)
    if args.cell == "kt_ota1":
        draw(layout)
    else:
        draw_sc1(layout, args.netlist)
    layout.library.write_gds(str(out))
    if args.png:
        picture(layout.library, args.png)


if __name__ == "__main__":
    main()
