# ------------------------------------------------------------------------------
# test_loop_runs.py   settling, REF-state and agreement figures
# ------------------------------------------------------------------------------

import sys
import types
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import loop  # noqa: E402
import loop_metrics as metrics  # noqa: E402
import waveform  # noqa: E402

VDD = 0.7
RING = 4.0e9
SAMPLE = 1e-12

# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------


def ring_run(error_steps, delay=8e-12, ref_first=7e-9, fcw=16, move_edge=None, decoder_shift=0):
    """Waveforms and log of a loop whose phase error (steps, DCO late) is known at each edge.

    The ring runs at RING between reference edges and takes up each cycle's
    change of error evenly over the cycle before the next edge. The logic's
    lines follow benches/loop.sp: two edges leaving reset, then two edges of lag
    for PHV and PHR and three for e and the tuning word.
    From move_edge on the reference edges come one step late, and the decoder
    reads decoder_shift steps more than the ring's phase.
    """
    error_steps = np.asarray(error_steps, dtype=float)
    cycles = error_steps.size
    count = loop.SYNC_EDGES + cycles + loop.REPORT_LAG + 1
    edges = ref_first + loop.TREF * np.arange(count)
    if move_edge is not None:
        edges[move_edge:] += 1 / (8 * RING)
    sample = edges + delay
    # DCO phase in steps at each sampling instant, the target being 8 * fcw a cycle
    target = 1000.0 + 8 * fcw * np.arange(count)
    steps = np.concatenate([np.full(loop.SYNC_EDGES, error_steps[0]), error_steps,
                            np.full(count - loop.SYNC_EDGES - cycles, error_steps[-1])])
    phase_at = target - steps
    time = np.arange(0.0, edges[-1] + 0.3e-9, SAMPLE)
    knots = np.concatenate([[0.0], sample, [time[-1]]])
    values = np.concatenate([[phase_at[0] - 8 * RING * sample[0]], phase_at,
                             [phase_at[-1] + 8 * RING * (time[-1] - sample[-1])]])
    # linear between sampling instants, plus the ring's own 4 GHz
    ramp = 8 * RING * time
    correction = np.interp(time, knots, values - 8 * RING * knots)
    phase = ramp + correction
    data = {"time": time}
    for k in range(8):
        data[f"v(ph{k})"] = VDD / 2 + VDD / 2 * np.sin(2 * np.pi * (phase / 8 - k / 8))
    ref = np.zeros_like(time)
    for edge in edges:
        ref[(time >= edge) & (time < edge + loop.TREF / 2)] = VDD
    data["v(ref)"] = ref
    lines = []
    for n in range(1, count + 1):
        k = n - 1 - loop.SYNC_EDGES
        decoded = []
        for lag in (loop.PHASE_LAG, loop.REPORT_LAG):
            index = min(max(k - lag, 0), cycles - 1) + loop.SYNC_EDGES
            decoded.append((int(np.floor(phase_at[index] + 2e-9)) + decoder_shift, int(target[index])))
        (phv, phr), (earlier_phv, earlier_phr) = decoded
        e = int(np.clip(2 * (earlier_phr - earlier_phv) - 1, -128, 127))
        lines.append(f"KFC n={n} k={k if k >= 0 else -1} phv={phv % 65536} phr={phr % 65536} "
                     f"e={e} tw={int(21.5 * 4096)} code=21")
    return "\n".join(lines) + "\n", data


def trace_of(errors, **options):
    log, data = ring_run(errors, **options)
    # the square-edged ref of the synthetic run crosses mid-rail half a sample late
    return loop.trace(log, data, VDD, len(errors), loop.SETTLE_PHASES, 8e-12 - SAMPLE / 2)


def test_trace_recovers_the_phase_error():
    errors = np.array([1.25, 1.1, 0.8, 0.45, 0.2, -0.1, 0.05, -0.02])
    run = trace_of(errors)
    assert run["error_steps"] == pytest.approx(errors, abs=0.05)
    assert list(run["errors"][:3]) == [3.0, 3.0, 1.0]


