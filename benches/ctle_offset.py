"""Bench ctle_offset: the CTLE chain's offset at the samplers' inputs, many mismatch samples at once.

What is measured: c2p - c2n, the differential voltage at the four samplers' inputs, with no signal
at the pads, under the kit's mismatch models. The channel is AC-coupled (100 nF blocks), so at DC
the pads hang on rx_term alone and sit at its centre tap: rx_term's own mismatch moves the common
mode, not the difference. Each sample is one whole chain as in the lane, less what carries no DC
current: rx_term, bias_gen (its DCO and DAC outputs into their reference diodes) and two
ctle_stage at the long channel's boost code. The wires and the samplers' inputs (gates) carry none:
with the four sa_latch on every chain (clock low, precharge) a 5-chain deck gave the same offsets
to every printed digit at 7.9 times the CPU (tt), so they are left out.

How: each ngspice deck holds CHAINS_PER_DECK copies of the chain and one operating point solves
them. The kit draws its mismatch per device instance (its AGAUSS terms sit inside each device's
subcircuit), so every copy is an independent sample of every device of its chain. The corner's
header from signoff is used with its mismatch switch turned on (MC_MM_SWITCH=1, as in signoff's own
mismatch samples); deck j takes the fixed seed 1000 x (the header's seed) + j. With the same netlist
the decks draw the same devices at every corner (tt against ss: correlation 0.999 of the 200
offsets), and the model bench draws the same as this bench (c19fbce: equal figures at tt, ss and
ff); a change to a cell of the chain draws other devices (rx_term's at 54a9b7c did). A deck whose
chains repeat another deck's (a seed not taken) fails; one value printed alike in two decks does
not (six digits: it happened once in 200 at ss).
Stage 1's output difference (c1p - c1n) is printed too, to tell the two stages' shares apart.

Figures (mV at the samplers' inputs, over N_CHAINS samples):
  ctle_offset_mean_mv     the mean (the systematic part)
  ctle_offset_sigma_mv    the standard deviation (n - 1)
  ctle_offset_3sigma_mv   |mean| + 3 sigma, the bound at the sampler row's coverage
  offset_budget_mv        the CTLE's and one sampler's offsets together (combined_offset_v below),
                          the offset at which the model's statistical eye and JTOL are estimated

    signoff sim signoff/rx.toml ctle_offset --corner tt
    python3 -m benches.ctle_offset --plot plots/ctle_offset.png --run tt DIR --run ss DIR ...   (no simulation)
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import registers  # noqa: E402

N_CHAINS = 200                    # samples a corner
CHAINS_PER_DECK = 4               # the kit copies every model bin into each device instance, and ngspice's
                                  # parse grows as the square of the instances: 5 chains 1.2 s, 20 chains
                                  # 14 s, 50 chains 97 s at tt; 4 a deck costs ~0.4 CPU s a chain
SAMPLER_BUDGET_V = 0.030          # the samplers' own untrimmed offset budget, mean +- 3 sigma (row sampler_offset)
COVERAGE_SIGMA = 3.0              # the sampler row's coverage, kept for the sum
SAMPLERS = 4
BOOST = registers.BOOST_BY_CHANNEL["long"]   # the long channel's boost code (5)
CM_WINDOW_V = (0.6, 0.25)         # stage 2's output common mode must sit within vdd - 0.6 .. vdd - 0.25 V

CHAIN = re.compile(r"^chain (\S+) c1_mv = (\S+) c2_mv = (\S+) cm2_v = (\S+)\s*$")


class OffsetError(RuntimeError):
    """The bench can't give its figures."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise OffsetError(f"${name} is not set: run this bench through signoff (signoff sim signoff/rx.toml ctle_offset)")
    return value


# --- The deck ------------------------------------------------------------------------------------


def mismatch_header(text):
    """The corner's header with the kit's mismatch switch on. The header must set MC_MM_SWITCH
    exactly once and a seed exactly once; otherwise it is not the header this bench knows."""
    switch = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$", re.I | re.M)
    found = switch.findall(text)
    if len(found) != 1:
        raise OffsetError(f"the header sets MC_MM_SWITCH {len(found)} times, not once")
    seeds = re.findall(r"^\.option\s+seed\s*=\s*(\d+)\s*$", text, re.I | re.M)
    if len(seeds) != 1:
        raise OffsetError(f"the header sets a seed {len(seeds)} times, not once")
    return switch.sub(".param MC_MM_SWITCH=1", text), int(seeds[0])


def with_seed(text, seed):
    """The header's text with its one seed line set to seed."""
    out, n = re.subn(r"^\.option\s+seed\s*=\s*\d+\s*$", f".option seed={int(seed)}", text, flags=re.I | re.M)
    if n != 1:
        raise OffsetError(f"the header sets a seed {n} times, not once")
    return out


