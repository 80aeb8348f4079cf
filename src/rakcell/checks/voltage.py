# ==============================================================================
# voltage.py : largest terminal voltages of every device in a transient
# ==============================================================================
# Every terminal pair, the body included, is held to the low-voltage MOS
# rating of the SG13G2 Process Specification, section 2.1 (VGS <= 1,65 V @
# 125 C), as review case S2 of doc/design_review.rst asks.
#
# The netlist is flattened as ngspice names its nodes. Nets inside an X
# instance become INSTANCE.net in lower case, so xdut.xb.mid is net mid of
# instance xb inside xdut. Only files pulled in by .include are read. A .lib
# line names a model library on ngspice's search path and is passed over, so
# a subcircuit that lives only there is found nowhere and stops the check.

import argparse
import array
import dataclasses
import math
import pathlib
import re
import sys

from rakcell import netlist

LIMIT = 1.65        # V, Process Specification, section 2.1

# The hv forms are rated 3.3 V (Process Specification, section 2.4), but
# the project holds every device to the low-voltage figure.
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# The MIM breaks down at 15 V or more (BVMIM, Process Specification, section
# 2.12). Holding its plates to the MOS rating is conservative.
MIM_MODELS = ("cap_cmim",)

# every subcircuit of the kit's ngspice model libraries
KIT_DEVICES = frozenset({
    "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "ddnwpsub",
    "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv", "dpantenna",
    "dpwdnw", "isolbox", "nmoscl_2", "nmoscl_4", "npn13g2", "npn13g2_5t",
    "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "ntap1", "pnpmpa",
    "ptap1", "rhigh", "rparasitic", "rppd", "rsil", "schottky_nbl1",
    "sg13_hv_nmos", "sg13_hv_pmos", "sg13_hv_svaricap", "sg13_lv_nmos",
    "sg13_lv_pmos",
})

# pins in the kit's order, and the pairs held to the limit. A tie goes to the
# pair listed first, so with the source on the body v_gs and v_ds are named
# before the equal v_gb and v_db.
PINS  = {"mos": ("d", "g", "s", "b"), "mim": ("plus", "minus")}
PAIRS = {
    "mos": (("v_gd", "g", "d"), ("v_gs", "g", "s"), ("v_ds", "d", "s"),
            ("v_gb", "g", "b"), ("v_db", "d", "b"), ("v_sb", "s", "b")),
    "mim": (("v_pm", "plus", "minus"),),       # PLUS minus MINUS
}

GROUND = ("0", "gnd")

# dot-commands that change no connection
PASSED = frozenset({
    ".param", ".params", ".model", ".option", ".options", ".temp", ".tran", ".ac",
    ".dc", ".op", ".noise", ".ic", ".nodeset", ".save", ".print", ".plot", ".meas",
    ".measure", ".func", ".csparam", ".title", ".width", ".probe", ".four", ".sens",
    ".tf", ".pz", ".disto", ".pss", ".sp", ".lib",
})
CONDITIONAL = frozenset({".if", ".elseif", ".else", ".endif"})

MISSING_LISTED = 8          # missing vectors named one by one
CHUNK          = 1 << 22    # bytes of values read at once


class VoltageError(ValueError):
    """A deck or waveform that cannot be read; the message names the cause."""


class MissingVectors(VoltageError):
    """The waveform lacks a device terminal's voltage, as on an extracted netlist whose nodes no bench saves."""


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Peak:
    pair:  str          # v_gd, v_gs, v_ds, v_gb, v_db, v_sb or v_pm
    volts: float        # largest magnitude over the run
    time:  float        # s, first time it is reached


@dataclasses.dataclass(frozen=True)
class DeviceVoltages:
    name:  str          # flattened, as xdut.xm1
    model: str
    peaks: tuple

    @property
    def worst(self):
        return max(self.peaks, key=lambda peak: peak.volts)


