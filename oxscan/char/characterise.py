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
    plans = [combinational.plan(cell, corner, settings, options, models, extracted, out, log)
             for corner in corners for cell in cells if not cell.flop]
    flops = [sequential.plan(cell, corner, settings, options, models, extracted, out, log)
             for corner in corners for cell in cells if cell.flop]
    tasks = {}
    for one in flops:
        tasks |= one.tasks
        tasks[f"{one.cell.name}/{one.corner.name}/leakage"] = functools.partial(
            sequential.flop_leakage, one.cell, one.corner, one.netlist, settings, options, models,
            one.folder / "leakage", benches.GENERATOR, log)
    for one in plans:
        tasks |= one.tasks
    log(f"{len(tasks)} decks and sessions for {len(cells)} cells at {len(corners)} corners, {spice.workers()} at a "
        f"time, {models} models")

    # run them side by side, the flip-flops' long sessions first, and time each one
    start = time.monotonic()
    seconds = {}
    outputs = spice.run_tasks({name: functools.partial(timed, task, seconds, name) for name, task in tasks.items()})
    log(f"ngspice runs took {time.monotonic() - start:.1f} s on {spice.workers()} cores")
    energy = cost({name: value for name, value in seconds.items() if name.endswith("energy")})
    for (cell, corner), total in cost(seconds).items():
        log(f"cost of {cell} at {corner}: {total:.1f} CPU s, of which {energy.get((cell, corner), 0.0):.1f} CPU s "
            "for the input pin energy")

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


def timed(task, seconds, name):
    """Run one task and keep its run time, which is its CPU time, since each task runs one single-threaded ngspice."""
    start = time.monotonic()
    found = task()
    seconds[name] = time.monotonic() - start
    return found


def cost(seconds):
    """{(cell, corner): CPU seconds} summed over the tasks, which are named CELL/CORNER/JOB."""
    totals = {}
    for name, value in seconds.items():
        parts = name.split("/")
        if len(parts) < 3:
            raise CharError(f"task {name} is not named CELL/CORNER/JOB")
        totals[parts[0], parts[1]] = totals.get((parts[0], parts[1]), 0.0) + value
    return dict(sorted(totals.items()))
