# ==============================================================================
# extract.py : R and C by Magic, spiral model at its pins
# ==============================================================================
# Magic cannot extract an inductor, so the shapes inside each IND marker are
# cut from a copy of the GDS, Magic extracts R and C of the rest with the kit's
# tech file, and the spiral's model is placed at the pins. Every finger and
# every resistor that Magic writes is kept.
#
# Magic's extresist builds a net's resistor network from the net's port label
# to the device terminals on it, and names the node at the label after the
# net. So each spiral pin must carry the cell's port label where the lead
# leaves the marker, and the model attaches to that node. A net that reaches
# no device gets no resistor at all, only its capacitance. A stand-in metal
# resistor across the cut marker would give the pins nodes of their own, but
# Magic 8.3.629's extresist crashes on any metal resistor device.
#
# The netlist's header names the GDS it was made from and that file's SHA-256,
# so that a check can refuse an extraction of another layout. File times would
# not do, since a copy gives the same layout a new time. KLayout writes the
# time into the GDS, so every build changes the hash and needs a new
# extraction, as make views runs it.

import hashlib
import os
import pathlib
import re
import shutil
import subprocess

import klayout.db as db

from rakcell import gdsfile, kit, netlist

MARKER     = (27, 0)       # IND drawing
MARKER_PIN = (27, 2)       # IND pin
MARKER_TXT = (27, 25)      # IND text
PIN_METALS = ("TopMetal2", "TopMetal1")
PIN_NAMES  = ("LA", "LB")
SUBSTRATE  = "VSS"
MODEL      = "inductor"
REACH      = 0.01          # um, a label just past the pin box still counts
SOURCE     = "gds"         # header keys of the GDS read and its SHA-256
SOURCE_SHA = "gds_sha256"
SHA256     = re.compile(r"[0-9a-f]{64}")

MAGIC_SCRIPT = """\
gds read {gds}
load {cell}
select top cell
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {out}
quit -noprompt
"""


class ExtractError(RuntimeError):
    """The cell cannot be extracted; the message names the cause."""


# ------------------------------------------------------------------------------
# Spirals in the layout
# ------------------------------------------------------------------------------

def _texts(cell, layer):
    """(string, point) of every text on LAYER in CELL, flat."""
    layout = cell.layout()
    index  = layout.find_layer(*layer)
    found  = []
    if index is None or index < 0:
        return found
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            point = shapes.trans() * shape.text.trans.disp
            found.append((shape.text.string, db.Point(point.x, point.y)))
        shapes.next()
    return found


def _inside(region, point):
    """True where POINT lies in REGION or on its edge."""
    return any(polygon.inside(point) for polygon in region.each())


def _region(cell, layer):
    index = cell.layout().find_layer(*layer)
    if index is None or index < 0:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")


class _Tracer:
    """Port labels on each net of the metal stack, with the markers cut out."""

    def __init__(self, cell, markers):
        layout    = cell.layout()
        self.dbu  = layout.dbu
        self.l2n  = db.LayoutToNetlist(cell.name, layout.dbu)
        self.wire = {}
        previous  = None
        for name in STACK:
            region = _region(cell, kit.layer(name)) - markers
            self.l2n.register(region, name)
            self.l2n.connect(region)
            if previous is not None:
                self.l2n.connect(previous, region)
            previous = region
            if "Via" in name:
                continue
            self.wire[name] = region
            index = layout.find_layer(*kit.layer(name, kit.TEXT))
            texts = db.Texts() if index is None else db.Texts(cell.begin_shapes_rec(index))
            texts = texts.interacting(region)
            self.l2n.register(texts, f"{name}.text")
            self.l2n.connect(region, texts)
        self.l2n.extract_netlist()

    def names(self, metal, point):
        """Every port label on the net of METAL at POINT, none where no metal lies there."""
        net = self.l2n.probe_net(self.wire[metal], db.DPoint(point.x * self.dbu, point.y * self.dbu))
        if net is None or not net.name:
            return set()
        return set(net.name.split(","))


def spirals(cell):
    """Each IND marker with the net at its LA and LB pins."""
    return [(marker, nets) for marker, nets, _ in _spirals(cell)]