@dataclasses.dataclass(frozen=True)
class VoltageReport:
    devices: tuple
    limit:   float

    @property
    def worst(self):
        """(device, peak) of the largest voltage; the first in netlist order on a tie."""
        device = max(self.devices, key=lambda entry: entry.worst.volts)
        return device, device.worst

    @property
    def worst_device(self):
        return self.worst[0].name

    @property
    def worst_pair(self):
        return self.worst[1].pair

    @property
    def worst_value(self):
        return self.worst[1].volts

    @property
    def passed(self):
        return self.worst_value <= self.limit


# ------------------------------------------------------------------------------
# Deck lines
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Statement:
    words: tuple
    where: str          # file:line


@dataclasses.dataclass
class Subcircuit:
    name:      str
    ports:     tuple
    instances: list
    where:     str


@dataclasses.dataclass(frozen=True)
class Instance:
    name:  str
    nets:  tuple
    model: str
    where: str


@dataclasses.dataclass(frozen=True)
class Device:
    name:  str
    model: str
    kind:  str          # mos or mim
    nets:  dict         # pin to flattened net
    where: str


# ngspice end-of-line comments, ';' anywhere, '$ ' or '//' after a space
INLINE_COMMENT = re.compile(r";.*$|(?:(?<=\s)|^)(?:\$(?=\s|$)|//).*$")
WORD           = re.compile(r"\{[^}]*\}|'[^']*'|\"[^\"]*\"|=|[^\s=]+")


def _words(line, where):
    """Words of a line; 'k = v' becomes one word 'k=v'."""
    words = []
    pieces = WORD.findall(line)
    index = 0
    while index < len(pieces):
        piece = pieces[index]
        if piece == "=":
            if not words or index + 1 >= len(pieces) or pieces[index + 1] == "=":
                raise VoltageError(f"{where}: cannot read {line.strip()!r}")
            words[-1] += "=" + pieces[index + 1]
            index += 2
            continue
        words.append(piece)
        index += 1
    return words


