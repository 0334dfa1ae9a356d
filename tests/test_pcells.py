import pytest

from limber import pcells
from limber import rules


def refused(match, call, *args, **kwargs):
    with pytest.raises(pcells.PCellError, match=match):
        call(*args, **kwargs)


# FET LIMITS
def test_fet_width_limits():
    refused("under the 420 nm", pcells.fet, "nfet_01v8", 415)
    pcells.fet("nfet_01v8", 420)
    pcells.fet("nfet_01v8", rules.W_MAX_PCELL)
    refused("over the", pcells.fet, "nfet_01v8", rules.W_MAX_PCELL + rules.GRID)


def test_fet_length_limits():
    refused("outside", pcells.fet, "nfet_01v8", 420, l=145)
    pcells.fet("nfet_01v8", 420, l=rules.L_MAX)
    refused("outside", pcells.fet, "nfet_01v8", 420, l=rules.L_MAX + rules.GRID)


@pytest.mark.parametrize("fingers", [0, rules.FINGERS_MAX + 1])
def test_fet_finger_limits(fingers):
    refused("fingers", pcells.fet, "pfet_01v8", 420, fingers=fingers)


@pytest.mark.parametrize("w", [420, 650, 1200, 1650])
def test_fet_contact_limit(w):
    most = pcells.fet_contacts_max(w)
    pcells.fet("nfet_01v8", w, contacts=most)
    refused("do not fit", pcells.fet, "nfet_01v8", w, contacts=most + 1)


def test_fet_off_grid():
    refused("off the 5 nm grid", pcells.fet, "nfet_01v8", 422)
    refused("off the 5 nm grid", pcells.fet, "nfet_01v8", 420, l=152)


def test_fet_unknown_device():
    refused("unknown device 'nokit_nfet'", pcells.fet, "nokit_nfet", 420)


# FET GEOMETRY
def test_fet_two_fingers():
    layout, info = pcells.fet("nfet_01v8", 650, l=500, fingers=2)
    assert len(info["strips"]) == 3
    assert len(info["gates"]) == 2
    assert all(g[2] - g[0] == 500 for g in info["gates"])
    assert all(b[2] - b[0] == 500 for b in layout.rects["scnfet"])


def test_fet_contacts_per_strip():
    contacts = 3
    layout, info = pcells.fet("nfet_01v8", 1200, l=500, fingers=2, contacts=contacts)
    span = contacts * rules.LICON + (contacts - 1) * rules.LICON_SPACE
    heights = [b[3] - b[1] for b in layout.rects["ndiffc"]]
    assert heights == [span] * 3
    assert info["contacts"] == contacts


def test_pfet_uses_pdiff():
    layout, _ = pcells.fet("pfet_01v8_hvt", 420)
    assert "pdiffc" in layout.rects and "scpfethvt" in layout.rects
    assert "ndiff" not in layout.rects


# POLY CONTACT
def test_poly_contact_off_grid():
    refused("off the 5 nm grid", pcells.poly_contact, 3, 0)


def test_poly_contact_centred():
    _, info = pcells.poly_contact(1000, 500)
    x0, y0, x1, y1 = info["poly"]
    assert (x0 + x1, y0 + y1) == (2000, 1000)


# TAP
def test_tap_contact_limit():
    most = pcells.tap_contacts_max(1000)
    pcells.tap("substrate", 1000, contacts=most)
    refused("does not fit", pcells.tap, "substrate", 1000, contacts=most + 1)


def test_tap_too_narrow():
    refused("holds no contact", pcells.tap, "well", 245)


def test_tap_unknown_kind():
    refused("unknown tap kind", pcells.tap, "deep", 1000)


# GUARD RING
def test_guard_ring_inner_side():
    side = rules.LICON + 2 * pcells.TAP_END
    pcells.guard_ring((0, 0, side, side), "p")
    refused("under", pcells.guard_ring, (0, 0, side - rules.GRID, side), "p")
    refused("under", pcells.guard_ring, (0, 0, side, side - rules.GRID), "n")


def test_guard_ring_unknown_kind():
    refused("unknown ring kind", pcells.guard_ring, (0, 0, 1000, 1000), "x")


# VIA STACK
@pytest.mark.parametrize("columns", [0, 9])
def test_via_stack_columns(columns):
    refused("columns", pcells.via_stack, "metal2", columns=columns)


def test_via_stack_rows():
    refused("rows", pcells.via_stack, "metal1", rows=9)


def test_via_stack_unknown_top():
    refused("metal3", pcells.via_stack, "metal3")

