"""Cell descriptions and the timing arcs that follow from each output's function."""

import itertools
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import boolean

DESCRIPTIONS = Path(__file__).with_name("cells.toml")
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
LEAD_S = 0.4e-9


class DescriptionError(ValueError):
    pass


@dataclass
class Arc:
    pin: str                        # related input
    output: str
    sense: str                      # positive_unate, negative_unate
    side_states: list               # dicts of the other inputs that let pin reach output
    when: dict = field(default_factory=dict)    # empty for an arc that holds in every side state


@dataclass
class Flop:
    clock: str                      # clocked_on, rising edge
    data: str                       # next_state, a plain pin
    modes: list                     # other inputs, held at each level as conditions
    conditions: list = field(default_factory=list)     # (when text, state of the mode pins)
    lead: float = LEAD_S            # preamble pulse, and wait after a held clock edge, in s


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: dict                   # output: Liberty function text
    max_load_pf: float
    trees: dict = field(default_factory=dict)
    arcs: list = field(default_factory=list)
    flop: "Flop" = None

    def states(self):
        """Every assignment of the inputs, A = 0 first."""
        for levels in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, levels))


def arcs_of(inputs, output, tree):
    arcs = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        by_sense = {}
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            low = boolean.evaluate(tree, {**side, pin: 0})
            high = boolean.evaluate(tree, {**side, pin: 1})
            if low == high:
                continue
            sense = "positive_unate" if high else "negative_unate"
            by_sense.setdefault(sense, []).append(side)
        if len(by_sense) == 1:
            sense, sides = next(iter(by_sense.items()))
            arcs.append(Arc(pin, output, sense, sides))
        else:
            # a non-unate pin gets one arc for each side state, each with its condition
            for sense, sides in by_sense.items():
                for side in sides:
                    arcs.append(Arc(pin, output, sense, [side], when=side))
    return arcs


def make_cell(name, entry):
    for key in ("inputs", "outputs", "max_load_pf"):
        if key not in entry:
            raise DescriptionError(f"{name}: no '{key}'")
    unknown = set(entry) - {"inputs", "outputs", "max_load_pf", "ff", "conditions", "lead_ns"}
    if unknown:
        raise DescriptionError(f"{name}: unknown keys {', '.join(sorted(unknown))}")
    inputs = list(entry["inputs"])
    outputs = dict(entry["outputs"])
    if not outputs:
        raise DescriptionError(f"{name}: no outputs")
    clash = (set(inputs) & set(outputs)) | ((set(inputs) | set(outputs)) & set(SUPPLIES))
    if clash or len(set(inputs)) != len(inputs):
        raise DescriptionError(f"{name}: pin names repeat or clash with supplies")
    load = entry["max_load_pf"]
    if not isinstance(load, (int, float)) or not 0 < load < 10:
        raise DescriptionError(f"{name}: max_load_pf = {load!r} is not a load in pF")
    cell = Cell(name, inputs, outputs, float(load))
    if "ff" in entry:
        cell.flop = make_flop(name, inputs, outputs, entry["ff"])
        cell.flop.conditions = make_conditions(name, cell.flop.modes, entry.get("conditions"))
        if "lead_ns" in entry:
            lead = entry["lead_ns"]
            if isinstance(lead, bool) or not isinstance(lead, (int, float)) or not 0.1 <= lead <= 5:
                raise DescriptionError(f"{name}: lead_ns = {lead!r} is not a lead from 0.1 to 5 ns")
            cell.flop.lead = lead * 1e-9
        return cell
    for key in ("conditions", "lead_ns"):
        if key in entry:
            raise DescriptionError(f"{name}: '{key}' belongs to a flip-flop")
    for output, text in outputs.items():
        try:
            tree = boolean.parse(text)
        except boolean.FunctionError as error:
            raise DescriptionError(f"{name}: {output}: {error}") from None
        stray = boolean.pins(tree) - set(inputs)
        if stray:
            raise DescriptionError(f"{name}: {output} uses unknown pins {', '.join(sorted(stray))}")
        cell.trees[output] = tree
        cell.arcs += arcs_of(inputs, output, tree)
    return cell


def make_flop(name, inputs, outputs, ff):
    if not isinstance(ff, dict) or set(ff) != {"clocked_on", "next_state"}:
        raise DescriptionError(f"{name}: ff needs exactly clocked_on and next_state")
    clock, data = ff["clocked_on"], ff["next_state"]
    if clock not in inputs:
        raise DescriptionError(f"{name}: clocked_on '{clock}' is not an input")
    if data not in inputs or data == clock:
        raise DescriptionError(f"{name}: next_state '{data}' must be an input other than the clock")
    for output, text in outputs.items():
        if text.strip() != "IQ":
            raise DescriptionError(f"{name}: {output} = '{text}'; a flip-flop output must be IQ")
    return Flop(clock, data, [pin for pin in inputs if pin not in (clock, data)])


def make_conditions(name, modes, texts):
    """Each condition with the one state of the mode pins that it selects.

    Every state must be selected by exactly one condition, and every
    condition must fix every mode pin, because each is simulated as one state.
    """
    if not modes:
        if texts is not None:
            raise DescriptionError(f"{name}: conditions given, but the flip-flop has no mode pins")
        return []
    if texts is None:
        raise DescriptionError(f"{name}: mode pins {', '.join(modes)} need a 'conditions' list")
    if not isinstance(texts, list) or not texts or not all(isinstance(text, str) for text in texts):
        raise DescriptionError(f"{name}: conditions must be a list of Liberty conditions")
    states = [dict(zip(modes, levels)) for levels in itertools.product((0, 1), repeat=len(modes))]
    chosen = {}
    found = []
    for text in texts:
        try:
            tree = boolean.parse(text)
        except boolean.FunctionError as error:
            raise DescriptionError(f"{name}: condition '{text}': {error}") from None
        stray = boolean.pins(tree) - set(modes)
        if stray:
            raise DescriptionError(f"{name}: condition '{text}' uses {', '.join(sorted(stray))}, "
                                   f"which are not mode pins")
        selected = [k for k, state in enumerate(states) if boolean.evaluate(tree, state)]
        if not selected:
            raise DescriptionError(f"{name}: condition '{text}' is never true")
        if len(selected) > 1:
            raise DescriptionError(f"{name}: condition '{text}' leaves mode pins open "
                                   f"({len(selected)} states); each must fix every mode pin")
        k = selected[0]
        if k in chosen:
            raise DescriptionError(f"{name}: conditions '{chosen[k]}' and '{text}' select the same state")
        chosen[k] = text
        found.append((text, states[k]))
    missing = [boolean.condition(state) for k, state in enumerate(states) if k not in chosen]
    if missing:
        raise DescriptionError(f"{name}: no condition covers {', '.join(missing)}")
    return found


def load(path=DESCRIPTIONS):
    path = Path(path)
    if not path.is_file():
        raise DescriptionError(f"no cell descriptions at {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DescriptionError(f"{path}: {error}") from None
    return {name: make_cell(name, entry) for name, entry in table.items()}
