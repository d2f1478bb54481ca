"""Writes cells/clkgen.spice, the clock generator (the cell says that it is generated).

usage: python3 scripts/gen_clkgen.py 43 k09=10 k20=21 > cells/clkgen.spice
(the arguments are the delay line's length and taps that differ from the table below)
"""
import sys

# tap table (chain node index; even = CLK's polarity, odd = inverted)
N = int(sys.argv[1]) if len(sys.argv) > 1 else 43
K = dict(k06=10, k03=2, k05=6, k08=7, k09=10, k10=12, k20=23, k21=24, k25=29, k33=33, k35=43, morst=6,
         k20o=23)
for a in sys.argv[2:]:
    k, v = a.split("=")
    K[k] = int(v)


def mos(name, d, g, s, kind, w, l=0.15):
    b = "VSS" if kind == "n" else "VDD"
    dev = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
    a = round(w * 0.29, 4)
    p = round(2 * (w + 0.29), 4)
    return f"X{name} {d} {g} {s} {b} {dev} w={w} l={l} ad={a} as={a} pd={p} ps={p}"


def inv(name, a, y, wn, wp, l=0.15):
    return [mos(name + "N", y, a, "VSS", "n", wn, l), mos(name + "P", y, a, "VDD", "p", wp, l)]


def nand(name, a, b, y, wn=1.0, wp=1.0):
    m = name + "M"
    return [mos(name + "NA", y, a, m, "n", wn), mos(name + "NB", m, b, "VSS", "n", wn),
            mos(name + "PA", y, a, "VDD", "p", wp), mos(name + "PB", y, b, "VDD", "p", wp)]


def nor(name, a, b, y, wn=0.5, wp=2.0):
    m = name + "M"
    return [mos(name + "NA", y, a, "VSS", "n", wn), mos(name + "NB", y, b, "VSS", "n", wn),
            mos(name + "PA", m, a, "VDD", "p", wp), mos(name + "PB", y, b, m, "p", wp)]


def r2(x):
    return round(x, 2)


def out_chain(name, src, out, fn):
    n1 = max(0.42, r2(fn / 10))
    n2 = max(0.42, r2(fn / 3.2))
    return (inv(name + "1", src, name + "_1", n1, r2(2.5 * n1)) +
            inv(name + "2", name + "_1", name + "_2", n2, r2(2.6 * n2)) +
            inv(name + "3", name + "_2", out, fn, r2(2.6 * fn)))


L = []


def com(text):
    for t in text.strip("\n").split("\n"):
        L.append("* " + t)


def pair(name, a, y):
    """fast non-inverting trim delay, about 60 ps at tt"""
    return inv(name + "A", a, name + "_m", 0.42, 1.0) + inv(name + "B", name + "_m", y, 0.42, 1.0)


com("input buffer: CLK -> D0 (tap 0, CLK's polarity); 0.42/1 then 1/2.5 so the\n"
    "bench's CLK sees one small gate and D0 drives the chain, GAPE's NAND and a pair")
L += inv("CI0", "CLK", "CLKB", 0.42, 1.0)
L += inv("CI1", "CLKB", "D0", 1.0, 2.5)
com(f"delay line: {N} inverters 0.42/0.84 at L = 0.3 (long L for ~75-90 ps a stage\n"
    "with the tap loads at tt, so 3.5 ns needs only 43 stages); node Dk has CLK's\n"
    "polarity for even k. One chain for every edge: later taps are later at every corner.")
for k in range(1, N + 1):
    L += inv(f"D{k}", f"D{k-1}", f"D{k}", 0.42, 0.84, 0.3)
com("trim pairs (two minimum L = 0.15 inverters, ~60 ps): D2F = D2 delayed, the\n"
    "0.3 ns tap between D2 and D4; D29F = D29 delayed, so GAPL ends after GAPE")
L += pair("T2", f"D{K['k03']}", "D2F")
L += pair("T29", f"D{K['k25']}", "D29F")

