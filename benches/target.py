"""Checks a make target's arguments and runs its benches through signoff sim."""

import argparse
import subprocess
import sys

CONFIG = "signoff/esswin.toml"
CORNERS = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot", "sf": "sf_cold", "fs": "fs_hot",
           "ss_cold": "ss_cold", "ff_hot": "ff_hot", "sf_cold": "sf_cold", "fs_hot": "fs_hot"}
SUPPLY = (1.08, 1.32)
TEMPERATURE = (-40.0, 105.0)


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(2)


def corner(name):
    if name not in CORNERS:
        fail(f"no corner {name!r}; corners are {', '.join(sorted(CORNERS))}")
    return CORNERS[name]


def number(text, name, limits):
    try:
        value = float(text)
    except ValueError:
        fail(f"{name} must be a number, not {text!r}")
    if not limits[0] <= value <= limits[1]:
        fail(f"{name} {value:g} is outside {limits[0]:g} to {limits[1]:g}")
    return value


def seeds(text):
    if not text.isdigit() or int(text) < 1:
        fail(f"SEEDS must be a positive whole number, not {text!r}")
    return int(text)


def sim(benches, *options):
    command = ["signoff", "sim", CONFIG, *benches, "-j", "4", *options]
    print(" ".join(command), flush=True)
    sys.exit(subprocess.run(command).returncode)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("target", choices=["read", "margins", "window"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", default="")
    parser.add_argument("--temp", default="")
    parser.add_argument("--seeds", default="40")
    args = parser.parse_args()

    at = []
    if args.vdd:
        at += ["--at", f"vdd={number(args.vdd, 'VDD', SUPPLY):g}"]
    if args.temp:
        at += ["--at", f"temp={number(args.temp, 'TEMP', TEMPERATURE):g}"]

    if args.target == "read":
        sim(["read"], "--corner", corner(args.corner), *at)
    elif args.target == "window":
        sim(["window"], "--corner", corner(args.corner), "--samples", "0", *at)
    else:
        sim(["hold", "write", "sense"], "--samples", str(seeds(args.seeds)))


if __name__ == "__main__":
    main()