def chain(k, boost=BOOST):
    """One sample of the chain, its nodes suffixed _k; shared: vdd, the enables and the boost bits."""
    s = f"_{k}"
    lines = [
        f"Xterm{s} padp{s} padn{s} en_fast vdd 0 rx_term",
        f"Xbias{s} en nb{s} idco{s} idac{s} vdd 0 bias_gen",
        f"XMdco{s} idco{s} idco{s} 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2",
        f"XMdac{s} idac{s} idac{s} 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=64 m=64",
        f"Xc1{s} padp{s} padn{s} c1p{s} c1n{s} b0 b1 b2 en nb{s} vdd 0 ctle_stage",
        f"Xc2{s} c1p{s} c1n{s} c2p{s} c2n{s} b0 b1 b2 en nb{s} vdd 0 ctle_stage",
    ]
    return lines


def samplers(k):
    """The four sa_latch on chain k's outputs, clock low (precharge)."""
    s = f"_{k}"
    return [f"Xsa{s}_{j} 0 c2p{s} c2n{s} q{s}_{j} qb{s}_{j} vdd 0 sa_latch" for j in range(SAMPLERS)]


def deck(header_path, netlist, vdd_v, n_chains=N_CHAINS, boost=BOOST, with_samplers=False):
    if not 0 <= int(boost) <= 7:
        raise OffsetError(f"boost code {boost} is not 0 to 7")
    bits = [(int(boost) >> j) & 1 for j in range(3)]
    lines = [
        f"* ctle_offset: {n_chains} chains (rx_term, bias_gen, two ctle_stage{', four samplers' if with_samplers else ''}), "
        "one operating point",
        f".include {header_path}",
        f".include {netlist}",
        f"Vdd vdd 0 {vdd_v}",
        f"Ven en 0 {vdd_v}",
        "Vfast en_fast 0 0",
        *[f"Vb{j} b{j} 0 {vdd_v if bit else 0}" for j, bit in enumerate(bits)],
    ]
    for k in range(n_chains):
        lines += chain(k, boost)
    for k in range(n_chains if with_samplers else 0):
        lines += samplers(k)
    lines += [".control", "set num_threads=1", "option klu", "op"]
    for k in range(n_chains):
        s = f"_{k}"
        lines += [f"let a = (v(c1p{s}) - v(c1n{s}))*1000", f"let b = (v(c2p{s}) - v(c2n{s}))*1000",
                  f"let c = (v(c2p{s}) + v(c2n{s}))/2",
                  f'echo "chain {k} c1_mv = $&a c2_mv = $&b cm2_v = $&c"']
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


FATAL = ("timestep too small", "simulation(s) aborted", "singular matrix", "source stepping failed",
         "no such vector", "unknown subckt", "could not find a valid modelname", "gmin stepping failed",
         "iteration limit reached")


