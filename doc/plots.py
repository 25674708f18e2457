# ---------------------------------------------------------------------------
# plots.py  the datasheet's curves, from a sign-off run and the record
# ---------------------------------------------------------------------------
# Generates doc/plot_trim.png, doc/plot_offset.png, doc/plot_delay.png and
# doc/plot_record.png:
#   python3 doc/plots.py RUN RECORD DOC
# RUN is a sign-off run's spec folder (build/signoff/mostrim/spec of `signoff run
# signoff/mostrim.toml`), RECORD the folder of `make record` (build/record).
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ff_hot", "fs_hot", "sf_cold"]
COLOURS = {"tt": "k", "ss_cold": "tab:blue", "ff_hot": "tab:red",
           "fs_hot": "tab:orange", "sf_cold": "tab:green"}


def figures(path):
    """The name = number lines of a bench's output; a missing file is an error."""
    if not os.path.isfile(path):
        sys.exit(f"plots: {path} is missing")
    out = {}
    with open(path) as f:
        for line in f:
            m = re.match(r"^(\w+) = (-?[0-9.eE+-]+)\s*$", line)
            if m:
                out[m.group(1)] = float(m.group(2))
    return out


def need(fig, names, where):
    for n in names:
        if n not in fig:
            sys.exit(f"plots: {where} has no {n}")


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)
    print(f"wrote {path}")


run, record, doc = sys.argv[1:4]

# ---- trim transfer at five corners
fig, ax = plt.subplots(figsize=(6, 4))
for c in CORNERS:
    path = os.path.join(run, "trim", c, "trim_offsets.tsv")
    if not os.path.isfile(path):
        sys.exit(f"plots: {path} is missing")
    codes, offs = [], []
    with open(path) as f:
        next(f)
        for line in f:
            code, off = line.split()
            codes.append(int(code))
            offs.append(float(off))
    if len(codes) != 63:
        sys.exit(f"plots: {path} holds {len(codes)} codes, 63 expected")
    ax.plot(codes, offs, ".-", ms=3, lw=0.8, color=COLOURS[c], label=c)
ax.axhline(60, color="grey", lw=0.5, ls="--")
ax.axhline(-60, color="grey", lw=0.5, ls="--")
ax.set_xlabel("trim code")
ax.set_ylabel("offset (mV)")
ax.set_title("Trim transfer, nominal die, extracted leaves")
ax.legend(fontsize=8)
ax.grid(lw=0.3)
save(fig, os.path.join(doc, "plot_trim.png"))

# ---- offset before and after trim, 40 samples a corner
fig, axes = plt.subplots(1, 2, figsize=(8, 3.6), sharey=True)
for i, c in enumerate(CORNERS):
    raw, res = [], []
    for s in range(1, 41):
        path = os.path.join(run, "cal", f"{c}_sample_{s}", "command.log")
        f = figures(path)
        need(f, ["raw_offset_mv", "residual_offset_mv"], path)
        raw.append(f["raw_offset_mv"])
        res.append(f["residual_offset_mv"])
    y = [i + 0.6 * (k / 40.0 - 0.5) for k in range(40)]
    axes[0].plot(raw, y, ".", ms=3, color=COLOURS[c])
    axes[1].plot(res, y, ".", ms=3, color=COLOURS[c])
for ax, title in zip(axes, ["before trim (code 0)", "after trim (code found)"]):
    ax.set_title(title)
    ax.set_xlabel("offset (mV)")
    ax.grid(lw=0.3)
axes[0].set_yticks(range(len(CORNERS)))
axes[0].set_yticklabels(CORNERS)
save(fig, os.path.join(doc, "plot_offset.png"))

# ---- sense delay against the S-SB split at SAE: the model's curve and its two runs
fig, ax = plt.subplots(figsize=(6, 4))
for c in CORNERS:
    path = os.path.join(run, "model", c, "command.log")
    f = figures(path)
    need(f, ["t_ref_ns", "v_ref_mv", "tau_ns"], path)
    small = figures(os.path.join(run, "model", c, "delay_small.log"))
    need(small, ["sense_delay_ns", "ssb_pos_mv", "ssb_neg_mv"], "delay_small.log")
    v = [0.5 * 1.1 ** k for k in range(45)]
    t = [f["t_ref_ns"] + f["tau_ns"] * math.log(f["v_ref_mv"] / x) for x in v]
    ax.semilogx(v, t, lw=0.8, color=COLOURS[c], label=c)
    ax.semilogx([f["v_ref_mv"], min(small["ssb_pos_mv"], small["ssb_neg_mv"])],
                [f["t_ref_ns"], small["sense_delay_ns"]], "o", ms=4, color=COLOURS[c])
ax.set_xlabel("S-SB at SAE (mV)")
ax.set_ylabel("SAE to output at 50% (ns)")
ax.set_title("Sense delay: model (lines), transistor runs (dots)")
ax.legend(fontsize=8)
ax.grid(lw=0.3, which="both")
save(fig, os.path.join(doc, "plot_delay.png"))

# ---- the record: each die's least noise-free read margin
fig, ax = plt.subplots(figsize=(6, 4))
for c in CORNERS:
    path = os.path.join(record, f"record_{c}.txt")
    if not os.path.isfile(path):
        sys.exit(f"plots: {path} is missing")
    margins = []
    with open(path) as f:
        for line in f:
            w = line.split()
            if len(w) == 7 and w[0] == "die":
                margins.append(float(w[5]))
    if len(margins) < 1000:
        sys.exit(f"plots: {path} holds {len(margins)} dies")
    ax.hist(margins, bins=60, histtype="step", color=COLOURS[c], label=f"{c} ({len(margins)} dies)")
ax.set_xlabel("least read margin of a die (mV)")
ax.set_ylabel("dies")
ax.set_yscale("log")
ax.set_title("Read-failure record of the model")
ax.legend(fontsize=8)
ax.grid(lw=0.3)
save(fig, os.path.join(doc, "plot_record.png"))
