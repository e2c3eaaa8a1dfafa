"""Pelgrom fit of the pair samples written by the mismatch decks."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

MOS_TYPES = ("n", "p")
TYPES = MOS_TYPES + ("r",)
HELD_OUT_TOLERANCE = 0.15
REFERENCE_SE = 3.0
COMMITTED_SE = 3.0
FIELDS = {
    "n": ("dvt", "dbeta", "drawn", "vt", "beta"),
    "p": ("dvt", "dbeta", "drawn", "vt", "beta"),
    "r": ("dr", "r"),
}
PARAMETERS = {
    "n": {"dvt": ("A_VT", "mV*um", "mV"), "dbeta": ("A_beta", "%*um", "%")},
    "p": {"dvt": ("A_VT", "mV*um", "mV"), "dbeta": ("A_beta", "%*um", "%")},
    "r": {"dr": ("A_R", "%*um", "%")},
}
HELD_PARAMETER = {"n": "dvt", "p": "dvt", "r": "dr"}
HELD_NAME = {"dvt": "sigma(dVT)", "dr": "sigma(dR/R)"}
HELD_UNIT = {"dvt": "mV", "dr": "%"}

# res_high_po as models_resistors.spice draws it: one head element of
# rhead_ps / (weff + 0.1558) and a body of rsh (l + 0.247) / weff, weff = w - 0.001
HEAD_WIDTH = 0.1558
BODY_LENGTH = 0.247
WIDTH_BIAS = -0.001


class FitError(Exception):
    pass


def read_samples(path):
    """Samples of every geometry in a file of 'sample' lines."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no sample file {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) < 2 or words[0] != "sample" or words[1] not in TYPES \
                or len(words) != 6 + len(FIELDS[words[1]]):
            raise FitError(f"{path}:{number}: garbled sample line: {line}")
        try:
            w, l = float(words[2]), float(words[3])
            values = [float(word) for word in words[6:]]
        except ValueError:
            raise FitError(f"{path}:{number}: garbled sample line: {line}") from None
        if not all(math.isfinite(value) for value in values) or w <= 0 or l <= 0:
            raise FitError(f"{path}:{number}: value out of range: {line}")
        key = (words[1], words[2], words[3])
        found.setdefault(key, []).append(values)
    if not found:
        raise FitError(f"{path} holds no samples")
    return {key: dict(zip(FIELDS[key[0]], np.array(rows).T)) for key, rows in found.items()}


def check_counts(samples, pairs, path):
    for (kind, w, l), columns in sorted(samples.items()):
        count = len(columns[FIELDS[kind][0]])
        if count != pairs:
            raise FitError(f"{path}: {kind} w={w} l={l} has {count} samples, not {pairs}")


def geometry_stats(samples):
    """sigma of each parameter and its standard error from N, per geometry."""
    stats = []
    for (kind, w, l), columns in sorted(samples.items(), key=lambda item: (item[0][0], float(item[0][1]) * float(item[0][2]))):
        count = len(columns[FIELDS[kind][0]])
        if count < 2:
            raise FitError(f"{kind} w={w} l={l} has fewer than 2 samples")
        row = {"type": kind, "w": w, "l": l, "wl": float(w) * float(l), "pairs": count}
        for parameter in PARAMETERS[kind]:
            sigma = float(np.std(columns[parameter], ddof=1))
            row[parameter] = sigma
            row[parameter + "_se"] = sigma / math.sqrt(2 * (count - 1))
        row["gain"] = float("nan")
        if "drawn" in columns and np.ptp(columns["drawn"]) > 0:
            row["gain"] = float(np.polyfit(columns["drawn"], columns["dvt"], 1)[0])
        stats.append(row)
    return stats


