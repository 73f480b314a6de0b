"""Tests of the failure model."""

import math
from pathlib import Path

import numpy as np
import pytest

from synthetic import step_inverter, write_butterfly, write_sweep
from wimsa import model
from wimsa.data import DataError
from wimsa.failure import lag, probability, runs, screen, sweep, tables, tails

VDD = 1.8
AMPS = 100e-6
FARADS = 30e-15
NODE_FARADS = 10e-15
TAU = 0.2e-9


def phi(beta):
    return 0.5 * math.erfc(beta / math.sqrt(2))


# Tails

def test_gaussian_tail_known_answers():
    print("Gaussian tails at 0, 3 and 6 sigma")
    assert tails.gaussian_tail(0.0, 10.0) == pytest.approx(0.5)
    assert tails.gaussian_tail(30.0, 10.0) == pytest.approx(1.3499e-3, rel=1e-3)
    assert tails.gaussian_tail(60.0, 10.0) == pytest.approx(9.866e-10, rel=1e-3)
    with pytest.raises(DataError):
        tails.gaussian_tail(30.0, 0.0)


def test_binomial_interval_known_answers():
    print("Clopper-Pearson intervals of 0 and 10 failures in 1000")
    assert tails.binomial_interval(0, 1000) == pytest.approx((0.0, 1 - 0.05 ** (1 / 1000)), rel=1e-6)
    low, high = tails.binomial_interval(10, 1000)
    assert low == pytest.approx(0.005435, rel=2e-3)
    assert high == pytest.approx(0.016903, rel=2e-3)
    for broken in ((11, 10), (-1, 10), (0, 0)):
        with pytest.raises(DataError):
            tails.binomial_interval(*broken)


def test_fit_recovers_an_exact_scaled_model():
    print("noise-free counts of log P(s) = -9 + 2 log s - 12 / s^2")
    scales = [2.0, 3.0, 4.0, 5.0]
    samples = np.full(4, 1e9)
    truth = np.array([-9.0, 2.0, 12.0])
    counts = samples * np.exp(tails.features(scales) @ truth)
    coefficients = tails.fit_counts(scales, counts, samples)[0]
    assert coefficients == pytest.approx(truth, rel=1e-6)
    assert float(tails.fitted(coefficients)) == pytest.approx(math.exp(-21.0), rel=1e-5)


@pytest.mark.parametrize("order", [1, -1])
def test_fit_keeps_c_at_zero_or_above(order):
    print("1, 1 and 6 failures of 60 at scales 4, 6 and 8, which alone fit a negative c")
    scales = [1.0, 4.0, 6.0, 8.0][::order]
    counts = {1.0: 0, 4.0: 1, 6.0: 1, 8.0: 6}
    sizes = {1.0: 20, 4.0: 60, 6.0: 60, 8.0: 60}
    indicators = {scale: np.arange(sizes[scale]) < counts[scale] for scale in scales}
    estimate = tails.ScaledEstimate(scales, indicators, replicates=200)
    assert estimate.coefficients[2] >= 0
    assert estimate.probability < 1 / 60 / 4
    assert estimate.interval[1] < 1 / 60


def test_fit_above_the_planar_bound_gives_the_bound():
    print("1, 2 and 6 failures of 60 at scales 4, 6 and 8, as a plane at 8.5 sigma gives them")
    counts = {1.0: 0, 4.0: 1, 6.0: 2, 8.0: 6}
    sizes = {1.0: 20, 4.0: 60, 6.0: 60, 8.0: 60}
    indicators = {scale: np.arange(sizes[scale]) < counts[scale] for scale in counts}
    estimate = tails.ScaledEstimate(list(counts), indicators, replicates=200)
    bound = tails.lowest_bound(estimate.scales, estimate.failures, estimate.samples)
    assert float(tails.fitted(estimate.coefficients)) > bound
    assert estimate.how == "bound"
    assert estimate.probability == pytest.approx(bound)
    assert estimate.interval[1] == pytest.approx(bound)


