from pathlib import Path

from limber.char import corners, describe, engine, sequential

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells/limber_dff_1.spice"


def judged(cell, corner, search, offsets, folder, name):
    """Simulates the offsets of one search; returns {offset: clock-to-Q result or None}."""
    trials = [search.make(offset) for offset in offsets]
    ports = engine.netlist_ports(SCHEMATIC, cell.name)
    data, _, _, _ = sequential.run_round(cell, corner, SCHEMATIC, ports, trials, folder, name)
    output = next(iter(cell.outputs))
    return {offset: sequential.clock_to_q(wave, cell.flop, output, trial, corner.vdd)
            for offset, trial, wave in zip(offsets, trials, data)}


def test_guessed_search_gives_the_bisection_answer(tmp_path, kind="setup", edge="fall", error_ps=3.0):
    cell = describe.load(describe.DESCRIPTIONS)["limber_dff_1"]
    corner = corners.find("tt_025C_1v80")
    load = engine.load_index(cell.max_load_pf)[sequential.CONSTRAINT_LOAD]

    # plain bisection, a round a step
    plain = sequential.make_constraint_search(cell.flop, kind, "", {}, edge, 0, 0, load, {})
    ends = judged(cell, corner, plain, [plain.fail_end, plain.pass_end], tmp_path, "ends")
    reference = ends[plain.pass_end]
    plain.check_bracket(sequential.passes(ends[plain.fail_end], reference), True)
    while not plain.done:
        middle = plain.midpoint()
        result = judged(cell, corner, plain, [middle], tmp_path, f"step_{plain.done_steps}")[middle]
        plain.update(sequential.passes(result, reference))

    # the same search from a guess a few ps off, in the characteriser's rounds, with the
    # passing end simulated again for its own reference
    guessed = sequential.make_constraint_search(cell.flop, kind, "", {}, edge, 0, 0, load,
                                                {(kind, "", edge, 0, 0): plain.value + error_ps * 1e-12})
    found = judged(cell, corner, guessed, guessed.first_offsets(), tmp_path, "guess")
    own = found[guessed.pass_end]
    while not guessed.open({offset: sequential.passes(result, own) for offset, result in found.items()},
                           {offset: sequential.push_out_of(result, own) for offset, result in found.items()}):
        found.update(judged(cell, corner, guessed, guessed.first_offsets(), tmp_path, "failing_end"))
    rounds = 0
    while not guessed.done:
        rounds += 1
        offsets = guessed.next_offsets()
        found = judged(cell, corner, guessed, offsets, tmp_path, f"round_{rounds}")
        for offset, result in found.items():
            guessed.learn(offset, *sequential.judged(result, own))
    assert guessed.value == plain.value
    assert rounds < plain.steps
