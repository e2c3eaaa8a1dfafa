import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "mismatch" / "decks.tcl"


def tcl(*args, cwd):
    return subprocess.run(["tclsh", str(DECKS), *map(str, args)], cwd=cwd,
                          capture_output=True, text=True)


def geometries():
    script = f"source {ROOT / 'mismatch' / 'geometries.tcl'}; puts [list {{*}}$geometries]; puts $deck_pairs"
    out = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True).stdout
    words, deck_pairs = out.splitlines()
    words = words.split()
    return [tuple(words[i:i + 4]) for i in range(0, len(words), 4)], int(deck_pairs)


def steep_geometries(folder):
    """(type, w, l) of every MOS geometry, sized pairs included, from the steepest-point decks."""
    assert tcl("steep", "steep_decks", 5, cwd=folder).returncode == 0
    found = []
    for kind in "np":
        text = (folder / "steep_decks" / "steep" / kind / "deck.sp").read_text()
        found += [tuple(words[2:5]) for words in map(str.split, text.splitlines()) if words[:2] == ["echo", "steep"]]
    return found


def fake_steep(path, skip=None, value="1.0"):
    lines = [f"steep {t} {w} {l} {value}" for t, w, l in steep_geometries(path.parent) if (t, w, l) != skip]
    path.write_text("\n".join(lines) + "\n")
    return path


def deck_list(path):
    return [line.split("\t") for line in path.read_text().splitlines() if line]


def test_geometry_set():
    rows, deck_pairs = geometries()
    assert deck_pairs <= 250
    for kind in "npr":
        fit = [(float(w), float(l)) for t, w, l, role in rows if t == kind and role == "fit"]
        held = [(w, l) for t, w, l, role in rows if t == kind and role == "held_out"]
        areas = sorted(w * l for w, l in fit)
        assert len(set(areas)) >= 5
        assert areas[-1] / areas[0] >= 30
        assert all(w >= 0.42 and l >= 0.5 for w, l in fit)
        assert len(held) == 1 and held[0] not in [(str(w), str(l)) for w, l in fit]
    assert {w for t, w, l, role in rows if t == "r"} <= {"0.69", "1.41", "2.85", "5.73"}


def test_sized_pairs_in_steep(tmp_path):
    found = steep_geometries(tmp_path)
    script = f"source {ROOT / 'mismatch' / 'size.tcl'}; " \
        "puts [oshmatch::size_offset -type n -budget3s 0.005 -l 1]; puts [oshmatch::size_offset -type p -budget3s 0.005 -l 1]"
    n_width, p_width = map(float, subprocess.run(["tclsh"], input=script, capture_output=True, text=True,
                                                 check=True).stdout.split())
    sized = [(t, float(w)) for t, w, l in found if l == "1" and float(w) > 20]
    assert [t for t, w in sized] == ["n", "p"]
    assert sized[0][1] == pytest.approx(n_width, abs=0.0025)
    assert sized[1][1] == pytest.approx(p_width, abs=0.0025)
    assert not any(t == "r" for t, w, l in found)


def test_seeds_and_folders(tmp_path):
    steep = fake_steep(tmp_path / "steep.txt")
    assert tcl("pairs", 500, "small", steep, 2, 5, 1, 1, cwd=tmp_path).returncode == 0
    assert tcl("pairs", 1000, "large", steep, 0, 5, 1, 0, cwd=tmp_path).returncode == 0
    small = deck_list(tmp_path / "small" / "decks.tsv")
    large = deck_list(tmp_path / "large" / "decks.tsv")
    seeds = [row[6] for row in large]
    assert len(seeds) == len(set(seeds))
    # the same deck names on seeds a million apart
    by_name = {Path(row[0]).name: int(row[6]) for row in large}
    assert all(int(row[6]) == by_name[Path(row[0]).name] + 1000000 for row in small if row[1] != "single")
    for row in large:
        assert Path(row[0]).parent.name == row[1]
        assert int(row[5]) <= 250
        text = (tmp_path / row[0] / "deck.sp").read_text()
        assert f".option seed={row[6]}" in text
        assert text.count(" sky130_fd_pr__") == 2 * int(row[5])
        assert (row[7], row[8]) == (("-", "-") if row[2] == "r" else ("0.980", "1.020"))
    counts = {}
    for row in large:
        counts[(row[2], row[3], row[4])] = counts.get((row[2], row[3], row[4]), 0) + int(row[5])
    assert set(counts.values()) == {1000}
    assert [row[1] for row in small].count("single") == 2
    assert sorted({row[2] for row in large if row[1] == "sized"}) == ["n", "p", "r"]
    script = f"source {ROOT / 'mismatch' / 'size.tcl'}; puts [oshmatch::size_ratio -res -width 1.41 -budget3s 0.01]"
    length = float(subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True).stdout)
    resistor = next(row for row in large if row[1] == "sized" and row[2] == "r")
    assert (resistor[3], float(resistor[4])) == ("1.41", pytest.approx(length, abs=0.0025))


