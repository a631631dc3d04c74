# Tekmel edge combiner layout
#
# Inside a cell every device, or stack of two, owns its own columns, NMOS at the
# bottom and PMOS at the top, and every net runs on its own Metal2 track in the
# channel between them. Metal1 drops from each terminal to its track, so no two
# drops can meet. Cells leave Metal3 and Metal4 free for the wiring between them.

import argparse
import pathlib

import gdstk

GRID = 0.005

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
METAL4 = (50, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
PSD = (14, 0)
NWELL = (31, 0)

# Rules used below (SG13G2 layout rules, in um)
CONT_SIZE = 0.16
CONT_PITCH = 0.36
CONT_ACTIV = 0.07
GATE_END = 0.18
VIA_SIZE = 0.19
WIRE = 0.29
TRACK_PITCH = 0.56
COLUMN_PITCH = 0.47

# Tap pitch of the line and of the gate row
PITCH = 9.0


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def vertical(cell, layer, x, y0, y1):
    low, high = min(y0, y1), max(y0, y1)
    box(cell, layer, x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2)


def horizontal(cell, layer, y, x0, x1):
    low, high = min(x0, x1), max(x0, x1)
    box(cell, layer, low - WIRE / 2, y - WIRE / 2, high + WIRE / 2, y + WIRE / 2)


def via(cell, layer, x, y):
    square(cell, layer, x, y, VIA_SIZE)


class Device:
    """One transistor, or a series stack of two on one diffusion"""

    def __init__(self, name, kind, drain, gate, source, width, length, mirrored=False):
        self.name = name
        self.kind = kind
        self.drain = drain
        self.source = source
        self.gates = [(gate, length)]
        self.width = width
        self.mirrored = mirrored

    def nets(self):
        return [self.source, self.drain] + [net for net, _ in self.gates]

    def span(self):
        if len(self.gates) == 1:
            return snap(1.32 + self.gates[0][1])
        return snap(2.09 + sum(length for _, length in self.gates))


def stack(name, kind, drain, source, width, gates, mirrored=False):
    """Two devices in series, source side first, sharing the diffusion between them"""
    device = Device(name, kind, drain, gates[0][0], source, width, gates[0][1], mirrored)
    device.gates = list(gates)
    return device


class CellSpec:
    def __init__(self, name, devices, ports, offsets, tracks=None):
        self.name = name
        self.devices = devices
        self.ports = ports
        self.offsets = offsets
        self.tracks = tracks


# Cells, drain gate source width length as in cells/combiner.spice
def tap_spec():
    devices = [
        Device("MNI", "n", "m", "a", "vss", 1.6, 1.0),
        Device("MPI", "p", "m", "a", "vdd", 4.0, 0.3),
        Device("MNO", "n", "y", "m", "vss", 1.0, 0.13),
        Device("MPO", "p", "y", "m", "vdd", 2.0, 0.13),
    ]
    return CellSpec("combiner_tap", devices, ["a", "y"], {"a": "left", "y": 0.0})


def set_spec():
    devices = [
        Device("MNA", "n", "y", "a", "x", 2.4, 0.75),
        Device("MPA", "p", "y", "a", "vdd", 1.6, 0.52),
        Device("MNB", "n", "x", "b", "vss", 4.8, 0.375),
        Device("MPB", "p", "y", "b", "vdd", 6.4, 0.13),
    ]
    return CellSpec("combiner_set", devices, ["a", "b", "y"],
                    {"a": "left", "b": "right", "y": 0.0})


def reset_spec():
    devices = [
        stack("MPB_MPA", "p", "y", "vdd", 1.5, [("b", 0.13), ("a", 0.13)]),
        Device("MNA", "n", "y", "a", "vss", 0.5, 0.13),
        Device("MNB", "n", "y", "b", "vss", 0.5, 0.13),
    ]
    return CellSpec("combiner_reset", devices, ["a", "b", "y"],
                    {"a": "left", "b": "right", "y": 0.0})


def latch_spec():
    devices = [
        Device("MNR", "n", "rb", "r", "vss", 0.5, 0.13),
        Device("MPR", "p", "rb", "r", "vdd", 1.0, 0.13),
        stack("MNS_MNQ", "n", "q", "vss", 1.5, [("sb", 0.2), ("qb", 0.2)]),
        Device("MPS", "p", "q", "sb", "vdd", 2.4, 0.2),
        Device("MPQ", "p", "q", "qb", "vdd", 0.5, 0.13),
        stack("MNB_MNF", "n", "qb", "vss", 3.0, [("rb", 0.2), ("q", 0.2)]),
        Device("MPF", "p", "qb", "q", "vdd", 0.5, 0.13),
        Device("MPB", "p", "qb", "rb", "vdd", 2.0, 0.13),
    ]
    return CellSpec("combiner_latch", devices, ["sb", "r", "qb"],
                    {"sb": -2.0, "r": 2.0, "qb": 0.0})


# The two-input tree gates are mirror images about their centre, a for b and
# one stack for the other. Series devices share their diffusion, so the stack
# nodes carry no wiring.
def nand_spec(name, p_width, n_width):
    devices = [
        stack("MN1B_MN1A", "n", "y", "vss", n_width, [("b", 0.2), ("a", 0.2)]),
        Device("MPA", "p", "y", "a", "vdd", p_width, 0.2),
        Device("MPB", "p", "y", "b", "vdd", p_width, 0.2, mirrored=True),
        stack("MN2A_MN2B", "n", "y", "vss", n_width, [("a", 0.2), ("b", 0.2)], mirrored=True),
    ]
    return CellSpec(name, devices, ["a", "b", "y"], {"a": -2.0, "b": 2.0, "y": 0.0},
                    ["a", "y", "b"])


def nor_spec():
    devices = [
        stack("MP1A_MP1B", "p", "y", "vdd", 4.0, [("a", 0.2), ("b", 0.2)]),
        Device("MNA", "n", "y", "a", "vss", 2.4, 0.2),
        Device("MNB", "n", "y", "b", "vss", 2.4, 0.2, mirrored=True),
        stack("MP2B_MP2A", "p", "y", "vdd", 4.0, [("b", 0.2), ("a", 0.2)], mirrored=True),
    ]
    return CellSpec("combiner_nor2", devices, ["a", "b", "y"], {"a": -2.0, "b": 2.0, "y": 0.0},
                    ["a", "y", "b"])


class Row:
    """Heights shared by every cell of one row, from its bottom rail up"""

    def __init__(self, specs):
        n_max = max(d.width for s in specs for d in s.devices if d.kind == "n")
        p_max = max(d.width for s in specs for d in s.devices if d.kind == "p")
        tracks = max(len(spec.tracks or nets_of(spec)) for spec in specs)
        self.n_base = 1.0
        self.track0 = snap(self.n_base + n_max + 0.48 + 0.45)
        last_track = self.track0 + (tracks - 1) * TRACK_PITCH
        self.p_bottom = snap(last_track + 0.145 + 0.3 + 0.48)
        self.p_top = snap(self.p_bottom + p_max)
        self.height = snap(self.p_top + 1.1)


def nets_of(spec):
    nets = []
    for port in spec.ports:
        nets.append(port)
    for device in spec.devices:
        for net in device.nets():
            if net not in ("vdd", "vss") and net not in nets:
                nets.append(net)
    return nets


def draw_device(target, device, x0, row, track_of, columns):
    """Draw one device from x0, its drops included; return where the next one starts"""
    cell = gdstk.Cell("device")
    terminals = {}
    width = device.width

    # columns from the left: a stack has a gate column at each end
    if len(device.gates) == 1:
        source = snap(x0 + 0.15)
        gate_lefts = [snap(source + 0.19)]
        drain = snap(gate_lefts[0] + device.gates[0][1] + 0.19)
        gate_columns = [snap(drain + COLUMN_PITCH)]
    else:
        first_gate = snap(x0 + 0.15)
        source = snap(first_gate + COLUMN_PITCH)
        gate_lefts = [snap(source + 0.19)]
        gate_lefts.append(snap(gate_lefts[0] + device.gates[0][1] + 0.28))
        drain = snap(gate_lefts[1] + device.gates[1][1] + 0.19)
        gate_columns = [first_gate, snap(drain + COLUMN_PITCH)]

    # place the diffusion against the row's base
    if device.kind == "n":
        a0, a1 = row.n_base, row.n_base + width
        bar0, bar1, pad0, pad1 = a1 + 0.18, a1 + 0.38, a1 + 0.18, a1 + 0.48
    else:
        a0, a1 = row.p_top - width, row.p_top
        bar0, bar1, pad0, pad1 = a0 - 0.38, a0 - 0.18, a0 - 0.48, a0 - 0.18
    box(cell, ACTIV, source - 0.15, a0, drain + 0.15, a1)

    # gates and their jogs towards the channel, each to its own side
    ends = []
    for (net, length), left, column in zip(device.gates, gate_lefts, gate_columns):
        box(cell, GATPOLY, left, a0 - GATE_END, left + length, a1 + GATE_END)
        box(cell, GATPOLY, min(left, column - 0.15), bar0, max(left + length, column + 0.15), bar1)
        box(cell, GATPOLY, column - 0.15, pad0, column + 0.15, pad1)
        square(cell, CONT, column, (pad0 + pad1) / 2, CONT_SIZE)
        box(cell, METAL1, column - WIRE / 2, pad0 + 0.005, column + WIRE / 2, pad1 - 0.005)
        ends.append((net, column, pad0 + 0.005, pad1 - 0.005, True))

    # contacts down both diffusion columns
    count = max(1, int((width - 2 * CONT_ACTIV - CONT_SIZE) / CONT_PITCH + 1e-6) + 1)
    span = (count - 1) * CONT_PITCH + CONT_SIZE
    first = snap(a0 + (width - span) / 2)
    for column in (source, drain):
        for k in range(count):
            y = first + k * CONT_PITCH
            box(cell, CONT, column - 0.08, y, column + 0.08, y + CONT_SIZE)
        box(cell, METAL1, column - WIRE / 2, first - 0.06, column + WIRE / 2, first + span + 0.06)
    ends.append((device.source, source, first - 0.06, first + span + 0.06, False))
    ends.append((device.drain, drain, first - 0.06, first + span + 0.06, False))

    # drops to the rails or the tracks
    for net, x, low, high, is_gate in ends:
        if net == "vss":
            assert device.kind == "n" and not is_gate, (device.name, net)
            box(cell, METAL1, x - WIRE / 2, row.vss_top - 0.1, x + WIRE / 2, high)
        elif net == "vdd":
            assert device.kind == "p" and not is_gate, (device.name, net)
            box(cell, METAL1, x - WIRE / 2, low, x + WIRE / 2, row.vdd_bottom + 0.1)
        else:
            y = track_of[net]
            if device.kind == "n":
                box(cell, METAL1, x - WIRE / 2, low, x + WIRE / 2, y + WIRE / 2)
            else:
                box(cell, METAL1, x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, high)
            via(cell, VIA1, x, y)
            terminals.setdefault(net, []).append(x)

    # a mirrored device is reflected within its own footprint
    centre = x0 + device.span() / 2
    for polygon in cell.polygons:
        if device.mirrored:
            polygon.mirror((centre, 0), (centre, 1))
        target.add(polygon)
    for net, xs in terminals.items():
        for x in xs:
            columns.setdefault(net, []).append(snap(2 * centre - x) if device.mirrored else x)
    return snap(x0 + device.span())


def draw_cell(spec, row):
    """Draw one cell; return it, its width and its port places"""
    cell = gdstk.Cell(spec.name)
    order = spec.tracks or nets_of(spec)
    assert sorted(order) == sorted(nets_of(spec)), spec.name
    track_of = {net: snap(row.track0 + k * TRACK_PITCH) for k, net in enumerate(order)}
    columns = {}
    x = 0.6
    for device in spec.devices:
        x = draw_device(cell, device, x, row, track_of, columns)
    if spec.devices[-1].mirrored:
        width = snap(x + 0.6)
    else:
        width = snap(x - 0.15 + 0.45)
    centre = width / 2

    # port columns
    ports = {}
    for port in spec.ports:
        where = spec.offsets[port]
        if where == "left":
            px = 0.3
        elif where == "right":
            px = width - 0.3
        else:
            px = centre + where
        ports[port] = (snap(px), track_of[port])
        columns.setdefault(port, []).append(snap(px))

    # one Metal2 track a net
    for net, xs in columns.items():
        low, high = min(xs), max(xs)
        if high - low < 0.3:
            high = low + 0.3
        horizontal(cell, METAL2, track_of[net], low, high)
    return cell, width, ports


class Block:
    def __init__(self):
        self.library = gdstk.Library("tekmel_combiner", unit=1e-6, precision=1e-9)
        self.top = gdstk.Cell("combiner")
        self.library.add(self.top)
        self.cells = {}
        self.rows = []

    def add_row(self, specs, y0):
        row = Row(specs)
        row.y0 = y0
        row.vss_top = 0.6
        row.vdd_bottom = snap(row.p_top + 0.4)
        drawn = {}
        for spec in specs:
            cell, width, ports = draw_cell(spec, row)
            self.library.add(cell)
            drawn[spec.name] = (cell, width, ports)
        self.rows.append(row)
        return row, drawn

    def place(self, row, drawn, name, centre):
        """Place a cell by its centre; return its ports in block coordinates"""
        cell, width, ports = drawn[name]
        x0 = snap(centre - width / 2)
        self.top.add(gdstk.Reference(cell, (x0, row.y0)))
        return {port: (snap(x0 + px), snap(row.y0 + py)) for port, (px, py) in ports.items()}

    def rails(self, row, x0, x1):
        """Rails, taps and wells along one row"""
        y0 = row.y0
        top = self.top
        box(top, METAL1, x0, y0, x1, y0 + 0.6)
        box(top, ACTIV, x0 + 0.1, y0 + 0.15, x1 - 0.1, y0 + 0.45)
        box(top, PSD, x0, y0 + 0.05, x1, y0 + 0.55)
        vdd0 = y0 + row.p_top + 0.4
        box(top, METAL1, x0, vdd0, x1, vdd0 + 0.6)
        box(top, ACTIV, x0 + 0.1, vdd0 + 0.15, x1 - 0.1, vdd0 + 0.45)
        box(top, PSD, x0, y0 + row.p_bottom - 0.35, x1, y0 + row.p_top + 0.3)
        box(top, NWELL, x0 - 0.3, y0 + row.p_bottom - 0.31, x1 + 0.3, y0 + row.height)
        x = x0 + 0.3
        while x + 0.3 < x1:
            for y in (y0 + 0.3, vdd0 + 0.3):
                square(top, CONT, x, y, CONT_SIZE)
            x += 0.5
        row.vss_y = snap(y0 + 0.3)
        row.vdd_y = snap(vdd0 + 0.3)

    def drop(self, port, y):
        """Metal3 from a cell's port track to a Metal4 track at y"""
        x, ty = port
        via(self.top, VIA2, x, ty)
        vertical(self.top, METAL3, x, ty, y)
        via(self.top, VIA3, x, y)

    def wire(self, ports, y):
        """Join ports on one Metal4 track"""
        for port in ports:
            self.drop(port, y)
        xs = [port[0] for port in ports]
        horizontal(self.top, METAL4, y, min(xs), max(xs))

    def tie(self, port, rail_y):
        """Join a port to a rail through a stack at its column"""
        x, ty = port
        via(self.top, VIA2, x, ty)
        vertical(self.top, METAL3, x, ty, rail_y)
        via(self.top, VIA2, x, rail_y)
        box(self.top, METAL2, x - WIRE / 2, rail_y - 0.3, x + WIRE / 2, rail_y + 0.3)
        via(self.top, VIA1, x, rail_y)

    def label(self, text, layer, pin, x, y, size):
        square(self.top, pin, x, y, size)
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


def build():
    block = Block()
    gap = 2.5

    # rows from the bottom up, so every row knows its own height first
    # The tree's own wires run under it, one level a track, spread apart
    # so that each wire of a level sees the same neighbours.
    n2_track = 1.75
    n1_track = snap(n2_track + 3.5)
    tree_row, tree = block.add_row([nand_spec("combiner_nand1", 2.4, 1.5), nor_spec(),
                                    nand_spec("combiner_nand3", 6.0, 3.0)],
                                   snap(n1_track + gap / 2))
    channel_cd = snap(tree_row.y0 + tree_row.height + gap)
    latch_row, latch = block.add_row([latch_spec()], snap(channel_cd + gap))
    channel_bc = snap(latch_row.y0 + latch_row.height + gap)
    gate_row, gates = block.add_row([set_spec(), reset_spec()],
                                    snap(channel_bc + 3 * TRACK_PITCH + gap))
    channel_ab = snap(gate_row.y0 + gate_row.height + gap)
    tap_row, taps = block.add_row([tap_spec()], snap(channel_ab + gap))
    top_edge = snap(tap_row.y0 + tap_row.height + gap)

    # tap buffers at the line's pitch
    tap_ports = [block.place(tap_row, taps, "combiner_tap", k * PITCH) for k in range(17)]

    # gates alternate set and reset between the taps, a dummy at each end
    gate_ports = {}
    gate_ports[-1] = block.place(gate_row, gates, "combiner_reset", -0.5 * PITCH)
    for i in range(16):
        name = "combiner_set" if i % 2 == 0 else "combiner_reset"
        gate_ports[i] = block.place(gate_row, gates, name, (i + 0.5) * PITCH)
    gate_ports[16] = block.place(gate_row, gates, "combiner_set", 16.5 * PITCH)

    # latches under their gate pairs, the dummy under the last set gate
    latch_ports = [block.place(latch_row, latch, "combiner_latch", (2 * j + 1) * PITCH)
                   for j in range(9)]

    # the tree as a binary H
    level1 = [block.place(tree_row, tree, "combiner_nand1", (4 * m + 2) * PITCH) for m in range(4)]
    level2 = [block.place(tree_row, tree, "combiner_nor2", (8 * m + 4) * PITCH) for m in range(2)]
    level3 = block.place(tree_row, tree, "combiner_nand3", 8 * PITCH)
    tree_dummy = block.place(tree_row, tree, "combiner_nand1", 17 * PITCH)

    # rails, taps and wells
    left = snap(-1.5 * PITCH - 3.0)
    right = snap(18 * PITCH + 1.0)
    for row in block.rows:
        block.rails(row, left, right)

    # tap inputs, all the same length from the top edge
    for k, ports in enumerate(tap_ports):
        x, ty = ports["a"]
        via(block.top, VIA2, x, ty)
        vertical(block.top, METAL3, x, ty, top_edge)
        block.label(f"tap{k}", METAL3_TEXT, METAL3_PIN, x, top_edge, WIRE)

    # buffered taps, each to the b input on its left and the a input on its right
    b_track = snap(channel_ab + gap / 2)
    for k in range(17):
        block.wire([gate_ports[k - 1]["b"], tap_ports[k]["y"], gate_ports[k]["a"]], b_track)

    # set and reset outputs to the latches
    slice_track = snap(channel_bc + gap / 2)
    for j in range(8):
        block.wire([gate_ports[2 * j]["y"], latch_ports[j]["sb"]], slice_track)
        block.wire([latch_ports[j]["r"], gate_ports[2 * j + 1]["y"]], slice_track)
    block.wire([gate_ports[16]["y"], latch_ports[8]["sb"]], slice_track)
    block.wire([gate_ports[-1]["y"], latch_ports[8]["r"]], snap(slice_track + 3 * TRACK_PITCH))

    # the dummy gates' spare inputs
    block.tie(gate_ports[-1]["a"], gate_row.vss_y)
    block.tie(gate_ports[16]["b"], gate_row.vdd_y)
    block.tie(tree_dummy["b"], tree_row.vdd_y)

    # latches into the tree
    qb_track = snap(channel_cd - gap / 2)
    for m in range(4):
        block.wire([latch_ports[2 * m]["qb"], level1[m]["a"]], qb_track)
        block.wire([level1[m]["b"], latch_ports[2 * m + 1]["qb"]], qb_track)
    block.wire([tree_dummy["a"], latch_ports[8]["qb"]], qb_track)
    for m in range(2):
        block.wire([level1[2 * m]["y"], level2[m]["a"]], n1_track)
        block.wire([level2[m]["b"], level1[2 * m + 1]["y"]], n1_track)
    block.wire([level2[0]["y"], level3["a"]], n2_track)
    block.wire([level3["b"], level2[1]["y"]], n2_track)

    # ck leaves at the bottom edge
    x, ty = level3["y"]
    via(block.top, VIA2, x, ty)
    vertical(block.top, METAL3, x, ty, 0.0)
    block.label("ck", METAL3_TEXT, METAL3_PIN, x, 0.0, WIRE)

    # supply straps on Metal2 down the left edge
    straps = {"vss": snap(left + 0.8), "vdd": snap(left + 2.3)}
    bottom = 0.0
    ceiling = tap_row.y0 + tap_row.height
    for net, x in straps.items():
        box(block.top, METAL2, x - 0.5, bottom, x + 0.5, ceiling)
        for row in block.rows:
            y = row.vss_y if net == "vss" else row.vdd_y
            for dx in (-0.25, 0.25):
                via(block.top, VIA1, x + dx, y)
        block.label(net, METAL2_TEXT, METAL2_PIN, x, ceiling - 0.5, 0.8)
    return block.library


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/combiner.gds")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library = build()
    library.write_gds(str(out))
    print(f"layout: wrote {out}")


if __name__ == "__main__":
    main()
