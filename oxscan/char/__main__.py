"""Characterisation command"""

import argparse
import sys
import time
from pathlib import Path

from oxscan import sizing, spice, tech
from oxscan.char import liberty, settings as char_settings
from oxscan.char.characterise import characterise
from oxscan.char.common import CHAR_DIR, CharError
from oxscan.char.measure import MeasureError

COMMAND = "python3 -m oxscan.char"
LIB_DIR = tech.ROOT / "build" / "lib"


def log(line):
    print(f"char: {line}", flush=True)


def arguments(argv):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Characterise the cells and write Liberty.")
    parser.add_argument("out", nargs="?", default=str(LIB_DIR), help="folder for the Liberty files")
    parser.add_argument("--models", choices=spice.MODEL_KINDS, default="subset")
    parser.add_argument("--benchmark", nargs=2, metavar=("CELL", "CORNER"),
                        help="time one cell at one corner with the model subset and with the full library")
    return parser.parse_args(argv)


def benchmark(table, corners, settings, options, cell, corner):
    if cell not in table or not table[cell].outputs:
        raise CharError(f"{cell} is no characterised cell of the sizing table")
    if corner not in corners:
        raise CharError(f"{corner} is no corner of the sign-off limits")
    for models in spice.MODEL_KINDS:
        start = time.monotonic()
        characterise([table[cell]], [corners[corner]], settings, options, models,
                     out=CHAR_DIR / "benchmark" / models, log=lambda line: None)
        log(f"benchmark: {cell} at {corner} with the {models} models took {time.monotonic() - start:.1f} s")


def main(argv=None):
    args = arguments(argv)
    start = time.monotonic()
    rules = tech.load()
    table = sizing.load(rules=rules)
    settings = char_settings.load()
    options = spice.read_options()
    corners = spice.read_corners()
    if args.benchmark:
        benchmark(table, corners, settings, options, *args.benchmark)
        return
    timed = [cell for cell in table.values() if cell.outputs]
    results = characterise(timed, list(corners.values()), settings, options, args.models, log=log)

    # write one library a corner
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    generator = f"{COMMAND} from cells/sizing.toml, cells/characterisation.toml and the netlists of signoff extract"
    for corner in corners.values():
        path = out / f"{liberty.library_name(corner)}.lib"
        path.write_text(liberty.render(corner, list(table.values()), results, settings, rules, generator))
        log(f"wrote {path}")
    log(f"{len(timed)} cells at {len(corners)} corners with the {args.models} models took "
        f"{time.monotonic() - start:.1f} s on {spice.workers()} cores")


if __name__ == "__main__":
    try:
        main()
    except (CharError, MeasureError, spice.SpiceError, char_settings.SettingsError, liberty.LibertyError,
            tech.RuleError) as error:
        print(f"char: error: {error}", file=sys.stderr)
        sys.exit(1)
