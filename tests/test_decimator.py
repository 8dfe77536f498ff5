import shutil
from pathlib import Path

import numpy as np
import pytest

from firdac import decimator
from firdac.loop import FS_HZ
from firdac.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

WORD_RATE = FS_HZ / decimator.RATIO


def sinc_cubed_weights():
    """Weight k counts the ways three delays of 0 to 31 add up to k."""
    weights = np.zeros(94, dtype=np.int64)
    for a in range(32):
        for b in range(32):
            for c in range(32):
                weights[a + b + c] += 1
    return weights


def expected_words(bits):
    """Words that the block must flag: the nth decision fed after the release is the decimator's nth
    sample, word m sums the 94 samples up to the third before sample 32 m, and the first flagged word
    is the fourth, the first whose window holds no sample from before the release."""
    samples = 2 * np.asarray(bits, dtype=np.int64) - 1
    weights = sinc_cubed_weights()
    words = []
    for m in range(4, len(samples) // 32 + 1):
        newest = 32 * m - 1 - 3
        words.append(int(np.dot(weights, samples[newest - 93:newest + 1][::-1])))
    return np.array(words)


# response

def test_response_matches_the_direct_sum_of_the_94_weights():
    weights = sinc_cubed_weights()
    assert list(decimator.sinc_cubed_weights()) == list(weights)
    assert len(weights) == 94 and weights.sum() == 32768
    frequency = np.array([0.0, 1e3, 24e3, 100e3, 168e3, 216e3, 1e6])
    direct = np.abs(np.exp(-2j * np.pi * np.outer(frequency, np.arange(94)) / FS_HZ) @ weights) / 32768
    assert decimator.cic_response_db(frequency) == pytest.approx(20 * np.log10(direct), abs=1e-9)


def test_droop_and_alias_attenuation():
    assert decimator.droop_db() == pytest.approx(0.67, abs=0.005)
    assert decimator.alias_attenuation_db() == pytest.approx(51.3, abs=0.1)
    # nulls at every multiple of the word rate
    assert decimator.cic_response_db([WORD_RATE, 2 * WORD_RATE])[0] < -200


# SNDR of the words

def tones(*pairs, count=2048):
    n = np.arange(count)
    return sum(amplitude * np.sin(2 * np.pi * cycles * n / count + 0.3) for amplitude, cycles in pairs)


def test_sndr_of_two_tones_in_band():
    # the second tone is all the band's noise: 60 dB down
    assert decimator.decimated_sndr_db(tones((1000.0, 11), (1.0, 200)), 11) == pytest.approx(60.0, abs=0.01)
    assert decimator.decimated_sndr_db(tones((1000.0, 11), (2.0, 200)), 11) == pytest.approx(54.0, abs=0.05)


def test_band_ends_at_24_khz():
    # bin 300 of 2048 words is 27.4 kHz: outside the band, yet inside it if the band were twice as wide
    assert 300 * WORD_RATE / 2048 > 24e3
    clean = decimator.decimated_sndr_db(tones((1000.0, 11), (1.0, 200)), 11)
    assert decimator.decimated_sndr_db(tones((1000.0, 11), (1.0, 200), (100.0, 300)), 11) == pytest.approx(clean, abs=0.01)


@pytest.mark.parametrize("words", [tones((1000.0, 11))[:40], np.full(2048, np.nan), np.full(2048, 5.0)])
def test_sndr_of_a_short_garbled_or_empty_record_fails(words):
    with pytest.raises(MeasurementError):
        decimator.decimated_sndr_db(words, 11)


def test_record_is_the_last_2048_words():
    words = np.arange(2100)
    assert decimator.decimated_record(words)[0] == 52
    with pytest.raises(MeasurementError):
        decimator.decimated_record(words[:2047])


# words against the exact sum

def test_reference_words_of_full_scale_and_of_one_decision():
    assert list(decimator.reference_words(np.ones(32 * 6, int))) == [32768] * 3
    assert list(decimator.reference_words(np.zeros(32 * 6, int))) == [-32768] * 3

    # one +1 among -1 decisions lifts each word by twice its weight there
    weights = sinc_cubed_weights()
    bits = np.zeros(32 * 6, int)
    bits[100] = 1
    words = decimator.reference_words(bits)
    assert list(words) == [-32768 + 2 * weights[124 - 100], -32768 + 2 * weights[156 - 100], -32768 + 2 * weights[188 - 100]]
    assert words[0] != words[1] != words[2]


def test_reference_words_match_the_direct_sum():
    bits = np.random.default_rng(7).integers(0, 2, 32 * 20)
    assert list(decimator.reference_words(bits)) == list(expected_words(bits))


def test_word_errors_count_each_differing_or_missing_word():
    bits = np.random.default_rng(8).integers(0, 2, 32 * 40)
    words = expected_words(bits)
    assert decimator.word_errors(words, bits) == 0

    negated = -words
    assert decimator.word_errors(negated, bits) == np.count_nonzero(words) > 30

    one_off = words.copy()
    one_off[5] += 1
    assert decimator.word_errors(one_off, bits) == 1
    assert decimator.word_errors(words[:-2], bits) == 2
    assert decimator.word_errors(np.append(words, 0), bits) == 1

    # a word shifted by one strobe
    assert decimator.word_errors(np.append(words[1:], 0), bits) > 30


@pytest.mark.parametrize("words, bits", [
    (np.zeros(3), np.ones(192, int)),
    (np.zeros((1, 3), int), np.ones(192, int)),
    (np.zeros(3, int), np.full(192, 2)),
    (np.zeros(3, int), np.ones((2, 96), int)),
])
def test_word_errors_of_garbled_input_fail(words, bits):
    with pytest.raises(MeasurementError):
        decimator.word_errors(words, bits)


# aliasing

def tone(bin_index, amplitude, count, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_index * np.arange(count) / count + phase)


@pytest.mark.parametrize("ratio, loss", [(1.0, 3.0103), (0.5, 0.9691)])
def test_aliasing_loss_of_a_folding_tone(ratio, loss):
    # 2048 words: the tone at bin 11, in-band noise at bin 200, and a tone at fs-rate bin 2048 + 150
    # that the filtered band does not hold and that folds onto bin 150 when decimated
    count = 2048 * 32
    samples = tone(11, 1000.0, count) + tone(200, 1.0, count, 0.7) + tone(2048 + 150, ratio, count, 1.1)
    words = samples[31::32]
    assert decimator.aliasing_loss_db(samples, words, 11) == pytest.approx(loss, abs=0.002)


def test_aliasing_loss_without_folding_is_zero():
    count = 2048 * 32
    samples = tone(11, 1000.0, count) + tone(200, 1.0, count, 0.7)
    assert decimator.aliasing_loss_db(samples, samples[7::32], 11) == pytest.approx(0.0, abs=0.001)


@pytest.mark.parametrize("filtered, words", [
    (np.zeros(2048 * 32), np.zeros(2047)),
    (np.full(2048 * 32, np.nan), np.zeros(2048)),
    (np.zeros((2, 1024 * 32)), np.zeros(2048)),
])
def test_aliasing_loss_of_garbled_records_fails(filtered, words):
    with pytest.raises(MeasurementError):
        decimator.aliasing_loss_db(filtered, words, 11)


def test_aligned_records_end_with_the_last_word():
    bits = np.random.default_rng(9).integers(0, 2, 32 * 40)
    words = expected_words(bits)
    filtered, record = decimator.aligned_records(bits, words, 30)
    assert len(filtered) == 30 * 32 and list(record) == list(words[-30:])
    # every 32nd filtered sample, counted back from the last, is a word
    assert list(filtered[31::32]) == list(record)

    with pytest.raises(MeasurementError):
        decimator.aligned_records(bits, words[:-1], 30)
    with pytest.raises(MeasurementError):
        decimator.aligned_records(bits, words, len(words) + 1)


@pytest.mark.parametrize("values", [[0.1, 0.25, 0.2], [0.25, 0.2, 0.1]])
def test_spread_is_the_largest_and_the_range_in_either_order(values):
    largest, scatter = decimator.spread(values)
    assert largest == 0.25
    assert scatter == pytest.approx(0.15)


@pytest.mark.parametrize("values", [[0.1], [0.1, np.nan], []])
def test_spread_of_too_few_or_garbled_figures_fails(values):
    with pytest.raises(MeasurementError):
        decimator.spread(values)


# words file

def test_words_are_read(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("12\n-32768\n32768\n")
    assert list(decimator.read_words(path, expected=3)) == [12, -32768, 32768]


@pytest.mark.parametrize("text, expected", [
    ("12\n1.5\n", None),
    ("12\nx\n", None),
    ("12\n13\n", 3),
    ("32769\n", None),
])
def test_garbled_words_fail(tmp_path, text, expected):
    path = tmp_path / "words.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        decimator.read_words(path, expected)


def test_missing_words_fail(tmp_path):
    with pytest.raises(MeasurementError):
        decimator.read_words(tmp_path / "words.txt")


# the RTL through the stream harness

@pytest.fixture(scope="module")
def harness(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stream")
    return folder, decimator.build(folder)


def runs_and_random_bits():
    bits = np.random.default_rng(5).integers(0, 2, 40 * 32)
    bits[300:500] = 1
    bits[700:900] = 0
    return bits


def test_harness_words_are_the_sinc_cubed_sums(harness):
    folder, binary = harness
    bits = runs_and_random_bits()
    words = decimator.decimate(bits, folder, binary)
    assert list(words) == list(expected_words(bits))
    assert 32768 in words and -32768 in words
    assert decimator.word_errors(words, bits) == 0


def test_harness_catches_the_complement_of_the_bit(tmp_path):
    # the decimator fed from qn[0] negates every word
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    top = copy / "firdac_digital.sv"
    assert ".din  (q[0])," in top.read_text()
    top.write_text(top.read_text().replace(".din  (q[0]),", ".din  (qn[0]),"))
    bits = runs_and_random_bits()
    words = decimator.decimate(bits, tmp_path, decimator.build(tmp_path, copy))
    assert list(words) == list(-expected_words(bits))
    assert decimator.word_errors(words, bits) == np.count_nonzero(words) > 30


def test_harness_refuses_a_garbled_bitstream(harness):
    folder, binary = harness
    with pytest.raises(MeasurementError):
        decimator.decimate(np.array([0, 1, 2, 1]), folder, binary)
