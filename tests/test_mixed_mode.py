import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from runfiles import CASES, ROOT, write_dat

sys.path.insert(0, str(ROOT / "benches"))
import mixed_mode  # noqa: E402
import pameas  # noqa: E402

FREQ = np.linspace(1e9, 10e9, 4)
SQRT2 = math.sqrt(2)


# NETWORKS
def from_mixed_mode(dm, cm, output):
    """Three-port S of a pair (ports 1, 2) and port 3 from its differential and common-mode
    two-ports, (S11, S21, S12) each, which share S33 = output. No mode conversion."""
    d11, d21, d12 = dm
    c11, c21, c12 = cm
    s = np.zeros((3, 3), dtype=complex)
    s[0, 0] = s[1, 1] = (d11 + c11) / 2
    s[0, 1] = s[1, 0] = (c11 - d11) / 2
    s[0, 2], s[1, 2] = (c12 + d12) / SQRT2, (c12 - d12) / SQRT2
    s[2, 0], s[2, 1] = (c21 + d21) / SQRT2, (c21 - d21) / SQRT2
    s[2, 2] = output
    return s


def write_three_port(folder, s, order=None, freq=FREQ):
    names = [(row, column) for row in range(3) for column in range(3)]
    if order is not None:
        names = [names[index] for index in order]
    columns = {"frequency": freq}
    for row, column in names:
        columns[f"S_{row + 1}_{column + 1}"] = np.full(len(freq), s[row, column], dtype=complex)
    return write_dat(folder / mixed_mode.DATA, columns)


