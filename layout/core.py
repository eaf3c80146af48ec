"""Layout of the Heiquad core: hq_ota, hq_ota_eq, hq_cmfb_lp, hq_cmfb_bp and hq_cint."""

import argparse
import pathlib

import gdstk

# LAYERS
# (layer, datatype) of the kit; a port's text goes on the metal's pin datatype 25
LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "nsd": (7, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "psd": (14, 0),
    "via1": (19, 0),
    "salblock": (28, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "mim": (36, 0),
    "substrate": (40, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "extblock": (111, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "polyres": (128, 0),
    "vmim": (129, 0),
    "prboundary": (189, 0),
}
PIN_DATATYPE = 25

# RULES
# minimum sizes in um, named after the kit's rules
RULES = {
    "Act_b": 0.21,  # Activ space
    "Gat_c": 0.18,  # GatPoly past Activ
    "Cnt_a": 0.16,  # Cont size
    "Cnt_b": 0.18,  # Cont space
    "Cnt_c": 0.07,  # Activ around Cont
    "Cnt_d": 0.07,  # GatPoly around Cont
    "Cnt_f": 0.11,  # Cont on Activ to gate
    "pSD_c": 0.18,  # pSD around p+ Activ
    "pSD_c1": 0.03,  # pSD around a substrate tie
    "pSD_i": 0.3,  # pSD past a PMOS's Activ along its gates
    "NW_c": 0.31,  # NWell around p+ Activ
    "NW_e": 0.24,  # NWell around a well tie
    "M1_c1": 0.05,  # Metal1 end past Cont
    "V1_a": 0.19,  # Via1 size, and Via2's (Vn_a)
    "V1_b": 0.22,  # Via1 space, and Via2's (Vn_b)
    "V1_c1": 0.05,  # metal end past a via
    "Mn_a": 0.2,  # Metal2 and Metal3 width
    "Mn_b": 0.21,  # Metal2 and Metal3 space
    "Mn_d": 0.144,  # Metal2 and Metal3 area
    "Sal_c": 0.2,  # SalBlock past an rppd body
    "Rppd_b": 0.18,  # pSD and EXTBlock past an rppd
    "Rppd_c": 0.2,  # rppd contact to SalBlock
    "TV1_a": 0.42,  # TopVia1 size, and Vmim's
    "TV1_b": 0.42,  # TopVia1 space
    "TV1_d": 0.42,  # TopMetal1 around TopVia1 (Metal5 needs 0.1)
    "MIM_c": 0.6,  # Metal5 around MIM
    "MIM_d": 0.36,  # MIM around Vmim
}

GRID = 0.005


def snap(x):
    """x on the 5 nm grid, because the DRC runs skip the off-grid check."""
    return round(round(x / GRID) * GRID, 3)


# DEVICES

def shape(cell, layer, x0, y0, x1, y1):
    """Rectangle on a kit layer, corners snapped to the grid."""
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype))


def cut_array(cell, layer, x0, y0, x1, y1, size, space):
    """Square cuts filling a box on the rule pitch, centred; returns the cuts' outline."""
    pitch = size + space
    nx = max(1, int((x1 - x0 + space) / pitch + 1e-6))
    ny = max(1, int((y1 - y0 + space) / pitch + 1e-6))
    left = snap((x0 + x1 - nx * pitch + space) / 2)
    bottom = snap((y0 + y1 - ny * pitch + space) / 2)
    for i in range(nx):
        for j in range(ny):
            shape(cell, layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)
    return (left, bottom, snap(left + nx * pitch - space), snap(bottom + ny * pitch - space))


def label(cell, layer, text, x, y):
    """Port text on a metal's pin datatype, over its drawn shape."""
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYERS[layer][0], texttype=PIN_DATATYPE))


def via(cell, x, y, bottom="metal1", top="metal2", nx=1, ny=1, grow=None):
    """Via stack between two of Metal1 to Metal3, nx by ny cuts centred at (x, y); returns the pads' box."""
    # pads centred on every level
    # grow "x" or "y" stretches every pad to its minimum area, for a pad with no wire on it
    metals = ["metal1", "metal2", "metal3"]
    cuts = {"metal1": "via1", "metal2": "via2"}
    size, space, endcap = RULES["V1_a"], RULES["V1_b"], RULES["V1_c1"]
    x0 = snap(x - (nx * size + (nx - 1) * space) / 2)
    y0 = snap(y - (ny * size + (ny - 1) * space) / 2)
    x1 = snap(x0 + nx * size + (nx - 1) * space)
    y1 = snap(y0 + ny * size + (ny - 1) * space)
    pad = [x0 - endcap, y0 - endcap, x1 + endcap, y1 + endcap]
    width, height = pad[2] - pad[0], pad[3] - pad[1]
    if grow == "x" and width * height < RULES["Mn_d"]:
        stretch = snap((RULES["Mn_d"] / height - width) / 2 + GRID)
        pad[0], pad[2] = pad[0] - stretch, pad[2] + stretch
    elif grow == "y" and width * height < RULES["Mn_d"]:
        stretch = snap((RULES["Mn_d"] / width - height) / 2 + GRID)
        pad[1], pad[3] = pad[1] - stretch, pad[3] + stretch
    levels = metals[metals.index(bottom):metals.index(top) + 1]
    for metal in levels:
        shape(cell, metal, *pad)
    for metal in levels[:-1]:
        cut_array(cell, cuts[metal], x0, y0, x1, y1, size, space)
    return tuple(snap(value) for value in pad)


def mos_pitch(l):
    """Column pitch of mos() for gate length l."""
    return snap(RULES["Cnt_a"] + 2 * RULES["Cnt_f"] + l)


