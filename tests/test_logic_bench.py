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


# ------------------------------------------------------------------------------
# First and later crossings
# ------------------------------------------------------------------------------

RAMP = ("PASS temperature ramp: lock after 1404 ns, 6 hops (band, excursion in steps: "
        "14>13:1.8 13>12:9.9 12>11:1.8 11>12:1.3 12>13:2.6 13>14:0.4), 0 lock drops")


def test_crossings_split_first_from_later():
    assert logic.crossings("14>13:1.8 13>12:9.9 12>11:1.8 11>12:1.3 12>13:2.6 13>14:0.4") == (9.9, 2.6)


def test_crossings_in_both_orders():
    assert logic.crossings("40>41:0.7 41>42:4.0 42>41:1.5 41>40:3.0") == (4.0, 3.0)
    assert logic.crossings("40>41:4.0 41>42:0.7 42>41:3.0 41>40:1.5") == (4.0, 3.0)
    assert logic.crossings("40>41:0.5 41>40:6.0") == (0.5, 6.0)


def test_transition_is_the_lower_band_either_way():
    assert logic.crossings("20>21:1.0 22>21:5.0") == (5.0, None)
    assert logic.crossings("21>20:1.0 20>21:5.0") == (1.0, 5.0)


@pytest.mark.parametrize("hop_list", ["", "14>13:x", "14>12:1.0", "14-13:1.0", "14>13:1.0 13>13:0.2", "14>13:-1.0"])
def test_garbled_hop_list_fails(hop_list):
    with pytest.raises(logic.BenchError):
        logic.crossings(hop_list)


def test_crossing_figures_from_the_ramp_verdict():
    results = [("cases", [(True, "lock", "lock after 1296 ns")], None), ("ramp", [(True, "ramp", RAMP[5:])], 9.89)]
    assert logic.crossing_figures(results, 9.89) == (9.9, 2.6)


def test_crossing_figures_without_a_ramp():
    assert logic.crossing_figures([("cases", [(True, "lock", "lock after 1296 ns")], None)], None) is None


@pytest.mark.parametrize("excursion", [4.95, 19.8])
def test_crossing_figures_must_match_the_worst(excursion):
    results = [("ramp", [(True, "ramp", RAMP[5:])], excursion)]
    with pytest.raises(logic.BenchError):
        logic.crossing_figures(results, excursion)


def test_crossing_figures_need_one_list():
    verdict = (True, "ramp", RAMP[5:])
    with pytest.raises(logic.BenchError):
        logic.crossing_figures([("ramp", [verdict, verdict], 9.89)], 9.89)
    with pytest.raises(logic.BenchError):
        logic.crossing_figures([("ramp", [(True, "ramp", "lock after 1404 ns")], 9.89)], 9.89)
