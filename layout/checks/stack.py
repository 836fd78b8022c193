from pathlib import Path

import klayout.db as db

NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
PSDM = (94, 20)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)

CONDUCTORS = {
    "tap": TAP,
    "poly": POLY,
    "li": (67, 20),
    "met1": (68, 20),
    "met2": (69, 20),
    "met3": (70, 20),
    "met4": (71, 20),
    "met5": (72, 20),
}

CUTS = {
    "licon": (66, 44),
    "mcon": (67, 44),
    "via": (68, 44),
    "via2": (69, 44),
    "via3": (70, 44),
    "via4": (71, 44),
}

LINKS = [
    ("tap", "licon", "li"),
    ("sd", "licon", "li"),
    ("poly", "licon", "li"),
    ("li", "mcon", "met1"),
    ("met1", "via", "met2"),
    ("met2", "via2", "met3"),
    ("met3", "via3", "met4"),
    ("met4", "via4", "met5"),
]

# label and pin purposes, and text left on the drawing layer
TEXT_PURPOSES = (5, 16, 20)


class Unusable(Exception):
    pass


class Cell:
    def __init__(self, path, name):
        if not Path(path).is_file():
            raise Unusable(f"no file {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise Unusable(f"cannot read {path}: {str(error).splitlines()[0]}")
        self.cell = self.layout.cell(name)
        if self.cell is None:
            raise Unusable(f"no cell {name} in {path}")
        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def texts(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Texts()
        return db.Texts(self.cell.begin_shapes_rec(index))

    def gates(self):
        return (self.region(POLY) & self.region(DIFF)).merged()

    def um(self, box):
        return (box.left * self.dbu, box.bottom * self.dbu, box.right * self.dbu, box.top * self.dbu)


class Stack:
    def __init__(self, cell):
        self.cell = cell
        self.conductors = {name: cell.region(layer) for name, layer in CONDUCTORS.items()}
        # Resistor bodies are taken out of poly, so that a poly resistor does not join its two ends.
        self.conductors["poly"] -= cell.region(POLY_RESISTOR)
        # Source and drain are split at the gate, so that a channel does not join them.
        self.conductors["sd"] = cell.region(DIFF) - self.conductors["poly"]
        self.cuts = {name: cell.region(layer) for name, layer in CUTS.items()}

    def net(self, seeds):
        net = {name: db.Region() for name in self.conductors}
        for name, seed in seeds.items():
            net[name] = self.conductors[name].interacting(seed)
        grown = True
        while grown:
            grown = False
            for lower, cut, upper in LINKS:
                for start, end in ((lower, upper), (upper, lower)):
                    hits = self.cuts[cut].interacting(net[start])
                    reached = self.conductors[end].interacting(net[end] + hits)
                    if reached.count() > net[end].count():
                        net[end] = reached
                        grown = True
        return net

    def labels(self, text):
        found = {}
        for name, (layer, _) in CONDUCTORS.items():
            if name in ("tap", "poly"):
                continue
            texts = db.Texts()
            for purpose in TEXT_PURPOSES:
                texts += self.cell.texts((layer, purpose)).with_text(text, False)
            if not texts.is_empty():
                found[name] = texts
        return found

    def labelled(self, text):
        labels = self.labels(text)
        if not labels:
            return None
        return self.net({name: self.conductors[name].interacting(texts) for name, texts in labels.items()})

    def touches(self, net, text):
        return any(not net[name].interacting(texts).is_empty() for name, texts in self.labels(text).items())
