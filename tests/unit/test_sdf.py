# SDF write and read-back
import io
import re
from pathlib import Path

import pytest

from epoch_sentry import libread, nldm, sdf, synth

CASES = Path(__file__).parents[1] / "cases"
LIBERTY = CASES / "unit_cells_T_tt_0p70.lib"
STAGES = synth.Mapping("stages", "T", "tt_0p70", LIBERTY, CASES / "sdf_stages.v", "stages",
                       CASES / "sdf_stages.v", 3)


@pytest.fixture
def written(tmp_path):
    return sdf.write(STAGES, [LIBERTY], tmp_path)


def edit_sdf(folder, old, new=""):
    path = sdf.sdf_path(STAGES, folder)
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


def instance_block(folder, instance):
    text = sdf.sdf_path(STAGES, folder).read_text()
    return re.search(rf"\(INSTANCE {instance}\)\n(.*?)\n \)\n", text, re.S)[1]


def test_read_back_of_the_stages(tmp_path, written):
    session = sdf.read(STAGES, [LIBERTY], tmp_path, written)
    # 1 inverter arc, 3 pins of MAJI with 3 arcs each, A1, A2 and B with 4 arcs of AOI21
    assert session.annotation == (16, 16, 0)
    assert all(annotated for _, annotated in session.arcs.values())
    print(f"largest change {sdf.largest_change(written, session) * 1e12:.1e} ps")


def test_removed_iopath_fails(tmp_path, written):
    line = re.search(r"\n( +\(IOPATH A Y [^\n]*\))", instance_block(tmp_path, "inverter"))[1]
    edit_sdf(tmp_path, line + "\n")
    with pytest.raises(sdf.SdfError, match=r"15 of 16 cell arcs annotated; not annotated: inverter/A -> inverter/Y$"):
        sdf.read(STAGES, [LIBERTY], tmp_path, written)


def test_removed_cond_iopath_fails(tmp_path, written):
    # OpenSTA puts the unconditional IOPATH on an arc whose COND IOPATH is missing, so only the value shows it.
    # The removed state is not the slowest, whose value the unconditional IOPATH shares.
    block = instance_block(tmp_path, "majority")
    plain = re.search(r"\(IOPATH A Y (.*)\)\n", block)[1]
    conditions = re.findall(r"( +\(COND [^\n]*\n +\(IOPATH A Y (.*)\)\)\n)", block)
    removed = next(text for text, values in conditions if values != plain)
    edit_sdf(tmp_path, removed)
    with pytest.raises(sdf.SdfError, match=r"^stages read-back: 4 delays changed on reading back, the most "
                                            r"majority A. -> Y. when B\*!C") as failure:
        sdf.read(STAGES, [LIBERTY], tmp_path, written)
    print(failure.value)
    assert "annotated" not in str(failure.value)


def test_iopath_is_the_table_lookup(tmp_path, written):
    top = libread.read(LIBERTY)
    cells = libread.by_name(top, "cell")
    templates = libread.templates_of(top)
    values = re.search(r"\(IOPATH A Y \(([\d.]+)::([\d.]+)\) \(([\d.]+)::([\d.]+)\)\)",
                       instance_block(tmp_path, "inverter")).groups()
    timing = libread.by_name(cells["INV_T"], "pin")["Y"].children("timing")[0]
    found = {}
    for edge, minimum, maximum in (("rise", values[0], values[1]), ("fall", values[2], values[3])):
        # the inverter drives MAJI A and AOI21 A1 from an input port at the first slew point
        load = sum(float(libread.by_name(cells[cell], "pin")[pin].attributes[f"{edge}_capacitance"])
                   for cell, pin in (("MAJI_T", "A"), ("AOI21_T", "A1")))
        table = libread.table(timing.children(f"cell_{edge}")[0], templates, f"INV_T cell_{edge}")
        expected = nldm.interpolate(table.values, table.index_1, table.index_2, 5, load)
        print(f"cell_{edge} at 5 ps and {load:g} fF: table {expected:.7f} ps, SDF {maximum} ps")
        assert table.index_2[0] < load < table.index_2[1]
        # half a unit of the sixth decimal, and the single-precision steps that OpenSTA stores delays in
        allowed = sdf.tolerance(expected * 1e-12, 1e-12) * 1e12
        assert abs(float(minimum) - expected) <= allowed
        assert abs(float(maximum) - expected) <= allowed
        found[edge] = expected
    assert abs(found["rise"] - found["fall"]) > 1


def test_parenthesised_sdf_cond_warns_on_reading_back(tmp_path):
    old_form = tmp_path / "old_form_T_tt_0p70.lib"
    old_form.write_text(re.sub(r'sdf_cond : "(\S+ & \S+)";', r'sdf_cond : "(\1)";', LIBERTY.read_text()))
    mapping = synth.Mapping(**{**STAGES.__dict__, "liberty": old_form})
    written = sdf.write(mapping, [old_form], tmp_path)
    with pytest.raises(sdf.SdfError, match=r"OpenSTA printed 'Warning 191: .* IOPATH A -> Y not found"):
        sdf.read(mapping, [old_form], tmp_path, written)


def test_read_back_lists_every_failure(tmp_path):
    miscounted = synth.Mapping(**{**STAGES.__dict__, "cells": 4})
    elsewhere = synth.Mapping(**{**STAGES.__dict__, "corner": "ss_0p50"})
    log = io.StringIO()
    with pytest.raises(sdf.SdfError, match=r"2 read-back failures:\n  stages write: 3 instances in OpenSTA, 4 in "
                                           r"Yosys\n  stages: no Liberty files for corner ss_0p50"):
        sdf.read_back({"tt_0p70": [LIBERTY]}, [miscounted, elsewhere], tmp_path, log)
    print(log.getvalue())
    assert log.getvalue().count("failed") == 2


def test_read_back_passes(tmp_path):
    log = io.StringIO()
    sdf.read_back({"tt_0p70": [LIBERTY]}, [STAGES], tmp_path, log)
    print(log.getvalue())
    assert re.search(r"tt_0p70\s+stages\s+3\s+16  all annotated", log.getvalue())


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sdf.SdfError, match="sta is not on PATH"):
        sdf.write(STAGES, [LIBERTY], tmp_path)
