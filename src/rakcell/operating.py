# ==============================================================================
# operating.py : VCO core devices found by terminals, and op figures
# ==============================================================================
# The finder follows review row U4 of doc/design_review.rst. Extraction
# writes source and drain either way round and may split a net into pieces
# joined by parasitic resistors, so source and drain are an unordered pair
# and nets joined by a plain R element are one net. Kit resistors (rppd and
# the like) are X instances and join nothing.

import dataclasses
import math
import pathlib

from rakcell import bench, netlist
from rakcell import cells as listed
from rakcell.checks import voltage

NMOS_MODELS = ("sg13_lv_nmos", "sg13_hv_nmos")
PMOS_MODELS = ("sg13_lv_pmos", "sg13_hv_pmos")
MIM_MODELS  = ("cap_cmim", "cap_rfcmim")
SPIRAL      = "inductor"        # models/inductor.lib, the spiral model

# the bench's nets for the VCO's ports; VSS is ngspice's ground
BENCH_NETS = {
    "vdd": "vdd", "vss": "0", "en": "en", "vtune": "vtune", "b0": "b0", "b1": "b1",
    "outp": "outp", "outn": "outn", "iref": "iref", "vbias": "vbias", "vgate": "vgate",
}
OUTPUTS  = ("outp", "outn")
GROUND   = "0"
SUPPLY   = "vdd"
INSTANCE = "xdut"


class FinderError(ValueError):
    """A netlist whose core devices cannot be found; the message names why."""


# ------------------------------------------------------------------------------
# Flattened netlist
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Element:
    name:       str          # flattened, as ngspice names it
    model:      str
    nets:       tuple        # flattened nets in the kit's pin order
    parameters: tuple        # 'key=value' words as written
    where:      str


@dataclasses.dataclass
class Circuit:
    elements:  list          # kit devices of interest, in netlist order
    resistors: list          # (net, net) of parasitic R elements
    ports:     tuple         # the top subcircuit's ports as written

    def joined(self):
        """Net to its representative, nets joined by parasitic resistors as one."""
        parent = {}

        def root(net):
            parent.setdefault(net, net)
            while parent[net] != net:
                parent[net] = parent[parent[net]]
                net = parent[net]
            return net

        for first, second in self.resistors:
            a, b = root(first), root(second)
            if a != b:
                # a bench net outranks an inner piece as the name kept
                keep, drop = (a, b) if "." not in a or "." in b else (b, a)
                parent[drop] = keep
        return root


def _statements(path):
    try:
        return voltage._inline(pathlib.Path(path), False, (pathlib.Path(path).resolve(),))
    except voltage.VoltageError as error:
        raise FinderError(str(error)) from error


def _split(words, where):
    """(name, nets, model, parameters) of an X line."""
    first = next((index for index, word in enumerate(words) if "=" in word or word == "params:"), len(words))
    if first < 3 or not all("=" in word or word == "params:" for word in words[first:]):
        raise FinderError(f"{where}: cannot read instance {' '.join(words)!r}")
    parameters = tuple(word for word in words[first:] if "=" in word)
    for word in parameters:
        key, _, value = word.partition("=")
        if not key or not value or not (value[0] in "{'\"" or _is_number(value)):
            raise FinderError(f"{where}: cannot read parameter {word!r} of {words[0]}")
    return words[0], tuple(words[1:first - 1]), words[first - 1], parameters


def _is_number(text):
    try:
        netlist.number(text)
    except ValueError:
        return False
    return True


