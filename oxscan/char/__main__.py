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
REFUSED = (CharError, MeasureError, spice.SpiceError, char_settings.SettingsError, liberty.LibertyError,
           tech.RuleError)


def log(line):
    print(f"char: {line}", flush=True)


def arguments(argv):
    parser = argparse.ArgumentParser(prog=COMMAND,
                                     description="Characterise cells and write one Liberty file a corner.")
    parser.add_argument("cells", nargs="*", metavar="CELL",
                        help="cell of the sizing table to characterise (default: every cell with outputs)")
    parser.add_argument("--corner", action="append", default=[], metavar="NAME",
                        help="corner of the sign-off limits, which may be given more than once (default: every corner)")
    parser.add_argument("--out", default=str(LIB_DIR), metavar="DIR", help="folder for the Liberty files")
    parser.add_argument("--models", choices=spice.MODEL_KINDS, default="subset")
    parser.add_argument("--benchmark", nargs=2, metavar=("CELL", "CORNER"),
                        help="time one cell at one corner with the model subset and with the full library")
    return parser.parse_intermixed_args(argv)


def chosen_cells(table, names):
    """The named cells in the order of the sizing table, or every cell with outputs when none is named."""
    for name in names:
        if name not in table:
            hint = " (the Liberty folder is given with --out)" if "/" in name else ""
            raise CharError(f"{name} is no cell of the sizing table, which holds {', '.join(table)}{hint}")
        if not table[name].outputs:
            raise CharError(f"{name} has no outputs, so it has nothing to characterise")
    return [cell for cell in table.values() if cell.outputs and (not names or cell.name in names)]


def chosen_corners(corners, names):
    """The named corners in the order of the sign-off limits, or every corner when none is named."""
    for name in names:
        if name not in corners:
            raise CharError(f"{name} is no corner of the sign-off limits, which name {', '.join(corners)}")
    return [corner for corner in corners.values() if not names or corner.name in names]


def benchmark(table, corners, settings, options, cell, corner):
    [cell] = chosen_cells(table, [cell])
    [corner] = chosen_corners(corners, [corner])
    for models in spice.MODEL_KINDS:
        start = time.monotonic()
        characterise([cell], [corner], settings, options, models, out=CHAR_DIR / "benchmark" / models,
                     log=lambda line: None)
        log(f"benchmark: {cell.name} at {corner.name} with the {models} models took "
            f"{time.monotonic() - start:.1f} s")


def main(argv=None):
    args = arguments(argv)
    start = time.monotonic()
    rules = tech.load()
    table = sizing.load(rules=rules)
    settings = char_settings.load()
    options = spice.read_options()
    corners = spice.read_corners()
    if args.benchmark:
        if args.cells or args.corner:
            raise CharError("--benchmark names its own cell and corner, so it takes no CELL or --corner")
        benchmark(table, corners, settings, options, *args.benchmark)
        return

    # check every name before any deck is written
    timed = chosen_cells(table, args.cells)
    chosen = chosen_corners(corners, args.corner)
    log(f"characterising {', '.join(cell.name for cell in timed)} at {', '.join(corner.name for corner in chosen)}")
    results = characterise(timed, chosen, settings, options, args.models, log=log)

    # write one library a corner, with the cells without outputs
    names = {cell.name for cell in timed}
    held = [cell for cell in table.values() if cell.name in names or not cell.outputs]
    plain = [cell.name for cell in table.values() if not cell.outputs]
    content = f"{', '.join(cell.name for cell in timed)} characterised"
    if plain:
        content += f" and {', '.join(plain)} without outputs"
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    generator = f"{COMMAND} from cells/sizing.toml, cells/characterisation.toml and the netlists of signoff extract"
    for corner in chosen:
        path = out / f"{liberty.library_name(corner)}.lib"
        path.write_text(liberty.render(corner, held, results, settings, rules, generator))
        log(f"wrote {path}, which holds {content}")
    log(f"{len(timed)} cells at {len(chosen)} corners with the {args.models} models took "
        f"{time.monotonic() - start:.1f} s on {spice.workers()} cores")


def command(argv=None):
    """Run the command, and turn a refused input or a failed run into one error line and status 1."""
    try:
        main(argv)
    except REFUSED as error:
        print(f"char: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(command())
