# Hinrex RF core layout
import os
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout")

L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
     "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
     "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
     "TV2": (133, 0), "TM2": (134, 0)}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
CUTS = ["V1", "V2", "V3", "V4", "TV1", "TV2"]
# cut size, cut pitch, lower and upper metal enclosure, least pad on each metal
CUT = {"V1": (0.19, 0.48, 0.06, 0.06), "V2": (0.19, 0.48, 0.06, 0.06), "V3": (0.19, 0.48, 0.06, 0.06),
       "V4": (0.19, 0.48, 0.06, 0.06), "TV1": (0.42, 0.84, 0.10, 0.42), "TV2": (0.9, 1.96, 0.5, 0.5)}
PAD = {"M1": 0.31, "M2": 0.39, "M3": 0.39, "M4": 0.39, "M5": 0.39, "TM1": 1.64, "TM2": 2.0}


class Block:
    """One cell: rectangles, via stacks, PCell devices and port labels, in um."""

    def __init__(self, ly, name):
        self.ly, self.c = ly, ly.create_cell(name)
        self.li = {k: ly.layer(*v) for k, v in L.items()}
        self.pcache = {}

    def rect(self, lay, x1, y1, x2, y2):
        self.c.shapes(self.li[lay]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hwire(self, lay, x1, x2, y, w):
        self.rect(lay, x1, y - w / 2, x2, y + w / 2)

    def vwire(self, lay, x, y1, y2, w):
        self.rect(lay, x - w / 2, y1, x + w / 2, y2)

    def via(self, x, y, lo, hi, nx=1, ny=1):
        """Cut arrays from metal lo up to metal hi, centred at (x, y), with pads."""
        i0, i1 = METALS.index(lo), METALS.index(hi)
        for i in range(i0, i1):
            cut = CUTS[i]
            s, p, elo, ehi = CUT[cut]
            ax, ay = s + (nx - 1) * p, s + (ny - 1) * p
            for ix in range(nx):
                for iy in range(ny):
                    cx, cy = x - ax / 2 + s / 2 + ix * p, y - ay / 2 + s / 2 + iy * p
                    self.rect(cut, cx - s / 2, cy - s / 2, cx + s / 2, cy + s / 2)
            for m, e in ((METALS[i], elo), (METALS[i + 1], ehi)):
                wx, wy = max(ax + 2 * e, PAD[m]), max(ay + 2 * e, PAD[m])
                self.rect(m, x - wx / 2, y - wy / 2, x + wx / 2, y + wy / 2)

    def label(self, lay, name, x, y, w=0.3, h=0.3):
        n = L[lay][0]
        self.rect(lay, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        self.c.shapes(self.ly.layer(n, 2)).insert(pya.DBox(x - w / 2, y - h / 2, x + w / 2, y + h / 2))
        self.c.shapes(self.ly.layer(n, 25)).insert(pya.DText(name, x, y))

    def pcell(self, name, x, y, mirror=False, **par):
        key = (name, tuple(sorted(par.items())))
        if key not in self.pcache:
            self.pcache[key] = self.ly.create_cell(name, "SG13_dev", {k: v for k, v in par.items()})
        cell = self.pcache[key]
        t = pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, pya.DVector(x, y))
        self.c.insert(pya.DCellInstArray(cell.cell_index(), t))
        return cell

    def mos(self, kind, w, l, ng, x, y, bus_a, bus_b, flip=False):
        """MOS PCell strapped: gate bar on one side, even strips to bus_a, odd to bus_b (flip: gate below)."""
        cell = self.pcell(kind, x, y, mirror=flip, w="%gu" % w, l="%gu" % l, ng="%d" % ng)
        dbu, s = self.ly.dbu, (-1 if flip else 1)
        boxes = lambda n: [sh.bbox().to_dtype(dbu) for sh in cell.shapes(self.ly.layer(n, 0)).each()]
        xs = sorted({round(x + b.center().x, 3) for b in boxes(8)})
        gp = sorted({(x + b.left, x + b.right) for b in boxes(5)})
        act_top, poly_top = max(b.top for b in boxes(1)), max(b.top for b in boxes(5))
        m1_mid = (min(b.bottom for b in boxes(8)) + max(b.top for b in boxes(8))) / 2
        yc = max(poly_top + 0.07, act_top + 0.14)
        Y = lambda v: y + s * v
        self.rect("GatPoly", gp[0][0] - 0.1, Y(poly_top), gp[-1][1] + 0.1, Y(yc + 0.23))
        gcs = [(a + b) / 2 for a, b in gp]
        for gc in gcs:
            self.rect("Cont", gc - 0.08, Y(yc), gc + 0.08, Y(yc + 0.16))
        self.rect("M1", gcs[0] - 0.3, Y(yc), gcs[-1] + 0.3, Y(yc + 0.30))
        for i, xc in enumerate(xs):
            bus = bus_a if i % 2 == 0 else bus_b
            if bus is None:
                continue
            lo, hi = bus
            self.rect("M1", xc - 0.08, lo if s > 0 else Y(m1_mid), xc + 0.08, Y(m1_mid) if s > 0 else hi)
            yv = (lo + hi) / 2
            self.rect("M1", xc - 0.155, yv - 0.155, xc + 0.155, yv + 0.155)
            self.rect("V1", xc - 0.095, yv - 0.095, xc + 0.095, yv + 0.095)
        for bus, sel in ((bus_a, xs[0::2]), (bus_b, xs[1::2])):
            if bus is not None and sel:
                self.rect("M2", sel[0] - 0.2, bus[0], sel[-1] + 0.2, bus[1])
        return xs, Y(yc + 0.15)

    def gate_via(self, x, y):
        self.rect("V1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def save(self, path):
        self.c.write(path)


# ---- mixer: the switch cell (mixsw) over the C_M array cell (cmarr), both placed at the origin
CM_MAP = [  # A = mip, B = mqp, C = min, D = mqn; 7 x 16, point-symmetric: every centroid at the centre
    "ABCDABCDABCDABCD",
    "CDABCDABCDABCDAB",
    "ABCDABCDABCDABCD",
    "CDABCDABBADCBADC",
    "DCBADCBADCBADCBA",
    "BADCBADCBADCBADC",
    "DCBADCBADCBADCBA",
]


LO_PIN = [1.22 + 25.0 * k for k in range(4)]   # gate pins: under lodrv's outputs (lodrv at x - 2.5)
PH = ["mip", "mqp", "min", "mqn"]
TRK_M = [-3.6 - 1.2 * k for k in range(4)]      # node-M tracks, M4 (mixsw)
Y_BUS = [-12.0 - 5.0 * k for k in range(4)]     # node-M buses, TopMetal1 (cmarr): the cells meet here
X_RISE = [34.0 + 3.0 * k for k in range(4)]     # Metal5 risers, track to bus
CM_P, CM_X, CM_Y = 26.2, 40.0 - (16 * 26.2 - 1.2) / 2, -58.0   # unit pitch, first unit's corner
CM_TOP = CM_Y + 25.6                            # top edge of the bottom-plate Metal5 plane (vss)
X_VSS = (-7.5, 103.5)                           # vss rails, tie strip to that plane


def mixsw(ly):
    """Switch halves ip qp in qn | qn in qp ip, pull-downs, LO tracks, node M down to the buses."""
    b = Block(ly, "mixsw")
    gates = ["gip", "gqp", "gin", "gqn"]
    order = [0, 1, 2, 3, 3, 2, 1, 0]           # halves of ip qp in qn, mirrored: common centroid
    bus_a, bus_rf = (-0.8, -0.35), (-1.9, -1.1)  # node-M segment, shared rf bus: short finger metal
    ya, yrf = -0.575, -1.5                      # their centres
    trk_m = TRK_M
    trk_g = [5.8 + 1.6 * k for k in range(4)]   # LO gate tracks, M3, each between vss shields
    y_pd, y_top = 12.4, 14.0
    x_t0, x_t1 = 0.0, 78.5                      # every LO track spans the same length
    # switches: 48 um / 16 fingers of 3 um each half; rf on the odd (fewer) diffusions
    for i, k in enumerate(order):
        x = 10.0 * i
        xs, yg = b.mos("nmos", 48.0, 0.13, 16, x, 0.0, bus_a, bus_rf)
        xm = xs[8]
        b.via(xm, ya, "M2", "M3")
        b.vwire("M3", xm, trk_m[k], ya, 0.4)
        b.via(xm, trk_m[k], "M3", "M4")
        b.gate_via(xm, yg)
        b.vwire("M2", xm, yg - 0.15, trk_g[k], 0.3)
        b.via(xm, trk_g[k], "M2", "M3")
    b.hwire("M2", -12.0, 80.8, yrf, 0.8)        # rf bus, pin at its left end
    # power-down pull-downs: rf (2 um) then node M (4 um each), sources on vss
    pds = [(80.0, 2.0, 1, None)] + [(84.0 + 3.5 * k, 4.0, 2, k) for k in range(4)]
    for x, w, ng, k in pds:
        xs, yg = b.mos("nmos", w, 0.13, ng, x, 0.0, bus_a, bus_rf)
        b.hwire("M2", x - 0.9, xs[0] + 0.2, ya, 0.45)
        b.via(x - 0.6, ya, "M2", "M3")
        b.vwire("M3", x - 0.6, ya, 4.3, 0.4)
        b.via(x - 0.6, 4.3, "M1", "M3")
        if k is not None:
            b.via(xs[1], yrf, "M2", "M3")
            b.vwire("M3", xs[1], trk_m[k], yrf, 0.4)
            b.via(xs[1], trk_m[k], "M3", "M4")
        xg = (xs[0] + xs[1]) / 2
        b.gate_via(xg, yg)
        b.vwire("M2", xg, yg - 0.15, y_pd, 0.3)
        b.via(xg, y_pd, "M2", "M3")
    b.hwire("M3", 80.0, 97.0 - 0.5, y_pd, 0.6)
    b.vwire("M2", 90.0, y_pd, y_top, 0.3)
    b.via(90.0, y_pd, "M2", "M3")
    b.label("M2", "pd", 90.0, y_top - 0.2)
    # substrate tie along the row (vss), under the gate tracks
    b.pcell("ptap1", -9.0, 4.0, w="113.5u", l="0.6u")
    # LO gate tracks between vss shields; two risers a net to its pin: every LO net the same length
    for j in range(5):
        b.hwire("M3", -7.0, 102.5, 5.0 + 1.6 * j, 0.4)
        for xs_ in (-6.5, 102.0):
            b.via(xs_, 5.0 + 1.6 * j, "M1", "M3")
    for xs_ in (-6.5, 102.0):
        b.vwire("M1", xs_, 4.3, 11.6, 0.3)
    for k in range(4):
        b.hwire("M3", x_t0, x_t1, trk_g[k], 0.6)
        for xr in (LO_PIN[k] - 0.6, LO_PIN[k] + 0.6):
            b.via(xr, trk_g[k], "M2", "M3")
            b.vwire("M2", xr, trk_g[k], y_top, 0.3)
        b.hwire("M2", LO_PIN[k] - 0.75, LO_PIN[k] + 0.75, y_top - 0.2, 0.4)
        b.label("M2", gates[k], LO_PIN[k], y_top - 0.2)
    # node-M tracks (switches and pull-downs), each on a Metal5 riser to a TopMetal1 landing on its bus
    for k in range(4):
        b.hwire("M4", 0.0, 96.0, trk_m[k], 0.8)
        b.via(X_RISE[k], trk_m[k], "M4", "M5")
        b.vwire("M5", X_RISE[k], Y_BUS[k], trk_m[k], 1.46)
        b.via(X_RISE[k], Y_BUS[k], "M5", "TM1", 2, 2)
        b.label("TM1", PH[k], X_RISE[k], Y_BUS[k], 1.0, 1.0)
    # vss: the tie strip down to the array's Metal5 plane at both sides (1 um into it)
    for xv in X_VSS:
        b.via(xv, 4.3, "M1", "M5")
        b.vwire("M5", xv, CM_TOP - 1.0, 4.5, 2.0)
    b.label("M1", "vss", -8.0, 4.3)
    b.label("M2", "rf", -11.5, yrf)
    return b


def cmarr(ly):
    """C_M: 7 x 16 units of 25 um cap_cmim, 28 a phase in CM_MAP, node-M tracks and buses."""
    b = Block(ly, "cmarr")
    P, xa, ya = CM_P, CM_X, CM_Y                # 25 um units on a 26.2 um pitch
    y_bus = Y_BUS
    # TopMetal2 tracks 4 um apart; I+ I- and Q+ Q- side by side, the I-Q neighbours alternate by column
    x_trk = [12.5 + (j - 1.5) * 6.0 for j in range(4)]
    slot = lambda c, k: ([0, 3, 1, 2] if c % 2 == 0 else [0, 2, 1, 3])[k]
    y_bot = ya - (len(CM_MAP) - 1) * P
    for r, row in enumerate(CM_MAP):
        for c, ch in enumerate(row):
            if ch == ".":
                continue
            k = "ABCD".index(ch)
            x, y = xa + c * P, ya - r * P
            b.pcell("cmim", x, y, w="25u", l="25u")
            xt = x + x_trk[slot(c, k)]
            for dy in (6.5, 12.5, 18.5):
                b.rect("TV2", xt - 0.45, y + dy - 0.45, xt + 0.45, y + dy + 0.45)
    b.rect("M5", xa - 0.6, CM_TOP + 1.6, xa + 16 * P - 0.6, y_bot - 0.6)   # bottom plates: one plane on vss
    # substrate tie along the plane's top edge: the array's substrate is vss when drawn alone too
    b.pcell("ptap1", xa, CM_TOP + 0.4, w="%gu" % (16 * P - 1.2), l="0.6u")
    for c in range(17):
        b.via(xa + 0.6 + c * (16 * P - 2.4) / 16, CM_TOP + 0.7, "M1", "M5")
    for c in range(16):
        for k in range(4):
            xt = xa + c * P + x_trk[slot(c, k)]
            b.vwire("TM2", xt, y_bot, y_bus[0] + 1.5, 2.0)
            b.rect("TV2", xt - 0.45, y_bus[k] - 0.45, xt + 0.45, y_bus[k] + 0.45)
    for k in range(4):
        b.hwire("TM1", xa, xa + 16 * P - 1.2, y_bus[k], 3.0)
        b.label("TM1", PH[k], xa + 2.0, y_bus[k], 1.0, 1.0)
    b.label("M5", "vss", xa + 2.0, CM_TOP - 2.0, 1.0, 1.0)
    return b


def mixer(ly):
    """The two cells at one origin: the risers land on the buses, the vss rails on the plane."""
    b = Block(ly, "mixer")
    for sub in (mixsw(ly), cmarr(ly)):
        b.c.insert(pya.DCellInstArray(sub.c.cell_index(), pya.DTrans()))
    for k, g in enumerate(["gip", "gqp", "gin", "gqn"]):
        b.label("M2", g, LO_PIN[k], 13.8)
    for k in range(4):
        b.label("TM1", PH[k], CM_X + 2.0, Y_BUS[k], 1.0, 1.0)
    b.label("M2", "pd", 90.0, 13.8)
    b.label("M1", "vss", -8.0, 4.3)
    b.label("M2", "rf", -11.5, -1.5)
    return b


# ---- lodrv: four slices drawn alike, footer at the right, LO-activity flag at the left
def lodrv(ly):
    b = Block(ly, "lodrv")
    fN, fP, fPn = 7.2, 8.8, 7.6                 # finger widths: NMOS row, PMOS row, NAND PMOS
    trk = {k: v + fN - 4.0 for k, v in
           {"en": 5.8, "lip": 7.0, "lqp": 8.2, "lin": 9.4, "lqn": 10.6, "en2": 11.8}.items()}  # 0.8 um apart
    yP = trk["en2"] + 1.1 + fP                   # top of the PMOS row (gate bar below)
    nA, nB = (-1.2, -0.6), (-2.4, -1.9)          # NMOS buses below the row
    pA, pB = (yP + 0.6, yP + 1.4), (yP + 2.1, yP + 2.6)   # PMOS buses above (pA: vdd rail)
    yNB, yPB, yNT = -2.15, yP + 2.35, yP + 3.7   # bus B centres, n-well tie centre
    y_foot, y_jmp, y_bot, y_xh = -3.2, fN + 0.95, -15.0, yP + 3.1
    x0s, xl, xr = [25.0 * k for k in range(4)], -25.5, 109.0
    names = ["ip", "qp", "in", "qn"]
    lo_in = {"ip": "loin", "qp": "loqn", "in": "loip", "qn": "loqp"}   # l_x = NOT lo_(x + 180)
    prev = {"ip": "lqn", "qp": "lip", "in": "lqp", "qn": "lin"}       # pulse ends on this line

    def vss_drop(x):                             # NMOS source bus to the substrate tie
        b.via(x, -0.9, "M2", "M4")
        b.vwire("M4", x, -4.1, -0.9, 0.4)
        b.via(x, -4.1, "M1", "M4")

    for k, ph in enumerate(names):
        x0 = x0s[k]
        # final driver: P 14 x fP, N 7 x fN (even strips on the rails, odd on the output)
        xp, gp_ = b.mos("pmos", 14 * fP, 0.13, 14, x0, yP, pA, pB, flip=True)
        xn, gn_ = b.mos("nmos", 7 * fN, 0.13, 7, x0 + 1.785, 0.0, nA, nB)
        xg = x0 + 3.72
        b.vwire("M2", xg, gn_ - 0.15, gp_ + 0.15, 0.3)
        b.gate_via(xg, gn_)
        b.gate_via(xg, gp_)
        b.via(xg, y_jmp, "M2", "M3")
        b.hwire("M3", xg, x0 + 9.7, y_jmp, 0.4)
        b.via(xg, yNB, "M2", "M4")
        b.via(xg, yPB, "M2", "M4")
        b.vwire("M4", xg, y_bot, yPB, 0.4)
        b.label("M4", "g" + ph, xg, y_bot + 0.3, 0.4, 0.4)
        vss_drop(xn[0])
        # en pull-up P 2u on xip
        xe, ge_ = b.mos("pmos", 2, 0.13, 1, x0 + 8.2, yP, pA, pB, flip=True)
        b.gate_via(x0 + 8.605, ge_)
        b.vwire("M2", x0 + 8.605, trk["en"], ge_ + 0.15, 0.3)
        b.via(x0 + 8.605, trk["en"], "M2", "M3")
        # NAND: N1/P1 on the own line (N1 drain xip on its even strips), N2/P2 on the previous line
        x1p, g1p = b.mos("pmos", 6 * fPn, 0.13, 6, x0 + 10.6, yP, pA, pB, flip=True)
        x1n, g1n = b.mos("nmos", 6 * fN, 0.13, 6, x0 + 10.6, 0.0, nA, nB)
        x2p, g2p = b.mos("pmos", 6 * fPn, 0.13, 6, x0 + 14.8, yP, pA, pB, flip=True)
        x2n, g2n = b.mos("nmos", 6 * fN, 0.13, 6, x0 + 14.8, 0.0, nA, nB)
        for xc, gn1, gp1, net in ((x0 + 12.28, g1n, g1p, "l" + ph), (x0 + 16.48, g2n, g2p, prev[ph])):
            b.vwire("M2", xc, gn1 - 0.15, gp1 + 0.15, 0.3)
            b.gate_via(xc, gn1)
            b.gate_via(xc, gp1)
            b.via(xc, trk[net], "M2", "M3")
        b.rect("M2", x0 + 8.66, pB[0], x2p[-2] + 0.2, pB[1])          # xip on the PMOS side
        b.rect("M2", x1n[-2] - 0.2, nB[0], x2n[1] + 0.2, nB[1])       # stack node N1-N2
        b.rect("M2", x0 + 9.5, nA[0], x1n[0], nA[1])                  # xip on the NMOS side
        b.via(x0 + 9.7, -0.9, "M2", "M4")
        b.via(x0 + 9.7, yPB, "M2", "M4")
        b.via(x0 + 9.7, y_jmp, "M3", "M4")
        b.vwire("M4", x0 + 9.7, -0.9, yPB, 0.4)
        b.via(x2n[2], -0.9, "M2", "M3")                               # N2 source to the footer
        b.vwire("M3", x2n[2], y_foot, -0.9, 0.4)
        # line inverter: P 7 x fP, N 4 x fN; input is the LO pin, output the line track
        xlp, glp = b.mos("pmos", 7 * fP, 0.13, 7, x0 + 19.0, yP, pA, pB, flip=True)
        xln, gln = b.mos("nmos", 4 * fN, 0.13, 4, x0 + 19.765, 0.0, nA, nB)
        xc = x0 + 20.935
        b.vwire("M2", xc, gln - 0.15, glp + 0.15, 0.3)
        b.gate_via(xc, gln)
        b.gate_via(xc, glp)
        b.label("M2", lo_in[ph], xc, (trk["lip"] + trk["lqp"]) / 2, 0.3, 0.3)
        xo = xln[3]
        b.via(xo, yNB, "M2", "M4")
        b.via(xo, yPB, "M2", "M4")
        b.via(xo, trk["l" + ph], "M3", "M4")
        b.vwire("M4", xo, yNB, yPB, 0.4)
        vss_drop(xln[0])
        yv = (pA[0] + pA[1]) / 2                                      # vdd rail to the well tie
        b.via(x0 + 13.4, yv, "M2", "M3")
        b.via(x0 + 13.4, yNT, "M1", "M3")
        b.vwire("M3", x0 + 13.4, yv, yNT, 0.4)
    # enable footer N 15 x fN: drain (odd strips) on the foot track, shared by the four NANDs
    xf, gf = b.mos("nmos", 15 * fN, 0.13, 15, 100.0, 0.0, nA, nB)
    b.gate_via(104.0, gf)
    b.vwire("M2", 104.0, gf - 0.15, trk["en"], 0.3)
    b.via(104.0, trk["en"], "M2", "M3")
    b.via(xf[7], yNB, "M2", "M3")
    b.vwire("M3", xf[7], y_foot, yNB, 0.4)
    vss_drop(xf[0])
    vss_drop(xf[14])
    b.hwire("M3", x0s[0] + 16.0, xf[8], y_foot, 0.4)
    for net, y in trk.items():                   # en2: en again above lqn, so every line
        b.hwire("M3", -0.5, 108.5, y, 0.4)       # runs between two tracks
    for y in (trk["en"], trk["en2"]):
        b.via(108.2, y, "M3", "M4")
    b.vwire("M4", 108.2, trk["en"], trk["en2"], 0.4)
    b.label("M3", "en", 107.5, trk["en"])
    # rails and ties
    b.rect("M2", xl + 0.5, pA[0], xr, pA[1])
    b.pcell("ntap1", xl, yNT - 0.5, w="%gu" % (xr - xl), l="1u")
    b.pcell("ptap1", xl, -4.4, w="%gu" % (xr - xl), l="0.6u")
    b.rect("NWell", xl - 0.5, yP - fP - 0.35, xr + 0.5, yNT + 0.8)
    b.label("M1", "vdd", 107.5, yNT)
    b.label("M1", "vss", 107.5, -4.1)
    # LO-activity flag: MK and MON below, MPU and MOP above, Cc (ka under gip) and Cx (x over vss)
    # below the tie, Rk (rhigh) at the far left
    xmon, gmon = b.mos("nmos", 0.3, 0.13, 1, -12.0, 0.0, nA, nB)
    xmk, gmk = b.mos("nmos", 1, 0.13, 1, -4.5, 0.0, nA, nB)
    xmop, gmop = b.mos("pmos", 0.6, 0.13, 1, -12.0, yP, pA, pB, flip=True)
    xmpu, gmpu = b.mos("pmos", 0.15, 10, 1, -24.0, yP, pA, pB, flip=True)
    b.pcell("cmim", -21.0, -13.0, w="6u", l="6u")                 # Cc: top gip, bottom ka
    b.pcell("cmim", -10.0, -13.0, w="6u", l="6u")                 # Cx: top x, bottom vss
    b.pcell("rhigh", -23.5, -14.0, w="0.5u", l="7.2u")            # Rk: top end ka, bottom vss
    # lo_ok = NOT x: gates joined, outputs joined by Metal4
    xg = (xmon[0] + xmon[1]) / 2
    b.vwire("M2", xg, gmon - 0.15, gmop + 0.15, 0.3)
    b.gate_via(xg, gmon)
    b.gate_via(xg, gmop)
    b.via(xmon[1], yNB, "M2", "M4")
    b.via(xmop[1], yPB, "M2", "M4")
    b.vwire("M4", xmon[1], yNB, yPB, 0.4)
    b.label("M4", "lo_ok", xmon[1], 10.0, 0.4, 0.4)
    b.rect("M2", -12.8, nA[0], xmon[0], nA[1])
    vss_drop(-12.8)
    b.rect("M2", -5.3, nA[0], xmk[0], nA[1])
    vss_drop(-5.3)
    # x: Cx top plate, MK drain, MPU drain, inverter gates (Metal4 spine at x = -6.5)
    b.rect("M2", -6.5, nB[0], xmk[1] + 0.2, nB[1])
    b.via(-6.5, yNB, "M2", "M4")
    b.rect("TM1", -7.32, -7.6, -5.68, -4.9)
    b.via(-6.5, -5.5, "M4", "TM1")
    b.vwire("M4", -6.5, -5.5, y_xh, 0.4)
    b.via(xg, 7.0, "M2", "M3")
    b.hwire("M3", xg, -6.5, 7.0, 0.4)
    b.via(-6.5, 7.0, "M3", "M4")
    b.hwire("M4", xmpu[1], -6.5, y_xh, 0.4)
    b.vwire("M2", xmpu[1], pB[0], y_xh, 0.39)
    b.via(xmpu[1], y_xh, "M2", "M4")
    # MPU gate on vss
    xgu = (xmpu[0] + xmpu[1]) / 2
    b.gate_via(xgu, gmpu)
    b.vwire("M2", xgu, -4.1, gmpu + 0.15, 0.3)
    b.via(xgu, -4.1, "M1", "M2")
    # ka: Rk top, Cc bottom plate, MK gate
    b.via(-23.25, -6.52, "M1", "M3")
    b.vwire("M3", -23.25, -6.52, -5.8, 0.4)
    b.hwire("M3", -23.25, xmk[0] + 0.255, -5.8, 0.4)
    b.rect("M5", -18.3, -6.4, -17.7, -5.5)
    b.via(-18.0, -5.8, "M3", "M5")
    xgk = (xmk[0] + xmk[1]) / 2
    b.vwire("M3", xgk, -5.8, gmk, 0.4)
    b.via(xgk, gmk, "M1", "M3")
    # gip to Cc top plate
    b.rect("TM1", -15.6, -10.82, -11.7, -9.18)
    b.via(-12.5, -10.0, "M4", "TM1")
    b.hwire("M4", -12.5, x0s[0] + 3.72, -10.0, 0.4)
    # vss: Cx bottom plate and Rk bottom end to the tie
    b.rect("M5", -3.4, -8.3, -2.0, -7.7)
    b.via(-2.3, -8.0, "M1", "M5")
    b.vwire("M1", -2.3, -8.0, -4.1, 0.3)
    b.hwire("M1", -24.6, -23.25, -14.28, 0.3)
    b.vwire("M1", -24.6, -14.28, -4.1, 0.3)
    return b


# ---- lnta: NMOS row, channel of one track a net, PMOS row, passives on top; core at the left
LNTA_DEVICES = [  # name, kind, w, l, ng, parts, drain, gate, source, body (core and the devices on its nets first)
    ("XMN", "nmos", 130, 0.13, 65, 1, "rfout", "gn", "vss", "vss"),
    ("XMPD1", "nmos", 0.5, 0.13, 1, 1, "gn", "nbu", "vss", "vss"),
    ("XMBN2", "nmos", 2, 0.13, 1, 1, "gn", "byp", "vbn", "vss"),
    ("XMBN", "pmos", 16, 0.13, 1, 1, "gn", "nbyp", "vbn", "vdd"),
    ("XMC", "pmos", 360, 0.13, 180, 6, "rfout", "gc", "xp", "xp"),    # six parts, own well on xp, tie each
    ("XMP", "pmos", 180, 0.13, 90, 2, "xp", "gp", "vdd", "vdd"),      # two halves
    ("XMPR", "pmos", 2, 0.13, 1, 1, "gpb", "gpb", "vdd", "vdd"),      # MP's replica finger beside it
    ("XMBP", "nmos", 4, 0.13, 1, 1, "gp", "byp", "gpb", "vss"),
    ("XMBP2", "pmos", 8, 0.13, 1, 1, "gp", "nbyp", "gpb", "vdd"),
    ("XMPD2", "pmos", 1, 0.13, 1, 1, "gpb", "bu", "vdd", "vdd"),
    ("XMB1", "pmos", 7, 0.7, 1, 1, "gb1", "gb1", "vdd", "vdd"),
    ("XMB2", "pmos", 7, 0.7, 1, 1, "gc", "gc", "gb1", "gb1"),
    ("XMG2", "pmos", 1, 0.13, 1, 1, "gc", "en", "vdd", "vdd"),
    ("XMBS", "nmos", 2.1, 0.13, 1, 1, "gc", "vbn", "gbs", "vss"),
    ("XMBE", "nmos", 7, 0.13, 1, 1, "gbs", "en", "vss", "vss"),
    ("XMNR", "nmos", 1.2, 0.13, 1, 1, "gpb", "vbn", "nr", "vss"),
    ("XMNT", "nmos", 10, 1, 2, 1, "gpb", "so", "nr", "vss"),
    ("XMNE", "nmos", 4, 0.13, 2, 1, "nr", "bu", "vss", "vss"),
    ("XM1", "pmos", 6, 5, 1, 1, "x1", "ref", "tl", "tl"),
    ("XM2", "pmos", 6, 5, 1, 1, "so", "sen", "tl", "tl"),
    ("XM3", "nmos", 4, 20, 1, 1, "x1", "x1", "vss", "vss"),
    ("XM4", "nmos", 4, 20, 1, 1, "so", "x1", "vss", "vss"),
    ("XM5", "pmos", 2, 2, 1, 1, "tl", "pb", "vdd", "vdd"),
    ("XM6", "pmos", 2, 2, 1, 1, "pb", "pb", "vdd", "vdd"),
    ("XM7", "nmos", 0.6, 8, 1, 1, "pb", "vbn", "n7", "vss"),
    ("XM8", "nmos", 0.6, 0.13, 1, 1, "n7", "en", "vss", "vss"),
    ("XMP1", "pmos", 0.6, 0.13, 1, 1, "pren", "pre", "vdd", "vdd"),
    ("XMP2", "pmos", 0.6, 0.13, 1, 1, "pren", "en", "vdd", "vdd"),
    ("XMP3", "nmos", 0.6, 0.13, 1, 1, "pren", "pre", "pp1", "vss"),
    ("XMP4", "nmos", 0.6, 0.13, 1, 1, "pp1", "en", "vss", "vss"),
    ("XMP5", "pmos", 0.6, 0.13, 1, 1, "prei", "pren", "vdd", "vdd"),
    ("XMP6", "nmos", 0.3, 0.13, 1, 1, "prei", "pren", "vss", "vss"),
    ("XM1B", "pmos", 8, 1, 1, 1, "x1b", "ref", "tlb", "tlb"),
    ("XM2B", "pmos", 8, 1, 1, 1, "o2b", "sen", "tlb", "tlb"),
    ("XM3B", "nmos", 2, 1, 1, 1, "x1b", "x1b", "vss", "vss"),
    ("XM4B", "nmos", 2, 1, 1, 1, "o2b", "x1b", "vss", "vss"),
    ("XMSB", "nmos", 2, 0.13, 1, 1, "so", "prei", "o2b", "vss"),
    ("XM5B", "pmos", 8, 2, 1, 1, "t5b", "pb", "vdd", "vdd"),
    ("XM5S", "pmos", 4, 0.13, 1, 1, "tlb", "pren", "t5b", "vdd"),
    ("XMZ", "nmos", 2, 0.13, 1, 1, "so", "prei", "sz", "vss"),
    ("XMI1", "nmos", 0.3, 0.13, 1, 1, "enb", "en", "vss", "vss"),
    ("XMI2", "pmos", 0.6, 0.13, 1, 1, "enb", "en", "vdd", "vdd"),
    ("XMPD3", "nmos", 0.5, 0.13, 1, 1, "so", "nbu", "vss", "vss"),
    ("XMPD4", "pmos", 0.3, 0.13, 1, 1, "pb", "en", "vdd", "vdd"),
    ("XMU1", "nmos", 1, 0.13, 1, 1, "nbu", "vbn", "vss", "vss"),
    ("XMU2", "pmos", 0.15, 4, 1, 1, "nbu", "vss", "vdd", "vdd"),
    ("XMU7", "nmos", 0.3, 0.13, 1, 1, "bu", "nbu", "vss", "vss"),
    ("XMU8", "pmos", 0.6, 0.13, 1, 1, "bu", "nbu", "vdd", "vdd"),
    ("XMV1", "nmos", 0.3, 0.13, 1, 1, "run", "enb", "vss", "vss"),
    ("XMV2", "nmos", 0.3, 0.13, 1, 1, "run", "pre", "vss", "vss"),
    ("XMV3", "pmos", 0.6, 0.13, 1, 1, "rv1", "enb", "vdd", "vdd"),
    ("XMV4", "pmos", 0.6, 0.13, 1, 1, "run", "pre", "rv1", "vdd"),
    ("XMV5", "nmos", 0.3, 0.13, 1, 1, "byp", "nbu", "vss", "vss"),
    ("XMV6", "nmos", 0.3, 0.13, 1, 1, "byp", "run", "vss", "vss"),
    ("XMV7", "pmos", 0.6, 0.13, 1, 1, "rv2", "nbu", "vdd", "vdd"),
    ("XMV8", "pmos", 0.6, 0.13, 1, 1, "byp", "run", "rv2", "vdd"),
    ("XMV9", "nmos", 0.3, 0.13, 1, 1, "nbyp", "byp", "vss", "vss"),
    ("XMV10", "pmos", 0.6, 0.13, 1, 1, "nbyp", "byp", "vdd", "vdd"),
    ("XMU3", "nmos", 0.3, 0.13, 1, 1, "prs", "nbu", "vss", "vss"),
    ("XMU4", "nmos", 0.3, 0.13, 1, 1, "prs", "en", "vss", "vss"),
    ("XMU5", "pmos", 0.6, 0.13, 1, 1, "pu1", "nbu", "vdd", "vdd"),
    ("XMU6", "pmos", 0.6, 0.13, 1, 1, "prs", "en", "pu1", "vdd"),
    ("XMRA", "pmos", 4, 0.13, 1, 1, "ra", "nbu", "vdd", "vdd"),
    ("XMRB", "pmos", 4, 0.13, 1, 1, "rb", "en", "ra", "vdd"),
    ("XMTR", "nmos", 20, 1, 4, 1, "spre", "spre", "vss", "vss"),
    ("XMSZ", "nmos", 2, 0.13, 1, 1, "sz", "prs", "spre", "vss"),
    ("XMSO", "nmos", 1, 0.13, 1, 1, "so", "prs", "spre", "vss"),
]
LNTA_PASSIVES = [  # name, kind, w, l, first terminal (top plate, or bottom end), second[, m]
    ("XRF", "rppd", 2, 2.5, "rfout", "rfin"),
    ("XRBN", "rppd", 0.5, 19, "vbn", "gn"),
    ("XCN", "cmim", 58, 58, "gn", "rfin", 2),
    ("XCP", "cmim", 58, 58, "gp", "rfin"),
    ("XRBP", "rppd", 0.5, 19, "gpb", "gp"),
    ("XCG", "cmim", 37, 37, "gc", "vss"),
    ("XRS1A", "rhigh", 1.5, 74, "fb", "s1"),   # servo dividers: six units each, tap at 2/3 (area for matching)
    ("XRS1B", "rhigh", 1.5, 74, "s1", "sen"),
    ("XRS2A", "rhigh", 1.5, 74, "sen", "s3"),
    ("XRS2B", "rhigh", 1.5, 74, "s3", "s4"),
    ("XRS2C", "rhigh", 1.5, 74, "s4", "s5"),
    ("XRS2D", "rhigh", 1.5, 74, "s5", "vss"),
    ("XRC1A", "rhigh", 1.5, 74, "vcm", "c1"),
    ("XRC1B", "rhigh", 1.5, 74, "c1", "ref"),
    ("XRC2A", "rhigh", 1.5, 74, "ref", "c3"),
    ("XRC2B", "rhigh", 1.5, 74, "c3", "c4"),
    ("XRC2C", "rhigh", 1.5, 74, "c4", "c5"),
    ("XRC2D", "rhigh", 1.5, 74, "c5", "vss"),
    ("XRZ", "rhigh", 0.5, 7.5, "so", "sz"),
    ("XCC", "cmim", 69, 69, "sz", "vss"),
    ("XRR", "rppd", 1, 27, "rb", "spre"),
]
LNTA_PORTS = ["rfin", "rfout", "fb", "vbn", "vcm", "en", "pre"]


LNTA_SWAP = {"XMP"}        # drain on the even strips: MP's xp bus in line with MC's, no track for xp
BUS_ONLY = {"xp"}           # joined on Metal2 buses only


def lnta(ly):
    b = Block(ly, "lnta")
    # every gate bar on one line each side of the channel (NMOS tops at y = 0, PMOS bottoms at
    # yGate), so the short core devices sit at the channel and their stubs stay short
    nA, nB = (-0.8, -0.35), (-1.55, -1.1)        # buses close under each NMOS: short finger metal
    pA, pB = (0.35, 0.8), (1.1, 1.55)            # and over each PMOS
    wf_n = max(w / ng for _, k, w, l, ng, *_ in LNTA_DEVICES if k == "nmos")
    yPT = -(wf_n + 0.55) - 4.1                   # substrate tie under the tallest NMOS
    yc0, pitch = 1.0, 0.8
    # the core's nets on fixed tracks at the bottom of the channel, rfout between vss shields 1.2 um
    # each side (no Miller coupling from gn, gp or rfin); the other nets packed above
    fixed = {"gn": 0.0, "rfout": 2.0, "gc": 4.0, "rfin": 4.8, "gp": 5.6}
    shields, y_pack = (0.8, 3.2, 6.4), 7.2
    pins = {}                                    # net -> x of each stub or line reaching the channel
    m4x, todo = [], []
    # x order: each device its own span, so no two stubs share an x
    x, prev_well = 2.0, "vdd"
    for name, kind, w, l, ng, parts, d, g, s, body in LNTA_DEVICES:
        if kind == "pmos" and body != prev_well:
            x += 4.5                             # n-wells of different nets 1.8 um apart and more
        if kind == "pmos":
            prev_well = body
        for p in range(parts):
            tap = kind == "pmos" and body != "vdd"
            if tap:
                x += 1.6                         # well tie on the source, left of strip 0
            ev, od = (d, s) if name in LNTA_SWAP else (s, d)
            todo.append((name, kind, w / parts, l, ng // parts, x, ev, g, od, tap, p))
            x += (ng // parts) * (l + 0.38) + 0.3 + 2.4
    x_end = x
    wf_p = max(w / ng for _, k, w, l, ng, *_ in LNTA_DEVICES if k == "pmos")

    def stubs(kind, ng, l, x, ev, od, p):
        """(net, x, layer) of each gate stub and each drain/source stub to the channel."""
        pg = l + 0.38
        gx = [x + 0.15 + (i + 0.5) * pg for i in range(ng)]
        mid = len(gx) // 2
        out = [("g", xg, "M2") for xg in (gx[mid::16] + gx[mid - 16::-16] if ng >= 16 else [gx[mid]])]
        xa, xb = x + 0.15 - 0.6, x + 0.15 + (ng if ng % 2 else ng - 1) * pg + 0.6
        for key, net, xx in (("a", ev, xa), ("b", od, xb)):
            supply = (kind, net) in (("nmos", "vss"), ("pmos", "vdd"))
            if supply or (p == 0 and net not in BUS_ONLY):
                out.append((key, xx, "M4"))
        return out

    for name, kind, w, l, ng, x, ev, g, od, tap, p in todo:
        for key, xx, lay in stubs(kind, ng, l, x, ev, od, p):
            net = {"g": g, "a": ev, "b": od}[key]
            if lay == "M4" and (kind, net) in (("nmos", "vss"), ("pmos", "vdd")):
                continue
            pins.setdefault(net, []).append(xx)
            if lay == "M4":
                m4x.append(xx)
    # passives in one row above: each terminal's Metal5 line at an x free of the Metal4 stubs
    used5 = []
    free = lambda xx: all(abs(xx - q) > 0.9 for q in m4x) and all(abs(xx - q) > 1.2 for q in used5)
    xpas, placed = 2.0, []
    for name, kind, w, l, t1, t2, *m in LNTA_PASSIVES:
        m = m[0] if m else 1                     # a capacitor's m units side by side, plates joined
        offs = (1.0, 3.2) if kind == "cmim" else (w / 2, w + 1.4)   # plate tab and landing / both ends
        while not all(free(xpas + o) for o in offs):
            xpas += 0.2
        for o, net in zip(offs, (t2, t1) if kind == "cmim" else (t1, t2)):
            pins.setdefault(net, []).append(xpas + o)
            used5.append(xpas + o)
        placed.append((kind, w, l, xpas, offs, t1, t2, m))
        xpas += (m * (w + 1.2) if kind == "cmim" else w + 3.0) + 1.5
    # channel tracks
    tracks, ends = {}, []
    for net in sorted(pins, key=lambda n: min(pins[n])):
        lo, hi = min(pins[net]) - 0.6, max(pins[net]) + 0.6
        if net == "vss":
            tracks[net] = (yc0 + shields[0], -0.5, x_end)
            continue
        if net in fixed:
            tracks[net] = (yc0 + fixed[net], lo, hi)
            continue
        for t, e in enumerate(ends):
            if e + 0.8 <= lo:
                ends[t] = hi
                break
        else:
            t = len(ends)
            ends.append(hi)
        tracks[net] = (yc0 + y_pack + pitch * t, lo, hi)
    ytr = lambda net: tracks[net][0]
    yc1 = yc0 + y_pack + pitch * (len(ends) - 1) + 0.2
    yGate = yc1 + 0.6
    yNT = yGate + 0.55 + wf_p + 3.1              # n-well tie and vdd rail over the tallest PMOS
    yU = yNT + 2.9
    y0 = lambda kind, wf: yGate + 0.55 + wf if kind == "pmos" else -(wf + 0.55)
    for net, (y, lo, hi) in tracks.items():
        b.hwire("M3", lo, hi, y, 0.4)
        if net in LNTA_PORTS:
            b.label("M3", net, lo + 0.3, y)
    for ys in shields[1:]:
        b.hwire("M3", -0.5, x_end, yc0 + ys, 0.4)
    for ys in shields:                           # vss shields to the substrate tie
        b.via(0.0, yc0 + ys, "M3", "M4")
    b.vwire("M4", 0.0, yPT, yc0 + shields[-1], 0.4)
    b.via(0.0, yPT, "M1", "M4")
    # devices
    runs, last = [], {}                          # PMOS wells; bus ends of the previous part
    for name, kind, w, l, ng, x, ev, g, od, tap, p in todo:
        wf, flip = w / ng, kind == "pmos"
        yd = y0(kind, wf)
        A, B = ((yd + pA[0], yd + pA[1]), (yd + pB[0], yd + pB[1])) if flip else \
            ((yd + nA[0], yd + nA[1]), (yd + nB[0], yd + nB[1]))
        xs, yg = b.mos(kind, w, l, ng, x, yd, A, B, flip=flip)
        xlo, xhi = xs[0] - 0.6, xs[-1 if ng % 2 else -2] + 0.6
        b.rect("M2", xlo - 0.2, A[0], xs[0], A[1])
        b.rect("M2", xs[-1 if ng % 2 else -2], B[0], xhi + 0.2, B[1])
        if p > 0:                                # parts of one device: buses joined
            b.rect("M2", last[name][0], A[0], xs[0], A[1])
            b.rect("M2", last[name][1], B[0], xs[1], B[1])
        last[name] = (xs[-1 if ng % 2 == 0 else -2], xs[-1 if ng % 2 else -2])
        for key, xx, lay in stubs(kind, ng, l, x, ev, od, p):
            if key == "g":
                b.gate_via(xx, yg)
                b.vwire("M2", xx, yg + (0.15 if flip else -0.15), ytr(g), 0.3)
                b.via(xx, ytr(g), "M2", "M3")
                continue
            net, bus = (ev, A) if key == "a" else (od, B)
            yb = (bus[0] + bus[1]) / 2
            b.via(xx, yb, "M2", "M4")
            if (kind, net) == ("nmos", "vss"):
                b.vwire("M4", xx, yPT, yb, 0.4)
                b.via(xx, yPT, "M1", "M4")
            elif (kind, net) == ("pmos", "vdd"):
                b.vwire("M4", xx, yb, yNT, 0.4)
                b.via(xx, yNT, "M1", "M4")
            else:
                b.vwire("M4", xx, yb, ytr(net), 0.4)
                b.via(xx, ytr(net), "M3", "M4")
        if tap:                                  # well tie on the source strip
            ht = min(wf, 2.0)
            b.pcell("ntap1", x - 1.6, yd - ht, w="1u", l="%gu" % ht)
            b.rect("M1", x - 1.0, yd - ht / 2 - 0.15, xs[0], yd - ht / 2 + 0.15)
        if flip:
            x0, x1 = x - (1.6 if tap else 0.0), xs[-1] + 0.15
            if runs and runs[-1][3] == body_of(name) and x0 - runs[-1][1] < 4.0:
                runs[-1] = (runs[-1][0], x1, max(runs[-1][2], yd), runs[-1][3])
            else:
                runs.append((x0, x1, yd, body_of(name)))
    # MC's source bus on to MP's drain bus (xp)
    xmc = [t for t in todo if t[0] == "XMC"][-1]
    xmp = [t for t in todo if t[0] == "XMP"][0]
    yd = y0("pmos", xmc[2] / xmc[4])
    b.rect("M2", xmc[5] + xmc[4] * (xmc[3] + 0.38), yd + pA[0], xmp[5], yd + pA[1])
    for x0, x1, ytop, well in runs:
        if well == "vdd":
            b.pcell("ntap1", x0, yNT - 0.5, w="%gu" % (x1 - x0), l="1u")
            b.rect("NWell", x0 - 0.31, yGate + 0.24, x1 + 0.31, yNT + 0.8)
        else:
            b.rect("NWell", x0 - 0.31, yGate + 0.24, x1 + 0.31, ytop + 0.31)
    b.pcell("ptap1", -0.5, yPT - 0.3, w="%gu" % (x_end + 0.5), l="0.6u")
    b.hwire("M1", 0.0, x_end, yNT, 0.6)          # one vdd rail over every well tie
    b.label("M1", "vss", 1.0, yPT)
    b.label("M1", "vdd", 1.0, yNT)
    # passives: Metal5 lines down to the tracks
    for kind, w, l, xp_, offs, t1, t2, m in placed:
        if kind == "cmim":
            for u in range(m):                   # bottom plates abut; top plates joined on TopMetal1
                cell = b.pcell("cmim", xp_ + u * (w + 1.2), yU + 0.6, w="%gu" % w, l="%gu" % l)
                if u:
                    tb = cell.dbbox_per_layer(ly.layer(126, 0))
                    xu = xp_ + u * (w + 1.2)
                    b.rect("TM1", xu - 1.2 - w + tb.right - 0.1, yU + 0.6 + tb.bottom,
                           xu + tb.left + 0.1, yU + 0.6 + tb.top)
            xb5, xt5 = xp_ + offs[0], xp_ + offs[1]
            b.vwire("M5", xb5, ytr(t2), yU + 1.0, 0.6)        # bottom plate on t2
            b.rect("TM1", xt5 - 0.82, yU - 2.6, xt5 + 0.82, yU + 2.0)
            b.via(xt5, yU - 1.8, "M5", "TM1")
            b.vwire("M5", xt5, ytr(t1), yU - 1.8, 0.6)        # top plate on t1
            b.via(xb5, ytr(t2), "M3", "M5")
            b.via(xt5, ytr(t1), "M3", "M5")
        else:
            b.pcell(kind, xp_, yU + 0.7, w="%gu" % w, l="%gu" % l)
            xc, xr = xp_ + w / 2, xp_ + w + 1.4
            yb, yt = yU + 0.7 - 0.28, yU + 0.7 + l + 0.28
            b.via(xc, yb, "M1", "M5")
            b.vwire("M5", xc, ytr(t1), yb, 0.6)
            b.via(xc, ytr(t1), "M3", "M5")
            b.via(xc, yt, "M1", "M5")
            b.hwire("M5", xc, xr, yt, 0.6)
            b.vwire("M5", xr, ytr(t2), yt, 0.6)
            b.via(xr, ytr(t2), "M3", "M5")
    return b


def body_of(name):
    return next(d[9] for d in LNTA_DEVICES if d[0] == name)

if __name__ == "__main__":
    os.makedirs(OUT, exist_ok=True)
    want = globals().get("cells", "mixer,mixsw,cmarr,lodrv,lnta").split(",")
    for name in ("mixer", "mixsw", "cmarr", "lodrv", "lnta"):
        if name in want and name in globals():
            ly = pya.Layout()
            ly.technology_name = "sg13g2"
            b = globals()[name](ly)
            b.save(os.path.join(OUT, name + ".gds"))
            print("wrote", os.path.join(OUT, name + ".gds"), b.c.dbbox())
