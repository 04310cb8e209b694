# ============================================================================
# area.py    Cell widths in sites beside their kit equivalents
# ============================================================================

import argparse
import sys
from pathlib import Path

from vela_carry import command, kit
from vela_carry.views import kit_equivalent
from vela_carry.views.kit_equivalent import KitEquivalentError

ROOT = Path(__file__).resolve().parents[3]


class AreaError(Exception):
    pass


def cell_size(lef_path, cell):
    macro = kit.read_macro(lef_path, cell)
    return macro.width, macro.height


def rows(cells, root=ROOT):
    site = kit.read_site(kit.paths().lef)
    table = []
    for cell in cells:
        width, height = cell_size(root / "build" / "lef" / f"{cell}.lef", cell)
        sites = width / site.width
        if abs(sites - round(sites)) > 1e-6:
            raise AreaError(f"{cell} is {width} um wide, not a whole number of sites")
        mapping = kit_equivalent.map_cell(cell)
        kit_cells = " + ".join(f"{count} {name}" if count > 1 else name
                               for name, count in sorted(mapping.cells.items()))
        table.append((cell, int(round(sites)), width, width * height, mapping.area, kit_cells))
    return table


def render(table):
    lines = [f"{'cell':<18} {'sites':>5} {'width um':>9} {'area um2':>9} {'kit um2':>9} {'ratio':>6}  kit equivalent"]
    for cell, sites, width, area, kit_area, kit_cells in table:
        lines.append(f"{cell:<18} {sites:>5} {width:>9.2f} {area:>9.2f} {kit_area:>9.2f} "
                     f"{area / kit_area:>6.2f}  {kit_cells}")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m vela_carry.views.area",
                                     description="Print the cell widths beside their kit equivalents.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    options = parser.parse_args(arguments)
    try:
        text = render(rows(options.cells))
        report = ROOT / "build" / "reports" / "area.txt"
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(text)
    except (AreaError, KitEquivalentError, kit.KitError, *command.FILE_ERRORS) as error:
        return command.stop("area", error)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
