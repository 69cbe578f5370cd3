"""Structural Verilog of the proof block for the flow: python -m ratehalfclock.block.shiftreg."""

import argparse
import sys
from collections import Counter
from dataclasses import dataclass, field
from itertools import cycle, islice
from pathlib import Path

from ratehalfclock import ROOT, library, shown
from ratehalfclock.liberty_reader import LibertyError, library_path, parse

COMMAND = "python -m ratehalfclock.block.shiftreg"
MODULE = "rhc_block"
LOGIC_KINDS = ("tie", "combinational", "flipflop")
DATA_WIDTH = 4
# bits of each shift register: the dual-edge data path, and a few single-edge registers
REGISTER_BITS = {"dual": 12, "single": 4}

# dual-edge registers in each gated domain
DOMAIN_BITS = {"A": 12, "B": 8}
LIBERTY = library_path(library.TYPICAL)
OUT = ROOT / "build" / "block" / "rhc_block.v"


class BlockError(ValueError):
    pass


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    width: int = 0

    def bits(self):
        if not self.width:
            return [self.name]
        return [f"{self.name}[{i}]" for i in range(self.width)]

    def declaration(self):
        bus = f"[{self.width - 1}:0] " if self.width else ""
        return f"{self.direction} {bus}{self.name};"


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: tuple


@dataclass
class Block:
    name: str
    ports: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def port(self, name, direction, width=0):
        if any(port.name == name for port in self.ports):
            raise BlockError(f"port {name} is declared twice")
        self.ports.append(Port(name, direction, width))

    def add(self, name, cell, **nets):
        if cell not in library.LIBRARY:
            raise BlockError(f"unknown cell {cell!r}: it is not in the library")
        if any(instance.name == name for instance in self.instances):
            raise BlockError(f"instance {name} is placed twice")
        info = library.LIBRARY[cell]
        pins = list(info.inputs) + list(info.outputs)
        if sorted(nets) != sorted(pins):
            raise BlockError(f"{name}: {cell} has pins {' '.join(pins)}, "
                             f"the connections name {' '.join(sorted(nets)) or 'none'}")
        instance = Instance(name, cell, tuple((pin, nets[pin]) for pin in pins))
        self.instances.append(instance)
        return instance

    def cells(self):
        return sorted({instance.cell for instance in self.instances})

    def wires(self):
        bits = {bit for port in self.ports for bit in port.bits()}
        nets = (net for instance in self.instances for _, net in instance.pins)
        return [net for net in dict.fromkeys(nets) if net not in bits]

    def check(self):
        """Every net has exactly one driver and at least one load."""
        drivers, loads = Counter(), Counter()
        for port in self.ports:
            for bit in port.bits():
                (drivers if port.direction == "input" else loads)[bit] += 1
        for instance in self.instances:
            outputs = library.LIBRARY[instance.cell].outputs
            for pin, net in instance.pins:
                (drivers if pin in outputs else loads)[net] += 1
        # The routed block's LVS folds case, so EN_A and en_a would be one net there
        folded = {}
        for net in sorted(set(drivers) | set(loads)):
            other = folded.setdefault(net.lower(), net)
            if other != net:
                raise BlockError(f"nets {other} and {net} differ only in case")
        for net in sorted(set(drivers) | set(loads)):
            if drivers[net] != 1:
                raise BlockError(f"net {net} has {drivers[net]} drivers")
            if not loads[net]:
                raise BlockError(f"net {net} drives nothing")


# cell choice
def logic_cells():
    """Every row cell that the netlist places: the tie, combinational and flip-flop cells."""
    return [name for name, info in library.LIBRARY.items() if info.kind in LOGIC_KINDS]


def requested(cells):
    names = list(dict.fromkeys(cells))
    if not names:
        raise BlockError("no cells requested")
    for name in names:
        if name not in library.LIBRARY:
            raise BlockError(f"unknown cell {name!r}: it is not in the library")
        kind = library.LIBRARY[name].kind
        if kind not in LOGIC_KINDS:
            raise BlockError(f"{name} is a {kind} cell, which the flow places, not the netlist")
    return [name for name in library.LIBRARY if name in names]


def stage_pins(cell):
    """(input, output, inverting) of a one-input, one-output cell."""
    info = library.LIBRARY[cell]
    if len(info.inputs) != 1 or len(info.outputs) != 1:
        raise BlockError(f"{cell} cannot be a chain stage: it needs one input and one output")
    (source,), ((sink, function),) = info.inputs, info.outputs.items()
    if function not in (source, f"!{source}"):
        raise BlockError(f"{cell} cannot be a chain stage: {sink} = {function}")
    return source, sink, function != source


