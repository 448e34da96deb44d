"""Eye of a simulated NRZ waveform against the bits that were sent.

For a sampling instant tau after each bit's start, the inner eye opening is
    h(tau) = min{ v(t_n + tau) : bit n = 1 } - max{ v(t_n + tau) : bit n = 0 },
over the bits measured (the first SKIP_BITS are left out while the channel fills). tau runs over a few
UI, which takes in the channel's latency. Figures:
    height_045ui_mv  the largest, over 0.45 UI windows, of the least h(tau) inside the window
    width_30mv_ui    the longest run of tau where the ones stay >= +30 mV and the zeros <= -30 mV
    eye_offset_mv    (min of ones + max of zeros) / 2 at the centre of the best window (R2)

    python3 benches/blocks/ctle_eye_dev.py build/run/ctle_eye_tt/ctle_eye.txt [--png plots/x.png]
    python3 benches/blocks/ctle_eye_dev.py --selftest
With no file named, it reads $SIGNOFF_DIR/ctle_eye.txt (as a post script of benches/blocks/ctle_eye.sp).
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, __file__.rsplit("/", 1)[0])
from ctle_eye_deck import EDGE_S, N_BITS, T0_S, UI_S, prbs7  # noqa: E402

SKIP_BITS = 10
WINDOW_UI = 0.45
THRESH_V = 0.030
SPAN_UI = 6.0
STEP_S = 1e-12


def read_wrdata(path):
    """ngspice wrdata of one vector: columns time, value. Fails on a missing or garbled file."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 100 or data.shape[1] < 2:
        raise ValueError(f"{path}: {data.shape[0]} rows, {data.shape[1]} columns: not a waveform")
    t, v = data[:, 0], data[:, 1]
    if not np.all(np.diff(t) >= 0) or not np.all(np.isfinite(v)):
        raise ValueError(f"{path}: time not monotonic or values not finite")
    return t, v


def eye_profile(t, v, bits, t0=T0_S, ui=UI_S, skip=SKIP_BITS, span_ui=SPAN_UI):
    """tau grid and, at each tau, the least one and the greatest zero."""
    bits = np.asarray(bits)
    n = np.arange(skip, len(bits))
    tau = np.arange(0.0, span_ui * ui, STEP_S)
    last = t0 + n[-1] * ui + tau[-1]
    if last > t[-1]:
        # keep only the bits whose whole span of tau lies inside the waveform
        n = n[t0 + n * ui + tau[-1] <= t[-1]]
        if len(n) < 20:
            raise ValueError("waveform too short for the bits and span asked")
    ones, zeros = n[bits[n] == 1], n[bits[n] == 0]
    if len(ones) == 0 or len(zeros) == 0:
        raise ValueError("need both ones and zeros")
    s1 = np.interp(t0 + ones[:, None] * ui + tau[None, :], t, v)
    s0 = np.interp(t0 + zeros[:, None] * ui + tau[None, :], t, v)
    return tau, s1.min(axis=0), s0.max(axis=0)


def eye_figures(tau, low1, high0, ui=UI_S, window_ui=WINDOW_UI, thresh=THRESH_V):
    h = low1 - high0
    w = int(round(window_ui * ui / STEP_S))
    # least opening in each window of w+1 points, then the best window
    from numpy.lib.stride_tricks import sliding_window_view
    held = sliding_window_view(h, w + 1).min(axis=1)
    i = int(np.argmax(held))
    centre = i + w // 2
    ok = (low1 >= thresh) & (high0 <= -thresh)
    best, run = 0, 0
    for flag in ok:
        run = run + 1 if flag else 0
        best = max(best, run)
    width_ui = (best - 1) * STEP_S / ui if best > 1 else 0.0
    return dict(height_045ui_mv=1e3 * held[i], width_30mv_ui=width_ui,
                eye_offset_mv=1e3 * (low1[centre] + high0[centre]) / 2,
                centre_tau_ui=tau[centre] / ui)