def test_settling_run_settles_at_a_known_cycle():
    errors = np.array([1.25, 1.2, 1.05, 0.9, 0.6, 0.35, 0.2, -0.1, 0.1, -0.05, 0.08, -0.1])
    figures = loop.settle_figures(trace_of(errors))
    assert figures["settle_cycles"] == 3
    assert figures["settle_quarter_cycles"] == 6
    assert figures["settle_first_error"] == 3
    assert figures["settle_start_deg"] == pytest.approx(56.25, abs=1.0)


def test_settling_run_needs_both_signs_and_a_planned_start():
    one_sided = np.array([1.25, 1.0, 0.8, 0.6, 0.4, 0.3, 0.2, 0.2, 0.2, 0.2])
    figures = loop.settle_figures(trace_of(one_sided))
    assert figures["settle_cycles"] == one_sided.size + 1
    late_start = np.array([0.6, 0.4, 0.2, -0.1, 0.1, -0.1, 0.1, -0.1])
    assert loop.settle_figures(trace_of(late_start))["settle_cycles"] == late_start.size + 1


def test_trace_frequency_ignores_a_reference_move():
    # a ring at exactly 4 GHz, sampled by edges that move one step later from cycle 5
    cycles, delay = 10, 8e-12
    count = loop.SYNC_EDGES + cycles + loop.REPORT_LAG + 1
    edges = loop.moved_edges(7e-9, count, loop.SYNC_EDGES + 5, 1 / (8 * RING))
    time = np.arange(0.0, edges[-1] + 0.3e-9, SAMPLE)
    phase = 8 * RING * time + 0.4
    data = {"time": time, "v(ref)": np.zeros_like(time)}
    for k in range(8):
        data[f"v(ph{k})"] = VDD / 2 + VDD / 2 * np.sin(2 * np.pi * (phase / 8 - k / 8))
    for edge in edges:
        data["v(ref)"][(time >= edge) & (time < edge + loop.TREF / 2)] = VDD
    sampled = 8 * RING * (edges + delay) + 0.4
    lines = []
    for n in range(1, count + 1):
        k = n - 1 - loop.SYNC_EDGES
        pairs = []
        for lag in (loop.PHASE_LAG, loop.REPORT_LAG):
            index = min(max(k - lag, 0), cycles - 1) + loop.SYNC_EDGES
            pairs.append((int(np.floor(sampled[index])),
                          int(np.floor(sampled[loop.SYNC_EDGES])) + 128 * (index - loop.SYNC_EDGES)))
        (phv, phr), (earlier_phv, earlier_phr) = pairs
        lines.append(f"KFC n={n} k={k if k >= 0 else -1} phv={phv} phr={phr} "
                     f"e={2 * (earlier_phr - earlier_phv) - 1} tw=88000 code=21")
    run = loop.trace("\n".join(lines) + "\n", data, VDD, cycles, loop.SETTLE_PHASES, delay - SAMPLE / 2)
    assert run["frequency"] == pytest.approx(np.full(cycles, RING), rel=2e-6)
    assert run["error_steps"][5] - run["error_steps"][4] == pytest.approx(-1.0, abs=0.04)


def test_sample_rows_pair_each_phase_with_its_own_error():
    lines = "".join(f"KFC n={k + 3} k={k} phv={100 + k} phr={200 + k} e={k * 10} tw={4096 + k} code=21\n"
                    for k in range(12))
    rows = loop.sample_rows(metrics.parse_log(lines), 6)
    assert [row["phv"] for row in rows] == [100 + c + loop.PHASE_LAG for c in range(6)]
    assert [row["e"] for row in rows] == [(c + loop.REPORT_LAG) * 10 for c in range(6)]
    assert [row["tw"] for row in rows] == [4096 + c + loop.REPORT_LAG for c in range(6)]
    with pytest.raises(loop.BenchError):
        loop.sample_rows(metrics.parse_log(lines), 10)
    shuffled = metrics.parse_log(lines)
    shuffled[4], shuffled[5] = shuffled[5], shuffled[4]
    with pytest.raises(loop.BenchError):
        loop.sample_rows(shuffled, 6)


