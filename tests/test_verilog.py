# ============================================================================
# test_verilog.py    Tests of the Verilog models made from the Liberty
# ============================================================================

import itertools
import re
import subprocess
from collections import Counter
from functools import lru_cache

import pytest

from test_logic import TRUTH
from vela_carry import liberty, logic, spec
from vela_carry.models import verilog
from vela_carry.models.verilog import VerilogError

ROOT     = spec.ROOT
LIBERTY  = ROOT / "lib" / "vela_carry_typ_1p20V_25C.lib"
CELLS    = ["vc_maj3_x1", "vc_ha_x1", "vc_fa_mirror_x1", "vc_fa_mirror_ts"]
SENSES   = {"+": "positive_unate", "-": "negative_unate"}

# The Verilog carries six significant digits of each Liberty entry
DIGITS   = 1e-5

PATH = re.compile(r"^\s*(?:if\s*\((?P<condition>.+)\)\s*|(?P<default>ifnone)\s+)?"
                  r"\((?P<related>\w+)\s*(?P<polarity>[+-]?)=>\s*(?P<output>\w+)\)\s*"
                  r"=\s*\(\s*(?P<rise>[^,\s]+)\s*,\s*(?P<fall>[^)\s]+)\s*\)\s*;\s*$")


# ----------------------------------------------------------------------------
# Reading the committed views
# ----------------------------------------------------------------------------

@lru_cache(maxsize=1)
def library():
    return liberty.read(LIBERTY)


def nominal():
    grid = spec.load().characterisation
    return grid.nominal_slew_ns, grid.nominal_load_pf


def verilog_text(cell):
    return (ROOT / "verilog" / f"{cell}.v").read_text()


def ports(text, direction):
    found = re.search(rf"^\s*{direction}\s+([\w\s,]+);", text, re.M)
    assert found, f"no {direction} declaration"
    return [name.strip() for name in found.group(1).split(",")]


def specify_paths(text):
    block = re.search(r"^\s*specify\s*$(.*?)^\s*endspecify\s*$", text, re.M | re.S)
    assert block, "no specify block"
    lines = [line for line in block.group(1).splitlines() if line.strip()]
    paths = []
    for line in lines:
        found = PATH.match(line)
        assert found, f"cannot read specify line '{line}'"
        paths.append(found.groupdict())
    return paths


def states(inputs):
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, bits))


def held_verilog(condition, inputs):
    """Input states where a specify condition holds, read with Python operators"""
    if condition is None:
        return frozenset(tuple(state.values()) for state in states(inputs))
    text = re.sub(r"1'b([01])", r"\1", condition).replace("&&", " and ").replace("||", " or ")
    return frozenset(tuple(state.values()) for state in states(inputs)
                     if eval(text, {"__builtins__": {}}, state) & 1)


def held_liberty(when, inputs):
    if when is None:
        return frozenset(tuple(state.values()) for state in states(inputs))
    node = logic.parse(when)
    return frozenset(tuple(state.values()) for state in states(inputs) if logic.evaluate(node, state))


def timing_groups(cell, inputs):
    """Timing groups of a cell by related pin, output, sense and the states of their `when`"""
    groups = {}
    for pin in library().child("cell", cell).children("pin"):
        for timing in pin.children("timing"):
            key = (timing.text("related_pin"), pin.name, timing.text("timing_sense"),
                   held_liberty(timing.attributes.get("when"), inputs))
            assert key not in groups, f"{cell}: two timing groups of key {key[:3]}"
            groups[key] = timing
    return groups


def matched(cell):
    text = verilog_text(cell)
    inputs = ports(text, "input")
    groups = timing_groups(cell, inputs)
    pairs = []
    for path in specify_paths(text):
        if path["default"]:
            continue
        key = (path["related"], path["output"], SENSES[path["polarity"]],
               held_verilog(path["condition"], inputs))
        assert key in groups, f"{cell}: path {path} names no timing group"
        pairs.append((path, key, groups[key]))
    return pairs, groups


def tables(timing):
    found = []
    for kind in ("cell_rise", "cell_fall"):
        groups = timing.children(kind)
        assert len(groups) == 1, f"{len(groups)} {kind} tables"
        found.append(liberty.table(groups[0], library()))
    return found


