import subprocess
from pathlib import Path

import pytest

from model import deck_cache, spice
from model.deck_cache import CacheError
from model.spice import SimulationError

NETLIST = """* cells
.subckt inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt buffer a y vdd vss
xa a m vdd vss inv
xb m y vdd vss inv
.ends
.subckt other a vss
r1 a vss 1k
.ends
"""

DECK = """* buffer deck
.include {header}
.include {netlist}
vdd vdd 0 1.2
xdut in out vdd 0
+ buffer
.end
"""


@pytest.fixture(autouse=True)
def fixed_version(monkeypatch):
    monkeypatch.setattr(deck_cache, "ngspice_version", lambda: "ngspice test")


def files(folder, netlist=NETLIST, header="* header\n.temp 27\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist)
    (folder / "header.spice").write_text(header)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    text = DECK.format(header=folder / "header.spice", netlist=folder / "cells.spice")
    return text, [folder / "cells.spice"], folder / ".spiceinit"


def key(folder, **changes):
    return deck_cache.deck_key(*files(folder, **changes))


def test_same_circuit_in_other_folders_has_one_key(tmp_path):
    assert key(tmp_path / "model") == key(tmp_path / "loop")


def test_a_reached_subcircuit_moves_the_key(tmp_path):
    changed = NETLIST.replace("w=0.5u", "w=0.6u")
    assert key(tmp_path / "a") != key(tmp_path / "b", netlist=changed)


def test_an_unreached_subcircuit_leaves_the_key(tmp_path):
    changed = NETLIST.replace("r1 a vss 1k", "r1 a vss 2k")
    assert key(tmp_path / "a") == key(tmp_path / "b", netlist=changed)


def test_the_header_moves_the_key(tmp_path):
    assert key(tmp_path / "a") != key(tmp_path / "b", header="* header\n.temp 105\n")


def test_the_deck_text_moves_the_key(tmp_path):
    text, netlists, spiceinit = files(tmp_path)
    assert deck_cache.deck_key(text, netlists, spiceinit) != deck_cache.deck_key(
        text.replace("1.2", "1.3"), netlists, spiceinit)


def test_a_missing_include_fails(tmp_path):
    text, netlists, spiceinit = files(tmp_path)
    with pytest.raises(CacheError, match="missing"):
        deck_cache.deck_key(text.replace("header.spice", "absent.spice"), netlists, spiceinit)


def test_a_subcircuit_without_ends_fails(tmp_path):
    with pytest.raises(CacheError, match="no .ends"):
        key(tmp_path, netlist=NETLIST.rsplit(".ends", 1)[0])


def test_closure_follows_nested_calls():
    blocks, _ = deck_cache.split_netlist(NETLIST)
    assert deck_cache.closure({"buffer"}, blocks) == ["buffer", "inv"]
    assert deck_cache.closure({"sg13_lv_nmos"}, blocks) == []


def test_an_entry_restores_what_it_stored(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.log").write_text("vdda = 1.0\n")
    (run / "tank.txt").write_text("1 2\n")
    (run / "deck.sp").write_text("* own\n")
    with deck_cache.entry("k1") as entry:
        assert entry.store(run)
    again = tmp_path / "again"
    again.mkdir()
    with deck_cache.entry("k1") as entry:
        assert entry.restore(again)
    assert sorted(path.name for path in again.iterdir()) == ["run.log", "tank.txt"]
    assert (again / "tank.txt").read_text() == "1 2\n"


def test_a_damaged_entry_is_a_miss(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.log").write_text("vdda = 1.0\n")
    with deck_cache.entry("k2") as entry:
        entry.store(run)
    (deck_cache.FOLDER / "k2" / "run.log").write_text("vdda = 1.00\n")
    with deck_cache.entry("k2") as entry:
        assert not entry.restore(tmp_path / "run")


def test_a_large_file_is_kept_too(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "tank.txt").write_text("0 1\n" * 400000)
    with deck_cache.entry("k3") as entry:
        assert entry.store(run)
        assert entry.restore(tmp_path)
    assert (tmp_path / "tank.txt").stat().st_size == (run / "tank.txt").stat().st_size


COIL = """* coil
.subckt coil p n vss
l1 p n 1n
.ends
"""
TOP = """* top level
.subckt top a y vdd vss
xb a y vdd vss buffer
.ends
"""


def test_a_netlist_with_the_coil_and_top_appended_keeps_the_key(tmp_path):
    coil = tmp_path / "coil.spice"
    coil.write_text(COIL)
    keys = []
    for name, netlist in (("model", NETLIST), ("loop", NETLIST + COIL + TOP)):
        text, netlists, spiceinit = files(tmp_path / name, netlist=netlist)
        text = text.replace(".end\n", f".include {coil}\nxl out 0 0 coil\n.end\n")
        keys.append(deck_cache.deck_key(text, netlists, spiceinit))
    assert keys[0] == keys[1]


def test_comments_outside_subcircuits_leave_the_key_and_statements_move_it(tmp_path):
    plain = key(tmp_path / "a")
    assert key(tmp_path / "b", netlist="* the cells of bench loop\n" + NETLIST) == plain
    assert key(tmp_path / "c", netlist=".param wire=2f\n" + NETLIST) != plain


def fake_ngspice(monkeypatch, outputs):
    calls = []

    def run(command, cwd, stdout, **kwargs):
        calls.append(Path(cwd).name)
        stdout.write(outputs.pop(0))
        stdout.flush()
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(spice.subprocess, "run", run)
    return calls


def environment(tmp_path, folder):
    text, netlists, _ = files(tmp_path / "cells")
    return spice.Environment(tmp_path / "cells" / "header.spice", netlists, tmp_path / folder, "typical", 1.2,
                             27), text


def test_the_second_run_of_a_deck_takes_the_first_ones_log(tmp_path, monkeypatch):
    calls = fake_ngspice(monkeypatch, ["vdda = 1.0\n"])
    env, text = environment(tmp_path, "model")
    assert "vdda = 1.0" in spice.run_deck(env, "settle", text)
    other, _ = environment(tmp_path, "loop")
    assert "vdda = 1.0" in spice.run_deck(other, "settle", text)
    assert calls == ["settle"]
    assert (tmp_path / "loop" / "settle" / "run.log").read_text() == "vdda = 1.0\n"


def test_a_failed_run_is_not_kept(tmp_path, monkeypatch):
    calls = fake_ngspice(monkeypatch, ["Error: unknown subckt\n", "vdda = 1.0\n"])
    env, text = environment(tmp_path, "model")
    with pytest.raises(SimulationError):
        spice.run_deck(env, "settle", text)
    assert "vdda = 1.0" in spice.run_deck(env, "settle", text)
    assert calls == ["settle", "settle"]


def test_a_changed_model_library_moves_the_key(tmp_path):
    library = tmp_path / "models.lib"
    library.write_text("* models\n")
    header = f"* header\n.lib {library} mos_tt\n.temp 27\n"
    before = key(tmp_path / "a", header=header)
    library.write_text("* models, renewed\n")
    assert key(tmp_path / "b", header=header) != before