def mos_width(l, ng):
    """Activ length of mos() along x."""
    return snap(2 * RULES["Cnt_c"] + RULES["Cnt_a"] + ng * mos_pitch(l))


def mos(cell, x, y, w, l, ng, kind="nmos", gate="top"):
    """sg13_lv NMOS or PMOS as the kit's PCell draws it, Activ's lower left at (x, y), gates joined on contacted poly bars."""
    # S leftmost, then alternating
    finger = snap(w / ng)
    cont, space, inside = RULES["Cnt_a"], RULES["Cnt_b"], RULES["Cnt_c"]
    pitch = mos_pitch(l)
    columns = [snap(x + inside + cont / 2 + i * pitch) for i in range(ng + 1)]
    x1 = snap(x + mos_width(l, ng))
    y1 = snap(y + finger)
    shape(cell, "activ", x, y, x1, y1)

    # contact columns, as many as fit at the rule pitch, centred
    count = int((finger - 2 * inside + space) / (cont + space) + 1e-6)
    first = snap(y + inside + (finger - 2 * inside - count * cont - (count - 1) * space) / 2)
    last = snap(first + (count - 1) * (cont + space))
    metal = (min(first - RULES["M1_c1"], y), max(last + cont + RULES["M1_c1"], y1))
    for xc in columns:
        for j in range(count):
            yc = first + j * (cont + space)
            shape(cell, "cont", xc - cont / 2, yc, xc + cont / 2, yc + cont)
        shape(cell, "metal1", xc - cont / 2, metal[0], xc + cont / 2, metal[1])

    gates = []
    for i in range(ng):
        gx = snap(columns[i] + cont / 2 + RULES["Cnt_f"])
        gates.append((gx, snap(gx + l)))
        shape(cell, "gatpoly", gx, y - RULES["Gat_c"], gx + l, y1 + RULES["Gat_c"])

    # gate bars
    bar = snap(cont + 2 * RULES["Cnt_d"])
    bar_left = gates[0][0]
    bar_right = max(gates[-1][1], bar_left + bar)
    sides = ("top", "bottom") if gate == "both" else (gate,) if gate else ()
    bars = {}
    for side in sides:
        b0 = y1 + RULES["Gat_c"] if side == "top" else y - RULES["Gat_c"] - bar
        shape(cell, "gatpoly", bar_left, b0, bar_right, b0 + bar)
        cuts = cut_array(cell, "cont", bar_left + RULES["Cnt_d"], b0 + RULES["Cnt_d"],
                         bar_right - RULES["Cnt_d"], b0 + bar - RULES["Cnt_d"], cont, space)
        bars[side] = (min(bar_left, cuts[0] - RULES["M1_c1"]), cuts[1], max(bar_right, cuts[2] + RULES["M1_c1"]), cuts[3])
        shape(cell, "metal1", *bars[side])

    # p+ implant over the gate bars too, and the well
    if kind == "pmos":
        reach = RULES["Gat_c"] + bar + RULES["pSD_c"]
        low = y - (reach if "bottom" in sides else RULES["pSD_i"])
        high = y1 + (reach if "top" in sides else RULES["pSD_i"])
        shape(cell, "psd", x - RULES["pSD_c"], low, x1 + RULES["pSD_c"], high)
        shape(cell, "nwell", x - RULES["NW_c"], min(low, y - RULES["NW_c"]), x1 + RULES["NW_c"], max(high, y1 + RULES["NW_c"]))
    return {"columns": columns, "gates": gates, "bars": bars, "box": (x, y, x1, y1), "metal": metal}


def tap(cell, x0, y0, x1, y1, kind="ptap"):
    """Substrate tie (ptap) or well tie (ntap) on a box of Activ, contacted to Metal1 along its length; returns the Metal1 box."""
    # pin on the Metal1 box
    shape(cell, "activ", x0, y0, x1, y1)
    inside = RULES["Cnt_c"]
    cuts = cut_array(cell, "cont", x0 + inside, y0 + inside, x1 - inside, y1 - inside, RULES["Cnt_a"], RULES["Cnt_b"])
    if x1 - x0 >= y1 - y0:
        metal = (cuts[0] - RULES["M1_c1"], cuts[1], cuts[2] + RULES["M1_c1"], cuts[3])
    else:
        metal = (cuts[0], cuts[1] - RULES["M1_c1"], cuts[2], cuts[3] + RULES["M1_c1"])
    shape(cell, "metal1", *metal)
    if kind == "ptap":
        shape(cell, "psd", x0 - RULES["pSD_c1"], y0 - RULES["pSD_c1"], x1 + RULES["pSD_c1"], y1 + RULES["pSD_c1"])
        shape(cell, "substrate", x0, y0, x1, y1)
    else:
        shape(cell, "nwell", x0 - RULES["NW_e"], y0 - RULES["NW_e"], x1 + RULES["NW_e"], y1 + RULES["NW_e"])
    return metal


def rppd(cell, x, y, w, l):
    """rppd poly resistor along y, body's lower left at (x, y); returns the Metal1 boxes of its bottom and top heads."""
    # pins on both heads
    cont = RULES["Cnt_a"]
    head = snap(RULES["Rppd_c"] + cont + RULES["Cnt_d"])
    shape(cell, "gatpoly", x, y - head, x + w, y + l + head)
    shape(cell, "polyres", x, y, x + w, y + l)
    shape(cell, "salblock", x - RULES["Sal_c"], y, x + w + RULES["Sal_c"], y + l)
    for layer in ("psd", "extblock"):
        shape(cell, layer, x - RULES["Rppd_b"], y - head - RULES["Rppd_b"], x + w + RULES["Rppd_b"], y + l + head + RULES["Rppd_b"])

    # contact bars exactly Rppd_c from the salicide block (a minimum and a maximum)
    heads = []
    for yc in (y - RULES["Rppd_c"] - cont, y + l + RULES["Rppd_c"]):
        shape(cell, "cont", x + RULES["Cnt_d"], yc, x + w - RULES["Cnt_d"], yc + cont)
        box = (snap(x + RULES["Cnt_d"] - RULES["M1_c1"]), snap(yc - RULES["Cnt_d"]),
               snap(x + w - RULES["Cnt_d"] + RULES["M1_c1"]), snap(yc + cont + RULES["Cnt_d"]))
        shape(cell, "metal1", *box)
        heads.append(box)
    return heads


