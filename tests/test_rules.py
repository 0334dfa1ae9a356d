import pytest

from limber import rules

LU2 = '"N-diff distance to P-tap must be < {}um (LU.2)"\n'
LU3 = '"P-diff distance to N-tap must be < {}um (LU.3)"\n'


def fake_tech(tmp_path, text):
    path = tmp_path / "fake.tech"
    path.write_text("tech\n format 35\n sky130A\nend\n\ndrc\n" + text + "end\n")
    return path


# LATCH-UP DISTANCE
def test_latchup_from_real_tech():
    assert rules.latchup_distance() == 15000


@pytest.mark.parametrize("lu2, lu3", [("12.0", "15.0"), ("15.0", "12.0")])
def test_latchup_takes_least(tmp_path, lu2, lu3):
    path = fake_tech(tmp_path, LU2.format(lu2) + LU3.format(lu3))
    assert rules.latchup_distance(path) == 12000


@pytest.mark.parametrize("text, missing", [
    (LU2.format("15.0"), "LU.3"),
    (LU3.format("15.0"), "LU.2"),
    ("", "LU.2, LU.3"),
])
def test_latchup_rule_missing(tmp_path, text, missing):
    with pytest.raises(rules.RuleError, match=missing):
        rules.latchup_distance(fake_tech(tmp_path, text))


def test_latchup_tech_file_missing(tmp_path):
    with pytest.raises(rules.RuleError, match="not found"):
        rules.latchup_distance(tmp_path / "absent.tech")


# PDK LOCATION
def test_magicrc_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(rules.RuleError, match="PDK_ROOT"):
        rules.magicrc()


def test_magicrc_missing_under_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(rules.RuleError, match="not found"):
        rules.magicrc()


# TEMPLATE CONSISTENCY
def test_check_template_passes():
    rules.check_template()


@pytest.mark.parametrize("name, value, message", [
    ("WELL_EDGE", 1100, "too close to the n-well"),
    ("NFET_MAX_W", 700, "widest nfet reaches"),
    ("PFET_MAX_W", 900, "widest pfet"),
    ("CELL_HEIGHT", 2720, "seven met1 pitches"),
    ("SITE_WIDTH", 462, "off the 5 nm grid"),
])
def test_check_template_refuses_edit(monkeypatch, name, value, message):
    monkeypatch.setattr(rules, name, value)
    with pytest.raises(rules.RuleError, match=message):
        rules.check_template()


# PIN TRACKS
def test_pin_tracks_y():
    assert rules.pin_tracks_y() == [510, 850, 1190, 1530, 1870]


def test_pin_tracks_x():
    assert rules.pin_tracks_x(1380) == [230, 690, 1150]
    assert rules.pin_tracks_x(rules.SITE_WIDTH) == [230]
