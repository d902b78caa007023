#!/usr/bin/env python3
"""Writes the datasheet's characteristics table from a sign-off run's values.csv.

usage: scripts/datasheet_table.py RUN_NAME SPEC_DIR OUT_RST [CONFIG ...]

SPEC_DIR is the run's build/signoff/pll/spec, holding values.csv and the model bench's logs.
"""
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("typical", "slow", "fast")
SOURCES = {"schematic": "schematic", "extracted": "extraction", "layout": "extraction", "configured": "logic bench"}


def load_rows(configs):
    rows = []
    for config in configs:
        data = tomllib.loads(Path(config).read_text())
        for include in [data["include"]] if "include" in data else []:
            rows += load_rows([include])
        rows += data.get("spec", [])
    return rows


def extracted_cells(configs):
    """For each bench, the cells that it lists and that the configuration simulates as their extraction."""
    benches, extracted = {}, set()
    for config in configs:
        data = tomllib.loads(Path(config).read_text())
        nested = extracted_cells([data["include"]] if "include" in data else [])
        benches.update(nested[0])
        extracted |= nested[1]
        extracted |= {cell["name"] for cell in data.get("cell", []) if "extracted" in cell or "layout" in cell}
        for bench in data.get("bench", []):
            cells = bench.get("cell", [])
            benches[bench["name"]] = [cells] if isinstance(cells, str) else list(cells)
    return benches, extracted


def by_bench(configs):
    benches, extracted = extracted_cells(configs)
    return {name: sorted(set(cells) & extracted) for name, cells in benches.items()}


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    unit = row.get("unit", "")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        raise ValueError(f"row {row['name']} has no limit")
    text = f"{text} {unit}".strip()
    return text + " (stretch)" if row.get("stretch") else text


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a sign-off values file")
        for line in reader:
            if line["value"] == "":
                continue
            values.setdefault(line["row"], []).append((line["where"], float(line["value"]), line["netlist"]))
    return values


def status(row, entries):
    if not entries:
        return "not measured"
    low, high = row.get("min"), row.get("max")
    inside = all((low is None or value >= low) and (high is None or value <= high) for _, value, _ in entries)
    return "met" if inside else "missed"


def cell(entries, corner):
    found = [(where, value) for where, value, _ in entries if where.split()[0] == corner]
    if not found:
        return ""
    if len(found) == 1 and found[0][0] == corner:
        return f"{found[0][1]:.5g}"
    return ", ".join(f"{value:.5g} ({where.split(' ', 1)[1] if ' ' in where else 'own'})" for where, value in found)


def table(rows, values, run, drawn=None):
    quote = lambda text: '"' + str(text).replace('"', '""') + '"'
    lines = [".. csv-table:: Characteristics",
             '   :header: "Row", "Figure", "Limit", "typical", "slow", "fast", "Status", "Source"',
             "   :widths: 14, 32, 11, 9, 9, 9, 6, 10", ""]
    for row in rows:
        entries = values.get(row["name"], [])
        sources = sorted({SOURCES.get(netlist, netlist) for _, _, netlist in entries})
        cells = (drawn or {}).get(row["figure"].split(".")[0], [])
        blocks = "schematic" + "".join(f", extracted {name}" for name in cells)
        if "(model" in row.get("about", "") and "schematic" in sources:
            blocks = "model on schematic blocks" + "".join(f" and extracted {name}" for name in cells)
        sources = [blocks if s == "schematic" else s for s in sources]
        source = ", ".join(sources) + f", run {run}" if entries else ""
        cells = [cell(entries, corner) for corner in CORNERS]
        lines.append("   " + ", ".join(quote(text) for text in [row["name"], row.get("about", ""), limit_text(row),
                                                                  *cells, status(row, entries), source]))
    return "\n".join(lines) + "\n"


def model_figures(log_path):
    figures = {}
    for line in Path(log_path).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip().isidentifier():
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                continue
    return figures


def loop_table(spec_dir, run):
    lines = [".. csv-table:: Loop bandwidth and phase margin after trim",
             '   :header: "Corner", "Code", "Open-loop unity gain (MHz)", "Closed-loop -3 dB (MHz)", "Phase margin (deg)"',
             "   :widths: 12, 10, 26, 26, 26", ""]
    for corner in CORNERS:
        figures = model_figures(Path(spec_dir) / "model" / corner / "command.log")
        for code in ("3mhz", "6mhz", "9mhz"):
            names = [f"bw_mhz_{code}", f"closed_loop_3db_mhz_{code}", f"pm_deg_{code}"]
            missing = [name for name in names if name not in figures]
            if missing:
                raise ValueError(f"{corner}: model log lacks {', '.join(missing)}")
            lines.append(f'   "{corner}", "{code[0]} MHz", ' +
                         ", ".join(f'"{figures[name]:.3g}"' for name in names))
    return "\n".join(lines) + f"\n\nModel bench of sign-off run {run}, on the corner's schematic blocks.\n"


def main(argv):
    if len(argv) < 4:
        sys.exit(__doc__.strip())
    run, spec_dir, out = argv[1:4]
    configs = argv[4:] or ["signoff/pll.toml"]
    rows = load_rows(configs)
    values = read_values(Path(spec_dir) / "values.csv")
    text = (f".. generated by scripts/datasheet_table.py from sign-off run {run}; rerun it rather than editing\n\n"
            + table(rows, values, run, by_bench(configs)))
    if (Path(spec_dir) / "model").is_dir() or not argv[4:]:
        text += "\n" + loop_table(spec_dir, run)
    Path(out).write_text(text)


if __name__ == "__main__":
    main(sys.argv)
