#!/usr/bin/env python3
import pathlib
import sys

import numpy as np

IMPEDANCE = 40.0
DELAY = 100e-12
LENGTH_MM = 15
SECTIONS = 50
COUPLING = 0.05
LOSS_DB = 6.0
LOSS_FREQUENCY = 8e9
R_DC = 0.4

# share of the loss at 8 GHz carried by the conductor
SKIN_SHARE = 0.75

SKIN_CORNERS = (0.1e9, 1e9, 10e9, 100e9)
SKIN_BAND = (0.1e9, 60e9)
DIELECTRIC_CORNERS = (3e9, 40e9)
DIELECTRIC_BAND = (1e9, 40e9)


def band(limits):
    return np.logspace(np.log10(limits[0]), np.log10(limits[1]), 300)


def fit_skin(r_at_loss):
    """R0 in parallel with series R-L branches, totals for the line.

    The resistance is fitted as R_DC plus parallel R-L steps, then the same
    impedance is realised as a parallel set of series R-L branches.
    """
    f = band(SKIN_BAND)
    target = np.sqrt(R_DC**2 + r_at_loss**2 * f / LOSS_FREQUENCY)
    taus = np.array([1 / (2 * np.pi * fc) for fc in SKIN_CORNERS])
    steps = np.array([(2 * np.pi * f * tau) ** 2 / (1 + (2 * np.pi * f * tau) ** 2) for tau in taus]).T
    heights, *_ = np.linalg.lstsq(steps / target[:, None], (target - R_DC) / target, rcond=None)
    if np.any(heights <= 0):
        sys.exit(f"skin fit gave a negative step: {heights}")

    # admittance poles are the zeros of the impedance
    denominator = np.poly1d([1.0])
    for tau in taus:
        denominator *= np.poly1d([tau, 1.0])
    numerator = R_DC * denominator
    for k, tau in enumerate(taus):
        term = np.poly1d([heights[k] * tau, 0.0])
        for j, other in enumerate(taus):
            if j != k:
                term *= np.poly1d([other, 1.0])
        numerator += term
    branches = []
    for pole in numerator.roots:
        residue = (denominator(pole) / numerator.deriv()(pole)).real
        if abs(pole.imag) > 1e-6 * abs(pole) or pole.real >= 0 or residue <= 0:
            sys.exit(f"skin network is not an R-L network: pole {pole}, residue {residue}")
        branches.append((-pole.real / residue, 1 / residue))
    return R_DC + heights.sum(), sorted(branches)


def fit_dielectric(g_at_loss):
    """Series R-C branches to ground, conductance rising with f, totals for the line."""
    f = band(DIELECTRIC_BAND)
    w = 2 * np.pi * f
    target = g_at_loss * f / LOSS_FREQUENCY
    taus = [1 / (2 * np.pi * fc) for fc in DIELECTRIC_CORNERS]
    columns = np.array([w**2 * tau / (1 + (w * tau) ** 2) for tau in taus]).T
    c, *_ = np.linalg.lstsq(columns / target[:, None], np.ones_like(target), rcond=None)
    if np.any(c <= 0):
        sys.exit(f"dielectric fit gave a negative branch: {c}")
    return [(tau / ck, ck) for ck, tau in zip(c, taus)]


def series_impedance(line, w):
    y = 1 / line["r0"] + sum(1 / (r + 1j * w * l) for r, l in line["skin"])
    return 1j * w * line["l"] + 1 / y


def shunt_admittance(line, w):
    return 1j * w * line["c"] + sum(1j * w * c / (1 + 1j * w * r * c) for r, c in line["dielectric"])


def design(loss_scale):
    """Line totals for a given loss scale.

    L and C are set for Z0 and delay at 8 GHz. Below that the skin branches add
    internal inductance, so Z0 and delay rise toward low frequency.
    """
    w = 2 * np.pi * LOSS_FREQUENCY
    loss_np = LOSS_DB * loss_scale / 20 * np.log(10)
    r_at_loss = SKIN_SHARE * loss_np * 2 * IMPEDANCE
    g_at_loss = (1 - SKIN_SHARE) * loss_np * 2 / IMPEDANCE
    r0, skin = fit_skin(r_at_loss)
    dielectric = fit_dielectric(g_at_loss)
    line = {"r0": r0, "skin": skin, "dielectric": dielectric, "l": 0.0, "c": 0.0}

    for _ in range(30):
        z = series_impedance(line, w)
        y = shunt_admittance(line, w)
        gamma = np.sqrt(z * y)
        z0 = np.sqrt(z / y)
        delay = gamma.imag / w
        line["l"] += (IMPEDANCE * DELAY - z0.real * delay) / 2
        line["c"] += (DELAY / IMPEDANCE - delay / z0.real) / 2
    return line


