"""Logic function, side states and unateness of a cell from its transistor netlist.

Every input vector is solved as a DC operating point in one ngspice process,
which alters the input sources in a control loop. The settled output levels
form the truth table, from which the Liberty function and the sensitised arcs
are derived.
"""

from dataclasses import dataclass, field
from itertools import combinations, product
from pathlib import Path

from . import decks, kit, spice

HIGH = 0.9
LOW = 0.1
DECK = "truth"


class LogicError(Exception):
    pass


@dataclass
class Row:
    vector: dict
    voltages: dict
    levels: dict


@dataclass
class TruthTable:
    cell: str
    corner: kit.Corner
    inputs: list
    outputs: list
    rows: list = field(default_factory=list)

    def row(self, vector):
        if set(vector) != set(self.inputs):
            raise LogicError(f"vector {vector} does not set exactly the inputs {self.inputs}")
        key = tuple(vector[pin] for pin in self.inputs)
        for row in self.rows:
            if tuple(row.vector[pin] for pin in self.inputs) == key:
                return row
        raise LogicError(f"{self.cell} has no row for {vector}")

    def level(self, vector, output):
        if output not in self.outputs:
            raise LogicError(f"{self.cell} has no output {output}")
        return self.row(vector).levels[output]


@dataclass
class Arc:
    pin: str
    output: str
    side: dict
    sense: str

    def before(self):
        """Input vector before a rising edge on the pin."""
        return {**self.side, self.pin: 0}

    def after(self):
        return {**self.side, self.pin: 1}


def vectors(inputs):
    """Every input vector, counting in binary with the first input as the most significant bit."""
    return [dict(zip(inputs, bits)) for bits in product((0, 1), repeat=len(inputs))]


def logic_level(voltage, vdd, where):
    if voltage > HIGH * vdd:
        return 1
    if voltage < LOW * vdd:
        return 0
    raise LogicError(f"{where} settles at {voltage:.4g} V, between {LOW * vdd:.4g} V and "
                     f"{HIGH * vdd:.4g} V, so it floats or fights there; only outputs that reach a "
                     f"rail in every input vector are modelled")


# Deck

def probe(cell, net):
    return f"v({net})" if net in cell.ports else f"v(xdut.{net})"


def deck(cell, corner, data_name):
    inputs = cell.inputs
    levels = vectors(inputs)
    supply = f"{corner.vdd:g}"
    rail_levels = {"VPWR": supply, "VPB": supply, "VGND": "0", "VNB": "0"}

    sources = [f"vrail{index} {rail} 0 {rail_levels[rail]}" for index, rail in enumerate(cell.rails)]
    sources += [f"vin{index} {pin} 0 0" for index, pin in enumerate(inputs)]
    compose = []
    for index, pin in enumerate(inputs):
        values = " ".join(supply if vector[pin] else "0" for vector in levels)
        compose.append(f"compose level{index} values {values}")
    alters = [f"  alter vin{index} dc = level{index}[k]" for index in range(len(inputs))]
    return decks.render("logic_truth_table", cell=cell.name, corner=corner.name,
                        header=spice.header(corner).rstrip("\n"), subckt=cell.subckt().rstrip("\n"),
                        ports=" ".join(cell.ports), sources=sources, levels=compose,
                        count=str(len(levels)), alters=alters, data=data_name,
                        probes=" ".join(probe(cell, net) for net in cell.nets))


def read_table(cell, corner, data_path):
    """The truth table from the operating points that `deck` writes, one row per vector."""
    nets = cell.nets
    try:
        _, values = spice.read_wrdata(data_path, len(nets))
    except ValueError as err:
        raise LogicError(f"{data_path}: {err}") from err
    levels = vectors(cell.inputs)
    if values.shape[0] != len(levels):
        raise LogicError(f"{data_path}: {values.shape[0]} operating points for {len(levels)} input vectors")

    table = TruthTable(cell.name, corner, list(cell.inputs), list(cell.outputs))
    for vector, row in zip(levels, values):
        voltages = {net: float(value) for net, value in zip(nets, row)}
        where = " ".join(f"{pin}={bit}" for pin, bit in vector.items())
        for pin, bit in vector.items():
            if abs(voltages[pin] - bit * corner.vdd) > 1e-6:
                raise LogicError(f"{cell.name}: input {pin} is at {voltages[pin]:.4g} V for {where}")
        outputs = {output: logic_level(voltages[output], corner.vdd, f"{cell.name} {output} for {where}")
                   for output in cell.outputs}
        table.rows.append(Row(vector, voltages, outputs))
    return table


