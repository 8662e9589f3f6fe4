# ------------------------------------------------------------------------------
# test_model_bench.py   figure extraction of the model bench
# ------------------------------------------------------------------------------

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import model

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

VDD = 0.7


def square(time, edges, high_first=False):
    """A 0 to VDD wave with 2 ps ramps that toggles at each edge time."""
    level = np.full(time.shape, VDD if high_first else 0.0)
    state = high_first
    for edge in edges:
        state = not state
        ramp = np.clip((time - edge + 1e-12) / 2e-12, 0, 1)
        level = level + (ramp if state else -ramp) * VDD
    return level


# ------------------------------------------------------------------------------
# DCO
# ------------------------------------------------------------------------------

def test_segment_frequencies_time_each_window():
    edges = np.concatenate([np.arange(0, 2e-9, 1 / 4e9), np.arange(2e-9, 4e-9, 1 / 5e9)])
    found = model.segment_frequencies(edges, [(0.3e-9, 1.9e-9), (2.3e-9, 3.9e-9)])
    assert found == pytest.approx([4e9, 5e9], rel=1e-9)
    with pytest.raises(model.BenchError):
        model.segment_frequencies(edges, [(1.95e-9, 2.05e-9)])


def test_segment_bounds_start_after_the_lead_and_settling():
    bounds = model.segment_bounds(3, 1e-9, lead=2e-9)
    assert bounds[0] == pytest.approx((2e-9 + model.SETTLE, 3e-9))
    assert bounds[2] == pytest.approx((4e-9 + model.SETTLE, 5e-9))


def test_table_codes_take_the_nearest_band_and_the_next():
    # period 100 ps + 5 ps a code at fine code 16
    search = {(c, 16): 1e12 / (100 + 5 * c) for c in (0, 16, 32, 48, 64, 96)}
    codes = model.table_codes(search, fcws=(16,))
    assert codes == [(30, 4), (30, 28), (31, 4), (31, 28)]
    codes = model.table_codes(search, fcws=(14,))
    assert codes[0][0] == round((1e12 / 3.5e9 - 100) / 5)
    # a slow ring reaches 4 GHz between the first two search codes
    slow = {(c, 16): 1e12 / (200 + 5 * c) for c in (0, 16, 32, 48, 64, 96)}
    assert model.table_codes(slow, fcws=(16,))[0] == (10, 4)
    with pytest.raises(model.BenchError):
        model.table_codes({(0, 16): 4e9, (16, 16): 5e9})


# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------

def test_divider_delays_are_taken_from_their_own_clock():
    period = 250e-12
    time = np.arange(0, 20 * period, 0.25e-12)
    rises0 = np.arange(1, 20) * period
    ph0 = square(time, np.sort(np.concatenate([rises0, rises0 + period / 2])))
    ph4 = square(time, np.sort(np.concatenate([rises0 + period / 2, rises0 + period])))
    count = np.arange(1, rises0.size + 1)
    waves = {"ph0": ph0, "ph4": ph4}
    delays = {"st0": 12e-12, "st1": 20e-12, "st2": 30e-12, "sr0": 15e-12, "div_clk": 17e-12}
    for bit, node in enumerate(("st0", "st1", "st2")):
        toggles = rises0[(count % (1 << bit)) == 0] + delays[node]
        waves[node] = square(time, toggles)
    ph4_rises = rises0 + period / 2
    waves["sr0"] = square(time, ph4_rises + delays["sr0"])
    waves["div_clk"] = square(time, ph4_rises[3::4] + delays["div_clk"])
    found = model.divider_delays(time, waves, VDD, period, after=2 * period)
    for key, node in (("div_st0_ps", "st0"), ("div_st1_ps", "st1"), ("div_st2_ps", "st2"),
                      ("div_sr_ps", "sr0"), ("div_clk_ps", "div_clk")):
        assert found[key] == pytest.approx(delays[node] * 1e12, abs=0.05)
    # retimed bits timed from ph0 instead come out half a period late
    swapped = dict(waves, ph4=ph0, ph0=ph4)
    assert model.divider_delays(time, swapped, VDD, period, 2 * period)["div_sr_ps"] > 100
    with pytest.raises(model.BenchError):
        model.divider_delays(time, dict(waves, st2=np.zeros_like(time)), VDD, period, 2 * period)


