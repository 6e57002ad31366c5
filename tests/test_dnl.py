import random
import shutil
from pathlib import Path

import pytest

import dnl_bench
import transitions as tr
from transitions import MeasurementError

CASES = Path(__file__).parent / "cases"
LSB = tr.NOMINAL_LSB_V / dnl_bench.GAIN
KS = sorted({k for code in dnl_bench.CODES for k in (code, code + 1)})


# A CONVERTER WITH KNOWN TRANSITIONS
# Bit weights, an offset, an attenuation onto top_m, and one threshold for the first
# decision and another for the later ones. Its transition k lies at level(k) minus
# the threshold of k's cycle over the attenuation.

class Known:
    def __init__(self, weights, offset, attenuation=0.98, first=0.0, later=0.0):
        self.weights, self.offset, self.attenuation = weights, offset, attenuation
        self.first, self.later = first, later
        self.points, self.decks = [], 0

    def level(self, code):
        return self.offset + sum(weight for bit, weight in enumerate(self.weights) if code >> bit & 1)

    def threshold(self, cycle):
        return self.first if cycle == 0 else self.later

    def one(self, v):
        code, residues = 0, []
        for cycle in range(tr.BITS):
            trial = code | 1 << (tr.BITS - 1 - cycle)
            residue = self.attenuation * (v - self.level(trial))
            residues.append(residue)
            if residue + self.threshold(cycle) > 0:
                code = trial
        return code, residues

    def convert(self, inputs):
        self.points += [(v, *self.one(v)) for v in inputs]
        self.decks += 1

    def transition(self, k):
        return self.level(k) - self.threshold(tr.critical_cycle(k)) / self.attenuation


def binary(gain=1.0, errors=None):
    errors = errors or {}
    weights = [LSB * gain * (1 << bit) + errors.get(bit, 0.0) * LSB for bit in range(tr.BITS)]
    return weights, -weights[9]


# THE SEARCH

def test_cycles_of_the_transitions():
    assert [tr.critical_cycle(k) for k in (512, 256, 768, 480, 255, 257, 511, 513)] == [0, 1, 1, 4, 9, 9, 9, 9]


def test_trial_codes_of_a_conversion():
    assert [tr.trial(255, cycle) for cycle in range(tr.BITS)] == [512, 256, 128, 192, 224, 240, 248, 252, 254, 255]
    assert [tr.trial(256, cycle) for cycle in (0, 1, 9)] == [512, 256, 257]
    assert tr.decision(256, 1) and not tr.decision(256, 0) and not tr.decision(256, 9)


@pytest.mark.parametrize("k", [0, 1024, -3])
def test_a_transition_outside_the_codes_fails(k):
    with pytest.raises(MeasurementError):
        tr.critical_cycle(k)


# THE DECK'S OUTPUT

def test_a_deck_log_of_twelve_conversions():
    found = tr.parse((CASES / "dnl_round_tt.log").read_text(), 12)
    assert [code for code, _ in found][:3] == [255, 256, 257]
    assert all(len(residues) == tr.BITS for _, residues in found)
    assert found[0][1][0] == pytest.approx(-0.585726)


def test_a_missing_residue_fails():
    text = "code 0 = 255\n" + "".join(f"residue 0 {cycle} = 0.001\n" for cycle in range(9))
    with pytest.raises(MeasurementError, match="no code or residue"):
        tr.parse(text, 1)


@pytest.mark.parametrize("line", ["code 0 = 25x", "residue 0 3 = nan", "code 0 = 1024", "code 0 = 12.5", "residue 0 = 0.1"])
def test_a_garbled_line_fails(line):
    text = "".join(f"residue 0 {cycle} = 0.001\n" for cycle in range(tr.BITS)) + "code 0 = 12\n" + line + "\n"
    with pytest.raises(MeasurementError):
        tr.parse(text, 1)


def test_an_empty_log_fails():
    with pytest.raises(MeasurementError):
        tr.parse("", 1)


# BRACKETS

def test_bracket_from_codes():
    points = [(1.0, 255, None), (1.2, 256, None), (0.9, 254, None), (1.3, 257, None)]
    assert tr.bracket(points, 256) == (1.0, 1.2)
    assert tr.bracket(points, 258) == (1.3, None)
    assert tr.bracket(points, 254) == (None, 0.9)


