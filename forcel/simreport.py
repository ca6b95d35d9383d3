"""`make sim`: the figures of one mode at one corner, from the run folders that
`signoff sim` left for the ac, thd and current benches.

    python3 -m forcel.simreport MODE CORNER BUILD_DIR
"""
from __future__ import annotations

import sys
from pathlib import Path

from . import post


def _run_dir(build: Path, bench: str, corner: str) -> Path:
    d = build / f"forcel.sim.{bench}" / "spec" / bench / corner
    if not d.is_dir():
        raise SystemExit(f"simreport: no run folder {d}")
    return d


def main(argv: list[str]) -> int:
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    mode, corner, build = int(argv[1]), argv[2], Path(argv[3])
    print(f"Forcel, mode {mode}, corner {corner} (transistor level, schematic with estimated wiring)")
    try:
        ac = post.post_ac(_run_dir(build, "ac", corner))
        thd = post.post_thd(_run_dir(build, "thd", corner))
        cur = post.post_current(_run_dir(build, "current", corner))
    except (post.CheckError, post.raw.RawFileError, post.response.ResponseError) as e:
        print(f"no figures: {e}")
        return 1
    print(ac[0])
    i = ac.index(f"mode {mode}:")
    for line in ac[i + 1:i + 4]:
        print("  " + line)
    if mode == 1:
        print("  THD, 100 mV peak differential at 1.75 MHz: " + ", ".join(
            f"{side} {l.split('=')[1].strip()} dBc" for side, l in zip("IQ", [x for x in thd if x.startswith("thd_dbc")])))
    else:
        print("  THD: specified and simulated in mode 1 only (make sim MODE=1)")
    cur_lines = [x for x in cur if x.startswith("idd_ma")]
    print(f"  supply current: {cur_lines[mode - 1].split('=')[1].strip()} mA")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
