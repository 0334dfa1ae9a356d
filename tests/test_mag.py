import pytest

from limber import mag


def small_layout():
    layout = mag.Layout("demo")
    layout.rect("locali", 0, 0, 170, 340)
    layout.label("locali", (0, 0, 170, 340), "A", port=1, direction="input")
    layout.label("metal1", (0, -170, 460, 170), "VGND", port=2, use="ground", abutment=True)
    return layout


# WRITER OUTPUT
def test_header():
    lines = mag.to_mag(small_layout()).splitlines()
    assert lines[0] == "magic"
    assert "magscale 1 2" in lines
    assert lines[-1] == "<< end >>"


def test_coordinates_in_magic_units():
    text = mag.to_mag(small_layout())
    assert "<< locali >>\nrect 0 0 34 68\n" in text


def test_port_lines():
    lines = mag.to_mag(small_layout()).splitlines()
    assert "flabel locali s 0 0 34 68 0 FreeSans 100 0 0 0 A" in lines
    assert "port 1 nsew signal input" in lines
    assert "port 2 nsew ground bidirectional abutment" in lines


def test_plain_label_has_no_port_line():
    layout = mag.Layout("demo")
    layout.label("locali", (0, 0, 170, 170), "note")
    assert "port" not in mag.to_mag(layout)


def test_write_mag(tmp_path):
    path = mag.write_mag(small_layout(), tmp_path / "sub" / "demo.mag")
    assert path.read_text() == mag.to_mag(small_layout())


# REFUSED INPUT
def test_unknown_layer():
    with pytest.raises(mag.MagError, match="unknown Magic layer"):
        mag.Layout("demo").rect("metal5", 0, 0, 170, 170)


def test_off_grid_coordinate():
    with pytest.raises(mag.MagError, match="off the 5 nm grid"):
        mag.Layout("demo").rect("locali", 0, 0, 172, 170)


def test_zero_area_box():
    with pytest.raises(mag.MagError, match="no area"):
        mag.Layout("demo").rect("locali", 0, 0, 0, 170)


def test_label_with_space():
    with pytest.raises(mag.MagError, match="space"):
        mag.Layout("demo").label("locali", (0, 0, 170, 170), "A B")


def test_label_unknown_layer():
    with pytest.raises(mag.MagError, match="unknown Magic layer"):
        mag.Layout("demo").label("metal5", (0, 0, 170, 170), "A")


def test_port_unknown_direction():
    with pytest.raises(mag.MagError, match="direction"):
        mag.Layout("demo").label("locali", (0, 0, 170, 170), "A", port=1, direction="sideways")