def test_scaled_sampling_recovers_a_gaussian_tail():
    print("a plane at 4 sigma in 20 dimensions, drawn at scales 1.5 to 4")
    truth = phi(4.0)
    generator = np.random.default_rng(11)
    normals = generator.standard_normal((4000, 20))
    direction = np.ones(20) / math.sqrt(20)
    scales = [1.5, 2.0, 3.0, 4.0]
    indicators = {scale: scale * normals @ direction > 4.0 for scale in scales}
    estimate = tails.ScaledEstimate(scales, indicators, replicates=300)
    assert estimate.how == "fit"
    assert estimate.interval[0] <= truth <= estimate.interval[1]

    # the fit's scatter is about a factor of 2 at this count; a swapped sign is decades off
    assert truth / 4 < estimate.probability < 4 * truth


def test_scaled_sampling_recovers_a_curved_region():
    print("outside a sphere of radius 5 in 3 dimensions, a tail of 1.54e-5")
    radius = 5.0
    truth = math.erfc(radius / math.sqrt(2)) + math.sqrt(2 / math.pi) * radius * math.exp(-radius ** 2 / 2)
    normals = np.random.default_rng(12).standard_normal((4000, 3))
    scales = [1.5, 2.0, 2.5, 3.0]
    indicators = {scale: ((scale * normals) ** 2).sum(axis=1) > radius ** 2 for scale in scales}
    estimate = tails.ScaledEstimate(scales, indicators, replicates=300)
    assert estimate.interval[0] <= truth <= estimate.interval[1]
    assert truth / 4 < estimate.probability < 4 * truth


@pytest.mark.parametrize("order", [1, -1])
def test_sparse_counts_take_the_lowest_bound_of_the_scales(order):
    print("no failure in 40 samples at scale 4, six at scale 6")
    scales = [1.0, 2.0, 4.0, 6.0][::order]
    indicators = {1.0: np.zeros(20, bool), 2.0: np.zeros(40, bool), 4.0: np.zeros(40, bool),
                  6.0: np.array([True] * 6 + [False] * 34)}
    estimate = tails.ScaledEstimate(scales, indicators)
    assert estimate.how == "bound"
    assert estimate.probability == pytest.approx(tails.planar_bound(4.0, 0, 40), rel=1e-9)
    assert estimate.probability < tails.planar_bound(6.0, 6, 40)


def test_failures_at_two_scales_give_a_bound_and_not_a_fit():
    print("0 of 40 up to scale 4, then 6 and 7 of 40 at scales 6 and 8")
    counts = {1.0: 0, 2.0: 0, 3.0: 0, 4.0: 0, 6.0: 6, 8.0: 7}
    indicators = {scale: np.arange(40) < count for scale, count in counts.items()}
    estimate = tails.ScaledEstimate(list(indicators), indicators)
    assert estimate.how == "bound"
    assert estimate.probability == pytest.approx(tails.planar_bound(4.0, 0, 40), rel=1e-9)


def test_sparse_counts_give_the_planar_bound():
    print("no failure in 40 samples at scale 8")
    indicators = {scale: np.zeros(40, dtype=bool) for scale in (1.0, 4.0, 6.0, 8.0)}
    estimate = tails.ScaledEstimate(list(indicators), indicators)
    upper = 1 - 0.05 ** (1 / 40)
    beta = 8.0 * -tails.normal_quantile(upper)
    assert estimate.how == "bound"
    assert estimate.probability == pytest.approx(phi(beta), rel=1e-6)
    assert estimate.interval == (0.0, estimate.probability)


def test_scales_that_fail_too_often_are_left_out():
    print("every sample fails at scales 3 and 4, so only the plain count is left")
    indicators = {1.0: np.array([True] * 5 + [False] * 95), 3.0: np.ones(100, dtype=bool), 4.0: np.ones(100, dtype=bool)}
    estimate = tails.ScaledEstimate(list(indicators), indicators)
    assert estimate.how == "plain"
    assert estimate.probability == pytest.approx(0.05)


def test_scaled_sampling_rejects_bad_input():
    with pytest.raises(DataError):
        tails.ScaledEstimate([2.0, 3.0], {2.0: np.zeros(10, bool), 3.0: np.zeros(10, bool)})
    with pytest.raises(DataError):
        tails.ScaledEstimate([0.5, 2.0, 3.0], {scale: np.zeros(10, bool) for scale in (0.5, 2.0, 3.0)})
    with pytest.raises(DataError):
        tails.ScaledEstimate([1.0, 2.0, 3.0], {1.0: np.zeros(0, bool), 2.0: np.zeros(10, bool), 3.0: np.zeros(10, bool)})


# Lag of the latch node

