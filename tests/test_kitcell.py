# ------------------------------------------------------------------------------
# test_kitcell.py   the flow's buffer read from the kit's netlist
# ------------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

import kitcell
import spice

SAMPLE = Path(__file__).parent / "cases" / "kit_cells_sample.cdl"


def sample_root(tmp_path, text):
    root = tmp_path / "pdk"
    path = root / kitcell.LIBRARY
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return {"PDK_ROOT": str(root)}


def test_reads_the_buffer_and_not_its_neighbour(tmp_path):
    out = kitcell.write_kit_cells(tmp_path, sample_root(tmp_path, SAMPLE.read_text())).read_text()
    lines = [line for line in out.splitlines() if line and not line.startswith("*")]
    assert lines[0] == ".subckt BUFx2_ASAP7_75t_R A VDD VSS Y"
    assert lines[-1] == ".ends BUFx2_ASAP7_75t_R"
    devices = lines[1:-1]
    assert len(devices) == 4
    assert "NM3 Y AN VSS VSS nmos_rvt l=20n nfin=6" in devices
    assert "NM1 AN A VDD VDD pmos_rvt l=20n nfin=2" in devices
    assert "INVx1_SAMPLE" not in out and "w=" not in out


def test_no_root_fails(tmp_path):
    with pytest.raises(kitcell.KitCellError):
        kitcell.write_kit_cells(tmp_path, {})


def test_missing_cell_fails(tmp_path):
    text = SAMPLE.read_text().replace("BUFx2_ASAP7_75t_R", "BUFx4_OTHER")
    with pytest.raises(kitcell.KitCellError):
        kitcell.write_kit_cells(tmp_path, sample_root(tmp_path, text))


def test_garbled_device_fails(tmp_path):
    text = SAMPLE.read_text().replace("MM2 AN A VSS VSS nmos_rvt w=54.0n l=20n nfin=2",
                                      "MM2 AN A VSS nmos_rvt nfin=2")
    with pytest.raises(kitcell.KitCellError):
        kitcell.write_kit_cells(tmp_path, sample_root(tmp_path, text))


def test_swapped_ports_fail(tmp_path):
    text = SAMPLE.read_text().replace(".SUBCKT BUFx2_ASAP7_75t_R A VDD VSS Y",
                                      ".SUBCKT BUFx2_ASAP7_75t_R A VSS VDD Y")
    with pytest.raises(kitcell.KitCellError):
        kitcell.write_kit_cells(tmp_path, sample_root(tmp_path, text))


def test_kit_buffer_follows_its_input(tmp_path):
    """The kit's buffer on the tt models: low in gives low out, high gives high."""
    cells = kitcell.write_kit_cells(tmp_path)
    deck = f"""* kit buffer
.include {os.environ['PDK_ROOT']}/asap7/models/ngspice/7nm_TT.pm
.include {cells}
Vdd vdd 0 0.7
Vin a 0 PWL(0 0 100p 0 110p 0.7)
X1 a vdd 0 y BUFx2_ASAP7_75t_R
.control
tran 1p 300p
meas tran ylow find v(y) at=90p
meas tran yhigh find v(y) at=290p
print ylow yhigh
.endc
.end
"""
    log = spice.run(deck, tmp_path, "buffer")
    values = spice.measures(log, ["ylow", "yhigh"])
    assert abs(values["ylow"]) < 0.01
    assert abs(values["yhigh"] - 0.7) < 0.01
