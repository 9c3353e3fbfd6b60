import re
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

XSCHEM_VERSION = "v {xschem version=3.4.7 file_version=1.2}"

NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")
NET = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
NUMBER = re.compile(r"([0-9]*\.?[0-9]+)(e[+-]?[0-9]+)?(meg|[afpnumk])?\Z", re.IGNORECASE)
SUFFIXES = {"a": "e-18", "f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6", "m": "e-3",
            "k": "e3", "meg": "e6"}


@dataclass(frozen=True)
class Kind:
    symbol: str
    model: str
    pins: tuple
    params: tuple
    netlist: tuple
    geometry: dict
    body: bool = False


# pin geometry: symbol pin -> (x, y, label x, label y, label flip)
MOS_N = {"D": (20, -30, 20, -60, 1), "G": (-20, 0, -50, 0, 0),
         "S": (20, 30, 20, 60, 1), "B": (20, 0, 110, 0, 1)}
MOS_P = {"D": (20, 30, 20, 60, 1), "G": (-20, 0, -50, 0, 0),
         "S": (20, -30, 20, -60, 1), "B": (20, 0, 110, 0, 1)}
TWO_PIN_C = {"c0": (0, -30, 0, -60, 0), "c1": (0, 30, 0, 60, 0)}
TWO_PIN_R = {"P": (0, -30, 0, -60, 0), "M": (0, 30, 0, 60, 0)}

# pins and netlist parameters in the order of each symbol's format string
KINDS = {
    "nmos": Kind("sg13g2_pr/sg13_lv_nmos.sym", "sg13_lv_nmos", ("D", "G", "S", "B"),
                 ("w", "l", "ng"), ("w", "l", "ng", "m"), MOS_N),
    "pmos": Kind("sg13g2_pr/sg13_lv_pmos.sym", "sg13_lv_pmos", ("D", "G", "S", "B"),
                 ("w", "l", "ng"), ("w", "l", "ng", "m"), MOS_P),
    "cmim": Kind("sg13g2_pr/cap_cmim.sym", "cap_cmim", ("c0", "c1"),
                 ("w", "l"), ("w", "l", "m"), TWO_PIN_C),
    "cpara": Kind("sg13g2_pr/cap_cpara.sym", "cparasitic", ("c0", "c1"),
                  ("C",), ("C",), TWO_PIN_C),
    "rhigh": Kind("sg13g2_pr/rhigh.sym", "rhigh", ("P", "M"),
                  ("w", "l", "b"), ("w", "l", "m", "b"), TWO_PIN_R, body=True),
    "rppd": Kind("sg13g2_pr/rppd.sym", "rppd", ("P", "M"),
                 ("w", "l", "b"), ("w", "l", "m", "b"), TWO_PIN_R, body=True),
}

# every copy is its own instance, since copies made with m share one mismatch draw
MULTIPLIER = "1"

# The resistor symbols write their substrate terminal from the body attribute.
# It goes to vss unless a pin named body says otherwise, because the kit default
# (sub!) is a node of its own that floats inside the subcircuit.
DEFAULT_BODY = "vss"

PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}

COLUMNS = 6
PITCH_X = 420
PITCH_Y = 340
NOTE_WIDTH = 44


def _exponent_form(value):
    mantissa, exponent, suffix = NUMBER.match(value).groups()
    if suffix is None:
        return value
    if exponent is None:
        return mantissa + SUFFIXES[suffix.lower()]
    return f"{float(mantissa + exponent) * float('1' + SUFFIXES[suffix.lower()]):.6g}"


def _match_keys(given, wanted, what, device):
    """Map keys of given onto wanted, ignoring case, and raise on any mismatch."""
    if not isinstance(given, dict):
        raise TypeError(f"{device}: {what} must be a dict, not {type(given).__name__}")
    lookup = {key.lower(): key for key in wanted}
    result = {}
    for key, value in given.items():
        canonical = lookup.get(str(key).lower())
        if canonical is None:
            raise ValueError(f"{device}: unknown {what[:-1]} {key!r}, expected {', '.join(wanted)}")
        if canonical in result:
            raise ValueError(f"{device}: {what[:-1]} {key!r} given twice")
        result[canonical] = value
    missing = [key for key in wanted if key not in result]
    if missing:
        raise ValueError(f"{device}: missing {what} {', '.join(missing)}")
    return result


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    pins: dict
    params: dict
    note: str = ""
    spec: Kind = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        if not isinstance(self.name, str) or not NAME.match(self.name):
            raise ValueError(f"bad device name {self.name!r}")
        if self.kind not in KINDS:
            raise ValueError(f"{self.name}: unknown kind {self.kind!r}, expected {', '.join(KINDS)}")
        spec = KINDS[self.kind]

        pins = self.pins
        if spec.body and isinstance(pins, dict):
            pins = dict(pins)
            body = [key for key in pins if str(key).lower() == "body"]
            pins["body"] = pins.pop(body[0]) if body else DEFAULT_BODY
        wanted = spec.pins + (("body",) if spec.body else ())
        pins = _match_keys(pins, wanted, "pins", self.name)
        for pin, net in pins.items():
            if not isinstance(net, str) or not NET.match(net):
                raise ValueError(f"{self.name}: bad net {net!r} on pin {pin}")

        params = _match_keys(self.params, spec.params, "params", self.name)
        for param, value in params.items():
            if not isinstance(value, str) or not NUMBER.match(value):
                raise ValueError(f"{self.name}: bad value {value!r} for {param}")

        # The MIM and resistor symbols evaluate w and l in Tcl, which knows no unit
        # suffix, so their values are written in exponent form.
        if self.kind in ("cmim", "rhigh", "rppd"):
            params = {param: _exponent_form(value) for param, value in params.items()}

        if not isinstance(self.note, str):
            raise TypeError(f"{self.name}: note must be a string")
        object.__setattr__(self, "pins", pins)
        object.__setattr__(self, "params", params)
        object.__setattr__(self, "spec", spec)

    def nets(self):
        """Nets in netlist order, the resistor body included."""
        pins = self.spec.pins + (("body",) if self.spec.body else ())
        return [self.pins[pin] for pin in pins]

    def values(self):
        values = dict(self.params)
        if "m" in self.spec.netlist:
            values["m"] = MULTIPLIER
        return values

    def attributes(self):
        """Instance attributes as the symbol template spells them."""
        pairs = [("name", self.name), ("model", self.spec.model)]
        pairs += list(self.values().items())
        if self.spec.body:
            pairs.append(("body", self.pins["body"]))
        pairs.append(("spiceprefix", "X"))
        return pairs

    def spice_line(self):
        words = [f"X{self.name}", *self.nets(), self.spec.model]
        values = self.values()
        words += [f"{key}={values[key]}" for key in self.spec.netlist]
        return " ".join(words)


