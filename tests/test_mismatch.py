# ------------------------------------------------------------------------------
# test_mismatch.py   seeded threshold offsets in block netlists
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import mismatch  # noqa: E402

NETLIST = """\
.subckt pair vdd vss in out
NMN1 out in vss vss nmos_lvt l=20n nfin=2   $ input device
NMP1 out in vdd vdd pmos_lvt l=20n nfin=2
R1 out vss 1k
.ends pair
.subckt other a b
NMN1 a b b b nmos_lvt l=20n nfin=1
.ends other
NTOP a b 0 0 nmos_lvt l=20n nfin=1
"""

HEADER = "* tt\n.include models.pm\n.option seed=1 \n.temp 25\n"


def test_every_device_of_named_subckt_gets_one_draw():
    text, counts = mismatch.with_mismatch(NETLIST, ["pair"])
    assert counts == {"pair": 2}
    lines = text.splitlines()
    assert lines[1].startswith("NMN1 out in vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,0.015,1)}")
    assert lines[1].endswith("$ input device")
    assert "delvtrand" in lines[2]
    assert "delvtrand" not in lines[3]
    # other subcircuits and top-level devices keep their thresholds
    assert "delvtrand" not in lines[6]
    assert "delvtrand" not in lines[8]


def test_wrapper_without_devices_is_counted():
    wrapped = NETLIST + ".subckt wrapper a b\nX1 a b other\n.ends wrapper\n"
    _, counts = mismatch.with_mismatch(wrapped, ["pair", "wrapper"])
    assert counts == {"pair": 2, "wrapper": 0}


def test_sigma_is_written_as_given():
    text, _ = mismatch.with_mismatch(NETLIST, ["pair"], sigma=0.03)
    assert "agauss(0,0.03,1)" in text
    assert "0.015" not in text


def test_missing_or_empty_subckt_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.with_mismatch(NETLIST, ["pair", "absent"])
    with pytest.raises(mismatch.MismatchError):
        mismatch.with_mismatch(".subckt hollow a\nR1 a 0 1k\n.ends\n", ["hollow"])
    with pytest.raises(mismatch.MismatchError):
        mismatch.with_mismatch(NETLIST, [])


def test_device_with_offset_or_continuation_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.with_mismatch(NETLIST.replace("nfin=2   $", "nfin=2 delvtrand=0.01 $"), ["pair"])
    folded = NETLIST.replace("NMP1 out in vdd vdd pmos_lvt l=20n nfin=2",
                             "NMP1 out in vdd vdd pmos_lvt\n+ l=20n nfin=2")
    with pytest.raises(mismatch.MismatchError):
        mismatch.with_mismatch(folded, ["pair"])


def test_header_seed_is_replaced():
    text = mismatch.seeded_header(HEADER, 7)
    assert text.splitlines()[0] == ".option seed=7"
    assert len(re.findall(r"\.option seed", text)) == 1
    assert ".temp 25" in text
    with pytest.raises(mismatch.MismatchError):
        mismatch.seeded_header(HEADER, 0)
    with pytest.raises(mismatch.MismatchError):
        mismatch.seeded_header("", 3)


DECK = """\
* mismatch draw check
{header}
.subckt cell d g
NMN1 d g 0 0 nmos_lvt l=20n nfin=2
.ends cell
{instances}
VG g 0 0.1
.op
.control
run
{prints}
.endc
.end
"""


def drain_currents(folder, seed, count=40, sigma=mismatch.SIGMA_V):
    header = mismatch.seeded_header(
        "* tt\n.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm\n.option seed=1\n.temp 25\n", seed)
    instances = "\n".join(f"VD{k} d{k} 0 0.7\nX{k} d{k} g cell" for k in range(count))
    prints = "\n".join(f"print i(vd{k})" for k in range(count))
    deck = DECK.format(header=header, instances=instances, prints=prints)
    deck, _ = mismatch.with_mismatch(deck, ["cell"], sigma=sigma)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nosdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n")
    (folder / "deck.sp").write_text(deck)
    log = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=120).stdout
    values = [float(v) for v in re.findall(r"i\(vd\d+\)\s*=\s*(\S+)", log)]
    assert len(values) == count, log[-2000:]
    return values


def test_draws_differ_by_instance_and_follow_the_seed(tmp_path):
    first = drain_currents(tmp_path / "first", 3)
    again = drain_currents(tmp_path / "again", 3)
    other = drain_currents(tmp_path / "other", 4)
    assert len(set(round(v, 15) for v in first)) == len(first)
    assert first == again
    assert first != other


def test_offset_spread_scales_with_sigma(tmp_path):
    # below threshold ln(I) moves by dVt/(n kT/q), so the spread of ln(I)
    # over the instances gives sigma back within the slope's uncertainty
    full = np.log(np.abs(drain_currents(tmp_path / "full", 5)))
    half = np.log(np.abs(drain_currents(tmp_path / "half", 5, sigma=0.0075)))
    assert np.std(full) / np.std(half) == pytest.approx(2.0, rel=0.05)
    slope = 1.3 * 0.02569
    assert 0.6 * 0.015 / slope < np.std(full) < 1.4 * 0.015 / slope