def ramp_node(times, slope, tau):
    """Closed form of an RC driven by a ramp from rest: V0 - k (t - tau (1 - exp(-t / tau)))."""
    return VDD - slope * (times - tau * (1 - np.exp(-times / tau)))


def test_latch_node_follows_a_ramp_in_closed_form():
    print("bitline falling 0.3 V/ns into an RC of 0.2 ns")
    times = np.linspace(0.0, 1e-9, 41)
    node = lag.follow(times, VDD - 0.3e9 * times, TAU)
    assert node == pytest.approx(ramp_node(times, 0.3e9, TAU), abs=1e-9)
    # after settling, the node lags by slope times tau, 60 mV
    assert node[-1] - (VDD - 0.3) == pytest.approx(0.3e9 * TAU * (1 - math.exp(-5)), rel=1e-6)


@pytest.mark.parametrize("tau", [0.1e-9, 0.4e-9])
def test_time_constant_fit_recovers_the_ramp(tau):
    print(f"fit of a {1e12 * tau:.0f} ps RC behind a ramp")
    times = np.linspace(0.0, 1e-9, 30)
    found = lag.fit_time_constant(times, VDD - 0.3e9 * times, ramp_node(times, 0.3e9, tau))
    assert found == pytest.approx(tau, rel=1e-3)


def test_time_constant_fit_fails_on_a_flat_or_short_node():
    times = np.linspace(0.0, 1e-9, 30)
    with pytest.raises(DataError):
        lag.fit_time_constant(times, np.full(30, VDD), np.full(30, VDD))
    with pytest.raises(DataError):
        lag.fit_time_constant(times[:3], VDD - times[:3], VDD - times[:3])
    with pytest.raises(DataError):
        lag.follow(times[::-1], VDD - times, TAU)


@pytest.mark.parametrize("order", [1, -1])
def test_coupling_share_of_the_high_node(order):
    print("the high node falls by a tenth of the low node's fall")
    low = np.linspace(VDD, VDD - 0.2, 20)[::order]
    high_bitline = np.full(20, VDD)
    high = high_bitline - 0.1 * (low[0] - low)
    assert lag.fit_coupling(low, high, high_bitline) == pytest.approx(0.1, rel=1e-9)


def test_read_path_of_a_constant_current_in_closed_form():
    print("100 uA into 30 fF of bitline and 10 fF of latch node behind 0.2 ns")
    isolation = lag.Isolation(TAU, model.Capacitance.constant(NODE_FARADS))
    times, bitline, node = lag.read_path(model.ReadCurrent.constant(AMPS), model.Capacitance.constant(FARADS),
                                         isolation, VDD, 1e-9, steps=400)
    total = FARADS + NODE_FARADS
    gap = -AMPS * TAU / total * (1 - np.exp(-times * total / (FARADS * TAU)))
    expected_node = VDD - (AMPS * times + FARADS * gap) / total
    assert node == pytest.approx(expected_node, abs=1e-7)
    assert bitline == pytest.approx(expected_node + gap, abs=1e-7)


@pytest.mark.parametrize("order", [1, -1])
def test_weak_cell_gets_its_own_small_lag(order):
    print("a cell at a quarter of the current lags by a quarter")
    isolation = lag.Isolation(TAU, model.Capacitance.constant(NODE_FARADS))
    cells = [model.ReadCurrent.constant(AMPS), model.ReadCurrent.constant(AMPS / 4)][::order]
    lags = []
    for cell in cells:
        bitline, latch = probability.read_differentials(cell, model.Capacitance.constant(FARADS), isolation, None,
                                                        VDD, [1.5e-9])
        lags.append(bitline[0] - latch[0])
    strong, weak = lags[::order]
    assert weak / strong == pytest.approx(0.25, rel=1e-3)
    # at 100 uA the bitline falls 2.5 V/ns, so the node lags by about 0.5 V... less the load it shares
    assert strong == pytest.approx(AMPS * TAU / (FARADS + NODE_FARADS) * (1 - math.exp(-1.5e-9 * 4 / 3 / TAU)), rel=1e-3)


def test_isolation_rejects_bad_values():
    for tau, coupling in ((0.0, 0.0), (-1e-10, 0.0), (math.nan, 0.0), (TAU, 1.0), (TAU, -0.1)):
        with pytest.raises(DataError):
            lag.Isolation(tau, model.Capacitance.constant(NODE_FARADS), coupling)
    with pytest.raises(DataError):
        lag.read_path(model.ReadCurrent.constant(AMPS), model.Capacitance.constant(FARADS),
                      lag.Isolation(TAU, model.Capacitance.constant(NODE_FARADS)), VDD, 1e-9, steps=10)