def test_trace_refuses_a_garbled_or_short_log():
    errors = np.array([1.25, 1.0, 0.7, 0.4, 0.1, -0.1])
    log, data = ring_run(errors)
    with pytest.raises(metrics.MetricsError):
        loop.trace(log.replace("phv=", "phv=x", 1), data, VDD, errors.size, loop.SETTLE_PHASES, 8e-12)
    with pytest.raises(metrics.MetricsError):
        loop.trace("", data, VDD, errors.size, loop.SETTLE_PHASES, 8e-12)
    short = "\n".join(log.splitlines()[:-3]) + "\n"
    with pytest.raises(loop.BenchError):
        loop.trace(short, data, VDD, errors.size, loop.SETTLE_PHASES, 8e-12)


def test_trace_reads_the_applied_code_and_needs_every_bank_input():
    errors = np.array([1.25, 1.0, 0.7, 0.4, 0.1, -0.1])
    log, data = ring_run(errors)
    # 22 cells switched in, one more in the second half of every reference cycle
    late = (data["time"] % loop.TREF) >= loop.TREF / 2
    for cell in range(32):
        data[f"v(f{cell})"] = np.full(data["time"].size, VDD if cell < 22 else 0.0)
    data["v(f22)"] = np.where(late, VDD, 0.0)
    run = loop.trace(log, data, VDD, errors.size, loop.SETTLE_PHASES, 8e-12 - SAMPLE / 2, bank=True)
    assert run["code"] == pytest.approx(np.full(errors.size, 22.5), abs=0.01)
    del data["v(f31)"]
    with pytest.raises(loop.BenchError):
        loop.trace(log, data, VDD, errors.size, loop.SETTLE_PHASES, 8e-12 - SAMPLE / 2, bank=True)

# ------------------------------------------------------------------------------
# REF-state load
# ------------------------------------------------------------------------------


def split_halves(ppm, high_first=True, count=40, codes=None, kfine=4e6):
    durations = np.full(count, loop.TREF / 2)
    high = (np.arange(count) % 2 == 0) == high_first
    frequency = RING * (1 + ppm * 1e-6 * high)
    if codes is not None:
        frequency = frequency - kfine * (codes - codes.mean())
    return durations, frequency * durations, high


def test_ref_split_reads_a_known_ppm_in_both_orders():
    for high_first in (True, False):
        durations, advances, high = split_halves(50, high_first)
        assert metrics.ref_state_split_ppm(durations, advances, high) == pytest.approx(50, abs=0.01)
        durations, advances, high = split_halves(-120, high_first)
        assert metrics.ref_state_split_ppm(durations, advances, high) == pytest.approx(-120, abs=0.01)


def test_ref_split_takes_the_fine_code_out():
    rng = np.random.default_rng(7)
    codes = 21 + rng.integers(-3, 5, 40).astype(float)
    durations, advances, high = split_halves(40, codes=codes)
    found = metrics.ref_state_split_ppm(durations, advances, high, codes, 4e6)
    assert found == pytest.approx(40, abs=0.01)
    # without the code the MASH pattern swamps the load
    assert abs(metrics.ref_state_split_ppm(durations, advances, high) - 40) > 20


def test_ref_split_refuses_bad_input():
    durations, advances, high = split_halves(50)
    with pytest.raises(metrics.MetricsError):
        metrics.ref_state_split_ppm(durations, advances, np.ones_like(high))
    with pytest.raises(metrics.MetricsError):
        metrics.ref_state_split_ppm(durations[:-1], advances, high)
    with pytest.raises(metrics.MetricsError):
        metrics.ref_state_split_ppm(durations, advances, high, codes=np.full(high.size, 21.0))


# ------------------------------------------------------------------------------
# TDC threshold sweep
# ------------------------------------------------------------------------------


def test_thermometer_slot_and_bubble():
    for slot in range(8):
        bits = [1 if (slot - k) % 8 < 4 else 0 for k in range(8)]
        assert metrics.thermometer_slot(bits) == (slot, False)
    assert metrics.thermometer_slot([1, 1, 0, 1, 0, 0, 0, 1])[1]
    with pytest.raises(metrics.MetricsError):
        metrics.thermometer_slot([1, 0, 2, 0, 0, 0, 0, 0])


