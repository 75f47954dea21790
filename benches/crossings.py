"""Runs each block's shortest bench at the crossings of the specification's
ranges that no locked corner names, and with the passives at the corner
opposite to the transistors.

Process, supply and temperature crossings go through `signoff sim --at`. For
the passives, the deck that signoff wrote for the corner is run again with the
resistor and capacitor libraries swapped, and the bench's own post script
measures it. Results go to build/crossings/summary.txt; a failed run is
listed there as failed, with its log.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/esswin.toml"
OUT = Path("build/crossings")

# name, benches, corner, supply, temperature
PVT = [
    ("slow_hot_low", ["hold", "write", "access", "settle", "window"], "ss_cold", 1.08, 105),
    ("fast_cold_high", ["hold", "write", "access", "settle", "window"], "ff_hot", 1.32, -40),
    ("fs_hot_high", ["hold", "write", "access", "settle", "window"], "fs_hot", 1.32, 105),
]

# name, benches, corner, library swaps
PASSIVES = [
    ("fast_devices_slow_passives", ["settle", "window"], "ff_hot",
     {"res_bcs": "res_wcs", "cap_bcs": "cap_wcs"}),
    ("slow_devices_fast_passives", ["settle", "window"], "ss_cold",
     {"res_wcs": "res_bcs", "cap_wcs": "cap_bcs"}),
]

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def sim(name, benches, corner, extra):
    out = OUT / name
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--samples", "0",
               "--out", str(out), "-j", "2", *extra]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    (OUT / f"{name}.log").write_text(result.stdout + result.stderr)
    lines = [line for line in result.stdout.splitlines() if line.split(" ")[0] in benches + ["row"]]
    return command, out, lines


def rerun(out, bench, corner, swaps):
    """Runs signoff's deck for a bench again with other passive libraries."""
    source = out / "spec" / bench / corner
    target = out / "swapped" / bench
    target.mkdir(parents=True, exist_ok=True)
    deck = (source / "run.sp").read_text()
    for old, new in swaps.items():
        if old not in deck:
            return f"{bench}: library {old} not in the deck"
        deck = deck.replace(old, new)
    (target / "run.sp").write_text(deck)
    (target / "cells.spice").write_text((source / "cells.spice").read_text())
    environment = dict(os.environ, SPICE_USERINIT_DIR=str((out / "spice").resolve()),
                       SIGNOFF_DIR=str(target.resolve()))
    with open(target / "run.log", "w") as log:
        if subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, stdout=log, stderr=subprocess.STDOUT,
                          env=environment).returncode != 0:
            return f"{bench}: ngspice failed, see {target / 'run.log'}"
    post = (source / "post.log.cmd").read_text().strip()
    result = subprocess.run(post, shell=True, capture_output=True, text=True, env=environment)
    (target / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        return f"{bench}: post failed: {result.stderr.strip().splitlines()[-1] if result.stderr.strip() else ''}"
    figures = [match.group(0) for match in map(FIGURE.match, result.stdout.splitlines()) if match]
    return f"{bench} {corner} with {', '.join(swaps.values())}: " + ", ".join(figures)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    summary = []
    failed = False
    for name, benches, corner, supply, temperature in PVT:
        command, _, lines = sim(name, benches, corner, ["--at", f"vdd={supply}", "--at", f"temp={temperature}"])
        summary += [f"## {name}", " ".join(command), *lines, ""]
        failed |= any("exited" in line or "failed" in line or "missed" in line for line in lines)
    for name, benches, corner, swaps in PASSIVES:
        command, out, lines = sim(name, benches, corner, [])
        summary += [f"## {name}", " ".join(command) + f", then each deck again with {swaps}", *lines]
        for bench in benches:
            try:
                line = rerun(out, bench, corner, swaps)
            except OSError as error:
                line = f"{bench}: {error}"
            summary.append(line)
            failed |= ":" in line.split(" ")[0] or "failed" in line
        summary.append("")
    (OUT / "summary.txt").write_text("\n".join(summary))
    print("\n".join(summary))
    if failed:
        print("some crossings failed; see build/crossings", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