com("""output paths: a 2-input gate (NAND 1/1, NOR 0.5/2) and three inverters tapered
~x3 to the last one, whose nfet is sized ~25 fF per um of load for edges
<= 0.2 ns at ss_cold (pfets 2.6x the nfets); every path has the same four stages,
so the outputs keep the order of their taps""")
outs = [
    ("GAPE", "nand", "D0", f"D{K['k25']}", 5.0,
     "GAPE = D0 and not D29: high 0 .. 2.5 ns; 13 drv GAP inputs and 65 fF of wire, 130 fF:\n"
     "last nfet 5"),
    ("GAPL", "nand", "D2F", "D29F", 7.0,
     "GAPL = D2F and not D29F: high 0.3 .. 2.5 ns, falls after GAPE; 20 drv GAP inputs\n"
     "and 80 fF of wire, 180 fF: last nfet 7"),
    ("GAPM", "nand", f"D{K['k06']}", f"D{K['k33']}", 5.5,
     f"GAPM = D{K['k06']} and not D{K['k33']}: high ~0.8 .. 2.8 ns. The main OTA's feedback and\n"
     "reference connections (MDAC1's X, Cf and Cs reference switches, the Miller pair) open after\n"
     "MDAC2's bottom plates (GAPL), so OUT does not move while MDAC2 is still connected, and\n"
     f"close {K['k33'] - K['k25']} stages after them, so that the pre-charged load meets OUT first and the\n"
     "main OTA starts from its estimate; 16 drv GAP inputs and 60 fF of wire, 140 fF: last nfet 5.5"),
    ("GAPD", "nand", "D2F", f"D{K['k35']}", 2.0,
     f"GAPD = D2F and not D{K['k35']}: high 0.3 .. 3.5 ns; 6 drv GAP inputs and 25 fF of wire, 55 fF:\n"
     "last nfet 2"),
    ("CK", "nand", f"D{K['k09']}", f"D{K['k20']}", 2.5,
     f"CK = D{K['k09']} and not D{K['k20']}: high ~1.0 .. 1.85 ns; ~8 small switch gates, 60 fF: last nfet 2.5"),
    ("CKB", "nor", f"D{K['k08']}", f"D{K['k21']}", 2.5,
     f"CKB = not (not D{K['k08']} and not D{K['k21']}) (D{K['k08']} is inverted): low ~0.7 .. 2.2 ns, around CK\n"
     "(its taps three stages outside CK's at both ends: non-overlapping); 60 fF: last nfet 2.5"),
    ("ORST", "nand", "GD", f"D{K['k20o']}", 2.5,
     f"ORST = GD and not D{K['k20o']}: rises a fixed delay after GAPM's own output (GD), so never\n"
     "before the last (GAPM-gated) switches are off (design review R2), and ends at ~2.0 ns,\n"
     "before GAPL falls; ~6 small switch gates, 60 fF: last nfet 2.5"),
]
for name, kind, a, b, fn, text in outs:
    com(text)
    g = name + "_g"
    L += (nand if kind == "nand" else nor)(name + "G", a, b, g)
    L += out_chain(name, g, name, fn)
for name, tap, fn, text in (
        ("STB", K["k05"], 2.0, f"STB = D{K['k05']}: CLK delayed ~0.5 ns, high half a period (>= 5 ns, falls before the\n"
         "next CLK rise); two comparator strobes and wire, 50 fF: last nfet 2"),
        ("SEQCK", K["k10"], 1.0, f"SEQCK = D{K['k10']}: CLK delayed ~1.15 ns, a square wave: the enables it moves arrive after\n"
         "every gap signal, GAPM the last, has risen (docs/failures.md 31); one bridge\n"
         "input and wire, 15 fF: last nfet 1")):
    com(text + "\n(an inverter 1/2.5 stands in for the gate of the other paths)")
    L += inv(name + "0", f"D{tap}", name + "_g", 1.0, 2.5)
    L += out_chain(name, name + "_g", name, fn)
com(f"GD: GAPM's output through {K['morst']} delay inverters (as the chain's), ~0.35 ns: the\n"
    "GAPM-gated drivers (~0.3 ns from GAP to G) have turned their switches off by then")
src = "GAPM"
for k in range(1, K["morst"] + 1):
    dst = "GD" if k == K["morst"] else f"GD{k}"
    L += inv(f"OD{k}", src, dst, 0.42, 0.84, 0.3)
    src = dst

print("""* clkgen: clock phases of Bhapre from the bench's CLK, by inverter delays.
* Generated by scripts/gen_clkgen.py (python3 scripts/gen_clkgen.py 43 k09=10 k20=21).
* One slot is one CLK period (50 ns, 50 % duty; also 38.5 ns). From the CLK rise
* (times at tt, relative to GAPE's rise; the order holds at every corner because
* every edge is a tap of one delay line through the same kind of output path):
*   GAPE  high 0 .. 2.5 ns        sampling instants (X-side switches, MDAC2 top plate)
*   GAPL  high 0.3 .. 2.5 ns      every other ending connection; falls after GAPE
*   GAPM  high 0.8 .. 2.8 ns      the main OTA's feedback and references (MDAC1 X, Cf, Cs), opened
*                                 after MDAC2's plates and closed after the pre-charged load
*   GAPD  high 0.3 .. 3.5 ns      sum_bank's D-dependent Cref switches
*   STB   rises 0.5 ns, high half a period: comparator strobe
*   ORST  high ~1.3 .. 2.0 ns     from GAPM's own output (design review R2)
*   SEQCK rises ~1.15 ns, square: sequencer clock (through a bridge), after GAPM
*   CK    high ~1.0 .. 1.85 ns, CKB its non-overlapping complement (low ~0.7 .. 2.2 ns)
* Full-swing CMOS outputs, edges <= 0.2 ns (10-90 %) into their fan-out.
.subckt clkgen VDD VSS CLK GAPE GAPL GAPM GAPD ORST STB SEQCK CK CKB""")
print("\n".join(L))
print(".ends clkgen")