# Sense failure

def test_offset_opposes_one_stored_value_in_both_signs():
    print("50 mV at the latch against an offset of +60 mV, then -60 mV")
    zeros, ones = probability.sense_indicators([50.0], [60.0])
    assert zeros.tolist() == [True] and ones.tolist() == [False]
    zeros, ones = probability.sense_indicators([50.0], [-60.0])
    assert zeros.tolist() == [False] and ones.tolist() == [True]
    zeros, ones = probability.sense_indicators([70.0], [60.0])
    assert zeros.tolist() == [False] and ones.tolist() == [False]
    with pytest.raises(DataError):
        probability.sense_indicators([50.0, 60.0], [10.0])


def test_offset_draws_scale_about_their_mean():
    one = probability.offset_draws((-20.0, 5.0), 1.0, 200)
    three = probability.offset_draws((-20.0, 5.0), 3.0, 200)
    assert three + 20.0 == pytest.approx(3 * (one + 20.0))
    with pytest.raises(DataError):
        probability.offset_draws((0.0, -1.0), 1.0, 10)


def test_sense_failure_of_gaussian_latch_and_offset():
    print("latch 200 +- 30 mV, offset 0 +- 40 mV: each stored value fails at 4 sigma")
    truth = 2 * phi(4.0)
    normals = np.random.default_rng(21).standard_normal(4000)
    latch = {scale: 200.0 + scale * 30.0 * normals for scale in (1.5, 2.0, 3.0, 4.0)}
    found, parts = probability.sense_failure(latch, (0.0, 40.0))
    value, low, high = found
    assert low <= truth <= high
    assert truth / 4 < value < 4 * truth
    assert value == pytest.approx(sum(part.probability for part in parts))


def test_failed_offset_searches_count_as_failures():
    normals = np.random.default_rng(22).standard_normal(200)
    latch = {scale: 500.0 + scale * 10.0 * normals for scale in (2.0, 3.0, 4.0)}
    found, _ = probability.sense_failure(latch, (0.0, 5.0), failed_share=0.1)
    assert found[0] >= 0.1 and found[1] >= 0.1
    with pytest.raises(DataError):
        probability.sense_failure(latch, (0.0, 5.0), failed_share=1.5)


def test_margin_without_a_figure_counts_as_a_failure():
    values = {1.0: [300.0] * 19 + [None], 4.0: [200.0] * 20, 6.0: [100.0] * 20}
    found, estimate = probability.margin_failure(values)
    assert estimate.how == "plain" or estimate.failures[0] == 1


def test_flipped_cell_reads_wrong_at_every_develop_time():
    isolation = lag.Isolation(TAU, model.Capacitance.constant(NODE_FARADS))
    bitline, latch = probability.read_differentials(None, model.Capacitance.constant(FARADS), isolation, None, VDD,
                                                    [0.5e-9, 1e-9])
    assert np.all(latch == -np.inf) and np.all(bitline == -np.inf)


def test_union_bound_sums_and_caps():
    assert probability.union((1e-3, 1e-4, 1e-2), (2e-3, 1e-3, 3e-3)) == pytest.approx((3e-3, 1.1e-3, 1.3e-2))
    assert probability.union((0.7, 0.6, 0.8), (0.5, 0.4, 0.6)) == (1.0, 1.0, 1.0)
    with pytest.raises(DataError):
        probability.union()


@pytest.mark.parametrize("order", [1, -1])
def test_worst_mechanism_in_both_orders(order):
    pairs = [("read", (1e-12, 0, 1e-11)), ("write", (3e-9, 0, 1e-8)), ("sense", (2e-9, 0, 5e-8))][::order]
    assert probability.worst(dict(pairs)) == "write"
    with pytest.raises(DataError):
        probability.worst({})


# Macro draw and Vmin

def test_develop_grid_follows_its_relative_sigma():
    times = probability.develop_grid(1e-9, 0.05, np.array([-2.0, 0.0, 2.0]))
    assert times == pytest.approx([0.9e-9, 1e-9, 1.1e-9])
    with pytest.raises(DataError):
        probability.develop_grid(1e-9, 0.3)
    with pytest.raises(DataError):
        probability.develop_grid(0.0, 0.05)


