"""ARTLE layout script tests."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("artle_ota_layout", ROOT / "layout" / "artle_ota.py")
layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout)


@pytest.fixture(scope="module")
def drawn():
    print("drawing artle_ota")
    return layout.draw()


# Device builders

def test_steering_interleaves_keep_and_dump():
    width, gates, regions = layout.steering("k", "d", "s")
    assert width == 20.0
    assert [net for length, net in gates] == [
        "vkeep", "vdump", "vdump", "vkeep", "vkeep", "vdump", "vdump", "vkeep", "vkeep", "vdump"]
    assert regions == ["k", "s", "d", "s", "k", "s", "d", "s", "k", "s", "d"]


def test_steering_drains_sit_between_fingers_of_one_device():
    width, gates, regions = layout.steering("k", "d", "s")
    for index in range(2, 10, 2):
        before, after = gates[index - 1][1], gates[index][1]
        assert before == after
        assert regions[index] == ("k" if before == "vkeep" else "d")


def test_stack_shares_its_inner_diffusion():
    assert layout.stack(6.0, 16.0, 3, "g", "a", "b") == (6.0, [(16.0, "g")] * 3, ["a", None, None, "b"])


def test_mirrored_flips_and_renames():
    segment = (2.5, [(20.0, "al"), (20.0, "al")], ["vss", None, "mbl2"])
    assert layout.mirrored(segment, layout.SIDES) == (2.5, [(20.0, "ar"), (20.0, "ar")], ["mbr2", None, "vss"])
    assert layout.mirrored(layout.mirrored(segment, layout.SIDES), layout.SIDES) == segment


def test_side_names_pair_both_ways():
    for left, right in layout.SIDES.items():
        assert layout.SIDES[right] == left


def test_row_length_counts_regions_and_gaps():
    row = layout.Row("n", [layout.stack(1.0, 2.0, 2, "g", "a", "b"), (1.0, [(1.0, "g")], ["a", "b"])])
    expected = (2 * 2.0 + 2 * layout.END + layout.PLAIN) + (1.0 + 2 * layout.END) + layout.SEGMENT_GAP
    assert row.length() == pytest.approx(expected)


# Drawn core

def test_every_port_is_labelled_once(drawn):
    names = [label.text for label in drawn.cell.labels]
    for port in layout.PORTS:
        print(f"port {port}: {names.count(port)} label")
        assert names.count(port) == 1
    assert sorted(names) == sorted(layout.PORTS)


def test_labels_sit_on_metal_of_their_layer(drawn):
    for label in drawn.cell.labels:
        layer = {value: key for key, value in layout.TEXT.items()}[(label.layer, label.texttype)]
        number, datatype = layout.LAYERS[layer]
        x, y = label.origin
        assert any(polygon.layer == number and polygon.datatype == datatype and polygon.contain(label.origin)
                   for polygon in drawn.cell.polygons), f"{label.text} at ({x}, {y}) is on no {layer}"


def test_shapes_lie_on_the_grid(drawn):
    for polygon in drawn.cell.polygons:
        for x, y in polygon.points:
            assert abs(x / layout.GRID - round(x / layout.GRID)) < 1e-6
            assert abs(y / layout.GRID - round(y / layout.GRID)) < 1e-6


def test_only_vss_ties_the_substrate(drawn):
    nwell = layout.LAYERS["nwell"]
    wells = [p for p in drawn.cell.polygons if (p.layer, p.datatype) == nwell]
    assert {net for net, *corners in drawn.rings} == {"vdd", "vss"}
    for net, x0, y0, x1, y1 in drawn.rings:
        inside = any(well.contain_all((x0, y0), (x1, y1)) for well in wells)
        print(f"ring {net} at y {y0:.1f} to {y1:.1f}: {'in an n-well' if inside else 'on the substrate'}")
        assert inside == (net == "vdd")


def test_bypass_capacitors_match_about_the_centre(drawn):
    capm = layout.LAYERS["capm"]
    plates = sorted((tuple(map(tuple, p.bounding_box())) for p in drawn.cell.polygons
                     if (p.layer, p.datatype) == capm))
    print(f"capm plates: {plates}")
    assert len(plates) == 2
    (left_low, left_high), (right_low, right_high) = plates
    assert left_high[0] < 0 < right_low[0]
    assert right_low[0] == pytest.approx(-left_high[0])
    assert right_high[0] == pytest.approx(-left_low[0])
    assert (left_low[1], left_high[1]) == pytest.approx((right_low[1], right_high[1]))