def coupled_sparameters(line, f, coupled=True):
    """Victim S21 and near-end crosstalk of the ladder, 40 ohm on every end."""
    n = 3 if coupled else 1
    victim = 1 if coupled else 0
    coupling = COUPLING if coupled else 0.0
    per = 1 / SECTIONS
    unit = np.eye(n)
    touch = np.zeros((n, n))
    if coupled:
        touch[0, 1] = touch[1, 0] = touch[1, 2] = touch[2, 1] = 1
    s21 = []
    next_ = []
    for fi in f:
        w = 2 * np.pi * fi
        zs = series_impedance(line, w) * per
        zs_matrix = zs * unit + 1j * w * line["l"] * per * coupling * touch
        cm = coupling * line["c"] * per
        ys = shunt_admittance(line, w) * per
        y_matrix = ys * unit - 1j * w * cm * touch
        series = np.block([[unit, zs_matrix], [np.zeros((n, n)), unit]])
        half = np.block([[unit, np.zeros((n, n))], [y_matrix / 2, unit]])
        full = np.block([[unit, np.zeros((n, n))], [y_matrix, unit]])
        abcd = half.copy()
        for i in range(SECTIONS):
            abcd = abcd @ series @ (half if i == SECTIONS - 1 else full)
        p = abcd[:n, :n] + abcd[:n, n:] / IMPEDANCE
        q = abcd[n:, :n] + abcd[n:, n:] / IMPEDANCE
        drive = np.zeros(n)
        drive[victim] = 1.0
        far = np.linalg.solve(p + IMPEDANCE * q, drive)
        near = p @ far
        s21.append(2 * far[victim])
        next_.append(2 * near[0] if coupled else 0.0)
    return np.array(s21), np.array(next_)


def solve():
    low, high = 0.5, 2.0
    for _ in range(40):
        mid = np.sqrt(low * high)
        s21, _ = coupled_sparameters(design(mid), [LOSS_FREQUENCY])
        if -20 * np.log10(abs(s21[0])) > LOSS_DB:
            high = mid
        else:
            low = mid
    return design(np.sqrt(low * high))


def write(line, path):
    per = 1 / SECTIONS
    cm = COUPLING * line["c"] * per
    out = [
        "* generated by make_trace.py, rerun with: python3 channel/make_trace.py",
        f"* {LENGTH_MM} mm, {IMPEDANCE:.0f} ohm, {DELAY * 1e12:.0f} ps, {SECTIONS} pi sections,"
        f" {LOSS_DB} dB at {LOSS_FREQUENCY / 1e9:.0f} GHz, k = {COUPLING}",
        "",
    ]

    def conductor(name, near, far, ground_c):
        lines = []
        nodes = [near] + [f"{name}{i}" for i in range(1, SECTIONS)] + [far]
        for i in range(SECTIONS):
            a, b, m = nodes[i], nodes[i + 1], f"{name}{i}m"
            lines.append(f"L{name}{i} {a} {m} {line['l'] * per:.6g}")
            lines.append(f"R{name}{i} {m} {b} {line['r0'] * per:.6g}")
            for k, (r, l) in enumerate(line["skin"]):
                lines.append(f"R{name}{i}s{k} {m} {name}{i}s{k} {r * per:.6g}")
                lines.append(f"L{name}{i}s{k} {name}{i}s{k} {b} {l * per:.6g}")
        for i, node in enumerate(nodes):
            end = 0.5 if i in (0, SECTIONS) else 1.0
            lines.append(f"C{name}{i} {node} vss {ground_c * per * end:.6g}")
            for k, (r, c) in enumerate(line["dielectric"]):
                lines.append(f"R{name}{i}d{k} {node} {name}{i}d{k} {r / (per * end):.6g}")
                lines.append(f"C{name}{i}d{k} {name}{i}d{k} vss {c * per * end:.6g}")
        return lines, nodes

    out.append(".subckt dq_trace3 a_near v_near b_near a_far v_far b_far vss")
    body_a, nodes_a = conductor("a", "a_near", "a_far", line["c"] - line["c"] * COUPLING)
    body_v, nodes_v = conductor("v", "v_near", "v_far", line["c"] - 2 * line["c"] * COUPLING)
    body_b, nodes_b = conductor("b", "b_near", "b_far", line["c"] - line["c"] * COUPLING)
    out += body_a + body_v + body_b
    for i in range(SECTIONS):
        out.append(f"Ka{i} La{i} Lv{i} {COUPLING}")
        out.append(f"Kb{i} Lb{i} Lv{i} {COUPLING}")
    for i in range(SECTIONS + 1):
        end = 0.5 if i in (0, SECTIONS) else 1.0
        out.append(f"Cav{i} {nodes_a[i]} {nodes_v[i]} {cm * end:.6g}")
        out.append(f"Cbv{i} {nodes_b[i]} {nodes_v[i]} {cm * end:.6g}")
    out += [".ends dq_trace3", ""]

    out.append(".subckt wck_trace near far vss")
    body, _ = conductor("w", "near", "far", line["c"])
    out += body
    out += [".ends wck_trace", ""]
    path.write_text("\n".join(out))


def main():
    line = solve()
    here = pathlib.Path(__file__).resolve().parent
    write(line, here / "trace.sp")

    f = np.array([1e9, 4e9, 8e9, 16e9])
    s21, next_ = coupled_sparameters(line, f)
    single, _ = coupled_sparameters(line, f, coupled=False)
    for fi, a, b, c in zip(f, s21, next_, single):
        print(f"{fi / 1e9:4.0f} GHz  victim {20 * np.log10(abs(a)):6.2f} dB"
              f"  next {20 * np.log10(abs(b)):6.1f} dB  wck {20 * np.log10(abs(c)):6.2f} dB")
    dc = 1 / (1 / line["r0"] + sum(1 / r for r, _ in line["skin"]))
    print(f"dc resistance {dc:.3f} ohm, l {line['l'] * 1e9:.3f} nH, c {line['c'] * 1e12:.3f} pF")


if __name__ == "__main__":
    main()
