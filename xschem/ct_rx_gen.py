#!/usr/bin/env python3
"""Writes ct_rx.sch, the clock receiver with its duty-cycle correction loop, from the size table."""

import argparse
import os

# widths and lengths in um; a key=value argument overrides one for a scratch copy
SIZES = dict(
    p1=5.6, n1=4.0, p1e=12.48, n1e=8.6,
    p2=2.8, n2=2.0, p2e=6.24, n2e=4.3,
    p3=6.0, n3=4.5,
    nt=2.4, pt=3.6, pb=3.2, nb=2.4,
    p4=12.0, n4=6.5, pm=10.5, nm=5.5,
    p5=40.0, n5=20.0, pk=5.0, nk=5.0,
    cc=9.0,
    rf_l=8.0, cf=4.0, sw=4.0, rd_l=15.0, cd=7.0, rp_l=27.0, cp=12.0, nd=1.0, rd2_l=28.0, swi=1.0,
    n6w=8.0, n6l=1.0, rs1_l=5.0, n6t=1.0, n6tl=1.0, p6w=8.0, p6l=0.5,
    ci=7.8, rz_l=10.0,
    n7w=4.0, n7l=0.5, rs2_l=2.0, n7t=2.5, n7tl=0.5, p7w=2.0, p7l=0.5,
    riso_l=5.0, cx=2.0,
    rb_l=100.0, n8=1.0, n8l=1.0,
)

GROUPS = [
    ("termination, coupling, feedback", ["RT", "CC", "RF"]),
    ("enable", ["MPE", "MNE", "MNH"]),
    ("bias inverter", ["MP1E", "MP1", "MN1", "MN1E"]),
    ("second stage", ["MP2E", "MP2", "MN2", "MN2E"]),
    ("third stage", ["MP3", "MN3"]),
    ("split", ["MNT", "MPT", "MPB", "MNB"]),
    ("middle stages", ["MP4A", "MN4A", "MP4B", "MN4B"]),
    ("middle pair", ["MPM1", "MNM1", "MPM2", "MNM2"]),
    ("output drivers", ["MP5A", "MN5A", "MP5B", "MN5B"]),
    ("output pair", ["MPK1", "MNK1", "MPK2", "MNK2"]),
    ("duty filters and equaliser", ["RA", "RB", "CA", "CB", "MNQ", "MPQ"]),
    ("late enable of the duty loop", ["RD", "CD", "RP", "CP", "MPD1", "MND1", "MPD3", "MND3", "MPD2", "MND2",
                                      "RD2", "CD2", "MPD4", "MND4", "MPD5", "MND5"]),
    ("duty pair", ["MN6A", "MN6B", "RS6", "MN6TA", "MN6TB", "MP6A", "MP6B"]),
    ("integrator", ["CI", "RZ", "MNR", "MPR", "MNR2", "MPR2"]),
    ("correction pair", ["MN7A", "MN7B", "RS7", "MN7TA", "MN7TB", "MP7A", "MP7B", "RI", "CX"]),
    ("loop bias", ["RBI", "MN8"]),
]

