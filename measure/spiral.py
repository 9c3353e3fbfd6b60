"""Spiral and arm figures: the SPICE levels' spiral lines, the cell netlists' switches, and resonances from Y."""

import math
import re
from dataclasses import dataclass, field

import numpy as np

from measure.common import MeasureError, finite_array, increasing
from measure.spice_io import load_table, source_text

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)
GEOMETRY = ("n", "w", "s", "d")
# the EM elements that a spiral line may carry in place of its expressions
EM_KEYS = ("l_em", "c_em", "r_em", "cox_em", "rsub_em", "csub_em")
SPIRAL_KEYS = set(GEOMETRY) | {"q", "f0"} | set(EM_KEYS)
LEAD_KEYS = ("length", "w", "gap")
SWITCH_MODEL = "sg13_lv_nmos"
WIRE_LOAD = "cparasitic"
RESISTORS = {"rhigh", "rppd", "rsil"}


def spice_number(text, name="value"):
    """A SPICE number with its scale suffix (5u, 80p, 2.96e-14, 33.303pH)."""
    match = NUMBER.fullmatch(str(text).strip())
    if not match:
        raise MeasureError(f"{name}: not a number: {text!r}")
    value = float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise MeasureError(f"{name}: not finite: {text!r}")
    return value


def statements(text):
    """Lines of a SPICE file in lower case, continuations joined, comments dropped."""
    found = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise MeasureError("a continuation line before any statement")
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return [line.lower() for line in found]


def _split(statement):
    """(nodes and model, {parameter: text}) of an element line; parameters are the key=value tokens."""
    statement = re.sub(r"\s*=\s*", "=", statement)
    words, parameters = [], {}
    for token in statement.split():
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise MeasureError(f"garbled parameter {token!r} in: {statement}")
            parameters[key] = value
        elif parameters:
            raise MeasureError(f"a bare word after the parameters in: {statement}")
        else:
            words.append(token)
    return words, parameters


@dataclass(frozen=True)
class Spiral:
    name: str
    a: str
    b: str
    sub: str
    parameters: tuple

    @property
    def geometry(self):
        found = dict(self.parameters)
        return tuple(found[key] for key in GEOMETRY)

    def line(self, rename, name=None):
        nodes = " ".join(rename(node) for node in (self.a, self.b, self.sub))
        values = " ".join(f"{key}={value:.10g}" for key, value in self.parameters)
        return f"{name or self.name} {nodes} spiral {values}"


@dataclass(frozen=True)
class LeadPair:
    name: str
    core: tuple
    ends: tuple
    sub: str
    parameters: tuple

    @property
    def geometry(self):
        return tuple(dict(self.parameters)[key] for key in LEAD_KEYS)

    def line(self, rename, name=None):
        nodes = " ".join(rename(node) for node in (*self.core, *self.ends, self.sub))
        values = " ".join(f"{key}={value:.10g}" for key, value in self.parameters)
        return f"{name or self.name} {nodes} leadpair {values}"


@dataclass(frozen=True)
class Inductor:
    name: str
    a: str
    b: str
    henry: float


@dataclass
class Level:
    name: str
    ports: list
    spirals: list = field(default_factory=list)
    inductors: list = field(default_factory=list)
    pairs: list = field(default_factory=list)
    core: str = ""
    core_nets: list = field(default_factory=list)


