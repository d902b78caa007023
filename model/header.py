"""Command line of the generated SystemVerilog headers: a committed CSV in, one .svh out."""
import argparse
import sys
from pathlib import Path


def main(description, csv_path, svh_path, read_csv, svh_text, error_type, label):
    """Write svh_text(read_csv(csv)) to the header; a malformed table exits 1 with the writer's label."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--csv", default=str(csv_path))
    parser.add_argument("--out", default=str(svh_path))
    args = parser.parse_args()
    try:
        text = svh_text(read_csv(args.csv))
    except error_type as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    return 0