def test_edge_threshold_recovers_a_known_delay_in_both_orders():
    positions = np.arange(-4.0, 4.01, 0.5) * 1e-12 - 8e-12
    slots = np.where(positions + 8.2e-12 > 0, 3, 2)
    for order in (slice(None), slice(None, None, -1)):
        threshold, resolution = metrics.edge_threshold(positions[order], slots[order], 3)
        assert threshold == pytest.approx(8.25e-12, abs=1e-15)
        assert resolution == pytest.approx(0.5e-12)
    # the slot before 0 is 7
    threshold, _ = metrics.edge_threshold(positions, np.where(slots == 3, 0, 7), 0)
    assert threshold == pytest.approx(8.25e-12, abs=1e-15)


def test_edge_threshold_refuses_a_sweep_that_misses_or_is_out_of_order():
    positions = np.arange(-4.0, 4.01, 0.5) * 1e-12
    with pytest.raises(metrics.MetricsError):
        metrics.edge_threshold(positions, np.full(positions.size, 3), 3)
    mixed = np.where(positions > 0, 3, 2)
    mixed[2] = 3
    with pytest.raises(metrics.MetricsError):
        metrics.edge_threshold(positions, mixed, 3)
    with pytest.raises(metrics.MetricsError):
        metrics.edge_threshold(positions, np.where(positions > 0, 3, 5), 3)

# ------------------------------------------------------------------------------
# Agreement with the step twin
# ------------------------------------------------------------------------------


def quantized_loop(gain, start=-0.1, move=1.0, move_cycle=5, cycles=22, alpha=0.21875, rho=0.0029296875,
                   kd=0.128, delay=3):
    """Phase error in steps (DCO late) of the bang-bang loop with its delay, gains scaled by gain."""
    error, integral, words, trajectory = start, 0.0, [0.0] * delay, []
    for k in range(cycles):
        if k == move_cycle:
            error -= move
        trajectory.append(error)
        e = 2 * np.ceil(error) - 1
        integral -= gain * rho * e
        words.append(integral - gain * alpha * e)
        error += kd * words[-1 - delay]
    return np.array(trajectory)


def test_agreement_fails_half_and_twice_the_gain():
    known = quantized_loop(1.0)
    assert metrics.step_error_pct(quantized_loop(1.0), known, 5) == pytest.approx(0.0)
    assert metrics.step_error_pct(quantized_loop(0.5), known, 5) > 20
    assert metrics.step_error_pct(quantized_loop(2.0), known, 5) > 20
    assert metrics.step_error_pct(known, quantized_loop(0.5), 5) > 20


def test_agreement_ignores_the_cycles_before_the_move():
    known = quantized_loop(1.0)
    model = known.copy()
    model[:5] += 0.5
    assert metrics.step_error_pct(model, known, 5) == pytest.approx(0.0)
    with pytest.raises(metrics.MetricsError):
        metrics.step_error_pct(model[:-1], known, 5)
    with pytest.raises(metrics.MetricsError):
        metrics.step_error_pct(np.full(known.size, np.nan), known, 5)


def test_loop_delay_takes_the_one_count_that_the_later_codes_allow(monkeypatch):
    measured, data = transistor_record()
    measured = dict(measured, rows=[dict(tw=21 * 4096)] * 6, edges=1e-9 + 4e-9 * np.arange(7))
    def delays_for(good):
        def word_delay(time, code, boundaries, edges, words, preset, warmup, period):
            if warmup not in good:
                raise metrics.MetricsError("no delay makes the bank's codes follow the logged words")
            return 3.5, 4.0 + warmup / 100
        return word_delay

    monkeypatch.setattr(loop.loop_metrics, "mash_candidates", lambda *args: [4, 5])
    for good, expected in (({4}, 4), ({5}, 5)):
        monkeypatch.setattr(loop.loop_metrics, "word_delay", delays_for(good))
        run = dict(measured)
        figures = loop.loop_delay_figures(run, data, VDD, FITTED)
        assert run["mash_updates"] == expected and figures["loop_delay_cycles"] == 4.0 + expected / 100
    for good in (set(), {4, 5}):
        monkeypatch.setattr(loop.loop_metrics, "word_delay", delays_for(good))
        with pytest.raises(metrics.MetricsError):
            loop.loop_delay_figures(dict(measured), data, VDD, FITTED)


