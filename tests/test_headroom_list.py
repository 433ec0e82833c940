import re

import pytest

from ngspice_run import ROOT

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
DECK = ROOT / "benches" / "headroom.sp"
WIRED = ROOT / "benches" / "wire_loads.inc"
PROBE = re.compile(r"\b(x\w+)\.(x\w+)\.n(sg13_lv_[np]mos)\b")


def subcircuits(paths):
    # instance lines of every .subckt, as {cell: [tokens]}
    cells, current = {}, None
    for path in paths:
        for line in path.read_text().splitlines():
            tokens = line.split(";")[0].split()
            if not tokens or tokens[0].startswith("*"):
                continue
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                current = tokens[1]
                cells[current] = []
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                cells[current].append(tokens)
    return cells


# In the offset loop, switches, the enable, diodes, the start-up aid (off once
# the converters run) and the monitor's rectifying mirrors, one of which is off
# by design, have no margin.
SWITCH_GATES = ("ocl_en", "enable_n")
RECTIFIERS = ("xmcopy_mirror_a", "xmcopy_mirror_b")
START_AID = ("xmstart_feed", "xmstart_a", "xmstart_b", "xmstart_sense_a", "xmstart_sense_b")


def exempt(cell, tokens):
    drain, gate, name = tokens[1], tokens[2], group(tokens[0])
    return cell == "tia_ocl" and (drain == gate or gate in SWITCH_GATES or "switch" in name
                                  or name in RECTIFIERS or name in START_AID)


def mos_devices(cells, required=False):
    # {(cell, instance): model}, MOS decoupling capacitors left out
    devices = {}
    for cell, lines in cells.items():
        for tokens in lines:
            if len(tokens) < 6 or tokens[5] not in MOS_MODELS:
                continue
            drain, source = tokens[1], tokens[3]
            if drain == source or (required and exempt(cell, tokens)):
                continue
            devices[(cell, tokens[0])] = tokens[5]
    return devices


def group(instance):
    return re.sub(r"_\d+$", "", instance)


def blocks_of_wired(path):
    # {instance: cell} of the blocks that tia_wired wires
    blocks = {}
    for tokens in subcircuits([path])["tia_wired"]:
        if not tokens[-1].startswith("c=") and "=" not in tokens[-1]:
            blocks[tokens[0]] = tokens[-1]
    return blocks


def device_list(deck):
    # the foreach over the headroom devices, continuation lines included
    lines = deck.read_text().splitlines()
    start = next((n for n, line in enumerate(lines) if line.startswith("foreach device ")), None)
    if start is None:
        raise AssertionError(f"{deck}: no 'foreach device' line")
    text = lines[start][len("foreach device "):]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        text += " " + line[1:]
    probes = text.split()
    parsed = [PROBE.fullmatch(probe) for probe in probes]
    bad = [probe for probe, match in zip(probes, parsed) if match is None]
    if bad:
        raise AssertionError(f"{deck}: unparsed probes {bad}")
    return [match.groups() for match in parsed]


def missing_groups(cells, blocks, probes):
    devices = mos_devices(cells)
    listed = set()
    for block, instance, model in probes:
        cell = blocks.get(block)
        if cell is None:
            raise AssertionError(f"no block {block} in tia_wired")
        if devices.get((cell, instance)) != model:
            raise AssertionError(f"no {model} {instance} in {cell}")
        listed.add((cell, group(instance)))
    wired = set(blocks.values())
    wanted = {(cell, group(instance)) for cell, instance in mos_devices(cells, required=True) if cell in wired}
    return sorted(wanted - listed)


def cell_files():
    paths = sorted((ROOT / "cells").glob("*.spice"))
    assert paths, "no cells/*.spice"
    return paths


def test_every_mos_group_is_probed():
    cells = subcircuits(cell_files())
    missing = missing_groups(cells, blocks_of_wired(WIRED), device_list(DECK))
    assert not missing, f"groups missing from {DECK.name}: {missing}"


def test_wired_amplifier_has_every_block():
    blocks = set(blocks_of_wired(WIRED).values())
    assert blocks == {"tia_bias", "tia_input", "tia_gain", "tia_follower", "tia_feedback", "tia_ocl"}


def test_gain_current_sums_every_finger():
    cells = subcircuits(cell_files())
    fingers = sorted(
        int(instance.rsplit("_", 1)[1])
        for cell, instance in mos_devices(cells)
        if cell == "tia_gain" and group(instance) == "xm2a"
    )
    text = DECK.read_text()
    match = re.search(r"^foreach finger ([\d ]+)$", text, re.MULTILINE)
    assert match, "no 'foreach finger' line"
    assert [int(word) for word in match.group(1).split()] == fingers


# CHECKER ON MADE-UP CELLS
SAMPLE_CELL = """\
.subckt blk vdd vss a b bias
xma_1 a bias vss vss sg13_lv_nmos w=1u l=1u ng=1 ; first finger
xma_2 a bias vss vss sg13_lv_nmos w=1u l=1u ng=1
xmp b bias vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xmcap_1 vss bias vss vss sg13_lv_nmos w=1u l=5u ng=1
xr a b vss rppd w=2u l=2u
.ends blk
"""


@pytest.fixture
def sample(tmp_path):
    path = tmp_path / "blk.spice"
    path.write_text(SAMPLE_CELL)
    return subcircuits([path]), {"xblk": "blk"}


def test_sample_complete(sample):
    cells, blocks = sample
    probes = [("xblk", "xma_2", "sg13_lv_nmos"), ("xblk", "xmp", "sg13_lv_pmos")]
    assert missing_groups(cells, blocks, probes) == []


def test_sample_missing_group(sample):
    cells, blocks = sample
    probes = [("xblk", "xma_1", "sg13_lv_nmos")]
    assert missing_groups(cells, blocks, probes) == [("blk", "xmp")]


def test_sample_decap_is_exempt(sample):
    cells, _ = sample
    assert ("blk", "xmcap_1") not in mos_devices(cells)
    assert ("blk", "xr") not in mos_devices(cells)


@pytest.mark.parametrize(
    "probe, message",
    [
        (("xblk", "xmq", "sg13_lv_nmos"), "no sg13_lv_nmos xmq"),
        (("xblk", "xmp", "sg13_lv_nmos"), "no sg13_lv_nmos xmp"),
        (("xother", "xmp", "sg13_lv_pmos"), "no block xother"),
    ],
)
def test_sample_wrong_probe_fails(sample, probe, message):
    cells, blocks = sample
    with pytest.raises(AssertionError, match=message):
        missing_groups(cells, blocks, [probe])


def test_garbled_list_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("foreach device xblk.xma_1.nsg13_lv_nmos\n+ xblk.xmp[vds]\n")
    with pytest.raises(AssertionError, match="unparsed"):
        device_list(deck)


def test_missing_list_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* no list\n")
    with pytest.raises(AssertionError, match="no 'foreach device'"):
        device_list(deck)
