#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# iqbuf_candidates.py   duty trim candidates for kfc_iqbuf
# ------------------------------------------------------------------------------

import argparse
import ast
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


def ladder_side(lines, side, end, unit_k, base_k, switch_fins, small_at_node):
    """Series ladder from the skew device to the skew node, one switch across each weight.

    A pull-down switch is an NMOS gated by its bit and a pull-up switch a PMOS
    gated by its bit, so a 1 shorts a pull-down weight and opens a pull-up one.
    """
    kind, device, model, rail = (("n", "NM", N, "vss") if side == "down"
                                 else ("p", "NP", P, "vdd"))
    order = list(range(6)) if small_at_node else list(range(5, -1, -1))
    nets = []
    lines.append(f"R{kind.upper()}BASE    skew   lad{kind}b  {{{base_k:g}k*rspread}}")
    previous = f"lad{kind}b"
    nets.append(previous)
    for position, index in enumerate(order):
        following = end if position == 5 else f"lad{kind}{index}"
        lines.append(f"R{kind.upper()}LAD{index}   {previous:6s} {following:6s} "
                     f"{{{unit_k * 2 ** index:g}k*rspread}}")
        lines.append(f"{device}SW{index}   {previous:6s} t{index}     {following:6s} {rail}  "
                     f"{model} nfin={switch_fins[index]}")
        if following != end:
            nets.append(following)
        previous = following
    return nets


def series_ladder(drive=12, unit_k=0.25, base_k=1.0, fins=(32, 16, 8, 4, 2, 1),
                  small_at_node=False):
    """R pull-down = R0 + (63 - c) Ru and R pull-up = R0 + c Ru, straight from the ports."""
    lines = [".subckt kfc_iqbuf_chain vdd vss in t0 t1 t2 t3 t4 t5 out",
             f"NMIN      first  in     vss  vss  {N} nfin=2",
             f"NPIN      first  in     vdd  vdd  {P} nfin=2",
             f"NMSKEW    lower  first  vss  vss  {N} nfin={drive}",
             f"NPSKEW    upper  first  vdd  vdd  {P} nfin={drive}"]
    nets = ["first", "lower", "upper", "skew"]
    nets += ladder_side(lines, "down", "lower", unit_k, base_k, fins, small_at_node)
    nets += ladder_side(lines, "up", "upper", unit_k, base_k, fins, small_at_node)
    nets += output_stages(lines)
    lines += [wire(net) for net in nets]
    lines += [".ends kfc_iqbuf_chain", "", f".subckt kfc_iqbuf {BUFFER_PORTS}"]
    for chain, source, output in (("i", "ph0", "clk_i"), ("q", "ph2", "clk_q")):
        trims = " ".join(f"t{chain}{index}" for index in range(6))
        lines.append(f"X{chain.upper()}  vdd vss {source} {trims} {output} kfc_iqbuf_chain")
    lines.append(".ends kfc_iqbuf")
    return "\n".join(lines) + "\n"