FITTED = dict(coarse=34, tune=21.69, base=21, kfine=4.05e6, step=4.02e6, coarse_step=12.3,
              f_base=4.00277e9, f_fit=4.00277e9 - 0.69 * 4.02e6,
              delays=dict(st0=15e-12, st1=23e-12, st2=31e-12, sr=15e-12, div_clk=18e-12))
SWEEP = dict(threshold=8.25e-12, resolution=0.5e-12, clk_q=38e-12, hold=140e-12, latched=True)
GAINS = dict(alpha_mant=7, alpha_shift=5, rho_mant=3, rho_shift=10)


def test_twin_gets_the_bench_fit_and_the_same_move(tmp_path, monkeypatch):
    import fit as model_fit

    calls = []

    def run_twin(fit_path, fcw, coarse, tune_word, gains, phase_offset, start_steps, move_steps, move_cycle,
                 cycles, workdir, mash_updates=None, place=None):
        calls.append(dict(fit=model_fit.read_fit(fit_path), fcw=fcw, coarse=coarse, tune_word=tune_word,
                          gains=gains, start=start_steps, move=move_steps, move_cycle=move_cycle,
                          mash_updates=mash_updates, place=place))
        return list(quantized_loop(0.5, start=start_steps, cycles=cycles))

    monkeypatch.setitem(sys.modules, "step_twin", types.SimpleNamespace(run_twin=run_twin))
    measured, data = transistor_record()
    # the loop delay leaves the modulator's count in the run, and without it the twin does not start
    with pytest.raises(loop.BenchError):
        loop.agreement(dict(dir=tmp_path, vdd=VDD), FITTED, GAINS, measured, data, SWEEP)
    measured["mash_updates"] = 5
    pct, model, ring_ppm = loop.agreement(dict(dir=tmp_path, vdd=VDD), FITTED, GAINS, measured, data, SWEEP)
    assert pct > 20 and len(model) == 22
    ring = 4e9 - 0.69 * 4.02e6
    assert ring_ppm == pytest.approx((ring / FITTED["f_fit"] - 1) * 1e6, abs=0.1)
    # the modulator's count reaches the twin with the place
    call = calls[0]
    assert (call["mash_updates"], call["place"]) == (5, 388 % 64)
    assert (call["fcw"], call["coarse"], call["tune_word"]) == (16, 34, round(21.69 * 4096))
    # the transistor run's edges come later, which the twin takes as a negative move
    assert (call["start"], call["move"], call["move_cycle"]) == (pytest.approx(-0.1), -1.0, 5)
    values = call["fit"]
    assert values["tdc_offset_ps_3"] == pytest.approx(8.25)
    assert values["div_st2_ps"] == pytest.approx(31.0)
    # the twin's DCO runs at the transistor ring over the compared cycles, with the fit's step
    ratio = ring / FITTED["f_fit"]
    assert 1e12 / model_fit.period_ps(values, 34, 21) == pytest.approx(FITTED["f_base"] * ratio, rel=1e-6)
    assert (1e12 / model_fit.period_ps(values, 34, 21) - 1e12 / model_fit.period_ps(values, 34, 22)
            == pytest.approx(4.02e6, rel=1e-3))


def transistor_record(ring=4e9):
    """A transistor run's trace and waveforms as the agreement reads them, the bank at code 21."""
    time = np.linspace(0.0, 110e-9, 56)
    data = {"time": time} | {f"v(f{cell})": np.full(time.size, VDD if cell < 21 else 0.0) for cell in range(32)}
    run = dict(error_steps=quantized_loop(1.0), boundaries=np.arange(0.0, 110e-9, 1 / (8 * ring)),
               edges=15e-9 + 4e-9 * np.arange(23), decoded=np.array([388.0, 516.0]))
    return run, data


