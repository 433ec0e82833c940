import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

from tia_cells import (common_centroid, framed, group, interdigitate, microns, mirror_order, read_cells,  # noqa: E402
                       tie_places)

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


# SUBSTRATE TIES
# Slots 1 um wide with 0.5 um gaps, a 0.3 um tie and a reach of 10 um: after a tie before slot 0,
# slot i ends 1.5 + 1.5 i past the tie's edge, so slot 5 is in reach (9.0) and slot 6 is not (10.5).
def places(tall_slots, count=8):
    return tie_places([1.0] * count, [index in tall_slots for index in range(count)], 0.5, 0.3, 10.0)


def test_no_tie_without_tall_slots():
    assert places([]) == []


def test_tie_stands_before_the_first_tall_slot():
    assert places([3]) == [3]


def test_one_tie_serves_the_slots_in_its_reach():
    assert places([0, 5]) == [0]


def test_a_slot_out_of_reach_gets_its_own_tie():
    assert places([0, 6]) == [0, 6]
    assert places([0, 6, 7]) == [0, 6]


def test_slot_widths_and_flags_must_agree():
    with pytest.raises(ValueError):
        tie_places([1.0, 1.0], [True], 0.5, 0.3, 10.0)