def _spirals(cell):
    """Each IND marker, the net at its LA and LB pins, and each pin label's place and net.

    A spiral's own pin labels name the pins only in the spiral's cell. Placed
    in a larger cell, the pin takes the one other port label on its net,
    traced through the metal stack with the markers cut out.
    """
    layout  = cell.layout()
    markers = _region(cell, MARKER)
    if markers.is_empty():
        raise ExtractError(f"cell {cell.name} holds no spiral marker (IND layer {MARKER[0]}/{MARKER[1]})")
    tracer = _Tracer(cell, markers)

    pins   = _region(cell, MARKER_PIN)
    names  = _texts(cell, MARKER_TXT)
    labels = [(text, point, metal) for metal in PIN_METALS
              for text, point in _texts(cell, kit.layer(metal, kit.TEXT))]
    reach  = int(round(REACH / layout.dbu))

    found = []
    for marker in markers.each():
        edges  = db.Region(marker).edges()
        inside = db.Region(marker)
        nets   = {}
        places = {}
        for pin in pins.interacting(edges).each():
            box   = pin.bbox()
            roles = {text for text, point in names if box.contains(point)}
            if len(roles) != 1 or not roles <= set(PIN_NAMES):
                continue
            role = roles.pop()
            grown = box.enlarged(reach, reach)
            outside = [(text, point, metal) for text, point, metal in labels
                       if grown.contains(point) and not _inside(inside, point)]
            where   = f"({box.center().x * layout.dbu:.3f}, {box.center().y * layout.dbu:.3f})"
            if len({text for text, _, _ in outside}) != 1:
                raise ExtractError(f"spiral pin {role} at {where} carries {len({text for text, _, _ in outside})} "
                                   "port labels outside the marker; it needs exactly one, where the lead leaves "
                                   "the marker")
            text, point, metal = outside[0]
            others = tracer.names(metal, point) - set(PIN_NAMES)
            if len(others) > 1:
                raise ExtractError(f"spiral pin {role} at {where} reaches the port labels "
                                   f"{' '.join(sorted(others))}; its net needs one name")
            nets[role] = others.pop() if others else text
            for label, at, _ in outside:
                places[(label, at.x, at.y)] = nets[role]
        missing = [role for role in PIN_NAMES if role not in nets]
        if missing:
            box = marker.bbox()
            raise ExtractError(f"spiral marker at ({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}) "
                               f"has no {' or '.join(missing)} pin on its edge")
        found.append((marker, nets, places))
    return found


def _copy(gds_in, gds_out, cell_name, inside):
    """Copy of the GDS that keeps the shapes inside the IND markers, or with INSIDE false those outside."""
    layout = gdsfile.read(gds_in, ExtractError)
    cell   = layout.cell(cell_name)
    if cell is None:
        raise ExtractError(f"GDS file {gds_in} has no cell {cell_name!r}")
    found = _spirals(cell)

    # Magic joins every piece that carries one label name, so a subcell's
    # label such as the varactor's GP would short its net to the top cell's GP.
    own = {(index, shape.text.string, shape.text.trans.disp.x, shape.text.trans.disp.y)
           for index in layout.layer_indexes() for shape in cell.shapes(index).each() if shape.is_text()}

    cell.flatten(-1, True)
    markers = db.Region()
    for marker, _, _ in found:
        markers.insert(marker)
    renamed = {place: net for _, _, places in found for place, net in places.items()}
    for info in layout.layer_infos():
        index  = layout.layer(info)
        shapes = cell.shapes(index)
        kept   = db.Region(shapes) & markers if inside else db.Region(shapes) - markers
        texts  = [_renamed(shape.text, renamed, inside) for shape in shapes.each() if shape.is_text()
                  and inside == _inside(markers, db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y))
                  and (inside or _owned(shape.text, index, own, renamed))]
        shapes.clear()
        shapes.insert(kept)
        for text in texts:
            shapes.insert(text)
    layout.write(os.fspath(gds_out))
    return [nets for _, nets, _ in found]


def _owned(text, index, own, renamed):
    """True for a label of the top cell itself or a spiral's pin label."""
    place = (text.string, text.trans.disp.x, text.trans.disp.y)
    return (index,) + place in own or place in renamed


