# ============================================================================
# opensta.py    One OpenSTA run of a script in its folder
# ============================================================================

import shutil
import subprocess
from pathlib import Path

SECONDS = 300           # hang guard only, a run this long fails


class StaError(Exception):
    pass


def run(script, folder, report):
    """Standard output of sta on the script, with both streams kept in the report"""
    report = Path(report)
    report.unlink(missing_ok=True)
    sta = shutil.which("sta")
    if sta is None:
        raise StaError("sta (OpenSTA) is not on PATH")
    try:
        result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                                capture_output=True, text=True, timeout=SECONDS)
    except subprocess.TimeoutExpired:
        raise StaError(f"sta did not finish {script} within {SECONDS} s") from None
    report.write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("Error")]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise StaError(f"sta failed on {script}: {detail}, report in {report}")
    return result.stdout