def fit_linear(columns, y, n):
    """Coefficients and covariance of y = sum of coefficient times column,
    through the origin, each y weighted by its variance 2 y^2 / (N - 1).

    The variance is taken from the fitted line and not from the sample,
    because weights from each sample's own sigma favour the low ones.
    """
    columns = [np.asarray(column, float) for column in columns]
    guess = y
    for _ in range(3):
        spread = guess * np.sqrt(2.0 / (n - 1))
        if np.any(spread <= 0):
            raise FitError("a geometry has a sigma of zero")
        values, covariance = curve_fit(lambda u, *a: sum(k * column for k, column in zip(a, u)), columns, y,
                                       p0=[np.mean(y / column) / len(columns) for column in columns],
                                       sigma=spread, absolute_sigma=True)
        guess = sum(k * column for k, column in zip(values, columns))
    return values, covariance


def scaled(se, chi2):
    """A standard error times sqrt(chi^2 a degree of freedom) where that exceeds 1
    (the Birge ratio), so that a law the points do not follow claims no more
    precision than their scatter gives."""
    return se * math.sqrt(max(1.0, chi2))


def fit_origin(wl, sigma, pairs):
    """A, its scaled standard error and chi^2 a degree of freedom from sigma^2 = A^2 / WL."""
    x = 1.0 / np.asarray(wl, float)
    y = np.asarray(sigma, float) ** 2
    n = np.asarray(pairs, float)
    if len(x) < 2:
        raise FitError("the fit needs at least two geometries")
    if np.any(n < 2):
        raise FitError("every geometry needs at least two samples")
    (slope,), covariance = fit_linear([x], y, n)
    if slope <= 0:
        raise FitError("the fitted A^2 is not positive")
    area_constant = math.sqrt(slope)
    spread = slope * x * np.sqrt(2.0 / (n - 1))
    chi2 = float(np.sum(((y - slope * x) / spread) ** 2)) / (len(x) - 1)
    return area_constant, scaled(math.sqrt(covariance[0][0]) / (2 * area_constant), chi2), chi2


def fit_intercept(wl, sigma, pairs, area_constant):
    """A, intercept and their scaled standard errors from sigma^2 = A^2 / WL + c."""
    x = 1.0 / np.asarray(wl, float)
    y = np.asarray(sigma, float) ** 2
    n = np.asarray(pairs, float)
    if len(x) < 3:
        raise FitError("the fit with an intercept needs at least three geometries")
    spread = area_constant ** 2 * x * np.sqrt(2.0 / (n - 1))
    (slope, intercept), covariance = curve_fit(lambda u, a, c: a * u + c, x, y,
                                               p0=[area_constant ** 2, 0.0],
                                               sigma=spread, absolute_sigma=True)
    chi2 = float(np.sum(((y - slope * x - intercept) / spread) ** 2)) / (len(x) - 2)
    slope_se = scaled(math.sqrt(covariance[0][0]), chi2)
    root = math.sqrt(abs(slope))
    return (math.copysign(root, slope), slope_se / (2 * root) if root > 0 else float("inf"),
            float(intercept), scaled(math.sqrt(covariance[1][1]), chi2))


def residuals(stats, parameter, area_constant):
    rows = []
    for row in stats:
        predicted = area_constant / math.sqrt(row["wl"])
        measured = row[parameter]
        rows.append({
            **row,
            "parameter": parameter,
            "sigma": measured,
            "se": row[parameter + "_se"],
            "predicted": predicted,
            "residual": measured / predicted - 1.0,
            "z": (measured - predicted) / row[parameter + "_se"],
        })
    return rows


def worst(rows):
    """Row of the largest residual in standard errors; the first of a tie."""
    if not rows:
        raise FitError("no residuals to rank")
    return max(rows, key=lambda row: abs(row["z"]))


def model_value(models, name):
    """The one value of NAME in a model file: a number, or the leading number
    of a braced expression such as {325.0+corner_factor*0.0}."""
    models = Path(models)
    if not models.is_file():
        raise FitError(f"no model file {models}")
    pattern = re.compile(r"^(?:\+|\.param)?\s*" + re.escape(name) + r"\s*=\s*(\S+)")
    values = []
    for line in models.read_text().splitlines():
        match = pattern.match(line)
        if match:
            text = match.group(1)
            if text.startswith("{"):
                text = re.match(r"\{([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", text)
                text = text.group(1) if text else "?"
            try:
                values.append(float(text))
            except ValueError:
                raise FitError(f"{models}: garbled value of {name}: {line}") from None
    if len(values) != 1:
        raise FitError(f"{models} holds {len(values)} values of {name}, not one")
    return values[0]