def _renamed(text, renamed, inside):
    """TEXT outside the markers, a spiral's own pin label given its net's name."""
    place = (text.string, text.trans.disp.x, text.trans.disp.y)
    if inside or place not in renamed:
        return text
    return db.Text(renamed[place], text.trans)


def cut(gds_in, gds_out, cell_name):
    """Copy of the GDS with every shape inside the IND markers removed."""
    return _copy(gds_in, gds_out, cell_name, inside=False)


def keep(gds_in, gds_out, cell_name):
    """Copy of the GDS with only the shapes inside the IND markers, cut's complement."""
    return _copy(gds_in, gds_out, cell_name, inside=True)


# ------------------------------------------------------------------------------
# The schematic's spirals and ports
# ------------------------------------------------------------------------------

def schematic(path, cell_name):
    """Ports of CELL_NAME and its inductor instances as (nodes, parameters)."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ExtractError(f"cannot read schematic {path}: {error}") from error

    ports, instances, inside = None, [], False
    for line in netlist.lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell_name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX" and MODEL in words:
            at = words.index(MODEL)
            parameters = " ".join(words[at + 1:])
            if at != 4 or not re.fullmatch(r"(\S+=\S+\s*)+", parameters):
                raise ExtractError(f"{path}: cannot read inductor instance {line.strip()!r}")
            instances.append((words[1:4], parameters))
    if ports is None:
        raise ExtractError(f"{path} holds no subcircuit {cell_name}")
    if not instances:
        raise ExtractError(f"{path}: subcircuit {cell_name} holds no {MODEL} instance")
    return ports, instances


# ------------------------------------------------------------------------------
# Magic
# ------------------------------------------------------------------------------

CAPACITANCE_SCRIPT = """\
gds read {gds}
load {cell}
select top cell
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {out}
quit -noprompt
"""


def magic(gds, cell_name, folder, script_text=MAGIC_SCRIPT):
    """Magic's extraction of CELL_NAME in FOLDER; returns the netlist text."""
    if shutil.which("magic") is None:
        raise ExtractError("magic is not on PATH")
    rc = kit.kit_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rc.is_file():
        raise ExtractError(f"the kit has no Magic start-up file {rc}")

    folder = pathlib.Path(folder)
    out = folder / f"{cell_name}.magic.spice"
    out.unlink(missing_ok=True)
    script = folder / "extract.tcl"
    script.write_text(script_text.format(gds=pathlib.Path(gds).resolve(), cell=cell_name, out=out.name))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
                            cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "magic.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ExtractError(f"magic exited {result.returncode} on {cell_name}; see {folder / 'magic.out'}")
    if not out.is_file():
        raise ExtractError(f"magic wrote no netlist for {cell_name}; see {folder / 'magic.out'}")
    return out.read_text()


