from collections import Counter
from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as db

from .. import tech


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    polarity: str          # nmos or pmos
    gate: str              # net name, "" when the net carries no label
    diffusions: frozenset  # source and drain net names
    box: db.Box            # gate region (GatPoly & Activ), database units
    centre: tuple          # gate region centre in um, as Fractions
    size: tuple            # W and L in um from the extractor, rounded to the database unit

    def where(self):
        return f"({float(self.centre[0]):.4f}, {float(self.centre[1]):.4f})"


@dataclass(frozen=True)
class Capacitor:
    top: str               # net of the MIM plate, "" when the net carries no label
    bottom: str            # net of the Metal5 under it
    box: db.Box            # MIM shape, database units
    centre: tuple          # in um, as Fractions
    size: tuple            # width and height in um

    def where(self):
        return f"({float(self.centre[0]):.4f}, {float(self.centre[1]):.4f})"


@dataclass
class Drawing:
    cell: str
    dbu: Fraction
    transistors: list
    pieces: Counter        # named nets and how many separate nets carry each name
    activ: db.Region
    gates: db.Region
    nwell: db.Region
    substrate_tap: db.Region
    well_tap: db.Region
    capacitors: list = field(default_factory=list)
    net_metal: dict = field(default_factory=dict)   # (net, layer) -> Region of that net's shapes, top metals only
    net_diffusion: dict = field(default_factory=dict)   # net -> Region of that net's source, drain and tap diffusion

    def um(self, value):
        return value * self.dbu


def read(path, cell_name):
    layout, top = top_cell(path, cell_name)
    drop_placed_labels(layout, top)
    top.flatten(-1, True)
    return extract(layout, top)


def drop_placed_labels(layout, top):
    """Removes the pin labels of every cell that the top cell places, so that only the top cell's labels name nets.

    A placed library cell labels its nets in its own terms (g1, d1, b), and a net with two names is read as one
    joined name (g1,o2), so the role nets of a larger cell's group file would not be found.
    """
    layers = [index(layout, (metal[0], tech.TEXT)) for metal in tech.METAL_STACK]
    for number in top.called_cells():
        cell = layout.cell(number)
        for layer in layers:
            shapes = cell.shapes(layer)
            for text in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(text)


def top_cell(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"unreadable GDS {path}: {str(error).splitlines()[0]}") from None
    tops = [cell for cell in layout.top_cells() if cell.name == cell_name]
    if not tops:
        names = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        raise LayoutError(f"{path} has no top cell {cell_name} (top cells: {names})")
    return layout, tops[0]


def index(layout, layer):
    return layout.layer(layer[0], layer[1])


def flat(layout, top, layer):
    return db.Region(top.begin_shapes_rec(index(layout, layer))).merged()


