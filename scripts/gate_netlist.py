#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# gate_netlist.py    Yosys gate netlist to ngspice subcircuit
# -----------------------------------------------------------------------------

import argparse
import re
import sys

POWER_NETS = {"vpwr": "vdd", "vpb": "vdd", "vgnd": "vss", "vnb": "vss"}
RESERVED_NETS = {"vdd", "vss", "0", "gnd"}
PUNCTUATION = set("()[],;.:{}=#")


class NetlistError(Exception):
    pass


# =============================================================================
# Kit SPICE library
# =============================================================================

def read_spice_cells(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            raw_lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read SPICE library {path}: {error.strerror}")

    # Join continuation lines
    lines = []
    for raw in raw_lines:
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    cells = {}
    for line in lines:
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt":
            continue
        pins = []
        for field in fields[2:]:
            if "=" in field:
                break
            pins.append(field)
        key = fields[1].lower()
        if key in cells and cells[key][1] != pins:
            raise NetlistError(f"{path}: {fields[1]} is defined twice with different pins")
        cells[key] = (fields[1], pins)
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


# =============================================================================
# Verilog lexer
# =============================================================================

TOKEN_PATTERN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<number>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\],;.:{}=#])
""", re.VERBOSE | re.DOTALL)


class Token:
    def __init__(self, kind, text, line):
        self.kind = kind
        self.text = text
        self.line = line

    def __repr__(self):
        return f"{self.kind}:{self.text}@{self.line}"


def tokenize(text, path):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN_PATTERN.match(text, position)
        if not match:
            snippet = text[position:].split("\n", 1)[0][:40]
            raise NetlistError(f"{path}:{line}: cannot parse near '{snippet}'")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            tokens.append(Token("name", value[1:], line))
        elif kind in ("name", "number", "punct"):
            tokens.append(Token(kind, value, line))
        line += value.count("\n")
        position = match.end()
    tokens.append(Token("end", "", line))
    return tokens


# =============================================================================
# Verilog parser
# =============================================================================

class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []          # names in header order
        self.directions = {}     # name -> input/output/inout
        self.widths = {}         # name -> list of bit indices, or [None]
        self.assigns = []        # (lhs bits, rhs bits, line)
        self.instances = []      # (cell, name, {pin: bit or None}, line)


class Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.index = 0
        self.path = path
        self.module = None

    def peek(self, offset=0):
        return self.tokens[min(self.index + offset, len(self.tokens) - 1)]

    def take(self):
        token = self.peek()
        self.index += 1
        return token

    def fail(self, message, token=None):
        token = token or self.peek()
        raise NetlistError(f"{self.path}:{token.line}: {message}")

    def expect(self, text):
        token = self.take()
        if token.text != text or token.kind not in ("punct", "name"):
            self.fail(f"expected '{text}', found '{token.text or 'end of file'}'", token)
        return token

    def name(self):
        token = self.take()
        if token.kind != "name":
            self.fail(f"expected a name, found '{token.text or 'end of file'}'", token)
        return token.text

    def integer(self):
        token = self.take()
        if token.kind != "number" or not token.text.isdigit():
            self.fail(f"expected an integer, found '{token.text}'", token)
        return int(token.text)

    # Top level

    def parse(self):
        modules = []
        while self.peek().kind != "end":
            if self.peek().text != "module":
                self.fail(f"cannot parse '{self.peek().text}' outside a module")
            modules.append(self.parse_module())
        if len(modules) != 1:
            self.fail(f"expected exactly one flattened module, found {len(modules)}")
        return modules[0]

    def parse_module(self):
        self.expect("module")
        self.module = Module(self.name())
        if self.peek().text == "(":
            self.take()
            while self.peek().text != ")":
                if self.peek().text in ("input", "output", "inout"):
                    self.fail("ANSI port declarations are not supported")
                self.module.ports.append(self.name())
                if self.peek().text == ",":
                    self.take()
                elif self.peek().text != ")":
                    self.fail(f"cannot parse port list near '{self.peek().text}'")
            self.take()
        self.expect(";")

        while True:
            token = self.peek()
            if token.kind == "end":
                self.fail("missing endmodule")
            if token.text == "endmodule":
                self.take()
                break
            if token.kind != "name":
                self.fail(f"cannot parse statement starting with '{token.text}'")
            if token.text in ("input", "output", "inout", "wire"):
                self.parse_declaration()
            elif token.text == "assign":
                self.parse_assign()
            elif self.peek(1).kind == "name" and self.peek(2).text == "(":
                self.parse_instance()
            else:
                self.fail(f"cannot parse statement starting with '{token.text}'")

        for port in self.module.ports:
            if port not in self.module.directions:
                self.fail(f"port {port} has no direction declaration")
        return self.module

    # Statements

    def parse_declaration(self):
        keyword = self.take().text
        if keyword != "wire" and self.peek().text == "wire":
            self.take()
        indices = [None]
        if self.peek().text == "[":
            self.take()
            msb = self.integer()
            self.expect(":")
            lsb = self.integer()
            self.expect("]")
            step = -1 if msb >= lsb else 1
            indices = list(range(msb, lsb + step, step))
        while True:
            name_token = self.peek()
            name = self.name()
            known = self.module.widths.get(name)
            if known is not None and known != indices:
                self.fail(f"{name} is declared with two different widths", name_token)
            self.module.widths[name] = indices
            if keyword != "wire":
                if name not in self.module.ports:
                    self.fail(f"{name} is declared {keyword} but is not a port", name_token)
                self.module.directions[name] = keyword
            if self.peek().text == ",":
                self.take()
                continue
            if self.peek().text == "=":
                self.fail("net initialisers are not supported")
            self.expect(";")
            break

    def parse_assign(self):
        line = self.take().line
        while True:
            lhs = self.expression()
            self.expect("=")
            rhs = self.expression()
            if len(lhs) != len(rhs):
                self.fail(f"assign of {len(rhs)} bits to {len(lhs)} bits")
            if any(bit[0] == "const" for bit in lhs):
                self.fail("assign to a constant")
            self.module.assigns.append((lhs, rhs, line))
            if self.peek().text == ",":
                self.take()
                continue
            self.expect(";")
            break

    def parse_instance(self):
        cell_token = self.take()
        instance = self.name()
        self.expect("(")
        pins = {}
        while self.peek().text != ")":
            self.expect(".")
            pin_token = self.peek()
            pin = self.name()
            if pin.lower() in (name.lower() for name in pins):
                self.fail(f"pin {pin} of {instance} is connected twice", pin_token)
            self.expect("(")
            if self.peek().text == ")":
                bits = []
            else:
                bits = self.expression()
                if len(bits) != 1:
                    self.fail(f"pin {pin} of {instance} is connected to {len(bits)} bits", pin_token)
            self.expect(")")
            pins[pin] = bits[0] if bits else None
            if self.peek().text == ",":
                self.take()
            elif self.peek().text != ")":
                self.fail(f"cannot parse connection list of {instance} near '{self.peek().text}'")
        self.take()
        self.expect(";")
        self.module.instances.append((cell_token.text, instance, pins, cell_token.line))

    # Expressions, returned as lists of bits, most significant first

    def expression(self):
        token = self.peek()
        if token.text == "{":
            self.take()
            bits = []
            while True:
                bits.extend(self.expression())
                if self.peek().text == ",":
                    self.take()
                    continue
                self.expect("}")
                return bits
        if token.kind == "number":
            self.take()
            return self.constant(token)
        if token.kind == "name":
            name = self.name()
            indices = self.module.widths.get(name, [None])
            if self.peek().text == "[":
                self.take()
                first = self.integer()
                last = first
                if self.peek().text == ":":
                    self.take()
                    last = self.integer()
                self.expect("]")
                if None in indices or first not in indices or last not in indices:
                    self.fail(f"index out of range on {name}", token)
                start, stop = indices.index(first), indices.index(last)
                if start > stop:
                    self.fail(f"reversed part-select on {name}", token)
                indices = indices[start:stop + 1]
            return [("net", name, index) for index in indices]
        self.fail(f"cannot parse expression near '{token.text or 'end of file'}'")

    def constant(self, token):
        text = token.text.replace(" ", "").replace("_", "").lower()
        if "'" not in text:
            self.fail(f"unsized constant {token.text} is not supported", token)
        size_text, rest = text.split("'", 1)
        rest = rest.lstrip("s")
        base, digits = rest[0], rest[1:]
        if not size_text:
            self.fail(f"unsized constant {token.text} is not supported", token)
        size = int(size_text)
        bits_per_digit = {"b": 1, "o": 3, "h": 4}
        if base == "d":
            if not digits.isdigit():
                self.fail(f"cannot parse constant {token.text}", token)
            value = bin(int(digits))[2:]
        elif base in bits_per_digit:
            value = ""
            for digit in digits:
                if digit in "xz?":
                    self.fail(f"undefined constant bits in {token.text}", token)
                value += format(int(digit, 16), f"0{bits_per_digit[base]}b")
        else:
            self.fail(f"cannot parse constant {token.text}", token)
        value = value.rjust(size, "0")[-size:]
        return [("const", bit, None) for bit in value]


# =============================================================================
# Net naming
# =============================================================================

def sanitize(text):
    cleaned = re.sub(r"[^A-Za-z0-9_]", "_", text)
    return cleaned or "_"


class NetNamer:
    """Legal SPICE names, unique without regard to case."""

    def __init__(self):
        self.taken = set(RESERVED_NETS)
        self.names = {}

    def claim(self, key, wanted, exact=False):
        if key in self.names:
            return self.names[key]
        candidate = wanted
        suffix = 1
        while candidate.lower() in self.taken:
            if exact:
                raise NetlistError(f"port name {wanted} clashes with a reserved or repeated net")
            candidate = f"{wanted}_{suffix}"
            suffix += 1
        self.taken.add(candidate.lower())
        self.names[key] = candidate
        return candidate


def bit_text(bit):
    _, name, index = bit
    return name if index is None else f"{name}[{index}]"


def bit_name(bit):
    _, name, index = bit
    return sanitize(name) if index is None else f"{sanitize(name)}_{index}_"


# =============================================================================
# Netlist construction
# =============================================================================

class Aliases:
    def __init__(self):
        self.parent = {}

    def find(self, item):
        self.parent.setdefault(item, item)
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def build_subcircuit(module, cells, source_label):
    # Port bits in header order
    namer = NetNamer()
    port_bits = []
    for port in module.ports:
        for index in module.widths[port]:
            bit = ("net", port, index)
            port_bits.append(bit)
            namer.claim(bit, bit_name(bit), exact=True)

    # Net aliases from assigns
    aliases = Aliases()
    for lhs, rhs, _ in module.assigns:
        for left, right in zip(lhs, rhs):
            aliases.join(left, right)

    groups = {}
    for item in list(aliases.parent):
        groups.setdefault(aliases.find(item), []).append(item)

    # Constants and ports name their group
    group_net = {}
    ties = []
    for root, members in groups.items():
        constants = {member[1] for member in members if member[0] == "const"}
        ports = [bit for bit in port_bits if bit in members]
        if len(constants) > 1:
            names = ", ".join(bit_text(member) for member in members if member[0] == "net")
            raise NetlistError(f"{source_label}: nets {names} are assigned both 0 and 1")
        if constants:
            group_net[root] = "vdd" if constants == {"1"} else "vss"
        elif ports:
            group_net[root] = namer.names[ports[0]]
        else:
            continue

        # A subcircuit node is listed once, so further ports on the net get a 0 V source
        for port in ports if constants else ports[1:]:
            port_name = namer.names[port]
            ties.append(f"V{port_name}_tie {port_name} {group_net[root]} 0")

    def net_of(bit):
        if bit[0] == "const":
            return "vdd" if bit[1] == "1" else "vss"
        root = aliases.find(bit)
        if root not in group_net:
            group_net[root] = namer.claim(root, bit_name(root))
        return group_net[root]

    # Cell lines
    element_namer = NetNamer()
    elements = []
    for cell, instance, pins, line in module.instances:
        where = f"{source_label}:{line}"
        if cell.lower() not in cells:
            raise NetlistError(f"{where}: cell {cell} (instance {instance}) is not in the SPICE library")
        spice_cell, spice_pins = cells[cell.lower()]
        spice_keys = {pin.lower() for pin in spice_pins}
        connected = {}
        for pin, bit in pins.items():
            if pin.lower() not in spice_keys:
                raise NetlistError(f"{where}: cell {cell} has no pin {pin} (instance {instance})")
            if pin.lower() in POWER_NETS:
                raise NetlistError(f"{where}: power pin {pin} of instance {instance} is connected in the netlist")
            connected[pin.lower()] = bit

        # Pins after the last power pin are outputs in the kit's SPICE
        power_positions = [i for i, pin in enumerate(spice_pins) if pin.lower() in POWER_NETS]
        first_output = power_positions[-1] + 1 if power_positions else len(spice_pins)
        nets = []
        for position, pin in enumerate(spice_pins):
            key = pin.lower()
            if key in POWER_NETS:
                nets.append(POWER_NETS[key])
            elif connected.get(key) is not None:
                nets.append(net_of(connected[key]))
            elif position >= first_output:
                nets.append(namer.claim(("open", instance, pin), f"{sanitize(instance)}_{pin}_open"))
            else:
                raise NetlistError(f"{where}: input pin {pin} of instance {instance} ({cell}) is not connected")
        element = element_namer.claim(instance, "X" + sanitize(instance))
        elements.append(" ".join([element] + nets + [spice_cell]))

    # Subcircuit text
    port_names = [namer.names[bit] for bit in port_bits]
    output = [
        f"* Generated by scripts/gate_netlist.py from the Yosys netlist {source_label}, do not edit",
        f"* {len(elements)} cells",
        "",
        f".subckt {module.name} {' '.join(port_names + ['vdd', 'vss'])}",
    ]
    output += elements
    if ties:
        output.append("* Port ties")
        output += ties
    output.append(".ends")
    return "\n".join(output) + "\n"


# =============================================================================
# Main
# =============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write an ngspice subcircuit of a Yosys sky130_fd_sc_hd gate netlist.")
    parser.add_argument("verilog", help="mapped structural Verilog from Yosys")
    parser.add_argument("spice", help="sky130_fd_sc_hd.spice of the PDK")
    arguments = parser.parse_args(argv)

    try:
        cells = read_spice_cells(arguments.spice)
        try:
            with open(arguments.verilog, encoding="utf-8") as handle:
                text = handle.read()
        except (OSError, UnicodeDecodeError) as error:
            raise NetlistError(f"cannot read netlist {arguments.verilog}: {error}")
        module = Parser(tokenize(text, arguments.verilog), arguments.verilog).parse()
        sys.stdout.write(build_subcircuit(module, cells, arguments.verilog))
    except NetlistError as error:
        print(f"gate_netlist.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