def test_macro_draw_averages_its_points():
    print("half the macros at 1e-6 a bit, half at 1e-12")
    per_bit, per_macro = probability.macro_average([1e-6, 1e-12], [1.0, 1.0])
    assert per_bit == pytest.approx(0.5e-6, rel=1e-5)
    assert per_macro == pytest.approx(0.5 * 256e-6, rel=1e-3)
    with pytest.raises(DataError):
        probability.macro_average([1e-6, 1e-9], [1.0])


@pytest.mark.parametrize("order", [1, -1])
def test_vmin_interpolates_in_log_probability(order):
    print("Vmin between 1.3 V (1e-7) and 1.4 V (1e-11)")
    supplies = [1.2, 1.3, 1.4, 1.5][::order]
    probabilities = [1e-3, 1e-7, 1e-11, 1e-15][::order]
    assert probability.vmin(supplies, probabilities) == (pytest.approx(1.35, abs=1e-9), "interpolated")


def test_vmin_stays_above_a_failing_block_and_a_later_miss():
    supplies = [1.2, 1.3, 1.4, 1.5, 1.6]
    assert probability.vmin(supplies, [None, 1e-12, 1e-12, 1e-12, 1e-12]) == (1.3, "at grid")
    assert probability.vmin(supplies, [1e-12, 1e-12, 1e-6, 1e-12, 1e-12])[0] == pytest.approx(1.45)
    assert probability.vmin(supplies, [1e-12] * 5) == (1.2, "below range")
    assert probability.vmin(supplies, [1e-12, 1e-12, 1e-12, 1e-12, None]) == (None, "above range")
    with pytest.raises(DataError):
        probability.vmin([], [])


def test_interpolation_over_supply_holds_flat_outside():
    known = {1.4: {"sigma": 10.0}, 1.1: {"sigma": 13.0}, 1.8: None}
    assert sweep.interpolate(1.2, known, "sigma") == pytest.approx(12.0)
    assert sweep.interpolate(1.95, known, "sigma") == pytest.approx(10.0)
    with pytest.raises(DataError):
        sweep.interpolate(1.2, {1.4: None}, "sigma")


# Stress-mode screen and the column bench

def test_screen_of_fully_correlated_margins_is_exact():
    print("stress SNM that follows the normal SNM and reaches zero 1 sigma inside the weak threshold")
    weak, rejected, caught = screen.stress_screen((300.0, 10.0), (170.0, 10.0), 1.0, threshold=120.0)
    assert weak == pytest.approx(256 * phi(18.0), rel=1e-6)
    assert rejected < 1e-12
    assert caught == pytest.approx(1.0, abs=1e-9)
    with pytest.raises(DataError):
        screen.stress_screen((300.0, 10.0), (180.0, 10.0), 1.5)


@pytest.mark.parametrize("order", [1, -1])
def test_screen_supply_in_both_orders(order):
    shares = {1.4: [1e-6, 2e-3], 1.2: [5e-3, 2e-3], 1.1: [0.02, 1e-3], 1.3: [1e-5, 1e-4]}
    rejections = dict(list({supply: dict(zip(("tt", "ss"), pair)) for supply, pair in shares.items()}.items())[::order])
    assert screen.screen_supply(rejections) == 1.2


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_differential_in_both_orders(order):
    draws = np.array([[[300.0, 150.0], [250.0, 280.0]], [[90.0, 200.0], [210.0, 220.0]]])[:, ::order, ::order]
    assert screen.lowest_differential(draws) == pytest.approx([150.0, 90.0])
    with pytest.raises(DataError):
        screen.lowest_differential(np.zeros((3, 4)))


# Run results