def test_a_non_monotonic_converter_fails():
    with pytest.raises(MeasurementError, match="transition 256"):
        tr.bracket([(1.0, 256, None), (1.2, 255, None)], 256)


# THRESHOLDS AND PLACEMENT

def test_threshold_bounds_from_decisions():
    # code 512 decided high in cycle 0 at residue -0.2 mV: threshold above 0.2 mV;
    # code 511 decided low at +0.5 mV: at or below -0.5 mV... in either order
    high = (0.0, 512, [-0.2e-3] + [0.0] * 9)
    low = (0.0, 511, [0.5e-3] + [0.0] * 9)
    assert tr.threshold_bounds([high], [0]) == (0.2e-3, None)
    assert tr.threshold_bounds([low], [0]) == (None, -0.5e-3)
    assert tr.threshold_bounds([high, low], [0]) == tr.threshold_bounds([low, high], [0]) == (0.2e-3, -0.5e-3)


def test_threshold_estimate_keeps_the_fallback_inside_its_bounds():
    assert tr.threshold_estimate((None, None), 0.1) == 0.1
    assert tr.threshold_estimate((0.3, None), 0.1) == 0.3
    assert tr.threshold_estimate((None, -0.2), 0.1) == -0.2
    assert tr.threshold_estimate((-1.0, 1.0), 0.1) == 0.1
    assert tr.threshold_estimate((0.3, 0.1), 0.0) == pytest.approx(0.2)


def test_estimate_places_a_transition_from_its_residue():
    weights, offset = binary()
    known = Known(weights, offset, first=0.4e-3, later=-0.3e-3)
    known.convert([known.transition(k) + 0.3 * LSB for k in (512, 257)])
    slope = tr.attenuation(known.points)
    assert slope == pytest.approx(0.98)
    assert tr.estimate(known.points, 512, 0.4e-3, slope) == pytest.approx(known.transition(512))
    assert tr.estimate(known.points, 257, -0.3e-3, slope) == pytest.approx(known.transition(257))
    assert tr.estimate(known.points, 511, -0.3e-3, slope) is None


def test_next_inputs_close_a_bracket():
    resolution = 1.0
    assert tr.next_inputs(0.0, 0.9, 0.5, resolution) == []
    assert tr.next_inputs(None, None, 3.0, resolution) == [3.0]
    assert tr.next_inputs(2.8, None, 3.0, resolution) == [3.8]
    assert tr.next_inputs(None, 3.2, 3.0, resolution) == [2.2]
    assert tr.next_inputs(0.0, None, 3.0, resolution) == [2.5, 3.5]
    assert tr.next_inputs(0.0, None, -1.0, resolution, tries=3) == [4.0]
    assert tr.next_inputs(0.0, 2.0, 5.0, resolution) == [1.0]


# WIDTHS

def test_widths_from_known_transitions():
    middles = {255: 0.0, 256: 1.5, 257: 2.0, 769: 514.0}
    result, lsb = tr.widths(middles, [255, 256])
    assert lsb == 1.0
    assert result == {255: 1.5, 256: 0.5}


def test_a_missing_transition_fails():
    with pytest.raises(MeasurementError, match="257"):
        tr.widths({255: 0.0, 256: 1.0, 769: 514.0}, [256])


def test_worst_in_both_orders():
    assert tr.worst({255: 1.2, 256: 0.7}) == (256, pytest.approx(-0.3))
    assert tr.worst({256: 0.7, 255: 1.2}) == (256, pytest.approx(-0.3))
    assert tr.worst({511: 1.4, 512: 0.9}) == (511, pytest.approx(0.4))
    assert tr.worst({512: 0.9, 511: 1.4}) == (511, pytest.approx(0.4))


# THE BENCH ON A KNOWN CONVERTER

def measure(known, mismatch=False):
    dnl_bench.search(known, KS, dnl_bench.RESOLUTION_LSB, dnl_bench.ROUNDS, mismatch)
    found, middles = dnl_bench.brackets(known, KS, dnl_bench.RESOLUTION_LSB)
    return found, tr.widths(middles, dnl_bench.CODES)


def true_widths(known, lsb):
    return {code: (known.transition(code + 1) - known.transition(code)) / lsb for code in dnl_bench.CODES}


