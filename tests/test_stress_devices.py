import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "benches" / "stress_devices.py"


def generate(*options):
    return subprocess.run([sys.executable, str(GENERATOR), *options], capture_output=True,
                          text=True, check=True).stdout


def test_committed_device_list_matches_the_cells():
    assert (ROOT / "benches" / "stress.devices").read_text() == generate()


def test_output_devices_have_their_oxide_and_terminals():
    rows = {line.split()[0]: line.split()[1:] for line in generate().splitlines()
            if not line.startswith("*")}
    assert rows["xdut.xcore.xm1"] == ["lv", "v(xdut.mid)", "v(xdut.g1)", "v(vss)", "v(vss)"]
    assert rows["xdut.xcore.xm2"] == ["hv", "v(xdut.d)", "v(xdut.xcore.vc2)",
                                              "v(xdut.mid)", "v(vss)"]
    assert rows["xdut.xcore.xm4"][0] == "hv"
    assert rows["xdut.xcore.xm3"][0] == "lv"


def test_every_mos_of_the_cells_is_listed():
    count = 0
    for path in (ROOT / "cells").glob("*.spice"):
        for line in path.read_text().splitlines():
            if line.startswith("x") and ("nfet" in line or "pfet" in line):
                count += 1
    listed = [line for line in generate().splitlines() if not line.startswith("*")]
    assert len(listed) == count


def device_nets(name="stress.devices"):
    nets = set()
    for line in (ROOT / "benches" / name).read_text().splitlines():
        if not line.startswith("*") and line.strip():
            nets.update(line.split()[2:])
    return nets


def test_stress_decks_save_and_write_every_terminal():
    # a terminal missing from a deck's save or wrdata list makes the post refuse the run
    # (no column), so the decks are checked here, before a long run
    nets = device_nets()
    assert "v(xdut.xcore.vc2)" in nets
    for deck in ("stress.sp", "rugged.sp"):
        lists = [line.split() for line in (ROOT / "benches" / deck).read_text().splitlines()
                 if line.startswith(("save ", "wrdata "))]
        assert lists, deck
        for words in lists:
            vectors = set(words[1:] if words[0] == "save" else words[2:])
            assert not nets - vectors, (deck, words[:2], sorted(nets - vectors))


def test_missing_terminal_is_found(tmp_path):
    nets = device_nets()
    line = "save v(rfout) " + " ".join(sorted(nets - {"v(xdut.xcore.vc2)"}))
    vectors = set(line.split()[1:])
    assert nets - vectors == {"v(xdut.xcore.vc2)"}


# DIFFERENTIAL IP
def test_committed_differential_list_matches_the_cells():
    assert (ROOT / "benches" / "diff_stress.devices").read_text() == generate("--top",
                                                                             "pa_diff_top")


def test_differential_list_holds_both_halves():
    rows = {line.split()[0]: line.split()[1:] for line in generate("--top", "pa_diff_top")
            .splitlines() if not line.startswith("*")}
    assert rows["xdut.xcorea.xm2"] == ["hv", "v(xdut.da)", "v(xdut.xcorea.vc2)",
                                       "v(xdut.mida)", "v(xdut.vssa)"]
    assert rows["xdut.xcoreb.xm2"] == ["hv", "v(xdut.db)", "v(xdut.xcoreb.vc2)",
                                       "v(xdut.midb)", "v(xdut.vssb)"]
    single = [line for line in generate().splitlines() if not line.startswith("*")]
    assert len(rows) == 2 * len(single)


def test_differential_stress_decks_save_and_write_every_terminal():
    nets = device_nets("diff_stress.devices")
    assert "v(xdut.xcoreb.vc2)" in nets
    for deck in ("diff_stress.sp", "diff_rugged.sp"):
        lists = [line.split() for line in (ROOT / "benches" / deck).read_text().splitlines()
                 if line.startswith(("save ", "wrdata "))]
        assert lists, deck
        for words in lists:
            vectors = set(words[1:] if words[0] == "save" else words[2:])
            assert not nets - vectors, (deck, words[:2], sorted(nets - vectors))
