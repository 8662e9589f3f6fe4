# ------------------------------------------------------------------------------
# test_spice.py   ngspice runner and raw reader
# ------------------------------------------------------------------------------

import numpy as np
import pytest

import spice

DIVIDER = """* divider
V1 in 0 PWL(0 0 1n 1)
R1 in out 3k
R2 out 0 1k
.tran 10p 1n
.control
run
write divider.raw v(in) v(out)
meas tran vend find v(out) at=1n
print vend
.endc
.end
"""


def test_run_reads_a_known_divider(tmp_path):
    log = spice.run(DIVIDER, tmp_path, "divider")
    assert spice.measures(log, ["vend"])["vend"] == pytest.approx(0.25, rel=1e-6)
    data = spice.read_raw(tmp_path / "divider.raw")
    assert set(data) >= {"time", "v(in)", "v(out)"}
    assert np.allclose(data["v(out)"], data["v(in)"] / 4, atol=1e-9)


def test_run_fails_on_an_error(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(DIVIDER.replace("R2 out 0 1k", "X2 out 0 nosuchcell"), tmp_path, "broken")


def test_measures_needs_every_name():
    with pytest.raises(spice.SimulationError):
        spice.measures("vend = 0.25\n", ["vend", "vmax"])


def test_read_raw_refuses_a_cut_file(tmp_path):
    spice.run(DIVIDER, tmp_path, "divider")
    data = (tmp_path / "divider.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-100])
    with pytest.raises(spice.SimulationError):
        spice.read_raw(tmp_path / "cut.raw")
    (tmp_path / "text.raw").write_text("not a raw file\n")
    with pytest.raises(spice.SimulationError):
        spice.read_raw(tmp_path / "text.raw")


def test_signoff_inputs_need_the_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.signoff_inputs()


def test_transistor_count_through_levels():
    text = """.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2
Nn y a vss vss nmos_lvt nfin=2
.ends
.subckt pair a y vdd vss
x1 a b vdd vss inv
x2 b y vdd vss
+ inv
C1 b vss 1f
.ends
.subckt top a y vdd vss
x1 a b vdd vss pair
x2 b y vdd vss inv
.ends
"""
    assert spice.transistor_count(text, "inv") == 2
    assert spice.transistor_count(text, "pair") == 4
    assert spice.transistor_count(text, "top") == 6
    with pytest.raises(spice.SimulationError):
        spice.transistor_count(text.replace("x2 b y vdd vss inv\n.ends\n", "x2 b y vdd vss nand\n.ends\n"), "top")


def test_spiceinit_is_replaced_whole_from_many_threads(tmp_path):
    from concurrent.futures import ThreadPoolExecutor

    expected = f"set num_threads=1\nosdi {spice.OSDI}\n"
    seen = []

    def write_and_read(_):
        spice.write_spiceinit(tmp_path)
        seen.append((tmp_path / ".spiceinit").read_text())

    with ThreadPoolExecutor(8) as pool:
        list(pool.map(write_and_read, range(64)))
    assert set(seen) == {expected}
    assert sorted(path.name for path in tmp_path.iterdir()) == [".spiceinit"]


def test_workers_follow_the_cores_given(monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    assert spice.workers() == 1
    monkeypatch.setenv("OMP_NUM_THREADS", "3")
    assert spice.workers() == min(3, len(__import__("os").sched_getaffinity(0)))
    monkeypatch.delenv("OMP_NUM_THREADS")
    assert spice.workers() == 1


@pytest.mark.parametrize("value", ["0", "-2", "two", ""])
def test_workers_refuse_a_garbled_count(monkeypatch, value):
    monkeypatch.setenv("OMP_NUM_THREADS", value)
    with pytest.raises(spice.SimulationError):
        spice.workers()


def test_deck_devices_expands_includes_and_subcircuits(tmp_path):
    (tmp_path / "cells.sp").write_text(".subckt inv a y vdd vss\nNP y a vdd vdd pmos_lvt l=20n nfin=2\n"
                                       "NN y a vss vss nmos_lvt l=20n nfin=2\n.ends\n"
                                       ".subckt two a y vdd vss\nX1 a m vdd vss inv\nX2 m y vdd vss inv\n.ends\n")
    deck = ("* deck\n.include cells.sp\n.include /nowhere/7nm_TT.pm\nX1 a b vdd 0 two\nX2 b c vdd 0 inv\n"
            "NT c a 0 0 nmos_lvt l=20n nfin=1\nR1 a 0 1k\n.control\nX9 a b vdd 0 two\n.endc\n.end\n")
    assert spice.deck_devices(deck, tmp_path) == 4 + 2 + 1


def test_deck_devices_fails_on_a_missing_include(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.deck_devices(".include cells.sp\nX1 a b inv\n", tmp_path)


def test_total_iterations():
    assert spice.total_iterations("Circuit: x\nTotal iterations = 210844\n") == 210844
    with pytest.raises(spice.SimulationError):
        spice.total_iterations("Circuit: x\n")
    with pytest.raises(spice.SimulationError):
        spice.total_iterations("Total iterations = 5\nTotal iterations = 6\n")