def run_deck(folder, text, name="ctle_offset"):
    """Runs the deck in folder; returns (log text, CPU s). Any ngspice error fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    before = os.times()
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    after = os.times()
    body = log.read_text(errors="replace")
    bad = [line for line in body.splitlines()
           if line.lower().startswith(("error", "fatal")) or any(word in line.lower() for word in FATAL)]
    if done.returncode != 0 or bad:
        raise OffsetError(f"ngspice failed on {path}: {(bad or ['exit code %d' % done.returncode])[0]}")
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    return body, cpu


# --- Reading and statistics -----------------------------------------------------------------------


def parse_chains(log_text, n_chains):
    """(c1, c2, cm2) arrays (V) of the chains 0 .. n_chains-1, in order; a chain line that does not
    parse, a value that is not finite, a chain out of order or missing fails."""
    rows = []
    for line in log_text.splitlines():
        if not line.startswith("chain"):
            continue
        m = CHAIN.match(line)
        if not m:
            raise OffsetError(f"unreadable chain line: {line!r}")
        try:
            k = int(m.group(1))
            vals = [float(m.group(i)) for i in (2, 3, 4)]
        except ValueError:
            raise OffsetError(f"unreadable number in chain line: {line!r}") from None
        if k != len(rows):
            raise OffsetError(f"chain {k} out of order (expected {len(rows)})")
        if not all(math.isfinite(v) for v in vals):
            raise OffsetError(f"chain {k}: a value is not finite")
        rows.append(vals)
    if len(rows) != n_chains:
        raise OffsetError(f"{len(rows)} chains read, expected {n_chains}")
    a = np.array(rows)
    return a[:, 0] / 1e3, a[:, 1] / 1e3, a[:, 2]


def check_operating_points(cm2_v, vdd_v):
    """Every chain's stage 2 output common mode within vdd - 0.6 .. vdd - 0.25 V (a bias_gen that
    did not start leaves the outputs at vdd; a stage out of its headroom leaves them low)."""
    lo, hi = vdd_v - CM_WINDOW_V[0], vdd_v - CM_WINDOW_V[1]
    bad = np.nonzero((cm2_v < lo) | (cm2_v > hi))[0]
    if bad.size:
        k = int(bad[0])
        raise OffsetError(f"{bad.size} chains with stage 2's common mode outside {lo:.3f} .. {hi:.3f} V "
                          f"(chain {k}: {cm2_v[k]:.3f} V)")


def stats(v):
    """(mean, sigma with n - 1, |mean| + 3 sigma) of the samples; fewer than 20 samples fail."""
    v = np.asarray(v, float)
    if v.ndim != 1 or v.size < 20 or not np.all(np.isfinite(v)):
        raise OffsetError(f"{v.size} samples: a mean and sigma need 20 finite samples or more")
    mean, sigma = float(np.mean(v)), float(np.std(v, ddof=1))
    return mean, sigma, abs(mean) + COVERAGE_SIGMA * sigma


def combined_offset_v(ctle_mean_v, ctle_sigma_v, sampler_budget_v=SAMPLER_BUDGET_V, k=COVERAGE_SIGMA):
    """The offset bound at one sampler's decision from the CTLE's offset and the sampler's own:

        |mean_ctle| + sqrt(sampler_budget^2 + (k sigma_ctle)^2)

    The two are drawn from different devices, so they are independent and their random parts add
    as variances; the sampler's budget is taken whole as its k-sigma part (it also holds its small
    mean, so this errs high), the CTLE's mean adds linearly. This keeps the sampler row's coverage
    (k = 3) for the sum; adding the two k-sigma bounds linearly would be a 4.2-sigma bound for
    equal parts. The CTLE's offset is common to the lane's four samplers, each sampler's is its own."""
    for name, x in (("ctle mean", ctle_mean_v), ("ctle sigma", ctle_sigma_v), ("sampler budget", sampler_budget_v)):
        if not math.isfinite(x):
            raise OffsetError(f"{name} is not finite")
    if ctle_sigma_v < 0 or sampler_budget_v < 0 or not k > 0:
        raise OffsetError("a sigma, a budget and the coverage must not be negative")
    return abs(ctle_mean_v) + math.sqrt(sampler_budget_v ** 2 + (k * ctle_sigma_v) ** 2)


# --- The measurement ---------------------------------------------------------------------------------


def measure(folder, n_chains=N_CHAINS, header=None, netlist=None, vdd_v=None, per_deck=CHAINS_PER_DECK):
    """The chain's offsets at the corner of $SIGNOFF_HEADER: dict of c1, c2 and cm2 (V, arrays),
    their statistics, the seeds and the CPU seconds. Deck j holds per_deck chains and seed
    header_seed * 1000 + j."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(header or env("SIGNOFF_HEADER"))
    netlist = netlist or env("SIGNOFF_NETLIST")
    vdd_v = float(env("SIGNOFF_VDD")) if vdd_v is None else float(vdd_v)
    if n_chains % per_deck:
        raise OffsetError(f"{n_chains} chains do not fill decks of {per_deck}")
    base_text, seed = mismatch_header(header.read_text())
    c1, c2, cm2, cpu = [], [], [], 0.0
    seeds = [seed * 1000 + j for j in range(n_chains // per_deck)]
    for j, deck_seed in enumerate(seeds):
        name = f"offset_{j:03d}"
        (folder / f"{name}.hdr").write_text(with_seed(base_text, deck_seed))
        body, t = run_deck(folder, deck(f"{name}.hdr", netlist, vdd_v, per_deck), name)
        a, b, c = parse_chains(body, per_deck)
        c1.append(a), c2.append(b), cm2.append(c)
        cpu += t
    out = {"c1_v": np.concatenate(c1), "c2_v": np.concatenate(c2), "cm2_v": np.concatenate(cm2),
           "seed": seed, "seeds": (seeds[0], seeds[-1]), "cpu_s": cpu, "n": n_chains}
    check_operating_points(out["cm2_v"], vdd_v)
    rows = np.column_stack([out["c1_v"], out["c2_v"], out["cm2_v"]]).reshape(-1, 3 * per_deck)
    if np.unique(rows, axis=0).shape[0] != rows.shape[0]:
        raise OffsetError("a deck repeats another's samples: a deck's seed was not taken")
    out["mean_v"], out["sigma_v"], out["bound_v"] = stats(out["c2_v"])
    out["c1_mean_v"], out["c1_sigma_v"], _ = stats(out["c1_v"])
    out["budget_v"] = combined_offset_v(out["mean_v"], out["sigma_v"])
    return out


def summary(m):
    """One comment line on a measurement, for the benches' logs."""
    return (f"# CTLE offset at the samplers' inputs: mean {m['mean_v'] * 1e3:+.2f} mV, sigma "
            f"{m['sigma_v'] * 1e3:.2f} mV ({m['n']} chains, seed {m['seed']}, min {m['c2_v'].min() * 1e3:+.1f} "
            f"max {m['c2_v'].max() * 1e3:+.1f} mV); stage 1's output sigma {m['c1_sigma_v'] * 1e3:.2f} mV; "
            f"stage 2's common mode {m['cm2_v'].min():.3f} to {m['cm2_v'].max():.3f} V; {m['cpu_s']:.1f} CPU s")


