# ==============================================================================
# test_lef.py : the LEF abstract writer (rakcell.views.lef)
# ==============================================================================
# Every layout is built here in klayout.db; files go to pytest's tmp_path.
# Lengths in the layouts are in database units (dbu = 0.001 um, so 1000 = 1 um).

import pathlib
import random
import re

import pytest

import klayout.db as db

from rakcell import kit
from rakcell.views import lef
from rakcell.views.lef import LefError


# ------------------------------------------------------------------------------
# Building layouts
# ------------------------------------------------------------------------------

def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def layer(layout, metal, purpose=kit.DRAWING):
    return layout.layer(kit.LAYERS[metal], purpose)


def draw(cell, metal, box, purpose=kit.DRAWING):
    cell.shapes(layer(cell.layout(), metal, purpose)).insert(db.Box(*box))


def pin(cell, metal, box, name, at=None):
    """A pin shape on METAL with the label NAME (at its centre unless AT is given)."""
    draw(cell, metal, box, kit.PIN)
    x, y = at if at is not None else ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
    cell.shapes(layer(cell.layout(), metal, kit.TEXT)).insert(db.Text(name, db.Trans(x, y)))


def two_port_cell():
    """The reference cell.

    Metal1 wire from (-1, -0.5) to (4, 0.5) um; its left 1 um is the pin IN.
    A subcell holds a Metal2 plate 3 x 2 um, placed at (1, 1) um; the pin OUT is
    the Metal2 square from (3, 2) to (4, 3) um, drawn in the top cell and
    covered by the subcell's plate. A Via1 and an Activ box (which sets the
    lower-left of the bounding box to (-1.2, -0.8) um) complete it.
    """
    layout = new_layout()
    top = layout.create_cell("pair")
    sub = layout.create_cell("plate")

    draw(top, "Metal1", (-1000, -500, 4000, 500))
    pin(top, "Metal1", (-1000, -500, 0, 500), "IN")

    draw(sub, "Metal2", (0, 0, 3000, 2000))
    top.insert(db.CellInstArray(sub.cell_index(), db.Trans(1000, 1000)))
    pin(top, "Metal2", (3000, 2000, 4000, 3000), "OUT")

    draw(top, "Via1", (3000, 0, 3190, 190))
    draw(top, "Activ", (-1200, -800, 0, 0))
    return layout, top


PAIR_PORTS = [("IN", "INPUT", "SIGNAL"), ("OUT", "OUTPUT", "ANALOG")]


def stacked_cell():
    """Several metals, hierarchy and pins that cut wires into pieces.

    Metal1: an L-shaped wire in the top cell and a second wire in a subcell
    (placed twice), with the pin A in the middle of the L.
    Metal2: a wire whose two ends are the pins B (two shapes, same port).
    Metal3: only in the subcell, no pin: all of it is obstruction.
    TopMetal1: the pin VDD covering exactly its drawing.
    """
    layout = new_layout()
    top = layout.create_cell("stack")
    sub = layout.create_cell("finger")

    m1 = layer(layout, "Metal1")
    top.shapes(m1).insert(db.Polygon([db.Point(0, 0), db.Point(0, 3000), db.Point(500, 3000),
                                      db.Point(500, 500), db.Point(4000, 500), db.Point(4000, 0)]))
    pin(top, "Metal1", (1500, 0, 2500, 500), "A")

    draw(sub, "Metal1", (0, 0, 300, 1500))
    draw(sub, "Metal3", (0, 0, 300, 2500))
    top.insert(db.CellInstArray(sub.cell_index(), db.Trans(1000, 1000)))
    top.insert(db.CellInstArray(sub.cell_index(), db.Trans(db.Trans.R90, 3500, 2000)))

    draw(top, "Metal2", (0, 3500, 5000, 4000))
    pin(top, "Metal2", (0, 3500, 600, 4000), "B")
    pin(top, "Metal2", (4400, 3500, 5000, 4000), "B")

    draw(top, "TopMetal1", (1000, 4500, 4000, 6000))
    pin(top, "TopMetal1", (1000, 4500, 4000, 6000), "VDD")
    return layout, top