def _source_lines(path, title):
    """(line number, joined line) of one file without comments or blank lines."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise VoltageError(f"cannot read {path}: {error}") from error

    kept = []
    for number, line in enumerate(text.splitlines(), 1):
        if title and number == 1:
            continue
        if line.lstrip().startswith("*"):
            continue
        line = INLINE_COMMENT.sub("", line)
        if line.strip():
            kept.append((number, line))

    # numbers of the lines that netlist.lines starts, by its own rule
    starts = [number for position, (number, line) in enumerate(kept)
              if position == 0 or not line.lstrip().startswith("+")]
    joined = netlist.lines("\n".join(line for _, line in kept))
    if len(joined) != len(starts):
        raise VoltageError(f"{path}: continuation lines could not be joined")
    return list(zip(starts, joined))


def _inline(path, title, stack):
    """Statements of PATH with every .include read in place."""
    statements = []
    for number, line in _source_lines(path, title):
        where = f"{path}:{number}"
        words = _words(line, where)
        head = words[0].lower()
        if head.startswith("+"):
            raise VoltageError(f"{where}: continuation {line.strip()!r} follows no line")
        if head == ".end":
            break
        if head not in (".include", ".inc"):
            statements.append(Statement(tuple(words), where))
            continue

        if len(words) != 2:
            raise VoltageError(f"{where}: cannot read {line.strip()!r}")
        name = words[1].strip("'\"")
        target = pathlib.Path(name).expanduser()
        if not target.is_absolute():
            target = path.parent / target
        if not target.is_file():
            raise VoltageError(f"{where}: include {name} does not exist (looked for {target})")
        if target.resolve() in stack:
            raise VoltageError(f"{where}: include {name} includes itself")
        statements += _inline(target, False, stack + (target.resolve(),))
    return statements


# ------------------------------------------------------------------------------
# Deck structure
# ------------------------------------------------------------------------------

def _is_parameter(word):
    return "=" in word or word == "params:"


def _instance(words, where):
    """An X line as Instance: nets, then the model, then parameters."""
    first = next((index for index, word in enumerate(words) if _is_parameter(word)), len(words))
    if first < 2 or not all(_is_parameter(word) for word in words[first:]):
        raise VoltageError(f"{where}: cannot read instance {' '.join(words)!r}")
    return Instance(words[0], tuple(words[1:first - 1]), words[first - 1], where)


def _structure(statements):
    """Top-level instances, subcircuits by name and global nets."""
    top, subcircuits, globals_ = [], {}, set()
    current, skipping, control = None, None, None

    for statement in statements:
        words = tuple(word.lower() for word in statement.words)
        head, where = words[0], statement.where

        if control:
            if head == ".endc":
                control = None
            continue
        if skipping:
            if head == ".ends":
                skipping = None
            continue

        if head == ".control":
            control = where
        elif head == ".subckt":
            if current:
                raise VoltageError(f"{where}: .subckt inside subcircuit {current.name} ({current.where})")
            if len(words) < 2 or _is_parameter(words[1]):
                raise VoltageError(f"{where}: cannot read {' '.join(words)!r}")
            name = words[1]
            ports = []
            for word in words[2:]:
                if _is_parameter(word):
                    break
                ports.append(word)

            # a kit device's own model is not read
            if name in KIT_DEVICES:
                skipping = where
            elif name in subcircuits:
                raise VoltageError(f"{where}: subcircuit {name} is defined twice (first {subcircuits[name].where})")
            else:
                current = Subcircuit(name, tuple(ports), [], where)
        elif head == ".ends":
            if current is None:
                raise VoltageError(f"{where}: .ends without .subckt")
            if len(words) > 1 and words[1] != current.name:
                raise VoltageError(f"{where}: .ends {words[1]} closes subcircuit {current.name}")
            subcircuits[current.name] = current
            current = None
        elif head == ".endc":
            raise VoltageError(f"{where}: .endc without .control")
        elif head == ".global":
            globals_.update(words[1:])
        elif head in CONDITIONAL:
            raise VoltageError(f"{where}: conditional netlists ({head}) are not read")
        elif head.startswith("."):
            if head not in PASSED:
                raise VoltageError(f"{where}: cannot read {' '.join(words)!r}")
        elif head.startswith("x"):
            instance = _instance(words, where)
            (current.instances if current else top).append(instance)

    if control:
        raise VoltageError(f"{control}: .control without .endc")
    if current:
        raise VoltageError(f"{current.where}: .subckt {current.name} without .ends")
    if skipping:
        raise VoltageError(f"{skipping}: kit subcircuit without .ends")
    return top, subcircuits, globals_


def _flatten(instances, subcircuits, globals_, prefix, ports, within):
    """Devices under INSTANCES; PORTS maps a subcircuit's port nets to the caller's."""
    devices = []
    for instance in instances:
        nets = []
        for net in instance.nets:
            if net in GROUND:
                nets.append("0")
            elif net in ports:
                nets.append(ports[net])
            elif net in globals_:
                nets.append(net)
            else:
                nets.append(prefix + net)
        name = prefix + instance.name
        model = instance.model

        if model in MOS_MODELS or model in MIM_MODELS:
            kind = "mos" if model in MOS_MODELS else "mim"
            if len(nets) != len(PINS[kind]):
                raise VoltageError(f"{instance.where}: {instance.name} has {len(nets)} nets, "
                                   f"{model} has pins {' '.join(PINS[kind])}")
            devices.append(Device(name, model, kind, dict(zip(PINS[kind], nets)), instance.where))
        elif model in subcircuits:
            inner = subcircuits[model]
            if len(nets) != len(inner.ports):
                raise VoltageError(f"{instance.where}: {instance.name} has {len(nets)} nets, "
                                   f"subcircuit {model} has {len(inner.ports)} ports ({inner.where})")
            if model in within:
                raise VoltageError(f"{instance.where}: subcircuit {model} instantiates itself")
            mapping = {port: net for port, net in zip(inner.ports, nets) if port not in GROUND}
            devices += _flatten(inner.instances, subcircuits, globals_, name + ".", mapping, within + (model,))
        elif model not in KIT_DEVICES:
            raise VoltageError(f"{instance.where}: {instance.name} names {model}, "
                               "which is neither a subcircuit of the deck nor a kit device")
    return devices


def read_deck(deck):
    """Every kit MOS and MIM of DECK, flattened from its top level, in netlist order."""
    deck = pathlib.Path(deck)
    if not deck.is_file():
        raise VoltageError(f"deck {deck} does not exist")
    statements = _inline(deck, True, (deck.resolve(),))
    top, subcircuits, globals_ = _structure(statements)
    return _flatten(top, subcircuits, globals_ - set(GROUND), "", {}, ())


# ------------------------------------------------------------------------------
# ngspice ASCII rawfile
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Waveform:
    time:     array.array
    voltages: dict          # node name to array.array, only those asked for
    nodes:    frozenset     # every node voltage the file holds


HEADER_REQUIRED = ("title", "plotname", "flags", "no. variables", "no. points")
HEADER_REPEATED = ("date", "command", "option")
FLAGS_ALLOWED   = {"real", "padded", "unpadded"}


class _Lines:
    """Header lines of an open rawfile with their numbers, and the values in chunks."""

    def __init__(self, handle, path):
        self.handle, self.path, self.number = handle, path, 0

    def next(self):
        raw = self.handle.readline()
        if not raw:
            return None
        self.number += 1
        try:
            return raw.decode("ascii").rstrip("\r\n")
        except UnicodeDecodeError:
            raise VoltageError(f"{self.where()}: not ASCII text (a binary rawfile? "
                               "write it after 'set filetype=ascii')") from None

    def section(self):
        """Byte chunks of whole lines up to the next plot's Title line or the end."""
        while True:
            start = self.handle.tell()
            data = self.handle.read(CHUNK)
            if not data:
                return
            if not data.endswith(b"\n"):
                data += self.handle.readline()
            at = 0 if data.startswith(b"Title:") else data.find(b"\nTitle:")
            if at > 0:
                at += 1
            if at >= 0:
                self.handle.seek(start + at)
                data = data[:at]
            self.number += data.count(b"\n")
            if data:
                yield data
            if at >= 0:
                return

    def where(self):
        return f"{self.path}:{self.number}"