def _check_cell(cell, ports, devices):
    ports = list(ports)
    devices = list(devices)
    if not isinstance(cell, str) or not NET.match(cell):
        raise ValueError(f"bad cell name {cell!r}")
    if not ports:
        raise ValueError(f"{cell}: no ports")
    seen = set()
    for port in ports:
        if not isinstance(port, (tuple, list)) or len(port) != 2:
            raise ValueError(f"{cell}: port {port!r} is not (name, direction)")
        name, direction = port
        if not isinstance(name, str) or not NET.match(name):
            raise ValueError(f"{cell}: bad port name {name!r}")
        if direction not in PIN_SYMBOLS:
            raise ValueError(f"{cell}: port {name} has direction {direction!r}, expected in, out or inout")
        if name in seen:
            raise ValueError(f"{cell}: port {name} listed twice")
        seen.add(name)

    if not devices:
        raise ValueError(f"{cell}: no devices")
    names = set()
    connections = {name: 1 for name in seen}
    for device in devices:
        if not isinstance(device, Device):
            raise TypeError(f"{cell}: {device!r} is not a Device")
        if device.name.lower() in names:
            raise ValueError(f"{cell}: device name {device.name} used twice")
        names.add(device.name.lower())
        for net in device.nets():
            connections[net] = connections.get(net, 0) + 1

    # a net with one connection is almost always a misspelt name
    dangling = sorted(net for net, count in connections.items() if count < 2)
    if dangling:
        raise ValueError(f"{cell}: nets {', '.join(dangling)} connect to nothing else")
    return ports, devices


def to_spice(cell, ports, devices):
    """The subcircuit as xschem netlists it, with the top .subckt line restored."""
    ports, devices = _check_cell(cell, ports, devices)
    lines = [".subckt " + " ".join([cell] + [name for name, _ in ports])]
    lines += [device.spice_line() for device in devices]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def _escape(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def _generator_name():
    main = getattr(sys.modules.get("__main__"), "__file__", None)
    if not main:
        raise ValueError("generator name unknown: pass generator=")
    return Path(main).name


def write_schematic(path, cell, ports, devices, *, generator=None):
    """Write an xschem schematic of the devices joined by net labels."""
    ports, devices = _check_cell(cell, ports, devices)
    generator = generator or _generator_name()

    lines = [XSCHEM_VERSION, "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{generated by design/{_escape(generator)}, do not edit by hand}} "
                 f"0 -260 0 0 0.5 0.5 {{}}")

    # ports in netlist order
    for number, (name, direction) in enumerate(ports, start=1):
        y = (number - 1) * 40
        lines.append(f"C {{{PIN_SYMBOLS[direction]}}} 0 {y} 0 0 "
                     f"{{name=p{number} lab={name} sim_pinnumber={number}}}")

    # devices on a grid, each terminal wired to a short stub and a label
    label = len(ports)
    for index, device in enumerate(devices):
        x = 300 + (index % COLUMNS) * PITCH_X
        y = (index // COLUMNS) * PITCH_Y
        attributes = " ".join(f"{key}={value}" for key, value in device.attributes())
        lines.append(f"C {{{device.spec.symbol}}} {x} {y} 0 0 {{{attributes}}}")

        for pin in device.spec.pins:
            net = device.pins[pin]
            pin_x, pin_y, label_x, label_y, flip = device.spec.geometry[pin]
            lines.append(f"N {x + pin_x} {y + pin_y} {x + label_x} {y + label_y} {{lab={net}}}")
            label += 1
            lines.append(f"C {{lab_pin.sym}} {x + label_x} {y + label_y} 0 {flip} "
                         f"{{name=p{label} sig_type=std_logic lab={net}}}")

        if device.note:
            wrapped = "\n".join(textwrap.wrap(device.note, NOTE_WIDTH))
            lines.append(f"T {{{_escape(wrapped)}}} {x - 60} {y + 90} 0 0 0.25 0.25 {{layer=8}}")

    Path(path).write_text("\n".join(lines) + "\n")