def write_column_run(path, tau=TAU):
    """Steady read of the extracted column: BL falls 0.3 V/ns from WL0's 10% crossing, SL behind an RC."""
    time = np.arange(0.0, 86.0001, 0.01)

    def ramp(start, width):
        return VDD * np.clip((time - start) / width, 0.0, 1.0)

    word_line = ramp(61.0, 0.4) - ramp(70.0, 0.2) + ramp(81.0, 0.4)
    enable = ramp(62.0, 0.2) - ramp(70.5, 0.1) + ramp(82.0, 0.2)
    falling = np.full(time.size, VDD)
    node = np.full(time.size, VDD)
    for begin, end in ((61.04, 70.0), (81.04, 86.0)):
        inside = (time >= begin) & (time <= end)
        elapsed = 1e-9 * (time[inside] - begin)
        falling[inside] = VDD - 0.3e9 * elapsed
        node[inside] = ramp_node(elapsed, 0.3e9, tau)
    steady = np.full(time.size, VDD)
    rows = [" time v(wl0) v(sae) v(bl) v(blb) v(q) v(iso) v(xcol.xsa_sl) v(xcol.xsa_slb)"]
    rows += [f" {1e-9 * at:.8e} {a:.6e} {b:.6e} {c:.6e} {d:.6e} 0.0 0.0 {e:.6e} {d:.6e}"
             for at, a, b, c, d, e in zip(time, word_line, enable, falling, steady, node)]
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("mode", ["normal", "stress"])
def test_isolation_fitted_from_a_column_run(tmp_path, mode):
    print(f"{mode} read of a column whose latch node lags 0.2 ns behind BL")
    path = write_column_run(tmp_path / "column_read.dat")
    isolation, seen = runs.isolation_from_run(path, VDD, mode, model.FarNode(model.Capacitance.constant(NODE_FARADS),
                                                                              [0.0], [1e-4]))
    assert isolation.tau == pytest.approx(TAU, rel=2e-2)
    assert isolation.coupling == pytest.approx(0.0, abs=1e-6)
    assert seen["column_bitline"] > seen["column_latch"] > 0


def test_column_run_without_latch_nodes_fails(tmp_path, cases):
    path = tmp_path / "column_read.dat"
    path.write_text((cases / "model_column_read_garbled.dat").read_text())
    with pytest.raises(DataError):
        runs.isolation_from_run(path, VDD, "normal", None)
    with pytest.raises(DataError):
        runs.isolation_from_run(tmp_path / "absent.dat", VDD, "normal", None)


def write_sample(folder, text, log="post.log"):
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


def test_offset_samples_count_failed_searches(tmp_path):
    print(f"{runs.OFFSET_SAMPLES} sense amplifier samples, one whose search found no offset")
    folder = tmp_path / f"{runs.name('ss', runs.OFFSET_SUPPLY)}_{runs.OFFSET_BENCH}" / "spec" / runs.OFFSET_BENCH
    for number in range(1, runs.OFFSET_SAMPLES + 1):
        # the lag (30 mV) takes the same share of both polarities and drops out
        own = -20.0 + number
        text = ("no decision\n" if number == 3 else
                f"offset = {30.0 + abs(own)}\noffset_bl_normal = {30.0 + own}\noffset_blb_normal = {30.0 - own}\n")
        write_sample(folder / f"ss_vdd_1.4_sample_{number}", text)
    found = runs.offsets(tmp_path, "ss")
    values = [-20.0 + number for number in range(1, runs.OFFSET_SAMPLES + 1) if number != 3]
    assert found["failed"] == 1 and found["samples"] == runs.OFFSET_SAMPLES
    assert found["mean"] == pytest.approx(np.mean(values))
    assert found["sigma"] == pytest.approx(np.std(values, ddof=1))


def test_offset_runs_missing_short_or_doubled_fail(tmp_path):
    with pytest.raises(DataError):
        runs.offsets(tmp_path, "ss")
    folder = tmp_path / f"{runs.name('ss', runs.OFFSET_SUPPLY)}_{runs.OFFSET_BENCH}" / "spec" / runs.OFFSET_BENCH
    for number in range(1, 4):
        write_sample(folder / f"ss_sample_{number}", "offset_bl_normal = -5\noffset_blb_normal = 5\n")
    with pytest.raises(DataError):
        runs.offsets(tmp_path, "ss")
    for number in range(4, runs.OFFSET_SAMPLES + 1):
        write_sample(folder / f"ss_sample_{number}",
                     "offset_bl_normal = -5\noffset_bl_normal = -6\noffset_blb_normal = 5\n")
    with pytest.raises(DataError):
        runs.offsets(tmp_path, "ss")