def split_node(resistor_k=1.0, unit_f=0.1, slow_fins=6, fast_fins=8, slices=4,
               switch_divisor=1, scaled_wire=True):
    """Two skew nodes, one for each output device, each with its own bank of full-swing capacitors.

    rise is the gate of the output NMOS and fall that of the output PMOS. Each
    node turns its device off through a strong driver and on through a
    resistor, so the output devices never conduct together and each output
    edge follows the slow edge of one node. A transmission gate connects each
    capacitor over the whole swing, which keeps its switch threshold out of the
    edge. Code c places c units on rise and 63 - c units on fall, and the
    wire load of each capacitor's net is scaled with its weight.
    """
    lines = [".subckt kfc_iqbuf_chain vdd vss in t0 t1 t2 t3 t4 t5 out",
             f"NMIN      first  in     vss    vss  {N} nfin=2",
             f"NPIN      first  in     vdd    vdd  {P} nfin=2",
             f"NMRISEOFF rise   first  vss    vss  {N} nfin={fast_fins}",
             f"NPRISEON  riseon first  vdd    vdd  {P} nfin={slow_fins}",
             f"RRISE     riseon rise   {{{resistor_k:g}k*rspread}}",
             f"NPFALLOFF fall   first  vdd    vdd  {P} nfin={fast_fins}",
             f"NMFALLON  fallon first  vss    vss  {N} nfin={slow_fins}",
             f"RFALL     fallon fall   {{{resistor_k:g}k*rspread}}"]
    nets = ["first", "rise", "riseon", "fall", "fallon"]
    for index in range(6):
        weight = 2 ** index
        fins = max(1, weight // switch_divisor)
        lines += [
            f"NMINV{index}    tn{index}    t{index}     vss    vss  {N} nfin=1",
            f"NPINV{index}    tn{index}    t{index}     vdd    vdd  {P} nfin=1",
            f"NMRISE{index}   rise   t{index}     cr{index}    vss  {N} nfin={fins}",
            f"NPRISE{index}   rise   tn{index}    cr{index}    vdd  {P} nfin={fins}",
            f"CRISE{index}    cr{index}    vss    {{{unit_f * weight:g}f*cspread}}",
            f"NMFALL{index}   fall   tn{index}    cf{index}    vss  {N} nfin={fins}",
            f"NPFALL{index}   fall   t{index}     cf{index}    vdd  {P} nfin={fins}",
            f"CFALL{index}    cf{index}    vss    {{{unit_f * weight:g}f*cspread}}",
        ]
        if scaled_wire and weight > 1:
            lines += [f"CWRISE{index}   cr{index}    vss    {{{weight - 1}*0.15f*wire*cspread}}",
                      f"CWFALL{index}   cf{index}    vss    {{{weight - 1}*0.15f*wire*cspread}}"]
        nets += [f"tn{index}", f"cr{index}", f"cf{index}"]
    lines.append("* Parallel output devices, so that their threshold offsets average.")
    for index in range(slices):
        lines += [f"NMOUT{index}    out    rise   vss    vss  {N} nfin={8 // slices}",
                  f"NPOUT{index}    out    fall   vdd    vdd  {P} nfin={8 // slices}"]
    lines += [f"NMPAD     pad    out    vss    vss  {N} nfin=16",
              f"NPPAD     pad    out    vdd    vdd  {P} nfin=16"]
    nets += ["out", "pad"]
    lines += [wire(net) for net in nets]
    lines += [".ends kfc_iqbuf_chain", "", f".subckt kfc_iqbuf {BUFFER_PORTS}"]
    for chain, source, output in (("i", "ph0", "clk_i"), ("q", "ph2", "clk_q")):
        trims = " ".join(f"t{chain}{index}" for index in range(6))
        lines.append(f"X{chain.upper()}  vdd vss {source} {trims} {output} kfc_iqbuf_chain")
    lines.append(".ends kfc_iqbuf")
    return "\n".join(lines) + "\n"


CANDIDATES = {"offset-binary": offset_binary, "one-sided": one_sided,
              "series-ladder": series_ladder,
              "split-node": split_node}


def settings(pairs):
    """Keyword arguments from NAME=VALUE pairs, each value a Python literal."""
    values = {}
    for pair in pairs:
        name, equals, text = pair.partition("=")
        if not equals or not name.isidentifier():
            raise ValueError(f"setting {pair!r} is not NAME=VALUE")
        try:
            values[name] = ast.literal_eval(text)
        except (ValueError, SyntaxError):
            raise ValueError(f"setting {pair!r} has no literal value") from None
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="kfc_iqbuf trim candidate netlists")
    parser.add_argument("candidate", choices=sorted(CANDIDATES))
    parser.add_argument("--set", nargs="+", default=[], metavar="NAME=VALUE",
                        help="candidate arguments in place of their defaults")
    args = parser.parse_args(argv)
    command = " ".join([args.candidate] + (["--set"] + args.set if args.set else []))
    netlist = CANDIDATES[args.candidate](**settings(args.set))
    sys.stdout.write(f"* generated by benches/iqbuf_candidates.py {command}\n")
    sys.stdout.write(netlist)
    return 0


if __name__ == "__main__":
    sys.exit(main())