def reference_vt(models, kind):
    """sqrt(2) times the single-device sw_mm_vth0 of the model files, in mV*um."""
    return math.sqrt(2) * 1000 * model_value(models, f"sw_mm_vth0_sky130_fd_pr__{kind}fet_g5v0d10v5")


def resistor_terms(folder):
    """Body and head coefficients of res_high_po read from the model files."""
    folder = Path(folder)
    return {
        "body": model_value(folder / "models_global.spice", "sw_mm_sky130_fd_pr__res_high_po"),
        "head": model_value(folder / "models_global.spice", "sw_mm_sky130_fd_pr__res_generic_po_head"),
        "head_sheet": model_value(folder / "models_resistors.spice", "rhead_ps"),
        "body_sheet": model_value(folder / "parameters_res_nom.spice", "sw_sky130_fd_pr__res_high_po_rs"),
    }


def resistor_parts(w, l, terms):
    """Head and body shares of the resistance of one res_high_po."""
    width = w + WIDTH_BIAS
    head = terms["head_sheet"] / (width + HEAD_WIDTH)
    body = terms["body_sheet"] * (l + BODY_LENGTH) / width
    return head / (head + body), body / (head + body)


def resistor_variances(w, l, terms):
    """Head and body variances of dR/R of one res_high_po, as fractions squared."""
    head, body = resistor_parts(w, l, terms)
    return head ** 2 * terms["head"] ** 2 / w, body ** 2 * terms["body"] ** 2 / (w * l)


def resistor_hand(w, l, terms):
    """sigma(dR/R) of a pair in %, from the body and head terms by hand."""
    return 100 * math.sqrt(2 * sum(resistor_variances(w, l, terms)))


def fit_resistor_terms(rows, terms):
    """Pair constants of the body (%*um) and of the head (%*um^0.5), with their
    scaled standard errors and chi^2 a degree of freedom, from
    sigma^2 = A_body^2 b^2 / (WL) + A_head^2 h^2 / W, where b and h are the body
    and head shares of the resistance."""
    if len(rows) < 3:
        raise FitError("the body and head fit needs at least three resistor geometries")
    shares = [resistor_parts(float(row["w"]), float(row["l"]), terms) for row in rows]
    body = np.array([b ** 2 / (float(row["w"]) * float(row["l"])) for row, (h, b) in zip(rows, shares)])
    head = np.array([h ** 2 / float(row["w"]) for row, (h, b) in zip(rows, shares)])
    y = np.array([row["dr"] for row in rows]) ** 2
    n = np.array([row["pairs"] for row in rows], float)
    (a, c), covariance = fit_linear([body, head], y, n)
    if a <= 0 or c <= 0:
        raise FitError("the body and head fit gives a term that is not positive")
    spread = (a * body + c * head) * np.sqrt(2.0 / (n - 1))
    chi2 = float(np.sum(((y - a * body - c * head) / spread) ** 2)) / (len(rows) - 2)
    body_constant, head_constant = math.sqrt(a), math.sqrt(c)
    return (body_constant, scaled(math.sqrt(covariance[0][0]), chi2) / (2 * body_constant),
            head_constant, scaled(math.sqrt(covariance[1][1]), chi2) / (2 * head_constant), chi2)


def resistor_predicted(w, l, body, head, terms):
    """sigma(dR/R) of a pair in %, from fitted pair constants of the body (%*um)
    and the head (%*um^0.5), the model that size_ratio -res sizes with."""
    for name, value in (("A_R_body", body), ("A_R_head", head)):
        if value is None or not math.isfinite(value) or value <= 0:
            raise FitError(f"no usable {name} for the held-out resistor: {value}")
    head_share, body_share = resistor_parts(w, l, terms)
    return math.sqrt(body ** 2 * body_share ** 2 / (w * l) + head ** 2 * head_share ** 2 / w)


