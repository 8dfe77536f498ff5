import numpy as np
import pytest

from firdac import datasheet
from firdac.datasheet import FS_HZ, Row, Value
from firdac.measure import MeasurementError


def values(*pairs):
    return [Value("gain", where, number, "dB", "configured") for where, number in pairs]


def test_worst_of_a_min_row_is_the_least_in_either_order():
    row = Row("gain", "int1_loop.dc_gain_db", "", "dB", low=60)
    for pairs in ([("typ", 80.0), ("fast_hot", 70.0)], [("fast_hot", 70.0), ("typ", 80.0)]):
        assert datasheet.worst(row, values(*pairs)).where == "fast_hot"


def test_worst_of_a_max_row_is_the_greatest_in_either_order():
    row = Row("gain", "modulator.mean_error_fs", "", "FS", high=0.03)
    for pairs in ([("typ", 0.001), ("slow_cold", 0.002)], [("slow_cold", 0.002), ("typ", 0.001)]):
        assert datasheet.worst(row, values(*pairs)).value == 0.002


def test_worst_of_a_row_never_run_is_none():
    assert datasheet.worst(Row("other", "a.b", ""), values(("typ", 1.0))) is None


def write_csv(path, text):
    path.write_text(text)
    return path


def test_values_csv_is_read(tmp_path):
    path = write_csv(tmp_path / "values.csv", "row,where,value,unit,netlist\ngain,typ,76.3,dB,configured\n")
    (value,) = datasheet.read_values_csv(path)
    assert (value.row, value.where, value.value) == ("gain", "typ", 76.3)


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\ngain,typ,fast,dB,configured\n",
    "row,where,value,unit,netlist\ngain,typ,nan,dB,configured\n",
    "row,where,value,unit\ngain,typ,1,dB\n",
    "row,where,value,unit,netlist\n",
])
def test_garbled_values_csv_fails(tmp_path, text):
    with pytest.raises(MeasurementError):
        datasheet.read_values_csv(write_csv(tmp_path / "values.csv", text))


def test_missing_values_csv_fails(tmp_path):
    with pytest.raises(MeasurementError):
        datasheet.read_values_csv(tmp_path / "values.csv")


def test_equal_taps_null_every_twelfth_of_fs():
    frequency = np.array([0.0, FS_HZ / 12, FS_HZ / 6, FS_HZ / 24])
    response = datasheet.fir_response_db(np.ones(12), np.zeros(12), frequency)
    assert response[0] == pytest.approx(0.0, abs=1e-9)
    assert response[1] < -200 and response[2] < -200
    # sinc-like: |sin(12 x) / (12 sin x)| at x = pi / 24
    expected = 20 * np.log10(1 / (12 * np.sin(np.pi / 24)))
    assert response[3] == pytest.approx(expected, abs=1e-9)


def test_one_late_tap_fills_the_null():
    delays = np.zeros(12)
    delays[5] = 0.01 / FS_HZ
    response = datasheet.fir_response_db(np.ones(12), delays, np.array([FS_HZ / 12]))
    # one of twelve taps 0.01 T late leaves |2 sin(pi 0.01 / 12) / 12| at the null
    expected = 20 * np.log10(2 * np.sin(np.pi * 0.01 / 12) / 12)
    assert response[0] == pytest.approx(expected, abs=1e-6)


def test_full_scale_sine_reads_zero_dbfs():
    count = 4096
    n = np.arange(count)
    bits = (1 + np.sin(2 * np.pi * 37 * n / count)) / 2
    frequency, level = datasheet.spectrum_db(bits)
    assert frequency[37] == pytest.approx(37 * FS_HZ / count)
    assert level[37] == pytest.approx(0.0, abs=0.05)
    half = datasheet.spectrum_db((1 + 0.5 * np.sin(2 * np.pi * 37 * n / count)) / 2)[1]
    assert half[37] == pytest.approx(-6.02, abs=0.05)


