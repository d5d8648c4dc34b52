"""Each block's shortest bench at the specification's crossings"""

import sys
from concurrent.futures import ThreadPoolExecutor

from measure.runs import run_bench

CONFIG = "crossings/albvga.toml"
NAME = "albvga-crossings"

CROSSINGS = (
    ("ss_cold_high_supply", "ss, 1.98 V, -40 C, resistors and capacitors high"),
    ("ff_hot_low_supply", "ff, 1.62 V, 85 C, resistors and capacitors low"),
    ("ss_cold_passives_low", "ss, 1.62 V, -40 C, resistors and capacitors low"),
    ("ss_hot_passives_low", "ss, 1.62 V, 85 C, resistors and capacitors low"),
    ("ff_cold_passives_high", "ff, 1.98 V, -40 C, resistors and capacitors high"),
    ("ff_hot_passives_high", "ff, 1.98 V, 85 C, resistors and capacitors high"),
)

BLOCKS = (
    ("vga_bias", "op"),
    ("vga_vtoi", "vtoi"),
    ("vga_ea, vga_boost", "amplifiers"),
    ("vga_core", "cm"),
    ("start-up", "startup"),
    ("whole circuit", "ac"),
    ("whole circuit", "bw"),
    ("whole circuit", "noise"),
    ("whole circuit", "thd"),
    ("every loop", "stability"),
)


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m measure.crossings OUTPUT.md", file=sys.stderr)
        return 2
    lines = [
        "# Crossings",
        "",
        "Written by `make crossings` (measure/crossings.py) from fresh `signoff sim` runs of",
        f"{CONFIG}, which adds the corners below to the five of signoff/albvga.toml. The whole",
        "circuit is simulated with vga_core from the extraction of its drawn layout and the other",
        "blocks as schematics (signoff's rows say \"schematic\" for such a run). Each block's",
        "shortest bench, the benches of the specification's binding rows (ac, bw, noise, thd and cm)",
        "and the stability bench are run once at each crossing, and the amplifiers bench runs its 30 mismatch samples",
        "there too. CI judges the binding rows, the overdrive and the loops at these corners through",
        "signoff/albvga_crossings.toml.",
        "",
        "| corner | conditions |",
        "|---|---|",
    ]
    lines += [f"| {corner} | {conditions} |" for corner, conditions in CROSSINGS]
    lines += ["", "| corner | block | bench | rows |", "|---|---|---|---|"]

    # one worker a bench, each running its crossings in turn in its own run folder
    def crossings_of(block, bench):
        results = {}
        for corner, _ in CROSSINGS:
            print(f"crossings: {bench} at {corner}", flush=True)
            try:
                results[corner] = run_bench(bench, corner, CONFIG, NAME)[2]
            except RuntimeError as error:
                print(error, file=sys.stderr)
                results[corner] = None
        return results

    with ThreadPoolExecutor(max_workers=len(BLOCKS)) as pool:
        runs = dict(zip(BLOCKS, pool.map(lambda item: crossings_of(*item), BLOCKS)))

    missed = 0
    for corner, _ in CROSSINGS:
        for block, bench in BLOCKS:
            rows = runs[(block, bench)][corner]
            if rows is None:
                lines.append(f"| {corner} | {block} | {bench} | the bench failed to run |")
                missed += 1
                continue
            missed += sum(", missed" in row for row in rows)
            shown = "<br>".join(row.replace(f" at {corner}", "") for row in rows) or "no row"
            lines.append(f"| {corner} | {block} | {bench} | {shown} |")

    lines += ["", f"Rows missed or benches failed: {missed}.", ""]
    with open(arguments[0], "w") as handle:
        handle.write("\n".join(lines))
    print(f"crossings: {missed} rows missed or benches failed, written to {arguments[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
