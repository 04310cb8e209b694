# ============================================================================
# test_ngspice.py    Tests of the live ngspice session
# ============================================================================

import multiprocessing
from pathlib import Path

from vela_carry import ngspice
from vela_carry.ngspice import NgspiceError, Session

ROOT     = Path(__file__).resolve().parents[1]
STEPS    = 300
SETTLED  = 50

# Kept plots of this bench grew a session by 13.5 MB over 250 steps, and
# destroyed ones by nothing, so the bound sits well between the two
FLAT_MB  = 4.0

INVERTER_CHAIN = [
    "* inverter chain",
    ".lib cornerMOSlv.lib mos_tt",
    ".include {netlist}",
    "vvdd vdd 0 1.2",
    "vvss vss 0 0",
    "va a 0 pwl(0 0 50p 0 80p 1.2 1n 1.2 1.03n 0)",
    "vb b 0 1.2",
    "vc c 0 0",
    "cx x 0 5f",
    "xdut a b c x vdd vss vc_maj3_x1",
    ".end",
]


def bench():
    netlist = ROOT / "build" / "extracted" / "vc_maj3_x1.spice"
    assert netlist.is_file(), "run make first"
    return [line.format(netlist=netlist) for line in INVERTER_CHAIN]


def run_in_child(target, *arguments):
    """libngspice keeps global state and a session moves into its run folder, so each gets a process"""
    context = multiprocessing.get_context("fork")
    with context.Pool(1) as pool:
        return pool.apply(target, arguments)


# ----------------------------------------------------------------------------
# Memory (design review R8)
# ----------------------------------------------------------------------------

def growth(folder, destroy):
    session = Session(folder)
    session.load(bench())
    sizes = []
    for step in range(STEPS):
        if destroy:
            session.transient(2e-9, ["x"], max_step=0.2e-9)
        else:
            session.command("tran 1e-12 2e-9 0 2e-10")
        if step in (SETTLED, STEPS - 1):
            sizes.append(ngspice.resident_megabytes())
    return sizes[1] - sizes[0]


def test_worker_memory_stays_flat(tmp_path):
    grown = run_in_child(growth, str(tmp_path), True)
    assert grown < FLAT_MB, f"a live session grew by {grown:.1f} MB over {STEPS - SETTLED} steps"


def test_kept_plots_would_fail_the_bound(tmp_path):
    grown = run_in_child(growth, str(tmp_path), False)
    assert grown > FLAT_MB, f"kept plots grew the session by only {grown:.1f} MB"


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def broken_circuit(folder):
    session = Session(folder)
    lines = bench()
    lines.insert(5, "rbroken a")
    try:
        session.load(lines)
        session.transient(1e-9, ["x"])
    except NgspiceError as error:
        return str(error)
    return ""


def missing_vector(folder):
    session = Session(folder)
    session.load(bench())
    try:
        session.transient(1e-9, ["nokit_node"])
    except NgspiceError as error:
        return str(error)
    return ""


def test_garbled_circuit_fails(tmp_path):
    assert "ngspice" in run_in_child(broken_circuit, str(tmp_path))


def test_missing_vector_fails(tmp_path):
    assert "no vector nokit_node" in run_in_child(missing_vector, str(tmp_path))


def test_run_folder_gets_the_kit_spiceinit(tmp_path):
    folder = ngspice.prepare_folder(tmp_path / "run")
    assert "psp103.osdi" in (folder / ".spiceinit").read_text()