def test_bitcell_margins_come_from_each_samples_curves(tmp_path, monkeypatch):
    print("bitcell samples at four scales: one written before its ramp, one without a BLB-side file")
    monkeypatch.setattr(runs, "BITCELL_SCALES", {1: 3, 4: 3, 6: 3, 8: 3})
    base = tmp_path / f"{runs.name('ss', 1.4)}_bitcell"
    for scale, count in runs.BITCELL_SCALES.items():
        for number in range(1, count + 1):
            folder = Path(f"{base}_{runs.scale_name(scale)}") / "spec" / "model" / f"ss_sample_{number}"
            folder.mkdir(parents=True)
            write_butterfly(folder, "butterfly_read", step_inverter(0.5), step_inverter(0.8))
            write_butterfly(folder, "butterfly_stress", step_inverter(0.9), step_inverter(1.1))
            write_sweep(folder, "bl", 0.45)
            write_sweep(folder, "blb", 2.0 if number == 2 else 0.30)
            if number == 3:
                (folder / "write_blb.dat").unlink()
            # a printed figure that the model must not take
            (folder / "post.log").write_text("write_margin = -1\n")
    found = runs.margins(tmp_path, "ss", 1.4)
    assert sorted(found) == ["read_snm", "stress_snm", "write_margin"]
    for scale, count in runs.BITCELL_SCALES.items():
        write = found["write_margin"][scale]
        assert len(write) == count and write[2] is None
        assert write[0] == pytest.approx(300, abs=2) and write[1] == pytest.approx(450, abs=2)
        assert all(value == pytest.approx(500, abs=2) for value in found["read_snm"][scale])


@pytest.mark.parametrize("polarities", [(12.0, 4.0), (4.0, 12.0)])
def test_latch_offset_is_half_the_polarity_difference(tmp_path, polarities):
    print("one sense amplifier sample with unequal polarities, in both orders")
    folder = tmp_path / "sample"
    write_sample(folder, f"offset = 12.0\noffset_bl_normal = {polarities[0]}\noffset_blb_normal = {polarities[1]}\n")
    assert runs.latch_offset(folder) == pytest.approx((polarities[0] - polarities[1]) / 2)


def test_missing_block_runs_fail_the_condition(tmp_path):
    record = sweep.condition(tmp_path, "ss", 1.4, {1.4: {"normal": 0.05, "stress": 0.05}},
                             {"mean": 0.0, "sigma": 10.0, "samples": 10, "failed": 0})
    assert record["failed"].startswith("blocks")


def write_spread_run(folder, delay_ns):
    """Short replica-path run: WL0 passes half the supply at 10.2 ns and 20.2 ns, SAE delay_ns later."""
    folder.mkdir(parents=True)
    time = np.arange(0.0, 26.0001, 0.01)

    def ramp(start, width):
        return VDD * np.clip((time - start) / width, 0.0, 1.0)

    word_line = ramp(10.0, 0.4) - ramp(15.0, 0.2) + ramp(20.0, 0.4)
    enable = ramp(10.2 + delay_ns - 0.05, 0.1) - ramp(15.5, 0.1) + ramp(20.2 + delay_ns - 0.05, 0.1)
    rows = [" time v(wl0) v(sae) v(dwl)"]
    rows += [f" {1e-9 * at:.8e} {wl:.6e} {sae:.6e} {wl:.6e}" for at, wl, sae in zip(time, word_line, enable)]
    (folder / "replica_spread.dat").write_text("\n".join(rows) + "\n")


def test_relative_spread_of_the_develop_time(tmp_path, cases):
    print("replica samples at 0.40 ns and 0.60 ns around a nominal 0.50 ns")
    folder = tmp_path / "spec" / "model"
    write_spread_run(folder / "ss_part_2.0_vdd_1.8", 0.5)
    write_spread_run(folder / "ss_part_2.0_vdd_1.8_sample_1", 0.6)
    write_spread_run(folder / "ss_part_2.0_vdd_1.8_sample_2", 0.4)
    found = runs.relative_spread(tmp_path, VDD, 2)
    # the develop time runs from the 10% crossing, 0.16 ns before the 50% one
    assert found["normal"] == pytest.approx(math.sqrt(0.02) / 0.66, rel=1e-2)
    with pytest.raises(DataError):
        runs.relative_spread(tmp_path, VDD, 3)
    (folder / "ss_part_2.0_vdd_1.8_sample_2" / "replica_spread.dat").write_text(
        (cases / "model_replica_spread_garbled.dat").read_text())
    with pytest.raises(DataError):
        runs.relative_spread(tmp_path, VDD, 2)


# Tables