def _subcircuits(statements):
    """Subcircuits by name, each (ports, lines, where); kit models are passed over."""
    found, current, skipping, control = {}, None, False, False
    for statement in statements:
        words = tuple(word.lower() for word in statement.words)
        head, where = words[0], statement.where
        if control:
            control = head != ".endc"
            continue
        if skipping:
            skipping = head != ".ends"
            continue
        if head == ".control":
            control = True
        elif head == ".subckt":
            if current is not None:
                raise FinderError(f"{where}: .subckt inside subcircuit {current[0]}")
            if len(words) < 2:
                raise FinderError(f"{where}: .subckt without a name")
            if words[1] in voltage.KIT_DEVICES:
                skipping = True
                continue
            if words[1] in found:
                raise FinderError(f"{where}: subcircuit {words[1]} is defined twice")
            ports = tuple(word for word in words[2:] if "=" not in word and word != "params:")
            current = (words[1], ports, [], where)
        elif head == ".ends":
            if current is None:
                raise FinderError(f"{where}: .ends without .subckt")
            found[current[0]] = current[1:]
            current = None
        elif head.startswith("."):
            if head not in voltage.PASSED and head != ".global":
                raise FinderError(f"{where}: cannot read {' '.join(words)!r}")
        elif current is None:
            raise FinderError(f"{where}: element {words[0]} outside any subcircuit")
        else:
            current[2].append((words, where))
    if current is not None:
        raise FinderError(f"{current[3]}: .subckt {current[0]} without .ends")
    return found


def _flatten(name, subcircuits, mapping, prefix, within, circuit):
    ports, lines, _ = subcircuits[name]

    def net(word):
        if word in ("0", "gnd"):
            return GROUND
        return mapping.get(word, prefix + word)

    for words, where in lines:
        head = words[0]
        if head.startswith("r"):
            if len(words) < 4:
                raise FinderError(f"{where}: cannot read resistor {' '.join(words)!r}")
            if "=" not in words[3] and not words[3].startswith("{"):
                netlist.number(words[3], FinderError)
            circuit.resistors.append((net(words[1]), net(words[2])))
        elif head.startswith("c"):
            if len(words) < 4:
                raise FinderError(f"{where}: cannot read capacitor {' '.join(words)!r}")
        elif head.startswith("x"):
            instance, nets, model, parameters = _split(words, where)
            nets = tuple(net(word) for word in nets)
            if model in subcircuits:
                inner = subcircuits[model][0]
                if len(nets) != len(inner):
                    raise FinderError(f"{where}: {instance} has {len(nets)} nets, subcircuit {model} "
                                      f"has {len(inner)} ports")
                if model in within:
                    raise FinderError(f"{where}: subcircuit {model} instantiates itself")
                _flatten(model, subcircuits, dict(zip(inner, nets)), prefix + instance + ".",
                         within + (model,), circuit)
            elif model in voltage.KIT_DEVICES or model == SPIRAL:
                circuit.elements.append(Element(prefix + instance, model, nets, parameters, where))
            else:
                raise FinderError(f"{where}: {instance} names {model}, neither a subcircuit of the netlist "
                                  "nor a kit device")
        else:
            raise FinderError(f"{where}: cannot read element {' '.join(words)!r}")


def read(path, top="vco"):
    """The flattened circuit of subcircuit TOP of a cells netlist, on the bench's nets."""
    subcircuits = _subcircuits(_statements(path))
    if top not in subcircuits:
        raise FinderError(f"{path}: no subcircuit {top}")
    ports = subcircuits[top][0]
    unknown = [port for port in ports if port not in BENCH_NETS]
    if unknown:
        raise FinderError(f"{path}: subcircuit {top} has ports {', '.join(unknown)} that the bench does not feed")
    circuit = Circuit([], [], ports)
    _flatten(top, subcircuits, {port: BENCH_NETS[port] for port in ports}, INSTANCE + ".", (top,), circuit)
    return circuit


# ------------------------------------------------------------------------------
# Device finder
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Pair:
    device: Element
    output: str             # the output its source or drain is on
    other:  str             # the other end of its channel
    gate:   str             # its own gate net, as written
    end:    str             # the channel end on OTHER, as written


@dataclasses.dataclass(frozen=True)
class Core:
    nmos:   tuple           # Pair of each cross-coupled NMOS
    pmos:   tuple           # Pair of each cross-coupled PMOS
    tail:   str             # the PMOS pair's common source net, joined
    tails:  tuple           # (tail device, drain net as written) feeding the tail from VDD
    spiral: Element


