#!/usr/bin/env python3
"""Writes design/prescaler.sch and design/counters.sch from the device lists below.

The schematics are generated: edit the lists here and rerun the script, never the .sch files.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = 8
PITCH_X = 220
PITCH_Y = 200


class Sheet:
    def __init__(self, pins):
        self.pins = pins
        self.items = []

    def nmos(self, name, d, g, s, w, l="0.13u", ng=1, m=1, note=None, b="vss"):
        self.items.append(("sg13_lv_nmos", name, dict(d=d, g=g, s=s, b=b), dict(w=w, l=l, ng=ng, m=m), note))

    def pmos(self, name, d, g, s, w, l="0.13u", ng=1, m=1, note=None, b="vdd"):
        self.items.append(("sg13_lv_pmos", name, dict(d=d, g=g, s=s, b=b), dict(w=w, l=l, ng=ng, m=m), note))

    def resistor(self, model, name, top, bottom, w, l, note=None):
        self.items.append((model, name, dict(top=top, bottom=bottom), dict(w=w, l=l), note))

    def mim(self, name, top, bottom, w, l, note=None):
        self.items.append(("cap_cmim", name, dict(top=top, bottom=bottom), dict(w=w, l=l), note))

    def wire(self, name, node, farads, note=None):
        self.items.append(("cap_cpara", name, dict(top=node, bottom="vss"), dict(C=farads), note))

    def text(self):
        lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        for index, (kind, label) in enumerate(self.pins, 1):
            lines.append(f"C {{{kind}.sym}} -800 {-400 + 40 * (index - 1)} 0 0 {{name=p{index} lab={label}}}")
        labels = 0

        def label(x, y, net):
            nonlocal labels
            labels += 1
            lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{labels} lab={net}}}")

        for index, (kind, name, nets, values, note) in enumerate(self.items):
            x = (index % COLUMNS) * PITCH_X
            y = 400 + (index // COLUMNS) * PITCH_Y
            if kind in ("sg13_lv_nmos", "sg13_lv_pmos"):
                attributes = (f"name={name} l={values['l']} w={values['w']} ng={values['ng']} m={values['m']} "
                              f"model={kind} spiceprefix=X")
                lines.append(f"C {{sg13g2_pr/{kind}.sym}} {x} {y} 0 0 {{{attributes}}}")
                top, bottom = ("d", "s") if kind == "sg13_lv_nmos" else ("s", "d")
                label(x + 20, y - 30, nets[top])
                label(x + 20, y + 30, nets[bottom])
                label(x - 20, y, nets["g"])
                label(x + 20, y, nets["b"])
            elif kind in ("rppd", "rhigh"):
                attributes = f"name={name} w={values['w']} l={values['l']} model={kind} body=vss spiceprefix=X b=0 m=1"
                lines.append(f"C {{sg13g2_pr/{kind}.sym}} {x} {y} 0 0 {{{attributes}}}")
                label(x, y - 30, nets["top"])
                label(x, y + 30, nets["bottom"])
            elif kind == "cap_cmim":
                attributes = f"name={name} model=cap_cmim w={values['w']} l={values['l']} m=1 spiceprefix=X"
                lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{{attributes}}}")
                label(x, y - 30, nets["top"])
                label(x, y + 30, nets["bottom"])
            else:
                attributes = f"name={name} model=cparasitic C={values['C']} spiceprefix=X"
                lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{{attributes}}}")
                label(x, y - 30, nets["top"])
                label(x, y + 30, nets["bottom"])
            if note:
                lines.append(f"T {{{note}}} {x + 40} {y - 10} 0 0 0.2 0.2 {{}}")
        return "\n".join(lines) + "\n"


def fingers(width):
    """Fingers of at most about 3 um."""
    return max(1, round(float(width.rstrip("u")) / 3))


def latch(sheet, name, ck_track, ck_hold, track, out, load, tail, sizes, notes=None, skew=None):
    """CML latch on its own tail: track holds the (gate, drain) pairs of the data stage."""
    notes = notes or {}
    data, hold, switch = sizes
    outp, outn = out
    for index, (gate, drain, *scale) in enumerate(track):
        width = f"{float(data.rstrip('u')) * (scale[0] if scale else 1):g}u"
        sheet.nmos(f"MD{name}{index}", drain, gate, f"s{name}", width, ng=fingers(width),
                   note=notes.get("data") if index == 0 else None)
    sheet.nmos(f"MH{name}p", outp, outn, f"h{name}", hold, ng=fingers(hold), note=notes.get("hold"))
    sheet.nmos(f"MH{name}n", outn, outp, f"h{name}", hold, ng=fingers(hold))
    sheet.nmos(f"MK{name}t", f"s{name}", ck_track, f"t{name}", switch, ng=fingers(switch), note=notes.get("switch"))
    sheet.nmos(f"MK{name}h", f"h{name}", ck_hold, f"t{name}", switch, ng=fingers(switch))
    sheet.nmos(f"MT{name}", f"t{name}", "ibias", "vss", tail, l="0.5u", ng=4, note=notes.get("tail"))
    sheet.resistor("rppd", f"RL{name}p", "vdd", outp, "1u", load, note=notes.get("load"))
    sheet.resistor("rppd", f"RL{name}n", "vdd", outn, "1u", skew or load, note=notes.get("skew"))
    sheet.wire(f"CW{name}p", outp, "3f", note=notes.get("wire"))
    sheet.wire(f"CW{name}n", outn, "3f")


def inverter(sheet, name, out, inp, wp, wn, note=None):
    sheet.pmos(f"MP{name}", out, inp, "vdd", wp, ng=fingers(wp), note=note)
    sheet.nmos(f"MN{name}", out, inp, "vss", wn, ng=fingers(wn))


P = {
    "core_tail": "60u", "core_load": "2.0u", "slave_load": "2.0u", "core_sizes": ("10u", "10u", "20u"),
    "div_tail": "40u", "div_load": "3u", "div_sizes": ("10u", "10u", "12u"),
    "buffer_pair": "6u", "buffer_tail": "20u", "buffer_load": "9u",
    "gate_tail": "20u", "gate_load": "8u", "conv_tail": "32u", "conv_inv": ("6u", "3u"), "conv_fb": "10u",
    "rep_switch": "1.6u", "rep_res": "8u", "rep_top": "8u",
}


def prescaler():
    sheet = Sheet([("ipin", "inp"), ("ipin", "inn"), ("ipin", "mc"), ("opin", "out"), ("ipin", "rstb"),
                   ("iopin", "ibias"), ("iopin", "vdd"), ("iopin", "vss")])

    # bias
    sheet.nmos("MB", "ibias", "ibias", "vss", "4u", l="0.5u", note="50 uA input diode, every tail a multiple at 0.5 um")
    sheet.mim("CB", "ibias", "vss", "10u", "10u", note="bias decoupling")
    sheet.nmos("MRN", "rp", "ibias", "vss", "4u", l="0.5u", note="50 uA into the clock bias replica")
    sheet.pmos("MRP1", "rp", "rp", "vdd", "4u", l="0.5u")
    sheet.pmos("MRP2", "vck", "rp", "vdd", "4u", l="0.5u")
    sheet.resistor("rppd", "RRK", "vck", "vcg", "1u", P["rep_top"],
                   note="the core's clock bias sits about 0.12 V above that of the divide-by-two")
    sheet.nmos("MRC", "vcg", "vcg", "vrt", P["rep_switch"], l="0.13u",
               note="replica clock switch at the density of a balanced switch")
    sheet.resistor("rppd", "RRT", "vrt", "vss", "1u", P["rep_res"],
                   note="tail node of the replica, about 0.25 V, so the tails keep 0.1 V over vdsat")
    sheet.mim("CCK", "vck", "vss", "10u", "10u", note="clock bias decoupling")

    # input coupling
    sheet.mim("CIP", "inp", "ckp", "14u", "14u", note="input coupling, about 5 times the clock gate load")
    sheet.mim("CIN", "inn", "ckn", "14u", "14u")
    sheet.resistor("rhigh", "RIP", "ckp", "vck", "0.5u", "4u", note="11 k, corner well below the input")
    sheet.resistor("rhigh", "RIN", "ckn", "vck", "0.5u", "4u")
    sheet.wire("CWKp", "ckp", "8f", note="clock wire, 60 um est.")
    sheet.wire("CWKn", "ckn", "8f")

    # 2/3 core
    core = dict(load=P["core_load"], tail=P["core_tail"], sizes=P["core_sizes"])
    latch(sheet, "1", "ckn", "ckp", [("q1p", "a1p"), ("q2p", "a1p", 2), ("q1n", "a1n")], ("a1p", "a1n"), **core,
          notes={"data": "a1 = nor(q1, q2): q2 is high only while q1 is low, so its device is twice as wide to win",
                 "hold": "regeneration",
                 "switch": "headroom at ss and 1.14 V: outputs 0.69 to 1.14 V, pair source 0.23 to 0.5 V, tail node "
                           "0.16 to 0.20 V at 105 C and 0.13 to 0.17 V at -40 C with the clock bias at 0.85 and 0.90 V",
                 "tail": "750 uA", "load": "0.45 V swing at 750 uA, since 0.3 V leaves the pairs too little gain at slow",
                 "wire": "wire, 30 um est."})
    slave = dict(core, load=P["slave_load"])
    latch(sheet, "2", "ckp", "ckn", [("a1p", "q1n"), ("a1n", "q1p")], ("q1p", "q1n"), **slave,
          notes={"data": "slave of the first flip-flop"})
    latch(sheet, "3", "ckn", "ckp", [("q1p", "a2n"), ("q1n", "a2p")], ("a2p", "a2n"), **core,
          notes={"data": "master of the second flip-flop"})
    latch(sheet, "4", "ckp", "ckn", [("a2n", "q2p"), ("mn", "q2p", 2), ("a2p", "q2n")], ("q2p", "q2n"), **slave,
          notes={"data": "q2 = a2 m, taken in the slave so that m has half a period more to settle"})
    sheet.wire("CWQp", "q1p", "4f", note="q1 also reaches the divide-by-two, 40 um est.")
    sheet.wire("CWQn", "q1n", "4f")

    # divide-by-two clocked by q1, toggling on its falling edge
    sheet.nmos("MEB0", "ebn", "q1p", "te", P["buffer_pair"], ng=fingers(P["buffer_pair"]),
               note="buffer lifts q1 to a 0.6 V clock and keeps the divide-by-two off the core's outputs")
    sheet.nmos("MEB1", "ebp", "q1n", "te", P["buffer_pair"], ng=fingers(P["buffer_pair"]))
    sheet.nmos("MTE", "te", "ibias", "vss", P["buffer_tail"], l="0.5u", ng=2, note="250 uA")
    sheet.resistor("rppd", "RLEp", "vdd", "ebp", "1u", P["buffer_load"], note="0.6 V swing at 250 uA")
    sheet.resistor("rppd", "RLEn", "vdd", "ebn", "1u", P["buffer_load"])
    sheet.mim("CDP", "ebp", "dkp", "12u", "12u", note="ac coupling onto the clock bias, four times the gate load")
    sheet.mim("CDN", "ebn", "dkn", "12u", "12u")
    sheet.resistor("rhigh", "RDP", "dkp", "vcg", "0.5u", "8u", note="22 k")
    sheet.resistor("rhigh", "RDN", "dkn", "vcg", "0.5u", "8u")
    half = dict(load=P["div_load"], tail=P["div_tail"], sizes=P["div_sizes"])
    latch(sheet, "5", "dkp", "dkn", [("qdp", "bp"), ("qdn", "bn")], ("bp", "bn"), **half,
          notes={"data": "master takes not qd", "tail": "500 uA at half the core rate",
                 "load": "0.45 V swing at 500 uA",
                 "skew": "2 % long, so that the divider leaves its balanced operating point"},
          skew=f"{float(P['div_load'].rstrip('u')) * 1.02:.3g}u")
    latch(sheet, "6", "dkn", "dkp", [("bp", "qdn"), ("bn", "qdp")], ("qdp", "qdn"), **half,
          notes={"data": "slave, so qd moves just after the edge that samples m"})

    # swallow gate m = mc and not qd
    sheet.pmos("MPG1", "mcb", "mc", "vdd", "2u", note="rstb low holds the swallow switch off")
    sheet.pmos("MPG2", "mcb", "rstb", "vdd", "2u")
    sheet.nmos("MNG1", "mcb", "mc", "gn", "2u")
    sheet.nmos("MNG2", "gn", "rstb", "vss", "2u")
    sheet.nmos("MDG0", "mp", "qdp", "sg", "6u", ng=2, note="m follows not qd while mc is high")
    sheet.nmos("MDG1", "mn", "qdn", "sg", "6u", ng=2)
    sheet.nmos("MKG0", "sg", "mc", "tg", "6u", ng=2, note="cmos switches steer the tail, mc straight from the counters")
    sheet.nmos("MKG1", "mp", "mcb", "tg", "6u", ng=2)
    sheet.nmos("MTG", "tg", "ibias", "vss", P["gate_tail"], l="0.5u", ng=2,
               note="250 uA, so m settles within 40 ps on the wide swallow device")
    sheet.resistor("rppd", "RLGp", "vdd", "mp", "1u", P["gate_load"], note="0.6 V swing at 250 uA, so the off swallow device is well off")
    sheet.resistor("rppd", "RLGn", "vdd", "mn", "1u", P["gate_load"])
    sheet.wire("CWGp", "mp", "3f", note="wire, 30 um est.")
    sheet.wire("CWGn", "mn", "3f")

    # converter to cmos
    sheet.nmos("MCV0", "cvd", "bp", "tc", "6u", ng=2,
               note="dc-coupled pair on the divide-by-two's master, which leads qd by one input period and so "
                    "shortens the mc loop by as much")
    sheet.nmos("MCV1", "cvo", "bn", "tc", "6u", ng=2)
    sheet.nmos("MTC", "tc", "ibias", "vss", P["conv_tail"], l="0.5u", ng=2, note="400 uA, so the mirror slews 0.5 V in about 40 ps")
    sheet.pmos("MCV2", "cvd", "cvd", "vdd", "6u", ng=2, note="mirror turns the pair single-ended")
    sheet.pmos("MCV3", "cvo", "cvd", "vdd", "6u", ng=2)
    inverter(sheet, "C1", "cy1", "cvo", P["conv_inv"][0], P["conv_inv"][1], note="inverter held at its threshold by RFB")
    sheet.resistor("rhigh", "RFB", "cy1", "cvo", "0.5u", P["conv_fb"], note="about 25 k, far above the mirror's output resistance")
    inverter(sheet, "C3", "out", "cy1", "16u", "8u", note="drives the counters' clock wire")
    sheet.wire("CWO", "out", "5f", note="wire to the counters, 40 um est.")
    return sheet


def tspc(sheet, stage, q, pull_up, pull_down, notes=None):
    """Positive-edge TSPC stage: q takes the complement of the pull-down function at the clock's rise.

    pull_up lists pmos (drain, gate, source) from vdd to u{stage}, pull_down lists nmos from x{stage} to vss.
    """
    notes = notes or {}
    for index, (drain, gate, source, width) in enumerate(pull_up):
        sheet.pmos(f"MP{stage}i{index}", drain, gate, source, width, note=notes.get("input") if index == 0 else None)
    sheet.pmos(f"MP{stage}c", f"x{stage}", "clk", f"u{stage}", "1.5u")
    for index, (drain, gate, source, width) in enumerate(pull_down):
        sheet.nmos(f"MN{stage}i{index}", drain, gate, source, width)
    sheet.pmos(f"MP{stage}y", f"y{stage}", "clk", "vdd", "1u")
    sheet.nmos(f"MN{stage}x", f"y{stage}", f"x{stage}", f"m{stage}", "3u",
               note=notes.get("evaluate", "evaluate devices wide and output pull-down narrow, so q does not dip "
                                         "while it stays high"))
    sheet.nmos(f"MN{stage}c", f"m{stage}", "clk", "vss", "3u")
    sheet.pmos(f"MP{stage}q", q, f"y{stage}", "vdd", "1.5u")
    sheet.nmos(f"MN{stage}q", q, "clk", f"k{stage}", "1u")
    sheet.nmos(f"MN{stage}k", f"k{stage}", f"y{stage}", "vss", "1u")


def counters():
    sheet = Sheet([("ipin", "clk"), ("ipin", "nsel"), ("opin", "mc"), ("opin", "fb"), ("ipin", "rstb"),
                   ("iopin", "vdd"), ("iopin", "vss")])

    # stage 1: q1 = nor(q4b, q3 (nselb + q2))
    tspc(sheet, 1, "q1",
         [("u1a", "q4b", "vdd", "3u"), ("u1", "q3", "u1a", "3u"), ("u1b", "nselb", "u1a", "3u"),
          ("u1", "q2", "u1b", "3u")],
         [("x1", "q4b", "vss", "1u"), ("x1", "q3", "n1", "1u"), ("n1", "nselb", "vss", "1u"),
          ("n1", "q2", "vss", "1u")],
         notes={"input": "q1 = nor(q4b, q3 (nselb + q2)) closes the ring at 7 (nsel low) or 8 states, and the "
                         "q2 term returns every other state within five clocks"})

    # stages 2 to 4 invert
    for stage in (2, 3, 4):
        tspc(sheet, stage, f"q{stage}", [(f"u{stage}", f"q{stage - 1}", "vdd", "1.5u")],
             [(f"x{stage}", f"q{stage - 1}", "vss", "0.5u")],
             notes={"input": "tspc stage at minimum length for speed"} if stage == 2 else None)

    # ring closure and reset
    sheet.pmos("MPR1", "q4b", "q4", "vdd", "2u", note="rstb low holds q4b high, so the ring fills with q1 low")
    sheet.pmos("MPR2", "q4b", "rstb", "vdd", "2u")
    sheet.nmos("MNR1", "q4b", "q4", "r1", "2u")
    sheet.nmos("MNR2", "r1", "rstb", "vss", "2u")
    inverter(sheet, "S", "nselb", "nsel", "1u", "0.5u")

    # swallow request, static and low in reset
    sheet.pmos("MPE1", "enb", "nselb", "vdd", "1u", note="swallows enabled at N = 31 out of reset")
    sheet.pmos("MPE2", "enb", "rstb", "vdd", "1u")
    sheet.nmos("MNE1", "enb", "nselb", "e1", "1u")
    sheet.nmos("MNE2", "e1", "rstb", "vss", "1u")
    sheet.pmos("MPM1", "w1", "q2", "vdd", "8u", note="mc = nor(q2, enb): three swallows in seven counts at N = 31, "
                                                     "one gate after the ring to keep the mc loop short")
    sheet.pmos("MPM2", "mc", "enb", "w1", "8u")
    sheet.nmos("MNM1", "mc", "q2", "vss", "3u")
    sheet.nmos("MNM2", "mc", "enb", "vss", "3u")

    # feedback output, low in reset
    inverter(sheet, "R", "rst", "rstb", "1u", "0.5u")
    sheet.pmos("MPO1", "f1", "q4", "vdd", "2u", note="fb = nor(q4, rst): q4 is high in the flushed ring, so "
                                                    "fb stays low through the release of rstb")
    sheet.pmos("MPO2", "fbn", "rst", "f1", "2u")
    sheet.nmos("MNO1", "fbn", "q4", "vss", "1u")
    sheet.nmos("MNO2", "fbn", "rst", "vss", "1u")
    inverter(sheet, "B", "fbb", "fbn", "2u", "1u")
    inverter(sheet, "F", "fb", "fbb", "4u", "2u", note="drives the pfd and the divide-by-four")

    sheet.wire("CWK", "clk", "8f", note="clock wire, 80 um est.")
    sheet.wire("CWM", "mc", "4f", note="wire to the prescaler, 40 um est.")
    sheet.wire("CWF", "fb", "4f", note="wire to the pfd, 40 um est.")
    return sheet


CELLS = {"prescaler": prescaler, "counters": counters}


def main():
    names = sys.argv[1:] or list(CELLS)
    for name in names:
        (ROOT / "design" / f"{name}.sch").write_text(CELLS[name]().text())


if __name__ == "__main__":
    main()
