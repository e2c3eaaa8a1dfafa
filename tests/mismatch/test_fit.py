import math
from pathlib import Path

import numpy as np
import pytest

import fit

CASES = Path(__file__).resolve().parents[1] / "cases" / "mismatch"
GEOMETRIES = [("0.42", "0.5"), ("1", "0.5"), ("1", "1"), ("2", "2"), ("4", "2"), ("8", "4")]
HELD = [("6", "0.6")]
RESISTORS = [("0.69", "2"), ("1.41", "2"), ("1.41", "8"), ("2.85", "4"), ("5.73", "20")]
HELD_RESISTOR = [("2.85", "8")]


def exact_unit(count, seed):
    """count values of sample mean 0 and sample sigma exactly 1."""
    values = np.random.default_rng(seed).standard_normal(count)
    values -= values.mean()
    return values / values.std(ddof=1)


def sample_lines(kind, geometries, a_vt, a_beta, count, seed, scale=None):
    lines = []
    for index, (w, l) in enumerate(geometries):
        root = math.sqrt(float(w) * float(l))
        dvt = exact_unit(count, seed + index) * a_vt / root
        dbeta = exact_unit(count, seed + 100 + index) * a_beta / root
        if scale:
            dvt = dvt * scale.get((w, l), 1.0)
        for k in range(count):
            lines.append(f"sample {kind} {w} {l} {seed} {k + 1} {dvt[k]:.9g} {dbeta[k]:.9g} "
                         f"{dvt[k]:.9g} 0.8 90")
    return lines


def resistor_lines(geometries, count, seed, scale=1.0):
    """Resistor samples whose sigma is the hand value of the case model files."""
    terms = fit.resistor_terms(CASES)
    lines = []
    for index, (w, l) in enumerate(geometries):
        dr = exact_unit(count, seed + index) * scale * fit.resistor_hand(float(w), float(l), terms)
        lines += [f"sample r {w} {l} {seed} {k + 1} {dr[k]:.9g} 1000" for k in range(count)]
    return lines


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def sized_lines(count, budget=5.0, ratio=1.0, scale=1.0):
    lines = []
    for kind, a_vt, seed in (("n", 11.6, 50), ("p", 17.0, 60)):
        w = (3 * a_vt / budget) ** 2
        lines += sample_lines(kind, [(f"{w:.3f}", "1")], a_vt * scale * math.sqrt(w) / math.sqrt(float(f"{w:.3f}")),
                              0.5, count, seed)
    dr = exact_unit(count, 90) * scale * ratio / 3
    lines += [f"sample r 1.41 60 90 {k + 1} {dr[k]:.9g} 1000" for k in range(count)]
    return lines


def synthetic(tmp_path, count=200, held_scale=1.0, sized_scale=1.0):
    fit_lines = sample_lines("n", GEOMETRIES, 11.6, 0.5, count, 10) + \
        sample_lines("p", GEOMETRIES, 17.0, 0.8, count, 20) + resistor_lines(RESISTORS, count, 70)
    held_lines = sample_lines("n", HELD, 11.6 * held_scale, 0.5, count, 30) + \
        sample_lines("p", HELD, 17.0, 0.8, count, 40) + resistor_lines(HELD_RESISTOR, count, 80)
    write(tmp_path / "sized.txt", sized_lines(count, scale=sized_scale))
    return write(tmp_path / "fit.txt", fit_lines), write(tmp_path / "held_out.txt", held_lines)


def run_main(tmp_path, fit_file, held_file, count=200, extra=(), sized=None):
    sized = sized or tmp_path / "sized.txt"
    return fit.main(["--fit", str(fit_file), "--held-out", str(held_file), "--pairs", str(count),
                     "--sized", str(sized), "--budget", "5", "--ratio", "1",
                     "--models", str(CASES), "--constants", str(tmp_path / "constants.tsv"),
                     "--residuals", str(tmp_path / "residuals.tsv"), "--command", "pytest",
                     *extra])