def check_hand(rows, terms):
    """The mean of measured over hand sigma across the resistor geometries, within 3 standard errors of 1."""
    if not rows:
        raise FitError("no resistor geometry to compare with the hand value")
    ratios = [row["dr"] / resistor_hand(float(row["w"]), float(row["l"]), terms) for row in rows]
    errors = [row["dr_se"] / row["dr"] * ratio for row, ratio in zip(rows, ratios)]
    mean = sum(ratios) / len(ratios)
    se = math.sqrt(sum(error ** 2 for error in errors)) / len(ratios)
    ok = abs(mean - 1) <= REFERENCE_SE * se
    word = "PASS" if ok else "FAIL"
    return ok, (f"{word} hand_r: sigma(dR/R) is {mean:.4f} +- {se:.4f} of the hand value of the body "
                f"and head terms over {len(rows)} geometries ({(mean - 1) / se:+.2f} standard errors, "
                f"limit {REFERENCE_SE:g})")


def model_terms(models, kind):
    """Names that draw an AGAUSS in the device subcircuit of the model files."""
    models = Path(models)
    if not models.is_file():
        raise FitError(f"no model file {models}")
    name = f"sky130_fd_pr__{kind}fet_g5v0d10v5"
    inside = False
    seen = False
    terms = []
    for line in models.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            inside = seen = True
            continue
        if inside and words and words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or line.lstrip().startswith("*") or "agauss" not in line.lower():
            continue
        match = re.match(r"^\+?\s*(\w+)\s*=", line)
        if not match:
            raise FitError(f"{models}: unparsed random term in {name}: {line}")
        terms.append(match.group(1))
    if not seen:
        raise FitError(f"{models} holds no subcircuit {name}")
    return terms


def check_terms(kind, terms):
    ok = terms == ["delvto"]
    word = "PASS" if ok else "FAIL"
    listed = ", ".join(terms) if terms else "none"
    return ok, f"{word} model {kind}: random terms of the device: {listed} (the study assumes delvto alone)"


def check_reference(label, value, se, reference, source, unit):
    """A fitted constant within REFERENCE_SE standard errors of its value from the model files."""
    ok = abs(value - reference) <= REFERENCE_SE * se
    word = "PASS" if ok else "FAIL"
    return ok, (f"{word} {label}: {value:.3f} +- {se:.3f} {unit} against {source} = {reference:.3f} {unit} "
                f"({(value - reference) / se:+.2f} standard errors, limit {REFERENCE_SE:g})")


def check_held_out(row, area_constant):
    """A held-out MOS pair against A_VT / sqrt(WL)."""
    parameter = HELD_PARAMETER[row["type"]]
    name = PARAMETERS[row["type"]][parameter][0]
    unit = HELD_UNIT[parameter]
    predicted = area_constant / math.sqrt(row["wl"])
    ratio = row[parameter] / predicted - 1.0
    ok = abs(ratio) <= HELD_OUT_TOLERANCE
    word = "PASS" if ok else "FAIL"
    return ok, (f"{word} held_out {row['type']} w={row['w']} l={row['l']}: {HELD_NAME[parameter]} "
                f"{row[parameter]:.3f} {unit} against {name}/sqrt(WL) = {predicted:.3f} {unit} "
                f"({100 * ratio:+.1f} %, limit {100 * HELD_OUT_TOLERANCE:g} %)")


