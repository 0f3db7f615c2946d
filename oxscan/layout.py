"""Layout build"""

import sys
from pathlib import Path

from oxscan import sizing, tech
from oxscan.cells import buf, conb, edff, fill, inv, mux2, nand2, sdff, sedff, tap
from oxscan.cells.template import new_layout
from oxscan.netlist import PREFIX

GENERATORS = {"tap": tap.draw, "fill_1": fill.draw, "fill_4": fill.draw, "conb_1": conb.draw, "inv_1": inv.draw,
              "inv_4": inv.draw, "buf_2": buf.draw, "nand2_1": nand2.draw, "mux2_1": mux2.draw, "sdff_1": sdff.draw,
              "edff_1": edff.draw,
              "sedff_1": sedff.draw}


def build(names=None, out=None):
    rules = tech.load()
    table = sizing.load(rules=rules)
    out = Path(out) if out else tech.ROOT / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    for name in names or GENERATORS:
        if name not in GENERATORS or name not in table:
            raise SystemExit(f"layout: no generator or sizing for cell {name!r}")
        layout = new_layout()
        cell = GENERATORS[name](layout, rules, table[name])
        path = out / f"{PREFIX}{name}.gds"
        layout.write(str(path))
        print(f"layout: wrote {path} ({cell.width / 1000:.2f} x {cell.height / 1000:.2f} um)")


if __name__ == "__main__":
    build(sys.argv[1:] or None)
