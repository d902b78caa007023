import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WRITERS = [("model/gain_table.py", "rtl/gain_table.svh", "gain table"),
           ("model/zero_target.py", "rtl/zclk_target.svh", "zclk target")]


def run(script, *args):
    return subprocess.run([sys.executable, str(ROOT / script), *args], capture_output=True, text=True)


def test_committed_tables_write_the_committed_headers(tmp_path):
    for script, header, _ in WRITERS:
        out = tmp_path / Path(header).name
        assert run(script, "--out", str(out)).returncode == 0
        assert out.read_text() == (ROOT / header).read_text()


def test_garbled_or_missing_table_fails_without_writing(tmp_path):
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("vbcode;gain\n1;2\n")
    for script, _, label in WRITERS:
        for table in (garbled, tmp_path / "missing.csv"):
            out = tmp_path / "out.svh"
            result = run(script, "--csv", str(table), "--out", str(out))
            assert result.returncode == 1
            assert result.stderr.startswith(label + ":")
            assert not out.exists()