def extract(layout, top):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(name, pair):
        return l2n.make_polygon_layer(index(layout, pair), name)

    # DRAWN LAYERS
    activ = layer("activ", tech.ACTIV)
    poly = layer("gatpoly", tech.GATPOLY)
    psd = layer("psd", tech.PSD)
    nwell = layer("nwell", tech.NWELL)
    cont = layer("cont", tech.CONT)
    metals = [layer(f"metal{k}", metal) for k, metal in enumerate(tech.METAL_STACK, 1)]
    vias = [layer(f"via{k}", via) for k, via in enumerate(tech.VIA_STACK, 1)]
    labels = [l2n.make_text_layer(index(layout, (metal[0], tech.TEXT)), f"label{k}")
              for k, metal in enumerate(tech.METAL_STACK, 1)]
    mim = layer("mim", tech.MIM)
    vmim = layer("vmim", tech.VMIM)

    # DEVICE LAYERS
    gate = activ & poly
    diffusion = activ - poly
    pdiff = diffusion & psd
    ndiff = diffusion - psd
    pgate = gate & psd
    ngate = gate - psd
    for region, name in ((pdiff, "pdiff"), (ndiff, "ndiff"), (pgate, "pgate"), (ngate, "ngate")):
        l2n.register(region, name)
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"), {"SD": pdiff, "G": pgate, "P": poly, "W": nwell})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": ndiff, "G": ngate, "P": poly})

    # CONNECTIVITY
    # The MIM plate is a conductor of its own, joined only through Vmim to TopMetal1, never to the Metal5 under it.
    for conductor in [poly, pdiff, ndiff, nwell, cont, mim, vmim] + metals + vias:
        l2n.connect(conductor)
    l2n.connect(mim, vmim)
    l2n.connect(vmim, metals[5])
    for conductor in (poly, pdiff, ndiff):
        l2n.connect(conductor, cont)
    l2n.connect(nwell, ndiff)
    l2n.connect(cont, metals[0])
    for lower, via, upper in zip(metals, vias, metals[1:]):
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    for metal, label in zip(metals, labels):
        l2n.connect(metal, label)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    dbu = Fraction(str(layout.dbu))
    transistors = []
    pieces = Counter()
    capacitors = []
    net_metal = {}
    net_diffusion = {}
    if circuit is not None:
        pieces.update(net.name for net in circuit.each_net() if net.name)
        transistors = [transistor(l2n, device, dbu) for device in circuit.each_device()]
        capacitors = [capacitor(l2n, mim, metals[4], polygon, dbu) for polygon in flat(layout, top, tech.MIM).each()]
        for net in circuit.each_net():
            if net.name:
                for name, region in (("topmetal1", metals[5]), ("topmetal2", metals[6])):
                    shapes = l2n.shapes_of_net(net, region, True)
                    net_metal.setdefault((net.name, name), db.Region()).insert(shapes)
                for region in (pdiff, ndiff):
                    net_diffusion.setdefault(net.name, db.Region()).insert(l2n.shapes_of_net(net, region, True))

    # TAP DIFFUSION
    drawn = {name: flat(layout, top, pair) for name, pair in
             (("activ", tech.ACTIV), ("gatpoly", tech.GATPOLY), ("psd", tech.PSD), ("nwell", tech.NWELL))}
    substrate_tap = ((drawn["activ"] & drawn["psd"]) - drawn["nwell"] - drawn["gatpoly"]).merged()
    well_tap = (((drawn["activ"] - drawn["psd"]) & drawn["nwell"]) - drawn["gatpoly"]).merged()
    gates = (drawn["activ"] & drawn["gatpoly"]).merged()
    return Drawing(top.name, dbu, transistors, pieces, drawn["activ"], gates, drawn["nwell"],
                   substrate_tap, well_tap, capacitors, net_metal, net_diffusion)


def net_name(device, terminal):
    net = device.net_for_terminal(device.device_class().terminal_id(terminal))
    return net.name if net is not None and net.name else ""


def transistor(l2n, device, dbu):
    shapes = l2n.shapes_of_terminal(device.terminal_ref("G"), db.ICplxTrans())
    region = db.Region()
    for part in shapes.values():
        region += part
    box = region.bbox()
    if box.empty():
        raise LayoutError(f"device {device.expanded_name()} has no gate shape")
    centre = (Fraction(box.left + box.right, 2) * dbu, Fraction(box.bottom + box.top, 2) * dbu)
    polarity = "pmos" if device.device_class().name == "PMOS" else "nmos"
    size = tuple(Fraction(round(device.parameter(name) / float(dbu))) * dbu for name in ("W", "L"))
    return Transistor(polarity, net_name(device, "G"), frozenset((net_name(device, "S"), net_name(device, "D"))),
                      box, centre, size)


def capacitor(l2n, mim, metal5, polygon, dbu):
    box = polygon.bbox()
    if not polygon.is_box():
        raise LayoutError(f"MIM shape at {box} is not a rectangle")
    centre = box.center()
    nets = []
    for region in (mim, metal5):
        net = l2n.probe_net(region, db.Point(centre.x, centre.y))
        nets.append(net.name if net is not None and net.name else "")
    middle = (Fraction(box.left + box.right, 2) * dbu, Fraction(box.bottom + box.top, 2) * dbu)
    return Capacitor(nets[0], nets[1], box, middle, (box.width() * dbu, box.height() * dbu))