def test_known_constant_returned():
    wl = [0.21, 0.5, 1, 4, 8, 32]
    sigma = [11.6 / math.sqrt(x) for x in wl]
    value, se, chi2 = fit.fit_origin(wl, sigma, [500] * 6)
    assert value == pytest.approx(11.6, rel=1e-9)
    assert chi2 == pytest.approx(0, abs=1e-12)
    assert se == pytest.approx(11.6 / 2 * math.sqrt(2 / 499) / math.sqrt(6), rel=1e-6)
    free, free_se, intercept, intercept_se = fit.fit_intercept(wl, sigma, [500] * 6, value)
    assert free == pytest.approx(11.6, rel=1e-6)
    assert abs(intercept) < 1e-6


def test_chi2_by_hand():
    # one of six sigma^2 1.5 times the law: A^2 comes out 13/12 of it, the five
    # others sit 1/13 low and the one 5/13 high, each in units of sqrt(2/499)
    wl = [0.21, 0.5, 1, 4, 8, 32]
    sigma = [11.6 / math.sqrt(x) for x in wl]
    sigma[2] *= math.sqrt(1.5)
    value, se, chi2 = fit.fit_origin(wl, sigma, [500] * 6)
    assert value == pytest.approx(11.6 * math.sqrt(13 / 12), rel=1e-9)
    assert chi2 == pytest.approx((5 / 169 + 25 / 169) * 499 / 2 / 5, rel=1e-9)


# one of six sigma^2 (1 + e) times the law at N = 500: A^2 comes out (1 + e / 6)
# times it, chi^2 a degree of freedom is 30 e^2 / 36 / (1 + e / 6)^2 * 499 / 2 / 5,
# and the standard error of A is A / 2 sqrt(2 / (499 * 6)) before scaling
def one_high(e):
    wl = [0.21, 0.5, 1, 4, 8, 32]
    sigma = [11.6 / math.sqrt(x) for x in wl]
    sigma[2] *= math.sqrt(1 + e)
    value = 11.6 * math.sqrt(1 + e / 6)
    chi2 = 30 * e ** 2 / 36 / (1 + e / 6) ** 2 * 499 / 2 / 5
    return fit.fit_origin(wl, sigma, [500] * 6), value, chi2, value / 2 * math.sqrt(2 / (499 * 6))


def test_errors_scaled_where_chi2_above_one():
    (value, se, chi2), hand_value, hand_chi2, hand_se = one_high(0.5)
    assert hand_chi2 == pytest.approx(8.858, abs=1e-3)
    assert (value, chi2) == (pytest.approx(hand_value, rel=1e-9), pytest.approx(hand_chi2, rel=1e-9))
    assert se == pytest.approx(hand_se * math.sqrt(hand_chi2), rel=1e-6)
    assert se == pytest.approx(0.15603 * 2.9762, rel=1e-4)


def test_errors_kept_where_chi2_below_one():
    (value, se, chi2), hand_value, hand_chi2, hand_se = one_high(0.05)
    assert hand_chi2 == pytest.approx(0.1022, abs=1e-4)
    assert chi2 == pytest.approx(hand_chi2, rel=1e-9)
    assert se == pytest.approx(hand_se, rel=1e-6)


def test_scaled_by_hand():
    assert fit.scaled(0.1, 4.0) == pytest.approx(0.2)
    assert fit.scaled(0.1, 1.0) == pytest.approx(0.1)
    assert fit.scaled(0.1, 0.25) == pytest.approx(0.1)


def test_intercept_errors_scaled():
    # a scatter of 20 % in sigma^2, about three times its error at N = 500
    wl = [0.21, 0.5, 1, 4, 8, 32]
    sigma = [math.sqrt(100 / x + 4) for x in wl]
    plain = fit.fit_intercept(wl, sigma, [500] * 6, 10)
    wiggle = [1, -1, 1, -1, 1, -1]
    bent = [s * math.sqrt(1 + 0.2 * k) for s, k in zip(sigma, wiggle)]
    free, free_se, intercept, intercept_se = fit.fit_intercept(wl, bent, [500] * 6, 10)
    x = np.array([1 / v for v in wl])
    y = np.array(bent) ** 2
    slope, offset = free ** 2, intercept
    spread = 100 * x * math.sqrt(2 / 499)
    chi2 = float(np.sum(((y - slope * x - offset) / spread) ** 2)) / 4
    assert chi2 > 1
    # the error of A^2 is 2 A times that of A
    assert free_se * free / (plain[1] * plain[0]) == pytest.approx(math.sqrt(chi2), rel=1e-6)
    assert intercept_se / plain[3] == pytest.approx(math.sqrt(chi2), rel=1e-6)


