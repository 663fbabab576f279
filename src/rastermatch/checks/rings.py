import klayout.db as kdb

from .gds import Drawing

SUPPLY = {"n": "vss", "p": "vdd"}
CUTS = (("licon", "tap", "li"), ("mcon", "li", "met1"), ("via", "met1", "met2"))
LABELS = {"met1": "met1_label", "met2": "met2_label"}


class Network:
    """Flat conductors of a drawing, traced from a tap polygon to the labels on its net."""

    def __init__(self, drawing):
        self.conductors = {name: drawing.region(name).merged() for name in ("tap", "li", "met1", "met2")}
        self.cuts = {name: drawing.region(name).merged() for name, _, _ in CUTS}
        self.labels = {metal: drawing.texts(label) for metal, label in LABELS.items()}
        self.known = {}

    def names(self, tap_polygon):
        key = str(tap_polygon)
        if key not in self.known:
            self.known[key] = self.trace(tap_polygon)
        return self.known[key]

    def trace(self, tap_polygon):
        net = {name: kdb.Region() for name in self.conductors}
        net["tap"] = self.conductors["tap"].interacting(kdb.Region(tap_polygon))
        grown = True
        while grown:
            grown = False
            for cut, lower, upper in CUTS:
                for source, target in ((lower, upper), (upper, lower)):
                    through = self.cuts[cut].interacting(net[source])
                    reached = self.conductors[target].interacting(net[target] + through)
                    if reached.count() > net[target].count():
                        net[target] = reached
                        grown = True
        names = set()
        for metal, texts in self.labels.items():
            names.update(text.string for text in texts.interacting(net[metal]).each())
        return names


def encloses(ring, gates):
    """True where one hole of the ring polygon holds every gate."""
    extent = gates.bbox()
    for number in range(ring.holes()):
        hole = kdb.Polygon(list(ring.each_point_hole(number)))
        if extent.inside(hole.bbox()) and gates.not_inside(kdb.Region(hole)).is_empty():
            return True
    return False


def missing_rings(path, cell_name=None):
    """Names of the groups without a closed ring of the right type tied to its supply."""
    drawing = Drawing(path, cell_name)
    nwell = drawing.region("nwell")
    tap = drawing.region("tap").merged()
    rings = {
        "n": [ring for ring in tap.inside(drawing.region("psdm")).outside(nwell).each() if ring.holes()],
        "p": [ring for ring in tap.inside(drawing.region("nsdm")).inside(nwell).each() if ring.holes()],
    }
    network = Network(drawing)

    missing = []
    for name, group in sorted(drawing.groups.items()):
        gates = kdb.Region()
        for gate in group.gates():
            gates.insert(gate)
        supply = SUPPLY[group.polarity]
        if not any(encloses(ring, gates) and supply in network.names(ring) for ring in rings[group.polarity]):
            missing.append(name)
    return missing


def open_rings(paths, cell_name=None):
    return sum(len(missing_rings(path, cell_name)) for path in paths)
