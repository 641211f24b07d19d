"""Reading what ngspice wrote"""

import pytest

from biar import spice


def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(ref) v(fb)\n 0 0 1.2\n 1e-9 1.2 0\n 2e-9 0 1.2\n")
    table = spice.read_table(path)
    assert list(table) == ["time", "v(ref)", "v(fb)"]
    assert table["v(fb)"][1] == 0.0
    assert table["time"][2] == pytest.approx(2e-9)


@pytest.mark.parametrize("text", ["", " time v(ref)\n 0 0\n 1e-9 oops\n", " time v(ref)\n 0 0 0\n 1 1 1\n",
                                  " time v(ref)\n 0 0\n"])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "absent.txt")


def test_figure_takes_the_last_value_and_fails_when_absent():
    text = "period = 1e-9\nperiod = 1.5e-9\nother = 2\n"
    assert spice.figure(text, "period") == pytest.approx(1.5e-9)
    with pytest.raises(spice.SimulationError):
        spice.figure(text, "missing")
    with pytest.raises(spice.SimulationError):
        spice.figure("period = fast\n", "period")


def test_step_count():
    assert spice.step_count("No. of Data Rows : 1234\n") == 1234
    with pytest.raises(spice.SimulationError):
        spice.step_count("nothing here")