def table_record(corner, supply, failed=""):
    record = {"corner": corner, "supply": supply, "failed": failed}
    if failed:
        return record
    record.update({"read_snm": (300.0, 10.0), "stress_snm": (200.0, 12.0), "write_margin": (500.0, 25.0),
                   "offset": {"mean": -3.0, "sigma": 8.0, "samples": 10, "failed": 1}})
    for mode in tables.MODES:
        record.update({f"diff_{mode}": 300.0, f"latch_{mode}": 120.0, f"latch_sigma_{mode}": 20.0,
                       f"tau_{mode}": 2.3e-10, f"relative_{mode}": 0.02, f"p_{mode}": (1e-10, 1e-11, 1e-9),
                       f"worst_{mode}": "sense", f"macro_{mode}": 2.6e-8})
    return record


def test_tables_give_every_column_and_the_failed_block():
    print("one good condition and one whose blocks failed")
    records = [table_record("ss", 1.4), table_record("ss", 1.3, "blocks: no runs")]
    detail = tables.detail_table(records)
    rows = detail.split("   * - ")[1:]
    assert len({row.count("\n     - ") for row in rows}) == 1
    assert "1.0e-10 (1.0e-11 to 1.0e-09), sense" in detail
    assert "blocks: no runs" in detail
    assert "1.40 (block fails at 1.30 V, 1.0e-10 at 1.40 V)" in tables.vmin_table(records)
    assert "ss 10 (1 failed)" in tables.header("abc1234", records)


def test_finished_run_is_reused_only_with_all_its_samples(tmp_path):
    folder = tmp_path / "ss_1.40V_cell_s2"
    for number in (1, 2):
        (folder / "spec" / "model" / f"ss_sample_{number}").mkdir(parents=True)
    Path(f"{folder}.log").write_text("Not a sign-off.\n")
    assert runs.finished(folder, "model", 2)
    assert runs.finished(folder, "model", 1)
    assert not runs.finished(folder, "model", 3)
    assert [run.name for run in runs.sample_folders(folder, count=1)] == ["ss_sample_1"]
    with pytest.raises(DataError):
        runs.sample_folders(folder, count=3)
    Path(f"{folder}.log").write_text("Traceback (most recent call last):\nNot a sign-off.\n")
    assert not runs.finished(folder, "model", 2)
    assert not runs.finished(tmp_path / "absent", "model", 0)


def fake_collect_inputs(monkeypatch, failing=None):
    """Runs of two corners at two supplies each, whose condition is named by its corner and supply."""
    monkeypatch.setattr(runs, "supplies_run", lambda out, corner: [1.8, 1.4])
    monkeypatch.setattr(sweep, "corner_spreads", lambda out, corner, supplies: ({}, []))
    monkeypatch.setattr(runs, "offsets", lambda out, corner: {"mean": 0.0, "sigma": 1.0, "samples": 40, "failed": 0})

    def condition(out, corner, supply, replica, offset):
        if (corner, supply) == failing:
            raise DataError(f"{corner} at {supply} V: garbled run")
        return {"corner": corner, "supply": supply}
    monkeypatch.setattr(sweep, "condition", condition)


@pytest.mark.parametrize("workers", [1, 3])
def test_collect_keeps_the_order_of_corners_and_supplies(tmp_path, monkeypatch, workers):
    print(f"four conditions estimated by {workers} workers")
    fake_collect_inputs(monkeypatch)
    records, notes = sweep.collect(tmp_path, ["ss", "sf"], workers)
    assert [(record["corner"], record["supply"]) for record in records] == [
        ("ss", 1.8), ("ss", 1.4), ("sf", 1.8), ("sf", 1.4)]
    assert notes == []


def test_collect_fails_when_a_worker_fails(tmp_path, monkeypatch):
    print("one of four conditions raises in its worker")
    fake_collect_inputs(monkeypatch, failing=("sf", 1.4))
    with pytest.raises(DataError, match="garbled"):
        sweep.collect(tmp_path, ["ss", "sf"], 3)


def test_screen_supply_needs_every_corner():
    print("a supply that only one corner reached is not a screen supply")
    rejections = {1.95: {"tt": 1e-4, "ss": 2e-3}, 1.8: {"tt": 5e-3, "ss": 5e-3}, 1.0: {"tt": 1e-5}}
    assert screen.screen_supply(rejections) == 1.8