def plot_eye(t, v, fig_path, centre_tau_ui, title, t0=T0_S, ui=UI_S, skip=SKIP_BITS):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    # fold two UI around the eye centre
    start = t0 + (skip + centre_tau_ui - 1.0) * ui
    sel = t >= start
    tt, vv = t[sel], v[sel]
    k = np.floor((tt - start) / (2 * ui))
    x = (tt - start - k * 2 * ui) / ui - 1.0
    fig, ax = plt.subplots(figsize=(4.2, 3.0), dpi=110)
    brk = np.r_[0, np.nonzero(np.diff(k))[0] + 1, len(x)]
    for a, b in zip(brk[:-1], brk[1:]):
        ax.plot(x[a:b], 1e3 * vv[a:b], color="tab:blue", lw=0.5, alpha=0.5)
    ax.axvspan(-WINDOW_UI / 2, WINDOW_UI / 2, color="tab:orange", alpha=0.15, lw=0)
    ax.set_xlabel("time from eye centre (UI)")
    ax.set_ylabel("stage 2 output, differential (mV)")
    ax.set_title(title, fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(fig_path)


def selftest():
    """Known answers: a trapezoidal NRZ wave, an unequal one, an inverted one, and bad input."""
    bits = prbs7(N_BITS)
    t = np.arange(0, T0_S + N_BITS * UI_S, 1e-12)

    def nrz(a1, a0, tr):
        lv = np.where(np.asarray(bits) == 1, a1, -a0)
        n = np.clip(np.floor((t - T0_S) / UI_S).astype(int), -1, len(bits) - 1)
        cur = np.where(n >= 0, lv[np.maximum(n, 0)], 0.0)
        prev = np.where(n >= 1, lv[np.maximum(n - 1, 0)], 0.0)
        x = np.clip((t - T0_S - n * UI_S) / tr, 0.0, 1.0)
        return np.where(n >= 0, prev + (cur - prev) * x, 0.0)

    # symmetric: height 2A; width UI - 2 x (time to cross 30 mV from the middle of an edge) - edge
    # offset: edges run from ts to ts + tr, so a 0->1 edge passes +30 mV at ts + tr (1/2 + 0.03/(2A))
    a, tr = 0.2, EDGE_S
    f = eye_figures(*eye_profile(t, nrz(a, a, tr), bits))
    want_w = (UI_S - tr * 0.03 / a) / UI_S
    assert abs(f["height_045ui_mv"] - 400) < 1, f
    assert abs(f["width_30mv_ui"] - want_w) < 0.005, (f, want_w)
    assert abs(f["eye_offset_mv"]) < 0.5, f
    # unequal levels, both orders: height a1 + a0, offset (a1 - a0)/2
    for a1, a0 in ((0.25, 0.15), (0.15, 0.25)):
        f = eye_figures(*eye_profile(t, nrz(a1, a0, tr), bits))
        assert abs(f["height_045ui_mv"] - 1e3 * (a1 + a0)) < 1, f
        assert abs(f["eye_offset_mv"] - 1e3 * (a1 - a0) / 2) < 0.5, f
    # a slow edge (0.6 UI) leaves less than 0.45 UI flat: height must drop below 2A
    f = eye_figures(*eye_profile(t, nrz(a, a, 0.6 * UI_S), bits))
    assert f["height_045ui_mv"] < 390, f
    # inverted data (swapped sign) must read as a closed eye
    f = eye_figures(*eye_profile(t, -nrz(a, a, tr), bits))
    assert f["height_045ui_mv"] < 0 and f["width_30mv_ui"] == 0, f
    # missing and garbled inputs fail
    for bad in ("/nonexistent/ctle_eye.txt",):
        try:
            read_wrdata(bad)
        except (OSError, ValueError):
            pass
        else:
            raise AssertionError("missing file accepted")
    try:
        eye_profile(t[:5000], nrz(a, a, tr)[:5000], bits)
    except ValueError:
        pass
    else:
        raise AssertionError("truncated waveform accepted")
    print("ctle_eye_dev selftest passed")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("wave", nargs="?")
    ap.add_argument("--start", type=int, default=0, help="PRBS7 bits skipped by the deck writer")
    ap.add_argument("--png")
    ap.add_argument("--title", default="")
    ap.add_argument("--selftest", action="store_true")
    args = ap.parse_args()
    if args.selftest:
        selftest()
        return
    wave = args.wave
    if not wave and os.environ.get("SIGNOFF_DIR"):
        wave = os.path.join(os.environ["SIGNOFF_DIR"], "ctle_eye.txt")   # as a signoff post script
    if not wave:
        ap.error("a waveform file is needed")
    t, v = read_wrdata(wave)
    bits = prbs7(N_BITS, start=args.start)
    f = eye_figures(*eye_profile(t, v, bits))
    for k in ("height_045ui_mv", "width_30mv_ui", "eye_offset_mv"):
        print(f"{k} = {f[k]:.4g}")
    if args.png:
        plot_eye(t, v, args.png, f["centre_tau_ui"], args.title)


if __name__ == "__main__":
    main()