def chain_units(gates):
    """Buffers alone and inverters in pairs, so every unit is non-inverting."""
    buffers = [cell for cell in gates if not stage_pins(cell)[2]]
    inverters = [cell for cell in gates if stage_pins(cell)[2]]
    if len(inverters) % 2:
        inverters.append(inverters[-1])
    pairs = [tuple(inverters[i:i + 2]) for i in range(0, len(inverters), 2)]
    return pairs + [(cell,) for cell in buffers]


# sections
def add_ties(block, ties):
    for cell in ties:
        (pin,) = library.LIBRARY[cell].outputs
        block.port(pin, "output")
        block.add(f"tie_{pin.lower()}", cell, **{pin: pin})


def add_stage(block, name, cell, net_in, net_out=None):
    source, sink, _ = stage_pins(cell)
    net_out = net_out or f"{name}_{sink}"
    block.add(name, cell, **{source: net_in, sink: net_out})
    return net_out


def add_clock(block, gates, registers):
    """CLK through the strongest buffer to the registers' clock net, or to CLK_OUT without them.

    Nothing but register clock pins hangs on the buffered net: the clock tree builder follows a
    netlist buffer to its loads and crashes on a port or a plain gate there.
    """
    buffers = [cell for cell in gates if not stage_pins(cell)[2]]
    if not buffers and not registers:
        return None
    block.port("CLK", "input")
    if not buffers:
        return "CLK"
    if registers:
        return add_stage(block, "clock_driver", buffers[-1], "CLK", "clk_tree")
    block.port("CLK_OUT", "output")
    return add_stage(block, "clock_driver", buffers[-1], "CLK", "CLK_OUT")


def add_chains(block, gates):
    """Chain k takes the first k + 1 units, so the chains grow strictly in length."""
    units = chain_units(gates)
    width = max(DATA_WIDTH, len(units))
    block.port("D", "input", width)
    block.port("Q", "output", width)
    for k in range(width):
        stages = [cell for unit in islice(cycle(units), k + 1) for cell in unit]
        net = f"D[{k}]"
        for s, cell in enumerate(stages):
            last = s == len(stages) - 1
            net = add_stage(block, f"chain{k}_stage{s}", cell, net, f"Q[{k}]" if last else None)


def register_pins(cell):
    """(data, clock, output) pins of a one-bit register cell."""
    info = library.LIBRARY[cell]
    storage = info.storage
    if storage is None or storage.toggles or len(storage.data) != 1 or len(info.outputs) != 1:
        raise BlockError(f"{cell} cannot be a shift register bit: it needs one data pin and one output")
    (data,), (output,) = storage.data, info.outputs
    return data, storage.clock, output


def add_register_chain(block, cell, bits, gates, name):
    """Registers of cell in a chain from NAME_IN to NAME_OUT, each on the clock net that bits
    gives for it, with links of the first 1, 2 and 3 chain units in turn between them."""
    data, clock_pin, output = register_pins(cell)
    units = chain_units(gates) if gates else []
    block.port(f"{name}_IN", "input")
    block.port(f"{name}_OUT", "output")
    net = f"{name}_IN"
    for k, (instance, clock) in enumerate(bits):
        last = k == len(bits) - 1
        q = f"{name}_OUT" if last else f"{instance}_Q"
        block.add(instance, cell, **{data: net, clock_pin: clock, output: q})
        net = q
        if last or not units:
            continue
        stages = [stage for unit in islice(cycle(units), 1 + k % 3) for stage in unit]
        for s, stage in enumerate(stages):
            net = add_stage(block, f"{instance}_link_stage{s}", stage, net)


def add_shift_register(block, cell, gates, clock, bits=None):
    """Registers of cell on one clock net: REGISTER_BITS of them by its edges."""
    storage = library.LIBRARY[cell].storage
    register_pins(cell)
    bits = bits or REGISTER_BITS["dual" if storage.dual_edge else "single"]
    prefix = cell.removeprefix("rhc_").rsplit("_", 1)[0]
    add_register_chain(block, cell, [(f"{prefix}_bit{k}", clock) for k in range(bits)], gates,
                       prefix.upper())


def add_domains(block, clock_gate, register, enable, gates, clock):
    """Gated domains A and B, each behind its own clock gate, whose enable comes from a register
    on the main clock and whose GCLK reaches the domain through the strongest buffer.

    One shift register runs through A's first half, all of B and A's second half, so one path
    goes from A into B and one comes back.
    """
    gate_storage = library.LIBRARY[clock_gate].storage
    (gate_output,) = library.LIBRARY[clock_gate].outputs
    enable_data, enable_clock, enable_output = register_pins(enable)
    buffers = [cell for cell in gates if not stage_pins(cell)[2]]
    if not buffers:
        raise BlockError("a gated domain needs a buffer to drive its clock net")
    trees = {}
    for domain in DOMAIN_BITS:
        lower = domain.lower()
        block.port(f"EN_{domain}", "input")
        block.add(f"enable_{lower}", enable, **{enable_data: f"EN_{domain}", enable_clock: clock,
                                                enable_output: f"gate_{lower}_enable"})
        block.add(f"gate_{lower}", clock_gate, **{gate_storage.data[0]: f"gate_{lower}_enable",
                                                  gate_storage.clock: clock,
                                                  gate_output: f"gclk_{lower}"})
        trees[domain] = add_stage(block, f"gclk_{lower}_driver", buffers[-1], f"gclk_{lower}",
                                  f"gclk_{lower}_tree")
    half = DOMAIN_BITS["A"] // 2
    order = ([("A", k) for k in range(half)] + [("B", k) for k in range(DOMAIN_BITS["B"])]
             + [("A", k) for k in range(half, DOMAIN_BITS["A"])])
    bits = [(f"{domain.lower()}_bit{k}", trees[domain]) for domain, k in order]
    add_register_chain(block, register, bits, gates, "DOMAIN")


