# Pending-list rules
import pytest

from epoch_sentry import pending

CHECKS = ["arcs", "reference"]
BUILT = ["bench:hand_sigma", "bench:slew_range"]


def rows_of(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return pending.read_rows(path)


def test_rows_for_parts_not_built_may_stand(tmp_path):
    rows = rows_of(tmp_path, "# comment\n\nphase1_sample:liberty:AOI21xp5_ASAP7_75t_SL/tt_0p70/present  not built yet\n"
                             "bench:lvf_monte_carlo  not built yet\n")
    assert pending.forbidden(rows, CHECKS, BUILT) == []


@pytest.mark.parametrize("key", ["phase1_sample:arcs", "phase1_sample:arcs:INVx2_ASAP7_75t_R/tt_0p70/delay/A-Y/fall",
                                 "*:reference", "phase1:reference:tt_0p70", "bench:hand_sigma",
                                 "bench:slew_range:ss_0p50", "bench:*"])
def test_accuracy_rows_may_not_stand(tmp_path, key):
    rows = rows_of(tmp_path, f"{key}  some reason\n")
    assert len(pending.forbidden(rows, CHECKS, BUILT)) == 1


def test_row_without_reason_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="has no reason"):
        rows_of(tmp_path, "bench:timed_paths\n")


def test_garbled_key_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="is not NAME:CHECK"):
        rows_of(tmp_path, "timed_paths  no check named\n")


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="does not exist"):
        pending.read_rows(tmp_path / "pending")


def test_garbled_gate_list_fails(tmp_path):
    broken = tmp_path / "gates.toml"
    broken.write_text("[gates.x]\nkey = 1\n")
    with pytest.raises(pending.PendingError, match="cannot read the gate list"):
        pending.read_gates(broken)


def test_committed_list_passes():
    pending.main(pending.ROOT / "signoff" / "pending")
