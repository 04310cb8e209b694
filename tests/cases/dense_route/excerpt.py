# ============================================================================
# excerpt.py    Judge cases cut from two dense route run folders
# ============================================================================

import sys
from pathlib import Path

HERE    = Path(__file__).resolve().parent
LOG     = "route.log"
REPORT  = "drc.rpt"
KEPT    = ("OpenROAD ", "[WARNING", "[ERROR", "[INFO DRT-0165]", "[INFO DRT-0166]", "[INFO DRT-0194]",
           "[INFO DRT-0195]", "[INFO DRT-0198]", "[INFO DRT-0199]", "#", "dense: ")


def excerpt(folder):
    return [line for line in (Path(folder) / LOG).read_text().splitlines() if line.startswith(KEPT)]


def header(source, change):
    return [f"Excerpt of {source}/{LOG}, written by `python tests/cases/dense_route/excerpt.py`.", change]


def write(name, lines, report):
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    (folder / LOG).write_text("\n".join(lines) + "\n")
    if report is None:
        (folder / REPORT).unlink(missing_ok=True)
    else:
        (folder / REPORT).write_text(report)


def replace_first(lines, old, new):
    index = next(index for index, line in enumerate(lines) if line.startswith(old))
    return lines[:index] + [new] + lines[index + 1:]


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python tests/cases/dense_route/excerpt.py CLEAN_RUN FAILED_RUN")
    clean, failed = (Path(argument) for argument in arguments)
    clean_lines = excerpt(clean)
    failed_lines = excerpt(failed)
    clean_report = (clean / REPORT).read_text()
    failed_report = (failed / REPORT).read_text()
    if clean_report or not failed_report:
        raise SystemExit(f"{clean} must hold an empty {REPORT} and {failed} a full one")

    write("clean", header(clean, "No line is changed.") + clean_lines, clean_report)
    write("violations", header(failed, "No line is changed.") + failed_lines, failed_report)

    # Pin access stops the run at its first pin without a point
    access = next(index for index, line in enumerate(clean_lines) if line.startswith("[INFO DRT-0165]"))
    write("no_access_point",
          header(clean, "Cut after the start of pin access, with the error by which OpenROAD stops on a pin "
                        "without an access point added.")
          + clean_lines[:access + 1]
          + ["[ERROR DRT-0073] No access point for r1_19/S.", "Error: route.tcl, 46 DRT-0073"], None)
    write("one_pin_without_access",
          header(clean, "The first count of pins without an access point is 1.")
          + replace_first(clean_lines, "#stdCellPinNoAp", "#stdCellPinNoAp        = 1"), clean_report)
    write("no_violation_line",
          header(clean, "Every violation count is dropped.")
          + [line for line in clean_lines if not line.startswith("[INFO DRT-0199]")], clean_report)
    last = max(index for index, line in enumerate(clean_lines) if line.startswith("[INFO DRT-0199]"))
    write("garbled_line",
          header(clean, "The last violation count reads a letter O for the digit.")
          + clean_lines[:last] + ["[INFO DRT-0199]   Number of violations = O."] + clean_lines[last + 1:],
          clean_report)
    write("report_disagrees",
          header(failed, f"The {REPORT} lists its one violation twice.") + failed_lines,
          failed_report + failed_report)
    write("cut_short",
          header(clean, "The lines from the end of detailed routing on are dropped.")
          + clean_lines[:next(index for index, line in enumerate(clean_lines)
                              if line.startswith("[INFO DRT-0198]"))], clean_report)


if __name__ == "__main__":
    main(sys.argv[1:])