NOTES = {
    "CC": "9 um keeps RF CC near 1 ns, so the bias node answers the duty loop quickly",
    "MN1": "no length trim: the duty loop holds the duty",
    "MPM1": "p-heavy pair: its p to n ratio sets where ck and ckb cross, and this one aligns them within "
             "0.5 ps at the slow corners",
    "MP5A": "drives up to 120 fF of latch clock gates and 10 fF of wire in 50 ps at ss_hot",
    "RA": "averages ck for the duty loop, about 1.5 ns with the pair's gate",
    "MNQ": "with MPQ equalises the filters until the late enable, when ck rests low and ckb high",
    "RD": "delays the loop's release by a few ns after en rises, until the bias node has settled, so "
          "the start-up transient does not wind up the integrator",
    "RP": "about 16 ns against CP, so at power-up the loop stays reset until the bias node and nb have "
          "settled after a 20 ns ramp. On a settled supply only RD and CD delay the release",
    "MND3": "with MPD3 ands the power-up delay into the late enable, wide so that the gate switches "
            "near half supply at ss_cold",
    "RD2": "releases the integrator about 4 ns after the filters, because opening the equaliser "
           "kicks fa - fb by tens of mV for a few filter time constants",
    "MNR2": "with MPR2 resets the integrator capacitor too, because the pair's current through RZ "
            "would otherwise hold it tens of mV off balance at release",
    "MN6A": "8u/1u pair, about 2 mV offset sigma; a small gate keeps the filter pole fast",
    "RS6": "degeneration between split tails: no headroom lost, and the gain no longer rises by the cold corners' kT/q",
    "MP6A": "wide, short mirror: its gm keeps the proportional path small where the conversion is largest "
            "(ss_cold, 2 GHz clock)",
    "CI": "integrator, about 0.09 pF, sets the crossover (39 MHz at ss_cold with a 2 GHz clock, where the "
          "conversion is largest, for 63 degrees of margin)",
    "RZ": "zero near 2.5 ns against the bias node's lag. With CI it gives the most gain that keeps over "
          "60 degrees at ss_cold with a 2 GHz clock, because the 0.8 GHz clock corners settle on that gain",
    "MNR": "with MPR resets the integrator to the pair's diode node until the late enable",
    "RS7": "degeneration as RS6; the tails also set the correction range of about +-10 uA",
    "RI": "into the bias node, which only moves x - y by I RF, so the bias loop does not fight it",
    "MN8": "small gates on nb (here and in the tails) keep its time constant near 10 ns at power-up",
    "RBI": "about 2 uA; the loop runs while en is low so the reset holds the integrator at balance",
}


def fingers(width_um, per_um=2.5):
    return max(1, round(width_um / per_um))


