"""Writes the CTLE eye bench: bench driver, long channel, rx_term, two ctle_stage, sampler loads.

Driver: 50 ohm a side, open-circuit +-0.4 V a side around 0 V (800 mVppd into a matched load), 150 ps
linear edges, PRBS7 (x^7 + x^6 + 1, fixed seed) at 1.25 Gb/s, held at 0 V differential through the
operating point and the first T0_S so that the DC blocks hold the pattern mean (design review R2).

    python3 benches/blocks/ctle_eye_deck.py --code 4 --out benches/blocks/ctle_eye.sp
    python3 benches/blocks/ctle_eye_deck.py --code 4 --inline build/ctle/chan_standin_long.spice \
        --out build/ctle/ctle_eye_standin.sp
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches import measure  # noqa: E402

UI_S = 800e-12            # 1.25 Gb/s
EDGE_S = 150e-12          # 0-100 % linear edge
T0_S = 5e-9               # 0 V differential before the first bit
V_OPEN_V = 0.4            # open-circuit swing a side
N_BITS = 143              # one PRBS7 period (127) and 16 more
SEED = 0x7F


def prbs7(n, seed=SEED, start=0):
    """Bits of PRBS7 (the lane's generator, benches/measure.py), `start` bits skipped."""
    return [int(bit) for bit in measure.prbs7(n + start, seed)[start:]]


def pwl_points(bits, sign):
    """(t, v) corners of one side's open-circuit voltage: 0 V until T0_S, then +-V_OPEN_V a bit."""
    pts = [(0.0, 0.0)]
    level = 0.0
    for n, b in enumerate(bits):
        new = sign * V_OPEN_V * (1 if b else -1)
        if new != level:
            t = T0_S + n * UI_S
            pts.append((t, level))
            pts.append((t + EDGE_S, new))
            level = new
    return pts


def pwl_text(pts):
    body = " ".join(f"{t * 1e12:.0f}p {v:g}" for t, v in pts)
    return f"PWL({body})"


def deck(code, bits, channel="channel_long", inline=None):
    tstop = T0_S + len(bits) * UI_S
    b = [(code >> i) & 1 for i in range(3)]
    lines = [
        f"* ctle_eye: PRBS7 through the long channel, rx_term, two ctle_stage at boost code {code}",
        "* Driver: 50 ohm a side, +-0.4 V open circuit a side, 150 ps edges, 1.25 Gb/s, 0 V differential",
        f"* for the first {T0_S * 1e9:g} ns (R2). Loads: four sampler inputs a side + 150 um of wire.",
        "* Writes ctle_eye.txt (time, stage 2 differential output); benches/blocks/ctle_eye_dev.py reads it.",
        "Vdd vdd 0 {vdd}",
        "Ven en 0 {vdd}",
    ]
    lines += [f"Vb{i} b{i} 0 {{vdd*{bi}}}" for i, bi in enumerate(b)]
    lines += [
        "Vfast en_fast 0 0",
        "Ibias vdd nbias 100u $ stands in for bias_gen's nbias_ctle: 100 uA into a 2-unit diode",
        "XMd nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2",
        f"Vsp sp 0 {pwl_text(pwl_points(bits, +1))}",
        f"Vsn sn 0 {pwl_text(pwl_points(bits, -1))}",
        "Rsp sp txp 50",
        "Rsn sn txn 50",
        f"Xch txp txn padp padn {channel}",
        "Xterm padp padn en_fast vdd 0 rx_term",
        "X1 padp padn o1p o1n b0 b1 b2 en nbias vdd 0 ctle_stage",
        "X2 o1p o1n o2p o2n b0 b1 b2 en nbias vdd 0 ctle_stage",
        "* stage 2 load: four sampler inputs a side (gate of nfet_01v8 W=2 L=0.15) and 150 um of met1",
        "XLp 0 o2p 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4",
        "XLn 0 o2n 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4",
        "Ccw_o2p o2p 0 22.5f",
        "Ccw_o2n o2n 0 22.5f",
        ".control",
        "set num_threads=1",
        f"tran 5p {tstop * 1e9:.3f}n 0 5p",
        "let vd = v(o2p) - v(o2n)",
        "let vcm2 = (v(o2p) + v(o2n))/2",
        "meas tran ocm2_v avg vcm2 from=1n to=4n",
        "wrdata ctle_eye.txt vd",
        ".endc",
    ]
    if inline:
        lines += open(inline).read().splitlines()
    lines.append(".end")
    return "\n".join(lines) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--code", type=int, default=4)
    ap.add_argument("--start", type=int, default=0, help="PRBS7 bits to skip (R2: start on a 1 or a 0)")
    ap.add_argument("--inline", help="channel subckt file to write into the deck (a stand-in, or a copy of\n"
                    "model.channel's output kept outside build/gen); its first .subckt is used")
    ap.add_argument("--out", required=True)
    args = ap.parse_args()
    channel = "channel_long"
    if args.inline:
        channel = next(ln.split()[1] for ln in open(args.inline) if ln.lower().startswith(".subckt"))
    with open(args.out, "w") as fh:
        fh.write(deck(args.code, prbs7(N_BITS, start=args.start), channel, args.inline))


if __name__ == "__main__":
    main()