def test_tap_figures_are_read_and_checked(tmp_path):
    lines = [f"weight{k}_ua = {1.3 + 0.01 * k}\ndelay{k}_ns = {31 + k}" for k in range(12)]
    path = tmp_path / "post.log"
    path.write_text("attenuation_db = 67\n" + "\n".join(lines) + "\n")
    weights, delays = datasheet.read_tap_figures(path)
    assert weights[11] == pytest.approx(1.41) and delays[3] == 34
    path.write_text("\n".join(lines[:11]) + "\n")
    with pytest.raises(MeasurementError):
        datasheet.read_tap_figures(path)
    path.write_text("\n".join(lines).replace("weight4_ua = 1.34", "weight4_ua = 1.3.4") + "\n")
    with pytest.raises(MeasurementError):
        datasheet.read_tap_figures(path)


def test_rows_of_the_configuration_carry_their_limits():
    rows = {row.name: row for row in datasheet.read_rows("signoff/firdac.toml")}
    assert rows["sndr"].low == 80 and rows["sndr"].bench == "model"
    assert rows["mean_pos"].high == 0.03
    assert rows["inband_noise"].stretch


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(MeasurementError):
        datasheet.read_rows(tmp_path / "none.toml")


def test_source_names_the_netlist_of_each_row():
    value = Value("x", "typ", 1.0, "", "schematic")
    assert datasheet.source(Row("sndr", "model.sndr_db", ""), value) == "model"
    assert datasheet.source(Row("mean_pos", "modulator.mean_error_fs", ""), value) == \
        "schematic, extracted tap array, comparator and compensating DAC"
    assert datasheet.source(Row("offset", "comparator_offset.offset_mv", ""), value) == \
        "schematic, extracted comparator"
    assert datasheet.source(Row("weights", "comp_dac.comp_weight_ratio_max_err_pct", "", config="comp_dac"),
                            value) == "extracted"
    assert datasheet.source(Row("ota1_gain", "int1_loop.dc_gain_db", ""), value) == "schematic"
    assert datasheet.source(Row("fir", "taps.attenuation_db", "", config="tap_array"), value) == "extracted"


def test_decimator_section_carries_its_rows_and_response():
    rows = datasheet.read_rows("signoff/firdac.toml")
    values = [Value("decimator_sndr", "typ", -0.69, "dB", "configured"),
              Value("decimator_bench", "typ", 0.0, "", "configured")]
    text = datasheet.decimator_section(rows, values)
    assert "0.67 dB" in text and "51.3 dB" in text
    assert "   * - decimator_sndr" in text and "-0.69" in text and "ideal model and RTL" in text
    assert "   * - decimator_bench" in text
    assert "   * - sndr\n" not in text


def test_chopped_section_carries_the_chopped_rows_only():
    rows = datasheet.read_rows("signoff/firdac.toml")
    values = [Value("mean_chop", "typ vin=0.5", 0.0005, "FS", "configured"),
              Value("sndr_chop", "typ", 84.5, "dB", "configured"),
              Value("sndr", "typ", 83.0, "dB", "configured")]
    text = datasheet.chopped_section(rows, values)
    assert "   * - mean_chop" in text and "0.0005" in text
    assert "   * - sndr_chop" in text and "84.5" in text and "| model" not in text
    assert "   * - sndr\n" not in text and "   * - decimator_sndr" not in text
    assert "chop_spectrum.png" in text


def test_word_interface_table_holds_its_events_and_the_word_format():
    text = datasheet.word_interface_section()
    for event in ("first decision", "decimator's first sample", "new word", "first flagged word", "valid high",
                  "word held"):
        assert f"   * - {event}\n" in text
    assert "   * - first flagged word\n     - 128\n" in text
    assert "   * - word held\n     - 32 clocks (5.21 µs)\n" in text
    assert "17-bit two's complement" in text and "sign-extended from bit 16" in text
    assert "   * - all ones (+1 FS)\n     - +32768\n     - 0 1000 0000 0000 0000\n" in text
    assert "   * - all zeros (-1 FS)\n     - -32768\n     - 1 1000 0000 0000 0000\n" in text


@pytest.mark.parametrize("word, bits", [(1, "0 0000 0000 0000 0001"), (-1, "1 1111 1111 1111 1111"),
                                        (-65536, "1 0000 0000 0000 0000"), (65535, "0 1111 1111 1111 1111")])
def test_word_bits_known_answers(word, bits):
    assert datasheet.word_bits(word, 17) == bits


@pytest.mark.parametrize("word", [65536, -65537])
def test_word_bits_out_of_range_fails(word):
    with pytest.raises(ValueError):
        datasheet.word_bits(word, 17)
