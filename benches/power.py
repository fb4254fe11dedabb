"""Conversion power on VDDA"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from cfc_trim import child_cpu, core_separator, printed, simulate
from measure import MeasureError, print_figures, read_table

DESIGN = "sultdc_ctrl"
FLOW_RESULTS = Path("results/sky130hd/sultdc_ctrl/base")
FLOW_THREADS = 2
CELL_FOLDER = Path("sky130A/libs.ref/sky130_fd_sc_hd")
KIT_SPICE = CELL_FOLDER / "spice/sky130_fd_sc_hd.spice"

# Conversion weights of the analog deck, in periods of clk1
START_PERIODS = 1536
STEP_PERIODS = 1024
STEPS = 6
PAUSE_PERIODS = 2
SETTLE_PERIODS = 16
READOUT_PERIODS = 1024

POWER_PINS = {"VPWR": "vdda", "VPB": "vdda", "VGND": "vss", "VNB": "vss"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "GCLK", "SUM", "COUT"}
CLOCK_PINS = ("CLK", "CLK_N", "GATE", "GATE_N")
# Inputs of a storage cell held inactive while it is characterised
QUIET_INPUTS = {"RESET_B": 1, "SET_B": 1, "DE": 1, "SCE": 0, "SCD": 0}
CLOCK_PORTS = ("clk1", "clk2")

# CFC output edge into each clock buffer, under the 30 ns of the output stage
EDGE = 20e-9
EDGE_GRID = 1e-9
EDGE_SWITCHING = (6e-9, 16e-9)
# Twin clock buffers carry the 5 fF that the analog deck already loads each clock with
ANALOG_CLOCK_LOAD = 5e-15
OUTPUT_LOAD = 10e-15
PGOOD_RESISTANCE = 1e3
# Periods either side of a change of phase or counting that are taken as a turn of the sequence
TURN_PERIODS = 3
# Periods simulated in each state's window
# The waits and counts run sixteen periods, one whole cycle of a low nibble, so that each window holds
# exactly one clocking of the gated upper bits of the timer and of the clk2 count.
WINDOW_PERIODS = {"cal_wait": 16, "cal_count": 16, "cal_turn": 6, "read_count": 16, "read_turn": 4}
PARALLEL_RUNS = 2
# Quiet time kept clear of clock edges where a window starts and where its flops are read
EDGE_GUARD = 200e-9
# clk2's start in the gate-level run, as a share of the cal period
CLOCK2_PHASE = 0.3
PGOOD_AT_NS = 1000.0
LIMIT_PERIODS = 12000


class PowerError(MeasureError):
    pass


# Kit cells

@dataclass
class Subcircuit:
    pins: list
    devices: int
    nodes: set = field(default_factory=set)


def read_subcircuits(paths):
    """Pin order, device count and inner nodes of every .subckt in the kit's cell netlists."""
    cells = {}
    for path in paths:
        try:
            lines = Path(path).read_text().splitlines()
        except OSError as error:
            raise PowerError(f"{path}: {error}") from None
        current = None
        for number, line in enumerate(lines, 1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None or len(words) < 2:
                    raise PowerError(f"{path}:{number}: unexpected .subckt")
                name = words[1]
                current = Subcircuit([word for word in words[2:] if "=" not in word], 0)
                cells[name] = current
            elif keyword == ".ends":
                if current is None:
                    raise PowerError(f"{path}:{number}: .ends without .subckt")
                current = None
            elif current is not None and keyword[0] in "xmcrd":
                current.devices += 1
                terminals = [word for word in words[1:-1] if "=" not in word]
                if keyword[0] in "xm":
                    terminals = terminals[:4]
                current.nodes.update(node for node in terminals if node not in current.pins)
        if current is not None:
            raise PowerError(f"{path}: .subckt without .ends")
    return cells


def kit_files(pdk_root, cells_used=()):
    """The kit's cell netlist, with the decap and fill files beside it for the cells that use them."""
    folder = Path(pdk_root) / KIT_SPICE.parent
    paths = [Path(pdk_root) / KIT_SPICE]
    for cell in sorted(set(cells_used)):
        if cell.startswith("sky130_ef_sc_hd__"):
            path = folder / f"{cell}.spice"
            if not path.exists():
                raise PowerError(f"no netlist for {cell} in {folder}")
            paths.append(path)
    return paths


# Routed netlist

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|[().,;:\[\]{}=]")


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Netlist:
    module: str
    ports: dict
    instances: list
    aliases: dict


def tokens(text):
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.DOTALL)
    found = []
    position = 0
    for match in TOKEN.finditer(text):
        gap = text[position:match.start()]
        if gap.strip():
            raise PowerError(f"netlist: cannot read {gap.strip()[:40]!r}")
        found.append(match.group())
        position = match.end()
    if text[position:].strip():
        raise PowerError(f"netlist: cannot read {text[position:].strip()[:40]!r}")
    return found


def plain(name):
    """A Verilog name without its escape: \\count[3] and a bit select count[3] read alike."""
    return name[1:] if name.startswith("\\") else name


class Reader:
    def __init__(self, words):
        self.words, self.position = words, 0

    def peek(self):
        return self.words[self.position] if self.position < len(self.words) else None

    def take(self, expected=None):
        word = self.peek()
        if word is None or (expected is not None and word != expected):
            raise PowerError(f"netlist: expected {expected or 'more'}, found {word!r}")
        self.position += 1
        return word

    def net(self):
        """One net: a name, a bit select or a one-bit constant."""
        word = self.take()
        if word.startswith("\\"):
            return plain(word)
        if re.fullmatch(r"1'[bB][01]", word):
            return {"0": "vss", "1": "vdda"}[word[-1]]
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", word):
            raise PowerError(f"netlist: {word!r} is not a one-bit net")
        if self.peek() == "[":
            self.take("[")
            bit = self.take()
            self.take("]")
            return f"{word}[{bit}]"
        return word

    def range(self):
        if self.peek() != "[":
            return None
        self.take("[")
        high = int(self.take())
        self.take(":")
        low = int(self.take())
        self.take("]")
        return high, low


