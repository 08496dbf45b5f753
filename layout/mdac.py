# Capacitor array, switches and logic of the converter (mdac) drawn from the IHP SG13G2 PCells
import pathlib
import re

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]


# shared helpers

def pcell(layout, name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def rect(cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, x, y, bottom, top, pad=0.29, track=0):
    """Stacked cuts from metal level bottom to top (1 is Metal1), with a pad on every level."""
    for level in range(bottom, top + 1):
        # inner pads are stretched to the metal's least area, and a track's pad keeps to its width
        height = 0.26 if level == track else pad if level in (bottom, top) else 0.52
        rect(cell, METALS[level - 1], x - pad / 2, y - height / 2, x + pad / 2, y + height / 2)
        if level < top:
            rect(cell, CUTS[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def wire(cell, level, x1, y1, x2, y2, width=0.2):
    half = width / 2
    rect(cell, METALS[level - 1], min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def label(cell, level, x, y, text):
    layout = cell.layout()
    number = LAYERS[METALS[level - 1]][0]
    cell.shapes(layout.layer(number, 25)).insert(db.DText(text, x, y))


def read_devices(path):
    """{name: (model, nets, params)} of a SPICE subcircuit's MOS and MIM devices."""
    text = re.sub(r"\n\+", " ", pathlib.Path(path).read_text())
    devices = {}
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if not fields or not fields[0].startswith("x"):
            continue
        params = dict(field.split("=") for field in fields if "=" in field)
        words = [field for field in fields if "=" not in field]
        devices[words[0]] = (words[-1], words[1:-1], params)
    return devices


def micron(value):
    return float(value.rstrip("u"))


# mdac

# Tracks of the field from the bottom up, each line one track shared by nets that never overlap on it.
# A signal and its complement never share a boundary, so their edges never load each other twice.
# The plate and output tracks sit at the bottom, so the nMOS straps to them stay short, and the pMOS gates
# of the plate switches sit at the top, so their straps stay short too. A blank track separates each plate
# track from its vss neighbours, and two separate the outputs from everything else, because at 0.5 um
# pitch the vss tracks alone gave the C2 plates about 25 fF and the outputs about 40 fF.
# The summing nodes have no track: their switches sit in the cluster under the array.
# Each plate has a second track at the top of the field for its pMOS straps, joined to the lower one by the
# plate's lane. A pMOS drain strap to the bottom ran about 50 um beside its source strap and its neighbours,
# which gave each plate 10 to 12 fF to every reference it switches.
TRACKS = """
    vss

    b1p

    vss

    b1n

    vss

    b2p

    vss

    b2n

    vss


    outp


    outn


    vrp
    vrn xg_svo_0
    vcm
    vo
    vcal
    vrefa
    smp xg_rlo_0 xg_c2v_0 d_hi_m q_lo d_lo dec_n2 xd_dn_0 xd_mid_0 pha
    ser phx pa1 mid
    rst d_hi_mb d_lo_m force_en force_en_h
    phs eg_int xd_n2_0
    smp_vo force_en_mb force_d_m force_en_b xd_up_1
    g_up
    g_dn
    c2vcm
    g_mid
    rst_high
    smp_eg
    rst_low
    sel_vcal force_d_mb d_lo_b
    xd_n1_0
    tie xg_azi_0 sel_vcal_b xg_scal_0 c2hold_b q_hi d_hi xd_up_0 dn xd_gmid_0
    az phx_b pa1_b xd_dn_1 xd_gup_0 xd_gdn_0
    xg_seg_0 xg_c2h_0 xg_rhi_0 d_lo_mb force_en_m force_d force_d_h up
    eg_int_b dec_n1
    az_outer
    t1x
    az_in
    tie_b
    t1x_b
    az_in_b
    az_b
    phs_b
    smp_cal_b
    rst_b
    smp_vo_b
    g_dn_b
    g_up_b
    g_mid_b
    c2vcm_b
    rst_high_b
    smp_eg_b
    ser_b
    rst_low_b
    vss

    b1p b1n

    vss

    b2p

    vss

    b2n

    vss
""".strip().splitlines()

# Left to right; nMOS go in the lower row and pMOS in the upper one, vss_strap is a strap from the lower
# rail up to the shield tracks. Each side's output switches sit together, and the output short between the
# two sides, to keep the output tracks short.
PLACEMENT = """
    vss_strap
    xs_b1p_rstn xs_b1p_rstp xs_b1p_von xs_b1p_vop xs_b1p_cal xs_b1p_vrp xs_b1p_vrn
    xs_b1p_vcmn xs_b1p_vcmp xs_b2p_vcmn xs_b2p_vcmp xs_b2p_rstn xs_b2p_rstp xs_b2p_von xs_b2p_vop
    xs_b1p_outn xs_b1p_outp xs_b2p_outn xs_b2p_outp
    xs_outsp xs_outsn xs_b2sn xs_b2sp
    xs_b2n_outn xs_b2n_outp xs_b1n_outn xs_b1n_outp xs_b2n_ra xs_b2n_rstn xs_b2n_rstp xs_b2n_vcmn xs_b2n_vcmp
    xs_b1n_vcmn xs_b1n_vcmp xs_b1n_vrp xs_b1n_vrn xs_b1n_ra xs_b1n_rstn xs_b1n_rstp
    xi_rstp xi_rstn xi_azp xi_azn xi_azlp xi_azln xi_serp xi_sern xi_tiep xi_tien xi_phxp xi_phxn
    xi_phsp xi_phsn xi_t1xp xi_t1xn xg_azip0 xg_azip1 xg_azin0 xg_azin1 xi_azip xi_azin
    xi_svp xi_svn xi_egp xi_egn xg_svop0 xg_svop1 xg_svon0 xg_svon1 xi_svop xi_svon
    xg_scalp0 xg_scalp1 xg_scaln0 xg_scaln1 xg_segp0 xg_segp1 xg_segn0 xg_segn1 xi_segp xi_segn
    xg_c2hp0 xg_c2hp1 xg_c2hn0 xg_c2hn1 xg_rlop0 xg_rlop1 xg_rlon0 xg_rlon1
    xg_rhip0 xg_rhip1 xg_rhin0 xg_rhin1 xi_rhip xi_rhin xg_c2vp0 xg_c2vp1 xg_c2vn0 xg_c2vn1
    xi_rlop xi_rlon xi_c2vp xi_c2vn
    xl_d_hi_inn xl_d_hi_inp xl_d_hi_i1p xl_d_hi_i1n xl_d_hi_i2p xl_d_hi_i2n xl_d_hi_fbn xl_d_hi_fbp
    xl_d_lo_inn xl_d_lo_inp xl_d_lo_i1p xl_d_lo_i1n xl_d_lo_i2p xl_d_lo_i2n xl_d_lo_fbn xl_d_lo_fbp
    xl_force_en_inn xl_force_en_inp xl_force_en_i1p xl_force_en_i1n xl_force_en_i2p xl_force_en_i2n
    xl_force_en_fbn xl_force_en_fbp
    xl_force_d_inn xl_force_d_inp xl_force_d_i1p xl_force_d_i1n xl_force_d_i2p xl_force_d_i2n
    xl_force_d_fbn xl_force_d_fbp
    xd_fep xd_fen xd_pa1p xd_pa1n xd_dlop xd_dlon xd_n1p0 xd_n1p1 xd_n1n0 xd_n1n1 xd_n2p0 xd_n2p1 xd_n2n0 xd_n2n1
    xd_upp0 xd_upp1 xd_upp2 xd_upn0 xd_upn1 xd_upn2 xd_dnn0 xd_dnn1 xd_dnn2 xd_dnp0 xd_dnp1 xd_dnp2
    xd_midn0 xd_midn1 xd_midp0 xd_midp1 xd_gupp0 xd_gupp1 xd_gupn0 xd_gupn1 xd_gupp xd_gupn
    xd_gdnp0 xd_gdnp1 xd_gdnn0 xd_gdnn1 xd_gdnp xd_gdnn xd_gmidp0 xd_gmidp1 xd_gmidn0 xd_gmidn1 xd_gmidp xd_gmidn
    vss_strap
""".split()

# The gate straps of the plate and output switches run beside the plate's own strap, the pMOS ones from
# the upper row down through the field, so each gets a vss strap on both sides and one more
# shields the device's first strip from its neighbour's gate.
PLATES = {"b1p", "b1n", "b2p", "b2n", "outp", "outn"}

# The output straps of the upper row run the height of the track field, and a neighbour in the next column
# loads them with about 0.2 fF/um, a vss shield as much as a signal. So an output on the first strip steps
# two columns out on Metal3 with an empty column on each side and no shield, and an output on the last strip
# gets an empty column before the gate shield.
OUTPUTS = {"outp", "outn"}

# Summing-node switches, drawn as a cluster between the upper row and the array. The N half is the P half
# mirrored about the array's axis, so every control net couples the same onto both sides and their kicks
# cancel in the residue. Pairs (nMOS above its pMOS) go outward from the axis; the switches between the
# sides sit on the axis, bottom to top, with their gate under the poly.
CLUSTER = [("xs_t1pn", "xs_t1pp"), ("xs_t1p_rstn", "xs_t1p_rstp"), ("xs_serpn", "xs_serpp"),
           ("xs_azpn", "xs_azpp"), ("xs_az_innn", "xs_az_innp")]
BRIDGES = {"pmos": ["xs_xsp", "xs_tiep"], "nmos": ["xs_tien", "xs_xsn"]}
MIRROR = {"t1p": "t1n", "xp": "xn", "azp": "azn", "ota_inn": "ota_inp", "outp": "outn"}
BARS = ["t1p", "xp", "azp", "ota_inn"]

# distances from the axis: lanes up to C1 and C2, riser pairs of the bridge gates (rst_b rises on the axis)
SPINES = {"t1p": 1.0, "xp": 2.0}
BRIDGE_RISERS = {"tie_b": 2.6, "tie": 3.1, "rst": 3.6}
CLUSTER_START = 4.3

PITCH = 0.51        # contact columns of a device, and so of its straps
TRACK_PITCH = 0.5
UNIT = 12.9         # C1 and C2 units
AZ_UNIT = 33.7      # auto-zero capacitors
GAP = 5.0           # between MIM units
CENTRE_GAP = 9.0    # between the P and N core columns, for the summing lanes
ARRAY_PITCH = UNIT + GAP
LANE_PITCH = 1.2


class Row:
    """One row of devices: local y grows from the rail towards the track field."""

    def __init__(self, base, sign, rail):
        self.base, self.sign, self.rail = base, sign, rail

    def y(self, local):
        return self.base + self.sign * local

    def rect(self, cell, layer, x1, y1, x2, y2):
        rect(cell, layer, x1, self.y(y1), x2, self.y(y2))


def columns(fingers, shielded=False, lead=False, trail=False):
    """Column plan of one device: strips start at column before, the gate sits at column gate, width in
    columns."""
    spare = 1 if shielded else 0
    before = 3 if lead else spare
    gate = before + fingers + 1 + spare + (1 if trail else 0)
    return before, gate, gate + 1 + spare


def draw_device(cell, row, x, model, nets, params, shielded=False, lead=False, trail=False):
    """Places one MOS at x and returns its terminals as (net, x, local y, strap x) and its gate shield
    columns."""
    layout = cell.layout()
    width, fingers = micron(params["w"]), int(params.get("ng", 1))
    before, gate_column, _ = columns(fingers, shielded, lead, trail)
    start = x
    x += PITCH * before
    device = pcell(layout, "nmos" if "nmos" in model else "pmos", w=params["w"], l=params["l"], ng=fingers)
    mirror = db.DTrans.R0 if row.sign > 0 else db.DTrans.M0
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(mirror, x, row.base)))
    drain, gate, source = nets[0], nets[1], nets[2]
    finger = width / fingers

    # gate bar and contact beyond the drain side, one column past the last strip, or two with a shield
    # column on each side of the gate strap and one before the first strip
    gate_x = start + 0.15 + PITCH * gate_column
    shields = [gate_x - PITCH, gate_x + PITCH] if shielded else []
    if shielded and not lead:
        shields.append(start + 0.15)
    for index in range(fingers):
        row.rect(cell, "GatPoly", x + 0.34 + PITCH * index, finger + 0.1, x + 0.47 + PITCH * index, finger + 0.3)
    row.rect(cell, "GatPoly", x + 0.34, finger + 0.25, gate_x + 0.15, finger + 0.55)
    row.rect(cell, "Cont", gate_x - 0.08, finger + 0.32, gate_x + 0.08, finger + 0.48)
    row.rect(cell, "Metal1", gate_x - 0.15, finger + 0.23, gate_x + 0.15, finger + 0.57)
    terminals = [(gate, gate_x, finger + 0.40, gate_x)]

    for index in range(fingers + 1):
        strip = x + 0.15 + PITCH * index
        net = source if index % 2 == 0 else drain
        if net == row.rail:
            row.rect(cell, "Metal1", strip - 0.08, -0.76, strip + 0.08, 0.0)
        else:
            # pad stretched past a short strip to the least Metal1 area
            row.rect(cell, "Metal1", strip - 0.145, finger - 0.4, strip + 0.145, finger)
            terminals.append((net, strip, finger - 0.145, strip - PITCH * 2 if index == 0 and lead else strip))
    return terminals, shields


def mirror_device(name):
    for p_side, n_side in (("t1p", "t1n"), ("serp", "sern"), ("azp", "azn"), ("az_inn", "az_inp")):
        if p_side in name:
            return name.replace(p_side, n_side, 1)
    return name


def draw_mdac(layout):
    devices = read_devices(ROOT / "ip/mdac.sp")
    top = layout.create_cell("mdac")
    track_index = {}
    for index, line in enumerate(TRACKS):
        for net in line.split():
            track_index.setdefault(net, []).append(index)
    mos = {name: device for name, device in devices.items() if device[0].startswith("sg13_lv")}
    cluster = [name for pair in CLUSTER for name in pair]
    for name in cluster:
        if mos[name][2] != mos[mirror_device(name)][2]:
            raise SystemExit(f"{name} and {mirror_device(name)} differ, so the cluster cannot be mirrored")
    drawn = set(cluster) | {mirror_device(name) for name in cluster} | {name for names in BRIDGES.values() for name in names}
    rows = {name: device for name, device in mos.items() if name not in drawn}
    missing = sorted(set(rows) - set(PLACEMENT)) + sorted(set(net for _, nets, _ in rows.values() for net in nets[:3]) - set(track_index) - {"vdd"})
    if missing:
        raise SystemExit(f"not placed or without a track: {' '.join(missing)}")

    # rows and track field
    n_height = max(micron(params["w"]) / int(params.get("ng", 1)) for model, _, params in rows.values() if "nmos" in model)
    p_height = max(micron(params["w"]) / int(params.get("ng", 1)) for model, _, params in rows.values() if "pmos" in model)
    nrow = Row(2.0, 1, "vss")
    field = nrow.y(n_height) + 1.6
    track_y = [field + TRACK_PITCH * index for index in range(len(TRACKS))]
    prow = Row(track_y[-1] + 3.5 + p_height, -1, "vdd")
    shield_tracks = [track_y[index] for index, line in enumerate(TRACKS) if line.split() == ["vss"]]

    spans = {}

    def land(net, x, upper=True):
        index = track_index[net][-1 if upper else 0]
        spans.setdefault((net, index), []).append(x)
        return track_y[index]

    # cluster heights: the pMOS band sits in the upper row's well above its rail, the nMOS band above it
    bridge_y = {}
    y = prow.y(-2.45)
    for name in BRIDGES["pmos"]:
        bridge_y[name] = y
        y += micron(mos[name][2]["w"]) + 1.0
    band_top = y - 1.0
    n_bottom = band_top + 3.3
    y = n_bottom
    for name in BRIDGES["nmos"]:
        bridge_y[name] = y
        y += micron(mos[name][2]["w"]) + 1.0
    n_top = y - 1.0
    bar_y = {net: band_top + 0.6 + 0.5 * index for index, net in enumerate(BARS)}
    run_y = {"ota_inn": n_top + 2.5, "azp": n_top + 4.5}
    array_y = n_top + 7.5

    # capacitor columns: the core's two middle columns sit CENTRE_GAP apart about the axis
    az_left = 2.0
    array_x = az_left + AZ_UNIT + 5.0

    def column_x(column):
        return array_x + column * ARRAY_PITCH + (CENTRE_GAP - GAP if column >= 2 else 0.0)

    axis = column_x(1) + UNIT + CENTRE_GAP / 2
    vss_lane = CENTRE_GAP / 2 + UNIT + 2.6
    windows = []

    def mim(cell, x, y, size):
        cell.insert(db.DCellInstArray(pcell(layout, "cmim", w=f"{size}u", l=f"{size}u").cell_index(), db.DTrans(x, y)))

    def plate_tap(cell, x, y, size, side, height, kind, dummy=False):
        """A via4 point for a unit's plate: kind "bottom" is its Metal5, "top" its TopMetal1."""
        edge = x if side < 0 else x + size
        centre = edge + side * 1.7
        if kind == "bottom":
            rect(cell, "Metal5", edge + side * 0.5, y + height - 0.36, centre + side * 0.36, y + height + 0.36)
        else:
            rect(cell, "Metal5", centre - 0.36, y + height - 0.36, centre + 0.36, y + height + 0.36)
            rect(cell, "TopVia1", centre - 0.21, y + height - 0.21, centre + 0.21, y + height + 0.21)
            rect(cell, "TopMetal1", edge - side * 0.5, y + height - 0.82, centre + side * 0.63, y + height + 0.82)
            if dummy:
                rect(cell, "Metal5", edge, y + height - 0.36, centre, y + height + 0.36)
        return centre, y + height

    def dummy_short(x, y, size, direction):
        """Ties a dummy's plates together through a tab on its outer side."""
        if direction in ("left", "right"):
            plate_tap(top, x, y, size, -1 if direction == "left" else 1, size / 2, "top", dummy=True)
            return
        edge = y if direction == "down" else y + size
        side = -1 if direction == "down" else 1
        centre, middle = edge + side * 1.7, x + size / 2
        rect(top, "Metal5", middle - 0.36, edge, middle + 0.36, centre + side * 0.36)
        rect(top, "TopVia1", middle - 0.21, centre - 0.21, middle + 0.21, centre + 0.21)
        rect(top, "TopMetal1", middle - 0.82, edge - side * 0.5, middle + 0.82, centre + side * 0.63)

    def bundle(start, step, taps):
        """Metal4 lanes from plate taps down to their tracks, with a vss lane on each side of every one."""
        order = []
        for net, point in taps:
            order += [("vss", None), (net, point)]
        order.append(("vss", None))
        tops = array_y + 4 * ARRAY_PITCH
        for position, (net, point) in enumerate(order):
            x = start + step * position
            if point is None:
                outer = [tap[1][1] for tap in order[position + 1:] if tap[1] is not None]
                upper = min(outer) - 0.6 if outer else tops
            else:
                upper = point[1]
                wire(top, 4, point[0], upper, x, upper, 0.3)
                via(top, point[0], upper, 4, 5)
            lower = land(net, x, False) if net != "vss" else track_y[-1]
            wire(top, 4, x, upper, x, lower, 0.3)
            via(top, x, lower, 3, 4, track=3)
            if net != "vss" and len(track_index[net]) > 1:
                via(top, x, land(net, x), 3, 4, track=3)
        low, high = sorted([start, start + step * (len(order) - 1)])
        windows.append((low - 1.0, high + 1.0))

    # summing cluster, P half in its own cell with the axis at x = 0
    half = layout.create_cell("mdac_sum")
    risers = []
    spine_low = {}

    # bridges: the P strip goes out to its spine, the gate out to a pair of risers
    for name, y0 in bridge_y.items():
        _, nets, params = mos[name]
        net = nets[0] if nets[0] in SPINES else nets[2]
        middle = y0 + micron(params["w"]) / 2
        via(half, -0.255, middle, 1, 3)
        wire(half, 3, -0.255, middle, -SPINES[net], middle, 0.26)
        via(half, -SPINES[net], middle, 3, 4)
        spine_low[net] = min(spine_low.get(net, middle), middle)
        if nets[1] in BRIDGE_RISERS:
            reach = BRIDGE_RISERS[nets[1]]
            wire(half, 2, 0.0, y0 - 0.4, -reach, y0 - 0.4)
            via(half, -reach, y0 - 0.4, 2, 4)
            risers.append((nets[1], -reach, y0 - 0.4))

    # switch pairs: nMOS bottom-aligned above the bars, pMOS top-aligned below them, strips joined on Metal2
    bar_span = {net: [-SPINES[net]] if net in SPINES else [] for net in BARS}
    uplinks = {}
    reach = CLUSTER_START
    for n_name, p_name in CLUSTER:
        n_model, n_nets, n_params = mos[n_name]
        p_model, p_nets, p_params = mos[p_name]
        fingers = int(n_params.get("ng", 1))
        width = PITCH * (fingers + 3)
        x = -(reach + width) + 0.05
        n_finger = micron(n_params["w"]) / fingers
        p_finger = micron(p_params["w"]) / fingers
        draw_device(half, Row(n_bottom + n_finger, -1, ""), x, n_model, n_nets, n_params)
        draw_device(half, Row(band_top, -1, ""), x, p_model, p_nets, p_params, trail=True)
        p_bottom = band_top - p_finger
        driven = []
        for index in range(fingers + 1):
            strip = x + 0.15 + PITCH * index
            net = n_nets[2] if index % 2 == 0 else n_nets[0]
            via(half, strip, band_top - 0.145, 1, 2)
            via(half, strip, n_bottom + 0.145, 1, 2)
            wire(half, 2, strip, band_top - 0.145, strip, n_bottom + 0.145)
            if net in BARS:
                top_level = 4 if net in run_y and net not in uplinks else 3
                via(half, strip, bar_y[net], 2, top_level, track=3)
                bar_span[net].append(strip)
                if top_level == 4:
                    uplinks[net] = strip
            else:
                via(half, strip, p_bottom + 0.145, 1, 2)
                driven.append((net, strip))
        if driven:
            # a lone strip's pad is stretched to the least Metal2 area
            rect(half, "Metal2", driven[0][1] - 0.145, p_bottom - 0.115, driven[0][1] + 0.145, p_bottom + 0.405)
            wire(half, 2, driven[0][1], p_bottom + 0.145, driven[-1][1], p_bottom + 0.145)
            via(half, driven[0][1], p_bottom + 0.145, 2, 4)
            risers.append((driven[0][0], driven[0][1], p_bottom + 0.145))
        n_gate = x + 0.15 + PITCH * (fingers + 1)
        via(half, n_gate, n_bottom - 0.4, 1, 4)
        risers.append((n_nets[1], n_gate, n_bottom - 0.4))
        via(half, n_gate + PITCH, p_bottom - 0.4, 1, 4)
        risers.append((p_nets[1], n_gate + PITCH, p_bottom - 0.4))
        reach += width + 0.6
    for net, xs in bar_span.items():
        wire(half, 3, min(xs) - 0.3, bar_y[net], max(xs) + 0.3, bar_y[net], 0.26)
    for net in SPINES:
        via(half, -SPINES[net], bar_y[net], 3, 4)

    # substrate tap over the nMOS band, tied to the innermost vss lane of the plate bundle
    tap = pcell(layout, "ptap1", w=f"{vss_lane + 0.6:.2f}u", l="0.78u")
    half.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(-(vss_lane + 0.6), n_top + 0.7)))
    via(half, -vss_lane, n_top + 1.09, 1, 4)

    # auto-zero capacitors of the side stacked in the outer column, plates joined across the gap
    az_x = az_left - axis
    az_y = [run_y["ota_inn"] - 3.0, run_y["ota_inn"] - 3.0 + AZ_UNIT + GAP]
    for y in az_y:
        mim(half, az_x, y, AZ_UNIT)
    rect(half, "Metal5", az_x + 2.0, az_y[0] + AZ_UNIT, az_x + 6.0, az_y[1])
    rect(half, "TopMetal1", az_x + AZ_UNIT - 6.0, az_y[0] + AZ_UNIT - 0.5, az_x + AZ_UNIT - 2.0, az_y[1] + 0.5)
    for net, kind, height in (("ota_inn", "bottom", 3.0), ("azp", "top", 5.0)):
        point = plate_tap(half, az_x, az_y[0], AZ_UNIT, 1, height, kind)
        wire(half, 5, point[0], point[1], uplinks[net], point[1], 0.4)
        via(half, uplinks[net], point[1], 4, 5)
        wire(half, 4, uplinks[net], bar_y[net], uplinks[net], point[1], 0.3)

    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.R0, axis, 0.0)))
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90, axis, 0.0)))

    # bridges on the axis, gate contact centred under the poly
    for name, y0 in bridge_y.items():
        model, nets, params = mos[name]
        device = pcell(layout, "nmos" if "nmos" in model else "pmos", w=params["w"], l=params["l"], ng=1)
        top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(axis - 0.405, y0)))
        rect(top, "GatPoly", axis - 0.065, y0 - 0.3, axis + 0.065, y0)
        rect(top, "GatPoly", axis - 0.15, y0 - 0.55, axis + 0.15, y0 - 0.25)
        rect(top, "Cont", axis - 0.08, y0 - 0.48, axis + 0.08, y0 - 0.32)
        rect(top, "Metal1", axis - 0.15, y0 - 0.57, axis + 0.15, y0 - 0.23)
        if nets[1] in BRIDGE_RISERS:
            via(top, axis, y0 - 0.4, 1, 2)
        else:
            via(top, axis, y0 - 0.4, 1, 4)
            risers.append((nets[1], 0.0, y0 - 0.4))
    outer = max(abs(x) for _, x, _ in risers) + 1.0
    windows.append((axis - outer, axis + outer))
    well_box = db.DBox(axis - outer, prow.base, axis + outer, band_top + 0.9)

    # C1 and C2 on the diagonals of a 2 x 2 core, ringed by shorted dummies
    core = {(1, 2): ("b1p", "t1p"), (1, 1): ("b2p", "xp"), (2, 1): ("b1n", "t1n"), (2, 2): ("b2n", "xn")}
    for column in range(4):
        for row in range(4):
            x, y = column_x(column), array_y + row * ARRAY_PITCH
            mim(top, x, y, UNIT)
            if (column, row) in core:
                continue
            direction = "down" if row == 0 else "up" if row == 3 else "left" if column == 0 else "right"
            dummy_short(x, y, UNIT, direction)

    # plate lanes on the outer side down to the field, summing lanes on the inner side down to the cluster
    # The diagonals put C1P and C2N in the upper core row, so every spine runs up to that row's tap, and the
    # lower row's spines end in a stub. Otherwise xn and t1p carry about 1 fF more than xp and t1n.
    spine_top = array_y + 2 * ARRAY_PITCH + 2.0
    for column in (1, 2):
        side = -1 if column == 1 else 1
        taps = []
        for row in (1, 2):
            x, y = column_x(column), array_y + row * ARRAY_PITCH
            plate, summing = core[column, row]
            taps.append((plate, plate_tap(top, x, y, UNIT, side, 7.0, "top")))
            own = summing if side < 0 else next(p for p, n in MIRROR.items() if n == summing)
            spine = axis + side * SPINES[own]
            edge = x if side > 0 else x + UNIT
            rect(top, "Metal5", edge - side * 0.5, y + 1.64, spine - side * 0.36, y + 2.36)
            via(top, spine, y + 2.0, 4, 5)
            wire(top, 4, spine, spine_top, spine, spine_low[own], 0.3)
        edge = column_x(column) + (0.0 if side < 0 else UNIT)
        bundle(edge + side * 2.6, side * LANE_PITCH, taps)

        # dummy ring bridge over the innermost vss lane, which ties the ring to vss
        lane_x = edge + side * 2.6
        ring_y = array_y + UNIT / 2
        rect(top, "Metal5", edge + side * 0.5, ring_y - 0.5, edge + side * (GAP - 0.5), ring_y + 0.5)
        via(top, lane_x, ring_y, 4, 5)

    # Metal5 bridges around the dummy ring
    ring = [(0, row) for row in range(4)] + [(column, 3) for column in range(1, 4)] + [(3, row) for row in (2, 1, 0)] + [(2, 0), (1, 0)]
    for (c1, r1), (c2, r2) in zip(ring, ring[1:]):
        y1 = array_y + min(r1, r2) * ARRAY_PITCH
        if r1 == r2:
            rect(top, "Metal5", column_x(min(c1, c2)) + UNIT, y1 + UNIT / 2 - 0.5, column_x(max(c1, c2)), y1 + UNIT / 2 + 0.5)
        else:
            x1 = column_x(c1)
            rect(top, "Metal5", x1 + UNIT / 2 - 0.5, y1 + UNIT, x1 + UNIT / 2 + 0.5, y1 + ARRAY_PITCH)

    # devices, packed left to right around the lane windows of the upper row
    cursor = {"lower": 0.0, "upper": 0.0}
    terminals = []
    gate_shields = []
    straps = []
    for name in PLACEMENT:
        if name == "vss_strap":
            straps.append(cursor["lower"] + PITCH)
            cursor["lower"] += 2 * PITCH
            continue
        model, nets, params = rows[name]
        fingers = int(params.get("ng", 1))
        finger = micron(params["w"]) / fingers
        side = "upper" if "pmos" in model else "lower"
        shielded = bool(PLATES & {nets[0], nets[2]})
        lead = side == "upper" and nets[2] in OUTPUTS
        trail = (nets[2] if fingers % 2 == 0 else nets[0]) in OUTPUTS
        width = PITCH * columns(fingers, shielded, lead, trail)[2]
        # the rows keep abreast, so a gate's nMOS and pMOS share their tracks' span
        x = max(cursor[side], cursor["lower" if side == "upper" else "upper"] - 2.0)
        while side == "upper" and any(x < high and x + width > low for low, high in windows):
            x += PITCH
        cursor[side] = x + width
        row = nrow if side == "lower" else prow
        found, shields = draw_device(top, row, x, model, nets, params, shielded, lead, trail)
        terminals += [(row, net, tx, ty, sx) for net, tx, ty, sx in found]
        gate_shields += [(row, sx, finger - 0.4, nets[1]) for sx in shields]
    length = max(cursor.values())

    # straps from terminals to tracks
    for row, net, x, local, strap in terminals:
        y = land(net, strap, row.sign < 0)
        if row.sign > 0:
            via(top, x, row.y(local), 1, 2)
            wire(top, 2, x, row.y(local), x, y)
            via(top, x, y, 2, 3, track=3)
        elif strap != x:
            via(top, x, row.y(local), 1, 3)
            wire(top, 3, x, row.y(local), strap, row.y(local), 0.29)
            via(top, strap, row.y(local), 3, 4)
            wire(top, 4, strap, row.y(local), strap, y)
            via(top, strap, y, 3, 4, track=3)
        else:
            via(top, x, row.y(local), 1, 4)
            wire(top, 4, x, row.y(local), x, y)
            via(top, x, y, 3, 4, track=3)

    # cluster risers, each P one with its mirror image
    for net, x, y in risers:
        for position, name in [(axis + x, net)] + ([(axis - x, MIRROR.get(net, net))] if x else []):
            lower = land(name, position)
            wire(top, 4, position, y, position, lower)
            via(top, position, lower, 3, 4, track=3)

    # vss straps beside the shielded gates, down to the gate's track
    for row, x, local, gate in gate_shields:
        level = 4 if row.sign < 0 else 2
        low, high = sorted([track_y[track_index[gate][-1]], row.y(local)])
        wire(top, level, x, low, x, high)
        for y in shield_tracks:
            if low < y < high:
                via(top, x, y, min(level, 3), max(level, 3), track=3)

    # rails with their substrate and well taps
    start, end = -1.0, max(length, axis + outer) + 1.0
    tap = pcell(layout, "ptap1", w=f"{end - start:.2f}u", l="0.78u")
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(start, nrow.y(-1.6))))
    nrow.rect(top, "Metal1", start, -1.55, end, -0.75)
    tap = pcell(layout, "ntap1", w=f"{end - start:.2f}u", l="1u")
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(start, prow.y(-0.6))))
    prow.rect(top, "Metal1", start, -1.55, end, -0.65)

    # The widest pMOS reach 24 um from the rail, so the well gets a second tap on the track side for latch-up.
    tap = pcell(layout, "ntap1", w=f"{end - start:.2f}u", l="1u")
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(start, prow.y(p_height + 2.3))))
    well = db.Region(db.DBox(start - 0.6, prow.y(p_height + 2.7), end + 0.6, prow.y(-2.0)).to_itype(layout.dbu))
    well += db.Region(well_box.to_itype(layout.dbu))
    top.shapes(layout.layer(*LAYERS["NWell"])).insert(well.merged())
    label(top, 1, start + 0.5, nrow.y(-1.15), "vss")
    label(top, 1, start + 0.5, prow.y(-1.1), "vdd")

    # vss straps from the lower rail to every shield track
    for x in straps:
        via(top, x, nrow.y(-1.15), 1, 2)
        wire(top, 2, x, nrow.y(-1.15), x, shield_tracks[-1])
        for y in shield_tracks:
            via(top, x, y, 2, 3, track=3)

    # tracks and port labels
    ports = "vo vrefa vcal vrp vrn vcm outp outn ota_inp ota_inn rst smp az ser tie phx phs t1x pha pa1 eg_int force_en force_d sel_vcal q_hi q_lo d_hi d_lo".split()
    left, right = min(start, az_left), max(end, 2 * axis - az_left)
    for index, line in enumerate(TRACKS):
        pieces = []
        for net in line.split():
            span = spans.get((net, index))
            if net != "vss" and not span:
                continue
            low, high = (left, right) if net == "vss" else (min(span), max(max(span), min(span) + 1.0))
            if any(low < other_high + 1.0 and high > other_low - 1.0 for other_low, other_high in pieces):
                raise SystemExit(f"{net} overlaps another net on track {index}")
            pieces.append((low, high))
            wire(top, 3, low, track_y[index], high, track_y[index], 0.26)
            if net in ports and index == track_index[net][0]:
                label(top, 3, low, track_y[index], net)
    label(top, 3, axis + uplinks["ota_inn"], bar_y["ota_inn"], "ota_inn")
    label(top, 3, axis - uplinks["ota_inn"], bar_y["ota_inn"], "ota_inp")
    return top