def devices(s):
    """(name, model, pins, parameters) of every device, pins without the model."""
    out = []

    def mos(name, drain, gate, source, body, kind, width, length=0.13, count=None):
        params = dict(w=f"{width:.4g}u", l=f"{length:.4g}u", ng=str(count or fingers(width)))
        out.append(("M" + name, f"sg13_lv_{kind}mos", [drain, gate, source, body], params))

    def res(name, a, b, model, width, length):
        out.append((name, model, [a, b, "vss"], dict(w=f"{width:.4g}u", l=f"{length:.4g}u")))

    def cap(name, a, b, side):
        out.append((name, "cap_cmim", [a, b], dict(w=f"{side:.4g}u", l=f"{side:.4g}u")))

    # front end
    res("RT", "pad", "vss", "rppd", 10, 1.65)
    cap("CC", "pad", "x", s["cc"])
    res("RF", "y", "x", "rhigh", 0.5, 2.35)
    mos("PE", "enb", "en", "vdd", "vdd", "p", 0.8, count=1)
    mos("NE", "enb", "en", "vss", "vss", "n", 0.5, count=1)
    mos("NH", "y", "enb", "vss", "vss", "n", 0.3, count=1)
    mos("P1E", "yp", "enb", "vdd", "vdd", "p", s["p1e"], count=4)
    mos("P1", "y", "x", "yp", "vdd", "p", s["p1"], count=2)
    mos("N1", "y", "x", "yn", "vss", "n", s["n1"], count=2)
    mos("N1E", "yn", "en", "vss", "vss", "n", s["n1e"], count=2)
    mos("P2E", "zp", "vss", "vdd", "vdd", "p", s["p2e"], count=2)
    mos("P2", "z", "y", "zp", "vdd", "p", s["p2"], count=2)
    mos("N2", "z", "y", "zn", "vss", "n", s["n2"], count=2)
    mos("N2E", "zn", "vdd", "vss", "vss", "n", s["n2e"], count=2)
    mos("P3", "w", "z", "vdd", "vdd", "p", s["p3"])
    mos("N3", "w", "z", "vss", "vss", "n", s["n3"])

    # split into ck and ckb
    mos("NT", "w", "vdd", "a", "vss", "n", s["nt"])
    mos("PT", "w", "vss", "a", "vdd", "p", s["pt"])
    mos("PB", "b", "w", "vdd", "vdd", "p", s["pb"])
    mos("NB", "b", "w", "vss", "vss", "n", s["nb"])
    mos("P4A", "a2", "a", "vdd", "vdd", "p", s["p4"])
    mos("N4A", "a2", "a", "vss", "vss", "n", s["n4"])
    mos("P4B", "b2", "b", "vdd", "vdd", "p", s["p4"])
    mos("N4B", "b2", "b", "vss", "vss", "n", s["n4"])
    mos("PM1", "b2", "a2", "vdd", "vdd", "p", s["pm"])
    mos("NM1", "b2", "a2", "vss", "vss", "n", s["nm"])
    mos("PM2", "a2", "b2", "vdd", "vdd", "p", s["pm"])
    mos("NM2", "a2", "b2", "vss", "vss", "n", s["nm"])
    mos("P5A", "ck", "a2", "vdd", "vdd", "p", s["p5"])
    mos("N5A", "ck", "a2", "vss", "vss", "n", s["n5"])
    mos("P5B", "ckb", "b2", "vdd", "vdd", "p", s["p5"])
    mos("N5B", "ckb", "b2", "vss", "vss", "n", s["n5"])
    mos("PK1", "ckb", "ck", "vdd", "vdd", "p", s["pk"])
    mos("NK1", "ckb", "ck", "vss", "vss", "n", s["nk"])
    mos("PK2", "ck", "ckb", "vdd", "vdd", "p", s["pk"])
    mos("NK2", "ck", "ckb", "vss", "vss", "n", s["nk"])

    # duty filters, equaliser and late enable
    res("RA", "ck", "fa", "rhigh", 0.5, s["rf_l"])
    res("RB", "ckb", "fb", "rhigh", 0.5, s["rf_l"])
    cap("CA", "fa", "vss", s["cf"])
    cap("CB", "fb", "vss", s["cf"])
    mos("NQ", "fa", "endb", "fb", "vss", "n", s["sw"], count=1)
    mos("PQ", "fa", "end", "fb", "vdd", "p", s["sw"], count=1)
    res("RD", "en", "edl", "rhigh", 0.5, s["rd_l"])
    cap("CD", "edl", "vss", s["cd"])
    res("RP", "vdd", "pu", "rhigh", 0.5, s["rp_l"])
    cap("CP", "pu", "vss", s["cp"])
    mos("PD1", "endb", "edl", "vdd", "vdd", "p", 0.5, count=1)
    mos("PD3", "endb", "pu", "vdd", "vdd", "p", 0.5, count=1)
    mos("ND1", "endb", "edl", "ens", "vss", "n", s["nd"], count=1)
    mos("ND3", "ens", "pu", "vss", "vss", "n", s["nd"], count=1)
    mos("PD2", "end", "endb", "vdd", "vdd", "p", 0.5, count=1)
    mos("ND2", "end", "endb", "vss", "vss", "n", 0.3, count=1)
    res("RD2", "end", "eil", "rhigh", 0.5, s["rd2_l"])
    cap("CD2", "eil", "vss", s["cd"])
    mos("PD4", "eib", "eil", "vdd", "vdd", "p", 0.5, count=1)
    mos("ND4", "eib", "eil", "vss", "vss", "n", 0.3, count=1)
    mos("PD5", "ei", "eib", "vdd", "vdd", "p", 1.0, count=1)
    mos("ND5", "ei", "eib", "vss", "vss", "n", 0.6, count=1)

    # duty pair and integrator
    mos("N6A", "d1", "fa", "s6a", "vss", "n", s["n6w"], s["n6l"], count=4)
    mos("N6B", "c", "fb", "s6b", "vss", "n", s["n6w"], s["n6l"], count=4)
    res("RS6", "s6a", "s6b", "rhigh", 0.5, s["rs1_l"])
    mos("N6TA", "s6a", "nb", "vss", "vss", "n", s["n6t"], s["n6tl"], count=1)
    mos("N6TB", "s6b", "nb", "vss", "vss", "n", s["n6t"], s["n6tl"], count=1)
    mos("P6A", "d1", "d1", "vdd", "vdd", "p", s["p6w"], s["p6l"], count=1)
    mos("P6B", "c", "d1", "vdd", "vdd", "p", s["p6w"], s["p6l"], count=1)
    cap("CI", "ci", "vss", s["ci"])
    res("RZ", "c", "ci", "rhigh", 0.5, s["rz_l"])
    mos("NR", "c", "eib", "d1", "vss", "n", s["sw"], count=1)
    mos("PR", "c", "ei", "d1", "vdd", "p", s["sw"], count=1)
    mos("NR2", "ci", "eib", "d1", "vss", "n", s["swi"], count=1)
    mos("PR2", "ci", "ei", "d1", "vdd", "p", s["swi"], count=1)

    # correction pair into the bias node
    mos("N7A", "d2", "c", "s7a", "vss", "n", s["n7w"], s["n7l"], count=1)
    mos("N7B", "xc", "d1", "s7b", "vss", "n", s["n7w"], s["n7l"], count=1)
    res("RS7", "s7a", "s7b", "rhigh", 0.5, s["rs2_l"])
    mos("N7TA", "s7a", "nb", "vss", "vss", "n", s["n7t"] / 2, s["n7tl"], count=1)
    mos("N7TB", "s7b", "nb", "vss", "vss", "n", s["n7t"] / 2, s["n7tl"], count=1)
    mos("P7A", "d2", "d2", "vdd", "vdd", "p", s["p7w"], s["p7l"], count=1)
    mos("P7B", "xc", "d2", "vdd", "vdd", "p", s["p7w"], s["p7l"], count=1)
    res("RI", "xc", "x", "rhigh", 0.5, s["riso_l"])
    cap("CX", "xc", "vss", s["cx"])

    # loop bias
    res("RBI", "vdd", "nb", "rhigh", 0.5, s["rb_l"])
    mos("N8", "nb", "nb", "vss", "vss", "n", s["n8"], s["n8l"], count=1)
    return out


