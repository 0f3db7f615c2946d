"""Cell characterisation"""

import functools
import time

from oxscan import spice
from oxscan.char import benches, combinational, sequential
from oxscan.char.common import CHAR_DIR, EXTRACTED_DIR, CharError
from oxscan.char.measure import MeasureError


def characterise(cells, corners, settings, options, models="subset", extracted=EXTRACTED_DIR, out=CHAR_DIR,
                 log=print):
    """Characterise every cell at every corner in one pool of ngspice runs; returns {(cell, corner): CellResult}."""
    # write every deck, and plan the flip-flops' sessions
    plans = [combinational.plan(cell, corner, settings, options, models, extracted, out)
             for corner in corners for cell in cells if not cell.flop]
    flops = [sequential.plan(cell, corner, settings, options, models, extracted, out, log)
             for corner in corners for cell in cells if cell.flop]
    tasks = {}
    for one in flops:
        tasks |= one.tasks
        tasks[f"{one.cell.name}/{one.corner.name}/leakage"] = functools.partial(
            sequential.flop_leakage, one.cell, one.corner, one.netlist, settings, options, models,
            one.folder / "leakage", benches.GENERATOR, log)
    decks = {name: deck for one in plans for name, deck in one.decks.items()}
    tasks |= {name: functools.partial(spice.run, name, folder, text, log) for name, (folder, text) in decks.items()}
    log(f"{len(tasks)} decks and sessions for {len(cells)} cells at {len(corners)} corners, {spice.workers()} at a "
        f"time, {models} models")

    # run them side by side, the flip-flops' long sessions first
    start = time.monotonic()
    outputs = spice.run_tasks(tasks)
    log(f"ngspice runs took {time.monotonic() - start:.1f} s")

    # read back each cell's tables and leakage
    results = {}
    for one in flops + plans:
        cell, corner = one.cell, one.corner
        try:
            if cell.flop:
                result = sequential.read(one, outputs)
                result.leakage = outputs[f"{cell.name}/{corner.name}/leakage"]
            else:
                result = combinational.read(one, outputs)
        except (MeasureError, spice.SpiceError) as error:
            raise CharError(str(error)) from None
        for tables in result.arcs:
            for edge, share in tables.between.items():
                log(f"{cell.name} {tables.pin} to {tables.output} {edge} at {corner.name}: worst error between "
                    f"points {share:.0%} of the bound")
        results[cell.name, corner.name] = result
    return results
