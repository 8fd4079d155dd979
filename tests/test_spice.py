# ngspice runner

import pytest

from conftest import need
from ken_sizer import spice

INIT = ["set num_threads=1"]


def test_printed_figures_are_read(tmp_path):
    need("ngspice")
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\nlet half = v(a)/2\nprint half\n.endc\n.end\n"
    values = spice.run(deck, INIT, tmp_path)
    print(values)
    assert values["v(b)"] == pytest.approx(0.75)
    assert values["half"] == pytest.approx(0.5)


def test_error_in_deck_fails(tmp_path):
    need("ngspice")
    deck = "* broken\nv1 a 0 1\nx1 a 0 nosuchcell\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, INIT, tmp_path)


def test_run_without_figures_fails(tmp_path):
    need("ngspice")
    deck = "* silent\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="no figure"):
        spice.run(deck, INIT, tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run("* nothing\n.end\n", INIT, tmp_path)
