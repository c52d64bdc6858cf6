import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge_fingers.py"
CASES = Path(__file__).resolve().parent / "cases"
MOS_MODEL = re.compile(r"^sky130_fd_pr__\w*fet", re.I)


# HELPERS
def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


def merge(case, tmp_path):
    target = tmp_path / "merged.spice"
    result = run(case, target)
    assert result.returncode == 0, result.stderr
    return result, target.read_text().splitlines()


def is_mos(line):
    tokens = line.split()
    return len(tokens) > 5 and tokens[0][0] in "Xx" and bool(MOS_MODEL.match(tokens[5]))


def devices(lines):
    found = {}
    for line in lines:
        if is_mos(line):
            tokens = line.split()
            parameters = {}
            for token in tokens[6:]:
                name, _, value = token.partition("=")
                parameters[name] = float(value)
            found[tokens[0]] = (tokens[1:5], tokens[5], parameters)
    return found


def physical(device):
    (drain, gate, source, bulk), model, parameters = device
    sides = frozenset({(drain, round(parameters["ad"], 9), round(parameters["pd"], 9)),
                       (source, round(parameters["as"], 9), round(parameters["ps"], 9))})
    return (model, gate, bulk, sides, round(parameters["w"], 9), parameters["l"],
            parameters.get("nf", 1), parameters.get("m", 1), parameters.get("mult", 1))


def capacitors(lines):
    return [float(line.split()[3]) for line in lines if line[:1] in "Cc"]


# KNOWN ANSWERS
def test_four_fingers_merge_into_one_instance(tmp_path):
    result, lines = merge(CASES / "merge_extracted.spice", tmp_path)
    merged = devices(lines)

    assert sorted(merged) == ["X1", "X4", "X8"]
    nodes, model, parameters = merged["X1"]
    assert nodes == ["xpair_n", "GN", "SN", "VSS"]
    assert model == "sky130_fd_pr__nfet_01v8"
    assert parameters == pytest.approx({"w": 5, "l": 0.15, "m": 4, "mult": 4, "ad": 0.825,
                                        "as": 1.1875, "pd": 5.33, "ps": 7.975}, rel=1e-9)
    assert merged["X4"][2] == pytest.approx({"w": 4, "l": 0.15, "m": 2, "mult": 2, "ad": 1.24,
                                             "as": 0.66, "pd": 8.62, "ps": 4.33}, rel=1e-9)
    assert merged["X8"][2] == pytest.approx({"w": 5, "l": 0.5, "m": 2, "mult": 2, "ad": 0.725,
                                             "as": 1.45, "pd": 5.29, "ps": 10.58}, rel=1e-9)
    assert result.stdout.strip() == "merge_fingers: 8 MOS lines read, 3 instances written"


def test_first_finger_sets_the_orientation(tmp_path):
    result, lines = merge(CASES / "merge_orientation.spice", tmp_path)
    merged = devices(lines)

    assert list(merged) == ["X1"]
    assert merged["X1"][0] == ["S", "G", "D", "B"]
    assert merged["X1"][2] == pytest.approx({"w": 2, "l": 0.15, "m": 4, "mult": 4, "ad": 0.425,
                                             "as": 0.375, "pd": 1.65, "ps": 1.5}, rel=1e-9)
    assert result.stdout.strip() == "merge_fingers: 3 MOS lines read, 1 instances written"


def test_every_other_line_is_kept_in_order(tmp_path):
    source = (CASES / "merge_extracted.spice").read_text().splitlines()
    _, lines = merge(CASES / "merge_extracted.spice", tmp_path)

    assert [line for line in lines if not is_mos(line)] == [line for line in source if not is_mos(line)]
    assert len(capacitors(lines)) == len(capacitors(source)) == 12
    assert sum(capacitors(lines)) == pytest.approx(sum(capacitors(source)), rel=1e-12)
    assert sum(capacitors(lines)) == pytest.approx(39.23772e-15, rel=1e-9)


def test_width_and_junctions_are_conserved(tmp_path):
    source = devices((CASES / "merge_extracted.spice").read_text().splitlines())
    _, lines = merge(CASES / "merge_extracted.spice", tmp_path)
    merged = devices(lines)

    def total(found, model, *names):
        return sum(device[2][name] * device[2].get("m", 1)
                   for device in found.values() if device[1] == model for name in names)

    for model in {device[1] for device in source.values()}:
        for names in (("w",), ("ad", "as"), ("pd", "ps")):
            assert total(merged, model, *names) == pytest.approx(total(source, model, *names), rel=1e-12)


# GROUPING
def test_exchanged_fingers_merge_and_different_ones_stay_apart(tmp_path):
    result, lines = merge(CASES / "merge_keys.spice", tmp_path)
    merged = devices(lines)

    assert sorted(merged) == ["X1", "X3", "X4", "X5", "X6", "X8"]
    assert merged["X1"][0] == ["D", "G", "S", "B"]
    assert merged["X1"][2] == pytest.approx({"w": 5, "l": 0.15, "m": 4, "mult": 4, "ad": 0.5,
                                             "as": 0.7, "pd": 1.0, "ps": 1.4}, rel=1e-9)
    assert merged["X3"][0] == ["D", "G2", "S", "B"]
    assert merged["X4"][0] == ["D", "G", "S", "B2"]
    assert merged["X5"][2]["l"] == 0.3
    assert merged["X6"][2]["w"] == 3
    assert merged["X8"][1] == "sky130_fd_pr__pfet_01v8"
    for name in ("X3", "X4", "X5", "X6", "X8"):
        assert merged[name][2]["m"] == merged[name][2]["mult"] == 1
        assert "nf" not in merged[name][2]
    assert result.stdout.strip() == "merge_fingers: 8 MOS lines read, 6 instances written"


