"""Reading what ngspice wrote"""

import subprocess
import sys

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


PIECES = """* pieces
vsrc in 0 pulse(0 1 1n 50p 50p 2n 4n)
r1 in out 1k
c1 out 0 1p
.tran 10p {stop} 0 20p
.control
set wr_singlescale
set wr_vecnames
stop when time > 20n
run
wrdata part.txt v(out)
shell mv part.txt piece_0.txt
delete all
resume
wrdata part.txt v(out)
shell mv part.txt piece_1.txt
.endc
.end
"""


def test_a_watched_run_stops_once_done_and_runs_on_otherwise(tmp_path):
    deck = PIECES.format(stop="20u")
    first = tmp_path / "early/piece_0.txt"
    _, cpu, early = spice.run_until(deck, tmp_path / "early", "pieces", first.is_file)
    assert early and cpu >= 0
    assert spice.read_table(tmp_path / "early/piece_0.txt")["time"][-1] == pytest.approx(20e-9, rel=0.01)
    assert not (tmp_path / "early/piece_1.txt").exists()
    _, _, early = spice.run_until(PIECES.format(stop="40n"), tmp_path / "late", "pieces", lambda: False)
    assert not early
    assert spice.read_table(tmp_path / "late/piece_1.txt")["time"][-1] == pytest.approx(40e-9, rel=0.01)


def test_a_pause_is_an_error_unless_the_deck_asked_for_it(tmp_path):
    deck = PIECES.format(stop="40n")
    spice.run(deck, tmp_path, "pieces", paused=True)
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "pieces")
    with pytest.raises(spice.SimulationError):
        spice.run_until(deck.replace("r1 in out 1k", "x1 in out nosuch"), tmp_path, "broken", lambda: False)


def busy_child(seconds):
    code = f"import time\nend = time.process_time() + {seconds}\nwhile time.process_time() < end: pass\n"
    return subprocess.Popen([sys.executable, "-c", code])


def test_wait_child_gives_each_child_its_own_cpu():
    from concurrent.futures import ThreadPoolExecutor

    children = [busy_child(0.4), busy_child(0.8)]
    assert spice.wait_child(children[0], block=False) is None
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = list(pool.map(spice.wait_child, children))
    assert found[0] == pytest.approx(0.4, abs=0.15)
    assert found[1] == pytest.approx(0.8, abs=0.15)
    assert [child.returncode for child in children] == [0, 0]