def test_loop_delay_reads_the_bank_against_the_logged_words():
    from test_loop_metrics import delayed_bank

    preset = round(21.69 * 4096)
    words = [preset + (-1) ** k * 900 - 60 * k for k in range(16)]
    # release at 1 ns: updates at 0.216 and 2.216 ns pass in reset, the modulator starts on the third after
    time, code, boundaries, edges, first, _ = delayed_bank(3.85, words, preset=preset, idle=3)
    data = {"time": time} | {f"v(f{cell})": VDD * (code > cell) for cell in range(32)}
    run = dict(boundaries=boundaries, edges=np.append(edges, edges[-1] + loop.TREF),
               rows=[dict(tw=word) for word in words])
    figures = loop.loop_delay_figures(run, data, VDD, dict(FITTED, tune=21.69))
    assert figures["loop_delay_cycles"] == pytest.approx(first / loop.TREF, abs=1e-3)
    assert figures["loop_delay_cycles"] - figures["loop_delay_low_cycles"] == pytest.approx(0.5, abs=1e-6)
    with pytest.raises(metrics.MetricsError):
        loop.loop_delay_figures(dict(run, rows=[dict(tw=word) for word in words[::-1]]), data, VDD,
                                dict(FITTED, tune=21.69))
    del data["v(f3)"]
    with pytest.raises(loop.BenchError):
        loop.loop_delay_figures(run, data, VDD, dict(FITTED, tune=21.69))


def test_compared_ring_is_referred_to_the_preset_word():
    # code 21 against a preset word of 21.69 at 4.02 MHz a code
    for ring in (4e9, 4e9 * (1 + 100e-6)):
        run, data = transistor_record(ring)
        referred = loop.compared_ring(run, data, VDD, FITTED)
        assert referred == pytest.approx(ring - 0.69 * 4.02e6, rel=2e-6)
    run, data = transistor_record()
    run["edges"] = run["edges"][:3]
    with pytest.raises((loop.BenchError, IndexError)):
        loop.compared_ring(run, data, VDD, FITTED)


def test_pinned_fit_moves_the_preset_word_and_keeps_the_step():
    pinned = loop.pinned_fit(FITTED, FITTED["f_fit"] * (1 + 100e-6))
    assert pinned["f_fit"] / FITTED["f_fit"] - 1 == pytest.approx(100e-6, rel=1e-6)
    assert pinned["f_base"] / FITTED["f_base"] - 1 == pytest.approx(100e-6, rel=1e-6)
    assert pinned["step"] == FITTED["step"]
    for bad in (float("nan"), 0.0):
        with pytest.raises(loop.BenchError):
            loop.pinned_fit(FITTED, bad)


def test_lock_start_must_take_e_beyond_one_at_the_move():
    assert loop.lock_start_failure(-0.23) is None
    assert loop.lock_start_failure(-0.5) is None
    for start in (0.0, 0.2, -0.51, float("nan")):
        assert loop.lock_start_failure(start)


# The corners' KFINE near 4 GHz from the DCO bench (CI run at 8c7f52b)
CORNER_KFINE = {"tt": 3.97e6, "slow": 7.00e6, "fast": 2.12e6}


@pytest.mark.parametrize("corner", sorted(CORNER_KFINE))
@pytest.mark.parametrize("start", [loop.LOCK_RANGE[0], loop.LOCK_RANGE[1] - 0.01])
def test_agreement_fails_half_and_twice_the_gain_over_the_start_range(corner, start):
    import loop_gains

    kfine = CORNER_KFINE[corner]
    gains = loop_gains.design(kfine, loop.FREF, loop.LOOP_DELAY)
    shape = dict(start=start, alpha=gains["alpha"], rho=gains["rho"], kd=loop_gains.step_gain(kfine, loop.FREF))
    # a word reaches the bank LOOP_DELAY after its edge and moves the phase mostly over the cycle after
    shape["delay"] = int(round(loop.LOOP_DELAY))
    known = quantized_loop(1.0, **shape)
    assert metrics.step_error_pct(quantized_loop(0.5, **shape), known, 5) > 20
    assert metrics.step_error_pct(quantized_loop(2.0, **shape), known, 5) > 20