def _opposite(output):
    return OUTPUTS[1 - OUTPUTS.index(output)]


def _channel(element, root):
    """(drain, source) nets joined."""
    drain, _, source, _ = element.nets
    return root(drain), root(source)


def _reaches(gate, output, couplings, root):
    """True where GATE is OUTPUT or one MIM plate away from it."""
    gate = root(gate)
    return gate == output or any({gate, output} == {root(a), root(b)} for a, b in couplings)


def find(circuit):
    """The cross-coupled devices, the tail node, the tail devices and the spiral."""
    root = circuit.joined()
    mos = [element for element in circuit.elements if element.model in NMOS_MODELS + PMOS_MODELS]
    for element in mos:
        if len(element.nets) != 4:
            raise FinderError(f"{element.where}: {element.name} has {len(element.nets)} nets, a MOS has 4")
    couplings = [element.nets[:2] for element in circuit.elements if element.model in MIM_MODELS]

    nmos, pmos = [], []
    for element in mos:
        drain, source = _channel(element, root)
        gate = root(element.nets[1])
        ends = {drain, source}
        for output in OUTPUTS:
            if output not in ends or len(ends) != 2:
                continue
            other = (ends - {output}).pop()
            end = element.nets[0] if root(element.nets[0]) == other else element.nets[2]
            if element.model in NMOS_MODELS and other == GROUND and gate == _opposite(output):
                nmos.append(Pair(element, output, other, element.nets[1], end))
            elif (element.model in PMOS_MODELS and other not in OUTPUTS + (GROUND, SUPPLY)
                    and gate not in (output, other) and _reaches(gate, _opposite(output), couplings, root)):
                pmos.append(Pair(element, output, other, element.nets[1], end))

    for kind, found in (("NMOS", nmos), ("PMOS", pmos)):
        for output in OUTPUTS:
            if not any(pair.output == output for pair in found):
                raise FinderError(f"no cross-coupled {kind} with its channel on {output}")
    tails = {pair.other for pair in pmos}
    if len(tails) != 1:
        raise FinderError(f"the cross-coupled PMOS sources lie on several nets: {', '.join(sorted(tails))}")
    tail = tails.pop()

    # the tail device, directly or through one series switch
    pmos_all = [element for element in mos if element.model in PMOS_MODELS]
    switched = {}
    for element in pmos_all:
        ends = set(_channel(element, root))
        if tail in ends and len(ends) == 2 and not ends & {SUPPLY, GROUND, *OUTPUTS}:
            switched[(ends - {tail}).pop()] = element
    feeding = []
    for element in pmos_all:
        drain, source = _channel(element, root)
        ends = {drain, source}
        if SUPPLY not in ends or len(ends) != 2:
            continue
        far = (ends - {SUPPLY}).pop()
        if far == tail or far in switched:
            written = element.nets[0] if root(element.nets[0]) == far else element.nets[2]
            feeding.append((element, written))
    if not feeding:
        raise FinderError(f"no PMOS feeds the tail node {tail} from {SUPPLY}")

    spirals = [element for element in circuit.elements if element.model == SPIRAL
               and {root(net) for net in element.nets[:2]} == set(OUTPUTS)]
    if len(spirals) != 1:
        raise FinderError(f"{len(spirals)} spirals across the outputs, where the tank has one")
    return Core(tuple(nmos), tuple(pmos), tail, tuple(feeding), spirals[0])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Figures:
    gm_n:         float     # S, one side's mean
    gm_p:         float     # S, one side's mean
    k:            float     # gm-weighted coupling ratio of the PMOS gates
    g_tank:       float     # S, the spiral's differential conductance at f0
    alpha_g:      float
    gm_ratio:     float     # k gm_p / gm_n
    device_ratio: float     # gm_p / gm_n


