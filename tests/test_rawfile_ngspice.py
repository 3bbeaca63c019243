import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from coupledpulser import energy, rawfile

CASE = Path(__file__).parent / "cases" / "rc_step.cir"


def test_reads_what_ngspice_writes(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(CASE, tmp_path)
    subprocess.run(["ngspice", "-b", CASE.name], cwd=tmp_path, capture_output=True, check=True, timeout=60)
    plot = rawfile.read(tmp_path / "rc_step.raw")
    time, out = plot["time"], plot["v(out)"]
    late = time > 2e-9
    expected = 1 - np.exp(-(time[late] - 1.0005e-9) / 1e-9)
    assert np.max(np.abs(out[late] - expected)) < 5e-3
    charge = -energy.integral(time, plot["i(v1)"], 0.0, float(time[-1]))
    assert charge == pytest.approx(1e-12 * out[-1], rel=1e-2)