def test_twin_with_a_wrong_length_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "step_twin",
                        types.SimpleNamespace(run_twin=lambda *arguments, **options: [0.0] * 5))
    monkeypatch.setattr(loop.loop_metrics, "mash_updates", lambda *arguments: 5)
    measured, data = transistor_record()
    with pytest.raises(loop.BenchError):
        loop.agreement(dict(dir=tmp_path, vdd=VDD), FITTED, GAINS, measured, data, SWEEP)


def test_twin_needs_the_bank_record(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "step_twin",
                        types.SimpleNamespace(run_twin=lambda *arguments, **options: [0.0] * 22))
    measured, data = transistor_record()
    del data["v(f7)"]
    with pytest.raises(loop.BenchError):
        loop.agreement(dict(dir=tmp_path, vdd=VDD), FITTED, GAINS, measured, data, SWEEP)

# ------------------------------------------------------------------------------
# Reference move
# ------------------------------------------------------------------------------


def test_move_delays_every_edge_from_the_move_on():
    edges = loop.moved_edges(7e-9, 10, 7, 1 / (8 * RING))
    steps = np.diff(edges)
    assert steps[:6] == pytest.approx(np.full(6, loop.TREF))
    assert steps[6] == pytest.approx(loop.TREF + 31.25e-12)
    assert steps[7:] == pytest.approx(np.full(2, loop.TREF))


def test_pulse_train_crosses_mid_rail_at_the_edges():
    edges = np.array([1e-9, 5e-9])
    source = loop.pulse_train(edges, 2e-9, VDD)
    values = [float(word) for word in source[4:-1].split()]
    time, level = np.array(values[0::2]), np.array(values[1::2])
    grid = np.arange(0, 8e-9, 0.1e-12)
    rises = waveform.crossings(grid, np.interp(grid, time, level), VDD / 2, "rise")
    assert rises == pytest.approx(edges, abs=0.2e-12)


def sweep_run(threshold, lock_slot=3, clk_q=30e-12, precharge=None):
    """Ring, REF pulses aimed across one slot edge and latched sampler words."""
    slot = 1 / RING / 8
    time = np.arange(0.0, 8e-9, 0.25e-12)
    phase = time / slot
    data = {"time": time, "v(ref)": np.zeros_like(time)}
    for k in range(8):
        data[f"v(xa.ph{k})"] = VDD / 2 + VDD / 2 * np.sin(2 * np.pi * (phase / 8 - k / 8))
    targets = (lock_slot + 8 * (4 + np.arange(loop.SWEEP_OFFSETS.size))) * slot
    rises = targets - 8e-12 + loop.SWEEP_OFFSETS
    words = np.zeros((8, time.size))
    for index, rise in enumerate(rises):
        data["v(ref)"][(time >= rise) & (time < rise + loop.SWEEP_HIGH)] = VDD
        seen = int(np.floor((rise + threshold) / slot)) % 8
        bits = [1 if (seen - k) % 8 < 4 else 0 for k in range(8)]
        later = time >= rise + clk_q
        for k in range(8):
            words[k, later] = bits[k]
        if precharge is not None:
            words[:, time >= rise + loop.SWEEP_HIGH + precharge] = 1
    for k in range(8):
        data[f"v(q{k})"] = words[k] * VDD
    return data


def test_sweep_reads_a_known_threshold():
    found = loop.sweep_threshold(sweep_run(8.2e-12), 3, VDD)
    assert found["threshold"] == pytest.approx(8.25e-12, abs=0.3e-12)
    assert found["resolution"] == pytest.approx(0.5e-12, abs=0.3e-12)
    assert found["clk_q"] == pytest.approx(30e-12, abs=0.5e-12)
    assert found["latched"]
    found = loop.sweep_threshold(sweep_run(6.1e-12, lock_slot=0), 0, VDD)
    assert found["threshold"] == pytest.approx(6.25e-12, abs=0.3e-12)


def test_sweep_sees_a_word_that_is_not_held():
    found = loop.sweep_threshold(sweep_run(8.2e-12, precharge=20e-12), 3, VDD)
    assert not found["latched"]
    assert found["hold"] == pytest.approx(20e-12, abs=0.5e-12)
    assert found["threshold"] == pytest.approx(8.25e-12, abs=0.3e-12)


