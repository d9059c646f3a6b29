import pytest

from dietune import model_records, records


def test_tables_are_read_with_their_columns(tmp_path):
    path = tmp_path / "sweep_q.txt"
    path.write_text("# qcode f0_hz q\n0 1e6 3.5\n1 1e6 2.8\n")
    data = model_records.table_of(path, ("qcode", "f0_hz", "q"))
    assert data.shape == (2, 3)
    assert data[1, 2] == pytest.approx(2.8)


@pytest.mark.parametrize("text", ["", "# qcode f0_hz\n0 1e6\n", "# qcode f0_hz q\n0 1e6 x\n",
                                  "# qcode f0_hz q\n0 1e6 nan\n", "# qcode f0_hz q\n0 1e6\n"])
def test_missing_or_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "sweep_q.txt"
    path.write_text(text)
    with pytest.raises(records.RecordError):
        model_records.table_of(path, ("qcode", "f0_hz", "q"))


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(records.RecordError):
        model_records.table_of(tmp_path / "none.txt", ("code",))
