import collections
import sys

CLOCKS = ["tpl", "tp1", "p2", "xdecision_st", "xdecision_thr", "xdecision_thrb", "xdecision_trk",
          "xdecision_trkb", "xdecision_azb"]


def pairs():
    for side in ("h", "l"):
        preamp = f"xdecision_xpre{side}_"
        latch = f"xdecision_xlatch{side}_"
        yield preamp + "gatep", preamp + "gaten"
        yield preamp + "outer_ap", preamp + "outer_an"
        yield preamp + "outer_bp", preamp + "outer_bn"
        yield preamp + "drainp", preamp + "drainn"
        yield f"xdecision_preout{side}p", f"xdecision_preout{side}n"
        for node in ("dr", "lat", "pull"):
            yield latch + node + "a", latch + node + "b"
        yield f"xdecision_set{side}a", f"xdecision_set{side}b"


def read(path):
    total = collections.defaultdict(float)
    coupling = collections.defaultdict(float)
    for line in open(path):
        if not line.startswith("C"):
            continue
        _, a, b, value = line.split()[:4]
        value = float(value) * 1e15
        total[a] += value
        total[b] += value
        coupling[(a, b)] += value
        coupling[(b, a)] += value
    return total, coupling


def clock(coupling, net):
    return max((coupling.get((net, c), 0.0), c) for c in CLOCKS)


def main(path):
    total, coupling = read(path)
    print(f"{'pair':30s} {'p':>7s} {'n':>7s} {'diff':>6s}   {'clock to p':>18s} {'clock to n':>18s} {'diff':>5s}")
    for p, n in pairs():
        (clock_p, name_p), (clock_n, name_n) = clock(coupling, p), clock(coupling, n)
        label = p.replace("xdecision_", "")
        print(f"{label:30s} {total[p]:7.2f} {total[n]:7.2f} {total[p] - total[n]:6.2f}   "
              f"{name_p.replace('xdecision_', ''):>7s} {clock_p:5.2f} fF  {name_n.replace('xdecision_', ''):>7s} "
              f"{clock_n:5.2f} fF {clock_p - clock_n:5.2f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/pairs/stage1.spice")
