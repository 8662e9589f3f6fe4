#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# iqbuf_candidates.py   switched-capacitor trim candidates for kfc_iqbuf
# ------------------------------------------------------------------------------

import argparse
import sys

N = "nmos_lvt l=20n"
P = "pmos_lvt l=20n"
BUFFER_PORTS = ("vdd vss ph0 ph2 ti0 ti1 ti2 ti3 ti4 ti5 tq0 tq1 tq2 tq3 tq4 tq5 "
                "clk_i clk_q")


def wire(net):
    return f"CW{net.upper():10s} {net:8s} vss  {{0.15f*wire*cspread}}"


# ------------------------------------------------------------------------------
# Shared stages
# ------------------------------------------------------------------------------

def input_and_skew_stage(lines, drive, resistor_k, helper):
    lines += [
        f"NMIN      first  in     vss  vss  {N} nfin=2",
        f"NPIN      first  in     vdd  vdd  {P} nfin=2",
        f"NMSKEW    lower  first  vss  vss  {N} nfin={drive}",
        f"NPSKEW    upper  first  vdd  vdd  {P} nfin={drive}",
        f"RNSKEW    lower  skew   {{{resistor_k}k*rspread}}",
        f"RPSKEW    upper  skew   {{{resistor_k}k*rspread}}",
        "* The helpers finish each edge of the skew node once the output has",
        "* switched, so the trim capacitors never hold back its settling.",
        f"NMHELP    skew   first  helpn  vss  {N} nfin={helper}",
        f"NMHELPEN  helpn  out    vss    vss  {N} nfin={helper}",
        f"NPHELP    skew   first  helpp  vdd  {P} nfin={helper}",
        f"NPHELPEN  helpp  out    vdd    vdd  {P} nfin={helper}",
        "* 10 MOhm ties keep the stacked nodes defined when both devices are off,",
        "* without which the operating point failed at the fast corner.",
        "RHELPN    helpn  vss    {10meg*rspread}",
        "RHELPP    helpp  vdd    {10meg*rspread}",
    ]
    return ["first", "lower", "upper", "skew", "helpn", "helpp"]


def output_stages(lines):
    lines += [
        f"NMOUT     out    skew   vss  vss  {N} nfin=8",
        f"NPOUT     out    skew   vdd  vdd  {P} nfin=8",
        f"NMPAD     pad    out    vss  vss  {N} nfin=16",
        f"NPPAD     pad    out    vdd  vdd  {P} nfin=16",
    ]
    return ["out", "pad"]


def trim_cell(lines, kind, index, gate, weight, mos_fins, leak_meg):
    """One binary weight: a switch from the skew node to a MOS capacitor.

    An NMOS switch passes the low part of the swing, so its capacitor loads the
    rise of the skew node; a PMOS switch loads the fall. The wire load of the
    cell's net is scaled with the weight to keep the weights binary.
    """
    net = f"{kind}{index}"
    if kind == "rise":
        lines.append(f"NMRISE{index}   skew   {gate:6s} {net:6s} vss  {N} nfin={weight}")
        lines.append(f"NPCRISE{index}  vdd    {net:6s} vdd    vdd  {P} nfin={mos_fins * weight}")
        lines.append(f"RRISE{index}    {net:6s} vss    {{{leak_meg / weight:g}meg*rspread}}")
    else:
        lines.append(f"NPFALL{index}   skew   {gate:6s} {net:6s} vdd  {P} nfin={weight}")
        lines.append(f"NMCFALL{index}  vss    {net:6s} vss    vss  {N} nfin={mos_fins * weight}")
        lines.append(f"RFALL{index}    {net:6s} vdd    {{{leak_meg / weight:g}meg*rspread}}")
    if weight > 1:
        lines.append(f"C{kind.upper()}{index}     {net:6s} vss    "
                     f"{{{weight - 1}*0.15f*wire*cspread}}")
    return [net]


# ------------------------------------------------------------------------------
# Candidates
# ------------------------------------------------------------------------------

