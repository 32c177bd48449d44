"""Plot of the aperture bench's stage-1 residue against landing, one colour a corner."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .residue import Landing  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}
HEADER = "polarity,landing_ns,residue_vref,decision,extended_vref"
LIMIT_VREF = 0.4
# the bench writes five decimals, so a line carried from its rounded figures can differ a little
EXTENSION_TOLERANCE = 5e-4


def read_landings(path: Path):
    """Every landing of one run; a missing file, header or field is an error."""
    if not path.is_file():
        raise ValueError(f"{path} not found")
    landings = []
    header_seen = False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if line.startswith("#"):
            continue
        if not header_seen:
            if line != HEADER:
                raise ValueError(f"{path} line {number}: expected the header '{HEADER}'")
            header_seen = True
            continue
        fields = line.split(",")
        try:
            if len(fields) != 5:
                raise ValueError
            polarity, decision = int(fields[0]), int(fields[3])
            landing = Landing(polarity, float(fields[1]), float(fields[2]), decision, float(fields[4]))
        except ValueError:
            raise ValueError(f"{path} line {number}: '{line}' is not a landing") from None
        if polarity not in (1, -1) or decision not in (-1, 0, 1):
            raise ValueError(f"{path} line {number}: polarity {polarity} or decision {decision} out of range")
        landings.append(landing)
    if not header_seen:
        raise ValueError(f"{path} holds no header")
    for polarity in (1, -1):
        if sum(landing.polarity == polarity for landing in landings) < 3:
            raise ValueError(f"{path} holds fewer than three landings of polarity {polarity:+d}")
    return landings


def extensions(group):
    """Each side's residue line carried across a decision change, as the bench does it.

    Returns (start landing, start value, end landing, end value, the landing the value belongs to)."""
    group = sorted(group, key=lambda landing: landing.landing_ns)
    segments = []
    for index in range(len(group) - 1):
        left, right = group[index], group[index + 1]
        if left.decision == right.decision:
            continue
        sides = []
        if index >= 1 and group[index - 1].decision == left.decision:
            sides.append((group[index - 1], left, right))
        if index + 2 < len(group) and group[index + 2].decision == right.decision:
            sides.append((group[index + 2], right, left))
        for far, near, across in sides:
            slope = (near.residue_vref - far.residue_vref) / (near.landing_ns - far.landing_ns)
            value = near.residue_vref + slope * (across.landing_ns - near.landing_ns)
            segments.append((near.landing_ns, abs(near.residue_vref), across.landing_ns, abs(value), near))
    return segments


def decision_runs(group):
    """Neighbouring landings with one decision, so that no line is drawn across a change."""
    runs = [[group[0]]]
    for landing in group[1:]:
        if landing.decision == runs[-1][-1].decision:
            runs[-1].append(landing)
        else:
            runs.append([landing])
    return runs


def check_extensions(path, landings, segments):
    """The carried lines must give the extended values that the bench judged."""
    carried = {}
    for *_, value, owner in segments:
        carried[id(owner)] = max(carried.get(id(owner), 0.0), value)
    for landing in landings:
        expected = carried.get(id(landing), 0.0)
        if abs(expected - landing.extended_vref) > EXTENSION_TOLERANCE:
            raise ValueError(f"{path}: extended value {landing.extended_vref:.5f} at {landing.landing_ns:+.4f} ns "
                             f"(polarity {landing.polarity:+d}) where the residue lines give {expected:.5f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="?", default="build/signoff/adc/spec/aperture",
                        help="the aperture bench's folder, holding CORNER/landings.csv")
    parser.add_argument("png")
    parser.add_argument("--label", required=True, choices=["model", "schematic", "extracted"])
    arguments = parser.parse_args()

    runs = Path(arguments.runs)
    figure, panels = plt.subplots(1, 2, figsize=(6, 3.5), sharey=True)
    highest = LIMIT_VREF
    for corner in CORNERS:
        path = runs / corner / "landings.csv"
        landings = read_landings(path)
        worst = max(landings, key=lambda landing: landing.worst_vref)
        print(f"{corner}: worst {worst.worst_vref:.4f} Vref at {worst.landing_ns:+.3f} ns, "
              f"{'rising' if worst.polarity > 0 else 'falling'}")
        for panel, polarity in zip(panels, (1, -1)):
            group = sorted((landing for landing in landings if landing.polarity == polarity),
                           key=lambda landing: landing.landing_ns)
            segments = extensions(group)
            check_extensions(path, group, segments)
            colour = COLOURS[corner]
            for index, run in enumerate(decision_runs(group)):
                panel.plot([landing.landing_ns for landing in run], [abs(landing.residue_vref) for landing in run],
                           "o-", color=colour, markersize=2.5, linewidth=0.8,
                           label=corner if polarity > 0 and index == 0 else None)
            for start, start_value, end, end_value, _ in segments:
                panel.plot([start, end], [start_value, end_value], ":", color=colour, linewidth=0.8)
                panel.plot(end, end_value, "o", color=colour, markerfacecolor="white", markersize=4)
                highest = max(highest, end_value)
            highest = max(highest, max(abs(landing.residue_vref) for landing in group))

    for panel, title in zip(panels, ("rising step", "falling step")):
        panel.axhline(LIMIT_VREF, color="r", linewidth=0.8, linestyle="--")
        panel.set_title(title, fontsize=9)
        panel.set_xlabel("landing after the sampling edge (ns)", fontsize=8)
        panel.set_xlim(-1.05, 1.05)
        panel.set_ylim(0, highest * 1.08)
        panel.tick_params(labelsize=7)
        panel.grid(linewidth=0.3)
    panels[0].set_ylabel("|stage-1 residue| (Vref)", fontsize=8)
    panels[0].plot([], [], ":o", color="0.3", markerfacecolor="white", markersize=4,
                   label="carried to the next landing")
    panels[0].plot([], [], "r--", linewidth=0.8, label="limit")
    figure.legend(loc="upper center", bbox_to_anchor=(0.5, 0.92), ncol=6, fontsize=6.5,
                  frameon=False, handlelength=1.8, columnspacing=1.2)
    figure.suptitle(f"Stage-1 aperture, 2 ns full-scale step, {arguments.label}", fontsize=9)
    figure.tight_layout(rect=(0, 0, 1, 0.88))
    figure.savefig(arguments.png, dpi=100)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"plot_aperture: {error}", file=sys.stderr)
        sys.exit(1)