def combined(gm_nmos, gm_pmos, ratios, g_tank):
    """Figures from each device's gm, each PMOS's coupling ratio and g_tank.

    alpha_g is (gm_n + k gm_p)/2 over g_tank with gm_n and gm_p one side's;
    the sums over both sides are halved for that.
    """
    if not gm_nmos or not gm_pmos:
        raise FinderError("no gm of the NMOS or of the PMOS devices")
    if len(ratios) != len(gm_pmos):
        raise FinderError(f"{len(ratios)} coupling ratios for {len(gm_pmos)} PMOS devices")
    for value in list(gm_nmos) + list(gm_pmos) + list(ratios) + [g_tank]:
        if not math.isfinite(value) or value <= 0:
            raise FinderError(f"a gm, coupling ratio or g_tank of {value!r}, where each must be above zero")
    gm_n = sum(gm_nmos) / 2
    gm_p = sum(gm_pmos) / 2
    k = sum(r * g for r, g in zip(ratios, gm_pmos)) / sum(gm_pmos)
    return Figures(gm_n, gm_p, k, g_tank, (gm_n + k * gm_p) / 2 / g_tank, k * gm_p / gm_n, gm_p / gm_n)


def headroom(vdd, tail_voltages, saturation):
    """VDD minus the highest tail-node voltage minus the largest tail Vdsat."""
    if not tail_voltages or not saturation:
        raise FinderError("no tail-node voltage or tail Vdsat")
    return vdd - max(tail_voltages) - max(abs(value) for value in saturation)


def resonance(frequencies, susceptance):
    """Frequency where the susceptance rises through zero; exactly one crossing."""
    found = [frequencies[k - 1] + (frequencies[k] - frequencies[k - 1]) * -susceptance[k - 1]
             / (susceptance[k] - susceptance[k - 1])
             for k in range(1, len(susceptance)) if susceptance[k - 1] < 0 <= susceptance[k]]
    if len(found) != 1:
        raise FinderError(f"{len(found)} resonances in {frequencies[0] / 1e9:.2f} to "
                          f"{frequencies[-1] / 1e9:.2f} GHz, where one was looked for")
    return found[0]


