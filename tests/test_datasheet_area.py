import subprocess
import sys

import pytest

from runfiles import CASES, ROOT, load_script

SCRIPT = ROOT / "extra/datasheet_area.py"
area = load_script(SCRIPT, "datasheet_area")


def run_script(*argv):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, argv)], cwd=ROOT,
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(value) for name, value in figures.items()}


def test_wheeler_known_geometry():
    # 200 um outer, 2 turns of 10 um with 2 um gaps: 1.5625 nH by hand
    henry, fill = area.wheeler_inductance(200.0, 2)
    assert henry == pytest.approx(1.5625e-9, rel=1e-3)
    assert fill == pytest.approx(44 / 356)


def test_coil_outer_dimension_gives_its_inductance():
    outer = area.coil_outer_um(4.4e-9)
    sizes = [area.outer_dimension(4.4e-9, turns) for turns in area.TURNS]
    turns = area.TURNS[sizes.index(outer)]
    assert area.wheeler_inductance(outer, turns)[0] == pytest.approx(4.4e-9, rel=1e-6)
    assert area.coil_outer_um(1e-9) < outer < area.coil_outer_um(1e-8)


def test_known_netlist():
    result, figures = run_script(CASES / "datasheet_area.spice", "--core-um", 100, 50)
    assert result.returncode == 0, result.stderr
    margin = area.MIM_MARGIN_UM
    assert figures["mim_count"] == 2
    assert figures["mim_plate_um2"] == pytest.approx(200)
    assert figures["mim_area_um2"] == pytest.approx((10 + margin) ** 2
                                                   + (20 + margin) * (5 + margin))
    outer = figures["coil_xl1_outer_um"]
    assert outer == pytest.approx(area.coil_outer_um(1.5625e-9), rel=1e-5)
    assert figures["coil_area_um2"] == pytest.approx((outer + 2 * area.COIL_CLEARANCE_UM) ** 2,
                                                     rel=1e-5)
    total = 5000 + figures["mim_area_um2"] + figures["coil_area_um2"]
    assert figures["total_mm2"] == pytest.approx(total * 1e-6, rel=1e-5)


@pytest.mark.parametrize("netlist, message", [
    ("datasheet_area_garbled.spice", "is not a SPICE number"),
    ("no_such_netlist.spice", "cannot read"),
    ("merge_empty.spice", "no MIM capacitor and no coil"),
])
def test_bad_netlist_fails(netlist, message):
    result, _ = run_script(CASES / netlist, "--core-um", 100, 50)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_spice_suffixes():
    assert area.spice_number("2.55n", "x") == pytest.approx(2.55e-9)
    assert area.spice_number("1meg", "x") == pytest.approx(1e6)
    assert area.spice_number("49.9", "x") == pytest.approx(49.9)