def test_group_order_gives_the_same_set(tmp_path):
    _, first = merge(CASES / "merge_groups_ab.spice", tmp_path)
    _, second = merge(CASES / "merge_groups_ba.spice", tmp_path)

    assert {line for line in first if is_mos(line)} == {line for line in second if is_mos(line)}
    assert len([line for line in first if is_mos(line)]) == 2


def test_finger_order_gives_the_same_devices(tmp_path):
    source = (CASES / "merge_extracted.spice").read_text().splitlines()
    fingers = iter(reversed([line for line in source if is_mos(line)]))
    reversed_case = tmp_path / "reversed.spice"
    reversed_case.write_text("\n".join(next(fingers) if is_mos(line) else line for line in source) + "\n")

    forward = tmp_path / "forward"
    backward = tmp_path / "backward"
    forward.mkdir()
    backward.mkdir()
    _, first = merge(CASES / "merge_extracted.spice", forward)
    _, second = merge(reversed_case, backward)

    assert sorted(map(physical, devices(first).values()), key=repr) == \
        sorted(map(physical, devices(second).values()), key=repr)


def test_continuation_lines(tmp_path):
    _, lines = merge(CASES / "merge_continuation.spice", tmp_path)
    merged = devices(lines)

    assert list(merged) == ["X1"]
    assert merged["X1"][2] == pytest.approx({"w": 5, "l": 0.15, "m": 2, "mult": 2, "ad": 0.5,
                                             "as": 0.7, "pd": 1.0, "ps": 1.4}, rel=1e-9)
    assert "* sizes" in lines
    assert lines[lines.index("Cw0 D S") + 1] == "+ 1e-15"


# GARBLED INPUT
@pytest.mark.parametrize("case, message", [
    ("merge_does_not_exist.spice", "cannot read"),
    ("merge_empty.spice", "is empty"),
    ("merge_no_w.spice", "has no w"),
    ("merge_no_l.spice", "has no l"),
    ("merge_bad_number.spice", "as a number"),
    ("merge_bad_capacitor.spice", "as a number"),
    ("merge_no_ends.spice", "has no .ends"),
    ("merge_no_mos.spice", "no MOS"),
    ("merge_unknown_line.spice", "unexpected line"),
    ("merge_multiplier.spice", "m=2"),
    ("merge_mult.spice", "mult=4"),
    ("merge_fractional_nf.spice", "nf=1.5"),
    ("merge_three_nodes.spice", "3 nodes"),
    ("merge_unknown_parameter.spice", "unknown MOS parameter"),
    ("merge_partial_junction.spice", "do not all carry ad"),
    ("merge_loose_continuation.spice", "continuation"),
    ("merge_duplicate_name.spice", "appears twice"),
])
def test_garbled_input_fails(tmp_path, case, message):
    target = tmp_path / "merged.spice"
    result = run(CASES / case, target)

    assert result.returncode != 0
    assert message in result.stderr
    assert not target.exists()


def test_wrong_arguments_fail():
    result = run(CASES / "merge_extracted.spice")

    assert result.returncode != 0
    assert "usage" in result.stderr


# SIMULATION
BENCH = """merged and finger-by-finger netlists at one operating point
.lib {library} tt
{flat}
{merged}
xflat 0 vdd gn sn_flat gp sp_flat gh dh sh_flat 0 0 0 0 mtest
xmerged 0 vdd gn sn_merged gp sp_merged gh dh sh_merged 0 0 0 0 mtest_merged
vdd vdd 0 1.8
vgn gn 0 0.9
vgp gp 0 0.9
vgh gh 0 1.8
vdh dh 0 1.8
vsn_flat sn_flat 0 0
vsn_merged sn_merged 0 0
vsp_flat sp_flat vdd 0
vsp_merged sp_merged vdd 0
vsh_flat sh_flat 0 0
vsh_merged sh_merged 0 0
.option seed=1
.control
set num_threads=1
op
print i(vsn_flat) i(vsn_merged) i(vsp_flat) i(vsp_merged) i(vsh_flat) i(vsh_merged)
.endc
.end
"""


def test_merged_netlist_draws_the_same_current(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert library.is_file(), f"{library} is missing"

    _, lines = merge(CASES / "merge_extracted.spice", tmp_path)
    merged = "\n".join(lines).replace(".subckt mtest ", ".subckt mtest_merged ")
    merged = merged.replace(".ends mtest", ".ends mtest_merged")
    flat = (CASES / "merge_extracted.spice").read_text()
    (tmp_path / "bench.sp").write_text(BENCH.format(library=library, flat=flat, merged=merged))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")

    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "HOME": str(tmp_path)})
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Compatibility modes selected: hs a" in output

    currents = {name: float(value) for name, value in
                re.findall(r"^i\((\w+)\)\s*=\s*(\S+)", result.stdout, re.M)}
    for terminal in ("sn", "sp", "sh"):
        flat_current = currents[f"v{terminal}_flat"]
        merged_current = currents[f"v{terminal}_merged"]
        assert abs(flat_current) > 1e-5
        assert merged_current == pytest.approx(flat_current, rel=5e-3)