def read_level(source):
    """A cell's SPICE level (spice/cellNN.spice): its spirals, its plain inductors and its core instance.
    Any other element, or a spiral line without its four geometry parameters, is an error."""
    text, origin = source_text(source)
    lines = statements(text)
    heads = [line for line in lines if line.startswith(".subckt")]
    if len(heads) != 1:
        raise MeasureError(f"{origin}: expected one .subckt, found {len(heads)}")
    words = heads[0].split()
    if len(words) < 3:
        raise MeasureError(f"{origin}: .subckt without ports: {heads[0]}")
    level = Level(words[1], words[2:])
    if not any(line.split()[:2] == [".ends", level.name] or line == ".ends" for line in lines):
        raise MeasureError(f"{origin}: no .ends for {level.name}")

    cores = []
    for line in lines:
        if line.startswith("."):
            if line.split()[0] not in (".subckt", ".ends"):
                raise MeasureError(f"{origin}: unexpected control line: {line}")
            continue
        words, parameters = _split(line)
        kind = words[0][0]
        if kind == "x" and "spiral" in words:
            if len(words) != 5 or words[4] != "spiral":
                raise MeasureError(f"{origin}: a spiral line needs three nodes before 'spiral': {line}")
            unknown = set(parameters) - SPIRAL_KEYS
            missing = [key for key in GEOMETRY if key not in parameters]
            if unknown or missing:
                raise MeasureError(f"{origin}: spiral {words[0]}: missing {missing}, unknown {sorted(unknown)}")
            values = tuple((key, spice_number(parameters[key], f"{words[0]} {key}")) for key in parameters)
            level.spirals.append(Spiral(words[0], *words[1:4], values))
        elif kind == "x" and "leadpair" in words:
            if len(words) != 7 or words[6] != "leadpair":
                raise MeasureError(f"{origin}: a lead pair needs five nodes before 'leadpair': {line}")
            if set(parameters) != set(LEAD_KEYS):
                raise MeasureError(f"{origin}: lead pair {words[0]} needs exactly {', '.join(LEAD_KEYS)}")
            values = tuple((key, spice_number(parameters[key], f"{words[0]} {key}")) for key in LEAD_KEYS)
            if min(value for _, value in values) <= 0:
                raise MeasureError(f"{origin}: lead pair {words[0]}: length, width and gap must be positive")
            level.pairs.append(LeadPair(words[0], tuple(words[1:3]), tuple(words[3:5]), words[5], values))
        elif kind == "x":
            cores.append(words)
        elif kind == "l":
            if len(words) != 4 or parameters:
                raise MeasureError(f"{origin}: an inductor line needs two nodes and a value: {line}")
            level.inductors.append(Inductor(words[0], words[1], words[2], spice_number(words[3], words[0])))
        else:
            raise MeasureError(f"{origin}: element that the spiral bench does not know: {line}")

    if not level.spirals:
        raise MeasureError(f"{origin}: no spiral line")
    for pair in level.pairs:
        if not any(set(pair.ends) == {item.a, item.b} for item in level.spirals):
            raise MeasureError(f"{origin}: lead pair {pair.name} does not end on the two ends of one spiral")
    if len(cores) != 1:
        raise MeasureError(f"{origin}: expected one core instance, found {len(cores)}")
    level.core = cores[0][-1]
    level.core_nets = cores[0][1:-1]
    return level


def _onward(level, node, found):
    """[(element, far node)] that continue a lead chain from a node: a plain inductor from either end, or a lead
    pair from its spiral end to the core end of the same conductor."""
    steps = [(item, item.b if item.a == node else item.a) for item in level.inductors
             if node in (item.a, item.b) and item not in found]
    for pair in level.pairs:
        if node in pair.ends:
            steps.append((pair, pair.core[pair.ends.index(node)]))
    return steps


def chain(level, spiral, end):
    """(core net, [inductors and lead pairs]) that the leads in series lead to from one end of a spiral, or
    (None, [...]) where the end reaches no core net (a port line's outer end)."""
    node = end
    found = []
    for _ in range(len(level.inductors) + len(level.pairs) + 1):
        if node in level.core_nets:
            return node, found
        onward = _onward(level, node, found)
        if not onward:
            return None, found
        if len(onward) > 1:
            names = ", ".join(item.name for item, _ in onward)
            raise MeasureError(f"{level.name}: {spiral.name} meets {names} at {node}; its leads are not one chain")
        found.append(onward[0][0])
        node = onward[0][1]
    raise MeasureError(f"{level.name}: the leads of {spiral.name} form a loop")


@dataclass
class Arm:
    spiral: Spiral
    leads: list
    nets: tuple
    pins: tuple


def arms(level, ports):
    """The arm spirals of a level: those whose two ends lead to core nets. ports are the core subckt's own
    port names, in order, so that each arm is named by the nets of the cell netlist."""
    if len(ports) != len(level.core_nets):
        raise MeasureError(f"{level.name}: {level.core} has {len(ports)} ports, its instance {len(level.core_nets)}")
    pin = dict(zip(level.core_nets, ports))
    found = []
    for spiral in level.spirals:
        first, leads_a = chain(level, spiral, spiral.a)
        second, leads_b = chain(level, spiral, spiral.b)
        if first is None or second is None:
            continue
        if first == second:
            raise MeasureError(f"{level.name}: both ends of {spiral.name} lead to {first}")
        leads = list(dict.fromkeys(leads_a + leads_b))
        found.append(Arm(spiral, leads, (first, second), (pin[first], pin[second])))
    return found