def parse_netlist(text):
    """Ports, cell instances and assigned aliases of a flat gate-level netlist."""
    reader = Reader(tokens(text))
    reader.take("module")
    module = plain(reader.take())
    reader.take("(")
    while reader.peek() != ")":
        reader.take()
    reader.take(")")
    reader.take(";")
    ports, instances, aliases = {}, [], {}
    while True:
        word = reader.peek()
        if word is None:
            raise PowerError("netlist: no endmodule")
        if word == "endmodule":
            break
        if word in ("input", "output", "inout", "wire"):
            reader.take()
            bits = reader.range()
            names = [plain(reader.take())]
            while reader.peek() == ",":
                reader.take(",")
                names.append(plain(reader.take()))
            reader.take(";")
            if word != "wire":
                for name in names:
                    if bits is None:
                        ports[name] = word
                    else:
                        step = -1 if bits[0] >= bits[1] else 1
                        for bit in range(bits[0], bits[1] + step, step):
                            ports[f"{name}[{bit}]"] = word
            continue
        if word == "assign":
            reader.take()
            left = reader.net()
            reader.take("=")
            right = reader.net()
            reader.take(";")
            aliases[left] = right
            continue
        cell = reader.take()
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", cell):
            raise PowerError(f"netlist: {cell!r} is not a cell name")
        name = plain(reader.take())
        reader.take("(")
        pins = {}
        while reader.peek() != ")":
            reader.take(".")
            pin = reader.take()
            if pin in pins:
                raise PowerError(f"netlist: pin {pin} of {name} given twice")
            reader.take("(")
            pins[pin] = None if reader.peek() == ")" else reader.net()
            reader.take(")")
            if reader.peek() == ",":
                reader.take(",")
        reader.take(")")
        reader.take(";")
        instances.append(Instance(name, cell, pins))
    if not instances:
        raise PowerError("netlist: no cell instances")
    return Netlist(module, ports, instances, aliases)


def resolve(net, aliases):
    seen = set()
    while net in aliases:
        if net in seen:
            raise PowerError(f"netlist: assignments of {net} form a loop")
        seen.add(net)
        net = aliases[net]
    return net


# Parasitics

