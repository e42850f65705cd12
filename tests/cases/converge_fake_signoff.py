"""Stands in for signoff sim: writes a convert log whose code sum comes from CONVERGE_SUMS."""
import os
import sys
from pathlib import Path

args = sys.argv[1:]
bench = args[2]
corner = args[args.index("--corner") + 1]
tin = args[args.index("--at") + 1].split("=", 1)[1]
out = Path(args[args.index("--out") + 1])

sums = dict(pair.split(":") for pair in os.environ["CONVERGE_SUMS"].split(","))
if bench in sums:
    text = (Path(__file__).parent / "converge_run.log").read_text()
    text = text.replace("code_sum = 668", f"code_sum = {sums[bench]}")
    log = out / "spec" / bench / f"{corner}_tin_{tin}" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)
