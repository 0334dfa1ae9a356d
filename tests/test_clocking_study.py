import pytest

from limber import clocking_study as study

BASE = {"hold_rise_ps": -20.0, "hold_fall_ps": -5.0, "clock_to_q_rise_ps": 120.0, "clock_to_q_fall_ps": 150.0}


def figures(hold_rise=-20.0, hold_fall=-5.0, tcq_rise=120.0, tcq_fall=150.0):
    return {"sdc0": {"hold_rise_ps": hold_rise, "hold_fall_ps": hold_fall,
                     "clock_to_q_rise_ps": tcq_rise, "clock_to_q_fall_ps": tcq_fall}}


GAIN = {"dq_ratio": 0.95, "tcq_ratio": 1.0}
CLEAN = {"25": {"sdc0": 0, "sdc1": 0}}


# VERDICT
def test_hold_just_past_the_margin_is_not_matched():
    assert study.verdict(BASE, figures(hold_rise=0.0), GAIN, CLEAN)["sdc0_matched"]
    assert not study.verdict(BASE, figures(hold_rise=0.001), GAIN, CLEAN)["sdc0_matched"]
    assert not study.verdict(BASE, figures(hold_fall=15.001), GAIN, CLEAN)["sdc0_matched"]


def test_clock_to_q_just_past_the_limit_is_not_matched():
    assert study.verdict(BASE, figures(tcq_fall=180.0), GAIN, CLEAN)["sdc0_matched"]
    assert not study.verdict(BASE, figures(tcq_fall=180.01), GAIN, CLEAN)["sdc0_matched"]
    assert not study.verdict(BASE, figures(tcq_rise=144.01), GAIN, CLEAN)["sdc0_matched"]


def test_worse_edge_is_taken_in_either_order():
    first = study.verdict(BASE, figures(hold_rise=-10.0, hold_fall=0.0), GAIN, CLEAN)
    second = study.verdict({**BASE, "hold_rise_ps": -5.0, "hold_fall_ps": -20.0},
                           figures(hold_rise=0.0, hold_fall=-10.0), GAIN, CLEAN)
    assert first["sdc0_hold_over_base_ps"] == second["sdc0_hold_over_base_ps"] == 10.0


def test_wrong_samples_add_over_temperatures_and_modes():
    chains = {"-40": {"sdc0": 0, "sdc1": 2}, "25": {"sdc0": 1, "sdc1": 0}}
    assert study.verdict(BASE, figures(), GAIN, chains)["wrong_samples"] == 3


def test_a_chain_without_both_modes_fails():
    with pytest.raises(study.StudyError, match="modes"):
        study.verdict(BASE, figures(), GAIN, {"25": {"sdc0": 0}})
    with pytest.raises(KeyError):
        study.verdict(BASE, {"sdc1": figures()["sdc0"]}, GAIN, CLEAN)


# CHOICE
def verdict(wrong=0, matched=True, dq=0.95, tcq=1.0):
    return {"wrong_samples": wrong, "sdc0_matched": matched, "dq_ratio": dq, "tcq_ratio": tcq}


def both(**values):
    return {"tt": verdict(**values), "ss": verdict(**values)}


def test_chain_comes_before_everything():
    chosen = study.choose({"racy": both(wrong=1, dq=0.5), "safe": both(dq=0.99)})
    assert chosen["variant"] == "safe"


def test_matching_comes_before_gain():
    chosen = study.choose({"fast": both(matched=False, dq=0.6), "matched": both(dq=0.99)})
    assert chosen["variant"] == "matched"


def test_least_dq_ratio_wins_in_either_order():
    for names in (("a", "b"), ("b", "a")):
        verdicts = {names[0]: both(dq=0.91), names[1]: both(dq=0.89)}
        assert study.choose(verdicts)["variant"] == names[1]


def test_worst_corner_counts():
    verdicts = {"a": {"tt": verdict(dq=0.80), "ss": verdict(dq=0.97)}, "b": both(dq=0.95)}
    assert study.choose(verdicts)["variant"] == "b"


def test_clock_to_q_just_over_one_drops_a_variant():
    verdicts = {"rising": both(dq=0.8, tcq=1.0001), "flat": both(dq=0.95, tcq=1.0)}
    assert study.choose(verdicts)["variant"] == "flat"


def test_with_every_clock_to_q_rising_the_least_rise_wins():
    for names in (("a", "b"), ("b", "a")):
        verdicts = {names[0]: both(dq=0.8, tcq=1.2), names[1]: both(dq=1.0, tcq=1.04)}
        chosen = study.choose(verdicts)
        assert chosen["variant"] == names[1]
        assert chosen["flat"] == []


def test_nothing_to_choose_fails():
    with pytest.raises(study.StudyError):
        study.choose({})
    with pytest.raises(study.StudyError, match="no variant"):
        study.choose({"racy": both(wrong=2), "unmatched": both(matched=False)})


# SCHEMATIC
def test_cell_schematic_is_the_built_variant():
    """The hand-written schematic has the devices of the study's built variant, up to inner net names."""
    from pathlib import Path
    chosen = next(v for v in study.VARIANTS if v.name == study.BUILT)
    renamed = {"xna_n": "nand_n", "m_n": "master_n", "m_p": "master_p", "m_k": "master_k", "s_n": "slave_n", "s_p": "slave_p"}

    def devices(text, names):
        found = []
        for line in text.splitlines():
            if line.startswith("X"):
                _, drain, gate, source, body, model, width, _ = line.split()
                drain, gate, source = (names.get(net, net) for net in (drain, gate, source))
                found.append((model, tuple(sorted((drain, source))), gate, body, width))
        return sorted(found)

    cell = (Path(__file__).resolve().parents[1] / "cells/limber_sdcff_1.spice").read_text()
    assert devices(study.schematic(chosen), renamed) == devices(cell, {})


def test_built_variant_keeps_the_chain_in_the_recorded_study():
    """The built variant is among the safe ones of doc/datasheet/clocking.json (no wrong sample in the chain)."""
    import json
    from pathlib import Path
    recorded = json.loads((Path(__file__).resolve().parents[1] / "doc/datasheet/clocking.json").read_text())
    assert study.BUILT in recorded["variants"]
    assert study.BUILT in recorded["choice"]["safe"]