def read_spef(text):
    """Total capacitance of each net in farads, by its plain name."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    if not unit:
        raise PowerError("spef: no *C_UNIT")
    scales = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}
    if unit.group(2).upper() not in scales:
        raise PowerError(f"spef: unknown capacitance unit {unit.group(2)}")
    try:
        scale = float(unit.group(1)) * scales[unit.group(2).upper()]
    except ValueError:
        raise PowerError(f"spef: unreadable *C_UNIT {unit.group(1)}") from None

    names = {}
    section = re.search(r"^\*NAME_MAP\s*\n(.*?)(?=^\*(?:PORTS|D_NET|POWER_NETS|GROUND_NETS)\b)", text,
                        re.MULTILINE | re.DOTALL)
    if section:
        for line in section.group(1).splitlines():
            if not line.strip():
                continue
            words = line.split()
            if len(words) != 2 or not re.fullmatch(r"\*\d+", words[0]):
                raise PowerError(f"spef: unreadable name map line {line!r}")
            names[words[0]] = words[1]

    caps = {}
    lines = text.splitlines()
    open_net = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "*D_NET":
            if open_net is not None:
                raise PowerError(f"spef:{number}: *D_NET {open_net} has no *END")
            if len(words) != 3:
                raise PowerError(f"spef:{number}: unreadable *D_NET line")
            key = words[1]
            if key.startswith("*"):
                if key not in names:
                    raise PowerError(f"spef:{number}: {key} is not in the name map")
                key = names[key]
            try:
                value = float(words[2]) * scale
            except ValueError:
                raise PowerError(f"spef:{number}: unreadable capacitance {words[2]!r}") from None
            if not np.isfinite(value) or value < 0:
                raise PowerError(f"spef:{number}: capacitance {words[2]}")
            net = key.replace("\\", "")
            if net in caps:
                raise PowerError(f"spef:{number}: {net} given twice")
            caps[net] = value
            open_net = net
        elif words[0] == "*END":
            if open_net is None:
                raise PowerError(f"spef:{number}: *END outside a net")
            open_net = None
    if open_net is not None:
        raise PowerError(f"spef: *D_NET {open_net} has no *END")
    if not caps:
        raise PowerError("spef: no *D_NET section")
    return caps


# SPICE netlist of the controller

def spice_name(name, used, prefix):
    """A legal, unique SPICE name for a Verilog name."""
    base = prefix + re.sub(r"[^A-Za-z0-9_]", "_", name).lower()
    candidate, index = base, 1
    while candidate in used:
        index += 1
        candidate = f"{base}_{index}"
    used.add(candidate)
    return candidate


@dataclass
class Conversion:
    text: str
    port_names: list
    ports: list
    port_set: set
    nodes: dict
    pin_nets: dict
    instances: dict
    cells: dict
    empty: list
    capacitance: float
    uncapped: list


def to_spice(netlist, library, caps, name=DESIGN):
    """One subcircuit of the routed netlist: an X line a cell with devices, a capacitor a net."""
    used = {"vdda", "vss"}
    nodes = {"vdda": "vdda", "vss": "vss"}

    # name an output port's net by the port, since a subcircuit's port nodes are reached only from outside
    renamed, names = {}, {}
    for port in netlist.ports:
        net = resolve(port, netlist.aliases)
        if net != port:
            if net in renamed or net in netlist.ports:
                raise PowerError(f"netlist: ports {port} and {renamed.get(net, net)} are one net")
            renamed[net] = port

    def canonical(net):
        net = resolve(net, netlist.aliases)
        return renamed.get(net, net)

    def node(net):
        key = canonical(net)
        names.setdefault(key, set()).add(resolve(net, netlist.aliases))
        if key not in nodes:
            nodes[key] = spice_name(key, used, "n_" if key not in netlist.ports else "")
        return nodes[key]

    ports = [node(port) for port in netlist.ports]
    lines, instances, cells, empty, pin_nets = [], {}, {}, [], {}
    instance_names = set()
    for instance in netlist.instances:
        if instance.cell not in library:
            raise PowerError(f"{instance.name}: no kit netlist for {instance.cell}")
        cell = library[instance.cell]
        unknown = [pin for pin in instance.pins if pin not in cell.pins]
        if unknown:
            raise PowerError(f"{instance.name}: {instance.cell} has no pin {', '.join(unknown)}")
        cells[instance.cell] = cells.get(instance.cell, 0) + 1
        if cell.devices == 0:
            signals = [pin for pin, net in instance.pins.items() if net is not None and pin not in POWER_PINS]
            if signals:
                raise PowerError(f"{instance.name}: {instance.cell} has no devices but drives {signals}")
            empty.append(instance.name)
            continue
        terminals = []
        for pin in cell.pins:
            if pin in POWER_PINS:
                terminals.append(POWER_PINS[pin])
            elif instance.pins.get(pin) is not None:
                terminals.append(node(instance.pins[pin]))
                pin_nets[(instance.name, pin)] = canonical(instance.pins[pin])
            elif pin in OUTPUT_PINS:
                terminals.append(node(f"{instance.name}:{pin}"))
                pin_nets[(instance.name, pin)] = f"{instance.name}:{pin}"
            else:
                raise PowerError(f"{instance.name}: input {pin} of {instance.cell} is left open")
        label = spice_name(instance.name, instance_names, "x")
        instances[instance.name] = label
        lines.append(f"{label} {' '.join(terminals)} {instance.cell}")

    capacitors, uncapped, total = [], [], 0.0
    for net, label in nodes.items():
        if label in ("vdda", "vss"):
            continue
        found = [caps[name] for name in [net, *sorted(names.get(net, ()))] if name in caps]
        if found:
            if found[0] > 0:
                capacitors.append(f"cw_{label} {label} vss {found[0]:.6g}")
                total += found[0]
        else:
            uncapped.append(net)
    known = set(nodes) | set(netlist.aliases) | {name for group in names.values() for name in group}
    strange = sorted(set(caps) - known)
    if strange:
        raise PowerError(f"spef nets missing from the netlist: {', '.join(strange[:5])}")
    text = "\n".join([f".subckt {name} {' '.join(ports)} vdda vss", *lines, "* wire capacitance", *capacitors,
                      f".ends {name}", ""])
    return Conversion(text, list(netlist.ports), ports, set(netlist.ports), nodes, pin_nets, instances, cells, empty,
                      total, uncapped)


# Storage cells

def clock_pin(cell):
    found = [pin for pin in CLOCK_PINS if pin in cell.pins]
    return found[0] if len(found) == 1 else None


def storage_cells(netlist, library):
    """Instances of the cells that hold a state, with their clock pin and whether Q or Q_N is read."""
    found = {}
    for instance in netlist.instances:
        cell = library.get(instance.cell)
        if cell is None or cell.devices == 0:
            continue
        clock = clock_pin(cell)
        if clock is None:
            continue
        if "Q" in cell.pins:
            found[instance.name] = (instance.cell, clock, "Q")
        elif "Q_N" in cell.pins:
            found[instance.name] = (instance.cell, clock, "Q_N")
        elif "GCLK" not in cell.pins:
            raise PowerError(f"{instance.name}: {instance.cell} holds a state that this bench cannot read")
    return found


DATA_PATTERN = (0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 1)


def characterisation_deck(cell_name, cell, header, kit, period=200e-9):
    """One storage cell with its clock and data toggling, every inner node saved.

    Data changes once in each clock phase, so that at the samples Q and D differ often enough to tell
    apart the nodes that follow each.
    """
    clock = clock_pin(cell)
    data = "D" if "D" in cell.pins else "GATE"
    terminals = []
    for pin in cell.pins:
        if pin in POWER_PINS:
            terminals.append("vdda" if POWER_PINS[pin] == "vdda" else "0")
        elif pin == clock:
            terminals.append("clock")
        elif pin == data:
            terminals.append("data")
        elif pin in QUIET_INPUTS:
            terminals.append("vdda" if QUIET_INPUTS[pin] else "0")
        elif pin in OUTPUT_PINS:
            terminals.append(pin.lower())
        else:
            raise PowerError(f"{cell_name}: no rule for input {pin} while characterising")
    cycles = len(DATA_PATTERN) // 2
    clock_points = ["0 0"]
    for index in range(cycles):
        start = index * period
        clock_points += [f"{start + period / 2:.4g} 0", f"{start + period / 2 + 1e-9:.4g} {{vdd}}",
                         f"{start + period:.4g} {{vdd}}", f"{start + period + 1e-9:.4g} 0"]
    data_points = [f"0 {{vdd*{DATA_PATTERN[0]}}}"]
    for index, level in enumerate(DATA_PATTERN[1:], 1):
        when = (index // 2) * period + (0.25 if index % 2 == 0 else 0.75) * period
        data_points += [f"{when:.4g} {{vdd*{DATA_PATTERN[index - 1]}}}", f"{when + 1e-9:.4g} {{vdd*{level}}}"]
    probes = sorted(cell.nodes)
    saved = " ".join(f"v(x1.{node})" for node in probes)
    outputs = " ".join(f"v({pin.lower()})" for pin in cell.pins if pin in OUTPUT_PINS)
    text = f"""* storage cell characterisation
