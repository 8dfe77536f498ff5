import pytest

from firdac import jitter
from firdac.measure import MeasurementError

ROWS = [(0.0, 85.7, 85.8), (1.0, 77.0, 56.1), (2.0, 71.7, 50.0)]


def test_penalty_is_fir_minus_nrz_at_the_point():
    assert jitter.penalty_at(ROWS) == pytest.approx(20.9)
    assert jitter.penalty_at(ROWS, 2.0) == pytest.approx(21.7)
    assert jitter.penalty_at([(1.0, 56.1, 77.0)]) == pytest.approx(-20.9)


def test_missing_point_fails():
    with pytest.raises(MeasurementError, match="1.5 ns"):
        jitter.penalty_at(ROWS, 1.5)


def test_csv_round_trip(tmp_path):
    path = tmp_path / "jitter.csv"
    jitter.write_csv(ROWS, path)
    assert path.read_text().splitlines()[0] == "jitter_ns,fir_db,nrz_db"
    assert jitter.read_csv(path) == [pytest.approx(row) for row in ROWS]


def test_csv_with_other_columns_fails(tmp_path):
    path = tmp_path / "jitter.csv"
    path.write_text("jitter_ns,nrz_db,fir_db\n1.000,56.1,77.0\n")
    with pytest.raises(MeasurementError, match="columns"):
        jitter.read_csv(path)
