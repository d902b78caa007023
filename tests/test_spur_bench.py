import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("spur_bench", ROOT / "benches/spur.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

SCHEMATIC = """** sch_path: design/cpfilter.sch
.subckt cpfilter vb up dn vtune vdda vss
*.PININFO vb:I up:I dn:I vtune:O vdda:B vss:B
XM1 x up vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1
+ m=1
XC3 vtune vss cap_cmim w=5u l=5u m=1
.ends
"""

# the same cell as sign-off writes it, with the bias and pfd beside it
SIGNED = """* The cells of bench spur
* bias
.subckt bias en vb vdd vss
XM1 vb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends bias

* cpfilter
.subckt cpfilter vb up dn vtune vdda vss
XM1  x up vdda vdda  sg13_lv_pmos w=2u l=0.5u ng=1 m=1
xc3 vtune vss cap_cmim w=5u l=5u m=1
.ends cpfilter
"""

EXTRACTED = SIGNED.replace("xc3 vtune vss cap_cmim w=5u l=5u m=1",
                           "xc3 vtune vss cap_cmim w=5u l=5u m=1\nC1 vtune vss 1.3f")


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_signed_copy_of_the_schematic_is_the_schematic(tmp_path):
    schematic = write(tmp_path, "cpfilter.spice", SCHEMATIC)
    assert bench.is_schematic([write(tmp_path, "cells.spice", SIGNED)], schematic)


def test_extraction_is_not_the_schematic(tmp_path):
    schematic = write(tmp_path, "cpfilter.spice", SCHEMATIC)
    assert not bench.is_schematic([write(tmp_path, "cells.spice", EXTRACTED)], schematic)
    resized = SIGNED.replace("w=2u l=0.5u", "w=2.2u l=0.5u")
    assert not bench.is_schematic([write(tmp_path, "resized.spice", resized)], schematic)


def test_netlist_given_as_several_files(tmp_path):
    schematic = write(tmp_path, "cpfilter.spice", SCHEMATIC)
    bias = write(tmp_path, "bias.spice", ".subckt bias en vb vdd vss\n.ends\n")
    assert bench.is_schematic([bias, schematic], schematic)
    assert not bench.is_schematic([bias, write(tmp_path, "cells.spice", EXTRACTED)], schematic)


def test_undecided_netlists_fail(tmp_path):
    schematic = write(tmp_path, "cpfilter.spice", SCHEMATIC)
    no_cell = write(tmp_path, "bias.spice", ".subckt bias en vb vdd vss\n.ends\n")
    with pytest.raises(bench.BenchError, match="no subcircuit cpfilter"):
        bench.is_schematic([no_cell], schematic)
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.is_schematic([tmp_path / "absent.spice"], schematic)
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.is_schematic([write(tmp_path, "cells.spice", SIGNED)], tmp_path / "absent.spice")
    with pytest.raises(bench.BenchError, match="2 times"):
        bench.is_schematic([write(tmp_path, "twice.spice", SIGNED + SIGNED)], schematic)
    with pytest.raises(bench.BenchError, match="no .ends"):
        bench.is_schematic([write(tmp_path, "open.spice", SIGNED.replace(".ends cpfilter", ""))], schematic)
    with pytest.raises(bench.BenchError, match="cannot be told"):
        bench.is_schematic([write(tmp_path, "cells.spice", SIGNED)], no_cell)


def signoff(monkeypatch, tmp_path, netlist):
    monkeypatch.setattr(bench, "SCHEMATIC", write(tmp_path, "cpfilter.spice", SCHEMATIC))
    values = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(netlist),
              "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.14", "SIGNOFF_CORNER": "slow"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)


def test_bench_refuses_the_schematic_before_any_run(monkeypatch, tmp_path, capsys):
    signoff(monkeypatch, tmp_path, write(tmp_path, "cells.spice", SIGNED))
    monkeypatch.setattr(sys, "argv", ["spur.py"])
    monkeypatch.setattr(bench.pump, "run", lambda *args: pytest.fail("a deck ran on the schematic"))
    with pytest.raises(bench.BenchError, match="schematic's own"):
        bench.main()
    assert "spur_dbc" not in capsys.readouterr().out


def test_bench_takes_the_schematic_only_when_asked(monkeypatch, tmp_path, capsys):
    signoff(monkeypatch, tmp_path, write(tmp_path, "cells.spice", SIGNED))
    monkeypatch.setattr(sys, "argv", ["spur.py", "--schematic"])

    def stop(*args, **keywords):
        raise bench.BenchError("stop")
    monkeypatch.setattr(bench.pump, "Locked", stop)
    monkeypatch.setattr(bench, "logic_band", lambda env: None)
    monkeypatch.setattr(bench, "oscillator_environment", lambda env, folder: env)
    with pytest.raises(bench.BenchError, match="stop"):
        bench.main()
    captured = capsys.readouterr()
    assert "cpfilter_extracted = 0" in captured.out
    assert "schematic" in captured.err


def test_bench_needs_the_corner(monkeypatch, tmp_path):
    signoff(monkeypatch, tmp_path, write(tmp_path, "cells.spice", EXTRACTED))
    monkeypatch.delenv("SIGNOFF_CORNER")
    monkeypatch.setattr(sys, "argv", ["spur.py"])
    with pytest.raises(bench.vco.BenchError, match="SIGNOFF_CORNER"):
        bench.main()


def test_pump_deck_without_inner_probes(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.14"}
    source = bench.pump.feedback_source(1.14, 2e-9, 5e-9)
    outer = bench.pump.deck(env, 0.65, source, 3e-9, 20e-9, inner=False)
    inner = bench.pump.deck(env, 0.65, source, 3e-9, 20e-9)
    assert "xcp." not in outer and "@n." not in outer
    assert "xcp.vctl" in inner and "xcp.pu" in inner and "@n." not in inner
    assert "wrdata pump.txt " + " ".join(bench.pump.OUTER_COLUMNS) in outer


def test_bench_decks_keep_to_the_ports(monkeypatch, tmp_path):
    signoff(monkeypatch, tmp_path, write(tmp_path, "cells.spice", EXTRACTED))
    monkeypatch.setattr(sys, "argv", ["spur.py"])
    decks = []

    def keep(folder, text, columns=None):
        decks.append(text)
        raise bench.BenchError("stop")
    monkeypatch.setattr(bench.pump, "run", keep)
    monkeypatch.setattr(bench, "logic_band", lambda env: None)
    monkeypatch.setattr(bench, "oscillator_environment", lambda env, folder: env)
    with pytest.raises(bench.BenchError, match="stop"):
        bench.main()
    assert decks and all("xcp." not in text for text in decks)


def test_cell_in_an_included_file(tmp_path):
    schematic = write(tmp_path, "cpfilter.spice", SCHEMATIC)
    write(tmp_path, "Extracted.spice", EXTRACTED)
    cells = write(tmp_path, "cells.spice", "* cells\n.INCLUDE Extracted.spice\n")
    assert not bench.is_schematic([cells], schematic)
    cells = write(tmp_path, "cells.spice", f".include '{tmp_path / 'signed.spice'}'\n")
    write(tmp_path, "signed.spice", SIGNED)
    assert bench.is_schematic([cells], schematic)
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.is_schematic([write(tmp_path, "cells.spice", ".include absent.spice\n")], schematic)