def make_pairs_arguments(target):
    """Arguments of the decks.tcl pairs line that make TARGET runs, from a dry run."""
    result = subprocess.run(["make", "-n", "--no-print-directory", target, "JOBS=1"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = [line.split() for line in result.stdout.splitlines()
             if line.startswith("tclsh mismatch/decks.tcl pairs ")]
    assert len(lines) == 1, result.stdout
    return lines[0][3:]


def test_make_runs_share_no_seed(tmp_path):
    steep = fake_steep(tmp_path / "steep.txt")
    seeds = {}
    for target in ("mismatch", "mismatch-check"):
        pairs, folder, _, single, budget, ratio, series = make_pairs_arguments(target)
        result = tcl("pairs", pairs, target, steep, single, budget, ratio, series, cwd=tmp_path)
        assert result.returncode == 0, result.stderr
        rows = deck_list(tmp_path / target / "decks.tsv")
        seeds[target] = [int(row[6]) for row in rows]
        assert len(seeds[target]) == len(set(seeds[target]))
        assert sum(int(row[5]) for row in rows if row[1] == "single") == int(single) > 0
        for row in rows:
            assert f".option seed={row[6]}\n" in (tmp_path / row[0] / "deck.sp").read_text()
    assert make_pairs_arguments("mismatch")[0] == "1000"
    assert make_pairs_arguments("mismatch-check")[0] == "500"
    assert not set(seeds["mismatch"]) & set(seeds["mismatch-check"])


@pytest.mark.parametrize("args, message", [
    (["pairs", 1, "out", "steep.txt", 0, 5, 1, 0], "at least 2"),
    (["pairs", "many", "out", "steep.txt", 0, 5, 1, 0], "wants a count"),
    (["pairs", 10, "out", "steep.txt", -1, 5, 1, 0], "wants a count"),
    (["pairs", 10, "out", "absent.txt", 0, 5, 1, 0], "no steepest-point output"),
    (["pairs", 10, "out", "steep.txt", 0, 0, 1, 0], "BUDGET_MV wants a number above 0"),
    (["pairs", 10, "out", "steep.txt", 0, "5mV", 1, 0], "BUDGET_MV wants a number above 0"),
    (["pairs", 10, "out", "steep.txt", 0, 5, 0, 0], "RATIO_PCT wants a number above 0"),
    (["pairs", 10, "out", "steep.txt", 0, 5, -1, 0], "RATIO_PCT wants a number above 0"),
    (["pairs", 10, "out", "steep.txt", 0, 5, 1, -1], "SERIES wants a count"),
    (["pairs", 10, "out", "steep.txt", 0, 5, 1, "check"], "SERIES wants a count"),
    (["pairs", 10, "out", "steep.txt", 0, 5, 1, 1000], "SERIES wants at most 999"),
    (["pairs", 249751, "out", "steep.txt", 0, 5, 1, 0], "N wants at most 249750 pairs"),
    (["pairs", 10, "out", "steep.txt", 100000, 5, 1, 0], "SINGLE wants at most 99999"),
    (["pairs", 10, "out", "steep.txt", 0, 5, 1], "usage"),
    (["steep", "out"], "usage"),
    (["speed", "out", 5], "usage"),
])
def test_refused(tmp_path, args, message):
    fake_steep(tmp_path / "steep.txt")
    result = tcl(*args, cwd=tmp_path)
    assert result.returncode != 0
    assert message in result.stderr


def test_steep_missing_geometry(tmp_path):
    rows, _ = geometries()
    skip = rows[3][:3]
    fake_steep(tmp_path / "steep.txt", skip=skip)
    result = tcl("pairs", 10, "out", "steep.txt", 0, 5, 1, 0, cwd=tmp_path)
    assert result.returncode != 0
    assert f"no steepest point for {skip[0]} w={skip[1]} l={skip[2]}" in result.stderr


@pytest.mark.parametrize("value, good", [("0.51", False), ("0.53", True), ("1.97", True), ("1.99", False)])
def test_steep_at_sweep_end(tmp_path, value, good):
    fake_steep(tmp_path / "steep.txt", value=value)
    result = tcl("pairs", 10, "out", "steep.txt", 0, 5, 1, 0, cwd=tmp_path)
    assert (result.returncode == 0) == good
    if not good:
        assert "at the sweep's end" in result.stderr


def test_steep_garbled(tmp_path):
    path = fake_steep(tmp_path / "steep.txt")
    path.write_text(path.read_text() + "steep n 1 1 1.0x\n")
    result = tcl("pairs", 10, "out", "steep.txt", 0, 5, 1, 0, cwd=tmp_path)
    assert result.returncode != 0
    assert "garbled line" in result.stderr


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """Three-pair decks under tt, biased from a real steepest-point run. Pair 1
    has B's gate 1 mV nearer its source, pair 2 a second device beside B, and
    pair 3 is left alone. gm^2 / (2 id) of pair 3's A at the middle gate point
    is beta in the square law, a second calculation of the deck's beta."""
    if shutil.which("ngspice") is None or "PDK_ROOT" not in os.environ:
        pytest.fail("ngspice and PDK_ROOT are needed for the second calculation")
    folder = tmp_path_factory.mktemp("decks")
    assert tcl("steep", "out", 5, cwd=folder).returncode == 0
    steep = ""
    for kind in "np":
        steep += subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder / "out" / "steep" / kind,
                                capture_output=True, text=True, check=True).stdout
    (folder / "steep.txt").write_text(steep)
    result = tcl("pairs", 3, "out", "steep.txt", 0, 5, 1, 0, cwd=folder)
    assert result.returncode == 0, result.stderr
    found = {}
    for kind in "np":
        row = next(r for r in deck_list(folder / "out" / "decks.tsv") if r[0].endswith(f"{kind}_w1_l1_1"))
        middle = (float(row[7]) + float(row[8])) / 2
        sign = "" if kind == "n" else "-"
        device = f"m.xa3.msky130_fd_pr__{kind}fet_g5v0d10v5"
        text = (folder / row[0] / "deck.sp").read_text().replace(" tt_mm\n", " tt\n")
        first = re.search(r"^xb1 .*$", text, re.M).group(0)
        offset = "vgb1 g gb1 0.001" if kind == "n" else "vgb1 gb1 g 0.001"
        text = text.replace(first, first.replace(" g 0 0 ", " gb1 0 0 ") + "\n" + offset)
        second = re.search(r"^xb2 .*$", text, re.M).group(0)
        text = text.replace(second, second + "\n" + second.replace("xb2 ", "xc2 ", 1))
        text = text.replace("quit 0\n", "\n".join([
            f"alter vg = {sign}{middle}", "op",
            f"let small = 1e6 * @{device}[gm]^2 / (2 * abs(@{device}[id]))",
            "echo small $&small", "quit 0", ""]))
        work = folder / f"changed_{kind}"
        work.mkdir()
        (work / "deck.sp").write_text(text)
        out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True).stdout
        samples = [line.split() for line in out.splitlines() if line.startswith("sample ")]
        small = [float(line.split()[1]) for line in out.splitlines() if line.startswith("small ")]
        assert len(samples) == 3 and len(small) == 1, out[-2000:]
        found[kind] = ([dict(zip(("dvt", "dbeta", "drawn", "vt", "beta"), map(float, words[6:11])))
                        for words in samples], small[0])
    return found