def test_sweep_fails_when_it_misses_the_edge():
    with pytest.raises(metrics.MetricsError):
        loop.sweep_threshold(sweep_run(20e-12), 3, VDD)

# ------------------------------------------------------------------------------
# Preset figures
# ------------------------------------------------------------------------------


def bank_data(data, levels):
    """Fine-bank inputs on the waveform's time base, cell j high for j < levels(time)."""
    time = data["time"]
    code = levels(time)
    return data | {f"v(f{cell})": np.where(cell < code, VDD, 0.0) for cell in range(32)}


def test_preset_refers_the_ring_to_the_preset_through_the_applied_code():
    # the ring runs at 4 GHz with the bank at code 21 while the preset is 21.5 at 4 MHz a code,
    # so at the preset it would run at 3.998 GHz
    log, data = ring_run(np.zeros(8))
    run = loop.trace(log, data, VDD, 8, loop.SETTLE_PHASES, 8e-12 - SAMPLE / 2)
    data = bank_data(data, lambda time: np.full(time.size, 21))
    fitted = dict(tune=21.5, step=4.0e6, f_fit=3.998e9)
    figures = loop.preset_figures(run, data, VDD, fitted)
    assert figures["preset_code"] == pytest.approx(21.0, abs=1e-6)
    assert figures["preset_ghz"] == pytest.approx(3.998, abs=2e-6)
    assert abs(figures["preset_offset_ppm"]) < 1
    # a fit 1 MHz lower leaves the ring 250 ppm above it; with the code at 22, 1000 ppm below
    assert loop.preset_figures(run, data, VDD, dict(fitted, f_fit=3.997e9))["preset_offset_ppm"] == \
        pytest.approx(250, abs=1)
    high = bank_data(data, lambda time: np.full(time.size, 22))
    assert loop.preset_figures(run, high, VDD, fitted)["preset_offset_ppm"] == pytest.approx(1000, abs=1)


def test_preset_needs_the_bank_inputs():
    log, data = ring_run(np.zeros(8))
    run = loop.trace(log, data, VDD, 8, loop.SETTLE_PHASES, 8e-12 - SAMPLE / 2)
    with pytest.raises(loop.BenchError):
        loop.preset_figures(run, data, VDD, dict(tune=21.5, step=4.0e6, f_fit=3.998e9))

# ------------------------------------------------------------------------------
# Whole transistor run
# ------------------------------------------------------------------------------


def test_whole_run_reports_its_settling_from_the_waveform(monkeypatch):
    # the first correction reaches the ring after the loop delay, then it locks
    errors = np.array([1.4, 1.42, 1.38, 1.2, 0.9, 0.6, 0.35, 0.15, 0.02, -0.05, 0.05, -0.05]
                      + [0.05, -0.05] * 14)
    log, data = ring_run(errors)
    data = {key.replace("v(ph", "v(xa.ph"): value for key, value in data.items()}
    data |= {f"v(f{cell})": np.full(data["time"].size, VDD if cell < 21 else 0.0) for cell in range(32)}
    monkeypatch.setattr(loop, "CYCLES", errors.size)
    monkeypatch.setattr(loop, "TDC_DELAY", {"tt": 8e-12 - SAMPLE / 2})
    monkeypatch.setattr(loop, "run_full", lambda context, fitted, gains: (log, data, 1234.0))
    figures, tables = loop.main_full(dict(vdd=VDD), dict(FITTED, tune=21.5), dict(alpha=0.0, rho=0.0))
    assert figures["settle_cycles"] == 4 and figures["settle_quarter_cycles"] == 7
    assert figures["first_error"] == 3 and figures["start_error_deg"] == pytest.approx(63, abs=2)
    assert figures["count_errors"] == 0 and figures["run_cpu_s"] == 1234.0
    assert figures["tdc_threshold_ps"] == pytest.approx((8e-12 - SAMPLE / 2) * 1e12)
    assert figures["response_errors"] == 0 and figures["sign_errors"] == 0
    assert figures["response_direction"] == 1 and figures["response_change_khz"] > figures["response_floor_khz"]
    assert len(tables["full"]["k"]) == errors.size
