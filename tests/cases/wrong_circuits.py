# ============================================================================
# wrong_circuits.py    Broken copies of a full adder for the yield bench
# ============================================================================

import re
import sys
from pathlib import Path

from vela_carry import spec
from vela_carry.studies import sequence, yield_bench

CELL    = "vc_fa_mirror_x1"
HEADER  = re.compile(rf"^\.subckt {CELL} A B CI S CO VDD VSS$", re.M)
DEVICE  = re.compile(r"^(X\w+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_nmos|sg13_lv_pmos)\b(.*)$", re.M)


def banner(source, change):
    return (f"* {CELL} with a deliberate fault, for the yield bench's own test\n"
            f"* Written by `python tests/cases/wrong_circuits.py {source}` from the\n"
            f"* netlist that `signoff extract signoff/vela_carry.toml {CELL}` wrote.\n"
            f"* {change}\n")


def swapped(text, source):
    """Trade the nets of S and CO inside the cell, so that any port order keeps the fault"""
    if len(HEADER.findall(text)) != 1:
        raise SystemExit(f"{source}: no single .subckt {CELL} A B CI S CO VDD VSS line")
    start = HEADER.search(text).end()
    body = re.sub(r"(?<=\s)(S|CO)(?=\s)", lambda match: {"S": "CO", "CO": "S"}[match.group(1)], text[start:])
    change = "The nets S and CO trade names inside the cell, so the sum drives CO and the carry drives S."
    return banner(source, change) + text[:start] + body


def series_open(text, source):
    """Cut the A device of the series A-B pull-down away from nmos_series"""
    found = [match for match in DEVICE.finditer(text)
             if match.group(6) == "sg13_lv_nmos" and match.group(3) == "A"
             and "nmos_series" in (match.group(2), match.group(4))
             and "VSS" in (match.group(2), match.group(4))]
    if len(found) != 1:
        raise SystemExit(f"{source}: {len(found)} NMOS devices join VSS to nmos_series under gate A, not one")
    match = found[0]

    # Both terminals on VSS, so the cell keeps its nets and devices and A its gate load
    line = f"{match.group(1)} VSS A VSS {match.group(5)} {match.group(6)}{match.group(7)}"
    body = text[:match.start()] + line + text[match.end():]
    change = (f"Device {match.group(1)}, the A transistor of the series A-B pull-down of carry_n,\n"
              "* has both terminals on VSS, so carry_n floats at vector 110.")
    return banner(source, change) + body


def counting_deck(command):
    """The cell's yield deck driven in counting order, the walk that the bench replaces"""
    pins = yield_bench.cell_pins(Path("cdl") / f"{CELL}.cdl", CELL)
    counting = sequence.vectors(len(pins.inputs)) + ["0" * len(pins.inputs)]
    return yield_bench.render(CELL, pins, counting, yield_bench.settings(spec.load()), command,
                              name=f"yield_counting_{CELL}")


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python tests/cases/wrong_circuits.py build/extracted/vc_fa_mirror_x1.spice")
    source = argv[0]
    text = Path(source).read_text()
    out = Path(__file__).parent
    (out / f"{CELL}_outputs_swapped.spice").write_text(swapped(text, source))
    (out / f"{CELL}_series_open.spice").write_text(series_open(text, source))
    command = f"python tests/cases/wrong_circuits.py {source}"
    (out / f"yield_counting_{CELL}.sp").write_text(counting_deck(command))


if __name__ == "__main__":
    main(sys.argv[1:])