def read_run(folder, per_deck=CHAINS_PER_DECK):
    """(c1, c2) in V from the deck logs that a run of this bench left in folder (offset_NNN.log, every
    deck from 000 on, each with per_deck chains); a missing folder or a gap in the decks fails."""
    logs = sorted(Path(folder).glob("offset_*.log"))
    if not logs:
        raise OffsetError(f"no deck logs in {folder}")
    names = [p.stem for p in logs]
    if names != [f"offset_{j:03d}" for j in range(len(logs))]:
        raise OffsetError(f"the deck logs in {folder} are not offset_000 .. offset_{len(logs) - 1:03d}")
    c1, c2 = [], []
    for p in logs:
        a, b, _ = parse_chains(p.read_text(errors="replace"), per_deck)
        c1.append(a), c2.append(b)
    return np.concatenate(c1), np.concatenate(c2)


def plot(png, runs, title):
    """Histograms of c2p - c2n from runs [(label, folder)], each with its mean +- 3 sigma and the
    budget it gives."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.6, 3.2), dpi=90)
    bins = np.arange(-45, 45.1, 2.5)
    for k, (label, folder) in enumerate(runs):
        _, c2 = read_run(folder)
        mean, sigma, bound = stats(c2)
        budget = combined_offset_v(mean, sigma)
        ax.hist(c2 * 1e3, bins=bins, histtype="step", lw=1.2, color=f"C{k}",
                label=f"{label}: {mean * 1e3:+.2f} mV, sigma {sigma * 1e3:.2f} mV ({c2.size}); budget +-{budget * 1e3:.1f} mV")
        for x in (mean - 3 * sigma, mean + 3 * sigma):
            ax.axvline(x * 1e3, color=f"C{k}", lw=0.7, ls="--")
    for x in (-SAMPLER_BUDGET_V, SAMPLER_BUDGET_V):
        ax.axvline(x * 1e3, color="k", lw=0.7, ls=":")
    ax.set_xlabel("c2p - c2n at the samplers' inputs, no signal (mV)", fontsize=8)
    ax.set_ylabel("samples", fontsize=8)
    ax.set_ylim(0, 1.45 * ax.get_ylim()[1])
    ax.text(0.99, 0.97, "dashed: mean +- 3 sigma\ndotted: sampler's +-30 mV", transform=ax.transAxes,
            ha="right", va="top", fontsize=6)
    ax.legend(fontsize=6, loc="upper left")
    ax.set_title(title, fontsize=7)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--plot", metavar="PNG", help="no simulation: plot the runs named by --run into PNG")
    parser.add_argument("--run", nargs=2, action="append", metavar=("LABEL", "FOLDER"), default=[],
                        help="a run folder of this bench (signoff sim's spec/ctle_offset/CORNER) and its label")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    if args.plot:
        if not args.run:
            raise OffsetError("--plot needs one --run or more")
        plot(args.plot, args.run, args.title)
        print(f"# plot written to {args.plot}", flush=True)
        return 0
    folder = Path(env("SIGNOFF_DIR"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"# ctle_offset at {corner}: {N_CHAINS} chains in decks of {CHAINS_PER_DECK} ...", flush=True)
    m = measure(folder)
    print(summary(m), flush=True)
    print(f"# the offset with one sampler's +-{SAMPLER_BUDGET_V * 1e3:.0f} mV: |mean| + sqrt(30^2 + (3 sigma)^2); "
          f"the two 3-sigma bounds added linearly would give {(m['bound_v'] + SAMPLER_BUDGET_V) * 1e3:.1f} mV", flush=True)
    print(f"ctle_offset_mean_mv = {m['mean_v'] * 1e3:.3f}")
    print(f"ctle_offset_sigma_mv = {m['sigma_v'] * 1e3:.3f}")
    print(f"ctle_offset_3sigma_mv = {m['bound_v'] * 1e3:.3f}")
    print(f"offset_budget_mv = {m['budget_v'] * 1e3:.3f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except OffsetError as error:
        print(f"Error: ctle_offset: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