@pytest.mark.parametrize("gain", [1.0, 1.003, 0.997])
def test_every_transition_bracketed_without_mismatch(gain):
    known = Known(*binary(gain))
    found, (result, lsb) = measure(known)
    for k, (lo, hi) in found.items():
        assert lo <= known.transition(k) < hi
        assert (hi - lo) / lsb <= dnl_bench.RESOLUTION_LSB + 1e-9
    for code, width in true_widths(known, lsb).items():
        assert result[code] == pytest.approx(width, abs=1 / 16)
    assert len(known.points) <= 36 and known.decks <= 2


def test_a_missing_code_at_512_reads_as_dnl_minus_one():
    # the first decision's threshold 1 LSB away from the later ones, as finding N1 puts it
    weights, offset = binary()
    known = Known(weights, offset, first=-0.98 * LSB)
    found, (result, lsb) = measure(known)
    assert result[511] == pytest.approx(2.0, abs=1 / 16)
    assert result[512] == pytest.approx(0.0, abs=1 / 16)


def test_a_narrow_code_below_256_and_its_sign():
    # bit 8 0.4 LSB light: transitions 256 and 768 fall by 0.4 LSB, so codes 255 and 767
    # narrow, and 511 (bits 8 to 0 set) ends 0.4 LSB lower and widens
    weights, offset = binary(errors={8: -0.4})
    known = Known(weights, offset)
    _, (result, lsb) = measure(known)
    truth = true_widths(known, lsb)
    assert truth[255] == pytest.approx(0.6, abs=0.01)
    assert result[255] == pytest.approx(truth[255], abs=1 / 16)
    assert result[767] == pytest.approx(truth[767], abs=1 / 16)
    assert result[256] == pytest.approx(1.0, abs=1 / 16)
    assert result[511] == pytest.approx(1.4, abs=1 / 16)
    assert abs(tr.worst(result)[1]) > 0.3


@pytest.mark.parametrize("seed", range(4))
def test_every_transition_bracketed_with_mismatch(seed):
    rng = random.Random(seed)
    errors = {bit: rng.gauss(0, 0.15) * ((1 << bit) / 512) ** 0.5 for bit in range(tr.BITS)}
    weights, offset = binary(1 + rng.gauss(0, 0.003), errors)
    offset += rng.gauss(0, 0.3) * LSB
    first = rng.gauss(0, 0.7) * 0.98 * LSB
    known = Known(weights, offset, first=first, later=first + rng.gauss(0, 0.05) * 0.98 * LSB)
    found, (result, lsb) = measure(known, mismatch=True)
    for code, width in true_widths(known, lsb).items():
        assert result[code] == pytest.approx(width, abs=1 / 16)


def test_first_and_last_thresholds_and_their_sign():
    weights, offset = binary()
    known = Known(weights, offset, first=0.3e-3, later=-0.2e-3)
    found, _ = measure(known)
    first, half = dnl_bench.threshold_at(known, 512, *found[512])
    last, _ = dnl_bench.threshold_at(known, 511, *found[511])
    assert first == pytest.approx(0.3e-3, abs=half + 1e-12)
    assert last == pytest.approx(-0.2e-3, abs=LSB / 16)


def test_an_unbracketed_transition_fails():
    known = Known(*binary())
    known.convert([known.transition(k) - 0.5 * LSB for k in KS])
    with pytest.raises(MeasurementError):
        dnl_bench.brackets(known, KS, dnl_bench.RESOLUTION_LSB)


# THE CHECK AGAINST A PLAIN BISECTION

BENCH_LOG = "lsb_mv = 2.29000\ntransition_511_mv = -2.25600\ntransition_512_mv = 0.03400\n"


def test_compare_with_a_known_difference_and_its_sign():
    plain = "plain_transition_511_mv = -2.37050\nplain_transition_512_mv = 0.03400\n"
    found = dnl_bench.compare(BENCH_LOG, plain)
    assert found[511][2] == pytest.approx(0.05)
    assert found[512][2] == pytest.approx(0.0)
    swapped = dnl_bench.compare(BENCH_LOG.replace("-2.25600", "-2.37050"), plain.replace("-2.37050", "-2.25600"))
    assert swapped[511][2] == pytest.approx(-0.05)


@pytest.mark.parametrize("plain", ["plain_transition_511_mv = -2.3\n",
                                   "plain_transition_511_mv = -2.3\nplain_transition_512_mv = x\n",
                                   "plain_transition_511_mv = -2.3\nplain_transition_512_mv = 0.1\nplain_transition_512_mv = 0.2\n"])
