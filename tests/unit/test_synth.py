# Mapping and equivalence
import io
import re
import shutil
from pathlib import Path

import pytest

from epoch_sentry import synth

LIBERTY = Path(__file__).parents[1] / "cases" / "unit_cells_T_tt_0p70.lib"
RIPPLE = synth.DESIGNS / "ripple4.v"
PARITY = synth.DESIGNS / "parity8.v"


def cut_library(folder, names, stem="cut"):
    """A copy of the test Liberty that keeps only the named cells."""
    text = LIBERTY.read_text()
    cells = re.findall(r"(?ms)^  cell \((\w+)\) \{\n.*?^  \}\n", text)
    assert set(names) <= set(cells)
    kept = re.sub(r"(?ms)^  cell \((\w+)\) \{\n.*?^  \}\n",
                  lambda match: match[0] if match[1] in names else "", text)
    path = folder / f"{stem}_C_tt_0p70.lib"
    path.write_text(kept)
    return path


def fake_yosys(folder, body):
    """A yosys on PATH that runs a shell body instead."""
    tool = folder / "bin" / "yosys"
    tool.parent.mkdir()
    tool.write_text(f"#!/bin/sh\nPATH=/usr/bin:/bin\n{body}\n")
    tool.chmod(0o755)
    return tool.parent


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    return synth.map_design("ripple4", RIPPLE, LIBERTY, tmp_path_factory.mktemp("synth"))


# Library check
def test_library_without_nand_or_nor_fails(tmp_path):
    lacking = cut_library(tmp_path, ["INV_T", "AOI21_T", "MAJI_T"])
    with pytest.raises(synth.SynthError, match=rf"{lacking.name}.*lacks a 2-input NAND or NOR"):
        synth.check_library(lacking)
    # ABC on its own fails too, which is what the check spares
    with pytest.raises(synth.SynthError, match="ABC"):
        synth.map_design("parity8", PARITY, lacking, tmp_path / "out")
    synth.check_library(cut_library(tmp_path, ["INV_T", "AOI21_T", "MAJI_T", "NAND2_T"], "with_nand"))


def test_library_of_two_functions_fails(tmp_path):
    two = cut_library(tmp_path, ["INV_T", "NAND2_T"])
    with pytest.raises(synth.SynthError, match=r"lacks a third cell function \(2 found\)"):
        synth.check_library(two)
    with pytest.raises(synth.SynthError, match="ABC"):
        synth.map_design("parity8", PARITY, two, tmp_path / "out")


def test_equal_functions_match_in_any_pin_order():
    nand = synth.cells.Function("!(A B)")
    assert synth.truth_class(nand) == synth.NAND2
    assert synth.truth_class(synth.cells.Function("!A + !B")) == synth.NAND2
    assert synth.truth_class(synth.cells.Function("!(A1 A2) * !B")) == \
        synth.truth_class(synth.cells.Function("!(B1 B2) * !A"))


# Mapping and proofs
def test_design_maps_and_both_proofs_hold(mapped):
    assert mapped.module == "ripple4_T_tt_0p70"
    assert mapped.cells > 0
    text = mapped.netlist.read_text()
    assert "module ripple4_T_tt_0p70(" in text
    assert len(re.findall(r"^  [A-Z0-9]+_T ", text, re.M)) == mapped.cells
    for proof in synth.PROOFS:
        synth.prove(mapped, proof)


def test_swapped_cell_fails_both_proofs(mapped, tmp_path):
    text = mapped.netlist.read_text()
    swaps = {"NAND2_T": "NOR2_T", "NOR2_T": "NAND2_T", "XNOR2_T": "NAND2_T"}
    kind = next(kind for kind in swaps if re.search(rf"^  {kind} ", text, re.M))
    broken = tmp_path / "ripple4" / "ripple4.v"
    broken.parent.mkdir()
    broken.write_text(re.sub(rf"^  {kind} ", f"  {swaps[kind]} ", text, count=1, flags=re.M))
    wrong = synth.Mapping(**{**mapped.__dict__, "netlist": broken, "proofs": {}})
    print(f"swapped one {kind} for {swaps[kind]}")
    with pytest.raises(synth.SynthError, match="unproven"):
        synth.prove(wrong, "equiv")
    with pytest.raises(synth.SynthError, match="proof did fail"):
        synth.prove(wrong, "sat")


def test_map_all_reports_every_mapping_and_failure(tmp_path):
    lacking = cut_library(tmp_path, ["INV_T", "AOI21_T", "MAJI_T"])
    log = io.StringIO()
    with pytest.raises(synth.SynthError, match=r"1 mapping failures:\n  .*cut_C_tt_0p70.lib: ABC cannot map"):
        synth.map_all([LIBERTY, lacking], tmp_path / "out", log, designs={"parity8": PARITY})
    lines = log.getvalue().splitlines()
    print(log.getvalue())
    assert re.match(r"parity8\s+unit_cells_T_tt_0p70\s+\d+\s+equiv passed, sat passed", lines[1])
    assert "not mapped" in lines[2]


def test_liberty_name_without_flavour_and_corner_fails(tmp_path):
    shutil.copy(LIBERTY, tmp_path / "cells.lib")
    with pytest.raises(synth.SynthError, match="_FLAVOUR_CORNER.lib"):
        synth.label(tmp_path / "cells.lib")


# Tool failures
def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(synth.SynthError, match="yosys is not on PATH"):
        synth.map_all([LIBERTY], tmp_path / "out", io.StringIO(), designs={"parity8": PARITY})


@pytest.mark.parametrize("body, message", [
    ("exit 0", "ended before the end of map.tcl"),
    ("echo '@ mapped'", "wrote no"),
    ("kill -SEGV $$", "killed by signal 11"),
    ("echo 'ERROR: out of luck'; exit 1", r"exited 1 \(ERROR: out of luck\)"),
    ("sleep 5", "did not end within 1 s"),
])
def test_broken_yosys_fails_the_mapping(tmp_path, monkeypatch, body, message):
    monkeypatch.setenv("PATH", str(fake_yosys(tmp_path, body)))
    monkeypatch.setattr(synth, "TIMEOUT_S", 1)
    with pytest.raises(synth.SynthError, match=message):
        synth.map_design("parity8", PARITY, LIBERTY, tmp_path / "out")


def test_proof_without_a_result_fails(mapped, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_yosys(tmp_path, "echo '@ proof done'")))
    for proof in synth.PROOFS:
        with pytest.raises(synth.SynthError, match=f"the {proof} proof printed no result"):
            synth.prove(mapped, proof)


def test_library_rewritten_within_a_second_is_read_again(tmp_path):
    # yosys keys its converted library by the path alone, so the same path with other cells must map anew
    first = cut_library(tmp_path, ["INV_T", "NAND2_T", "NOR2_T", "XNOR2_T"])
    used = synth.map_design("parity8", PARITY, first, tmp_path / "out").netlist.read_text()
    assert "XNOR2_T" in used
    second = cut_library(tmp_path, ["INV_T", "NAND2_T", "NOR2_T"])
    assert second == first
    again = synth.map_design("parity8", PARITY, second, tmp_path / "out").netlist.read_text()
    assert "XNOR2_T" not in again