def test_intercept_found():
    wl = [0.21, 0.5, 1, 4, 8, 32]
    sigma = [math.sqrt(100 / x + 4) for x in wl]
    free, free_se, intercept, intercept_se = fit.fit_intercept(wl, sigma, [500] * 6, 10)
    assert free == pytest.approx(10, rel=1e-6)
    assert intercept == pytest.approx(4, rel=1e-6)


def test_random_samples_within_three_errors(tmp_path):
    rng = np.random.default_rng(5)
    lines = []
    for w, l in GEOMETRIES:
        values = rng.standard_normal(1000) * 11.6 / math.sqrt(float(w) * float(l))
        lines += [f"sample n {w} {l} 1 {k} {v} 0 {v} 0.8 90" for k, v in enumerate(values)]
    samples = fit.read_samples(write(tmp_path / "s.txt", lines))
    stats = fit.geometry_stats(samples)
    value, se, chi2 = fit.fit_origin([r["wl"] for r in stats], [r["dvt"] for r in stats],
                                     [r["pairs"] for r in stats])
    assert abs(value - 11.6) < 3 * se
    assert chi2 < 4
    assert se == pytest.approx(11.6 / 2 * math.sqrt(2 / 999) / math.sqrt(6) * math.sqrt(max(1, chi2)), rel=0.05)


def test_main_writes_tables(tmp_path, capsys):
    fit_file, held_file = synthetic(tmp_path)
    assert run_main(tmp_path, fit_file, held_file) == 0
    out = capsys.readouterr().out
    assert "PASS model n" in out and "PASS model p" in out
    assert "PASS fit_vt n" in out and "PASS fit_vt p" in out
    assert "PASS held_out n w=6 l=0.6" in out
    assert "PASS held_out r w=2.85 l=8" in out
    assert "PASS hand_r" in out
    assert "PASS sized n" in out and "PASS sized p" in out and "PASS sized r w=1.41 l=60" in out
    assert "PASS terms_r A_R_body" in out and "PASS terms_r A_R_head" in out
    constants = (tmp_path / "constants.tsv").read_text().splitlines()
    assert constants[0].startswith("# generated by `pytest`")
    rows = {tuple(line.split("\t")[:2]): line.split("\t") for line in constants[2:]}
    assert float(rows[("n", "A_VT")][3]) == pytest.approx(11.6, rel=1e-6)
    assert float(rows[("p", "A_beta")][3]) == pytest.approx(0.8, rel=1e-6)
    assert ("r", "A_R") in rows
    assert float(rows[("r", "A_R_body")][3]) == pytest.approx(100 * math.sqrt(2) * 0.0206, rel=1e-3)
    assert float(rows[("r", "A_R_head")][3]) == pytest.approx(100 * math.sqrt(2) * 0.063, rel=1e-3)
    assert float(rows[("r", "head_sheet")][3]) == 345.8312
    residuals = (tmp_path / "residuals.tsv").read_text().splitlines()
    assert residuals[0].startswith("# generated by `pytest`")
    assert len(residuals) == 2 + 2 * 2 * (len(GEOMETRIES) + len(HELD) + 1) + len(RESISTORS) + 2
    assert sum("\theld_out\t" in line for line in residuals) == 5
    assert sum("\tsized\t" in line for line in residuals) == 5


@pytest.mark.parametrize("check", ["held_out", "sized"])
@pytest.mark.parametrize("scale, word", [(1.149, "PASS"), (1.151, "FAIL"), (0.851, "PASS"), (0.849, "FAIL")])
def test_fifteen_percent_limit(check, scale, word):
    if check == "held_out":
        row = {"type": "n", "w": "6", "l": "0.6", "wl": 3.6, "dvt": scale * 11.6 / math.sqrt(3.6)}
        ok, line = fit.check_held_out(row, 11.6)
    else:
        row = {"type": "r", "w": "1.41", "l": "60", "dr": scale / 3}
        ok, line = fit.check_sized(row, 1)
    assert line.startswith(f"{word} {check}")
    assert ok == (word == "PASS")


