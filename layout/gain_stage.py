# ============================================================================
# gain_stage.py : layout of stage 1 (ip/gain_stage.spice) with the kit's PCells
# ============================================================================
# `make layout`, i.e. KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r
# layout/gain_stage.py, or $PYTHON_EXE layout/gain_stage.py; writes build/layout/gain_stage.gds
# (or $GDS).
#
# Placement, bottom to top, symmetric about x = 0:
#   ptap guard ring around everything (vss)
#   tail (vbn gate line below it)
#   pair, two rows of four units with a dummy at each end:
#       row 1 (upper)  D  A B B A  D      A = xm1p (inp, srcp)
#       row 2 (lower)  D  B A A B  D      B = xm1n (inn, srcn)
#   cascodes xm3p (left) and xm3n (right), vc line below them
#   loads xrlp (left, outn) and xrln (right, outp), vdda rail on top
# Metal1: device stripes and gate bars; Metal2: straps along each row and
# gate lines; Metal3: vertical trunks (inp, inn, srcp, srcn, tail).
import os
import sys

import pya as db

if "SG13_dev" not in db.Library.library_names():    # the klayout module alone, not KLayout
    KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
    sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401, E402

# ---- sizes (um): change here, the placement follows ----------------------
TAIL_W, TAIL_L, TAIL_NG = 400, 1.0, 25       # xmt
PAIR_W, PAIR_L, PAIR_NG = 28, 0.45, 4        # xm1p, xm1n each
CASC_W, CASC_L, CASC_NG = 40, 0.45, 4        # xm3p, xm3n each
LOAD_W, LOAD_L = 2.0, 8.9                    # xrlp, xrln (rppd)
PAIR_UNITS = 4                               # units a side (a multiple of 4), PAIR_NG/PAIR_UNITS fingers each

# ---- spacings (um) --------------------------------------------------------
GAP = 0.8        # between pair units; the M3 trunks run in these gaps
LINE = 0.6       # Metal2 gate line width
CLEAR = 1.5      # devices to guard ring
RING = 1.0       # guard ring width

ly = db.Layout()
if db.Technology.has_technology("sg13g2"):
    ly.technology_name = "sg13g2"
top = ly.create_cell("gain_stage")
L = {n: ly.layer(a, b) for n, (a, b) in dict(
    activ=(1, 0), poly=(5, 0), cont=(6, 0), psd=(14, 0), tgo=(44, 0), m1=(8, 0), v1=(19, 0),
    m2=(10, 0), v2=(29, 0), m3=(30, 0), m1t=(8, 25), m2t=(10, 25), m3t=(30, 25)).items()}


