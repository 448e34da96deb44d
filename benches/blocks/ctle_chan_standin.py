"""Bench-only stand-in for the long channel, used by the CTLE benches until model/channel.py writes
build/gen/channel_long.spice.

An RLGC ladder of N sections: series R_dc + L plus parallel R-L branches whose resistance rises as
sqrt(f) (skin effect); shunt C plus series R-C branches whose conductance rises as f (dielectric loss).
100 nF DC blocks and 200 fF pads at the receive end, as the real channel has. The branch values are
fitted with non-negative least squares on fixed corner frequencies; the loss is then scaled so that
|S21| at 625 MHz is -14 dB between 50 ohm ports.

    python3 benches/blocks/ctle_chan_standin.py --out build/ctle/chan_standin_long.spice
"""
import argparse

import numpy as np
from scipy.optimize import nnls

Z0_OHM = 50.0
DELAY_S = 1.5e-9          # a ~25 cm board trace at ~6 ns/m
N_SECTIONS = 30           # 50 ps a section: the LC ladder's cutoff 1/(pi*50 ps) ~ 6 GHz
SKIN_SHARE = 0.45         # share of the 625 MHz loss (dB) from the skin term, the rest dielectric
TARGET_DB = -14.0
F_NYQ_HZ = 625e6
C_BLOCK_F = 100e-9
C_PAD_F = 200e-15
CORNERS_HZ = np.logspace(np.log10(150e6), np.log10(20e9), 8)
F_FIT_HZ = np.logspace(7, np.log10(6e9), 200)


def fit_branches(target, f_hz):
    """Weights w_k >= 0 so that sum_k w_k (f/fk)^2 / (1 + (f/fk)^2) ~ target(f)."""
    x = (f_hz[:, None] / CORNERS_HZ[None, :]) ** 2
    basis = x / (1 + x)
    w, _ = nnls(basis / target[:, None], np.ones_like(f_hz))
    return w


def section_values(alpha_skin_np_per_sqrt_hz, alpha_diel_np_per_hz):
    """Per-section element values for total skin and dielectric attenuation coefficients."""
    l_tot = Z0_OHM * DELAY_S
    c_tot = DELAY_S / Z0_OHM
    # alpha_R = R/(2 Z0), alpha_G = G Z0 / 2 (nepers)
    r_skin = 2 * Z0_OHM * alpha_skin_np_per_sqrt_hz * np.sqrt(F_FIT_HZ) / N_SECTIONS
    g_diel = 2 / Z0_OHM * alpha_diel_np_per_hz * F_FIT_HZ / N_SECTIONS
    rk = fit_branches(r_skin, F_FIT_HZ)                 # R of each parallel R-L branch
    gk = fit_branches(g_diel, F_FIT_HZ)                 # G of each series R-C branch
    wk = 2 * np.pi * CORNERS_HZ
    lk = np.where(rk > 0, rk / wk, 0.0)
    ck = np.where(gk > 0, gk / wk, 0.0)
    # the branches add low-frequency L and C; take them out of the line's own (floor at 10 %)
    l0 = max(l_tot / N_SECTIONS - lk.sum(), 0.1 * l_tot / N_SECTIONS)
    c0 = max(c_tot / N_SECTIONS - ck.sum(), 0.1 * c_tot / N_SECTIONS)
    r_dc = 0.05 * r_skin[0]
    return dict(r_dc=r_dc, l0=l0, c0=c0, rk=rk, lk=lk, gk=gk, ck=ck)


def s21(v, f_hz):
    """|S21| of the ladder with blocks and pads between 50 ohm ports, by ABCD matrices."""
    w = 2 * np.pi * f_hz
    out = []
    for wi in w:
        s = 1j * wi
        zser = v["r_dc"] + s * v["l0"]
        for r, l in zip(v["rk"], v["lk"]):
            if r > 0:
                zser += r * s * l / (r + s * l)
        ysh = s * v["c0"]
        for g, c in zip(v["gk"], v["ck"]):
            if g > 0:
                ysh += s * c * g / (g + s * c)
        m = np.eye(2, dtype=complex)
        for _ in range(N_SECTIONS):
            m = m @ np.array([[1, zser], [0, 1]]) @ np.array([[1, 0], [ysh, 1]])
        m = m @ np.array([[1, 1 / (s * C_BLOCK_F)], [0, 1]]) @ np.array([[1, 0], [s * C_PAD_F, 1]])
        a, b, c, d = m.ravel()
        out.append(2 / (a + b / Z0_OHM + c * Z0_OHM + d))
    return np.array(out)


def design():
    """Scale the two loss terms together until |S21(625 MHz)| = -14 dB."""
    lo, hi = 0.0, 3.0
    for _ in range(40):
        k = (lo + hi) / 2
        np_total = k                                  # nepers at 625 MHz from the two terms
        a_skin = SKIN_SHARE * np_total / np.sqrt(F_NYQ_HZ)
        a_diel = (1 - SKIN_SHARE) * np_total / F_NYQ_HZ
        v = section_values(a_skin, a_diel)
        db = 20 * np.log10(abs(s21(v, np.array([F_NYQ_HZ]))[0]))
        lo, hi = (k, hi) if db > TARGET_DB else (lo, k)
    return v


def netlist(v, name="chan_standin_long"):
    lines = [f"* bench stand-in for the long channel: {N_SECTIONS}-section RLGC ladder, "
             f"{DELAY_S*1e9:.1f} ns, |S21(625 MHz)| = {TARGET_DB} dB; 100 nF blocks, 200 fF pads",
             f".subckt {name} txp txn rxp rxn"]
    for side, a, z in (("p", "txp", "rxp"), ("n", "txn", "rxn")):
        node = a
        for i in range(N_SECTIONS):
            m1, nxt = f"{side}{i}a", f"{side}{i + 1}"
            br = [(r, l) for r, l in zip(v["rk"], v["lk"]) if r > 0]
            nodes = [f"{side}{i}s{k}" for k in range(len(br))] + [nxt]
            lines.append(f"R{side}{i} {node} {m1} {v['r_dc']:.6g}")
            lines.append(f"L{side}{i} {m1} {nodes[0]} {v['l0']:.6g}")
            for k, (r, l) in enumerate(br):
                lines.append(f"Rs{side}{i}_{k} {nodes[k]} {nodes[k + 1]} {r:.6g}")
                lines.append(f"Ls{side}{i}_{k} {nodes[k]} {nodes[k + 1]} {l:.6g}")
            lines.append(f"C{side}{i} {nxt} 0 {v['c0']:.6g}")
            for k, (g, c) in enumerate(zip(v["gk"], v["ck"])):
                if g > 0:
                    lines.append(f"Rd{side}{i}_{k} {nxt} {side}{i}d{k} {1 / g:.6g}")
                    lines.append(f"Cd{side}{i}_{k} {side}{i}d{k} 0 {c:.6g}")
            node = nxt
        lines.append(f"Cblk{side} {node} {z} 100n")
        lines.append(f"Cpad{side} {z} 0 200f")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", required=True)
    args = ap.parse_args()
    v = design()
    f = np.array([1e6, 100e6, 312.5e6, 625e6, 1.25e9, 2.5e9])
    for fi, si in zip(f, s21(v, f)):
        print(f"s21_db_{fi/1e6:g}MHz = {20*np.log10(abs(si)):.2f}")
    with open(args.out, "w") as fh:
        fh.write(netlist(v))


if __name__ == "__main__":
    main()