def subckt(source, name):
    """(ports, statements) of one subckt of a netlist."""
    text, origin = source_text(source)
    lines = statements(text)
    name = name.lower()
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise MeasureError(f"{origin}: expected one .subckt {name}, found {len(starts)}")
    start = starts[0]
    for index in range(start + 1, len(lines)):
        if lines[index].startswith(".ends"):
            return lines[start].split()[2:], lines[start + 1:index]
        if lines[index].startswith(".subckt"):
            break
    raise MeasureError(f"{origin}: .subckt {name} has no .ends")


@dataclass
class Switch:
    w: float
    l: float
    ng: int
    devices: int
    gate: str


def switch(lines, first, second):
    """The nfet across two nets, summed over the devices that extraction splits it into."""
    pair = {first, second}
    width, fingers, lengths, gates, count = 0.0, 0, set(), set(), 0
    for line in lines:
        if line[0] != "x":
            continue
        words, parameters = _split(line)
        if len(words) != 6 or {words[1], words[3]} != pair:
            continue
        if words[5] != SWITCH_MODEL:
            raise MeasureError(f"{words[0]} across {first} and {second} is a {words[5]}, not {SWITCH_MODEL}")
        for key in ("w", "l"):
            if key not in parameters:
                raise MeasureError(f"{words[0]}: no {key}")
        copies = int(spice_number(parameters.get("m", "1"), f"{words[0]} m"))
        width += spice_number(parameters["w"], f"{words[0]} w") * copies
        fingers += int(spice_number(parameters.get("ng", "1"), f"{words[0]} ng")) * copies
        lengths.add(round(spice_number(parameters["l"], f"{words[0]} l"), 12))
        gates.add(words[2])
        count += 1
    if not count:
        raise MeasureError(f"no {SWITCH_MODEL} across {first} and {second}")
    if len(lengths) != 1 or len(gates) != 1:
        raise MeasureError(f"the devices across {first} and {second} differ in length {sorted(lengths)} "
                           f"or gate {sorted(gates)}")
    return Switch(width, lengths.pop(), fingers, count, gates.pop())


def _nodes(words):
    if words[0][0] == "x":
        return words[1:-1]
    if words[0][0] == "m":
        return words[1:5]
    return words[1:3]


def coupling(lines, first, second):
    """Capacitance between two nets: extracted capacitors and wire loads. Any other device that joins the two
    nets, apart from the switch, is an error, since the arm would not be the spiral and its switch alone."""
    pair = {first, second}
    total = 0.0
    for line in lines:
        words, parameters = _split(line)
        if not pair <= set(_nodes(words)):
            continue
        if words[0][0] == "c" and len(words) in (3, 4):
            value = words[3] if len(words) == 4 else parameters.get("c")
            if value is None:
                raise MeasureError(f"{words[0]}: no value")
            total += spice_number(value, words[0])
        elif words[0][0] == "x" and words[-1] == WIRE_LOAD and len(words) == 4:
            total += spice_number(parameters.get("c", ""), words[0])
        elif not (words[0][0] == "x" and len(words) == 6 and words[5] == SWITCH_MODEL and {words[1], words[3]} == pair):
            raise MeasureError(f"{words[0]} joins {first} and {second}: {line}")
    return total


def capacitors(lines, net):
    """{other net: capacitance} of the extracted capacitors and wire loads on a net."""
    found = {}
    for line in lines:
        words, parameters = _split(line)
        if words[0][0] == "c" and len(words) in (3, 4):
            value = words[3] if len(words) == 4 else parameters.get("c")
        elif words[0][0] == "x" and words[-1] == WIRE_LOAD and len(words) == 4:
            value = parameters.get("c")
        else:
            continue
        if net not in words[1:3] or words[1] == words[2]:
            continue
        other = words[2] if words[1] == net else words[1]
        found[other] = found.get(other, 0.0) + spice_number(value or "", words[0])
    return found


@dataclass
class GateFeed:
    gate: str
    words: list
    parameters: dict

    def line(self, name, gate, driver):
        """The resistor between the gate and the driver net, its body (a kit resistor's third node) on ground."""
        terminals = self.words[1:3]
        if self.gate not in terminals:
            raise MeasureError(f"{self.words[0]} has the gate {self.gate} on its body node")
        nodes = [gate if node == self.gate else driver for node in terminals]
        if self.words[0][0] == "r":
            return f"{name} {' '.join(nodes)} {self.words[3]}"
        values = " ".join(f"{key}={value}" for key, value in self.parameters.items())
        return f"{name} {' '.join(nodes)} 0 {self.words[-1]} {values}"