def snap(v):
    return round(v / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    b = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(L[layer]).insert(b)
    return b


def cuts(layer, b, size, space, margin, ymargin=None):
    """An array of square cuts (Cont, Via1, Via2) centred in box b less margin."""
    w, h = b.width() - 2 * margin, b.height() - 2 * (margin if ymargin is None else ymargin)
    nx, ny = (int((d + space + 1e-6) // (size + space)) for d in (w, h))
    assert nx > 0 and ny > 0, f"no room for {layer} in {b}"
    x0 = snap(b.center().x - (nx * (size + space) - space) / 2)
    y0 = snap(b.center().y - (ny * (size + space) - space) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            box(layer, x, y, x + size, y + size)


def via1(b, ymargin=0.06): cuts("v1", b, 0.19, 0.29, 0.06, ymargin)
def via2(b): cuts("v2", b, 0.19, 0.29, 0.06)


def label(layer, text, b):
    top.shapes(L[layer + "t"]).insert(db.DText(text, b.center().x, b.center().y))


def pcell(name, **params):
    return ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})


def shapes_of(cell, layer):
    """The cell's boxes on a layer, in its own coordinates, left to right."""
    it, out = cell.begin_shapes_rec(ly.layer(*layer)), []
    while not it.at_end():
        out.append(it.shape().dbbox().transformed(it.dtrans()))
        it.next()
    return sorted(out, key=lambda b: (b.left, b.bottom))


def body(cell):
    """Active area of a MOS, or the body of a resistor."""
    out = db.DBox()
    for b in shapes_of(cell, (1, 0)) or shapes_of(cell, (128, 0)):
        out += b
    return out


def place(cell, x, y, flip=False):
    """Places cell with the lower left of its body at (x, y), mirrored in x if flip.
    Returns its body, its Metal1 stripes (source first, as the PCell draws them)
    and its gate fingers, in top-cell coordinates."""
    t = db.DTrans(db.DTrans.M90) if flip else db.DTrans()
    b = body(cell).transformed(t)
    t = db.DTrans(db.DVector(snap(x - b.left), snap(y - b.bottom))) * t
    top.insert(db.DCellInstArray(cell.cell_index(), t))
    return dict(body=body(cell).transformed(t),
                stripes=[s.transformed(t) for s in shapes_of(cell, (8, 0))],
                fingers=sorted((g.transformed(t) for g in shapes_of(cell, (5, 0))), key=lambda g: g.left))


def gate_bar(dev, side):
    """Poly bar joining the fingers above ('top') or below ('bottom'), contacts, Metal1 bar."""
    f = dev["fingers"]
    x1, x2 = f[0].left, f[-1].right
    y = f[0].top if side == "top" else f[0].bottom
    s = 1 if side == "top" else -1
    box("poly", x1, y, x2, y + s * 0.40)
    c = db.DBox(x1, y + s * 0.12, x2, y + s * 0.28)
    cuts("cont", db.DBox(x1 + 0.07, c.bottom, x2 - 0.07, c.top), 0.16, 0.18, 0.0)
    return box("m1", x1 + 0.02, c.bottom - 0.05, x2 - 0.02, c.top + 0.05)


def straps(devs, nets, y1, y2, x1, x2):
    """Metal2 straps across a row, nets listed bottom to top; devs are (device, source net,
    drain net). Each stripe gets a via column into its net's strap. Returns {net: strap}."""
    h = (y2 - y1 - 0.5 * (len(nets) - 1)) / len(nets)
    out = {}
    for k, net in enumerate(nets):
        out[net] = box("m2", x1, y1 + k * (h + 0.5), x2, y1 + k * (h + 0.5) + h)
    for dev, s_net, d_net in devs:
        for i, st in enumerate(dev["stripes"]):
            net = s_net if i % 2 == 0 else d_net
            if net in out:
                c = st.center().x                   # stripe widened to 0.27 under its vias
                box("m1", c - 0.135, out[net].bottom, c + 0.135, out[net].top)
                cuts("v1", db.DBox(c - 0.155, out[net].bottom, c + 0.155, out[net].top), 0.19, 0.22, 0.06)
    return out


def trunk(x, w, y1, y2, *lands):
    """Metal3 trunk centred at x, with Via2 onto each Metal2 box in lands."""
    t = box("m3", x - w / 2, y1, x + w / 2, y2)
    for b in lands:
        via2(t & b)
    return t


# ---- devices ----------------------------------------------------------------
unit = pcell("nmosHV", w=f"{PAIR_W / PAIR_UNITS}u", l=f"{PAIR_L}u", ng=PAIR_NG // PAIR_UNITS)
dummy = pcell("nmosHV", w=f"{PAIR_W / PAIR_NG}u", l=f"{PAIR_L}u", ng=1)
tail = pcell("nmosHV", w=f"{TAIL_W}u", l=f"{TAIL_L}u", ng=TAIL_NG)
casc = pcell("nmosHV", w=f"{CASC_W}u", l=f"{CASC_L}u", ng=CASC_NG)
load = pcell("rppd", w=f"{LOAD_W}u", l=f"{LOAD_L}u")
assert PAIR_NG % PAIR_UNITS == 0 and PAIR_UNITS % 4 == 0

hp, ht, hc = PAIR_W / PAIR_NG, TAIL_W / TAIL_NG, CASC_W / CASC_NG    # finger widths
wu, wd = body(unit).width(), body(dummy).width()                      # unit, dummy widths
pitch = wu + GAP
xs = [(k - (PAIR_UNITS - 1) / 2) * pitch - wu / 2 for k in range(PAIR_UNITS)]  # unit left edges
half = PAIR_UNITS * pitch / 2                                          # row half width, gaps incl.
xd = half + GAP / 2 + wd                                               # dummy outer edge
x_in = xd + GAP + 0.5                                                  # inp/inn trunk centre
x_cas = pitch * PAIR_UNITS / 4                                         # cascode, load centre (a gap)
ring_in = max(x_in + 0.5, body(tail).width() / 2) + CLEAR              # guard ring inner half width
abba = "AB" * (PAIR_UNITS // 4) + "BA" * (PAIR_UNITS // 4)            # row 1; row 2 swaps A and B

# y stack, from the ring's inner edge up
y_tail = CLEAR + 0.6
y_r2 = y_tail + ht + 0.6 + 2.3
y_r1 = y_r2 + hp + 1.0
y_cas = y_r1 + hp + 2.3 + 0.6 + 0.6
y_load = y_cas + hc + 2.0
y_top = y_load + LOAD_L + 1.0 + CLEAR

xmt = place(tail, -body(tail).width() / 2, y_tail)
rows = {}
for r, y, order in (("r1", y_r1, abba), ("r2", y_r2, abba.translate(str.maketrans("AB", "BA")))):
    rows[r] = [(place(unit, x, y, flip=x > 0), "tail", "srcp" if a == "A" else "srcn", a)
               for x, a in zip(xs, order)]
    rows[r + "d"] = [place(dummy, -xd, y), place(dummy, xd - wd, y, flip=True)]
m3p = place(casc, -x_cas - body(casc).width() / 2, y_cas)
m3n = place(casc, x_cas - body(casc).width() / 2, y_cas, flip=True)
rlp = place(load, -x_cas - LOAD_W / 2, y_load)
rln = place(load, x_cas - LOAD_W / 2, y_load, flip=True)

# one thick-oxide region over all MOS devices
box("tgo", -ring_in + 0.3, y_tail - 1.2, ring_in - 0.3, y_cas + hc + 0.6)

# ---- tail: vss and tail straps, vbn line below -------------------------------
st = straps([(xmt, "vss", "tail")], ["vss", "tail"], y_tail + 0.3, y_tail + ht - 0.3,
            xmt["body"].left, xmt["body"].right)
st["vss"] = box("m2", -ring_in - RING + 0.08, st["vss"].bottom, ring_in + RING - 0.08, st["vss"].top)
vbn = box("m2", xmt["body"].left, y_tail - 0.60, xmt["body"].right, y_tail - 0.16)
via1(gate_bar(xmt, "bottom") & vbn, 0.03)
label("m2", "vbn", vbn)

# ---- pair rows: straps, gate bars, gate lines --------------------------------
gl = {}
for r, y, side, nets, inner, outer in (
        ("r1", y_r1, "top", ["tail", "srcp", "srcn"], "inp", "inn"),
        ("r2", y_r2, "bottom", ["srcp", "srcn", "tail"], "inn", "inp")):
    s = 1 if side == "top" else -1
    edge = y + (hp if side == "top" else 0)
    gl[r] = straps([d[:3] for d in rows[r]], nets, y + 0.3, y + hp - 0.3, -half, half)
    gl[r]["in_" + inner] = box("m2", -x_in - 0.5, edge + s * 0.16, x_in + 0.5, edge + s * 0.60)
    gl[r]["in_" + outer] = box("m2", -x_in - 0.5, edge + s * 1.1, x_in + 0.5, edge + s * 1.1 + s * LINE)
    for dev, _, _, a in rows[r]:
        bar = gate_bar(dev, side)
        line = gl[r]["in_" + ("inp" if a == "A" else "inn")]
        c = bar.center().x
        tab = box("m1", c - 0.5, bar.top if s < 0 else bar.bottom, c + 0.5, line.bottom if s < 0 else line.top)
        via1(tab & line)
    for dev in rows[r + "d"]:                       # dummies: all terminals to the ring
        bar = gate_bar(dev, side)
        b = dev["body"]
        box("m1", b.left - 0.07, min(b.bottom, bar.bottom), b.right + 0.07, max(b.top, bar.top))
        out = -1 if b.center().x < 0 else 1
        box("m1", b.center().x, b.center().y - 1.0, out * (ring_in + 0.5), b.center().y + 1.0)

# ---- cascodes: srcp/srcn and out straps, vc line below -----------------------
sc = {}
for dev, src, out in ((m3p, "srcp", "outn"), (m3n, "srcn", "outp")):
    b = dev["body"]
    sc.update(straps([(dev, src, out)], [src, out], y_cas + 0.3, y_cas + hc - 0.3, b.left, b.right))
vc = box("m2", m3p["body"].left, y_cas - 0.60, m3n["body"].right, y_cas - 0.16)
for dev in (m3p, m3n):
    via1(gate_bar(dev, "bottom") & vc, 0.03)
label("m2", "vc", vc)

# ---- loads: out up to the lower pads, vdda rail over the upper pads ----------
vdda = box("m2", -x_cas - LOAD_W, y_load + LOAD_L, x_cas + LOAD_W, y_load + LOAD_L + 1.0)
for res, out in ((rlp, "outn"), (rln, "outp")):
    lo, hi = sorted(res["stripes"], key=lambda b: b.bottom)
    wire = box("m2", lo.left, sc[out].bottom, lo.right, lo.top)
    via1(lo, 0.05)
    via1(hi & vdda, 0.05)
    label("m2", out, wire)
label("m2", "vdda", vdda)

# ---- trunks: tail down the middle, srcp/srcn to the cascodes, inputs outside -
r1, r2 = gl["r1"], gl["r2"]
trunk(0, GAP, st["tail"].bottom, r1["tail"].top, st["tail"], r2["tail"], r1["tail"])
trunk(-x_cas, GAP, r2["srcp"].bottom, sc["srcp"].top, r2["srcp"], r1["srcp"], sc["srcp"])
trunk(x_cas, GAP, r2["srcn"].bottom, sc["srcn"].top, r2["srcn"], r1["srcn"], sc["srcn"])
label("m3", "inp", trunk(-x_in, 1.0, r2["in_inp"].bottom, r1["in_inp"].top, r2["in_inp"], r1["in_inp"]))
label("m3", "inn", trunk(x_in, 1.0, r2["in_inn"].bottom, r1["in_inn"].top, r2["in_inn"], r1["in_inn"]))

# ---- ptap guard ring (vss): four ptap1 sides, corner pieces, Metal1 ring -------
x0, x1, y0, y1 = -ring_in - RING, ring_in + RING, -RING, y_top + RING
for (a, b, c, d) in ((x0 + RING, y0, x1 - RING, y0 + RING), (x0 + RING, y1 - RING, x1 - RING, y1),
                     (x0, y0 + RING, x0 + RING, y1 - RING), (x1 - RING, y0 + RING, x1, y1 - RING)):
    place(pcell("ptap1", w=f"{c - a:.3f}u", l=f"{d - b:.3f}u"), a, b)
for cx, cy in ((x0, y0), (x1 - RING, y0), (x0, y1 - RING), (x1 - RING, y1 - RING)):
    box("activ", cx, cy, cx + RING, cy + RING)
    box("psd", cx - 0.03, cy - 0.03, cx + RING + 0.03, cy + RING + 0.03)
for (a, b, c, d) in ((x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1), (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)):
    box("m1", a + 0.08, b + 0.08, c - 0.08, d - 0.08)
for x in (x0, x1 - RING):                           # tail's vss strap onto the ring
    via1(db.DBox(x + 0.08, st["vss"].bottom, x + RING - 0.08, st["vss"].top))
top.shapes(L["m1t"]).insert(db.DText("vss", 0, y0 + RING / 2))

out = os.environ.get("GDS", "build/layout/gain_stage.gds")
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
ly.write(out)
print(f"gain_stage: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um -> {out}")