.include "{header}"
.include "{kit}"
vsupply vdda 0 {{vdd}}
vclock clock 0 pwl({' '.join(clock_points)})
vdata data 0 pwl({' '.join(data_points)})
x1 {' '.join(terminals)} {cell_name}
.control
save v(clock) v(data) {outputs} {saved}
tran 0.1n {cycles * period:.4g}
wrdata cell.dat v(clock) v(data) {outputs} {saved}
.endc
.end
"""
    names = ["clock", "data"] + [pin for pin in cell.pins if pin in OUTPUT_PINS] + probes
    return text, names, period, cycles


def classify_nodes(table, names, clock_level, period, cycles, supply, output="Q"):
    """Inner nodes that follow the stored state at one clock level, as {node: True if inverted}.

    A node follows the state where it sits within a quarter of the supply of Q's level (or its inverse) at
    every sample and Q differs from D at some of them. At a level where the cell is transparent, Q equals D at
    every sample and nothing needs setting.
    """
    offset = (0.45 if clock_level == 0 else 0.95) * period
    times = np.array([index * period + offset for index in range(1, cycles)])
    level = {name: np.interp(times, table["time"], table[name]) for name in names[1:]}
    stored = level[output] > supply / 2
    if output == "Q_N":
        stored = ~stored
    data = level["data"] > supply / 2
    if not np.any(stored != data):
        return {}
    if stored.all() or not stored.any():
        raise PowerError("the characterisation held the state at one level throughout")
    followers = {}
    for node in names:
        if node in ("clock", "data") or node.upper() in OUTPUT_PINS:
            continue
        volts = level[node]
        if np.all(np.abs(volts - supply * stored) < supply / 4):
            followers[node] = False
        elif np.all(np.abs(volts - supply * ~stored) < supply / 4):
            followers[node] = True
    if not followers:
        raise PowerError("no inner node follows the stored state")
    return followers


def characterise(cells, library, header, kit, folder, supply):
    """State nodes of each storage cell type at each clock level."""
    found = {}
    for cell_name in sorted(cells):
        cell = library[cell_name]
        text, names, period, cycles = characterisation_deck(cell_name, cell, header, kit)
        run, _ = simulate(folder, f"cell_{cell_name}", text)
        table = read_table(run / "cell.dat", names)
        output = "Q" if "Q" in cell.pins else "Q_N"
        found[cell_name] = {level: classify_nodes(table, names, level, period, cycles, supply, output)
                            for level in (0, 1)}
        print(f"power: {cell_name}: state nodes {sorted(found[cell_name][0])} with the clock low, "
              f"{sorted(found[cell_name][1])} high", file=sys.stderr, flush=True)
    return found


# Clock domains

def clock_domains(netlist, library, storage):
    """The clock port behind each storage instance, traced back through buffers, inverters and gates."""
    drivers = {}
    for instance in netlist.instances:
        for pin, net in instance.pins.items():
            if net is not None and pin in OUTPUT_PINS:
                drivers[resolve(net, netlist.aliases)] = instance

    def trace(net, depth=0):
        if net is None:
            return set()
        net = resolve(net, netlist.aliases)
        if net in CLOCK_PORTS:
            return {net}
        if depth > 64 or net not in drivers:
            return set()
        instance = drivers[net]
        cell = library[instance.cell]
        if "GCLK" in cell.pins:
            return trace(instance.pins.get("CLK"), depth + 1)
        if clock_pin(cell):
            return set()
        found = set()
        for pin, source in instance.pins.items():
            if source is not None and pin not in OUTPUT_PINS:
                found |= trace(source, depth + 1)
        return found

    domains = {}
    for name, (_, clock, _) in storage.items():
        instance = next(item for item in netlist.instances if item.name == name)
        ports = trace(instance.pins.get(clock))
        if len(ports) != 1:
            raise PowerError(f"{name}: clocked from {sorted(ports) or 'no clock port'}")
        domains[name] = ports.pop()
    return domains


# Gate-level run

def testbench(netlist, storage, periods, names):
    """Icarus testbench: pgood, both clocks at the measured periods, a log of every state change.

    periods holds the half periods in ns of clk1 and clk2 in cal and in readout. Each storage instance is
    logged by index, and its clock pin's level once while both clock ports are low.
    """
    connections = []
    for port in ("clk1", "clk2", "pgood", "nsel", "cal", "trim", "dout", "res", "sat", "done"):
        bits = [name for name in netlist.ports if name == port or name.startswith(port + "[")]
        if not bits:
            raise PowerError(f"the netlist has no port {port}")
        connections.append(".nsel(2'b00)" if port == "nsel" else f".{port}({port})")
    watch = []
    for index, name in enumerate(names):
        _, clock, output = storage[name]
        path = f"dut.\\{name} .{output}"
        stored = path if output == "Q" else f"~{path}"
        watch.append(f"  always @({path}) $fwrite(log, \"%0.3f s{index} %b\\n\", $realtime, {stored});")
        watch.append(f"  initial #{PGOOD_AT_NS / 2:.1f} $fwrite(log, \"pin {index} %b\\n\", dut.\\{name} .{clock});")
    width = {port: sum(1 for name in netlist.ports if name.startswith(port + "[")) for port in ("trim", "dout", "res")}
    return f"""`timescale 1ns/1ps
module power_tb;
  reg clk1, clk2, pgood;
  wire cal, sat, done;
  wire [{width['trim'] - 1}:0] trim;
  wire [{width['dout'] - 1}:0] dout;
  wire [{width['res'] - 1}:0] res;
  integer log, edges = 0;

  {DESIGN} dut({', '.join(connections)});

  initial begin
    log = $fopen("gate.log");
    clk1 = 1'b0;
    clk2 = 1'b0;
    pgood = 1'b0;
    #{PGOOD_AT_NS:.1f} pgood = 1'b1;
  end

  // clocks at the ring periods of each phase
  initial begin
    #{PGOOD_AT_NS * 2:.1f};
    forever begin
      clk1 = 1'b1; edges = edges + 1;
      #(cal ? {periods[0]:.3f} : {periods[2]:.3f}) clk1 = 1'b0;
      #(cal ? {periods[0]:.3f} : {periods[2]:.3f});
    end
  end
  initial begin
    #{PGOOD_AT_NS * 2 + CLOCK2_PHASE * 2 * periods[1]:.3f};
    forever begin
      clk2 = 1'b1;
      #(cal ? {periods[1]:.3f} : {periods[3]:.3f}) clk2 = 1'b0;
      #(cal ? {periods[1]:.3f} : {periods[3]:.3f});
    end
  end

  always @(clk1) $fwrite(log, "%0.3f clk1 %b\\n", $realtime, clk1);
  always @(clk2) $fwrite(log, "%0.3f clk2 %b\\n", $realtime, clk2);
  always @(cal) $fwrite(log, "%0.3f cal %b\\n", $realtime, cal);
  always @(done) $fwrite(log, "%0.3f done %b\\n", $realtime, done);
{chr(10).join(watch)}

  // stop two periods after done, or at the limit
  always @(posedge clk1) begin
    if (done === 1'b1 && edges > 2) begin
      #({periods[2] * 4:.3f});
      $fwrite(log, "end %0d\\n", edges);
      $fclose(log);
      $finish;
    end
    if (edges > {LIMIT_PERIODS}) begin
      $fwrite(log, "limit %0d\\n", edges);
      $fclose(log);
      $finish;
    end
  end
endmodule
"""


@dataclass
class GateRun:
    edges: dict
    levels: dict
    cal: list
    done: list
    states: list
    pins: dict


def read_gate_log(text, count):
    """Clock edges, cal and done changes, each storage instance's changes and clock pin level."""
    edges = {"clk1": [], "clk2": []}
    levels = {"clk1": [], "clk2": []}
    cal, done = [], []
    states = [[] for _ in range(count)]
    pins = {}
    ended, limit = False, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "end":
                ended = True
            elif words[0] == "limit":
                limit = int(words[1])
            elif words[0] == "pin":
                pins[int(words[1])] = words[2]
            else:
                when, what, value = float(words[0]) * 1e-9, words[1], words[2]
                if what in edges:
                    levels[what].append((when, int(value)))
                    if value == "1":
                        edges[what].append(when)
                elif what == "cal":
                    cal.append((when, value))
                elif what == "done":
                    done.append((when, value))
                elif what.startswith("s"):
                    states[int(what[1:])].append((when, value))
                else:
                    raise ValueError(what)
        except (ValueError, IndexError):
            raise PowerError(f"gate level log line {number} unreadable: {line!r}") from None
    if limit is not None:
        raise PowerError(f"gate level: no done after {limit} clk1 periods")
    if not ended:
        raise PowerError("gate level log has no end")
    if len(pins) != count:
        raise PowerError(f"gate level log gives {len(pins)} clock pin levels for {count} storage cells")
    return GateRun({name: np.array(times) for name, times in edges.items()}, levels, cal, done, states, pins)


def value_at(changes, when):
    """Logic value of a logged signal at a time: the last change at or before it."""
    value = None
    for time, level in changes:
        if time > when:
            break
        value = level
    if value not in ("0", "1"):
        raise PowerError(f"signal is {value!r} at {when:.6g} s")
    return int(value)


def run_gate_level(netlist_path, netlist, storage, periods, folder, pdk_root):
    names = sorted(storage)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "power_tb.sv").write_text(testbench(netlist, storage, periods, names))
    verilog = Path(pdk_root) / CELL_FOLDER / "verilog"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "power_tb", "-o", "power_tb.vvp",
               str(verilog / "primitives.v"), str(verilog / "sky130_fd_sc_hd.v"), str(netlist_path), "power_tb.sv"]
    print("power: gate-level conversion in Icarus", file=sys.stderr, flush=True)
    for step in (command, ["vvp", "-n", "power_tb.vvp"]):
        try:
            completed = subprocess.run(step, cwd=folder, capture_output=True, text=True)
        except OSError as error:
            raise PowerError(f"{step[0]}: {error}") from None
        (folder / f"{step[0]}.log").write_text(completed.stdout + completed.stderr)
        if completed.returncode != 0:
            raise PowerError(f"{step[0]} failed, see {folder / (step[0] + '.log')}")
    try:
        text = (folder / "gate.log").read_text()
    except OSError as error:
        raise PowerError(f"gate level: {error}") from None
    return names, read_gate_log(text, len(names))


# States of the conversion

def label_periods(run, domains, names):
    """Each clk1 period of the conversion, from pgood's release to done, labelled by phase and activity.

    A period counts when a clk2 storage cell changes within it. Periods within TURN_PERIODS of a change of
    phase or counting are turns of the sequence (window ends, drains, pauses and the readout's start).
    """
    edges = run.edges["clk1"]
    rise = [when for when, value in run.done if value == "1"]
    if not rise:
        raise PowerError("gate level: done never rose")
    start = edges[edges > PGOOD_AT_NS * 1e-9]
    last = int(np.searchsorted(start, rise[0]))
    bounds = start[:last + 1]
    if bounds.size < 2:
        raise PowerError("gate level: no whole clk1 period before done")
    changed = np.zeros(bounds.size - 1, bool)
    for index, name in enumerate(names):
        if domains[name] != "clk2":
            continue
        times = np.array([when for when, _ in run.states[index]])
        inside = np.searchsorted(bounds, times[(times > bounds[0]) & (times <= bounds[-1])]) - 1
        changed[inside] = True
    # A slower clk2 skips a clk1 period now and then, so a period also counts when clk2 moved in the one before.
    counted = changed | np.concatenate([[False], changed[:-1]])
    middle = 0.5 * (bounds[:-1] + bounds[1:])
    phase = np.array([value_at(run.cal, when) for when in middle])
    # The readout waits only through the settling pause, which is taken with the readout's turns
    base = [("cal" if phase_value else "read") + ("_count" if count else "_wait" if phase_value else "_turn")
            for phase_value, count in zip(phase, counted)]
    changes = [index for index in range(1, len(base)) if base[index] != base[index - 1]]
    labels = list(base)
    for change in changes:
        for index in range(max(0, change - TURN_PERIODS), min(len(base), change + TURN_PERIODS)):
            labels[index] = ("cal" if phase[index] else "read") + "_turn"
    return bounds, labels


def state_counts(labels):
    counts = {}
    for label in labels:
        counts[label] = counts.get(label, 0) + 1
    return counts


def choose_windows(labels, periods=WINDOW_PERIODS):
    """For each label, its window's periods from the middle of its longest run, as (label, first, count)."""
    runs = {}
    start = 0
    for index in range(1, len(labels) + 1):
        if index == len(labels) or labels[index] != labels[start]:
            length = index - start
            if length > runs.get(labels[start], (0, 0))[1]:
                runs[labels[start]] = (start, length)
            start = index
    windows = []
    for label in sorted(runs):
        first, length = runs[label]
        count = min(periods.get(label, 6), length)
        windows.append((label, first + (length - count) // 2, count))
    return windows


def weighted_energy(energies, counts):
    """Conversion energy from the mean energy a period of each state and the periods spent in it.

    energies maps a label to the energies of its simulated periods; every counted label needs one.
    """
    missing = [label for label, count in counts.items() if count > 0 and not energies.get(label)]
    if missing:
        raise PowerError(f"no simulated period for {', '.join(sorted(missing))}")
    return sum(float(np.mean(energies[label])) * count for label, count in counts.items() if count > 0)


def check_states(simulated, expected, names):
    """Storage values of the transistor run against the gate-level run at the same edge count."""
    wrong = [f"{name} {simulated[name]} against {expected[name]}" for name in names if simulated[name] != expected[name]]
    if wrong:
        raise PowerError(f"{len(wrong)} storage cells differ from the gate-level run: {'; '.join(wrong[:6])}")
    return len(names)


def quiet_instant(levels, after, before, guard=EDGE_GUARD):
    """The middle of the longest stretch in (after, before) with both clocks low and no edge within guard."""
    events = sorted((when, name, value) for name in CLOCK_PORTS for when, value in levels[name]
                    if after - 1e-3 < when < before)
    state = {name: 0 for name in CLOCK_PORTS}
    for when, name, value in events:
        if when <= after:
            state[name] = value
    best, best_length = None, 0.0
    marks = [after] + [when for when, _, _ in events if after < when < before] + [before]
    pointer = 0
    for lower, upper in zip(marks[:-1], marks[1:]):
        while pointer < len(events) and events[pointer][0] <= lower:
            state[events[pointer][1]] = events[pointer][2]
            pointer += 1
        length = upper - lower - 2 * guard
        if not any(state.values()) and length > best_length:
            best, best_length = 0.5 * (lower + upper), length
    if best is None:
        raise PowerError(f"no quiet instant with both clocks low between {after:.6g} and {before:.6g} s")
    return best


# Transistor-level windows

@dataclass
class Window:
    label: str
    first: int
    count: int
    start: float
    stop: float
    check: float


def place_window(bounds, levels, label, first, count):
    """Start and check instants of a window: quiet, both clocks low, before its first and after its last period."""
    if first < 1 or first + count >= len(bounds):
        raise PowerError(f"window {label} reaches past the conversion")
    start = quiet_instant(levels, bounds[first - 1], bounds[first])
    check = quiet_instant(levels, bounds[first + count - 1], bounds[first + count])
    return Window(label, first, count, start, bounds[first + count], check)


def clock_source(name, levels, start, stop):
    """PWL of a CFC output edge train into a clock buffer: the gate-level edges from start to stop, low before.

    Each edge carries a corner every nanosecond while the clock trees and flops switch. With the steps that
    the solver takes there on its own, the kit's flops, whose inner nodes carry no junction capacitance, lost
    their state at the falling clock edge (a 2 ns grid was not enough either).
    """
    points = ["0 0"]
    offsets = [0.0, *np.arange(EDGE_SWITCHING[0], EDGE_SWITCHING[1] + EDGE_GRID / 2, EDGE_GRID), EDGE]
    for when, value in levels:
        if start < when < stop:
            at = when - start
            for offset in offsets:
                share = min(offset / EDGE, 1.0)
                level = share if value else 1.0 - share
                points.append(f"{at + offset:.9g} {{vdd*{level:.4g}}}")
    return f"v{name} {name} 0 pwl({' '.join(points)})"


def window_deck(window, conversion, library, storage, followers, run, names, header, kits, bounds):
    """One window of the routed controller at transistor level, started from the gate-level state."""
    buffer = library["sky130_fd_sc_hd__buf_2"].pins
    load = library["sky130_fd_sc_hd__buf_1"].pins

    def cell(label, inputs, supply, output, model, pins):
        terminals = []
        for pin in pins:
            if pin in ("VPWR", "VPB"):
                terminals.append(supply)
            elif pin in ("VGND", "VNB"):
                terminals.append("0")
            elif pin == "A":
                terminals.append(inputs)
            else:
                terminals.append(output)
        return f"{label} {' '.join(terminals)} {model}"

    top = []
    for port, label in zip(conversion.port_names, conversion.ports):
        top.append("0" if port.startswith("nsel") else label)

    lines = [f"* controller window {window.label}",
             f'.include "{header}"', *(f'.include "{kit}"' for kit in kits), ".options klu",
             "* Logic-level tolerances, with gmin left at the header's, since the whole controller leaks a few nA",
             ".options reltol=1e-3 abstol=1e-12", "",
             conversion.text,
             "* supplies of the controller, the clock buffers, their twins and the output loads",
             "vcontrol vdda 0 {vdd}", "vclock clock_supply 0 {vdd}", "vtwin twin_supply 0 {vdd}",
             "vload load_supply 0 {vdd}", "",
             "* ring outputs into the clock buffers",
             "* Each buffer has a twin on its own supply that drives only the 5 fF that the analog deck already",
             "* loads each clock with; the controller is charged the buffer's charge less its twin's.",
             clock_source("ring1", run.levels["clk1"], window.start, window.stop),
             clock_source("ring2", run.levels["clk2"], window.start, window.stop)]
    for index in (1, 2):
        lines.append(cell(f"xdrive{index}", f"ring{index}", "clock_supply", f"clk{index}", "sky130_fd_sc_hd__buf_2",
                          buffer))
        lines.append(cell(f"xtwin{index}", f"ring{index}", "twin_supply", f"twin{index}", "sky130_fd_sc_hd__buf_2",
                          buffer))
        lines.append(f"ctwin{index} twin{index} 0 {ANALOG_CLOCK_LOAD:.4g}")
    lines += ["", "* power-good through the source impedance", "vpgood pgood_drive 0 {vdd}",
              f"rpgood pgood_drive pgood {PGOOD_RESISTANCE:.4g}", "",
              "* controller", f"xctrl {' '.join(top)} vdda 0 {DESIGN}", "",
              "* cal and trim into the analog top's buffers"]
    for port, label in zip(conversion.port_names, conversion.ports):
        if port == "cal" or port.startswith("trim["):
            lines.append(cell(f"xload_{label}", label, "load_supply", f"load_{label}", "sky130_fd_sc_hd__buf_1", load))
            lines.append(f"cload_{label} {label} 0 {OUTPUT_LOAD:.4g}")

    # set each storage cell from the gate-level state
    # One node of the holding loop is set a cell: every .ic entry costs the operating point a search by name
    # in every iteration, and with all of a flop's state nodes set the solver fell back on gmin stepping.
    initial = []
    for index, name in enumerate(names):
        cell_name, _, _ = storage[name]
        value = value_at(run.states[index], window.start)
        level = int(run.pins[index])
        nodes = followers[cell_name][level]
        if nodes:
            node, inverted = next(iter(nodes.items()))
            volts = "{vdd}" if value != inverted else "0"
            initial.append(f"v(xctrl.{conversion.instances[name]}.{node})={volts}")
    lines += ["", "* storage cells at the gate-level state"]
    lines += [f".ic {item}" for item in initial]

    # save the supplies and read the storage outputs at the check
    check = window.check - window.start
    measures, probes = [], []
    for index, name in enumerate(names):
        probes.append(f"v({storage_node(conversion, name, storage)})")
        measures.append(f"meas tran state{index} find {probes[-1]} at={check:.9g}")
    period = float(np.median(np.diff(bounds[window.first - 1:window.first + window.count + 1])))
    stop = window.stop - window.start
    lines += ["", ".control", f"save i(vcontrol) i(vclock) i(vtwin) {' '.join(probes)}",
              f"tran {period / 200:.4g} {stop:.12g} 0 {period / 5:.4g}", "rusage all",
              *measures, "wrdata window.dat i(vcontrol) i(vclock) i(vtwin)", ".endc", ".end", ""]
    return "\n".join(lines)


def storage_node(conversion, name, storage):
    """The node of a storage instance's Q (or Q_N) as seen from the window deck's top level."""
    pin = storage[name][2]
    key = conversion.pin_nets[(name, pin)]
    label = conversion.nodes[key]
    return label if key in conversion.port_set else f"xctrl.{label}"


def window_energy(table, window, run, supply):
    """Controller energy of each clk1 period in the window, and its current between edges.

    The energy is the controller's supply charge plus the clock buffers' charge beyond their twins'.
    """
    time = table["time"]
    current = -(table["control"] + table["clock"] - table["twin"])
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    edges = np.array([when for when in run.edges["clk1"] if window.start < when <= window.stop]) - window.start
    if edges.size != window.count + 1:
        raise PowerError(f"window {window.label}: {edges.size} clk1 edges for {window.count} periods")
    if edges[-1] > time[-1] + EDGE_GRID:
        raise PowerError(f"window {window.label}: the run stopped before its last edge")
    energies = supply * np.diff(np.interp(edges, time, charge))

    # leakage between edges, away from them
    all_edges = np.sort(np.concatenate([run.edges[name] for name in CLOCK_PORTS]
                                       + [np.array([when for when, value in run.levels[name] if value == 0])
                                          for name in CLOCK_PORTS]))
    all_edges = all_edges[(all_edges > window.start) & (all_edges < window.stop)] - window.start
    quiet_charge, quiet_time = 0.0, 0.0
    control = -table["control"]
    control_charge = np.concatenate([[0.0], np.cumsum(0.5 * (control[1:] + control[:-1]) * np.diff(time))])
    for lower, upper in zip(all_edges[:-1], all_edges[1:]):
        span = upper - lower
        if span < 4e-6:
            continue
        begin, end = lower + span / 4, upper - span / 4
        quiet_charge += np.interp(end, time, control_charge) - np.interp(begin, time, control_charge)
        quiet_time += end - begin
    return energies, quiet_charge, quiet_time


def run_window(window, context, folder):
    conversion, library, storage, followers, run, names, header, kits, bounds, supply = context
    text = window_deck(window, conversion, library, storage, followers, run, names, header, kits, bounds)
    print(f"power: controller window {window.label}, {window.count} periods from period {window.first}",
          file=sys.stderr, flush=True)
    path, log = simulate(folder, f"window_{window.label}", text)
    table = read_table(path / "window.dat", ["control", "clock", "twin"])
    simulated = {}
    for index, name in enumerate(names):
        high = int(printed(log, f"state{index}") > supply / 2)
        simulated[name] = high if storage[name][2] == "Q" else 1 - high
    expected = {}
    for index, name in enumerate(names):
        expected[name] = value_at(run.states[index], window.check)
    checked = check_states(simulated, expected, names)
    energies, quiet_charge, quiet_time = window_energy(table, window, run, supply)
    return energies, quiet_charge, quiet_time, checked


# Analog top

def analog_deck(pdk_root, separator):
    """The analog deck with the models and cells that signoff supplies and the analog top written in."""
    deck = (ROOT / "benches/power.sp").read_text()
    top = (ROOT / "analog/sultdc_analog.spice").read_text()
    top = "\n".join(line for line in top.splitlines() if not line.lower().startswith(".include"))
    include = '.include "analog/sultdc_analog.spice"'
    if include not in deck:
        raise PowerError("the analog deck does not include the analog top")
    title, _, body = deck.partition("\n")
    body = body.replace(include, top)
    for block in ("xdiv", "xstv", "xatv"):
        body = body.replace(f"xtop.xcore.{block}_xpk", f"xtop.xcore.{block}{separator}xpk")
    return "\n".join([title, f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
                      f'.include "{Path(pdk_root) / KIT_SPICE}"', body, ".end", ""])


ANALOG_FIGURES = ("cal_f1_hz", "read_f1_hz", "read_f2_hz", "cal_nw", "read_nw", "conversion_s", "avg_nw")
# Passed on as printed: supply charge a CFC period in each phase and energy a clock edge
ANALOG_BUDGET = ("cal_charge_fc", "read_charge_clk1_fc", "read_charge_clk2_fc", "edge_rise_fj", "edge_fall_fj")


def run_analog(folder, pdk_root):
    print("power: analog top, cal then readout", file=sys.stderr, flush=True)
    _, log = simulate(folder, "analog", analog_deck(pdk_root, core_separator()))
    figures = {name: printed(log, name) for name in ANALOG_FIGURES + ANALOG_BUDGET}
    for name in ("cal_f1_hz", "read_f1_hz", "read_f2_hz"):
        if not figures[name] > 0:
            raise PowerError(f"{name} is {figures[name]}")
    cal_time = (START_PERIODS + STEPS * (STEP_PERIODS + PAUSE_PERIODS)) / figures["cal_f1_hz"]
    read_time = (SETTLE_PERIODS + READOUT_PERIODS) / figures["read_f1_hz"]
    weighted = (figures["cal_nw"] * cal_time + figures["read_nw"] * read_time) / (cal_time + read_time)
    if abs(weighted / figures["avg_nw"] - 1) > 1e-4:
        raise PowerError(f"the deck's average {figures['avg_nw']:.6g} nW differs from its phases' {weighted:.6g} nW")
    return figures


# Routed controller

def start_flow(folder):
    """The stock flow into the bench's own folder, without its timing runs."""
    command = [sys.executable, str(ROOT / "flow/run.py"), "--work", str(folder / "flow"), "--no-sta",
               "--threads", str(FLOW_THREADS)]
    print("power: " + " ".join(command), file=sys.stderr, flush=True)
    log = open(folder / "flow.log", "w")
    return subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT), log


def finish_flow(process, log, folder):
    status = process.wait()
    log.close()
    if status != 0:
        raise PowerError(f"the flow failed (exit {status}), see {folder / 'flow.log'}")
    results = folder / "flow" / FLOW_RESULTS
    paths = results / "6_final.v", results / "6_final.spef"
    for path in paths:
        if not path.exists():
            raise PowerError(f"the flow left no {path}")
    return paths


def controller_power(folder, netlist_path, spef_path, figures, pdk_root, header, supply, check_periods=0):
    """Controller energy over a conversion from transistor-level windows weighted by the gate-level run."""
    try:
        netlist = parse_netlist(netlist_path.read_text())
        caps = read_spef(spef_path.read_text())
    except OSError as error:
        raise PowerError(str(error)) from None
    kits = kit_files(pdk_root, [instance.cell for instance in netlist.instances])
    library = read_subcircuits(kits)
    conversion = to_spice(netlist, library, caps)
    storage = storage_cells(netlist, library)
    if not storage:
        raise PowerError("the routed netlist holds no storage cell")
    print(f"power: {len(netlist.instances)} cells, {len(storage)} storage cells, {len(conversion.empty)} without "
          f"devices, {1e15 * conversion.capacitance:.1f} fF of wire", file=sys.stderr, flush=True)

    followers = characterise({cell for cell, _, _ in storage.values()}, library, header, kits[0], folder, supply)
    domains = clock_domains(netlist, library, storage)
    halves = [0.5e9 / figures["cal_f1_hz"], 0.5e9 / figures["cal_f1_hz"],
              0.5e9 / figures["read_f1_hz"], 0.5e9 / figures["read_f2_hz"]]
    names, run = run_gate_level(netlist_path, netlist, storage, halves, folder / "gate", pdk_root)
    bounds, labels = label_periods(run, domains, names)
    counts = state_counts(labels)
    print("power: periods by state " + ", ".join(f"{label} {count}" for label, count in sorted(counts.items())),
          file=sys.stderr, flush=True)

    context = (conversion, library, storage, followers, run, names, header, kits, bounds, supply)
    windows = [place_window(bounds, run.levels, label, first, count) for label, first, count in choose_windows(labels)]
    # start the long window first, so that the short ones run beside it
    if check_periods:
        windows.insert(0, continuous_window(labels, bounds, run, check_periods))
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        results = list(pool.map(lambda window: run_window(window, context, folder), windows))

    energies, quiet_charge, quiet_time, checked = {}, 0.0, 0.0, 0
    for window, (values, charge, span, states) in zip(windows, results):
        checked += states
        if window.label == "continuous":
            continue
        energies[window.label] = list(values)
        quiet_charge, quiet_time = quiet_charge + charge, quiet_time + span
        print(f"power: {window.label}: " + " ".join(f"{1e15 * value:.1f}" for value in values) + " fJ a period",
              file=sys.stderr, flush=True)
    energy = weighted_energy(energies, counts)
    duration = bounds[-1] - bounds[0]
    if not quiet_time > 0:
        raise PowerError("no quiet stretch to read the leakage from")

    result = {
        "controller_nw": 1e9 * energy / duration,
        "controller_leakage_nw": 1e9 * supply * quiet_charge / quiet_time,
        "controller_conversion_s": duration,
        "controller_periods": len(labels),
        "controller_cells": len(netlist.instances),
        "controller_storage_cells": len(storage),
        "controller_empty_cells": len(conversion.empty),
        "controller_wire_ff": 1e15 * conversion.capacitance,
        "controller_uncapped_nets": len(conversion.uncapped),
        "controller_states_checked": checked,
    }
    for label in sorted(counts):
        result[f"periods_{label}"] = counts[label]
        result[f"energy_{label}_fj"] = 1e15 * float(np.mean(energies[label]))

    if check_periods:
        window, values = next((window, values) for window, (values, _, _, _) in zip(windows, results)
                              if window.label == "continuous")
        result.update(continuous_check(labels, energies, window, values))
    return result


def continuous_window(labels, bounds, run, periods):
    """A long window centred on a search window's end, its drain, pause and the next window's start."""
    turns = [index for index, label in enumerate(labels) if label == "cal_turn"]
    if not turns:
        raise PowerError("no cal turn to run across")
    middle = turns[len(turns) // 2]
    return place_window(bounds, run.levels, "continuous", max(1, middle - periods // 2), periods)


def continuous_check(labels, energies, window, values):
    """The long window's energy against the state weighting of its own periods."""
    first, periods = window.first, window.count
    spanned = state_counts(labels[first:first + periods])
    estimate = weighted_energy(energies, spanned)
    measured = float(np.sum(values))
    return {"check_periods": periods, "check_first_period": first, "check_continuous_fj": 1e15 * measured,
            "check_weighted_fj": 1e15 * estimate, "check_error_pct": 100 * (estimate / measured - 1),
            **{f"check_periods_{label}": count for label, count in sorted(spanned.items())}}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        supply = float(os.environ["SIGNOFF_VDD"])
        header = os.environ["SIGNOFF_HEADER"]
        pdk_root = os.environ["PDK_ROOT"]
        check_periods = int(os.environ.get("POWER_CHECK_PERIODS", "0"))
    except (KeyError, ValueError) as error:
        print(f"power: environment: {error}", file=sys.stderr)
        return 1
    folder.mkdir(parents=True, exist_ok=True)
    process = log = None
    try:
        process, log = start_flow(folder)
        analog = run_analog(folder, pdk_root)
        analog_cpu = child_cpu()
        netlist_path, spef_path = finish_flow(process, log, folder)
        flow_cpu = child_cpu() - analog_cpu
        controller = controller_power(folder, netlist_path, spef_path, analog, pdk_root, header, supply,
                                      check_periods)
        print_figures({
            "avg_nw": analog["avg_nw"] + controller["controller_nw"],
            "analog_nw": analog["avg_nw"],
            "analog_cal_nw": analog["cal_nw"],
            "analog_read_nw": analog["read_nw"],
            "cal_period_us": 1e6 / analog["cal_f1_hz"],
            "read_clk1_period_us": 1e6 / analog["read_f1_hz"],
            "read_clk2_period_us": 1e6 / analog["read_f2_hz"],
            "analog_conversion_s": analog["conversion_s"],
            **{name: analog[name] for name in ANALOG_BUDGET},
            **controller,
            "analog_cpu_s": analog_cpu,
            "flow_cpu_s": flow_cpu,
            "cpu_s": child_cpu(),
        })
    except (MeasureError, OSError) as error:
        if process is not None and process.poll() is None:
            process.kill()
            process.wait()
        print(f"power: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
