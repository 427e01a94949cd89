# ---------------------------------------------------------------------------
# noise.py    probit fit of the noisy decisions and noise in LSB
# ---------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

NAMES = ("vdd", "vlatch", "t_int_ns", "density_nv", "noise_op_mv", "attenuation", "flip_mv",
         "trnoise_na_mv", "trnoise_nt_ps", "period_ns", "probit")
MIN_DECISIONS = 400
SEARCH_MV = 30.0
CODES = 256


class BenchError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what} is not a number: '{text}'")
    if not math.isfinite(value):
        raise BenchError(f"{what} is {text}")
    return value


def read(path):
    """Figures and decisions written by noise.sp. A missing file, a missing
    or empty value (a failed measure) and a line of any other form fail."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no deck output {path}")
    values = {}
    decisions = []
    for count, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=(.*)", line)
        if not match:
            raise BenchError(f"{path}:{count}: unreadable line '{line}'")
        name, text = match.group(1), match.group(2).strip()
        where = f"{path}:{count}: {name}"
        if name == "decision":
            fields = text.split()
            if len(fields) != 2 or fields[1] not in ("0", "1"):
                raise BenchError(f"{where} must be a level in mV and 0 or 1, not '{text}'")
            decisions.append((number(fields[0], where), int(fields[1])))
        elif name in NAMES:
            if name in values:
                raise BenchError(f"{where} is written twice")
            values[name] = number(text, where)
        else:
            raise BenchError(f"{where} is not a figure of the bench")
    for name in NAMES:
        if name not in values:
            raise BenchError(f"{path}: no value {name}")
    for name in ("vdd", "t_int_ns", "density_nv", "noise_op_mv", "attenuation"):
        if values[name] <= 0:
            raise BenchError(f"{path}: {name} must be positive, not {values[name]}")
    if values["attenuation"] > 1:
        raise BenchError(f"{path}: attenuation {values['attenuation']} exceeds 1")
    if values["probit"] not in (0, 1):
        raise BenchError(f"{path}: probit must be 0 or 1, not {values['probit']:g}")
    if values["probit"] == 0 and decisions:
        raise BenchError(f"{path}: {len(decisions)} decisions where the deck ran no trnoise")
    if abs(values["flip_mv"]) >= SEARCH_MV - 0.1:
        raise BenchError(f"{path}: the flip point lies outside -{SEARCH_MV:g} mV to {SEARCH_MV:g} mV")
    return values, decisions


def normal_cdf(z):
    return 0.5 * math.erfc(-z / math.sqrt(2))


def normal_pdf(z):
    return math.exp(-z * z / 2) / math.sqrt(2 * math.pi)


def tail_ratio(z):
    """pdf(z) / cdf(z), kept finite far into the lower tail."""
    if z > -30:
        return normal_pdf(z) / normal_cdf(z)
    return -z


def log_likelihood(groups, slope, intercept):
    total = 0.0
    for level, trials, high in groups:
        z = slope * level + intercept
        total += high * math.log(max(normal_cdf(z), 1e-300))
        total += (trials - high) * math.log(max(normal_cdf(-z), 1e-300))
    return total


def fit_probit(decisions):
    """Maximum-likelihood P(high) = Phi((level - center) / sigma) by Newton
    steps on slope 1/sigma and intercept -center/sigma. Returns (center,
    sigma) in the unit of the levels."""
    if len(decisions) < 2:
        raise BenchError("too few decisions to fit")
    counts = {}
    for level, state in decisions:
        trials, high = counts.get(level, (0, 0))
        counts[level] = (trials + 1, high + state)
    groups = [(level, trials, high) for level, (trials, high) in sorted(counts.items())]

    highs = [level for level, state in decisions if state]
    lows = [level for level, state in decisions if not state]
    if not highs or not lows:
        which = "high" if highs else "low"
        raise BenchError(f"all {len(decisions)} decisions are {which}: the levels bracket no flip point")
    if max(lows) <= min(highs):
        raise BenchError("the decisions change from low to high between two levels with no overlap, "
                         "so no finite sigma fits; the levels are too far apart for the noise")
    if max(highs) <= min(lows):
        raise BenchError("the decisions fall as the input rises")

    levels = [level for level, _ in decisions]
    mean = sum(levels) / len(levels)
    spread = math.sqrt(sum((level - mean) ** 2 for level in levels) / len(levels)) or 1.0
    slope, intercept = 1 / spread, -mean / spread
    current = log_likelihood(groups, slope, intercept)
    for _ in range(100):
        gradient = [0.0, 0.0]
        hessian = [[0.0, 0.0], [0.0, 0.0]]
        for level, trials, high in groups:
            z = slope * level + intercept
            up = tail_ratio(z)
            down = tail_ratio(-z)
            score = high * up - (trials - high) * down
            weight = high * up * (up + z) + (trials - high) * down * (down - z)
            gradient[0] += score * level
            gradient[1] += score
            hessian[0][0] += weight * level * level
            hessian[0][1] += weight * level
            hessian[1][1] += weight
        determinant = hessian[0][0] * hessian[1][1] - hessian[0][1] ** 2
        if determinant <= 0:
            raise BenchError("the probit fit is singular")
        step_slope = (hessian[1][1] * gradient[0] - hessian[0][1] * gradient[1]) / determinant
        step_intercept = (hessian[0][0] * gradient[1] - hessian[0][1] * gradient[0]) / determinant

        # step halving keeps the likelihood rising
        scale = 1.0
        while scale > 1e-6:
            trial = log_likelihood(groups, slope + scale * step_slope, intercept + scale * step_intercept)
            if trial >= current:
                break
            scale /= 2
        slope += scale * step_slope
        intercept += scale * step_intercept
        current = log_likelihood(groups, slope, intercept)
        if abs(scale * step_slope) <= 1e-10 * abs(slope) \
                and abs(scale * step_intercept) <= 1e-10 * (1 + abs(intercept)):
            break
    else:
        raise BenchError("the probit fit did not converge")
    if slope <= 0:
        raise BenchError("the fitted sigma is not positive")
    return -intercept / slope, 1 / slope


def figures(values, decisions):
    """noise_lsb from the frozen-bias figure, and noise_mv from the
    decisions where the deck ran the trnoise cross-check (probit = 1)."""
    lsb_mv = 1000 * values["vdd"] / CODES
    result = {"noise_lsb": values["noise_op_mv"] / (lsb_mv * values["attenuation"])}
    if values["probit"] == 1:
        if len(decisions) < MIN_DECISIONS:
            raise BenchError(f"{len(decisions)} decisions, fewer than {MIN_DECISIONS}")
        _, sigma = fit_probit(decisions)
        result = {"noise_mv": sigma, **result}
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = figures(*read(folder / "noise.txt"))
    except BenchError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
