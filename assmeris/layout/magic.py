from .geometry import Rect, bbox

# Magic sky130A layer names that the primitives draw with
LAYERS = {
    "nwell", "pdiff", "ndiff", "pmos", "pmoslvt", "pmoshvt", "nmos", "nmoslvt", "poly", "pdc", "ndc", "pc",
    "nsubdiff", "nsubdiffcont", "psubdiff", "psubdiffcont",
    "locali", "mcon", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4",
    "mimcap", "mimcc",
    "uhrpoly", "xpc",
}

# Painted in this order, so that a contact always ends up on top of its residues
PAINT_ORDER = [
    "nwell", "pdiff", "ndiff", "nsubdiff", "psubdiff", "poly", "pmos", "pmoslvt", "pmoshvt", "nmos", "nmoslvt",
    "pdc", "ndc", "nsubdiffcont", "psubdiffcont", "pc", "uhrpoly", "xpc",
    "locali", "mcon", "metal1", "via1", "metal2", "via2", "metal3", "mimcap", "mimcc",
    "via3", "metal4",
]

LABEL_LAYERS = {"locali", "metal1", "metal2", "metal3", "metal4"}


def um(value_nm):
    return f"{value_nm / 1000:.3f}um"


class Layout:
    def __init__(self, name):
        self.name = name
        self.shapes = []
        self.labels = []

    def paint(self, layer, rect):
        if layer not in LAYERS:
            raise ValueError(f"unknown layer {layer!r}")
        if not isinstance(rect, Rect):
            raise TypeError(f"expected a Rect, got {rect!r}")
        self.shapes.append((layer, rect))
        return rect

    def label(self, text, layer, rect, port=True):
        if layer not in LABEL_LAYERS:
            raise ValueError(f"label {text!r} must sit on metal, not {layer!r}")
        if not any(shape_layer == layer and shape.contains(rect) for shape_layer, shape in self.shapes):
            raise ValueError(f"label {text!r} is not on drawn {layer}")
        self.labels.append((text, layer, rect, port))

    def place(self, other, mapping):
        """Paint every shape of another layout through mapping, a function from Rect to Rect."""
        for layer, rect in other.shapes:
            self.paint(layer, mapping(rect))

    def rects(self, layer):
        return [rect for shape_layer, rect in self.shapes if shape_layer == layer]

    def bbox(self):
        return bbox(rect for _, rect in self.shapes)

    def tcl(self, mag_dir, gds_path):
        lines = [
            "drc off",
            f"load {self.name} -silent",
            "select top cell",
            "erase *",
        ]
        for layer in PAINT_ORDER:
            for rect in self.rects(layer):
                lines.append(f"box values {um(rect.x1)} {um(rect.y1)} {um(rect.x2)} {um(rect.y2)}")
                lines.append(f"paint {layer}")

        ports = [entry for entry in self.labels if entry[3]]
        for index, (text, layer, rect, port) in enumerate(self.labels):
            lines.append(f"box values {um(rect.x1)} {um(rect.y1)} {um(rect.x2)} {um(rect.y2)}")
            lines.append(f"label {text} c {layer}")
            if port:
                lines.append(f"port make {ports.index((text, layer, rect, port)) + 1}")

        lines += [
            "select top cell",
            f"gds write {gds_path}",
            f"cd {mag_dir}",
            f"save {self.name}",
            "quit -noprompt",
        ]
        return "\n".join(lines) + "\n"