# ----------------------------------------------------------------------------
# Specify paths against the Liberty
# ----------------------------------------------------------------------------

def test_committed_cells():
    assert sorted(path.stem for path in (ROOT / "verilog").glob("*.v")) == sorted(CELLS)
    assert sorted(cell.name for cell in library().children("cell")) == sorted(CELLS)


@pytest.mark.parametrize("cell", CELLS)
def test_one_path_per_timing_group(cell):
    pairs, groups = matched(cell)
    counts = Counter(key for _, key, _ in pairs)
    assert set(counts) == set(groups), f"{cell}: a timing group has no specify path"
    assert set(counts.values()) == {1}, f"{cell}: a timing group has two specify paths"


@pytest.mark.parametrize("cell", CELLS)
def test_delays_equal_nominal_entries(cell):
    slew, load = nominal()
    pairs, _ = matched(cell)
    for path, _, timing in pairs:
        rise, fall = tables(timing)
        assert float(path["rise"]) == pytest.approx(rise.entry(slew, load), rel=DIGITS), path
        assert float(path["fall"]) == pytest.approx(fall.entry(slew, load), rel=DIGITS), path


@pytest.mark.parametrize("cell", CELLS)
def test_conditions_are_the_sdf_conditions(cell):
    pairs, _ = matched(cell)
    for path, _, timing in pairs:
        assert path["condition"] == timing.text("sdf_cond"), path


@pytest.mark.parametrize("cell", CELLS)
def test_each_pin_pair_has_a_default_at_its_largest_entries(cell):
    slew, load = nominal()
    pairs, _ = matched(cell)
    largest = {}
    for path, _, timing in pairs:
        rise, fall = tables(timing)
        pair = (path["related"], path["output"])
        rises, falls = largest.get(pair, (0.0, 0.0))
        largest[pair] = (max(rises, rise.entry(slew, load)), max(falls, fall.entry(slew, load)))
    defaults = {(path["related"], path["output"]): path
                for path in specify_paths(verilog_text(cell)) if path["default"]}
    assert set(defaults) == set(largest)
    for pair, (rise, fall) in largest.items():
        assert defaults[pair]["polarity"] == "" and defaults[pair]["condition"] is None
        assert float(defaults[pair]["rise"]) == pytest.approx(rise, rel=DIGITS), pair
        assert float(defaults[pair]["fall"]) == pytest.approx(fall, rel=DIGITS), pair


@pytest.mark.parametrize("cell", CELLS)
def test_delays_inside_table_range(cell):
    pairs, _ = matched(cell)
    for path, _, timing in pairs:
        rise, fall = tables(timing)
        assert rise.least <= float(path["rise"]) <= rise.greatest, path
        assert fall.least <= float(path["fall"]) <= fall.greatest, path


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def test_inputs_falling_together_keep_a_delay(tmp_path):
    source = tmp_path / "bench.v"
    source.write_text("\n".join([
        "`timescale 1ns / 1ps",
        "module bench;",
        "    reg A, B;",
        "    wire S, CO;",
        "    vc_ha_x1 model (.S(S), .CO(CO), .A(A), .B(B));",
        "    initial begin",
        "        A = 1; B = 1;",
        "        #10 A = 0; B = 0;",
        "    end",
        "    always @(negedge CO) $display(\"CO falls at %.4f\", $realtime);",
        "endmodule",
        "",
    ]))
    program = tmp_path / "bench.vvp"
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", str(program),
                               str(ROOT / "verilog" / "vc_ha_x1.v"), str(source)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    found = re.search(r"CO falls at ([0-9.]+)", run.stdout)
    assert found, run.stdout + run.stderr

    # No condition holds after the change, so a default path sets the delay
    defaults = [float(path["fall"]) for path in specify_paths(verilog_text("vc_ha_x1"))
                if path["default"] and path["output"] == "CO"]
    delay = float(found.group(1)) - 10
    assert any(delay == pytest.approx(fall, abs=1e-3) for fall in defaults), (delay, defaults)