def check_held_out_resistor(row, area_constant, body, head, terms):
    """A held-out resistor pair against the body and head model; the plain law
    is printed beside it and not judged, because its own residuals reach 15 %."""
    w, l = float(row["w"]), float(row["l"])
    predicted = resistor_predicted(w, l, body, head, terms)
    measured = row["dr"]
    if not math.isfinite(measured) or measured <= 0:
        raise FitError(f"held-out resistor w={row['w']} l={row['l']} has a sigma of {measured}")
    ratio = measured / predicted - 1.0
    plain = area_constant / math.sqrt(row["wl"])
    ok = abs(ratio) <= HELD_OUT_TOLERANCE
    word = "PASS" if ok else "FAIL"
    return ok, (f"{word} held_out r w={row['w']} l={row['l']}: sigma(dR/R) {measured:.3f} % against "
                f"the body and head model {predicted:.3f} % ({100 * ratio:+.1f} %, limit {100 * HELD_OUT_TOLERANCE:g} %); "
                f"A_R/sqrt(WL) = {plain:.3f} % ({100 * (measured / plain - 1):+.1f} %, not judged)")


def check_sized(row, budget):
    """3 sigma of a pair sized for BUDGET at 3 sigma (mV of dVT, % of dR/R), within
    HELD_OUT_TOLERANCE of it."""
    parameter = HELD_PARAMETER[row["type"]]
    unit = HELD_UNIT[parameter]
    three = 3 * row[parameter]
    ratio = three / budget - 1.0
    ok = abs(ratio) <= HELD_OUT_TOLERANCE
    word = "PASS" if ok else "FAIL"
    return ok, (f"{word} sized {row['type']} w={row['w']} l={row['l']}: 3 {HELD_NAME[parameter]} {three:.3f} {unit} "
                f"against the budget of {budget:g} {unit} ({100 * ratio:+.1f} %, limit {100 * HELD_OUT_TOLERANCE:g} %)")