# HQ_OTA AND HQ_OTA_EQ

FLOOR = {
    "strap": 0.3,  # channel strap width
    "strap_space": 0.5,  # wider than Mn_b, for less coupling between the two nets
    "row_space": 0.5,  # between a row's bars and a channel
    "tie": 0.78,  # tie row width, as the kit's ptap1
    "tie_space": 0.7,  # tie to a PMOS strip, past its pSD
    "edge": 2.0,  # side ties to the strips
    "island_space": 0.4,
    "bar_space": 0.3,  # between facing gate bars, so that their pSD overlaps
    "tie_gap": 0.4,  # between a side tie and a row tie, past pSD.b
    "well_space": 1.0,  # channel to the well ties
    "riser_space": 0.6,  # fixed-load riser to a CM-load drain
    "riser_start": 0.5,  # riser's via above the fixed-load Activ edge
    "resistor_space": 3.0,
    "piece_space": 1.0,
}


def finger_groups(count):
    """Letters and finger counts of the groups in an ABBA row of two devices of count fingers each."""
    # an end finger, then pairs around a shared drain, then the other end finger
    letters = ["ABBA"[i % 4] for i in range(2 * count)]
    starts = [(0, 1)] + [(i, 2) for i in range(1, 2 * count - 1, 2)] + [(2 * count - 1, 1)]
    return [(letters[first], fingers) for first, fingers in starts]


def channel(y):
    """Centres of a channel's three Metal3 straps from y up (near net, far net, near net again)."""
    # Risers from below land on near or far and risers from above on far or again, so two risers
    # of different nets never run over the same stretch between straps.
    height, space = FLOOR["strap"], FLOOR["strap_space"]
    centres = [snap(y + i * (height + space) + height / 2) for i in range(3)]
    return {"near": centres[0], "far": centres[1], "again": centres[2], "top": snap(y + 3 * height + 2 * space)}


def straps(cell, channels, x, landed):
    """Each strap of the channels from x to the last riser that lands on it."""
    pad = (RULES["V1_a"] + 2 * RULES["V1_c1"]) / 2
    for strap in channels:
        for key in ("near", "far", "again"):
            y = strap[key]
            end = max(landed.get(y, [x])) + pad
            shape(cell, "metal3", x - pad, y - FLOOR["strap"] / 2, end, y + FLOOR["strap"] / 2)


def join(cell, x, strap):
    """Metal2 link at x between a channel's two straps of the near net."""
    half = RULES["Mn_a"] / 2
    via(cell, x, strap["near"], "metal2", "metal3")
    via(cell, x, strap["again"], "metal2", "metal3")
    shape(cell, "metal2", x - half, strap["near"], x + half, strap["again"])


def stub(cell, x, y_column, y_strap, landed):
    """Metal2 riser from a Metal1 column at y_column to a Metal3 strap centred at y_strap."""
    # a riser that lands next to another one on the same strap shares its Via2
    half = RULES["Mn_a"] / 2
    via(cell, x, y_column, "metal1", "metal2")
    shape(cell, "metal2", x - half, min(y_column, y_strap), x + half, max(y_column, y_strap))
    others = [other for other in landed.setdefault(y_strap, []) if abs(other - x) < FLOOR["riser_space"]]
    if others:
        pad = (RULES["V1_a"] + 2 * RULES["V1_c1"]) / 2
        shape(cell, "metal2", min(x, others[0]) - pad, y_strap - pad, max(x, others[0]) + pad, y_strap + pad)
    else:
        via(cell, x, y_strap, "metal2", "metal3")
        landed[y_strap].append(x)