# ------------------------------------------------------------------------------
# TDC
# ------------------------------------------------------------------------------

def test_threshold_finds_the_flip_in_either_order():
    offsets = np.arange(16.0, 4.0, -0.5)
    high_before = offsets < 10.3
    middle, step = model.threshold(offsets, high_before, True)
    assert middle == pytest.approx(10.25)
    assert step == pytest.approx(0.5)
    assert model.threshold(offsets[::-1], high_before[::-1], True)[0] == pytest.approx(10.25)
    assert model.threshold(offsets, ~high_before, False)[0] == pytest.approx(10.25)
    with pytest.raises(model.BenchError):
        model.threshold(offsets, np.ones_like(high_before), True)
    noisy = high_before.copy()
    noisy[2] = True
    with pytest.raises(model.BenchError):
        model.threshold(offsets, noisy, True)
    with pytest.raises(model.BenchError):
        model.threshold(offsets, high_before, False)


def test_tdc_fit_recovers_a_known_sampling_instant():
    rise, fall, clk_q = 9.0e-12, 11.0e-12, 40e-12
    time = np.arange(0, 14e-9, 0.1e-12)
    refs = 1e-9 + np.arange(13) * 1.0e-9
    offsets = np.linspace(16e-12, 4e-12, refs.size)
    boundaries = refs + offsets
    ph0 = square(time, np.sort(np.concatenate([boundaries, boundaries + 125e-12])))
    ph4 = square(time, np.sort(np.concatenate([boundaries, boundaries + 125e-12])), high_first=True)
    ref = square(time, np.sort(np.concatenate([refs, refs + 250e-12])))
    q0_edges, q4_edges = [], []
    q0_state, q4_state = False, True
    for edge, offset in zip(refs, offsets):
        if (offset < rise) != q0_state:
            q0_state = not q0_state
            q0_edges.append(edge + clk_q)
        if (offset > fall) != q4_state:
            q4_state = not q4_state
            q4_edges.append(edge + clk_q)
    q8 = square(time, refs + clk_q)
    waves = {"ref": ref, "ph0": ph0, "ph4": ph4, "q0": square(time, q0_edges),
             "q4": square(time, q4_edges, high_first=True), "q8": q8}
    found = model.tdc_fit(time, waves, VDD, 250e-12)
    assert found["rise"] == pytest.approx(9.0, abs=0.6)
    assert found["fall"] == pytest.approx(11.0, abs=0.6)
    assert found["clk_q"] == pytest.approx(40.0, abs=1.0)
    assert found["slowest"] == pytest.approx(40.0, abs=1.0)
    keys = model.tdc_keys(found)
    assert keys["tdc_offset_ps_3"] == pytest.approx((found["rise"] + found["fall"]) / 2)
    with pytest.raises(model.BenchError):
        model.tdc_fit(time, dict(waves, q0=np.zeros_like(time)), VDD, 250e-12)
    with pytest.raises(model.BenchError):
        model.tdc_fit(time, dict(waves, q8=np.zeros_like(time)), VDD, 250e-12)


# ------------------------------------------------------------------------------
# Logic runs
# ------------------------------------------------------------------------------

def pm_log(fcw, tones_hz, gain, phase_deg, amplitude=0.3, cycles=600):
    lines = ["LOCK 1200000.0"]
    for tone, hz in enumerate(tones_hz):
        for index in range(cycles):
            angle = 2 * np.pi * hz * index / model.FREF
            into = amplitude * math.sin(angle)
            out = gain[tone] * amplitude * math.sin(angle + math.radians(phase_deg[tone]))
            lines.append(f"PM {tone} {index} {8 * fcw * index + 5.25 + out - into:.6f} {into:.6f}")
    lines.append("DONE untimed=0 mixed=0 aperture=0 loss=0")
    return "\n".join(lines)