def run(capsys, folder):
    code = mixed_mode.main(["--dir", str(folder)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures_of(capsys, folder):
    code, out, err = run(capsys, folder)
    assert code == 0, err
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    assert sorted(figures) == ["cm_b1_min", "cm_k_min", "dm_b1_min", "dm_k_min"]
    return figures, err


# KNOWN ANSWERS
# Differential: matched, 0.5 each way, so K = (1 + 0.5^4) / (2 0.5^2) = 2.125 and
# B1 = 1 - 0.5^4 = 0.9375. Common mode: S11 = 0.2, 0.25 each way, S22 = 0, so
# K = (1 - 0.04 + 0.25^4) / (2 0.25^2) = 7.71125 and B1 = 1 + 0.04 - 0.25^4 = 1.03609.
DM = (0.0, 0.5, 0.5)
CM = (0.2, 0.25, 0.25)
DM_K, DM_B1 = 2.125, 0.9375
CM_K, CM_B1 = 7.71125, 1.03609375


def test_known_differential_and_common_mode_two_ports(tmp_path, capsys):
    write_three_port(tmp_path, from_mixed_mode(DM, CM, 0.0))
    figures, _ = figures_of(capsys, tmp_path)
    assert figures["dm_k_min"] == pytest.approx(DM_K, abs=1e-5)
    assert figures["dm_b1_min"] == pytest.approx(DM_B1, abs=1e-5)
    assert figures["cm_k_min"] == pytest.approx(CM_K, abs=1e-4)
    assert figures["cm_b1_min"] == pytest.approx(CM_B1, abs=1e-5)


def test_pi_attenuator_as_the_differential_two_port(tmp_path, capsys):
    # the 6 dB pi between 50 ohm ports: K = 2.116, B1 = 0.937
    shunt, series = 1 / 150.5, 1 / 37.35
    admittance = np.array([[shunt + series, -series], [-series, shunt + series]])
    identity = np.eye(2)
    pi = (identity - 50 * admittance) @ np.linalg.inv(identity + 50 * admittance)
    s = from_mixed_mode((pi[0, 0], pi[1, 0], pi[0, 1]), CM, pi[1, 1])
    write_three_port(tmp_path, s)
    figures, _ = figures_of(capsys, tmp_path)
    assert figures["dm_k_min"] == pytest.approx(2.116, abs=1e-3)
    assert figures["dm_b1_min"] == pytest.approx(0.937, abs=1e-3)


def test_columns_in_another_order_read_the_same(tmp_path, capsys):
    s = from_mixed_mode(DM, CM, 0.0)
    write_three_port(tmp_path, s, order=[8, 3, 5, 0, 7, 1, 6, 2, 4])
    figures, _ = figures_of(capsys, tmp_path)
    assert figures["dm_k_min"] == pytest.approx(DM_K, abs=1e-5)
    assert figures["cm_k_min"] == pytest.approx(CM_K, abs=1e-4)


def test_inputs_swapped_give_the_same_figures(tmp_path, capsys):
    # RFINP and RFINN exchanged turns the differential signal over, which K does not see
    s = from_mixed_mode(DM, CM, 0.0)
    swap = [1, 0, 2]
    write_three_port(tmp_path, s[np.ix_(swap, swap)])
    figures, _ = figures_of(capsys, tmp_path)
    assert figures["dm_k_min"] == pytest.approx(DM_K, abs=1e-5)
    assert figures["cm_k_min"] == pytest.approx(CM_K, abs=1e-4)


def test_output_taken_as_an_input_changes_the_figures(tmp_path, capsys):
    s = from_mixed_mode(DM, CM, 0.0)
    swap = [2, 1, 0]
    write_three_port(tmp_path, s[np.ix_(swap, swap)])
    figures, _ = figures_of(capsys, tmp_path)
    assert figures["dm_k_min"] != pytest.approx(DM_K, abs=0.05)


def test_second_port_turned_exchanges_the_modes(tmp_path, capsys):
    s = from_mixed_mode(DM, CM, 0.0)
    turn = np.diag([1, -1, 1])
    write_three_port(tmp_path, turn @ s @ turn)
    figures, _ = figures_of(capsys, tmp_path)
    assert figures["dm_k_min"] == pytest.approx(CM_K, abs=1e-4)
    assert figures["dm_b1_min"] == pytest.approx(CM_B1, abs=1e-5)
    assert figures["cm_k_min"] == pytest.approx(DM_K, abs=1e-5)
    assert figures["cm_b1_min"] == pytest.approx(DM_B1, abs=1e-5)


def test_minima_are_found_at_either_end_of_the_sweep(tmp_path, capsys):
    # K falls and B1 rises over the sweep, then the other way round
    for reverse in (False, True):
        transmissions = np.array([0.5, 0.4, 0.3, 0.2])
        outputs = np.array([0.0, 0.0, 0.0, 0.6])
        if reverse:
            transmissions, outputs = transmissions[::-1], outputs[::-1]
        columns = {"frequency": FREQ}
        stacked = [from_mixed_mode((0.0, t, t), CM, output)
                   for t, output in zip(transmissions, outputs)]
        for row in range(3):
            for column in range(3):
                columns[f"S_{row + 1}_{column + 1}"] = np.array([s[row, column] for s in stacked])
        write_dat(tmp_path / mixed_mode.DATA, columns)
        figures, _ = figures_of(capsys, tmp_path)
        assert figures["dm_k_min"] == pytest.approx(DM_K, abs=1e-5)
        assert figures["dm_b1_min"] == pytest.approx(1 - 0.36 - 0.2 ** 4, abs=1e-5)


# NEARLY UNILATERAL
def test_no_differential_transmission_takes_k_as_pameas_does(tmp_path, capsys):
    write_three_port(tmp_path, from_mixed_mode((0.1, 0.0, 0.0), CM, 0.0))
    figures, err = figures_of(capsys, tmp_path)
    assert figures["dm_k_min"] == pameas.STAB_K_DEGENERATE
    assert figures["dm_b1_min"] == pytest.approx(1 + 0.01, abs=1e-6)
    assert figures["cm_k_min"] == pytest.approx(CM_K, abs=1e-4)
    assert "dm: |S12 S21| below" in err


def test_transmission_lost_in_rounding_is_noted(tmp_path, capsys):
    # S13 and S23 differ by 1e-10 on 0.3: the written digits cannot hold the difference
    s = from_mixed_mode((0.1, 2e-4, 1e-10 * SQRT2), (0.1, 0.6, 0.6), 0.1)
    write_three_port(tmp_path, s)
    figures, err = figures_of(capsys, tmp_path)
    assert figures["dm_k_min"] > 1e3
    assert "dm: a transmission is below the resolution" in err
    assert "cm: a transmission is below" not in err


# REFUSED INPUTS
def test_missing_file_fails(tmp_path, capsys):
    code, out, err = run(capsys, tmp_path)
    assert code == 1
    assert out == ""
    assert "cannot read" in err


def test_missing_run_folder_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = mixed_mode.main([])
    assert code == 1
    assert "no run folder" in capsys.readouterr().err


def test_missing_column_fails(tmp_path, capsys):
    path = write_three_port(tmp_path, from_mixed_mode(DM, CM, 0.0))
    text = path.read_text().replace("S_3_2", "S_3_4")
    path.write_text(text)
    code, _, err = run(capsys, tmp_path)
    assert code == 1
    assert "no column S_3_2" in err


def test_real_only_column_fails(tmp_path, capsys):
    columns = {"frequency": FREQ}
    for row in range(1, 4):
        for column in range(1, 4):
            columns[f"S_{row}_{column}"] = np.zeros(len(FREQ), dtype=complex)
    columns["S_2_1"] = np.zeros(len(FREQ))
    write_dat(tmp_path / mixed_mode.DATA, columns)
    code, _, err = run(capsys, tmp_path)
    assert code == 1
    assert "S_2_1 needs real and imaginary columns" in err


def test_garbled_number_fails(tmp_path, capsys):
    path = write_three_port(tmp_path, from_mixed_mode(DM, CM, 0.0))
    lines = path.read_text().splitlines()
    fields = lines[2].split()
    fields[5] = "0.1x"
    lines[2] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    code, _, err = run(capsys, tmp_path)
    assert code == 1
    assert "is not a number" in err


def test_short_sweep_fails(tmp_path, capsys):
    write_three_port(tmp_path, from_mixed_mode(DM, CM, 0.0), freq=np.linspace(1e9, 6e9, 4))
    code, _, err = run(capsys, tmp_path)
    assert code == 1
    assert "covers" in err


def test_unstable_common_mode_reaches_the_figure(tmp_path, capsys):
    # S11 = S22 = 0.5, 2 forward and 0.6 back: K = (1 - 0.5 + 0.95^2) / 2.4 = 0.584
    write_three_port(tmp_path, from_mixed_mode(DM, (0.5, 2.0, 0.6), 0.5))
    figures, _ = figures_of(capsys, tmp_path)
    assert figures["cm_k_min"] == pytest.approx((0.5 + 0.95 ** 2) / 2.4, abs=1e-5)


# END TO END
def test_three_port_deck_through_ngspice(tmp_path, capsys):
    shutil.copy(CASES / "three_port_sp.cir", tmp_path)
    subprocess.run(["ngspice", "-b", "three_port_sp.cir"], cwd=tmp_path, check=True,
                   capture_output=True)
    figures, _ = figures_of(capsys, tmp_path)
    assert figures["dm_k_min"] == pytest.approx(2.116, abs=1e-3)
    assert figures["dm_b1_min"] == pytest.approx(0.937, abs=1e-3)
    assert figures["cm_k_min"] == pameas.STAB_K_DEGENERATE