STACK_PORTS = [("A", "INOUT", "SIGNAL"), ("B", "OUTPUT", "SIGNAL"), ("VDD", "INOUT", "POWER")]


# ------------------------------------------------------------------------------
# Reading the LEF text back
# ------------------------------------------------------------------------------

def parse(text):
    """The parts of one MACRO the tests look at.

    Returns a dict: name, class, origin (x, y), size (w, h), symmetry, foreign,
    pins {name: {"direction", "use", "rects": [(layer, x1, y1, x2, y2)]}},
    obs [(layer, x1, y1, x2, y2)], header {keyword: value}.
    """
    statements = [s.strip() for s in re.split(r";|\n", text)]
    tokens = [s.split() for s in statements if s.strip()]
    out = {"pins": {}, "obs": [], "header": {}}
    section = None      # None, ("PIN", name), "PORT", "OBS"
    current_pin = None
    current_layer = None
    for words in tokens:
        key = words[0]
        if key in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR") and section is None:
            out["header"][key] = " ".join(words[1:])
        elif key == "MACRO":
            out["name"] = words[1]
        elif key == "CLASS":
            out["class"] = words[1]
        elif key == "ORIGIN":
            out["origin"] = (float(words[1]), float(words[2]))
        elif key == "FOREIGN":
            out["foreign"] = words[1:]
        elif key == "SIZE":
            assert words[2] == "BY"
            out["size"] = (float(words[1]), float(words[3]))
        elif key == "SYMMETRY":
            out["symmetry"] = words[1:]
        elif key == "PIN":
            current_pin = {"direction": None, "use": None, "rects": []}
            out["pins"][words[1]] = current_pin
            section = "PIN"
        elif key == "DIRECTION":
            current_pin["direction"] = words[1]
        elif key == "USE":
            current_pin["use"] = words[1]
        elif key == "PORT":
            section = "PORT"
        elif key == "OBS":
            section = "OBS"
        elif key == "LAYER":
            current_layer = words[1]
        elif key == "RECT":
            rect = (current_layer,) + tuple(float(w) for w in words[1:5])
            if section == "PORT":
                current_pin["rects"].append(rect)
            elif section == "OBS":
                out["obs"].append(rect)
            else:
                raise AssertionError(f"RECT outside PORT or OBS: {words}")
        elif key == "POLYGON":
            raise AssertionError(f"unexpected POLYGON in a Manhattan cell: {words}")
        elif key == "END":
            if section == "PORT":
                section = "PIN"
            elif section in ("PIN", "OBS"):
                section = None
    return out


