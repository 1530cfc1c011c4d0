# Kit netlist access
import pytest

from epoch_sentry import kit


def test_inverter_devices_are_renamed_and_lose_w():
    netlist = kit.read_cell("INVx2_ASAP7_75t_R")
    assert netlist.ports == ["VSS", "VDD", "A", "Y"]
    assert [(device.name, device.polarity, device.nfin) for device in netlist.devices] == [
        ("M0", "n", 3), ("M1", "n", 3), ("M2", "p", 3), ("M3", "p", 3)]
    device_lines = [line for line in netlist.text.splitlines() if line.startswith("NM")]
    assert len(device_lines) == 4
    for line in device_lines:
        assert " w=" not in line.lower()
        assert "$" not in line
        assert "delvtrand={dvt_M" in line
    assert "$" not in netlist.text
    assert ".subckt INVx2_ASAP7_75t_R VSS VDD A Y dvt_M0=0 dvt_M1=0 dvt_M2=0 dvt_M3=0" in netlist.text
    assert "PM_INVx2_ASAP7_75t_R%A" in netlist.parasitic_subckts


def test_flavour_picks_its_own_netlist():
    netlist = kit.read_cell("NAND2xp5_ASAP7_75t_L")
    assert netlist.source.name == "asap7sc7p5t_28_L.sp"
    assert {device.model for device in netlist.devices} == {"nmos_lvt", "pmos_lvt"}


def test_missing_kit_file(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "asap7" / "netlist").mkdir(parents=True)
    with pytest.raises(kit.KitError, match="asap7sc7p5t_28_R.sp.*INVx2_ASAP7_75t_R"):
        kit.read_cell("INVx2_ASAP7_75t_R")


def test_missing_cell():
    with pytest.raises(kit.KitError, match="NOTACELLx1_ASAP7_75t_R not found"):
        kit.read_cell("NOTACELLx1_ASAP7_75t_R")


def test_unknown_kit_name():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.read_cell("INVx2_ASAP7_75t_R", kit="nokit")


def test_garbled_subcircuit(tmp_path):
    source = tmp_path / "broken.sp"
    source.write_text(".subckt INVx2_ASAP7_75t_R VSS VDD A Y\nM0 Y A VSS nmos_rvt\n.ends\n")
    with pytest.raises(kit.KitError, match="broken.sp: INVx2_ASAP7_75t_R: garbled device line"):
        kit.read_cell("INVx2_ASAP7_75t_R", path=source)


def test_subcircuit_without_ends(tmp_path):
    source = tmp_path / "open.sp"
    source.write_text(".subckt INVx2_ASAP7_75t_R VSS VDD A Y\nM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3\n")
    with pytest.raises(kit.KitError, match="has no .ends"):
        kit.read_cell("INVx2_ASAP7_75t_R", path=source)


def test_cell_name_without_flavour():
    with pytest.raises(kit.KitError, match="carries no ASAP7 flavour"):
        kit.flavour_of("INVx2")