def strip_drains(device, groups):
    """(x, letter) of each drain column of an ABBA strip of shared sources."""
    return [(x, groups[i // 2][0]) for i, x in enumerate(device["columns"]) if i % 2 == 0]


def island_row(cell, x, y, size, groups, bars):
    """ABBA groups as separate islands from x; returns (x, letter, role) of every column and each letter's gate bars."""
    finger = snap(size["w"] / size["ng"])
    columns, gates = [], {"A": [], "B": []}
    for index, (letter, fingers) in enumerate(groups):
        side = bars[letter]
        device = mos(cell, x, y, finger * fingers, size["l"], fingers, "nmos", side)
        gates[letter].append(device["bars"][side])
        if fingers == 2:
            roles = "SDS"
        else:
            roles = "DS" if index == 0 else "SD"
        columns += [(xc, letter, role) for xc, role in zip(device["columns"], roles)]
        x = snap(device["box"][2] + FLOOR["island_space"])
    return columns, gates, x


def line(cell, boxes):
    """Metal1 line through a row of gate bars, at their height."""
    shape(cell, "metal1", min(b[0] for b in boxes), boxes[0][1], max(b[2] for b in boxes), boxes[0][3])
    return (min(b[0] for b in boxes), boxes[0][1], max(b[2] for b in boxes), boxes[0][3])


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def transconductor(name, size):
    """Transconductor cell from its netlist sizes, with the same floorplan at any finger count."""
    cell = gdstk.Cell(name)

    # SIZE CHECKS
    # Each row draws its A and B devices from one size, finger for finger.
    for a, b in (("XMtp", "XMtn"), ("XM1", "XM2"), ("XM3", "XM4"), ("XM5", "XM6"), ("XM7", "XM8")):
        if size[a] != size[b] or size[a]["ng"] != size["XM1"]["ng"]:
            raise ValueError(f"{name}: {a} and {b} must be equal, with the pair's finger count")
    groups = finger_groups(size["XM1"]["ng"])
    bar = snap(RULES["Cnt_a"] + 2 * RULES["Cnt_d"])
    reach = snap(RULES["Gat_c"] + bar)
    clear = FLOOR["row_space"]
    tap_w = FLOOR["tie"]
    pin = {}
    landed = {}

    # SUBSTRATE TIE ROW
    tail = size["XMtp"]
    x0 = 0.0
    x1 = snap(x0 + mos_width(tail["l"], 2 * tail["ng"]))
    edge = FLOOR["edge"]
    left, right = snap(x0 - edge - tap_w), snap(x1 + edge + tap_w)
    pin["vss"] = tap(cell, left, 0, right, tap_w)

    # SPLIT TAILS, XMtp (A) and XMtn (B) in one strip of shared sources
    y_tail = snap(tap_w + clear)
    tails = mos(cell, x0, y_tail, 2 * tail["w"], tail["l"], 2 * tail["ng"], "nmos", "top")
    pin["vtail"] = tails["bars"]["top"]
    for i, xc in enumerate(tails["columns"]):
        if i % 2:
            shape(cell, "metal1", xc - RULES["Cnt_a"] / 2, pin["vss"][1], xc + RULES["Cnt_a"] / 2, y_tail)
    c1 = channel(snap(pin["vtail"][3] + clear))
    for xc, letter in strip_drains(tails, groups):
        stub(cell, xc, y_tail + tail["w"] / tail["ng"] / 2, c1["near"] if letter == "A" else c1["far"], landed)
    join(cell, snap(x0 - edge / 2), c1)

    # INPUT PAIR, XM1 (A) and XM2 (B) in ABBA islands between two dummies
    pair = size["XM1"]
    finger = snap(pair["w"] / pair["ng"])
    island = FLOOR["island_space"]
    dummy = mos_width(pair["l"], 1)
    row = sum(mos_width(pair["l"], fingers) for _, fingers in groups) + 2 * dummy + (len(groups) + 1) * island
    y_pair = snap(c1["top"] + clear + reach)
    x = snap((x0 + x1 - row) / 2)
    dummies = []
    for xd in (x, snap(x + row - dummy)):
        device = mos(cell, xd, y_pair, finger, pair["l"], 1, "nmos", "top")
        box = device["box"]
        shape(cell, "metal1", box[0], device["metal"][0], box[2], device["bars"]["top"][3])
        dummies.append(box)
    columns, gates, _ = island_row(cell, snap(x + dummy + island), y_pair, pair, groups, {"A": "top", "B": "bottom"})
    pin["inp"] = line(cell, gates["A"])
    pin["inn"] = line(cell, gates["B"])
    c2 = channel(snap(pin["inp"][3] + clear))
    for xc, letter, role in columns:
        if role == "S":
            stub(cell, xc, y_pair + finger / 2, c1["again"] if letter == "A" else c1["far"], landed)
        else:
            stub(cell, xc, y_pair + finger / 2, c2["near"] if letter == "A" else c2["far"], landed)
    join(cell, snap(x0 - edge / 2), c2)

    # dummies tied to the substrate at their side
    for box, outer in ((dummies[0], left), (dummies[1], right)):
        near = box[0] if outer == left else box[2]
        shape(cell, "metal1", min(outer, near), box[1], max(outer, near), box[1] + FLOOR["strap"])
    for xt in (left, snap(right - tap_w)):
        side = tap(cell, xt, snap(tap_w + FLOOR["tie_gap"]), xt + tap_w, snap(y_pair + finger))
        shape(cell, "metal1", side[0], pin["vss"][1], side[2], side[3])

    # NMOS CASCODES, XM3 (A) and XM4 (B) in ABBA islands
    cascode = size["XM3"]
    finger = snap(cascode["w"] / cascode["ng"])
    row = sum(mos_width(cascode["l"], fingers) for _, fingers in groups) + (len(groups) - 1) * island
    y_cascode = snap(c2["top"] + clear + reach)
    columns, gates, _ = island_row(cell, snap((x0 + x1 - row) / 2), y_cascode, cascode, groups, {"A": "bottom", "B": "bottom"})
    pin["vcasn"] = line(cell, gates["A"] + gates["B"])
    c3 = channel(snap(y_cascode + finger + clear))
    for xc, letter, role in columns:
        if role == "S":
            stub(cell, xc, y_cascode + finger / 2, c2["again"] if letter == "A" else c2["far"], landed)
        else:
            stub(cell, xc, y_cascode + finger / 2, c3["near"] if letter == "A" else c3["far"], landed)
    join(cell, snap(x0 - edge / 2), c3)
    lane = snap(x0 - edge / 2)
    pin["outn"] = (lane, c3["near"], lane, c3["near"])
    pin["outp"] = (lane, c3["far"], lane, c3["far"])

    # WELL TIES, a row under the CM loads, one over the fixed loads, and the sides
    y_well = snap(c3["top"] + FLOOR["well_space"])
    pin["vdd"] = tap(cell, left, y_well, right, y_well + tap_w, "ntap")

    # CM LOADS, XM7 (A) and XM8 (B) in one strip, sources down to the well ties
    cm = size["XM7"]
    load = size["XM5"]
    y_cm = snap(y_well + tap_w + FLOOR["tie_space"])
    y_load = snap(y_cm + cm["w"] / cm["ng"] + 2 * reach + FLOOR["bar_space"])
    width = mos_width(cm["l"], 2 * cm["ng"])
    load_drains = [x0 + RULES["Cnt_c"] + RULES["Cnt_a"] / 2 + i * mos_pitch(load["l"]) for i in range(0, 2 * load["ng"] + 1, 2)]
    # CM strip shifted so that no fixed-load riser passes over its own drain columns
    options = []
    for step in range(int((x1 - x0 - width) / GRID) + 1):
        trial = snap(x0 + step * GRID)
        own = [trial + RULES["Cnt_c"] + RULES["Cnt_a"] / 2 + i * mos_pitch(cm["l"]) for i in range(0, 2 * cm["ng"] + 1, 2)]
        distance = min(abs(a - b) for a in own for b in load_drains)
        options.append((distance >= FLOOR["riser_space"], -abs(trial + width / 2 - (x0 + x1) / 2), distance, trial))
    x_cm = max(options)[3]
    cms = mos(cell, x_cm, y_cm, 2 * cm["w"], cm["l"], 2 * cm["ng"], "pmos", "top")
    pin["vcmc"] = cms["bars"]["top"]
    for i, xc in enumerate(cms["columns"]):
        if i % 2:
            shape(cell, "metal1", xc - RULES["Cnt_a"] / 2, pin["vdd"][1], xc + RULES["Cnt_a"] / 2, y_cm)
    for xc, letter in strip_drains(cms, groups):
        stub(cell, xc, y_cm + cm["w"] / cm["ng"] / 2, c3["again"] if letter == "A" else c3["far"], landed)

    # FIXED LOADS, XM5 (A) and XM6 (B) in one strip, sources up to the well ties
    loads = mos(cell, x0, y_load, 2 * load["w"], load["l"], 2 * load["ng"], "pmos", "bottom")
    pin["vload"] = loads["bars"]["bottom"]
    y_top = snap(loads["box"][3] + FLOOR["tie_space"])
    top = tap(cell, left, y_top, right, y_top + tap_w, "ntap")
    for i, xc in enumerate(loads["columns"]):
        if i % 2:
            shape(cell, "metal1", xc - RULES["Cnt_a"] / 2, loads["box"][3], xc + RULES["Cnt_a"] / 2, top[3])
    for xc, letter in strip_drains(loads, groups):
        stub(cell, xc, y_load + FLOOR["riser_start"], c3["again"] if letter == "A" else c3["far"], landed)
    for xt in (left, snap(right - tap_w)):
        side = tap(cell, xt, snap(y_well + tap_w + FLOOR["tie_gap"]), xt + tap_w, snap(y_top - FLOOR["tie_gap"]), "ntap")
        shape(cell, "metal1", side[0], pin["vdd"][1], side[2], top[3])
    shape(cell, "nwell", left - RULES["NW_e"], y_well - RULES["NW_e"], right + RULES["NW_e"], y_top + tap_w + RULES["NW_e"])

    # DEGENERATION, XR in four equal series pieces, sp at the first and sn at the last
    # LVS merges the pieces back into one rppd of the netlist's length.
    resistor = size["XR"]
    pieces = 4
    x_res = snap(right + FLOOR["resistor_space"])
    y_res = snap(y_tail)
    length = snap(resistor["l"] / pieces)
    heads = []
    for i in range(pieces):
        heads.append(rppd(cell, x_res + i * (resistor["w"] + FLOOR["piece_space"]), y_res, resistor["w"], length))
    for i in range(pieces - 1):
        end = 1 if i % 2 == 0 else 0
        a, b = heads[i][end], heads[i + 1][end]
        shape(cell, "metal1", a[0], a[1], b[2], a[3])
    for head, strap in ((heads[0][0], c1["near"]), (heads[-1][0], c1["far"])):
        xc, yc = centre(head)
        stub(cell, xc, yc, strap, landed)
    straps(cell, (c1, c2, c3), lane, landed)

    # PORTS
    for net, layer in (("vss", "metal1"), ("vdd", "metal1"), ("vtail", "metal1"), ("inp", "metal1"), ("inn", "metal1"),
                       ("vcasn", "metal1"), ("vcmc", "metal1"), ("vload", "metal1"), ("outp", "metal3"), ("outn", "metal3")):
        label(cell, layer, net, *centre(pin[net]))
    return cell


def hq_ota():
    """hq_ota, the unit transconductor of XGin, XG1 and XG2."""
    return transconductor("hq_ota", {
        "XMtp": dict(w=24, l=4, ng=8),
        "XMtn": dict(w=24, l=4, ng=8),
        "XR": dict(w=4, l=100),
        "XM1": dict(w=4, l=0.15, ng=8),
        "XM2": dict(w=4, l=0.15, ng=8),
        "XM3": dict(w=16, l=0.5, ng=8),
        "XM4": dict(w=16, l=0.5, ng=8),
        "XM5": dict(w=96, l=4, ng=8),
        "XM6": dict(w=96, l=4, ng=8),
        "XM7": dict(w=14.4, l=2, ng=8),
        "XM8": dict(w=14.4, l=2, ng=8),
    })


def hq_ota_eq():
    """hq_ota_eq, XG4, seven of hq_ota's eight fingers."""
    return transconductor("hq_ota_eq", {
        "XMtp": dict(w=21, l=4, ng=7),
        "XMtn": dict(w=21, l=4, ng=7),
        "XR": dict(w=3.5, l=100),
        "XM1": dict(w=3.5, l=0.15, ng=7),
        "XM2": dict(w=3.5, l=0.15, ng=7),
        "XM3": dict(w=14, l=0.5, ng=7),
        "XM4": dict(w=14, l=0.5, ng=7),
        "XM5": dict(w=84, l=4, ng=7),
        "XM6": dict(w=84, l=4, ng=7),
        "XM7": dict(w=12.6, l=2, ng=7),
        "XM8": dict(w=12.6, l=2, ng=7),
    })


# HQ_CMFB_LP AND HQ_CMFB_BP

PAD = snap(RULES["V1_a"] + 2 * RULES["V1_c1"])  # via pad on Metal1 to Metal3
TRACK = snap(PAD + RULES["Mn_b"])  # pitch of the Metal2 tracks and Metal3 spines
GATE_PAD = snap(RULES["Cnt_a"] + 2 * RULES["Cnt_d"])  # contacted poly at a gate's end
TAP = 0.78  # height of a tie row
TAP_CLEAR = 0.5  # tie row to the nearest track pad
WELL_CLEAR = 1.0  # NWell to the NMOS side's tie row


def diffusions(sequence, devices):
    """Nets of the diffusions along a run of fingers, each device given as (gate, drain, source)."""
    for first in devices[sequence[0]][1:]:
        nets = [first]
        for name in sequence:
            _, drain, source = devices[name]
            if nets[-1] not in (drain, source):
                break
            nets.append(source if nets[-1] == drain else drain)
        else:
            return nets
    raise ValueError(f"fingers {sequence} share no diffusion")


def strip_segments(sequence, devices, dummy):
    """The strip as runs of Activ, with an end dummy on either side tied to the dummy net."""
    # A dummy shares the end diffusion where that is on its net; otherwise it stands on its own
    # Activ, because a dummy with two nets on it would be a device to LVS.
    devices = dict(devices, dummy=(dummy, dummy, dummy))
    nets = diffusions(sequence, devices)
    left, right = [], []
    middle = (["dummy", *sequence, "dummy"], [dummy, *nets, dummy])
    if nets[0] != dummy:
        left, middle = [(["dummy"], [dummy, dummy])], (middle[0][1:], middle[1][1:])
    if nets[-1] != dummy:
        right, middle = [(["dummy"], [dummy, dummy])], (middle[0][:-1], middle[1][:-1])
    return [*left, middle, *right], devices


def strip_width(segments, l):
    """Activ length of a strip along x."""
    return snap(sum(mos_width(l, len(gates)) for gates, _ in segments) + (len(segments) - 1) * RULES["Act_b"])


def strip(cell, x, y, kind, finger, l, segments, devices, flip=False):
    """One row of fingers, each gate contacted at its top end (bottom if flip); returns gates, columns and box."""
    gates, columns = [], []
    start = x
    for names, nets in segments:
        drawn = mos(cell, x, y, finger * len(names), l, len(names), kind=kind, gate=None)
        columns += [(xc, net, drawn["metal"][1 if flip else 0]) for xc, net in zip(drawn["columns"], nets)]
        for (g0, g1), name in zip(drawn["gates"], names):
            centre = snap((g0 + g1) / 2)
            half = max(l, GATE_PAD) / 2
            pad = snap(y - RULES["Gat_c"] - GATE_PAD if flip else y + finger + RULES["Gat_c"])
            shape(cell, "gatpoly", centre - half, pad, centre + half, pad + GATE_PAD)
            cont = snap(pad + RULES["Cnt_d"])
            shape(cell, "cont", centre - RULES["Cnt_a"] / 2, cont, centre + RULES["Cnt_a"] / 2, cont + RULES["Cnt_a"])
            end = cont + RULES["Cnt_a"] + RULES["M1_c1"] if flip else cont - RULES["M1_c1"]
            gates.append((centre, devices[name][0], snap(end)))
        x = snap(drawn["box"][2] + RULES["Act_b"])
    box = (start, y, snap(x - RULES["Act_b"]), snap(y + finger))
    if kind == "pmos":
        # p+ implant over the gate pads too
        reach = RULES["Gat_c"] + GATE_PAD + RULES["pSD_c"]
        low, high = (box[1] - reach, box[1]) if flip else (box[3], box[3] + reach)
        shape(cell, "psd", box[0] - RULES["pSD_c"], low, box[2] + RULES["pSD_c"], high)
    return {"gates": gates, "columns": columns, "box": box}


class Floor:
    """Rows stacked upwards, Metal2 tracks beside each row and one Metal3 spine a net at the left."""

    def __init__(self, cell, spines, width):
        self.cell = cell
        self.spine_x = {net: snap(PAD / 2 + i * TRACK) for i, net in enumerate(spines)}
        self.left = snap(len(spines) * TRACK + RULES["Mn_b"])  # rows start right of the spines
        self.width = width
        self.right = snap(self.left + width)
        self.y = 0.0
        self.reached = {net: [] for net in spines}  # where each spine takes a via
        self.open = {}  # the last row's upper tracks

    def track(self, net, y, x1):
        shape(self.cell, "metal2", self.spine_x[net] - PAD / 2, y - RULES["Mn_a"] / 2, x1, y + RULES["Mn_a"] / 2)
        self.reached[net].append(y)

    def tie(self, net, kind):
        y0 = snap(self.y + TAP_CLEAR)
        metal = tap(self.cell, 0, y0, self.right, y0 + TAP, kind=kind)
        centre = snap((metal[1] + metal[3]) / 2)
        via(self.cell, self.spine_x[net], centre, "metal1", "metal2", grow="x")
        self.reached[net].append(centre)
        self.y = snap(y0 + TAP + TAP_CLEAR)
        return y0

    def row(self, kind, finger, l, sequence, devices, dummy, diffusion, gate, flip=False, share=False):
        """One strip centred in the floor, with its diffusions on tracks below and its gates on tracks above.

        flip turns it over, and share lands its lower side on the tracks of the row below.
        """
        segments, devices = strip_segments(sequence, devices, dummy)
        x = snap(self.left + (self.width - strip_width(segments, l)) / 2)
        below, above = (gate, diffusion) if flip else (diffusion, gate)
        if share:
            lows = {net: self.open[net] for net in below}
            nearest = max(self.open.values())
        else:
            first = snap(self.y + RULES["Mn_b"] + PAD / 2)
            lows = {net: snap(first + (len(below) - 1 - i) * TRACK) for i, net in enumerate(below)}
            nearest = lows[below[0]]
        y = snap(nearest + PAD / 2 + RULES["Mn_b"] + RULES["Gat_c"] + (GATE_PAD if flip else 0))
        drawn = strip(self.cell, x, y, kind, finger, l, segments, devices, flip)
        box = drawn["box"]
        last = snap(box[3] + RULES["Gat_c"] + (0 if flip else GATE_PAD) + RULES["Mn_b"] + PAD / 2)
        highs = {net: snap(last + i * TRACK) for i, net in enumerate(above)}

        half = RULES["Cnt_a"] / 2
        diffusion_tracks, gate_tracks = (highs, lows) if flip else (lows, highs)
        for xc, net, end in drawn["columns"]:
            shape(self.cell, "metal1", xc - half, diffusion_tracks[net], xc + half, end)
            via(self.cell, xc, diffusion_tracks[net])
        for xc, net, end in drawn["gates"]:
            shape(self.cell, "metal1", xc - half, end, xc + half, gate_tracks[net])
            via(self.cell, xc, gate_tracks[net])
        right = snap(box[2] + PAD / 2)
        for net, yt in [*([] if share else lows.items()), *highs.items()]:
            self.track(net, yt, right)
        self.open = highs
        self.y = snap(max(highs.values()) + PAD / 2)
        return box

    def spines(self, ports):
        for net, ys in self.reached.items():
            if not ys:
                continue
            x = self.spine_x[net]
            low, high = min(ys), max(ys)
            if high - low < TRACK:
                high = snap(low + TRACK)  # Mn_d on a spine with one via
            shape(self.cell, "metal3", x - RULES["Mn_a"] / 2, low - PAD / 2, x + RULES["Mn_a"] / 2, high + PAD / 2)
            for yv in ys:
                via(self.cell, x, yv, "metal2", "metal3")
            if net in ports:
                label(self.cell, "metal3", net, x, snap((low + high) / 2))


def cmfb(name, tail, pair, load):
    """The difference-pair CM amplifier: tails, pairs and diode loads in rows, NMOS below the NWell."""
    cell = gdstk.Cell(name)
    tails = {"XMta": ("vtail", "sa", "vss"), "XMtb": ("vtail", "sb", "vss")}
    pairs = {"XMa1": ("outp", "x", "sa"), "XMa2": ("vcm", "vcmc", "sa"),
             "XMb1": ("outn", "x", "sb"), "XMb2": ("vcm", "vcmc", "sb")}
    loads = {"XMx": ("x", "x", "vdd"), "XMy": ("vcmc", "vcmc", "vdd")}

    # PLACEMENT
    # Tails and loads go in runs of AABB BBAA, so each row is its own common centroid, and two
    # tail fingers a side go ABBA. The pairs go a2 a1 b1 b2, mirrored for every further finger.
    if tail["ng"] < 4:
        tail_rows = [["XMta", "XMtb", "XMtb", "XMta"]]
    else:
        tail_rows = [["XMta", "XMta", "XMtb", "XMtb", "XMtb", "XMtb", "XMta", "XMta"]] * (tail["ng"] // 4)
    unit = ["XMa2", "XMa1", "XMb1", "XMb2"]
    pair_row = [name for i in range(pair["ng"]) for name in (unit if i % 2 == 0 else unit[::-1])]
    load_rows = [["XMx", "XMx", "XMy", "XMy", "XMy", "XMy", "XMx", "XMx"] * 2] * (load["ng"] // 8)

    spines = ["vss", "vtail", "sa", "sb", "outp", "outn", "vcm", "x", "vcmc", "vdd"]
    widest = max(strip_width(strip_segments(tail_rows[0], tails, "vss")[0], tail["l"]),
                 strip_width(strip_segments(load_rows[0], loads, "vdd")[0], load["l"]))
    floor = Floor(cell, spines, widest)

    # NMOS SIDE
    # Every second row is turned over, so two rows share one set of gate or diffusion tracks.
    floor.tie("vss", "ptap")
    for i, sequence in enumerate(tail_rows):
        floor.row("nmos", tail["w"] / tail["ng"], tail["l"], sequence, tails, "vss",
                  ["vss", "sa", "sb"], ["vtail", "vss"], flip=i % 2 == 1, share=i > 0)
    floor.row("nmos", pair["w"] / pair["ng"], pair["l"], pair_row, pairs, "vcmc",
              ["vcmc", "sa", "x", "sb"], ["outp", "outn", "vcm", "vcmc"])
    floor.tie("vss", "ptap")

    # PMOS SIDE
    floor.y = snap(floor.y + WELL_CLEAR)
    well = floor.tie("vdd", "ntap")
    for i, sequence in enumerate(load_rows):
        floor.row("pmos", load["w"] / load["ng"], load["l"], sequence, loads, "vdd",
                  ["vdd", "x", "vcmc"], ["x", "vcmc", "vdd"], flip=i % 2 == 1, share=i > 0)
    top = floor.tie("vdd", "ntap")
    shape(cell, "nwell", -RULES["NW_e"], well - RULES["NW_e"], floor.right + RULES["NW_e"], top + TAP + RULES["NW_e"])

    floor.spines(["outp", "outn", "vcm", "vcmc", "vtail", "vdd", "vss"])
    return cell


def hq_cmfb_lp():
    return cmfb("hq_cmfb_lp",
                tail=dict(w=6, l=4, ng=2),  # XMta, XMtb
                pair=dict(w=1, l=0.3, ng=1),  # XMa1, XMa2, XMb1, XMb2
                load=dict(w=14.4, l=2, ng=8))  # XMx, XMy


def hq_cmfb_bp():
    return cmfb("hq_cmfb_bp",
                tail=dict(w=24, l=4, ng=8),  # XMta, XMtb
                pair=dict(w=2, l=0.3, ng=2),  # XMa1, XMa2, XMb1, XMb2
                load=dict(w=57.6, l=2, ng=32))  # XMx, XMy


# HQ_CINT

def cap_cmim(cell, x, y, w, l):
    """cap_cmim as the kit's PCell draws it, MIM centred at (x, y); returns its plates' boxes, top and bottom."""
    x0, y0 = snap(x - w / 2), snap(y - l / 2)
    shape(cell, "mim", x0, y0, x0 + w, y0 + l)
    ring = RULES["MIM_c"]
    bottom = (snap(x0 - ring), snap(y0 - ring), snap(x0 + w + ring), snap(y0 + l + ring))
    shape(cell, "metal5", *bottom)

    # the PCell spaces its Vmim twice TV1_b apart
    inside = RULES["MIM_d"]
    cuts = cut_array(cell, "vmim", x0 + inside, y0 + inside, x0 + w - inside, y0 + l - inside,
                     RULES["TV1_a"], 2 * RULES["TV1_b"])
    over = RULES["TV1_d"]
    top = (snap(cuts[0] - over), snap(cuts[1] - over), snap(cuts[2] + over), snap(cuts[3] + over))
    shape(cell, "topmetal1", *top)
    return {"top": top, "bottom": bottom}


def turned(box):
    """A box turned 180 degrees about the origin."""
    x0, y0, x1, y1 = box
    return (-x1, -y1, -x0, -y0)


def hq_cint():
    """Integrating capacitor: the floating halves in the middle, a grounded part at each end."""
    cell = gdstk.Cell("hq_cint")
    gap = 2.0  # between bottom plates
    strap = 3.0  # every strap, three TopVia1 wide
    clear = 1.0  # Metal5 strap to a plate of another net, above the 0.6 um of M5.f
    ring = RULES["MIM_c"]

    # FLOATING PART
    XCa = cap_cmim(cell, -(gap / 2 + ring + 33 / 2), 0, w=33, l=33)  # top plate on p
    XCb = cap_cmim(cell, gap / 2 + ring + 33 / 2, 0, w=33, l=33)  # top plate on n

    # GROUNDED PART
    x = XCa["bottom"][0] - gap - ring - 26 / 2
    XCgp = cap_cmim(cell, x, 0, w=26, l=26)
    XCgn = cap_cmim(cell, -x, 0, w=26, l=26)

    # P WIRING
    # n is the same wiring turned 180 degrees, so p and n see the same loads
    topmetal1, metal5, vias = [], [], []
    x0, x1 = XCa["top"][2] - strap, XCa["top"][2]
    y0 = XCa["bottom"][3] + clear
    y1 = y0 + strap
    topmetal1.append((XCgp["top"][2] - strap, -strap / 2, XCa["top"][0] + strap, strap / 2))
    topmetal1.append((x0, XCa["top"][3] - strap, x1, y1))
    metal5.append((x0, y0, XCb["bottom"][0] + strap, y1))
    metal5.append((XCb["bottom"][0], XCb["bottom"][3] - strap, XCb["bottom"][0] + strap, y1))
    vias.append((x0, y0, x1, y1))
    pin = ((x0 + x1) / 2, (y0 + y1) / 2)

    # VSS WIRING
    left, right = XCgp["bottom"][0], XCgn["bottom"][2]
    y2 = y1 + clear
    y3 = y2 + strap
    metal5.append((left, y2, right, y3))
    metal5.append((left, XCgp["bottom"][3] - strap, left + strap, y3))
    metal5.append((right - strap, XCgn["bottom"][3] - strap, right, y3))

    # DRAWING
    for box in topmetal1:
        shape(cell, "topmetal1", *box)
        shape(cell, "topmetal1", *turned(box))
    for box in metal5:
        shape(cell, "metal5", *box)
        shape(cell, "metal5", *turned(box))
    over = RULES["TV1_d"]
    for box in vias + [turned(box) for box in vias]:
        cut_array(cell, "topvia1", box[0] + over, box[1] + over, box[2] - over, box[3] - over,
                  RULES["TV1_a"], RULES["TV1_b"])

    # PORTS
    label(cell, "topmetal1", "p", *pin)
    label(cell, "topmetal1", "n", -pin[0], -pin[1])
    label(cell, "metal5", "vss", left + strap / 2, (y2 + y3) / 2)
    return cell


# MAIN

CELLS = {
    "hq_ota": hq_ota,
    "hq_ota_eq": hq_ota_eq,
    "hq_cmfb_lp": hq_cmfb_lp,
    "hq_cmfb_bp": hq_cmfb_bp,
    "hq_cint": hq_cint,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds", help="folder of the GDS files")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: every cell)")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells or CELLS:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        top = CELLS[name]()
        library.add(top, *top.dependencies(True))
        library.write_gds(out / f"{name}.gds")
        print(f"{name}: {out / (name + '.gds')}")


if __name__ == "__main__":
    main()
