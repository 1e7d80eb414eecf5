# Layout of the chopped OTA core

import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "met2_text": (69, 5), "met3_text": (70, 5),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "lvtn": (125, 44), "boundary": (235, 4),
}

# Pitches and widths in nm
SD = 290          # source/drain diffusion between gates
CUT = 170         # licon and mcon
TAP_W = 410
TAP_GAP = 500     # tap to device diffusion, implants meet halfway
ISLAND_GAP = 500
TRACK = 700       # met2 track pitch under and over a row
TRACK_W = 300
TRUNK = 1000      # met3 trunk pitch in a channel
TRUNK_W = 400
ROW_GAP = 1500
BAND = 800        # met2 line pitch in the band over the columns
RES_PITCH = 1500
TAP_RUN = 27000   # diffusion between taps, for the 15 um latch-up distance

RES_SEGMENT = 100  # longest straight res_high_po segment, um
MIM_GAP = 1600     # between MIM units, as Magic's generator spaces them

# Device table, nets by core name. A row is (model, bulk, islands) or
# ("res", passives). An island is (device, w, l, strips, gates) in um, with
# the diffusion strips and the gates from left to right. A passive is a
# resistor or a MIM capacitor with its two nets third and fourth.
NLVT, PLVT = "nfet_01v8_lvt", "pfet_01v8_lvt"
NETLIST = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "netlist")


def read_sizes(name):
    """Instance parameters by instance name, from one netlist file."""
    sizes = {}
    with open(os.path.join(NETLIST, name)) as deck:
        for line in deck:
            words = line.split("$")[0].split(";")[0].split()
            if words and words[0].lower().startswith("x"):
                sizes[words[0].lower()] = {k: float(v) for k, v in
                                           (w.split("=", 1) for w in words if "=" in w)}
    return sizes


OTA_SIZES = read_sizes("ota.sp")
CMFB_SIZES = read_sizes("cmfb.sp")
CORE_SIZES = read_sizes("ccia_core.sp")


def fingers(first, second, count):
    return [first if i % 2 == 0 else second for i in range(count + 1)]


def device(sizes, name, drain, gate, source, drawn=None, count=None):
    """Count of a netlist device's drawn fingers (default nf) as one island,
    sources outside. LVS merges the fingers, so drawn need not be nf."""
    size = sizes[name]
    nf = int(size.get("nf", 1))
    drawn = drawn or nf
    count = count or drawn
    if drawn != nf and count == drawn:
        print(f"{name}: {drawn} drawn fingers for nf={nf}")
    return (name, size["w"] / drawn, size["l"], fingers(source, drain, count), [gate] * count)