def bench(cell, inputs, outputs):
    connections = ", ".join(f".{name}({name})" for name in outputs + inputs)
    return "\n".join([
        "`timescale 1ns / 1ps",
        "module bench;",
        f"    reg  {', '.join(inputs)};",
        f"    wire {', '.join(outputs)};",
        "    integer state;",
        f"    {cell} model ({connections});",
        "    initial begin",
        f"        for (state = 0; state < {2 ** len(inputs)}; state = state + 1) begin",
        f"            {{{', '.join(inputs)}}} = state;",
        f"            #5 $display(\"%b %b\", {{{', '.join(inputs)}}}, {{{', '.join(outputs)}}});",
        "        end",
        "    end",
        "endmodule",
        "",
    ])


@pytest.mark.parametrize("cell", CELLS)
def test_module_gives_truth_table(tmp_path, cell):
    inputs, outputs, rows = TRUTH[cell]
    text = verilog_text(cell)
    assert sorted(ports(text, "input")) == sorted(inputs)
    assert sorted(ports(text, "output")) == sorted(outputs)

    source = tmp_path / "bench.v"
    source.write_text(bench(cell, list(inputs), list(outputs)))
    program = tmp_path / "bench.vvp"
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", str(program),
                               str(ROOT / "verilog" / f"{cell}.v"), str(source)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    found = [line.split() for line in run.stdout.splitlines() if re.fullmatch(r"[01]+ [01x]+", line)]
    expected = [["".join(map(str, bits)), "".join(map(str, values))] for bits, values in rows]
    assert found == expected


# ----------------------------------------------------------------------------
# Small Liberty for the writer
# ----------------------------------------------------------------------------

def around(values, middle):
    """Three index values with middle between the other two"""
    index = values.index(middle)
    return values[max(index - 1, 0):index + 2]


def small_liberty(sense="negative_unate", extra=""):
    grid = spec.load().characterisation
    slews = ", ".join(f"{value:g}" for value in around(grid.slews_ns, grid.nominal_slew_ns))
    loads = ", ".join(f"{value:g}" for value in around(grid.loads_pf, grid.nominal_load_pf))
    rows = ", ".join(f'"{row}"' for row in ("0.01, 0.02, 0.03", "0.04, 0.05, 0.06", "0.07, 0.08, 0.09"))
    return f"""library (small) {{
  lu_table_template (delay_3x3) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{slews}");
    index_2 ("{loads}");
  }}
  cell (inverter) {{
    pin (A) {{
      direction : input;
    }}
    pin (Y) {{
      direction : output;
      function : "!A";
      timing () {{
        related_pin : "A";
        timing_sense : {sense};
        cell_rise (delay_3x3) {{
          values ({rows});
        }}
        cell_fall (delay_3x3) {{
          values ({rows});
        }}
        {extra}
      }}
    }}
  }}
}}
"""


def write_small(tmp_path, cells=("inverter",), **edits):
    path = tmp_path / "small.lib"
    path.write_text(small_liberty(**edits))
    return verilog.write(path, list(cells), tmp_path / "verilog")


def test_small_library_writes(tmp_path):
    slew, load = nominal()
    grid = spec.load().characterisation
    assert around(grid.slews_ns, slew)[1] == slew and around(grid.loads_pf, load)[1] == load

    written = write_small(tmp_path)
    assert [path.name for path in written] == ["inverter.v"]
    text = written[0].read_text()
    assert re.search(r"assign Y = ~A;", text)
    assert specify_paths(text) == [
        {"condition": None, "default": None, "related": "A", "polarity": "-", "output": "Y",
         "rise": "0.05", "fall": "0.05"},
    ]


def test_missing_cell_fails(tmp_path):
    with pytest.raises(VerilogError, match="vc_maj3_x1"):
        write_small(tmp_path, cells=("vc_maj3_x1",))


def test_non_unate_fails(tmp_path):
    with pytest.raises(VerilogError, match="non_unate"):
        write_small(tmp_path, sense="non_unate")


def test_two_rise_tables_fail(tmp_path):
    extra = 'cell_rise (delay_3x3) {\n          values ("1, 1, 1", "1, 1, 1", "1, 1, 1");\n        }'
    with pytest.raises(VerilogError, match="2 cell_rise tables"):
        write_small(tmp_path, extra=extra)