# w = 2.85, l = 8: head 345.8312 / (2.849 + 0.1558) = 115.09 ohm, body 325 * 8.247 / 2.849
# = 940.77 ohm; with A_body 3 %um and A_head 9 %um^0.5 the pair sigma is
# sqrt(3^2 b^2 / 22.8 + 9^2 h^2 / 2.85) = 0.8069 %
def held_resistor_by_hand():
    head = 345.8312 / (2.849 + 0.1558)
    body = 325 * (8 + 0.247) / 2.849
    h, b = head / (head + body), body / (head + body)
    return math.sqrt(9 * b ** 2 / 22.8 + 81 * h ** 2 / 2.85)


@pytest.mark.parametrize("scale, word", [(1.149, "PASS"), (1.151, "FAIL"), (0.851, "PASS"), (0.849, "FAIL")])
def test_held_out_resistor_limit(scale, word):
    predicted = held_resistor_by_hand()
    assert predicted == pytest.approx(0.8069, abs=1e-4)
    row = {"type": "r", "w": "2.85", "l": "8", "wl": 22.8, "dr": scale * predicted}
    # a plain law 30 % below the measured sigma, which the judgement ignores
    plain = scale * predicted / 1.3 * math.sqrt(22.8)
    ok, line = fit.check_held_out_resistor(row, plain, 3.0, 9.0, fit.resistor_terms(CASES))
    assert line.startswith(f"{word} held_out r w=2.85 l=8")
    assert ok == (word == "PASS")
    assert f"body and head model {predicted:.3f} %" in line
    assert "A_R/sqrt(WL) = " in line and "(+30.0 %, not judged)" in line


@pytest.mark.parametrize("body, head, sigma", [(None, 9.0, 0.76), (3.0, float("nan"), 0.76), (3.0, 0.0, 0.76),
                                               (3.0, 9.0, float("nan")), (3.0, 9.0, 0.0)])
def test_held_out_resistor_unusable(body, head, sigma):
    row = {"type": "r", "w": "2.85", "l": "8", "wl": 22.8, "dr": sigma}
    with pytest.raises(fit.FitError):
        fit.check_held_out_resistor(row, 3.7, body, head, fit.resistor_terms(CASES))


def test_held_out_resistor_garbled_fails_main(tmp_path, capsys):
    fit_file, held_file = synthetic(tmp_path, count=20)
    lines = held_file.read_text().splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith("sample r "))
    lines[index] = lines[index].replace("sample r 2.85 8", "sample r 2.85 8x")
    assert run_main(tmp_path, fit_file, write(held_file, lines), count=20) == 1
    assert "FAIL fit: " in capsys.readouterr().out
    assert not (tmp_path / "constants.tsv").exists()


def test_held_out_past_limit_fails_main(tmp_path, capsys):
    fit_file, held_file = synthetic(tmp_path, held_scale=1.2)
    assert run_main(tmp_path, fit_file, held_file) == 1
    assert "FAIL held_out n w=6 l=0.6" in capsys.readouterr().out


@pytest.mark.parametrize("offset, word", [(2.99, "PASS"), (3.01, "FAIL"), (-2.99, "PASS"), (-3.01, "FAIL")])
def test_reference_limit(offset, word):
    ok, line = fit.check_reference("fit_vt n A_VT", 11.6 + offset * 0.1, 0.1, 11.6, "sqrt(2) sw_mm_vth0", "mV*um")
    assert line.startswith(word)
    assert ok == (word == "PASS")


def residual_rows(values):
    return [{"w": str(index), "l": "1", "z": z, "residual": z / 10} for index, z in enumerate(values)]


def test_worst_in_both_orders():
    rows = residual_rows([0.5, -2.5, 2.0])
    assert fit.worst(rows)["w"] == "1"
    assert fit.worst(list(reversed(rows)))["w"] == "1"
    rows = residual_rows([-1.0, 3.0, 0.2])
    assert fit.worst(rows)["z"] == 3.0
    assert fit.worst(list(reversed(rows)))["z"] == 3.0


def test_worst_of_nothing_fails():
    with pytest.raises(fit.FitError, match="no residuals"):
        fit.worst([])


def test_reference_read_from_models():
    assert fit.reference_vt(CASES / "models_global.spice", "n") == pytest.approx(11.5966, abs=1e-4)
    assert fit.reference_vt(CASES / "models_global.spice", "p") == pytest.approx(16.9706, abs=1e-4)