def offset_binary(drive=6, resistor_k=2, helper=16, mos_fins=1, leak_meg=40):
    """Code c engages c rise units and 63 - c fall units, straight from the ports."""
    lines = [".subckt kfc_iqbuf_chain vdd vss in t0 t1 t2 t3 t4 t5 out"]
    nets = input_and_skew_stage(lines, drive, resistor_k, helper)
    for index in range(6):
        nets += trim_cell(lines, "rise", index, f"t{index}", 2 ** index, mos_fins, leak_meg)
    for index in range(6):
        nets += trim_cell(lines, "fall", index, f"t{index}", 2 ** index, mos_fins, leak_meg)
    nets += output_stages(lines)
    lines += [wire(net) for net in nets]
    lines += [".ends kfc_iqbuf_chain", "", f".subckt kfc_iqbuf {BUFFER_PORTS}"]
    for chain, source, output in (("i", "ph0", "clk_i"), ("q", "ph2", "clk_q")):
        trims = " ".join(f"t{chain}{index}" for index in range(6))
        lines.append(f"X{chain.upper()}  vdd vss {source} {trims} {output} kfc_iqbuf_chain")
    lines.append(".ends kfc_iqbuf")
    return "\n".join(lines) + "\n"


def one_sided(drive=6, resistor_k=3, helper=16, mos_fins=4, leak_meg=40):
    """Codes above 32 engage rise units and codes below it fall units, through a decoder."""
    rises = " ".join(f"r{index}" for index in range(5))
    falls = " ".join(f"f{index}" for index in range(6))
    lines = [f".subckt kfc_iqbuf_chain vdd vss in {rises} {falls} out"]
    nets = input_and_skew_stage(lines, drive, resistor_k, helper)
    for index in range(5):
        nets += trim_cell(lines, "rise", index, f"r{index}", 2 ** index, mos_fins, leak_meg)
    for index in range(5):
        nets += trim_cell(lines, "fall", index, f"f{index}", 2 ** index, mos_fins, leak_meg)
    nets += trim_cell(lines, "fall", 5, "f5", 1, mos_fins, leak_meg)
    nets += output_stages(lines)
    lines += [wire(net) for net in nets]
    lines += [".ends kfc_iqbuf_chain", "", f".subckt kfc_iqbuf {BUFFER_PORTS}"]

    # decoders: r = t5 and t, f = t5 or t
    for chain, source, output in (("i", "ph0", "clk_i"), ("q", "ph2", "clk_q")):
        name = chain.upper()
        for index in range(5):
            fins = max(1, 2 ** index // 4)
            top, bit = f"t{chain}5", f"t{chain}{index}"
            nand, nor = f"nand{chain}{index}", f"nor{chain}{index}"
            lines += [
                f"NPNAND{name}{index}A {nand} {top} vdd vdd {P} nfin=1",
                f"NPNAND{name}{index}B {nand} {bit} vdd vdd {P} nfin=1",
                f"NMNAND{name}{index}A {nand} {top} nandm{chain}{index} vss {N} nfin=1",
                f"NMNAND{name}{index}B nandm{chain}{index} {bit} vss vss {N} nfin=1",
                f"RNAND{name}{index} nandm{chain}{index} vss {{10meg*rspread}}",
                f"NMR{name}{index} r{chain}{index} {nand} vss vss {N} nfin={fins}",
                f"NPR{name}{index} r{chain}{index} {nand} vdd vdd {P} nfin={fins}",
                f"NMNOR{name}{index}A {nor} {top} vss vss {N} nfin=1",
                f"NMNOR{name}{index}B {nor} {bit} vss vss {N} nfin=1",
                f"NPNOR{name}{index}A norm{chain}{index} {top} vdd vdd {P} nfin=1",
                f"NPNOR{name}{index}B {nor} {bit} norm{chain}{index} vdd {P} nfin=1",
                f"RNOR{name}{index} norm{chain}{index} vdd {{10meg*rspread}}",
                f"NMF{name}{index} f{chain}{index} {nor} vss vss {N} nfin={fins}",
                f"NPF{name}{index} f{chain}{index} {nor} vdd vdd {P} nfin={fins}",
            ]
        rises = " ".join(f"r{chain}{index}" for index in range(5))
        falls = " ".join(f"f{chain}{index}" for index in range(5))
        lines.append(f"X{name}  vdd vss {source} {rises} {falls} t{chain}5 {output} "
                     f"kfc_iqbuf_chain")
    lines.append(".ends kfc_iqbuf")
    return "\n".join(lines) + "\n"


CANDIDATES = {"offset-binary": offset_binary, "one-sided": one_sided}


def main(argv=None):
    parser = argparse.ArgumentParser(description="kfc_iqbuf trim candidate netlists")
    parser.add_argument("candidate", choices=sorted(CANDIDATES))
    args = parser.parse_args(argv)
    sys.stdout.write(f"* generated by benches/iqbuf_candidates.py {args.candidate}\n")
    sys.stdout.write(CANDIDATES[args.candidate]())
    return 0


if __name__ == "__main__":
    sys.exit(main())