def _node(name, kind):
    """Node name of a voltage vector, v(outp) or outp; None for other vectors."""
    if kind != "voltage":
        return None
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def _header(lines):
    """Header fields of one plot up to its Variables line; None at the file's end."""
    line = lines.next()
    while line is not None and not line.strip():
        line = lines.next()
    if line is None:
        return None
    if not line.startswith("Title:"):
        raise VoltageError(f"{lines.where()}: expected 'Title:', found {line[:60]!r}")

    fields = {"title": line[len("Title:"):].strip()}
    while True:
        line = lines.next()
        if line is None:
            raise VoltageError(f"{lines.where()}: the file ends inside a header")
        if line.strip() == "Variables:":
            break
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in HEADER_REQUIRED + HEADER_REPEATED:
            raise VoltageError(f"{lines.where()}: unexpected header line {line[:60]!r}")
        if key in fields and key not in HEADER_REPEATED:
            raise VoltageError(f"{lines.where()}: header line {key!r} given twice")
        fields[key] = value.strip()

    missing = [key for key in HEADER_REQUIRED if key not in fields]
    if missing:
        raise VoltageError(f"{lines.where()}: header lacks {', '.join(missing)}")
    for key in ("no. variables", "no. points"):
        if not re.fullmatch(r"\d+", fields[key]) or int(fields[key]) < 1:
            raise VoltageError(f"{lines.where()}: {key} {fields[key]!r} is not a positive whole number")
    flags = set(fields["flags"].lower().split())
    if "complex" in flags:
        raise VoltageError(f"{lines.where()}: plot {fields['plotname']!r} holds complex values; "
                           "the check reads a transient")
    if "real" not in flags or flags - FLAGS_ALLOWED:
        raise VoltageError(f"{lines.where()}: cannot read flags {fields['flags']!r}")
    return fields


