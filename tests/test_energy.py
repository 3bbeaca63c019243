import subprocess
import sys

import numpy as np
import pytest

from cases import rawcases
from coupledpulser import energy, rawfile

SEQUENCE = [4, 5, 4, 3, 5, 3, 4]
CHARGES = {"45": 20e-12, "54": 3e-12, "43": 11e-12, "35": 70e-12, "53": 5e-12, "34": 7e-12}


def run(tmp_path, levels=SEQUENCE, charges=CHARGES, **options):
    vectors, expected = rawcases.transitions_run(levels, charges, **options)
    path = tmp_path / "run.raw"
    rawcases.write(path, vectors)
    energies, quiescent = energy.transition_energies(rawfile.read(path))
    return energies, quiescent, expected


def test_ramps_of_known_energy(tmp_path):
    energies, quiescent, expected = run(tmp_path)
    assert set(energies) == set(expected)
    for key, value in expected.items():
        assert energies[key] == pytest.approx(value, rel=1e-3), key
    assert quiescent == pytest.approx(5.0 * 1e-7, rel=1e-6)


def test_swapped_sign_transitions_keep_their_energy(tmp_path):
    energies, _, _ = run(tmp_path)
    assert energies["35"] == pytest.approx(350e-12, rel=1e-3)
    assert energies["53"] == pytest.approx(25e-12, rel=1e-3)
    assert energies["45"] > energies["54"]


def test_energy_returned_to_a_rail_counts_negative(tmp_path):
    energies, _, expected = run(tmp_path, rail_v4_share=0.5)
    assert energies["35"] == pytest.approx(70e-12 * 5.0 - 35e-12 * 4.0, rel=1e-3)
    assert energies["35"] == pytest.approx(expected["35"], rel=1e-3)


def test_both_orders_give_the_same_energies(tmp_path):
    forward, _, _ = run(tmp_path)
    backward, _, _ = run(tmp_path, levels=SEQUENCE[::-1])
    for key in ("35", "53"):
        assert forward[key] == pytest.approx(backward[key], rel=1e-3)
    swapped = {key: CHARGES[key[::-1]] for key in CHARGES}
    mirrored, _, _ = run(tmp_path, charges=swapped)
    assert mirrored["35"] == pytest.approx(energy_of(CHARGES["53"]), rel=1e-3)
    assert mirrored["53"] == pytest.approx(energy_of(CHARGES["35"]), rel=1e-3)


def energy_of(charge):
    return charge * rawcases.VDD5


def test_macro_power_of_the_pattern():
    energies = {"34": 10e-12, "45": 20e-12, "35": 1.0, "43": 30e-12, "54": 1.0, "53": 40e-12}
    power = energy.macro_power(energies, 1e-6)
    assert power == pytest.approx((2 * 10e-12 + 20e-12 + 30e-12 + 40e-12) / 100e-6 + 1e-6)


def test_macro_power_needs_every_counted_transition():
    with pytest.raises(energy.MeasurementError, match="45"):
        energy.macro_power({"34": 1e-12, "35": 1e-12, "43": 1e-12, "54": 1e-12, "53": 1e-12}, 0.0)


def test_ascii_and_binary_read_alike(tmp_path):
    vectors, _ = rawcases.transitions_run([4, 5], {"45": 1e-12})
    rawcases.write(tmp_path / "b.raw", vectors)
    rawcases.write(tmp_path / "a.raw", vectors, binary=False)
    binary, ascii = rawfile.read(tmp_path / "b.raw"), rawfile.read(tmp_path / "a.raw")
    for name in vectors:
        assert np.allclose(binary[name], ascii[name], rtol=1e-12, atol=0)


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_rawfile_is_refused(tmp_path, binary):
    vectors, _ = rawcases.transitions_run([4, 5], {"45": 1e-12})
    path = tmp_path / "short.raw"
    rawcases.write(path, vectors, binary=binary, points=len(vectors["time"]) + 5)
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(path)


def short_run(path):
    vectors, _ = rawcases.transitions_run([4, 5], {"45": 1e-12})
    rawcases.write(path, vectors)
    return path.read_bytes()


def test_cut_rawfile_is_refused(tmp_path):
    path = tmp_path / "cut.raw"
    data = short_run(path)
    path.write_bytes(data[: len(data) - 1000])
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(path)


def test_garbled_header_is_refused(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(short_run(path).replace(b"No. Points:", b"No. Pts", 1))
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_missing_rail_is_refused(tmp_path):
    vectors, _ = rawcases.transitions_run(SEQUENCE, CHARGES)
    del vectors["i(vi_v1)"]
    path = tmp_path / "norail.raw"
    rawcases.write(path, vectors)
    with pytest.raises(energy.MeasurementError, match="v1"):
        energy.transition_energies(rawfile.read(path))


def test_output_on_no_level_is_refused(tmp_path):
    vectors, _ = rawcases.transitions_run(SEQUENCE, CHARGES)
    vectors["v(outb)"] = vectors["v(outb)"] + 0.5
    path = tmp_path / "offlevel.raw"
    rawcases.write(path, vectors)
    with pytest.raises(energy.MeasurementError, match="no level"):
        energy.transition_energies(rawfile.read(path))


def test_command_line_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, "-m", "coupledpulser.energy", str(tmp_path / "absent.raw")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "Error:" in done.stdout


def test_command_line_prints_the_figures(tmp_path):
    vectors, _ = rawcases.transitions_run(SEQUENCE, CHARGES)
    rawcases.write(tmp_path / "run.raw", vectors)
    done = subprocess.run([sys.executable, "-m", "coupledpulser.energy", str(tmp_path / "run.raw")],
                          capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["energy_35_pj"]) == pytest.approx(350, rel=1e-3)
    expected = (2 * 35 + 100 + 55 + 25) * 1e-12 / 100e-6 + 5e-7
    assert float(figures["power_uw"]) == pytest.approx(expected * 1e6, rel=1e-3)