def assemble(magic_text, cell_name, ports, instances, nets):
    """Magic's netlist in the schematic's port order, with the spiral models."""
    lines  = netlist.lines(magic_text)
    header = [k for k, line in enumerate(lines) if line.lower().startswith(f".subckt {cell_name.lower()} ")
              or line.lower() == f".subckt {cell_name.lower()}"]
    if len(header) != 1:
        raise ExtractError(f"Magic's netlist holds {len(header)} subcircuits named {cell_name}")
    start = header[0]
    end = next((k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise ExtractError(f"Magic's netlist of {cell_name} has no .ends")

    magic_ports = lines[start].split()[2:]
    absent = [port for port in ports if port not in magic_ports]
    if absent:
        raise ExtractError(f"Magic's netlist of {cell_name} lacks the ports {' '.join(absent)}")
    if SUBSTRATE not in ports:
        raise ExtractError(f"cell {cell_name} has no {SUBSTRATE} port for the spiral's substrate")

    placed = []
    for number, pins in enumerate(nets):
        match = [item for item in instances if item[0][:2] == [pins["LA"], pins["LB"]]]
        if len(match) != 1:
            raise ExtractError(f"the spiral with LA on {pins['LA']} and LB on {pins['LB']} matches "
                               f"{len(match)} inductor instances of the schematic")
        nodes, parameters = match[0]
        if nodes[2] != SUBSTRATE:
            raise ExtractError(f"the spiral's substrate is on {nodes[2]}; the design puts it on the {SUBSTRATE} port")
        placed.append(f"XSPIRAL{number} {pins['LA']} {pins['LB']} {SUBSTRATE} {MODEL} {parameters}")
    if len(placed) != len(instances):
        raise ExtractError(f"the layout holds {len(placed)} spirals and the schematic {len(instances)}")

    body = floating(lines[start + 1:end], magic_ports)
    return "\n".join([f".subckt {cell_name} {' '.join(ports)}"] + placed + body + [f".ends {cell_name}"]) + "\n"


def _nodes(words):
    """Nodes of an element line: an instance's up to its model, a two-terminal element's first two."""
    plain = [word for word in words[1:] if "=" not in word and not word.startswith("$")]
    if words[0][0] in "Xx":
        return plain[:-1]
    return plain[:2]


def floating(body, ports):
    """BODY without the capacitors on nodes that no device, resistor or port reaches.

    Magic writes the body of each rppd as a node of its own, held only by
    capacitors and marked FLOATING, which leaves ngspice's operating point
    singular. The kit's rppd model carries the body's capacitance to the
    substrate itself, so these capacitors are dropped.
    """
    held = set(ports)
    for line in body:
        words = line.split()
        if words and words[0][0] in "XxRr":
            held |= set(_nodes(words))
    kept, dropped = [], 0
    for line in body:
        words = line.split()
        if words and words[0][0] in "Cc" and not set(_nodes(words)) <= held:
            dropped += 1
            continue
        kept.append(line)
    if dropped:
        kept.insert(0, f"* {dropped} capacitors on floating resistor bodies dropped")
    return kept


# ------------------------------------------------------------------------------
# The GDS an extraction was made from
# ------------------------------------------------------------------------------

def digest(gds, error=ExtractError):
    """SHA-256 of the file GDS in hexadecimal; ERROR names what went wrong."""
    path = pathlib.Path(gds)
    if not path.exists():
        raise error(f"GDS file {path} does not exist")
    if not path.is_file():
        raise error(f"GDS path {path} is not a file")
    try:
        return hashlib.sha256(path.read_bytes()).hexdigest()
    except OSError as cause:
        raise error(f"cannot read GDS file {path}: {cause}") from cause


def source(text, where, error=ExtractError):
    """(path, SHA-256) of the GDS named in the comment lines that open TEXT."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("*"):
            break
        words = line[1:].split(None, 1)
        if words and words[0] in (SOURCE, SOURCE_SHA):
            if words[0] in found:
                raise error(f"{where} names its GDS twice ('* {words[0]}' lines)")
            found[words[0]] = words[1].strip() if len(words) == 2 else ""

    missing = [key for key in (SOURCE, SOURCE_SHA) if key not in found]
    if missing:
        raise error(f"{where} has no {' or '.join(repr('* ' + key) for key in missing)} line in its header, "
                    "so the GDS it was made from is unknown")
    if not found[SOURCE]:
        raise error(f"{where}: the '* {SOURCE}' line names no file")
    if not SHA256.fullmatch(found[SOURCE_SHA]):
        raise error(f"{where}: cannot read the GDS hash {found[SOURCE_SHA]!r}, not 64 hexadecimal digits")
    return found[SOURCE], found[SOURCE_SHA]


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def extract(cell_name, build):
    """build/extracted/CELL.spice from build/gds/CELL.gds and build/spice/CELL.spice."""
    build  = pathlib.Path(build)
    gds    = build / "gds" / f"{cell_name}.gds"
    spice  = build / "spice" / f"{cell_name}.spice"
    folder = build / "extract" / cell_name
    out    = build / "extracted" / f"{cell_name}.spice"

    out.unlink(missing_ok=True)
    ports, instances = schematic(spice, cell_name)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    sha  = digest(gds)
    nets = cut(gds, folder / f"{cell_name}.cut.gds", cell_name)
    magic_text = magic(folder / f"{cell_name}.cut.gds", cell_name, folder)
    text = assemble(magic_text, cell_name, ports, instances, nets)

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {cell_name} extracted : generated by 'rakcell extract {cell_name}'\n"
                   f"* Magic R and C outside the IND markers, spiral model at the marker pins\n"
                   f"* {SOURCE:<11} {gds.resolve()}\n"
                   f"* {SOURCE_SHA:<11} {sha}\n" + text)
    return out
