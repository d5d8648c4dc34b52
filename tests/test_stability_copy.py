"""The stability bench's top level against cells/albvga.spice"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def instances(path, subcircuit):
    """Return {instance: (cell, [nets])} of one subcircuit, continuation lines joined."""
    lines = []
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == subcircuit:
            inside = True
            continue
        if words[0].lower() == ".ends" and inside:
            break
        if not inside:
            continue
        if words[0] == "+":
            lines[-1] += words[1:]
        else:
            lines.append(words)
    if not inside:
        raise AssertionError(f"{path} has no subcircuit {subcircuit}")
    return {words[0].lower(): (words[-1].lower(), [net.lower() for net in words[1:-1]])
            for words in lines if words[0].lower().startswith("x")}


def probe_of(net):
    match = re.fullmatch(r"[dl]_(\w+)", net)
    return match.group(1) if match else None


def compare(top, probed):
    """Return the differences of the probed copy from the top level, probe nets aside."""
    problems = []
    if sorted(top) != sorted(probed):
        problems.append(f"instances differ: {sorted(top)} against {sorted(probed)}")
    joined = {}
    for name in sorted(set(top) & set(probed)):
        cell, nets = top[name]
        probed_cell, probed_nets = probed[name]
        if cell != probed_cell or len(nets) != len(probed_nets):
            problems.append(f"{name}: {cell} with {len(nets)} nets against {probed_cell} with {len(probed_nets)}")
            continue
        for position, (net, probed_net) in enumerate(zip(nets, probed_nets)):
            probe = probe_of(probed_net)
            if probe is None:
                if net != probed_net:
                    problems.append(f"{name} net {position + 1}: {net} against {probed_net}")
            elif joined.setdefault(probe, net) != net:
                problems.append(f"probe {probe} joins {joined[probe]} and {net}")
    return problems


def test_probed_top_levels_repeat_albvga():
    top = instances(ROOT / "cells" / "albvga.spice", "albvga")
    for bench, subcircuit in (("stability.sp", "albvga_probed"), ("boost_tail.sp", "albvga_tail_probed")):
        print(f"comparing benches/{bench} with cells/albvga.spice")
        probed = instances(ROOT / "benches" / bench, subcircuit)
        assert compare(top, probed) == []


def test_a_changed_net_is_found():
    top = {"xea": ("vga_ea", ["vdd", "vss", "s_r", "s_ref", "v3"])}
    probed = {"xea": ("vga_ea", ["vdd", "vss", "s_ref", "s_r", "d_v3"])}
    assert len(compare(top, probed)) == 2


def test_a_probe_across_two_nets_is_found():
    top = {"xa": ("cell_a", ["n1"]), "xb": ("cell_b", ["n2"])}
    probed = {"xa": ("cell_a", ["d_p"]), "xb": ("cell_b", ["l_p"])}
    assert compare(top, probed) == ["probe p joins n1 and n2"]


def test_a_missing_instance_is_found():
    top = {"xa": ("cell_a", ["n1"]), "xb": ("cell_b", ["n2"])}
    probed = {"xa": ("cell_a", ["n1"])}
    assert compare(top, probed) != []