def region(rects, metal, dbu=0.001):
    """The Region of the RECTs on METAL, back in database units."""
    result = db.Region()
    for name, x1, y1, x2, y2 in rects:
        if name == metal:
            result.insert(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
    return result


def rect_area(rects, metal):
    return sum((x2 - x1) * (y2 - y1) for name, x1, y1, x2, y2 in rects if name == metal)


def all_pin_rects(parsed):
    return [rect for entry in parsed["pins"].values() for rect in entry["rects"]]


# ------------------------------------------------------------------------------
# The reference cell: header, size, origin, pins
# ------------------------------------------------------------------------------

def test_header_and_macro_statements():
    _, top = two_port_cell()
    text = lef.abstract(top, PAIR_PORTS)
    parsed = parse(text)

    assert text.startswith("VERSION 5.8 ;\n")
    assert parsed["header"]["BUSBITCHARS"] == '"[]"'
    assert parsed["header"]["DIVIDERCHAR"] == '"/"'
    assert parsed["name"] == "pair"
    assert parsed["class"] == "BLOCK"
    assert parsed["symmetry"] == ["X", "Y"]
    assert "\nEND pair\n" in text
    assert list(parsed["pins"]) == ["IN", "OUT"]
    assert parsed["pins"]["IN"]["direction"] == "INPUT"
    assert parsed["pins"]["IN"]["use"] == "SIGNAL"
    assert parsed["pins"]["OUT"]["direction"] == "OUTPUT"
    assert parsed["pins"]["OUT"]["use"] == "ANALOG"


def test_size_and_origin_of_two_port_cell():
    _, top = two_port_cell()
    text = lef.abstract(top, PAIR_PORTS)
    parsed = parse(text)

    # By hand: the shapes span x from -1.2 (Activ) to 4.0 (Metal1, Metal2) and
    # y from -0.8 (Activ) to 3.0 (Metal2 pin and plate): 5.2 by 3.8 um, and the
    # origin is minus the lower-left corner.
    assert parsed["size"] == (5.2, 3.8)
    assert parsed["origin"] == (1.2, 0.8)
    assert "  SIZE 5.200 BY 3.800 ;\n" in text
    assert "  ORIGIN 1.200 0.800 ;\n" in text

    box = top.dbbox()
    assert parsed["size"] == (round(box.width(), 3), round(box.height(), 3))
    assert parsed["origin"] == (round(-box.left, 3), round(-box.bottom, 3))


def test_pin_rectangles_of_two_port_cell():
    _, top = two_port_cell()
    parsed = parse(lef.abstract(top, PAIR_PORTS))

    assert parsed["pins"]["IN"]["rects"] == [("Metal1", -1.0, -0.5, 0.0, 0.5)]
    assert parsed["pins"]["OUT"]["rects"] == [("Metal2", 3.0, 2.0, 4.0, 3.0)]

    # By hand, relative to the lower-left of the cell (-1.2, -0.8), which ORIGIN
    # moves onto the placement point: IN runs from x = -1.0 + 1.2 = 0.2 to
    # 0.0 + 1.2 = 1.2 and from y = -0.5 + 0.8 = 0.3 to 0.5 + 0.8 = 1.3.
    ox, oy = parsed["origin"]
    _, x1, y1, x2, y2 = parsed["pins"]["IN"]["rects"][0]
    assert (round(x1 + ox, 3), round(y1 + oy, 3), round(x2 + ox, 3), round(y2 + oy, 3)) \
        == (0.2, 0.3, 1.2, 1.3)
    # and OUT ends on the upper-right corner of SIZE
    _, x1, y1, x2, y2 = parsed["pins"]["OUT"]["rects"][0]
    assert (round(x2 + ox, 3), round(y2 + oy, 3)) == parsed["size"]


def test_coordinates_have_three_decimals():
    _, top = two_port_cell()
    text = lef.abstract(top, PAIR_PORTS)
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("RECT", "ORIGIN", "SIZE"):
            numbers = [w for w in words[1:] if w not in ("BY", ";")]
            assert numbers, line
            for number in numbers:
                assert re.fullmatch(r"-?\d+\.\d{3}", number), line
    assert "-0.000" not in text


def test_obs_of_two_port_cell():
    _, top = two_port_cell()
    parsed = parse(lef.abstract(top, PAIR_PORTS))
    obs = parsed["obs"]

    # Metal1: the wire right of the pin; Metal2: the plate less the OUT square.
    assert (region(obs, "Metal1") ^ db.Region(db.Box(0, -500, 4000, 500))).is_empty()
    expected_m2 = db.Region(db.Box(1000, 1000, 4000, 3000)) - db.Region(db.Box(3000, 2000, 4000, 3000))
    assert (region(obs, "Metal2") ^ expected_m2).is_empty()
    assert rect_area(obs, "Metal2") == pytest.approx(6.0 - 1.0)
    # Vias and front-end layers are never written.
    assert {name for name, *_ in obs} == {"Metal1", "Metal2"}
    assert "Via1" not in lef.abstract(top, PAIR_PORTS)


# ------------------------------------------------------------------------------
# OBS covers all metal not under a pin
# ------------------------------------------------------------------------------

def test_obs_plus_pins_equal_metal_area():
    layout, top = stacked_cell()
    parsed = parse(lef.abstract(top, STACK_PORTS))
    pins = all_pin_rects(parsed)
    obs = parsed["obs"]

    for metal in kit.METALS:
        index = layout.find_layer(kit.LAYERS[metal], kit.DRAWING)
        drawn = db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()
        metal_area = drawn.area() * layout.dbu ** 2

        # the areas add up ...
        assert rect_area(obs, metal) + rect_area(pins, metal) == pytest.approx(metal_area, abs=1e-9), metal
        # ... because no two rectangles overlap ...
        both = region(obs, metal) + region(pins, metal)
        assert both.merged().area() * layout.dbu ** 2 == pytest.approx(metal_area, abs=1e-9), metal
        # ... and together they are exactly the metal
        assert (both.merged() ^ drawn).is_empty(), metal


def test_obs_of_stacked_cell_by_layer():
    _, top = stacked_cell()
    parsed = parse(lef.abstract(top, STACK_PORTS))

    # Metal3 lives only in the (rotated) subcell and has no pin: all of it is OBS.
    m3 = db.Region(db.Box(1000, 1000, 1300, 3500)) + db.Region(db.Box(1000, 2000, 3500, 2300))
    assert (region(parsed["obs"], "Metal3") ^ m3.merged()).is_empty()
    # TopMetal1 is all pin: no OBS on it.
    assert region(parsed["obs"], "TopMetal1").is_empty()
    # The two B shapes are one PIN with two rectangles.
    assert sorted(parsed["pins"]["B"]["rects"]) == [
        ("Metal2", 0.0, 3.5, 0.6, 4.0), ("Metal2", 4.4, 3.5, 5.0, 4.0)]
    # Metal2 OBS is the middle of the wire.
    assert (region(parsed["obs"], "Metal2") ^ db.Region(db.Box(600, 3500, 4400, 4000))).is_empty()


def test_obs_rectangles_from_non_rectangular_metal():
    layout = new_layout()
    top = layout.create_cell("ell")
    m1 = layer(layout, "Metal1")
    ell = db.Polygon([db.Point(0, 0), db.Point(0, 2000), db.Point(500, 2000),
                      db.Point(500, 500), db.Point(2000, 500), db.Point(2000, 0)])
    top.shapes(m1).insert(ell)
    pin(top, "Metal1", (1500, 0, 2000, 500), "X")
    parsed = parse(lef.abstract(top, [("X", "INOUT", "SIGNAL")]))

    assert len(parsed["obs"]) >= 2
    expected = db.Region(ell) - db.Region(db.Box(1500, 0, 2000, 500))
    assert (region(parsed["obs"], "Metal1") ^ expected).is_empty()
    assert rect_area(parsed["obs"], "Metal1") == pytest.approx(expected.area() * 1e-6)


# ------------------------------------------------------------------------------
# Port order
# ------------------------------------------------------------------------------

def test_two_ports_in_both_orders_give_the_same_pins():
    _, top = two_port_cell()
    forward = parse(lef.abstract(top, PAIR_PORTS))
    backward = parse(lef.abstract(top, list(reversed(PAIR_PORTS))))

    assert forward["pins"] == backward["pins"]
    assert forward["obs"] == backward["obs"]
    assert (forward["size"], forward["origin"]) == (backward["size"], backward["origin"])
    # pins are written in the order given
    assert list(forward["pins"]) == ["IN", "OUT"]
    assert list(backward["pins"]) == ["OUT", "IN"]


def test_port_order_does_not_change_pins_of_stacked_cell():
    _, top = stacked_cell()
    forward = parse(lef.abstract(top, STACK_PORTS))
    backward = parse(lef.abstract(top, list(reversed(STACK_PORTS))))
    assert forward["pins"] == backward["pins"]
    assert forward["obs"] == backward["obs"]


# ------------------------------------------------------------------------------
# Another reader agrees: KLayout's own LEF reader puts the pins on the GDS pins
# ------------------------------------------------------------------------------

def test_klayout_reads_back_pins_and_outline(tmp_path):
    _, top = two_port_cell()
    path = tmp_path / "pair.lef"
    path.write_text(lef.abstract(top, PAIR_PORTS))

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.macro_resolution_mode = 1      # use the LEF geometry, not the FOREIGN cell
    options.lefdef_config = config
    back = db.Layout()
    back.read(str(path), options)
    macro = back.cell("pair")
    assert macro is not None

    def shapes_on(name):
        index = back.find_layer(db.LayerInfo(name))
        return [] if index is None else [s.box for s in macro.shapes(index).each() if s.is_box()]

    # the outline is the bounding box of the drawn cell, in its own coordinates
    assert shapes_on("OUTLINE") == [top.bbox()]
    assert shapes_on("Metal1.PIN") == [db.Box(-1000, -500, 0, 500)]
    assert shapes_on("Metal2.PIN") == [db.Box(3000, 2000, 4000, 3000)]


# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------

def test_lef_error_is_a_value_error():
    assert issubclass(LefError, ValueError)


def test_port_without_pin_shape():
    _, top = two_port_cell()
    with pytest.raises(LefError, match=r"port VDD has no pin shape"):
        lef.abstract(top, PAIR_PORTS + [("VDD", "INOUT", "POWER")])


def test_pin_shape_without_label():
    _, top = two_port_cell()
    draw(top, "Metal1", (3000, -500, 4000, 500), kit.PIN)     # on metal, no label
    with pytest.raises(LefError, match=r"pin shape on Metal1 .* holds no label"):
        lef.abstract(top, PAIR_PORTS)


def test_label_of_a_port_not_in_the_list():
    _, top = two_port_cell()
    pin(top, "Metal1", (3000, -500, 4000, 500), "STRAY")
    with pytest.raises(LefError, match=r"label 'STRAY' on Metal1 .* names no port"):
        lef.abstract(top, PAIR_PORTS)


def test_label_of_a_port_left_out_of_the_list():
    _, top = two_port_cell()
    with pytest.raises(LefError, match=r"label 'OUT' on Metal2 .* names no port"):
        lef.abstract(top, PAIR_PORTS[:1])


def test_pin_shape_not_covered_by_drawing():
    _, top = two_port_cell()
    pin(top, "Metal1", (3500, 0, 4500, 1000), "IN")            # sticks out of the wire
    with pytest.raises(LefError, match=r"pin shape of IN on Metal1 is not covered by Metal1 drawing"):
        lef.abstract(top, PAIR_PORTS)


def test_pin_shape_on_other_metal_is_not_covered():
    _, top = two_port_cell()
    pin(top, "Metal3", (-1000, -500, 0, 500), "IN")            # no Metal3 drawn there
    with pytest.raises(LefError, match=r"not covered by Metal3 drawing"):
        lef.abstract(top, PAIR_PORTS)


@pytest.mark.parametrize("ports, cause", [
    ([("IN", "IN", "SIGNAL"), ("OUT", "OUTPUT", "ANALOG")], r"port IN has direction 'IN'"),
    ([("IN", "input", "SIGNAL"), ("OUT", "OUTPUT", "ANALOG")], r"port IN has direction 'input'"),
    ([("IN", "INPUT", "SIGNAL"), ("OUT", "OUTPUT", "SUPPLY")], r"port OUT has use 'SUPPLY'"),
    ([("IN", "INPUT", "CLOCK"), ("OUT", "OUTPUT", "ANALOG")], r"port IN has use 'CLOCK'"),
    ([("IN", "INPUT", None), ("OUT", "OUTPUT", "ANALOG")], r"port IN has use None"),
])
def test_bad_direction_or_use(ports, cause):
    _, top = two_port_cell()
    with pytest.raises(LefError, match=cause):
        lef.abstract(top, ports)


@pytest.mark.parametrize("ports, cause", [
    ([("IN", "INPUT")], r"not a \(name, direction, use\) tuple"),
    ([("IN", "INPUT", "SIGNAL"), ("IN", "INPUT", "SIGNAL")], r"port IN is listed twice"),
    ([("I N", "INPUT", "SIGNAL")], r"not a valid LEF name"),
    ("IN", r"not a string"),
])
def test_malformed_port_list(ports, cause):
    _, top = two_port_cell()
    with pytest.raises(LefError, match=cause):
        lef.abstract(top, ports)


def test_empty_cell():
    layout = new_layout()
    top = layout.create_cell("nothing")
    with pytest.raises(LefError, match=r"cell nothing is empty"):
        lef.abstract(top, [])


def test_cell_with_only_empty_subcell_is_empty():
    layout = new_layout()
    top = layout.create_cell("shell")
    sub = layout.create_cell("void")
    top.insert(db.CellInstArray(sub.cell_index(), db.Trans()))
    with pytest.raises(LefError, match=r"cell shell is empty"):
        lef.abstract(top, [("A", "INPUT", "SIGNAL")])


def test_not_a_cell():
    with pytest.raises(LefError, match=r"klayout.db.Cell"):
        lef.abstract("pair", PAIR_PORTS)


def test_label_outside_every_pin_shape():
    _, top = two_port_cell()
    top.shapes(layer(top.layout(), "Metal1", kit.TEXT)).insert(db.Text("IN", db.Trans(3000, 0)))
    with pytest.raises(LefError, match=r"label 'IN' on Metal1 .* lies in no pin shape"):
        lef.abstract(top, PAIR_PORTS)


def test_one_pin_shape_with_labels_of_two_ports():
    _, top = two_port_cell()
    top.shapes(layer(top.layout(), "Metal1", kit.TEXT)).insert(db.Text("OUT", db.Trans(-200, 0)))
    with pytest.raises(LefError, match=r"holds labels of several ports: IN, OUT"):
        lef.abstract(top, PAIR_PORTS)


def test_overlapping_pins_of_two_ports():
    _, top = two_port_cell()
    pin(top, "Metal1", (-300, -500, 500, 500), "OUT", at=(400, 0))   # IN's label stays outside
    with pytest.raises(LefError, match=r"pin shapes of IN and OUT overlap on Metal1"):
        lef.abstract(top, PAIR_PORTS)


def test_pins_and_labels_in_subcells_are_not_ports():
    # A subcell's pin purpose is not read: only the top cell defines ports.
    layout, top = two_port_cell()
    sub = layout.cell("plate")
    pin(sub, "Metal2", (0, 0, 500, 500), "INTERNAL")
    parsed = parse(lef.abstract(top, PAIR_PORTS))
    assert list(parsed["pins"]) == ["IN", "OUT"]


# ------------------------------------------------------------------------------
# write(): the GDS on disk
# ------------------------------------------------------------------------------

def test_write_gives_the_same_text_as_abstract(tmp_path):
    layout, top = two_port_cell()
    gds = tmp_path / "pair.gds"
    layout.write(str(gds))
    out = tmp_path / "pair.lef"

    result = lef.write(gds, "pair", PAIR_PORTS, out)
    assert pathlib.Path(result) == out
    assert out.read_text() == lef.abstract(top, PAIR_PORTS)


def test_write_missing_gds(tmp_path):
    out = tmp_path / "x.lef"
    with pytest.raises(LefError, match=r"does not exist"):
        lef.write(tmp_path / "absent.gds", "pair", PAIR_PORTS, out)
    assert not out.exists()


def test_write_gds_path_is_a_folder(tmp_path):
    with pytest.raises(LefError, match=r"is not a file"):
        lef.write(tmp_path, "pair", PAIR_PORTS, tmp_path / "x.lef")


def test_write_garbled_gds(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(20240613).randbytes(4096))
    out = tmp_path / "x.lef"
    with pytest.raises(LefError, match=r"cannot read GDS file"):
        lef.write(gds, "pair", PAIR_PORTS, out)
    assert not out.exists()


def test_write_truncated_gds(tmp_path):
    layout, _ = two_port_cell()
    whole = tmp_path / "whole.gds"
    layout.write(str(whole))
    cut = tmp_path / "cut.gds"
    data = whole.read_bytes()
    cut.write_bytes(data[: len(data) // 2])
    with pytest.raises(LefError, match=r"cannot read GDS file"):
        lef.write(cut, "pair", PAIR_PORTS, tmp_path / "x.lef")


def test_write_missing_cell(tmp_path):
    layout, _ = two_port_cell()
    gds = tmp_path / "pair.gds"
    layout.write(str(gds))
    with pytest.raises(LefError, match=r"has no cell 'amp'"):
        lef.write(gds, "amp", PAIR_PORTS, tmp_path / "x.lef")


def test_write_passes_on_abstract_errors(tmp_path):
    layout, _ = two_port_cell()
    gds = tmp_path / "pair.gds"
    layout.write(str(gds))
    with pytest.raises(LefError, match=r"port VDD has no pin shape"):
        lef.write(gds, "pair", PAIR_PORTS + [("VDD", "INOUT", "POWER")], tmp_path / "x.lef")