@pytest.mark.parametrize("kind", ["n", "p"])
def test_gate_offset_reads_as_vt(measured, kind):
    # B's gate 1 mV nearer the source (in magnitude) raises its |VT| by 1 mV
    changed = measured[kind][0][0]
    assert changed["dvt"] == pytest.approx(-1.0, rel=0.05)
    assert abs(changed["dbeta"]) < 0.01
    assert changed["drawn"] == 0


@pytest.mark.parametrize("kind", ["n", "p"])
def test_parallel_device_reads_as_beta(measured, kind):
    # a second device beside B doubles its beta at the same VT: (1 - 2) / 1.5
    changed = measured[kind][0][1]
    assert changed["dbeta"] == pytest.approx(-200 / 3, rel=0.001)
    assert abs(changed["dvt"]) < 0.001


@pytest.mark.parametrize("kind", ["n", "p"])
def test_plain_pair_reads_zero(measured, kind):
    plain = measured[kind][0][2]
    assert abs(plain["dvt"]) < 1e-6 and abs(plain["dbeta"]) < 1e-6 and plain["drawn"] == 0
    assert 0.5 < plain["vt"] < 1.2


@pytest.mark.parametrize("kind", ["n", "p"])
def test_beta_against_small_signal(measured, kind):
    samples, small = measured[kind]
    assert samples[2]["beta"] == pytest.approx(small, rel=0.02)