def _variables(lines, count):
    """(name, type) of each of COUNT variables."""
    variables = []
    for index in range(count):
        line = lines.next()
        words = line.split() if line is not None else []
        if len(words) < 3 or words[0] != str(index):
            shown = "the end of the file" if line is None else repr(line[:60])
            raise VoltageError(f"{lines.where()}: expected variable {index}, found {shown}")
        variables.append((words[1], words[2].lower()))
    line = lines.next()
    if line is not None and line.strip() == "Binary:":
        raise VoltageError(f"{lines.where()}: binary rawfile; write it after 'set filetype=ascii'")
    if line is None or line.strip() != "Values:":
        shown = "the end of the file" if line is None else repr(line[:60])
        raise VoltageError(f"{lines.where()}: expected 'Values:' after {count} variables, found {shown}")
    return variables


def _numbers(words, point, convert, name):
    """WORDS by CONVERT, all finite; a bad one is named by its point."""
    try:
        values = list(map(convert, words))
    except ValueError:
        values = None
    if values is not None and all(map(math.isfinite, values)):
        return values
    for offset, word in enumerate(words):
        shown = word.decode("ascii", "replace")
        try:
            value = convert(word)
        except ValueError:
            raise VoltageError(f"{shown!r} at point {point + offset} ({name}) is not a number") from None
        if not math.isfinite(value):
            raise VoltageError(f"{shown!r} at point {point + offset} ({name}) is not finite")
    raise AssertionError("a bad value that cannot be found")


def _values(lines, points, columns, names):
    """Read POINTS points into COLUMNS; a column's array, or None to check it only."""
    width = len(columns) + 1
    pending, point = [], 0
    for data in lines.section():
        # float() would read '1_0' as 10
        if b"_" in data:
            raise VoltageError(f"{lines.path}: a value after point {point} holds '_'")
        pending += data.split()
        whole = len(pending) // width
        if point + whole > points:
            raise VoltageError(f"{lines.path}: more values than the {points} points of the header")
        if whole == 0:
            continue

        # a point is its index, then one value a vector
        batch, pending = pending[:whole * width], pending[whole * width:]
        indices = _numbers(batch[0::width], point, int, "point index")
        if indices != list(range(point, point + whole)):
            wrong = next(k for k, index in enumerate(indices) if index != point + k)
            raise VoltageError(f"{lines.path}: expected point index {point + wrong}, found {indices[wrong]}")
        for column, name in enumerate(names):
            values = _numbers(batch[column + 1::width], point, float, name)
            if columns[column] is not None:
                columns[column].extend(values)
        point += whole

    if point != points or pending:
        raise VoltageError(f"{lines.path}: {point} whole points where the header gives {points} "
                           "(a truncated file?)")


def read_raw(path, wanted=None):
    """The one transient plot of an ngspice ASCII rawfile; node voltages in WANTED only (None: all)."""
    path = pathlib.Path(path)
    try:
        handle = open(path, "rb")
    except OSError as error:
        raise VoltageError(f"cannot read waveform {path}: {error}") from error

    found = None
    with handle:
        lines = _Lines(handle, path)
        while True:
            fields = _header(lines)
            if fields is None:
                break
            variables = _variables(lines, int(fields["no. variables"]))
            points = int(fields["no. points"])
            transient = fields["plotname"].lower().startswith("transient")
            if transient and found is not None:
                raise VoltageError(f"{path}: holds more than one transient plot")
            if transient and (variables[0][0].lower(), variables[0][1]) != ("time", "time"):
                name, kind = variables[0]
                raise VoltageError(f"{path}: the transient's first vector is {name} ({kind}), not time")

            # time and the voltages asked for
            columns, voltages, nodes = [], {}, set()
            for index, (name, kind) in enumerate(variables):
                node = _node(name, kind)
                if node is not None and node in nodes:
                    raise VoltageError(f"{path}: plot {fields['plotname']!r} holds node {node} twice")
                if node is not None:
                    nodes.add(node)
                keep = transient and (index == 0 or (node is not None and (wanted is None or node in wanted)))
                columns.append(array.array("d") if keep else None)
                if keep and index > 0:
                    voltages[node] = columns[-1]
            _values(lines, points, columns, [name for name, _ in variables])

            if transient:
                time = columns[0]
                for index in range(1, len(time)):
                    if time[index] < time[index - 1]:
                        raise VoltageError(f"{path}: time runs backwards at point {index}")
                found = Waveform(time, voltages, frozenset(nodes))
    if found is None:
        raise VoltageError(f"{path} holds no transient plot")
    return found


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def _peak(pair, first, second, time):
    """Largest |FIRST - SECOND| and its first time; None is ground."""
    if first is None and second is None:
        return Peak(pair, 0.0, time[0])
    if second is None:
        differences = [abs(value) for value in first]
    elif first is None:
        differences = [abs(value) for value in second]
    else:
        differences = [abs(a - b) for a, b in zip(first, second)]
    largest = max(differences)
    return Peak(pair, largest, time[differences.index(largest)])