def spread(sizes, name, rows):
    """A device's nf split as evenly as it goes over a number of rows."""
    nf = int(sizes[name].get("nf", 1))
    return [nf // rows + (1 if row < nf % rows else 0) for row in range(rows)]


def resistor(sizes, name, a, b):
    """A res_high_po in an even number of straight segments of at most
    RES_SEGMENT, so both terminals end at the bottom."""
    length = sizes[name]["l"]
    return ("res", name, a, b, length, 2 * -int(-length // (2 * RES_SEGMENT)))


def mim(sizes, name, top, bottom):
    """A cap_mim_m3_1 as a column of its m units, top plate net first."""
    size = sizes[name]
    return ("mim", name, top, bottom, size["w"], size["l"], int(size.get("m", 1)))


# OTA bias
OTA_BIAS = [
    (PLVT, "vdd", [device(OTA_SIZES, "xmpb0", "ib_ota", "ib_ota", "vdd"),
                  device(OTA_SIZES, "xmpb1", "vbn", "ib_ota", "vdd"),
                  device(OTA_SIZES, "xmpb2", "vbnc", "ib_ota", "vdd")]),
    (PLVT, "vdd", [device(OTA_SIZES, "xmpt0", "vbt", "vbt", "vdd"),
                  device(OTA_SIZES, "xmpc0", "vbpc", "vbpc", "vdd")]),
    (NLVT, "vss", [device(OTA_SIZES, "xmnb0", "vbn", "vbn", "vss"),
                  device(OTA_SIZES, "xmnb1", "vbtc", "vbn", "vss"),
                  device(OTA_SIZES, "xmnb2", "vbpc", "vbn", "vss")]),
    (NLVT, "vss", [device(OTA_SIZES, "xmnb3", "vbt", "vbnc", "vbtc"),
                  device(OTA_SIZES, "xmnc0", "vbnc", "vbnc", "vss")]),
]

# Tail in 8 fingers as tall as the pair's instead of 40
OTA_TAIL = [(PLVT, "vdd", [device(OTA_SIZES, "xmpt", "tail", "vbt", "vdd", 8)])]

# Mirrors keep the netlist's finger width, because the models' threshold
# follows the width of one finger and a wider finger changes the ratio.
# Sinks split over rows.
OTA_FOLD = [(NLVT, "vss", [device(OTA_SIZES, "xmn1", "foldn", "vbn", "vss", count=n),
                          device(OTA_SIZES, "xmn2", "foldp", "vbn", "vss", count=n)])
            for n in spread(OTA_SIZES, "xmn1", 3)]
OTA_FOLD += [(NLVT, "vss", [device(OTA_SIZES, "xmn3", "foldn", "cmi", "vss", count=n),
                           device(OTA_SIZES, "xmn4", "foldp", "cmi", "vss", count=n)])
             for n in spread(OTA_SIZES, "xmn3", 2)]

# Cascodes and output sources
OTA_OUT = [
    (NLVT, "vss", [device(OTA_SIZES, "xmn5", "oan", "vbnc", "foldn"),
                  device(OTA_SIZES, "xmn6", "oap", "vbnc", "foldp")]),
    (PLVT, "vdd", [device(OTA_SIZES, "xmp5", "oan", "vbpc", "srcn"),
                  device(OTA_SIZES, "xmp6", "oap", "vbpc", "srcp")]),
    (PLVT, "vdd", [device(OTA_SIZES, "xmp3", "srcn", "ib_ota", "vdd")]),
    (PLVT, "vdd", [device(OTA_SIZES, "xmp4", "srcp", "ib_ota", "vdd")]),
]

# CMFB, whose vbt is named cmbt to keep it apart from the OTA's. The tails and
# their diode are one finger each instead of 4, alike, so their ratio holds.
# The tails sit under the passives so that gc, a high-impedance node, runs
# only from the xmnc gate up to xrg and the top plate of xcg.
CMFB_TAIL_ORDER = ["vss", "cmo", "refd", "cmbt", "sa1", "sa2", "sb1", "sb2", "gc"]
CMFB = [
    (NLVT, "vss", [device(CMFB_SIZES, "xmnc", "cmo", "gc", "vss"),
                  device(CMFB_SIZES, "xmnd", "refd", "refd", "vss"),
                  device(CMFB_SIZES, "xmni0", "cmbt", "cmbt", "vss", 1),
                  device(CMFB_SIZES, "xmta1", "sa1", "cmbt", "vss", 1),
                  device(CMFB_SIZES, "xmta2", "sa2", "cmbt", "vss", 1),
                  device(CMFB_SIZES, "xmtb1", "sb1", "cmbt", "vss", 1),
                  device(CMFB_SIZES, "xmtb2", "sb2", "cmbt", "vss", 1)], CMFB_TAIL_ORDER),
    ("res", [mim(CMFB_SIZES, "xcg", "gc", "cmo"), resistor(CMFB_SIZES, "xrg", "gc", "refd"),
             resistor(CMFB_SIZES, "xra", "sa1", "sa2"), resistor(CMFB_SIZES, "xrb", "sb1", "sb2")]),
    (NLVT, "vss", [device(CMFB_SIZES, "xma1", "sense", "oap", "sa1"),
                  device(CMFB_SIZES, "xma2", "ref", "vcm", "sa2"),
                  device(CMFB_SIZES, "xmb1", "sense", "oan", "sb1"),
                  device(CMFB_SIZES, "xmb2", "ref", "vcm", "sb2")]),
    (PLVT, "vdd", [device(CMFB_SIZES, "xmpi0", "ib_cmfb", "ib_cmfb", "vdd"),
                  device(CMFB_SIZES, "xmpi1", "cmbt", "ib_cmfb", "vdd"),
                  device(CMFB_SIZES, "xmpc", "cmo", "sense", "vdd"),
                  device(CMFB_SIZES, "xmpa", "sense", "sense", "vdd"),
                  device(CMFB_SIZES, "xmpb", "ref", "ref", "vdd"),
                  device(CMFB_SIZES, "xmpd", "refd", "ref", "vdd")]),
]
CMFB_INNER = ["gc"]

# Choppers and the core nets on ip in op on, sizes from their instances
CHOPPERS = [(name, CORE_SIZES[name]["wn"], CORE_SIZES[name]["wp"], CORE_SIZES[name]["l"], nets)
            for name, nets in (("xchin", ["inp", "inn", "ap", "an"]),
                               ("xchhp", ["hpp", "hpn", "cp", "cn"]),
                               ("xchfb", ["outn", "outp", "fbp", "fbn"]),
                               ("xchout", ["oap", "oan", "outp", "outn"]))]
PHASES = ["p1", "p1b", "p2", "p2b"]

# Phase lines of each side of the core, the input side left of the OTA
SIDES = {"xchin": "in", "xchhp": "in", "xchout": "out", "xchfb": "out"}
PHASE_PORTS = [f"{phase}_{side}" for side in ("in", "out") for phase in PHASES]

PORTS = ("inp inn ap an gp gn outp outn fbp fbn hpp hpn cp cn cmo cmi vcm ib_ota "
         "ib_cmfb").split() + PHASE_PORTS + ["vdd", "vss"]


def nm(value):
    return int(round(value * 1000))


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cuts(self, layer, x, y1, y2, size, space):
        """A column of square cuts centred on x within y1..y2."""
        count = max(1, (y2 - y1 + space) // (size + space))
        start = y1 + ((y2 - y1) - (count * size + (count - 1) * space)) // 2
        start -= start % 5
        for i in range(count):
            y = start + i * (size + space)
            self.box(layer, x - size // 2, y, x + size // 2, y + size)

    def via1(self, x, y):
        self.box("via1", x - 75, y - 75, x + 75, y + 75)

    def via2(self, x, y):
        self.box("via2", x - 100, y - 100, x + 100, y + 100)

    def text(self, layer, name, x, y):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Text(name, db.Trans(x, y)))


# Drawing functions

def mos_row(canvas, x, y, kind, bulk, islands, order=None):
    """One row of MOS islands over a shared tap, with met2 tracks below
    (source, drain, bulk) and above (gates). Returns the tracks and the
    row's extent."""
    sd_nets, gate_nets = [bulk], []
    for _, _, _, strips, gates in islands:
        sd_nets += [n for n in strips if n not in sd_nets]
        gate_nets += [n for n in gates if n not in gate_nets]
    if order:
        sd_nets = sorted(sd_nets, key=lambda n: order.index(n) if n in order else -1)
        gate_nets = sorted(gate_nets, key=lambda n: order.index(n) if n in order else -1)
    sd_y = {n: y + 500 + i * TRACK for i, n in enumerate(sd_nets)}
    y_diff = y + 500 + (len(sd_nets) - 1) * TRACK + 800
    w_max = max(nm(w) for _, w, _, _, _ in islands)
    gate_y = {n: y_diff + w_max + 900 + i * TRACK for i, n in enumerate(gate_nets)}
    top = y_diff + w_max + 900 + (len(gate_nets) - 1) * TRACK + 500

    # Tap both ends and wherever a run of islands grows too wide
    tap_h = max(w_max, 500)
    implant, tap_implant = ("nsdm", "psdm") if kind.startswith("n") else ("psdm", "nsdm")

    def tap(x_tap):
        contact_strip(canvas, x_tap + TAP_W // 2, y_diff, y_diff + tap_h, sd_y[bulk], margin=120)
        canvas.box("tap", x_tap, y_diff, x_tap + TAP_W, y_diff + tap_h)
        canvas.box(tap_implant, x_tap - TAP_GAP // 2, y_diff - 125, x_tap + TAP_W + TAP_GAP // 2, y_diff + tap_h + 125)
        return x_tap + TAP_W + TAP_GAP

    x_island = tap(x)
    run = 0
    gate_pads = []
    reach = {}
    for _, w, l, strips, gates in split_islands(islands):
        w, l = nm(w), nm(l)
        width = SD + len(gates) * (l + SD)
        if run and run + width > TAP_RUN:
            x_island = tap(x_island - ISLAND_GAP + TAP_GAP)
            run = 0
        run += width + ISLAND_GAP
        for i, net in enumerate(strips):
            xc = x_island + SD // 2 + i * (l + SD)
            contact_strip(canvas, xc, y_diff, y_diff + w, sd_y[net])
            reach[net] = xc
        for i, net in enumerate(gates):
            x_poly = x_island + SD + i * (l + SD)
            canvas.box("poly", x_poly, y_diff - 130, x_poly + l, gate_y[net] + 185)
            gate_pads.append((x_poly + l // 2, gate_y[net]))
            reach[net] = x_poly + l // 2
        x_end = x_island + width
        canvas.box("diff", x_island, y_diff, x_end, y_diff + w)
        if kind.endswith("_lvt"):
            canvas.box("lvtn", x_island + SD - 180, y_diff - 180, x_end - SD + 180, y_diff + w + 180)
        canvas.box(implant, x_island - TAP_GAP // 2, y_diff - 125, x_end + TAP_GAP // 2, y_diff + w_max + 125)
        x_island = x_end + ISLAND_GAP
    x_end = tap(x_island - ISLAND_GAP + TAP_GAP) - TAP_GAP
    if kind.startswith("p"):
        canvas.box("nwell", x - 300, y_diff - 300, x_end + 300, y_diff + tap_h + 300)

    # Contact each gate at its track
    for xc, yc in gate_pads:
        canvas.box("licon", xc - 85, yc - 85, xc + 85, yc + 85)
        canvas.box("li", xc - 115, yc - 165, xc + 115, yc + 165)
        canvas.box("mcon", xc - 85, yc - 85, xc + 85, yc + 85)
        canvas.box("met1", xc - 160, yc - 160, xc + 160, yc + 160)
        canvas.via1(xc, yc)
    if gate_pads:
        canvas.box("npc", x + TAP_W + TAP_GAP, min(gate_y.values()) - 300, x_end, max(gate_y.values()) + 300)

    tracks = list(sd_y.items()) + list(gate_y.items())
    return tracks, x_end + 200, top, reach


def split_islands(islands):
    """Islands wider than a tap run are cut into parallel pieces."""
    for name, w, l, strips, gates in islands:
        per = max(1, int((TAP_RUN / 1000 - SD / 1000) // (l + SD / 1000)))
        for start in range(0, len(gates), per):
            yield name, w, l, strips[start:start + per + 1], gates[start:start + per]


def contact_strip(canvas, xc, y1, y2, y_track, margin=80):
    """Licons, li1, mcons and a met1 strip down to the net's track."""
    canvas.cuts("licon", xc, y1 + margin, y2 - margin, CUT, 170)
    canvas.box("li", xc - 85, y1, xc + 85, y2)
    canvas.cuts("mcon", xc, y1 + 80, y2 - 80, CUT, 190)
    canvas.box("met1", xc - 130, y_track - 160, xc + 130, y2)
    canvas.via1(xc, y_track)


def res_row(canvas, x, y, passives):
    """Passives left to right over their tracks. A res_high_po of 0.35 um is
    drawn as straight segments in series, joined by met1 at alternate ends,
    both terminals at the bottom."""
    nets = list(dict.fromkeys(n for item in passives for n in item[2:4]))
    track_y = {n: y + 500 + i * TRACK for i, n in enumerate(nets)}
    y_tracks = y + 500 + (len(nets) - 1) * TRACK
    y_body = y_tracks + 3500
    x_res = x + 1000
    top = y_body
    reach = {}
    for item in passives:
        if item[0] == "mim":
            x_right, y_top = mim_column(canvas, x_res - 500, y_tracks + 3000, item, track_y, reach)
            top = max(top, y_top + 1500)
            x_res = x_right + 2000
            continue
        _, _, a, b, length, segments = item
        body = nm(length / segments)
        top = max(top, y_body + body + 3500)
        centres = [x_res + i * RES_PITCH for i in range(segments)]
        for cx in centres:
            canvas.box("poly", cx - 175, y_body - 2080, cx + 175, y_body + body + 2080)
            canvas.box("polyres", cx - 175, y_body, cx + 175, y_body + body)
            canvas.box("npc", cx - 270, y_body - 2175, cx + 270, y_body + body + 2175)
            for end, sign in ((y_body, -1), (y_body + body, 1)):
                head = sorted((end, end + sign * 2000))
                canvas.box("licon", cx - 95, head[0], cx + 95, head[1])
                canvas.box("li", cx - 175, head[0] - 80, cx + 175, head[1] + 80)
                canvas.cuts("mcon", cx, head[0] + 10, head[1] - 10, CUT, 190)
                canvas.box("met1", cx - 125, head[0] - 55, cx + 125, head[1] + 55)
        canvas.box("rpm", centres[0] - 635, y_body - 2280, centres[-1] + 635, y_body + body + 2280)
        canvas.box("psdm", centres[0] - 950, y_body - 2855, centres[-1] + 950, y_body + body + 2855)

        # Join the segments, then take both terminals down to their tracks
        for i in range(segments - 1):
            y_joint = y_body + body if i % 2 == 0 else y_body - 2055
            canvas.box("met1", centres[i] - 125, y_joint, centres[i + 1] + 125, y_joint + 2055)
        for cx, net in ((centres[0], a), (centres[-1], b)):
            canvas.box("met1", cx - 130, track_y[net] - 160, cx + 130, y_body - 2000)
            canvas.via1(cx, track_y[net])
            reach[net] = max(reach.get(net, cx), cx)
        x_res = centres[-1] + 3000
    return list(track_y.items()), x_res - 3000 + 400, top, reach


def mim_column(canvas, x, y, item, track_y, reach):
    """A cap_mim_m3_1's units stacked upwards on one met3 bottom plate with
    its corner at (x, y), top plates joined on met4. The bottom plate drops
    to its track on the left, the top plate through via3 on the right."""
    _, _, top_net, bottom_net, w, l, units = item
    w, l = nm(w), nm(l)
    x_cap = x + 200
    y_caps = [y + 200 + k * (l + MIM_GAP) for k in range(units)]
    canvas.box("met3", x, y, x_cap + w + 200, y_caps[-1] + l + 200)
    for k, y_cap in enumerate(y_caps):
        canvas.box("capm", x_cap, y_cap, x_cap + w, y_cap + l)
        canvas.box("met4", x_cap + 195, y_cap + 195, x_cap + w - 195, y_cap + l - 195)
        for i in range(x_cap + 405, x_cap + w - 404, 400):
            for j in range(y_cap + 405, y_cap + l - 404, 400):
                canvas.box("via3", i, j, i + 200, j + 200)
        if k:
            canvas.box("met4", x_cap + w // 2 - 1000, y_caps[k - 1] + l - 195, x_cap + w // 2 + 1000, y_cap + 195)

    # Bottom plate straight down to its track
    x_bottom = x + 400
    canvas.box("met3", x, track_y[bottom_net] - 250, x + 800, y)
    canvas.via2(x_bottom, track_y[bottom_net])
    reach[bottom_net] = max(reach.get(bottom_net, x_bottom), x_bottom)

    # Top plate down on met4, to met3 1.5 um clear of the bottom plate
    x_top = x_cap + w - 195 - 500
    canvas.box("met4", x_top - 500, y - 2300, x_top + 500, y_caps[0] + 1195)
    canvas.box("via3", x_top - 100, y - 2000, x_top + 100, y - 1800)
    canvas.box("met3", x_top - 500, track_y[top_net] - 250, x_top + 500, y - 1500)
    canvas.via2(x_top, track_y[top_net])
    reach[top_net] = max(reach.get(top_net, x_top), x_top)
    return x_cap + w + 200, y_caps[-1] + l + 200


def column(canvas, x, y, rows, order=None, matched=(), inner=()):
    """Rows stacked upwards, right of a channel of met3 trunks, one per net.
    Each pair of matched nets gets tracks and trunks of equal length. Inner
    nets get the trunks next to the rows and tracks that end at their last
    contact."""
    nets = []
    for row in rows:
        if row[0] == "res":
            names = [n for r in row[1] for n in r[2:4]]
        else:
            names = [row[1]] + [n for i in row[2] for n in i[3] + i[4]]
        nets += [n for n in dict.fromkeys(names) if n not in nets]
    if order:
        nets.sort(key=lambda n: order.index(n) if n in order else len(order))
    nets.sort(key=lambda n: n in inner)
    trunk_x = {n: x + 500 + i * TRUNK for i, n in enumerate(nets)}
    x_rows = x + len(nets) * TRUNK + 1000
    start_x = {n: min(trunk_x[m] for m in pair) for pair in matched for n in pair}
    reach = {}
    y_row, x_max = y, x_rows
    for row in rows:
        if row[0] == "res":
            tracks, x_end, top, last = res_row(canvas, x_rows, y_row, row[1])
        else:
            tracks, x_end, top, last = mos_row(canvas, x_rows, y_row, *row[:3], row[3] if len(row) > 3 else order)
        for net, yt in tracks:
            xt = trunk_x[net]
            x_track = last[net] + 400 if net in inner else x_end
            canvas.box("met2", start_x.get(net, xt) - 300, yt - TRACK_W // 2, x_track, yt + TRACK_W // 2)
            canvas.via2(xt, yt)
            low, high = reach.get(net, (yt, yt))
            reach[net] = (min(low, yt), max(high, yt))
        y_row, x_max = top + ROW_GAP, max(x_max, x_end)
    for pair in matched:
        low, high = min(reach[n][0] for n in pair), max(reach[n][1] for n in pair)
        for net in pair:
            reach[net] = (low, high)
    trunks = {}
    for net, (low, high) in reach.items():
        xt = trunk_x[net]
        canvas.box("met3", xt - TRUNK_W // 2, low - 300, xt + TRUNK_W // 2, high + 300)
        trunks[net] = [xt, low - 300, high + 300]
    return trunks, x_max, y_row - ROW_GAP


def pair_rows():
    """ABBA over BAAB of two-finger units, a dummy at each end of a row.
    Track orders swap between the rows so A and B see equal wiring."""
    size = OTA_SIZES["xmp1"]
    assert size["nf"] == 8 and OTA_SIZES["xmp2"] == size, "the pair array holds 8 equal fingers a side"
    w, l = size["w"] / size["nf"], size["l"]
    nets = {"A": ("foldn", "gp"), "B": ("foldp", "gn")}
    rows = []
    for pattern, order in (("ABBA", ["tail", "foldn", "foldp", "gp", "gn"]),
                           ("BAAB", ["tail", "foldp", "foldn", "gn", "gp"])):
        strips, gates = ["tail", "tail"], ["tail"]
        for unit in pattern:
            drain, gate = nets[unit]
            strips += [drain, "tail"]
            gates += [gate, gate]
        strips.append("tail")
        gates.append("tail")
        rows.append((PLVT, "tail", [("xmp12", w, l, strips, gates)], order))
    return rows


def chopper_cell(layout, name, wn, wp, l):
    """Both phases' transmission gates, each main device in one finger and
    each half-size dummy beside it, NMOS row under PMOS row."""
    cell = layout.create_cell(name)
    gates = [("ip", "op", "p1", "p1b"), ("in", "on", "p1", "p1b"),
             ("ip", "on", "p2", "p2b"), ("in", "op", "p2", "p2b")]
    n_islands, p_islands = [], []
    for a, b, on, off in gates:
        n_islands += [("dummy", wn / 2, l, [a, a], [off]),
                      ("main", wn, l, [a, b], [on]),
                      ("dummy", wn / 2, l, [b, b], [off])]
        p_islands += [("dummy", wp / 2, l, [a, a], [on]),
                      ("main", wp, l, [a, b], [off]),
                      ("dummy", wp / 2, l, [b, b], [on])]
    order = ["vss", "vdd", "ip", "in", "op", "on"] + PHASES
    rows = [(NLVT, "vss", n_islands), (PLVT, "vdd", p_islands)]
    trunks, width, height = column(Canvas(layout, cell), 0, 0, [r + (order,) for r in rows], order)
    return cell, trunks, width, height


PAIR = pair_rows()
XCHIN, XCHHP, XCHFB, XCHOUT = CHOPPERS
FLOORPLAN = [XCHIN, XCHHP, OTA_TAIL + OTA_BIAS, PAIR, OTA_FOLD + OTA_OUT, CMFB, XCHOUT, XCHFB]


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ccia_core")
    canvas = Canvas(layout, top)
    trunks = {}   # net -> list of [x, y_low, y_high]

    def keep(found, dx=0, dy=0, rename=None):
        for net, (xt, low, high) in found.items():
            net = rename.get(net, net) if rename else net
            trunks.setdefault(net, []).append([xt + dx, low + dy, high + dy])

    # Place the columns left to right over the phase bus, capacitor side on the left
    bus_y = 0
    vss_line_y = bus_y + len(PHASES) * 1000 + 500
    y0 = vss_line_y + 3000
    x = 0
    chopper_phase_trunks = []
    for entry in FLOORPLAN:
        if entry in CHOPPERS:
            name, wn, wp, l, nets = entry
            cell, found, width, _ = chopper_cell(layout, f"chopper_{name[3:]}", wn, wp, l)
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y0)))
            for phase in PHASES:
                xt, low, _ = found.pop(phase)
                chopper_phase_trunks.append((f"{phase}_{SIDES[name]}", xt + x, low + y0))
            keep(found, x, y0, dict(zip(["ip", "in", "op", "on"], nets)))
            width += x
        else:
            matched = [("foldn", "foldp"), ("gp", "gn")] if entry is PAIR else ()
            inner = CMFB_INNER if entry is CMFB else ()
            found, width, _ = column(canvas, x, y0, entry, matched=matched, inner=inner)
            keep(found)
        x = width + 3000

    # Run each side's phase bus on met3 under its columns, a vss line between the buses and the rest
    x_bus_end = max(xt for _, xt, _ in chopper_phase_trunks) + 1000
    x_bus_start = min(xt for _, xt, _ in chopper_phase_trunks) - 1000
    for i, line in enumerate(PHASE_PORTS):
        yb = bus_y + (i % len(PHASES)) * 1000
        x_line = [xt for name, xt, _ in chopper_phase_trunks if name == line]
        x_start, x_end = min(x_line) - 1000, max(x_line) + 1000
        canvas.box("met3", x_start, yb - 250, x_end, yb + 250)
        canvas.text("met3_text", line, x_start + 200, yb)
        for name, xt, low in chopper_phase_trunks:
            if name == line:
                canvas.box("met3", xt - 200, y0 - 1000, xt + 200, low + 300)
                canvas.via2(xt, y0 - 800)
                canvas.box("met2", xt - 150, yb - 200, xt + 150, y0 - 600)
                canvas.via2(xt, yb)
    canvas.box("met3", x_bus_start, vss_line_y - 500, x_bus_end, vss_line_y + 500)
    for xt, low, _ in trunks["vss"]:
        if x_bus_start < xt < x_bus_end:
            canvas.box("met3", xt - 200, vss_line_y, xt + 200, low + 300)

    # Join every net with more than one trunk by a met2 line in a band over the columns
    y_band = max(high for runs in trunks.values() for _, _, high in runs) + 2000
    shared = [n for n, runs in trunks.items() if len(runs) > 1]
    for i, net in enumerate(sorted(shared)):
        yl = y_band + i * BAND
        runs = trunks[net]
        canvas.box("met2", min(r[0] for r in runs) - 300, yl - 200, max(r[0] for r in runs) + 300, yl + 200)
        for run in runs:
            canvas.box("met3", run[0] - 200, run[2] - 300, run[0] + 200, yl + 300)
            canvas.via2(run[0], yl)
            run[2] = yl + 300
        if net in PORTS:
            canvas.text("met2_text", net, min(r[0] for r in runs), yl)

    # Label each port that has a single trunk at its top
    for net in PORTS:
        if net in PHASE_PORTS or net in shared:
            continue
        xt, _, high = trunks[net][0]
        canvas.box("met3", xt - 200, high - 600, xt + 200, high)
        canvas.text("met3_text", net, xt, high - 300)

    bbox = top.bbox()
    canvas.box("boundary", bbox.left, bbox.bottom, bbox.right, bbox.top)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    print(f"ccia_core: {bbox.width() / 1000:.1f} x {bbox.height() / 1000:.1f} um written to {path}")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ccia_core.gds")
