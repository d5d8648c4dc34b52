"""One bench at one corner through signoff sim"""

import os
import re
import subprocess

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def run_bench(bench, corner, config="signoff/albvga.toml", name="albvga", out=None):
    """Run a bench and return its printed figures, its run folder and its row lines.

    A missed row also makes signoff sim exit non-zero, so such an exit counts only when a missed
    row explains it; a failed post, an ngspice error or a missing figures line always fails.
    An out folder keeps the run apart from other runs of the same bench.
    """
    command = ["signoff", "sim", config, bench, "--corner", corner]
    if out is not None:
        command += ["--out", out]
    result = subprocess.run(command, capture_output=True, text=True)
    match = re.search(rf"^{bench} {corner}: (.*)$", result.stdout, re.MULTILINE)
    explained = result.returncode == 0 or re.search(r"^row \S+, missed", result.stdout, re.MULTILINE)
    if match is None or not explained or "exited with" in match.group(1) or "ngspice:" in match.group(1):
        raise RuntimeError(f"the {bench} bench failed at {corner}:\n{result.stdout}{result.stderr}")

    figures = {}
    for item in match.group(1).split(", "):
        figure, _, value = item.partition("=")
        try:
            figures[figure] = float(value)
        except ValueError:
            continue
    top = out if out is not None else os.path.join("build", "signoff", f"{name}.sim.{bench}")
    folder = os.path.join(top, "spec", bench, corner)
    rows = re.findall(r"^row (.*)$", result.stdout, re.MULTILINE)
    return figures, folder, rows