def build(sizes=SIZES):
    devs = {name: (model, pins, params) for name, model, pins, params in devices(sizes)}
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    count = [0]

    def label(x, y, net):
        count[0] += 1
        out.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{count[0]} lab={net}}}")

    out.append("T {Generated by xschem/ct_rx_gen.py from its size table, not drawn by hand} 0 -700 0 0 0.4 0.4 {}")
    ports = [("pad", "ipin"), ("en", "ipin"), ("ck", "opin"), ("ckb", "opin"), ("vdd", "iopin"), ("vss", "iopin")]
    for index, (port, kind) in enumerate(ports):
        out.append(f"C {{{kind}.sym}} -200 {-300 + 40 * index} 0 0 {{name=p{index + 1} lab={port}}}")

    placed = set()
    for column, (title, names) in enumerate(GROUPS):
        gx, gy = (column % 10) * 400, (column // 10) * 1400
        out.append(f"T {{{title}}} {gx} {gy - 560} 0 0 0.3 0.3 {{}}")
        for row, name in enumerate(names):
            placed.add(name)
            model, pins, p = devs[name]
            x, y = gx, gy - 460 + 120 * row
            if model.startswith("sg13_lv_"):
                drain, gate, source, body = pins
                attrs = f"name={name} l={p['l']} w={p['w']} ng={p['ng']} m=1 model={model} spiceprefix=X"
                out.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{{attrs}}}")
                top, bottom = (drain, source) if model.endswith("nmos") else (source, drain)
                label(x + 20, y - 30, top)
                label(x - 20, y, gate)
                label(x + 20, y + 30, bottom)
                label(x + 20, y, body)
            elif model == "cap_cmim":
                attrs = f"name={name} model=cap_cmim w={p['w']} l={p['l']} m=1 spiceprefix=X"
                out.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{{attrs}}}")
                label(x, y - 30, pins[0])
                label(x, y + 30, pins[1])
            else:
                attrs = f"name={name} w={p['w']} l={p['l']} model={model} body={pins[2]} spiceprefix=X b=0 m=1"
                out.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{{attrs}}}")
                label(x, y - 30, pins[0])
                label(x, y + 30, pins[1])
            if name in NOTES:
                out.append(f"T {{{NOTES[name]}}} {x + 40} {y - 20} 0 0 0.2 0.2 {{}}")
    missing = set(devs) - placed
    if missing:
        raise SystemExit(f"ct_rx_gen: devices in no group: {sorted(missing)}")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "ct_rx.sch"))
    parser.add_argument("sizes", nargs="*", metavar="KEY=VALUE")
    args = parser.parse_args()
    sizes = dict(SIZES)
    for item in args.sizes:
        key, _, value = item.partition("=")
        if key not in sizes:
            raise SystemExit(f"ct_rx_gen: no size named {key!r}")
        sizes[key] = float(value)
    with open(args.out, "w") as handle:
        handle.write(build(sizes))


if __name__ == "__main__":
    main()