def test_reference_missing_or_garbled(tmp_path):
    with pytest.raises(fit.FitError, match="no model file"):
        fit.reference_vt(tmp_path / "missing.spice", "n")
    write(tmp_path / "none.spice", ["+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03"])
    with pytest.raises(fit.FitError, match="0 values"):
        fit.reference_vt(tmp_path / "none.spice", "n")
    write(tmp_path / "bad.spice", ["+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.2e-0x3"])
    with pytest.raises(fit.FitError, match="garbled value"):
        fit.reference_vt(tmp_path / "bad.spice", "n")
    write(tmp_path / "two.spice", ["+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.2e-3"] * 2)
    with pytest.raises(fit.FitError, match="2 values"):
        fit.reference_vt(tmp_path / "two.spice", "n")


def test_model_terms(tmp_path):
    assert fit.model_terms(CASES / "models_fet.spice", "n") == ["delvto"]
    assert fit.model_terms(CASES / "models_fet.spice", "p") == ["delvto"]
    text = (CASES / "models_fet.spice").read_text()
    extra = "+ mulu0 = {1 + 0.01*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}\n.ends sky130_fd_pr__pfet"
    write(tmp_path / "models_fet.spice", [text.replace(".ends sky130_fd_pr__pfet", extra)])
    assert fit.model_terms(tmp_path / "models_fet.spice", "p") == ["delvto", "mulu0"]
    assert fit.model_terms(tmp_path / "models_fet.spice", "n") == ["delvto"]
    assert fit.check_terms("n", ["delvto"])[0]
    assert not fit.check_terms("p", ["delvto", "mulu0"])[0]
    assert not fit.check_terms("p", [])[0]


def test_model_terms_missing(tmp_path):
    with pytest.raises(fit.FitError, match="no model file"):
        fit.model_terms(tmp_path / "missing.spice", "n")
    with pytest.raises(fit.FitError, match="no subcircuit"):
        fit.model_terms(CASES / "models_global.spice", "n")


def test_missing_sample_file(tmp_path, capsys):
    fit_file, held_file = synthetic(tmp_path, count=20)
    assert run_main(tmp_path, tmp_path / "absent.txt", held_file, count=20) == 1
    assert "FAIL fit: no sample file" in capsys.readouterr().out
    assert run_main(tmp_path, fit_file, tmp_path / "absent.txt", count=20) == 1
    assert "FAIL fit: no sample file" in capsys.readouterr().out
    assert not (tmp_path / "constants.tsv").exists()


@pytest.mark.parametrize("line, message", [
    ("sample n 1 1 1 1 0.5 0.1 0.5 0.8", "garbled sample line"),
    ("sample n 1 1 1 1 0.5 x 0.5 0.8 90", "garbled sample line"),
    ("sample q 1 1 1 1 0.5 0.1 0.5 0.8 90", "garbled sample line"),
    ("sample n 1 1 1 1 nan 0.1 0.5 0.8 90", "value out of range"),
    ("sample n 0 1 1 1 0.5 0.1 0.5 0.8 90", "value out of range"),
    ("deck error: the gate sweep does not hold two points", "garbled sample line"),
    ("sample r 1.41 2 1 1 0.5 0.1 0.5 0.8 90", "garbled sample line"),
    ("sample r 1.41 2 1 1 0.5x 700", "garbled sample line"),
])
def test_garbled_line_fails(tmp_path, line, message):
    lines = sample_lines("n", GEOMETRIES, 11.6, 0.5, 5, 1)
    lines.insert(7, line)
    path = write(tmp_path / "s.txt", lines)
    with pytest.raises(fit.FitError, match=f"s.txt:8: {message}"):
        fit.read_samples(path)


def test_short_geometry_fails(tmp_path, capsys):
    fit_file, held_file = synthetic(tmp_path, count=20)
    lines = fit_file.read_text().splitlines()
    write(fit_file, lines[:-1])
    assert run_main(tmp_path, fit_file, held_file, count=20) == 1
    assert "has 19 samples, not 20" in capsys.readouterr().out


def test_too_few_geometries_fail(tmp_path, capsys):
    synthetic(tmp_path, count=20)
    lines = sample_lines("n", GEOMETRIES[:4], 11.6, 0.5, 20, 1) + \
        sample_lines("p", GEOMETRIES, 17.0, 0.8, 20, 2) + resistor_lines(RESISTORS, 20, 5)
    held = sample_lines("n", HELD, 11.6, 0.5, 20, 3) + sample_lines("p", HELD, 17, 0.8, 20, 4)
    assert run_main(tmp_path, write(tmp_path / "f.txt", lines), write(tmp_path / "h.txt", held), count=20) == 1
    assert "holds 4 n geometries" in capsys.readouterr().out