def test_compare_fails_on_a_missing_or_garbled_figure(plain):
    with pytest.raises(MeasurementError):
        dnl_bench.compare(BENCH_LOG, plain)


# CONSISTENCY OF A CONVERSION

def test_path_misfit_of_a_conversion_and_of_a_wrong_code():
    known = Known(*binary())
    v = known.transition(256) + 0.3 * LSB
    code, residues = known.one(v)
    assert code == 256
    assert tr.path_misfit(v, code, residues, 0.98, LSB) == pytest.approx(0.0, abs=1e-9)
    assert tr.path_misfit(v, 0, residues, 0.98, LSB) > 200
    assert tr.path_misfit(v, 257, residues, 0.98, LSB) == pytest.approx(0.0, abs=1e-9)  # same trials
    assert tr.path_misfit(v, 258, residues, 0.98, LSB) == pytest.approx(2.0, abs=0.01)


def test_a_deck_with_a_code_that_its_residues_contradict_fails():
    known = Known(*binary())
    known.convert([known.transition(k) + 0.2 * LSB for k in KS])
    dnl_bench.check_paths([], known.points, "round0")
    v, code, residues = known.points[3]
    with pytest.raises(MeasurementError, match="round1, conversion 1"):
        dnl_bench.check_paths(known.points[:1], [known.points[2], (v, code ^ 0x80, residues)], "round1")


def test_a_step_from_one_side_ignores_the_neighbouring_transitions():
    # a conversion just above transition 255 and the first-round conversions of 256 and
    # 257 one and two LSB higher: one step a resolution below
    points = [(0.0, 255, None), (LSB, 256, None), (2 * LSB, 257, None)]
    assert dnl_bench.tries(points, 255, None, 0.0) == 1
    assert dnl_bench.tries(points + [(LSB / 16, 255, None)], 255, None, 0.0) == 2


class Flaky(dnl_bench.Converter):
    """A converter whose first `bad` deck runs give a conversion that its residues contradict."""

    def __init__(self, bad):
        super().__init__(Path("."))
        self.bad, self.known = bad, Known(*binary())

    def run(self, name, deck, chunk):
        points = [(v, *self.known.one(v)) for v in chunk]
        if self.bad:
            self.bad -= 1
            v, code, residues = points[0]
            points[0] = (v, code ^ 0x100, residues)
        dnl_bench.check_paths(self.points, points, name)
        return points


def test_a_deck_that_disagrees_once_runs_again_and_says_so(monkeypatch):
    monkeypatch.setattr(dnl_bench.spicedeck, "compose", lambda *args, **kwargs: "deck")
    converter = Flaky(bad=1)
    converter.convert([converter.known.transition(k) for k in (255, 512)])
    assert len(converter.points) == 2 and converter.decks == 1
    assert len(converter.reruns) == 1 and "round0" in converter.reruns[0]


def test_a_deck_that_disagrees_twice_fails(monkeypatch):
    monkeypatch.setattr(dnl_bench.spicedeck, "compose", lambda *args, **kwargs: "deck")
    converter = Flaky(bad=2)
    with pytest.raises(MeasurementError, match="round0_again"):
        converter.convert([converter.known.transition(k) for k in (255, 512)])


def test_threshold_round_spreads_the_placements_across_the_bounds():
    weights, offset = binary()
    known = Known(weights, offset, first=1.2 * 0.98 * LSB, later=1.2 * 0.98 * LSB)
    known.convert([dnl_bench.prior(k) for k in KS])
    low, high = tr.threshold_bounds(known.points, range(tr.BITS))
    placed = dnl_bench.threshold_round(known.points, KS, LSB / 16)
    assert len(placed) == len(KS)
    # a threshold higher by d places a transition lower by d over the attenuation
    spread = [v - known.transition(k) for v, k in zip(placed, KS)]
    assert max(spread) - min(spread) == pytest.approx((high - low) / 0.98 * (len(KS) - 1) / (len(KS) + 1), rel=1e-6)
    assert min(abs(value) for value in spread) < (high - low) / 0.98 / (len(KS) + 1)


def test_threshold_round_leaves_narrow_bounds_alone():
    known = Known(*binary())
    measure(known)
    assert dnl_bench.threshold_round(known.points, KS, LSB / 16) is None
