# ------------------------------------------------------------------------------
# test_logic_bench.py   output parsing and planning of the logic bench
# ------------------------------------------------------------------------------

import pytest

import logic

GOOD = """\
PASS lock, FCW 16: lock after 1296 ns, phase spread 0.74 steps over 256 cycles
PASS lock, FCW 16, FIFO read age: 575 reads, age 3935 to 8241 ps, 0 early, 0 late
FAIL temperature ramp: lock after 1400 ns, 7 hops, 1 lock drops
hop_excursion_steps = 10.77
2 passed, 1 failed
- tb/kfc_logic_tb.sv:282: Verilog $finish
"""


def test_good_output_is_read():
    verdicts, excursion = logic.parse_run(GOOD, "run")
    assert [ok for ok, _, _ in verdicts] == [True, True, False]
    assert verdicts[2][1] == "temperature ramp"
    assert excursion == pytest.approx(10.77)


def test_output_without_excursion():
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith("hop"))
    assert logic.parse_run(text, "run")[1] is None


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("2 passed, 1 failed\n", ""),
    GOOD + "2 passed, 1 failed\n",
    GOOD.replace("2 passed, 1 failed", "3 passed, 1 failed"),
    GOOD.replace("2 passed, 1 failed", "1 passed, 2 failed"),
    GOOD.replace("hop_excursion_steps = 10.77", "hop_excursion_steps = ten"),
    GOOD + "hop_excursion_steps = 2.0\n",
    GOOD + "%Error: tb/kfc_logic_tb.sv:12: something\n",
    "[0] %Fatal: kfc_dco_model.sv:26: no key dco_t0_ps\n" + GOOD,
    "0 passed, 0 failed\n",
])
def test_broken_output_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_run(text, "run")


def test_summary_adds_runs_in_either_order():
    first = ("a", [(True, "x", ""), (False, "y", ""), (True, "z", "")], None)
    second = ("b", [(False, "u", ""), (True, "v", "")], 3.5)
    for results in ([first, second], [second, first]):
        figures = logic.summarise(results)
        assert figures == {"failures": 2, "cases": 5, "hop_excursion_steps": 3.5}


def test_summary_rejects_two_excursions():
    run = ("a", [(True, "x", "")], 1.0)
    with pytest.raises(logic.BenchError):
        logic.summarise([run, run])


def test_plan_needs_every_fit(tmp_path):
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    (tmp_path / "tests" / "cases" / "fit_tt.txt").write_text("# tt\n")
    binaries = {"corner": tmp_path / "corner", "ramp": tmp_path / "ramp"}
    runs = logic.plan(tmp_path, binaries, ("tt",))
    assert [label for _, _, label in runs] == ["corner_tt", "ramp_tt"]
    with pytest.raises(logic.BenchError):
        logic.plan(tmp_path, binaries, ("tt", "slow"))


def test_builds_need_their_sources(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.builds(tmp_path)
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "kfc_top.sv").write_text("module kfc_top; endmodule\n")
    with pytest.raises(logic.BenchError):
        logic.builds(tmp_path)
