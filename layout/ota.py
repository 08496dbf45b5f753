# Residue OTA drawn from the IHP SG13G2 PCells
import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
}


# shared helpers, in um

def pcell(layout, cell, name, params, x, y):
    device = layout.create_cell(name, "SG13_dev", params)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, y)))
    return device


def via(layout, cell, x, y, bottom, top):
    params = {"b_layer": bottom, "t_layer": top, "vn_columns": 2, "vn_rows": 2}
    if top == "Metal2":
        params.update(vn_columns=1, vn_rows=1)
    return pcell(layout, cell, "via_stack", params, x, y)


def box(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*LAYERS[layer])
    cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(cell, layer, x1, y1, x2, y2, width=0.3):
    half = width / 2
    box(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def label(cell, layer, x, y, text):
    box(cell, layer + ".pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    index = cell.layout().layer(*LAYERS[layer + ".pin"])
    cell.shapes(index).insert(db.DText(text, db.DTrans(x, y)))


def um(value):
    return f"{value:g}u"


# Routing plan: every device row has a channel of Metal3 tracks below it, one track per net of the row.
# Device terminals reach their track on vertical Metal4 stubs, and a net in several channels joins its
# tracks on a vertical Metal5 spine. Each device has its gate on a Metal1 bar above it, and its
# even and odd source/drain strips on two Metal2 bars below it.

TRACK_PITCH = 0.8
STUB_SPACE = 1.0
SPINE_STEP = 0.5


class Floor:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.stubs = []      # (row, net, x, y)
        self.rows = []       # (channel bottom, track order from the bottom), from the bottom up
        self.y = 0.0

    def stub(self, net, x, y):
        self.stubs.append((len(self.rows), net, x, y))


def draw_mos(floor, kind, w, l, ng, gate, even, odd, x, y0):
    """One PCell with its gate bar and strip bars; returns its slot width and finger width."""
    layout, cell = floor.layout, floor.cell
    pitch = l + 0.38
    finger = w / ng
    active = 0.3 + ng * pitch
    slot = max(active + 0.6, 3 * STUB_SPACE + 0.2)
    left = x + (slot - active) / 2
    pcell(layout, cell, "nmos" if kind == "n" else "pmos", {"w": um(w), "l": um(l), "ng": ng}, left, y0)

    # gate bar
    first = left + 0.34
    last = left + 0.34 + (ng - 1) * pitch + l
    centre = (first + last) / 2
    top = y0 + finger
    box(cell, "GatPoly", min(first, centre - 0.25), top + 0.45, max(last, centre + 0.25), top + 0.85)
    for index in range(ng):
        gate_left = first + index * pitch
        box(cell, "GatPoly", gate_left, top, gate_left + l, top + 0.85)
    contacts = [first + index * pitch + l / 2 for index in range(ng)] if l >= 0.3 else [centre]
    for cx in contacts:
        box(cell, "Cont", cx - 0.08, top + 0.57, cx + 0.08, top + 0.73)
    box(cell, "Metal1", x, top + 0.45, x + slot, top + 0.85)
    via(layout, cell, x + 0.5, top + 0.65, "Metal1", "Metal4")
    floor.stub(gate, x + 0.5, top + 0.65)

    # strip bars
    box(cell, "Metal2", x, y0 - 0.85, x + slot, y0 - 0.55)
    box(cell, "Metal2", x, y0 - 1.75, x + slot, y0 - 1.45)
    for index in range(ng + 1):
        cx = left + 0.15 + index * pitch
        bar = -0.7 if index % 2 == 0 else -1.6
        box(cell, "Metal1", cx - 0.08, y0 + bar - 0.15, cx + 0.08, y0)
        via(layout, cell, cx, y0 + bar, "Metal1", "Metal2")
    via(layout, cell, x + slot / 2, y0 - 0.7, "Metal2", "Metal4")
    floor.stub(even, x + slot / 2, y0 - 0.7)
    via(layout, cell, x + slot - 0.5, y0 - 1.6, "Metal2", "Metal4")
    floor.stub(odd, x + slot - 0.5, y0 - 1.6)
    return slot, finger


def draw_row(floor, kind, groups, tracks):
    """A row of devices in groups of one bulk net, each group with its own tap and, for pMOS, well."""
    layout, cell = floor.layout, floor.cell
    y0 = floor.y + channel_height(tracks) + 4.6
    x = 1.0
    tallest = 0.0
    for bulk, devices in groups:
        start = x
        x += 1.5
        for device in devices:
            slot, finger = draw_mos(floor, kind, *device, x, y0)
            tallest = max(tallest, finger)
            x += slot + 0.6
        end = x - 0.6
        tap = "ntap1" if kind == "p" else "ptap1"
        tap_height = 1.0 if kind == "p" else 0.5
        pcell(layout, cell, tap, {"w": um(end - start - 0.4), "l": um(tap_height)}, start + 0.2, y0 - 3.5)
        via(layout, cell, start + 0.7, y0 - 3.5 + tap_height / 2, "Metal1", "Metal4")
        floor.stub(bulk, start + 0.7, y0 - 3.5 + tap_height / 2)
        if kind == "p":
            box(cell, "NWell", start - 0.2, y0 - 3.9, end + 0.2, y0 + tallest + 0.5)
        x = end + (3.0 if kind == "p" else 1.0)
    floor.rows.append((floor.y, tracks))
    floor.y = y0 + tallest + 1.5


def draw_caps(floor, caps, tracks):
    """MIM capacitors in one row, top plate out on TopMetal1 to the left, bottom plate on Metal5 to the right."""
    layout, cell = floor.layout, floor.cell
    y0 = floor.y + channel_height(tracks) + 3.0
    x = 4.0
    tallest = 0.0
    for size, top_net, bottom_net in caps:
        pcell(layout, cell, "cmim", {"w": um(size), "l": um(size)}, x, y0)
        middle = y0 + size / 2
        box(cell, "TopMetal1", x - 3.5, middle - 1.0, x + 0.6, middle + 1.0)
        via(layout, cell, x - 2.5, middle, "Metal4", "TopMetal1")
        floor.stub(top_net, x - 2.5, middle)
        box(cell, "Metal5", x + size, y0 - 0.6, x + size + 1.8, y0 + 1.2)
        via(layout, cell, x + size + 1.2, y0 + 0.6, "Metal4", "Metal5")
        floor.stub(bottom_net, x + size + 1.2, y0 + 0.6)
        tallest = max(tallest, size)
        x += size + 8.0
    floor.rows.append((floor.y, tracks))
    floor.y = y0 + tallest + 1.5


def route(floor, ports, apart):
    """Tracks, stubs and spines from the stubs that the rows left; apart holds wider spine spacings."""
    layout, cell = floor.layout, floor.cell
    channels = {row: tracks for row, (_, tracks) in enumerate(floor.rows)}
    for row, tracks in channels.items():
        used = {net for r, net, _, _ in floor.stubs if r == row}
        assert used == set(tracks), f"channel {row}: tracks {sorted(set(tracks) ^ used)} differ from the row"

    track_y = {}
    for row, nets in channels.items():
        bottom, _ = floor.rows[row]
        for index, net in enumerate(nets):
            track_y[row, net] = bottom + 0.8 + index * TRACK_PITCH

    # Spines run on Metal5 near the middle of their net, clear of the Metal4 stubs of every channel that
    # they tap, so that a net joins its channels without a detour to the block edge.
    spine_x = {}
    spine_rows = {}
    shared = [net for net in dict.fromkeys(n for _, n, _, _ in floor.stubs)
              if sum(net in nets for nets in channels.values()) > 1 or net in ports]
    for net in shared:
        rows = sorted(row for row in channels if net in channels[row])
        xs = sorted(x for r, n, x, _ in floor.stubs if n == net)
        # a stub blocks the spine's via where it passes the via's track or ends next to it
        blocked = [(x, STUB_SPACE) for r, n, x, _ in floor.stubs if r in rows
                   and track_y[r, n] < track_y[r, net] + TRACK_PITCH + 0.05]
        blocked += [(x, apart.get(frozenset((net, other)), STUB_SPACE)) for other, x in spine_x.items()
                    if not (max(spine_rows[other]) < rows[0] or min(spine_rows[other]) > rows[-1])]
        middle = xs[len(xs) // 2]
        step = 0
        while True:
            candidate = round(middle + (step // 2 + 1) * SPINE_STEP * (1 if step % 2 else -1), 3)
            if all(abs(candidate - x) >= space for x, space in blocked):
                break
            step += 1
        spine_x[net] = candidate
        spine_rows[net] = rows

    # tracks
    for (row, net), y in track_y.items():
        xs = [x for r, n, x, _ in floor.stubs if r == row and n == net]
        if net in spine_x:
            xs.append(spine_x[net])
            via(layout, cell, spine_x[net], y, "Metal3", "Metal5")
        wire(cell, "Metal3", min(xs), y, max(xs), y)

    # stubs
    for row, net, x, y in floor.stubs:
        wire(cell, "Metal4", x, track_y[row, net], x, y)
        via(layout, cell, x, track_y[row, net], "Metal3", "Metal4")

    # spines
    for net, x in spine_x.items():
        ys = [y for (row, n), y in track_y.items() if n == net]
        wire(cell, "Metal5", x, min(ys), x, max(ys))

    # port labels on the lowest track of each port
    for net in ports:
        y = min(y for (row, n), y in track_y.items() if n == net)
        label(cell, "Metal3", spine_x[net], y, net)


def channel_height(nets):
    return 0.8 + len(nets) * TRACK_PITCH


# residue OTA

def draw_ota(layout):
    cell = layout.create_cell("ota")
    floor = Floor(layout, cell)
    ports = ["inp", "inn", "outp", "outn", "vcm", "ib", "phs", "pha", "vdd", "vss"]

    # w, l, ng, gate, even strips, odd strips; the row gives the kind
    tail_pair = [
        (8, 1, 2, "vbt", "vss", "vbt"),             # xm_dt
        (8, 1, 1, "vbt", "vss", "gbp"),             # xb_csbp
        (4, 1, 1, "vbt", "vss", "lsp"),             # xb_sfbp
        (24, 1, 6, "vbt", "vss", "tail"),           # xm_t, half
        (10, 0.5, 2, "inp", "tail", "foldn"),       # xm1, half
        (10, 0.5, 2, "inn", "tail", "foldp"),       # xm2, half
        (10, 0.5, 2, "inn", "tail", "foldp"),       # xm2, half
        (10, 0.5, 2, "inp", "tail", "foldn"),       # xm1, half
        (24, 1, 6, "vbt", "vss", "tail"),           # xm_t, half
        (4, 1, 1, "vbt", "vss", "lsn"),             # xb_sfbn
        (8, 1, 1, "vbt", "vss", "gbn"),             # xb_csbn
    ]
    sinks = [(8, 2, 4, "vbref", "vss", "vbref")]    # xm_rep
    for index in range(3):                          # xm9 and xm10 in thirds, interleaved
        sinks.append((10, 2, 5, "cmctl", "vss", "srcp"))
        sinks.append((10, 2, 5, "cmctl", "vss", "srcn"))
    cascodes = [
        (15, 0.5, 3, "foldp", "lsp", "vdd"),        # xb_sfp
        (10, 1, 2, "gnp", "srcp", "outp"),          # xm7
        (0.65, 2, 1, "lnp", "vss", "gnp"),          # xc_csp
        (0.3, 0.13, 1, "phs", "vcm", "csp_t"),      # xs_csp_t_n
        (0.3, 0.13, 1, "phs", "vbref", "csp_b"),    # xs_csp_b
        (0.3, 0.13, 1, "pha", "outp", "csp_t"),     # xa_csp_t_n
        (0.3, 0.13, 1, "pha", "cmctl", "csp_b"),    # xa_csp_b
        (0.3, 0.13, 1, "phs", "vss", "phs_b"),      # xi1n
        (0.3, 0.13, 1, "pha", "vss", "pha_b"),      # xi2n
        (0.3, 0.13, 1, "pha", "cmctl", "csn_b"),    # xa_csn_b
        (0.3, 0.13, 1, "pha", "outn", "csn_t"),     # xa_csn_t_n
        (0.3, 0.13, 1, "phs", "vbref", "csn_b"),    # xs_csn_b
        (0.3, 0.13, 1, "phs", "vcm", "csn_t"),      # xs_csn_t_n
        (0.65, 2, 1, "lnn", "vss", "gnn"),          # xc_csn
        (10, 1, 2, "gnn", "srcn", "outn"),          # xm8
        (15, 0.5, 3, "foldn", "lsn", "vdd"),        # xb_sfn
    ]
    sources = [
        (5, 0.5, 2, "ib", "vdd", "gnp"),            # xc_csbp
        (2.5, 0.5, 1, "ib", "vdd", "lnp"),          # xc_sfbp
        (5, 0.5, 2, "ib", "vdd", "vbref"),          # xm_b3
        (22.5, 0.5, 9, "ib", "vdd", "foldp"),       # xm3, half
        (22.5, 0.5, 9, "ib", "vdd", "foldn"),       # xm4, half
        (22.5, 0.5, 9, "ib", "vdd", "foldn"),       # xm4, half
        (22.5, 0.5, 9, "ib", "vdd", "foldp"),       # xm3, half
        (10, 0.5, 4, "ib", "vdd", "ib"),            # xm_ref
        (10, 0.5, 4, "ib", "vdd", "vbt"),           # xm_b1
        (2.5, 0.5, 1, "ib", "vdd", "lnn"),          # xc_sfbn
        (5, 0.5, 2, "ib", "vdd", "gnn"),            # xc_csbn
    ]
    p_cascodes = [
        (10, 0.5, 2, "lsp", "vdd", "gbp"),          # xb_csp
        (20, 0.5, 4, "gbp", "foldp", "outp"),       # xm5
        (0.3, 0.13, 1, "phs_b", "vcm", "csp_t"),    # xs_csp_t_p
        (0.3, 0.13, 1, "pha_b", "outp", "csp_t"),   # xa_csp_t_p
        (0.6, 0.13, 1, "phs", "vdd", "phs_b"),      # xi1p
        (0.6, 0.13, 1, "pha", "vdd", "pha_b"),      # xi2p
        (0.3, 0.13, 1, "pha_b", "outn", "csn_t"),   # xa_csn_t_p
        (0.3, 0.13, 1, "phs_b", "vcm", "csn_t"),    # xs_csn_t_p
        (20, 0.5, 4, "gbn", "foldn", "outn"),       # xm6
        (10, 0.5, 2, "lsn", "vdd", "gbn"),          # xb_csn
    ]
    # The n-cascode boost followers sit in wells of their own, tied to their sources.
    followers_p = [(10, 0.5, 4, "srcp", "lnp", "vss")]   # xc_sfp
    followers_n = [(10, 0.5, 4, "srcn", "lnn", "vss")]   # xc_sfn

    # top plate first, as LVS reads a MIM
    caps = [
        (5.2, "csp_t", "csp_b"),                    # xcs1
        (5.2, "outp", "cmctl"),                     # xcc1
        (7.1, "outp", "outn"),                      # xcd1
        (7.1, "outn", "outp"),                      # xcd2
        (5.2, "outn", "cmctl"),                     # xcc2
        (5.2, "csn_t", "csn_b"),                    # xcs2
    ]

    # Each channel's tracks, from the bottom. Clocks take the top tracks behind the supplies, so that their
    # stubs cross no other track. Under the switches cmctl takes the bottom track, which no stub crosses.
    # The halves of every differential net take neighbouring tracks.
    clocks = ["phs", "pha", "phs_b", "pha_b"]
    rows = [
        ("n", [("vss", tail_pair)],
         ["gbp", "gbn", "lsp", "lsn", "vbt", "vss", "tail", "inp", "inn", "foldp", "foldn"]),
        ("n", [("vss", sinks)],
         ["srcp", "srcn", "vss", "cmctl", "vbref"]),
        ("n", [("vss", cascodes)],
         ["cmctl", "vbref", "vcm", "csp_b", "csn_b", "csp_t", "csn_t", "outp", "outn", "srcp", "srcn",
          "gnp", "gnn", "lnp", "lnn", "lsp", "lsn", "foldp", "foldn", "vdd", "vss"] + clocks),
        ("p", [("vdd", sources)],
         ["gnp", "gnn", "lnp", "lnn", "vbref", "vbt", "ib", "vdd", "foldp", "foldn"]),
        ("p", [("lnp", followers_p), ("vdd", p_cascodes), ("lnn", followers_n)],
         ["vcm", "csp_t", "csn_t", "outp", "outn", "srcp", "srcn", "lnp", "lnn", "lsp", "lsn",
          "gbp", "gbn", "foldp", "foldn", "vss", "vdd"] + clocks),
    ]
    for kind, groups, tracks in rows:
        draw_row(floor, kind, groups, tracks)
    draw_caps(floor, caps, ["outp", "outn", "csp_t", "csn_t", "csp_b", "cmctl", "csn_b"])

    # Charge that a clock couples onto cmctl sits on the CMFB capacitors alone (about 160 fF in
    # amplification), so each femtofarad of a full clock swing is worth about 7 mV of output common mode.
    # Clock spines keep 8 um from cmctl, and the output spines 6 um, so that a differential step adds none.
    apart = {frozenset(("cmctl", clock)): 8.0 for clock in clocks}
    apart.update({frozenset(("cmctl", out)): 6.0 for out in ("outp", "outn")})
    route(floor, ports, apart)
    return cell