def evaluate(cell, corner, run_dir):
    """DC truth table of a cell at a corner, with the voltage of every net for each vector."""
    kit.check_library(cell.lib)
    run_dir = Path(run_dir)
    data_path = run_dir / f"{DECK}.dat"

    # wrdata appends, so a table left by an earlier run would be read as ours
    data_path.unlink(missing_ok=True)

    log = spice.run(deck(cell, corner, data_path.name), run_dir, DECK)
    spice.check_temperature(log, corner)
    return read_table(cell, corner, data_path)


# Function

def covers(term, bits):
    return all(want == 2 or want == bit for want, bit in zip(term, bits))


def prime_implicants(ones, width):
    """Terms over 0, 1 and 2 (either), merged until no two differ in exactly one bit."""
    terms = set(ones)
    primes = set()
    while terms:
        merged = set()
        used = set()
        for first, second in combinations(sorted(terms), 2):
            differ = [i for i in range(width) if first[i] != second[i]]
            if len(differ) == 1 and 2 not in (first[differ[0]], second[differ[0]]):
                term = list(first)
                term[differ[0]] = 2
                merged.add(tuple(term))
                used.update((first, second))
        primes |= terms - used
        terms = merged
    return primes


def cover(ones, primes):
    """Essential primes first, then the prime that covers the most minterms left."""
    chosen = []
    for minterm in sorted(ones):
        covering = [term for term in primes if covers(term, minterm)]
        if len(covering) == 1 and covering[0] not in chosen:
            chosen.append(covering[0])
    left = [minterm for minterm in ones if not any(covers(term, minterm) for term in chosen)]
    while left:
        best = max(sorted(primes), key=lambda term: (sum(covers(term, minterm) for minterm in left),
                                                     -sum(bit != 2 for bit in term)))
        chosen.append(best)
        left = [minterm for minterm in left if not covers(best, minterm)]
    return chosen


def literal_key(term):
    return [(index, bit) for index, bit in enumerate(term) if bit != 2]


def function(table, output):
    """Liberty function of an output as a sum of products, e.g. "(!A) | (!B)"."""
    if output not in table.outputs:
        raise LogicError(f"{table.cell} has no output {output}")
    ones = [tuple(row.vector[pin] for pin in table.inputs) for row in table.rows if row.levels[output]]
    if not ones:
        return "0"
    if len(ones) == 2 ** len(table.inputs):
        return "1"

    terms = sorted(cover(ones, prime_implicants(ones, len(table.inputs))), key=literal_key)
    products = []
    for term in terms:
        literals = [pin if bit else f"!{pin}" for pin, bit in zip(table.inputs, term) if bit != 2]
        products.append("(" + " & ".join(literals) + ")")
    return " | ".join(products)


# Arcs

def arcs(table, output):
    """Every pin and side state in which a rising pin toggles the output, pins in input order."""
    if output not in table.outputs:
        raise LogicError(f"{table.cell} has no output {output}")
    found = []
    for pin in table.inputs:
        others = [other for other in table.inputs if other != pin]
        for side in vectors(others):
            low = table.level({**side, pin: 0}, output)
            high = table.level({**side, pin: 1}, output)
            if low != high:
                sense = "positive_unate" if high else "negative_unate"
                found.append(Arc(pin, output, side, sense))
    return found


def unateness(table, pin, output):
    if pin not in table.inputs:
        raise LogicError(f"{table.cell} has no input {pin}")
    senses = {arc.sense for arc in arcs(table, output) if arc.pin == pin}
    if not senses:
        raise LogicError(f"{table.cell}: {pin} never toggles {output}")
    return senses.pop() if len(senses) == 1 else "non_unate"
