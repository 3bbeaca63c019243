import shutil
import subprocess

import pytest

from coupledpulser import energy, model, rawfile

GATE_P5 = 0.8e-12
GATE_P4 = 1.3e-12
OUTPUT_A = 0.5e-12
RAIL = 5.0

DECK = """model gate charge, 4-5-4 with no load
vvdd5 vdd5 0 {rail}
vv4 v4 0 {v4}
vv1 v1 0 {v1}
vvdd18 vdd18 0 1.8
vsel_a sel_a 0 pwl(0 0 100n 0 100.1n 1.8 300n 1.8 300.1n 0)
vsel_b sel_b 0 0
ndut vdd18 vdd5 v4 v1 0 sel_a sel_b ready18 outa outb cpmodel
.model cpmodel coupledpulser c_g_p5={gate_p5} c_g_p4={gate_p4} c_out_a={output_a} i_bias_vdd5=0 i_bias_vdd18=0
.control
pre_osdi {osdi}
set num_threads=1
tran 0.05n 500n
set filetype=binary
write gate.raw v(outa) i(vvdd5)
.endc
.end
"""


def test_vdd5_supplies_each_rising_gate(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    if not model.OSDI.exists():
        pytest.fail(f"{model.OSDI} is missing; run make osdi")
    deck = DECK.format(rail=RAIL, v4=0.8 * RAIL, v1=0.2 * RAIL, gate_p5=GATE_P5, gate_p4=GATE_P4,
                       output_a=OUTPUT_A, osdi=model.OSDI)
    (tmp_path / "gate.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "gate.cir"], cwd=tmp_path, capture_output=True, check=True, timeout=60)
    plot = rawfile.read(tmp_path / "gate.raw")
    time = plot["time"]
    assert plot["v(outa)"][-1] == pytest.approx(0.8 * RAIL, abs=1e-3)

    # outa's own capacitance takes its charge from vdd5 on the way up and returns it to v4, so it is subtracted
    drawn = -energy.integral(time, plot["i(vvdd5)"], 0.0, float(time[-1]))
    gates = drawn - OUTPUT_A * 0.2 * RAIL
    assert gates == pytest.approx((GATE_P4 + GATE_P5) * RAIL, rel=0.03)