def gate_feed(lines, gate, first, second):
    """The one resistor that feeds a switch's gate from its driver."""
    found = []
    for line in lines:
        words, parameters = _split(line)
        if words[0][0] not in "xr" or gate not in _nodes(words):
            continue
        if words[0][0] == "x" and len(words) == 6 and words[2] == gate and {words[1], words[3]} == {first, second}:
            continue
        found.append((words, parameters))
    if len(found) != 1:
        raise MeasureError(f"the gate {gate} of the switch across {first} and {second} is not fed by one resistor "
                           f"({len(found)} devices)")
    words, parameters = found[0]
    if words[0][0] == "x" and (len(words) != 5 or words[-1] not in RESISTORS):
        raise MeasureError(f"{words[0]} on the gate {gate} is not a resistor of {sorted(RESISTORS)}")
    if words[0][0] == "r" and (len(words) != 4 or parameters):
        raise MeasureError(f"{words[0]} on the gate {gate} is not a plain resistor")
    return GateFeed(gate, words, parameters)


def read_complex(path, vectors, points=None):
    """(frequency, values[points, vectors]) from a wrdata file written with wr_singlescale."""
    path, table = load_table(path)
    if table.shape[1] != 1 + 2 * vectors or (points is not None and table.shape[0] != points):
        raise MeasureError(f"{path} holds {table.shape}, not {points or 'some'} rows of {vectors} complex values")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return table[:, 0], table[:, 1::2] + 1j * table[:, 2::2]


def impedance(admittance, name="admittance"):
    admittance = finite_array(admittance, name, dtype=complex)
    if np.any(admittance == 0):
        raise MeasureError(f"{name}: zero, so no impedance")
    return 1 / admittance


def inductance(frequency, impedance_values):
    """Im(Z) / omega."""
    return np.imag(impedance_values) / (2 * np.pi * np.asarray(frequency, dtype=float))


def quality(impedance_values):
    """Im(Z) / Re(Z)."""
    impedance_values = np.asarray(impedance_values, dtype=complex)
    if np.any(impedance_values.real <= 0):
        raise MeasureError("Re(Z) is not positive, so the element is not a lossy inductor")
    return impedance_values.imag / impedance_values.real


def _crossing(frequency, sign_values, smooth_values, below, what):
    frequency = finite_array(frequency, "frequency", ndim=1)
    if frequency.size < 2 or np.any(frequency <= 0):
        raise MeasureError("frequency: needs two or more positive points")
    increasing(frequency, "frequency")
    if np.shape(sign_values) != frequency.shape or np.shape(smooth_values) != frequency.shape:
        raise MeasureError(f"{what}: not one value a frequency")
    sign_values, smooth_values = np.asarray(sign_values, dtype=float), np.asarray(smooth_values, dtype=float)
    sign = np.sign(sign_values)
    if sign[0] != below:
        raise MeasureError(f"{what}: already past resonance at {frequency[0]:.4g} Hz, below the swept range")
    past = np.flatnonzero(sign != below)
    if not past.size:
        raise MeasureError(f"{what}: no resonance up to {frequency[-1]:.4g} Hz, above the swept range")
    index = past[0]
    if sign_values[index] == 0:
        return float(frequency[index])
    low, high = smooth_values[index - 1], smooth_values[index]
    if np.sign(low) == np.sign(high):
        raise MeasureError(f"{what}: the sign changes by a pole near {frequency[index]:.4g} Hz, not a zero")
    return float(frequency[index - 1] + (frequency[index] - frequency[index - 1]) * low / (low - high))


def self_resonance(frequency, y11):
    """Where Im(1 / Y11) first falls through zero. The crossing is interpolated on Im(Y11), which has the same
    zero and, unlike the impedance, no pole beside it."""
    y11 = finite_array(y11, "y11", ndim=1, dtype=complex)
    return _crossing(frequency, np.imag(impedance(y11, "y11")), -np.imag(y11), 1, "Im(1/Y11)")


def parallel_resonance(frequency, y12):
    """Where Im(-Y12), the series branch's susceptance, first rises through zero."""
    y12 = finite_array(y12, "y12", ndim=1, dtype=complex)
    return _crossing(frequency, np.imag(-y12), np.imag(-y12), -1, "Im(-Y12)")


def least(figures):
    """(name, value) of the least of a {name: value} mapping."""
    if not figures:
        raise MeasureError("no figures to take the least of")
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{name}: not a finite number ({value!r})")
    name = min(figures, key=figures.get)
    return name, float(figures[name])