def test_tone_response_and_bandwidth_known_answer():
    tones = [1e6, 2e6, 4e6, 8e6]
    gain = [1.2, 1.0, 0.5, 0.25]
    text = pm_log(16, tones, gain, [-10, -40, -90, -120])
    response = model.tone_response(text, 16, tones)
    assert np.abs(response) == pytest.approx(gain, rel=1e-3)
    assert np.degrees(np.angle(response[2])) == pytest.approx(-90, abs=0.5)
    bandwidth, peaking = model.bandwidth_peaking(tones, response)
    assert 2e6 < bandwidth < 4e6
    assert peaking == pytest.approx(20 * math.log10(1.2), abs=0.01)
    with pytest.raises(model.BenchError):
        model.tone_response(text, 15, tones)
    with pytest.raises(model.BenchError):
        model.tone_response(text.replace("PM 3 5 ", "PM 3 5 x "), 16, tones)
    with pytest.raises(model.BenchError):
        model.tone_response(text, 16, tones + [16e6])


def test_bandwidth_needs_a_crossing_inside_the_tones():
    tones = [1e6, 2e6, 4e6]
    with pytest.raises(model.BenchError):
        model.bandwidth_peaking(tones, np.array([1.0, 0.9, 0.8]))
    with pytest.raises(model.BenchError):
        model.bandwidth_peaking(tones, np.array([0.5, 0.4, 0.3]))
    bandwidth, _ = model.bandwidth_peaking(tones, np.array([1.0, 1 / np.sqrt(2) * 1.0001, 0.5]))
    assert bandwidth == pytest.approx(2e6, rel=0.01)


def test_lock_time_parse():
    assert model.lock_time_us("LOCK 1310400.0\nDONE x") == pytest.approx(1.3104)
    model.check_locked_fcw("LOCK 1310400.0\nFCW 14\nDONE x", 14, "cold_fcw14")
    model.check_locked_fcw("NOLOCK\nDONE x", 14, "cold_fcw14")
    for text in ("LOCK 1310400.0\nFCW 16\nDONE x", "LOCK 1310400.0\nDONE x", "LOCK 1310400.0\nFCW x\nDONE x"):
        with pytest.raises(model.BenchError):
            model.check_locked_fcw(text, 14, "cold_fcw14")
    assert model.lock_time_us("NOLOCK\nDONE x") is None
    with pytest.raises(model.BenchError):
        model.lock_time_us("DONE x")


# ------------------------------------------------------------------------------
# Deck filling
# ------------------------------------------------------------------------------

def test_fill_sets_includes_and_params(tmp_path):
    text = model.fill(model.DIV_DECK, "/h.sp", "/n.sp", "kfc_div8", {"freq": "3.5g"})
    assert ".include /h.sp" in text and ".include /n.sp" in text
    assert ".param freq   = 3.5g" in text
    with pytest.raises(model.BenchError):
        model.fill(model.DIV_DECK, "/h.sp", "/n.sp", "kfc_dco", {})
    with pytest.raises(model.BenchError):
        model.fill(model.DIV_DECK, "/h.sp", "/n.sp", "kfc_div8", {"nosuch": 1})
    codes = {f"code{k}": 40 for k in range(1, 11)}
    text = model.fill(model.DCO_DECK, "/h.sp", "/n.sp", "kfc_dco", codes)
    assert text.count("= 40") == 10


def test_calibrated_gains_decode_the_registers():
    # GAIN 8357: alpha 5 * 2^-4, rho 1 * 2^-8; LOCKCFG 2561: weight shift 2
    gains = model.calibrated_gains("LOCK 1.0\nGAIN 8357 LOCKCFG 2561\n")
    assert gains == {"alpha_mant": 5, "alpha_shift": 4, "rho_mant": 1, "rho_shift": 8, "lock_shift": 2}
    with pytest.raises(model.BenchError):
        model.calibrated_gains("LOCK 1.0\nGAIN x LOCKCFG 2561\n")
    with pytest.raises(model.BenchError):
        model.calibrated_gains("LOCK 1.0\n")


# ------------------------------------------------------------------------------
# Forced KFINE counts
# ------------------------------------------------------------------------------

def forced_log(kfine, changes=()):
    lines = ["LOCK 1700000.0", "GAIN 13209 LOCKCFG 1537", f"KFINE {kfine}"]
    return "\n".join([f"MISCOUNT {before} {after}" for before, after in changes] + lines + ["DONE x"])


