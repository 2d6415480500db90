#!/usr/bin/env python3
"""Print an ngspice corner header for running a deck outside signoff.

Usage: header.py CORNER [param=value ...]
Reads the corners of signoff/erdwin.limits.toml and prints the same lines that
signoff's own header holds (model card, seed, temperature, .param vdd, vddq,
rscale, cscale, wscale), so that a deck run outside signoff sees the corner signoff
would give it. Extra param=value pairs override a corner parameter (wscale=2).
"""
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def corner(name):
    with open(os.path.join(ROOT, "signoff", "erdwin.limits.toml"), "rb") as f:
        lim = tomllib.load(f)
    for c in lim["corner"]:
        if c["name"] == name:
            return c
    sys.exit(f"header.py: no corner '{name}' in signoff/erdwin.limits.toml")


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    c = corner(sys.argv[1])
    params = dict(c.get("params", {}))
    params["vdd"] = c["vdd"]
    for kv in sys.argv[2:]:
        k, v = kv.split("=", 1)
        if k not in params:
            sys.exit(f"header.py: unknown parameter '{k}'")
        params[k] = float(v) if k != "wscale" else int(float(v))
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    proc = c["process"].upper()
    print(f"* {c['name']}")
    print(f".include {pdk}/asap7/models/ngspice/7nm_{proc}.pm")
    print(".option seed=1")
    print(f".temp {c['temp']}")
    print(f".param vdd={params['vdd']}")
    for k in ("vddq", "rscale", "cscale", "wscale"):
        print(f".param {k}={params[k]}")


if __name__ == "__main__":
    main()