def test_too_few_resistors_fail(tmp_path, capsys):
    fit_file, held_file = synthetic(tmp_path, count=20)
    lines = [line for line in fit_file.read_text().splitlines() if not line.startswith("sample r 5.73 ")]
    assert run_main(tmp_path, write(fit_file, lines), held_file, count=20) == 1
    assert "holds 4 r geometries" in capsys.readouterr().out


def test_held_out_resistor_missing(tmp_path, capsys):
    fit_file, held_file = synthetic(tmp_path, count=20)
    lines = [line for line in held_file.read_text().splitlines() if not line.startswith("sample r ")]
    assert run_main(tmp_path, fit_file, write(held_file, lines), count=20) == 1
    assert "holds no r geometry" in capsys.readouterr().out


# w = 1.41, l = 2: head 345.8312 / 1.5648 = 221.01 ohm, body 325 * 2.247 / 1.409 = 518.30 ohm,
# 2 * (0.29894^2 * 0.063^2 / 1.41 + 0.70106^2 * 0.0206^2 / 2.82) = 6.5102e-4, so 2.5515 %
def test_resistor_hand_value():
    terms = fit.resistor_terms(CASES)
    assert terms == {"body": 0.0206, "head": 0.063, "head_sheet": 345.8312, "body_sheet": 325.0}
    assert fit.resistor_hand(1.41, 2, terms) == pytest.approx(2.5515, abs=2e-4)
    # a long resistor tends to the body term alone, sqrt(2) 2.06 % / sqrt(WL)
    assert fit.resistor_hand(1.41, 1e5, terms) == pytest.approx(100 * math.sqrt(2) * 0.0206 / math.sqrt(1.41e5), rel=0.01)


def hand_rows(ratios):
    terms = fit.resistor_terms(CASES)
    rows = []
    for (w, l), ratio in zip(RESISTORS, ratios):
        sigma = ratio * fit.resistor_hand(float(w), float(l), terms)
        rows.append({"w": w, "l": l, "dr": sigma, "dr_se": sigma * 0.02})
    return rows


# each ratio has a 2 % error, so the mean of five is known to k = 0.02 r / sqrt(5)
K = 0.02 / math.sqrt(5)


@pytest.mark.parametrize("ratio, word", [(1 / (1 - 2.99 * K), "PASS"), (1 / (1 - 3.01 * K), "FAIL"),
                                         (1 / (1 + 2.99 * K), "PASS"), (1 / (1 + 3.01 * K), "FAIL"),
                                         (2.0, "FAIL"), (0.5, "FAIL")])
def test_hand_limit(ratio, word):
    ok, line = fit.check_hand(hand_rows([ratio] * 5), fit.resistor_terms(CASES))
    assert line.startswith(word)
    assert ok == (word == "PASS")


def test_hand_without_rows():
    with pytest.raises(fit.FitError, match="no resistor geometry"):
        fit.check_hand([], fit.resistor_terms(CASES))


def test_resistor_terms_recovered():
    # sigma of the hand model with body and head constants of 3 and 9, exactly
    terms = {"body": 0.03 / math.sqrt(2), "head": 0.09 / math.sqrt(2), "head_sheet": 345.8312, "body_sheet": 325.0}
    rows = [{"w": w, "l": l, "dr": fit.resistor_hand(float(w), float(l), terms), "pairs": 1000} for w, l in RESISTORS]
    body, body_se, head, head_se, chi2 = fit.fit_resistor_terms(rows, fit.resistor_terms(CASES))
    assert body == pytest.approx(3.0, rel=1e-6)
    assert head == pytest.approx(9.0, rel=1e-6)
    assert 0 < body_se < 0.2 and 0 < head_se < 0.6
    assert chi2 == pytest.approx(0, abs=1e-9)
    # every sigma 5 % off the model in turn, so the errors grow by sqrt(chi^2) a degree of freedom
    bent = [{**row, "dr": row["dr"] * (1.05 if k % 2 else 0.95)} for k, row in enumerate(rows)]
    _, bent_body_se, _, bent_head_se, bent_chi2 = fit.fit_resistor_terms(bent, fit.resistor_terms(CASES))
    assert bent_chi2 > 1
    assert bent_body_se / body_se == pytest.approx(math.sqrt(bent_chi2), rel=0.1)
    assert bent_head_se / head_se == pytest.approx(math.sqrt(bent_chi2), rel=0.1)