def test_kfine_and_count_changes_are_read():
    assert model.calibrated_kfine(forced_log(171)) == (171, [])
    assert model.calibrated_kfine(forced_log(173, [(3999, 3997)])) == (173, [(3999, 3997)])
    with pytest.raises(model.BenchError):
        model.calibrated_kfine("LOCK 1.0\nDONE x")
    with pytest.raises(model.BenchError):
        model.calibrated_kfine(forced_log(171) + "\nKFINE 171")
    with pytest.raises(model.BenchError):
        model.calibrated_kfine(forced_log(171).replace("LOCK", "MISCOUNT 3999\nLOCK"))


def test_forced_count_must_move_kfine_by_the_offset():
    assert model.check_forced(forced_log(171), 0, None) == 171
    assert model.check_forced(forced_log(173, [(3999, 3997)]), 2, 171) == 173
    assert model.check_forced(forced_log(169, [(3999, 4001)]), -2, 171) == 169
    assert model.check_forced(forced_log(0, [(10, 12)]), -2, 1) == 0
    bad = [
        (forced_log(171, [(3999, 3997)]), 0, None),      # a nominal run with a change
        (forced_log(173), 2, 171),                       # no change made
        (forced_log(169, [(3999, 4001)]), 2, 171),       # the wrong sign
        (forced_log(175, [(3999, 3997)]), 2, 171),       # KFINE off the nominal
        (forced_log(173, [(3999, 3997), (3999, 3998)]), 2, 171),
    ]
    for text, offset, nominal in bad:
        with pytest.raises(model.BenchError):
            model.check_forced(text, offset, nominal)


def test_figures_fold_nominal_and_forced_runs():
    def run(offset, bandwidth_mhz, peaking):
        return {"fcw": 16, "amplitude": 0.3, "offset": offset, "seed": 1, "kfine": 171 + offset,
                "gains": {"alpha_mant": 1, "alpha_shift": 3, "rho_mant": 7, "rho_shift": 12},
                "bandwidth": bandwidth_mhz * 1e6, "peaking": peaking}
    results = [run(0, 3.2, 1.1), run(0, 3.6, 1.4), run(2, 2.9, 0.9), run(-2, 3.9, 1.8)]
    figures = model.modulation_figures(results)
    assert figures["model.bw_nominal_min_mhz"] == pytest.approx(3.2)
    assert figures["model.bw_nominal_max_mhz"] == pytest.approx(3.6)
    assert figures["model.peaking_nominal_db"] == pytest.approx(1.4)
    assert figures["model.bw_forced_min_mhz"] == pytest.approx(2.9)
    assert figures["model.bw_forced_max_mhz"] == pytest.approx(3.9)
    assert figures["model.peaking_forced_db"] == pytest.approx(1.8)
    assert figures["model.bw_min_mhz"] == pytest.approx(2.9)
    assert figures["model.bw_max_mhz"] == pytest.approx(3.9)
    assert figures["model.peaking_db"] == pytest.approx(1.8)
    table = model.modulation_table(results).splitlines()
    assert len(table) == 5 and "0.125000" in table[1]
    with pytest.raises(model.BenchError):
        model.modulation_figures(results[:2])
    assert model.modulation_name(16, 0.3, 0) == "pm_fcw16_0.3"
    assert model.modulation_name(16, 3.0, -2) == "pm_fcw16_3_kfine-2"
    assert model.modulation_name(16, 0.6, 0, 3) == "pm_fcw16_0.6_seed3"


def test_jitter_is_the_worst_over_fcw():
    assert model.worst_jitter({14: 1.3, 16: 2.2, 18: 1.9}) == (16.0, 2.2)
    assert model.worst_jitter({18: 2.2, 16: 1.3, 14: 1.9}) == (18.0, 2.2)
    for bad in ({}, {14: float("nan"), 16: 1.0}):
        with pytest.raises(model.BenchError):
            model.worst_jitter(bad)


def test_corners_without_a_noise_run_take_the_slow_estimate(tmp_path):
    noise, source = model.dco_phase_noise("/none.sp", "/none.sp", tmp_path, "tt")
    assert noise == model.NOISE_SLOW
    assert "slow" in source and "not measured at tt" in source
    assert not any(tmp_path.iterdir())