def check(deck, raw, limit=LIMIT):
    """VoltageReport of every kit MOS and MIM of DECK over the transient in RAW."""
    if not (isinstance(limit, (int, float)) and math.isfinite(limit) and limit > 0):
        raise VoltageError(f"the limit must be a positive number of volts, not {limit!r}")
    devices = read_deck(deck)
    if not devices:
        raise VoltageError(f"deck {deck} holds no {', '.join(MOS_MODELS + MIM_MODELS)} device")

    wanted = {net for device in devices for net in device.nets.values()} - {"0"}
    waveform = read_raw(raw, wanted)
    missing = []
    for device in devices:
        for pin, net in device.nets.items():
            if net != "0" and net not in waveform.voltages:
                missing.append(f"{net} ({device.name} pin {pin}, {device.where})")
    if missing:
        shown = "; ".join(missing[:MISSING_LISTED])
        more = f" and {len(missing) - MISSING_LISTED} more" if len(missing) > MISSING_LISTED else ""
        raise MissingVectors(f"waveform {raw} has no voltage of {shown}{more}")

    results = []
    for device in devices:
        series = {pin: (None if net == "0" else waveform.voltages[net]) for pin, net in device.nets.items()}
        peaks = tuple(_peak(pair, series[first], series[second], waveform.time)
                      for pair, first, second in PAIRS[device.kind])
        results.append(DeviceVoltages(device.name, device.model, peaks))
    return VoltageReport(tuple(results), float(limit))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def report_lines(report):
    """One line a device, the bench values and the verdict."""
    name_width  = max(len(device.name) for device in report.devices)
    model_width = max(len(device.model) for device in report.devices)
    text = []
    for device in report.devices:
        peaks = "  ".join(f"{peak.pair} {peak.volts:.4f} V at {peak.time * 1e9:.4f} ns" for peak in device.peaks)
        text.append(f"{device.name:<{name_width}}  {device.model:<{model_width}}  {peaks}")

    device, peak = report.worst
    text.append(f"voltage.max_v = {peak.volts:.4f}")
    text.append(f"voltage.worst = {device.name} {peak.pair}")
    if report.passed:
        text.append("voltage: PASS")
    else:
        text.append(f"voltage: FAIL {device.name} {peak.pair} {peak.volts:.4f} V over {report.limit:g} V")
    return text


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m rakcell.checks.voltage",
                                     description="largest terminal voltages of every device in a transient")
    parser.add_argument("deck", help="ngspice deck that made the waveform")
    parser.add_argument("raw", help="ngspice ASCII rawfile of the transient")
    parser.add_argument("--limit", type=float, default=LIMIT, help=f"V (default {LIMIT:g})")
    options = parser.parse_args(arguments)
    try:
        report = check(options.deck, options.raw, options.limit)
    except VoltageError as error:
        print(f"voltage: FAIL cannot run: {error}")
        return 2
    print("\n".join(report_lines(report)))
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
