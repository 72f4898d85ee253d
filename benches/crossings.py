"""Four crossings of the specification's ranges that the five locked corners leave out.

    python3 benches/crossings.py [--benches power,review_input,sf,sp,noise] [-j N]

Run once, outside CI (make crossings). build/crossings/blunc.toml is signoff/blunc.toml with
four more corners; signoff sim runs each bench there and judges its rows at each crossing.
"""

from __future__ import annotations

import argparse
import subprocess
import sys
from pathlib import Path

OUT = Path("build/crossings")
CROSSINGS = '''
[[corner]]
name = "ss_cold_hv"      # slow and cold at high supply
process = "ss"
vdd = 1.32
temp = -20
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ss_hot_lowr"     # slow and hot with low resistors and capacitors
process = "ss"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_cold_highr"   # fast and cold with high resistors and capacitors
process = "ff"
vdd = 1.32
temp = -20
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "tt_hot_lv"       # typical devices at 85 C and 1.08 V
process = "tt"
vdd = 1.08
temp = 85
'''
NAMES = ("ss_cold_hv", "ss_hot_lowr", "ff_cold_highr", "tt_hot_lv")


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--benches", default="power,review_input,sf,sp,noise")
    parser.add_argument("-j", type=int, default=1)
    args = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    config = OUT / "blunc.toml"
    text = Path("signoff/blunc.toml").read_text()
    head, sep, rest = text.partition("\n[library]")
    config.write_text(head + "\n" + CROSSINGS + sep + rest)
    failed = False
    for corner in NAMES:
        for bench in args.benches.split(","):
            cmd = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0", "-j", str(args.j),
                   "--out", str(OUT / f"{bench}_{corner}")]
            done = subprocess.run(cmd, capture_output=True, text=True)
            out = done.stdout + done.stderr
            figures = [l for l in out.splitlines() if l.startswith(f"{bench} {corner}: ")]
            if done.returncode not in (0, 1) or not figures:
                print(f"{corner} {bench}: the run gave no figures:\n{out}")
                failed = True
                continue
            print(figures[0])
            for line in out.splitlines():
                if line.startswith("row "):
                    print(f"  {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