# ------------------------------------------------------------------------------
# DCO model phase noise
# ------------------------------------------------------------------------------

NOISE_TB = """
module noise_tb;
  logic [7:0]  ph;
  logic [6:0]  coarse = 7'd9;
  logic [31:0] fine   = 32'h3fff;
  int          samples;

  kfc_dco_model dco (.coarse (coarse), .fine (fine), .ph (ph));

  initial begin
    if (!$value$plusargs("samples=%d", samples))
      samples = 16;
    #1000;
    for (int k = 0; k < samples; k++) begin
      #4000;
      $display("P %.9f", dco.phase_at($realtime));
    end
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def noise_tb(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    folder = tmp_path_factory.mktemp("dco_noise_tb")
    (folder / "noise_tb.sv").write_text(NOISE_TB)
    sources = [ROOT / "model" / "kfc_fit.sv", ROOT / "model" / "kfc_dco_model.sv", folder / "noise_tb.sv"]
    done = subprocess.run(["verilator", "--binary", "--timing", "-j", "1", "--timescale", "1ps/1fs",
                           "--top-module", "noise_tb", "--Mdir", str(folder / "obj"), "-o", "noise_tb",
                           *map(str, sources)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    assert done.returncode == 0, done.stdout.decode(errors="replace")[-2000:]
    return folder / "obj" / "noise_tb"


def dco_phases(binary, fit_path, samples, seed=1):
    done = subprocess.run([str(binary), f"+fit={fit_path}", f"+samples={samples}", f"+dco_noise_seed={seed}"],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=300)
    text = done.stdout.decode(errors="replace")
    assert done.returncode == 0, text[-2000:]
    phases = np.array([float(line.split()[1]) for line in text.splitlines() if line.startswith("P ")])
    assert phases.size == samples
    return phases


def test_dco_model_walks_as_white_fm(noise_tb, tmp_path):
    values = fit.read_fit(ROOT / "tests" / "cases" / "fit_slow.txt")
    slot_ps = fit.period_ps(values, 9, 14) / 8
    level = -80.0
    values[fit.NOISE_KEY] = level
    fit.write_fit(tmp_path / "noisy.txt", values, ["slow example with DCO noise"])

    # edge-time variance c t with c = L(1 MHz) (1 MHz / 4 GHz)^2, in slots^2
    walk_ps = 10 ** (level / 10) * (1e6 / 4e9) ** 2 * 1e12
    phases = dco_phases(noise_tb, tmp_path / "noisy.txt", 8001)
    for span in (1, 8):
        steps = np.diff(phases[::span])
        expected = walk_ps * 4000 * span / slot_ps ** 2
        assert np.mean(steps) == pytest.approx(4000 * span / slot_ps, rel=1e-3)
        assert np.var(steps) == pytest.approx(expected, rel=0.15)

    # the same seed repeats, another one differs
    again = dco_phases(noise_tb, tmp_path / "noisy.txt", 200)
    assert np.array_equal(again, phases[:200])
    other = dco_phases(noise_tb, tmp_path / "noisy.txt", 200, seed=7)
    assert not np.allclose(other, phases[:200], atol=1e-6)


def test_dco_model_without_the_key_is_noiseless(noise_tb):
    values = fit.read_fit(ROOT / "tests" / "cases" / "fit_slow.txt")
    phases = dco_phases(noise_tb, ROOT / "tests" / "cases" / "fit_slow.txt", 400)
    steps = np.diff(phases)
    assert np.ptp(steps) < 1e-6
    assert steps[0] == pytest.approx(4000 / (fit.period_ps(values, 9, 14) / 8), rel=1e-9)


def test_stage_clock_counts_child_processes():
    clock = model.StageClock()
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    clock.mark("child")
    clock.mark("nothing")
    clock.mark("child")
    assert list(clock.stages) == ["child", "nothing"]
    assert clock.stages["child"] > 0.02
    assert clock.stages["nothing"] < 0.01
    assert clock.total() >= sum(clock.stages.values())
    assert clock.table().splitlines()[1].startswith("child")
