import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

from tia_cells import common_centroid, framed, group, interdigitate, microns, mirror_order, read_cells  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


# NETLIST
def test_flattening_maps_ports_and_keeps_internal_nets():
    devices, ports = read_cells(os.path.join(CASES, "layout_cells"), "pair")
    assert ports == ["vdd", "vss", "in", "out"]
    assert sorted(devices) == ["xcap", "xload", "xm1_1", "xm1_2", "xmp_1"]
    assert devices["xm1_1"].nets == ["mid", "in", "vss", "vss"]
    assert devices["xmp_1"].nets == ["mid", "tail", "vdd", "vdd"]
    assert devices["xcap"].nets == ["tail", "vss"]
    assert devices["xload"].nets[:2] == ["mid", "out"]
    assert (devices["xmp_1"].w, devices["xmp_1"].l) == ("5u", "0.13u")


def test_groups_follow_instance_numbers():
    devices, _ = read_cells(os.path.join(CASES, "layout_cells"), "pair")
    assert [d.name for d in group(devices, "xm1")] == ["xm1_1", "xm1_2"]
    with pytest.raises(KeyError):
        group(devices, "xm9")


def test_unknown_device_fails():
    with pytest.raises(ValueError, match="sg13_lv_nmoss"):
        read_cells(os.path.join(CASES, "layout_garbled"), "pair")


def test_missing_cell_fails():
    with pytest.raises(ValueError, match="nosuch"):
        read_cells(os.path.join(CASES, "layout_cells"), "nosuch")
    with pytest.raises(FileNotFoundError):
        read_cells(os.path.join(CASES, "layout_absent"), "pair")


def test_project_cells_flatten():
    devices, ports = read_cells(os.path.join(ROOT, "cells"), "tia")
    assert ports == ["vdd", "vss", "iref", "ina", "inb", "outa", "outb", "fba", "fbb", "ocl_en", "imon"]
    assert devices["xcfa"].nets == ["fba", "ina"]
    assert devices["xcfb"].nets == ["fbb", "inb"]


def test_units():
    assert microns("0.13u") == pytest.approx(0.13)
    assert microns("130n") == pytest.approx(0.13)
    assert microns("2e-6") == pytest.approx(2.0)


# ARRANGEMENTS
def centroid(row, letter):
    places = [index for index, item in enumerate(row) if item.startswith(letter)]
    return sum(places) / len(places)


def test_common_centroid_splits_each_group_over_two_rows():
    a = [f"a{i}" for i in range(16)]
    b = [f"b{i}" for i in range(16)]
    first, second = common_centroid(a, b)
    assert "".join(item[0] for item in first[:4]) == "abba"
    assert "".join(item[0] for item in second[:4]) == "baab"
    assert sorted(first + second) == sorted(a + b)
    for row in (first, second):
        assert sum(item.startswith("a") for item in row) == 8
        assert centroid(row, "a") == pytest.approx(centroid(row, "b"))


def test_common_centroid_with_unequal_groups_places_everything():
    first, second = common_centroid(["a1", "a2", "a3"], ["b1"])
    assert sorted(first + second) == ["a1", "a2", "a3", "b1"]


def test_interdigitate_alternates():
    assert interdigitate(["a1", "a2"], ["b1", "b2"]) == ["a1", "b1", "a2", "b2"]


def test_framed_puts_dummies_inside_the_ends():
    assert framed(["a", "b"], ["c1", "c2"]) == ["c1", None, "a", "b", None, "c2"]


def test_mirror_order_is_symmetric_between_halves():
    order = mirror_order(["x1b", "vss", "ina", "x1a", "inb"])
    assert order == ["x1a", "ina", "vss", "inb", "x1b"]
    swapped = [name[:-1] + {"a": "b", "b": "a"}[name[-1]] if name[:-1] in ("x1", "in") else name
               for name in reversed(order)]
    assert swapped == order