def build(cells=None):
    names = requested(logic_cells() if cells is None else cells)
    kinds = {name: library.LIBRARY[name].kind for name in names}
    ties = [name for name in names if kinds[name] == "tie"]
    gates = [name for name in names if kinds[name] == "combinational"]
    flops = [name for name in names if kinds[name] == "flipflop"]
    clock_gates = [name for name in flops if library.LIBRARY[name].storage.toggles]
    registers = [name for name in flops if name not in clock_gates]
    dual = [name for name in registers if library.LIBRARY[name].storage.dual_edge]
    single = [name for name in registers if not library.LIBRARY[name].storage.dual_edge]
    block = Block(MODULE)
    clock = add_clock(block, gates, flops)
    if gates:
        add_chains(block, gates)
    if clock_gates:
        if not (dual and single):
            raise BlockError(f"{clock_gates[0]} needs a dual-edge register for its domains and a "
                             "single-edge one for their enables")
        add_domains(block, clock_gates[0], dual[0], single[0], gates, clock)
        registers = [name for name in registers if name not in (dual[0], single[0])]
    for cell in registers:
        add_shift_register(block, cell, gates, clock)
    add_ties(block, ties)
    block.check()
    missing = sorted(set(names) - set(block.cells()))
    if missing:
        raise BlockError(f"the block does not place {' '.join(missing)}")
    return block


# Liberty
def check_liberty(block, liberty):
    """Every placed cell, and every pin it connects, has its group in the Liberty file."""
    path = Path(liberty)
    if not path.is_file():
        raise BlockError(f"{shown(path)}: no such Liberty file")
    try:
        lib = parse(path.read_text(), shown(path))
    except (OSError, UnicodeDecodeError, LibertyError) as err:
        raise BlockError(f"{shown(path)}: unreadable Liberty file: {err}") from err
    for cell in block.cells():
        groups = lib.named("cell", cell)
        if len(groups) != 1:
            raise BlockError(f"{shown(path)} has {len(groups)} cell ({cell}) groups, not one")
        pins = {pin for instance in block.instances if instance.cell == cell for pin, _ in instance.pins}
        for pin in sorted(pins):
            if len(groups[0].named("pin", pin)) != 1:
                raise BlockError(f"{shown(path)}: cell ({cell}) has no single pin ({pin}) group")


# writer
def verilog(block, header):
    ports = ([port for port in block.ports if port.direction == "input"]
             + [port for port in block.ports if port.direction == "output"])
    lines = [f"// {header}", f"module {block.name} ("]
    lines += [f"    {port.name}," for port in ports[:-1]] + [f"    {ports[-1].name}", ");"]
    lines += [f"    {port.declaration()}" for port in ports]
    lines += [f"    wire {net};" for net in block.wires()]
    lines.append("")
    for instance in block.instances:
        connections = ", ".join(f".{pin}({net})" for pin, net in instance.pins)
        lines.append(f"    {instance.cell} {instance.name} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def command_line(liberty, out, cells=None):
    words = [COMMAND, "--liberty", shown(liberty), "--out", shown(out)]
    if cells is not None:
        words += ["--cells", *cells]
    return " ".join(words)


def write(out=OUT, liberty=LIBERTY, cells=None):
    block = build(cells)
    check_liberty(block, liberty)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(verilog(block, f"Written by {command_line(liberty, out, cells)}; do not edit."))
    return block


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Writes the proof block's structural Verilog.")
    parser.add_argument("--liberty", type=Path, default=LIBERTY, help=f"default: {shown(LIBERTY)}")
    parser.add_argument("--out", type=Path, default=OUT, help=f"default: {shown(OUT)}")
    parser.add_argument("--cells", nargs="+",
                        help="cells to place (default: every tie, combinational and flip-flop cell)")
    args = parser.parse_args(argv)
    try:
        block = write(args.out, args.liberty, args.cells)
    except BlockError as err:
        print(f"shiftreg: {err}", file=sys.stderr)
        return 1
    print(f"wrote {shown(args.out)}: {len(block.instances)} instances of {' '.join(block.cells())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