def at(frequencies, values, frequency):
    """VALUES interpolated at FREQUENCY inside the sweep."""
    for k in range(1, len(frequencies)):
        if frequencies[k - 1] <= frequency <= frequencies[k]:
            share = (frequency - frequencies[k - 1]) / (frequencies[k] - frequencies[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    raise FinderError(f"{frequency / 1e9:.3f} GHz lies outside the sweep")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

ROOT     = pathlib.Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "op.sp"
RESULT   = "op_ac.txt"


def _psp(element, quantity):
    return f"$&@n.{element.name}.n{element.model}[{quantity}]"


def fields(core, circuit, header, cells):
    """The template's fields: ports, spiral copy, op echoes and gate ratios."""
    lines = ['echo "vdd = $&v(vdd)"']
    for index, pair in enumerate(core.nmos):
        lines.append(f'echo "gm.n{index} = {_psp(pair.device, "gm")}"')
    for index, pair in enumerate(core.pmos):
        lines += [f'echo "gm.p{index} = {_psp(pair.device, "gm")}"',
                  f'echo "ids.p{index} = {_psp(pair.device, "ids")}"',
                  f'echo "source.p{index} = $&v({pair.end})"']
    for index, (device, drain) in enumerate(core.tails):
        lines += [f'echo "vdsat.t{index} = {_psp(device, "vdss")}"',
                  f'echo "drain.t{index} = $&v({drain})"']
    ratios = [f"let k{index} = real(v({pair.gate}) / v({_opposite(pair.output)}))"
              for index, pair in enumerate(core.pmos)]
    return {
        "HEADER":      pathlib.Path(header).resolve(),
        "NETLIST":     pathlib.Path(cells).resolve(),
        "PORTS":       " ".join(BENCH_NETS[port] for port in circuit.ports),
        "SPIRAL":      " ".join(core.spiral.parameters),
        "OPERATING":   "\n".join(lines),
        "RATIOS":      "\n".join(ratios),
        "RATIO_NAMES": " ".join(f"k{index}" for index in range(len(core.pmos))),
    }


def evaluate(core, printed, rows):
    """{figure: value} from the op echoes and the .ac table's rows."""
    wanted = (["vdd"] + [f"gm.n{i}" for i in range(len(core.nmos))]
              + [f"{what}.p{i}" for i in range(len(core.pmos)) for what in ("gm", "ids", "source")]
              + [f"{what}.t{i}" for i in range(len(core.tails)) for what in ("vdsat", "drain")])
    try:
        op = bench.figures(printed, wanted, "op")
    except bench.SimulationError as error:
        raise FinderError(str(error)) from error

    columns = 4 + len(core.pmos)
    if any(len(row) != columns for row in rows) or len(rows) < 2:
        raise FinderError(f"{RESULT}: rows of {columns} columns were expected")
    if not all(math.isfinite(value) for row in rows for value in row):
        raise FinderError(f"{RESULT}: a value that is not finite")
    frequency = [row[0] for row in rows]
    f0 = resonance(frequency, [row[1] for row in rows])
    g_spiral = at(frequency, [row[3] for row in rows], f0)
    ratios = [at(frequency, [row[4 + i] for row in rows], f0) for i in range(len(core.pmos))]
    result = combined([op[f"gm.n{i}"] for i in range(len(core.nmos))],
                      [op[f"gm.p{i}"] for i in range(len(core.pmos))], ratios, g_spiral)

    sources = [op[f"source.p{i}"] for i in range(len(core.pmos))]
    saturation = [op[f"vdsat.t{i}"] for i in range(len(core.tails))]
    drains = [op[f"drain.t{i}"] for i in range(len(core.tails))]
    return {
        "alpha_g":       result.alpha_g,
        "gm_ratio":      result.gm_ratio,
        "device_ratio":  result.device_ratio,
        "k":             result.k,
        "gm_n_ms":       result.gm_n * 1e3,
        "gm_p_ms":       result.gm_p * 1e3,
        "g_tank_ms":     result.g_tank * 1e3,
        "g_net_ms":      at(frequency, [row[2] for row in rows], f0) * 1e3,
        "f0_ghz":        f0 / 1e9,
        "tail_ma":       sum(abs(op[f"ids.p{i}"]) for i in range(len(core.pmos))) * 1e3,
        "headroom_v":    headroom(op["vdd"], sources, saturation),
        "tail_margin_v": min(op["vdd"] - drain - abs(vdsat) for drain, vdsat in zip(drains, saturation)),
        "switch_drop_v": max(drains) - max(sources),
        "nmos_devices":  len(core.nmos),
        "pmos_devices":  len(core.pmos),
    }


def schematic(folder, corner, top=None):
    """(cells, header) files of the VCO's schematic at CORNER, as signoff gives them.

    The parts come from the committed views; the VCO itself is built from
    the designs under TOP, so that a patched copy can be measured.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parts = "".join((ROOT / "views" / "spice" / f"{name}.spice").read_text() for name in ("bias", "varactor", "bank"))
    netlist_path = folder / "cells.spice"
    netlist_path.write_text("* vco\n" + parts + listed.load("vco", top).spice("vco"))
    header = folder / "header.spice"
    header.write_text(bench.corner_header(corner) + f".param vdd={bench.CORNERS[corner]['vdd']!r}\n"
                      f".include {ROOT / 'models' / 'inductor.lib'}\n")
    return netlist_path, header


def measure(cells, header, folder):
    """Figures of the VCO in the cells netlist CELLS under the corner HEADER."""
    circuit = read(cells)
    core = find(circuit)
    try:
        deck = bench.filled(TEMPLATE, None, fields(core, circuit, header, cells))
        log = bench.run_deck(deck, folder)
        rows = bench.table((pathlib.Path(folder) / RESULT).read_text().splitlines(), 4 + len(core.pmos), RESULT)
    except (bench.DeckError, bench.SimulationError, OSError) as error:
        raise FinderError(str(error)) from error
    return core, evaluate(core, log, rows)