def test_resistor_terms_too_few():
    with pytest.raises(fit.FitError, match="at least three resistor geometries"):
        fit.fit_resistor_terms([{"w": "1.41", "l": "2", "dr": 2.5, "pairs": 100}] * 2, fit.resistor_terms(CASES))


@pytest.mark.parametrize("offset, word", [(2.99, "PASS"), (3.01, "FAIL"), (-2.99, "PASS"), (-3.01, "FAIL")])
def test_term_limit(offset, word):
    ok, line = fit.check_reference("terms_r A_R_body", 2.913 + offset * 0.05, 0.05, 2.913, "model", "%*um")
    assert line.startswith(word)
    assert ok == (word == "PASS")


def test_model_value_forms(tmp_path):
    path = write(tmp_path / "m.spice", [".param alpha = {325.0+corner_factor*45.0} + x", "+ beta = 1.5e-2 ; note",
                                        "+ gamma = {corner_factor*2}", "+ alphabet = 7"])
    assert fit.model_value(path, "alpha") == 325.0
    assert fit.model_value(path, "beta") == 0.015
    with pytest.raises(fit.FitError, match="garbled value of gamma"):
        fit.model_value(path, "gamma")


def test_sized_past_limit_fails_main(tmp_path, capsys):
    fit_file, held_file = synthetic(tmp_path, sized_scale=1.3)
    assert run_main(tmp_path, fit_file, held_file) == 1
    out = capsys.readouterr().out
    assert "FAIL sized n" in out and "FAIL sized p" in out and "FAIL sized r" in out


def test_sized_missing(tmp_path, capsys):
    fit_file, held_file = synthetic(tmp_path, count=20)
    assert run_main(tmp_path, fit_file, held_file, count=20, sized=tmp_path / "absent.txt") == 1
    assert "FAIL fit: no sample file" in capsys.readouterr().out
    lines = [line for line in (tmp_path / "sized.txt").read_text().splitlines() if not line.startswith("sample p ")]
    assert run_main(tmp_path, fit_file, held_file, count=20, sized=write(tmp_path / "s.txt", lines)) == 1
    assert "holds 0 sized p pairs" in capsys.readouterr().out


@pytest.mark.parametrize("shift, word", [(2.99, "PASS"), (3.01, "FAIL"), (-3.01, "FAIL")])
def test_committed_limit(shift, word):
    bound = math.hypot(0.1, 0.2)
    ok, lines = fit.check_committed({("n", "A_VT"): (11.6, 0.2)}, {("n", "A_VT"): (11.6 + shift * bound, 0.1)})
    assert lines[0].startswith(word)
    assert ok == (word == "PASS")


def test_committed_table_read(tmp_path, capsys):
    fit_file, held_file = synthetic(tmp_path, count=50)
    run_main(tmp_path, fit_file, held_file, count=50)
    table = fit.read_constants(tmp_path / "constants.tsv")
    assert table[("n", "A_VT")][0] == pytest.approx(11.6, rel=1e-4)
    ok, lines = fit.check_committed(table, {("n", "A_VT"): table[("n", "A_VT")], ("x", "A_VT"): (1, 1)})
    assert not ok and any(line.startswith("FAIL committed x A_VT: missing") for line in lines)


def test_committed_table_garbled(tmp_path):
    with pytest.raises(fit.FitError, match="no constants file"):
        fit.read_constants(tmp_path / "absent.tsv")
    write(tmp_path / "a.tsv", ["type\tconstant\tunit\tvalue\tse"])
    with pytest.raises(fit.FitError, match="does not say how it was generated"):
        fit.read_constants(tmp_path / "a.tsv")
    write(tmp_path / "b.tsv", ["# generated by x", "type\tconstant\tunit\tvalue\tse", "n\tA_VT\tmV*um\t11.x\t0.1"])
    with pytest.raises(fit.FitError, match="garbled row"):
        fit.read_constants(tmp_path / "b.tsv")
