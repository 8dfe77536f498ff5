import numpy as np
import pytest

from firdac import decimator
from firdac.loop import FS_HZ
from firdac.measure import MeasurementError

WORD_RATE = FS_HZ / decimator.RATIO


def sinc_cubed_weights():
    weights = np.ones(1)
    for _ in range(3):
        weights = np.convolve(weights, np.ones(32))
    return weights


def expected_words(bits):
    """Words that the stream harness must write: the shift register adds a clock and puts its reset
    bit (0) first, and each word sums the 94 samples up to the third before its strobe."""
    samples = np.concatenate([[-1.0], 2.0 * np.asarray(bits) - 1.0])
    weights = sinc_cubed_weights()
    words = []
    for newest in range(32 - 1 - 3, len(samples) - 3, 32):
        window = samples[max(0, newest - len(weights) + 1):newest + 1][::-1]
        words.append(int(round(np.dot(weights[:len(window)], window))))
    return np.array(words)


# response

def test_response_matches_the_direct_sum_of_the_94_weights():
    weights = sinc_cubed_weights()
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


def test_harness_words_are_the_sinc_cubed_sums(harness):
    folder, binary = harness
    bits = np.random.default_rng(5).integers(0, 2, 40 * 32)
    bits[300:500] = 1
    bits[700:900] = 0
    words = decimator.decimate(bits, folder, binary)
    assert list(words) == list(expected_words(bits))
    assert 32768 in words and -32768 in words


def test_harness_refuses_a_garbled_bitstream(harness):
    folder, binary = harness
    with pytest.raises(MeasurementError):
        decimator.decimate(np.array([0, 1, 2, 1]), folder, binary)
