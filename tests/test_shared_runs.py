"""Shared deck runs (model/spice.py): what the digest holds and what a second run copies."""

import pytest

from model import spice

HEADER = "* tt fs_ua={fs} study=sndr\n.temp 27\n.param vdd=1.8\n.param fs_ua={fs}\n"
NETLIST = "* The cells of bench {bench}\n.subckt divider top mid\nr1 top mid {r}\nr2 mid 0 1k\n.ends divider\n"
DECK = """shared divider
.include {parts}
vtop top 0 {{vdd}}
xdut top mid divider
.control
op
let ratio = v(mid) / v(top)
echo "ratio = $&ratio"
echo "$&ratio" > ratio.txt
quit
.endc
.end
"""


def case(root, name, fs=50, bench="model", r="1k", deck=DECK):
    """A run folder as the sign-off gives one: header, netlist, and the deck written by run_deck."""
    folder = root / name
    folder.mkdir()
    (folder / "header.spice").write_text(HEADER.format(fs=fs))
    (folder / "cells.spice").write_text(NETLIST.format(bench=bench, r=r))
    return folder, deck.format(parts=root / "parts.sp")


@pytest.fixture
def store(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    monkeypatch.setattr(spice, "STORE", tmp_path / "store")
    (tmp_path / "parts.sp").write_text("* no devices\n")
    return tmp_path


def enter(monkeypatch, folder, fs):
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_FS_UA", str(fs))


def digest(monkeypatch, folder, text, fs):
    enter(monkeypatch, folder, fs)
    header = spice.numeric_header(folder)
    deck = folder / "deck.sp"
    title, body = text.split("\n", 1)
    deck.write_text(f"{title}\n.include {header}\n.include {folder / 'cells.spice'}\n{body}")
    return spice.deck_digest(deck, header, folder / "cells.spice")


def test_unread_range_and_comments_leave_the_digest(store, monkeypatch):
    first, text = case(store, "a", fs=50, bench="model")
    second, _ = case(store, "b", fs=12.5, bench="tone")
    assert digest(monkeypatch, first, text, 50) == digest(monkeypatch, second, text, 12.5)


def test_a_read_range_enters_the_digest(store, monkeypatch):
    reading = DECK.replace("vtop top 0 {{vdd}}", "vtop top 0 {{fs_ua}}")
    first, text = case(store, "a", fs=50, deck=reading)
    second, _ = case(store, "b", fs=12.5, deck=reading)
    assert digest(monkeypatch, first, text, 50) != digest(monkeypatch, second, text, 12.5)


def test_devices_and_included_files_enter_the_digest(store, monkeypatch):
    first, text = case(store, "a")
    other, _ = case(store, "b", r="2k")
    before = digest(monkeypatch, first, text, 50)
    assert digest(monkeypatch, other, text, 50) != before
    (store / "parts.sp").write_text("* another version\n.param spare=1\n")
    assert digest(monkeypatch, first, text, 50) != before


def test_a_deck_that_reads_a_file_at_run_time_is_not_shared(store, monkeypatch):
    reading = DECK.replace("vtop top 0 {{vdd}}", "vtop top 0 pwl file=drive.txt")
    folder, text = case(store, "a", deck=reading)
    with pytest.raises(spice.SimulationError, match="reads files at run time"):
        digest(monkeypatch, folder, text, 50)


def test_second_run_copies_the_first(store, monkeypatch):
    first, text = case(store, "a", fs=50)
    enter(monkeypatch, first, 50)
    spice.run_deck(first, "divider", text, shared=True)
    assert (first / "cpu_seconds.txt").read_text().startswith("divider ")

    second, _ = case(store, "b", fs=12.5)
    enter(monkeypatch, second, 12.5)
    log = spice.run_deck(second, "divider", text, shared=True)
    assert (second / "cpu_seconds.txt").read_text().startswith("divider_shared ")
    assert float((second / "ratio.txt").read_text()) == pytest.approx(0.5)
    assert "ratio = 0.5" in log.read_text()

    # a run with other devices simulates again
    third, _ = case(store, "c", r="3k")
    enter(monkeypatch, third, 50)
    spice.run_deck(third, "divider", text, shared=True)
    assert (third / "cpu_seconds.txt").read_text().startswith("divider ")
    assert float((third / "ratio.txt").read_text()) == pytest.approx(0.25)


def test_an_entry_with_a_file_left_out_is_run_again(store, monkeypatch):
    first, text = case(store, "a")
    enter(monkeypatch, first, 50)
    spice.run_deck(first, "divider", text, shared=True)
    (entry,) = [path for path in spice.STORE.iterdir() if path.is_dir()]
    (entry / "ratio.txt").unlink()

    second, _ = case(store, "b")
    enter(monkeypatch, second, 50)
    spice.run_deck(second, "divider", text, shared=True)
    assert (second / "cpu_seconds.txt").read_text().startswith("divider ")
    assert (entry / "ratio.txt").is_file()