def read_constants(path):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no constants file {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by"):
        raise FitError(f"{path}: the first line does not say how it was generated")
    rows = [line.split("\t") for line in lines[1:] if line.strip()]
    if not rows or rows[0][:5] != ["type", "constant", "unit", "value", "se"]:
        raise FitError(f"{path}: no header row")
    found = {}
    for row in rows[1:]:
        try:
            found[(row[0], row[1])] = (float(row[3]), float(row[4]))
        except (IndexError, ValueError):
            raise FitError(f"{path}: garbled row: {' '.join(row)}") from None
    return found


def check_committed(committed, fitted):
    """Each committed constant within COMMITTED_SE combined standard errors of this run."""
    lines = []
    ok = True
    for key, (value, se) in sorted(fitted.items()):
        if key not in committed:
            lines.append(f"FAIL committed {key[0]} {key[1]}: missing from the committed table")
            ok = False
            continue
        old_value, old_se = committed[key]
        bound = COMMITTED_SE * math.hypot(se, old_se)
        good = abs(value - old_value) <= bound
        ok &= good
        lines.append(f"{'PASS' if good else 'FAIL'} committed {key[0]} {key[1]}: {old_value:.4g} "
                     f"committed, {value:.4g} in this run (bound {bound:.3g})")
    return ok, lines


def table(header, rows, first_line):
    text = first_line + "\n" + "\t".join(header) + "\n"
    for row in rows:
        text += "\t".join(row) + "\n"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit", required=True, help="sample lines of the fit geometries")
    parser.add_argument("--held-out", required=True, help="sample lines of the held-out geometries")
    parser.add_argument("--sized", required=True, help="sample lines of the pairs sized by size_offset")
    parser.add_argument("--budget", required=True, type=float, help="3-sigma offset budget of the sized MOS pairs, mV")
    parser.add_argument("--ratio", required=True, type=float, help="3-sigma dR/R budget of the sized resistor pair, %%")
    parser.add_argument("--pairs", required=True, type=int, help="pairs a geometry")
    parser.add_argument("--models", required=True, help="the PDK's continuous/ folder of model files")
    parser.add_argument("--constants", required=True, help="constants table to write")
    parser.add_argument("--residuals", required=True, help="residual table to write")
    parser.add_argument("--command", required=True, help="command named on the first line")
    parser.add_argument("--committed", help="committed constants table to compare with")
    args = parser.parse_args(argv)

    try:
        fit_samples = read_samples(args.fit)
        check_counts(fit_samples, args.pairs, args.fit)
        stats = geometry_stats(fit_samples)
        first = f"# generated by `{args.command}` (mismatch/fit.py, {args.pairs} pairs a geometry); do not edit"
        ok = True
        report = []
        constant_rows = []
        residual_rows = []
        fitted = {}
        constants = {}
        models = Path(args.models)
        references = {kind: reference_vt(models / "models_global.spice", kind) for kind in MOS_TYPES}
        terms = resistor_terms(models)
        for kind in TYPES:
            rows = [row for row in stats if row["type"] == kind]
            if len(rows) < 5:
                raise FitError(f"{args.fit} holds {len(rows)} {kind} geometries, the fit wants five")
            wl = [row["wl"] for row in rows]
            pairs = [row["pairs"] for row in rows]
            for parameter, (name, unit, sigma_unit) in PARAMETERS[kind].items():
                sigma = [row[parameter] for row in rows]
                value, se, chi2 = fit_origin(wl, sigma, pairs)
                free, free_se, intercept, intercept_se = fit_intercept(wl, sigma, pairs, value)
                constants[(kind, parameter)] = value
                fitted[(kind, name)] = (value, se)
                report.append(f"{kind} {name}: {value:.4f} +- {se:.4f} {unit} through the origin "
                              f"(chi^2 {chi2:.2f} a degree of freedom, errors scaled by {scaled(1.0, chi2):.2f}); "
                              f"with an intercept {free:.4f} +- {free_se:.4f} {unit} and "
                              f"{intercept:+.4g} +- {intercept_se:.3g} {sigma_unit}^2")
                constant_rows.append([kind, name, unit, f"{value:.4f}", f"{se:.4f}", f"{free:.4f}",
                                      f"{free_se:.4f}", f"{intercept:.4g}", f"{intercept_se:.3g}",
                                      f"{sigma_unit}^2", f"{chi2:.2f}", str(len(rows)), str(args.pairs)])
                ranked = residuals(rows, parameter, value)
                top = worst(ranked)
                report.append(f"{kind} {name}: worst residual w={top['w']} l={top['l']} "
                              f"{100 * top['residual']:+.2f} % ({top['z']:+.2f} standard errors)")
                residual_rows += [("fit", row) for row in ranked]
            if kind in MOS_TYPES:
                good, line = check_terms(kind, model_terms(models / "models_fet.spice", kind))
                ok &= good
                report.append(line)
                good, line = check_reference(f"fit_vt {kind} A_VT", *fitted[(kind, "A_VT")], references[kind],
                                             "sqrt(2) sw_mm_vth0", "mV*um")
            else:
                good, line = check_hand(rows, terms)
                ok &= good
                report.append(line)
                body, body_se, head, head_se, terms_chi2 = fit_resistor_terms(rows, terms)
                fitted[(kind, "A_R_body")] = (body, body_se)
                fitted[(kind, "A_R_head")] = (head, head_se)
                report.append(f"{kind} A_R_body and A_R_head: {body:.4f} +- {body_se:.4f} %*um and "
                              f"{head:.4f} +- {head_se:.4f} %*um^0.5 (chi^2 {terms_chi2:.2f} a degree of freedom, "
                              f"errors scaled by {scaled(1.0, terms_chi2):.2f})")
                # the sizing proc splits a resistance into head and body with these
                for name, value, se, unit, chi2 in (("A_R_body", body, body_se, "%*um", f"{terms_chi2:.2f}"),
                                                    ("A_R_head", head, head_se, "%*um^0.5", f"{terms_chi2:.2f}"),
                                                    ("head_sheet", terms["head_sheet"], 0, "ohm*um", "-"),
                                                    ("body_sheet", terms["body_sheet"], 0, "ohm", "-")):
                    constant_rows.append([kind, name, unit, f"{value:.4f}", f"{se:.4f}"] + ["-"] * 5 +
                                         [chi2, str(len(rows)), str(args.pairs)])
                good, line = check_reference("terms_r A_R_body", body, body_se, 100 * math.sqrt(2) * terms["body"],
                                             "sqrt(2) sw_mm_sky130_fd_pr__res_high_po", "%*um")
                ok &= good
                report.append(line)
                good, line = check_reference("terms_r A_R_head", head, head_se, 100 * math.sqrt(2) * terms["head"],
                                             "sqrt(2) sw_mm_sky130_fd_pr__res_generic_po_head", "%*um^0.5")
            ok &= good
            report.append(line)

        # the held-out samples are read only once the constants are fixed
        held_samples = read_samples(args.held_out)
        check_counts(held_samples, args.pairs, args.held_out)
        held_stats = geometry_stats(held_samples)
        for kind in TYPES:
            rows = [row for row in held_stats if row["type"] == kind]
            if not rows:
                raise FitError(f"{args.held_out} holds no {kind} geometry")
            for row in rows:
                if kind == "r":
                    good, line = check_held_out_resistor(row, constants[(kind, "dr")], fitted[(kind, "A_R_body")][0],
                                                         fitted[(kind, "A_R_head")][0], terms)
                else:
                    good, line = check_held_out(row, constants[(kind, HELD_PARAMETER[kind])])
                ok &= good
                report.append(line)
            for parameter in PARAMETERS[kind]:
                residual_rows += [("held_out", row) for row in residuals(rows, parameter, constants[(kind, parameter)])]

        sized_samples = read_samples(args.sized)
        check_counts(sized_samples, args.pairs, args.sized)
        sized_stats = geometry_stats(sized_samples)
        for kind in TYPES:
            rows = [row for row in sized_stats if row["type"] == kind]
            if len(rows) != 1:
                raise FitError(f"{args.sized} holds {len(rows)} sized {kind} pairs, not one")
            good, line = check_sized(rows[0], args.budget if kind in MOS_TYPES else args.ratio)
            ok &= good
            report.append(line)
            for parameter in PARAMETERS[kind]:
                residual_rows += [("sized", row) for row in residuals(rows, parameter, constants[(kind, parameter)])]

        if args.committed:
            good, lines = check_committed(read_constants(args.committed), fitted)
            ok &= good
            report += lines
    except FitError as error:
        print(f"FAIL fit: {error}")
        return 1

    header = ["type", "constant", "unit", "value", "se", "free_value", "free_se",
              "intercept", "intercept_se", "intercept_unit", "chi2_dof", "geometries", "pairs"]
    Path(args.constants).write_text(table(header, constant_rows, first))
    header = ["type", "role", "w", "l", "wl", "pairs", "parameter", "sigma", "se",
              "predicted", "residual_pct", "z", "hand", "gain", "head_pct", "terms_fit"]
    rows = []
    for role, row in residual_rows:
        hand = head_part = terms_fit = ""
        if row["parameter"] == "dvt":
            hand = f"{references[row['type']] / math.sqrt(row['wl']):.4f}"
        elif row["parameter"] == "dr":
            w, l = float(row["w"]), float(row["l"])
            hand = f"{resistor_hand(w, l, terms):.4f}"
            head_variance, body_variance = resistor_variances(w, l, terms)
            head_part = f"{100 * head_variance / (head_variance + body_variance):.1f}"
            terms_fit = f"{resistor_predicted(w, l, fitted[('r', 'A_R_body')][0], fitted[('r', 'A_R_head')][0], terms):.4f}"
        rows.append([row["type"], role, row["w"], row["l"], f"{row['wl']:.4g}", str(row["pairs"]),
                     row["parameter"], f"{row['sigma']:.4f}", f"{row['se']:.4f}",
                     f"{row['predicted']:.4f}", f"{100 * row['residual']:+.2f}", f"{row['z']:+.2f}",
                     hand, f"{row['gain']:.4f}" if row["parameter"] == "dvt" else "", head_part, terms_fit])
    Path(args.residuals).write_text(table(header, rows, first))
    print("\n".join(report))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
