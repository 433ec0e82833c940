from pathlib import Path

from ngspice_run import ROOT, run_deck

DECK = ROOT / "benches" / "offset.sp"


def control_block():
    text = DECK.read_text()
    start, end = text.index(".control"), text.index(".endc")
    return text[start:end + len(".endc")]


def fixture(folder, outa, outb):
    # ideal outputs in place of the amplifier, read by the deck's own .control block
    deck = Path(folder) / "fixture.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(f"* offset readout on ideal outputs\nvouta outa 0 {outa}\nvoutb outb 0 {outb}\n"
                    "vdd vdd 0 1.2\nvocl_en ocl_en 0 0\n"
                    f"{control_block()}\n.end\n")
    return deck


def test_offset_and_common_mode(tmp_path):
    run = run_deck(fixture(tmp_path, 0.31, 0.27), tmp_path / "run")
    assert run.returncode == 0, run.output
    assert abs(run.figures["vos_mv"] - 40.0) < 1e-6
    assert abs(run.figures["vocm_mv"] - 290.0) < 1e-6


def test_common_mode_sign_and_scale(tmp_path):
    run = run_deck(fixture(tmp_path, -0.05, -0.15), tmp_path / "run")
    assert run.returncode == 0, run.output
    assert abs(run.figures["vos_mv"] - 100.0) < 1e-6
    assert abs(run.figures["vocm_mv"] + 100.0) < 1e-6


def test_missing_output_fails(tmp_path):
    deck = fixture(tmp_path, 0.31, 0.27)
    deck.write_text(deck.read_text().replace("voutb outb 0 0.27\n", ""))
    run = run_deck(deck, tmp_path / "run")
    # ngspice prints the names with no number, which leaves the row without a figure
    assert "vocm_mv" not in run.figures and "vos_mv" not in run.figures
