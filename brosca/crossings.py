"""Runs each block's shortest bench at the crossings that the specification's ranges allow, outside CI."""

import argparse
import re
import subprocess
from pathlib import Path

BENCHES = ("ota_ol", "loop", "loop_mim", "headroom", "switch", "step", "stage", "powerup")

# the drawn leaves' own benches, at the supply crossings only, since their configurations hold no crossed passives
LEAVES = (("signoff/brosca_bias.toml", "bias"), ("signoff/brosca_tg.toml", "inv"),
          ("signoff/brosca_caparray.toml", "caparray"))

# (label, configuration, corner, extra arguments)
CROSSINGS = (
    ("ss_cold at 1.98 V", "signoff/brosca.toml", "ss_cold", ["--at", "vdd=1.98"]),
    ("ff_hot at 1.62 V", "signoff/brosca.toml", "ff_hot", ["--at", "vdd=1.62"]),
    ("ss_cold, res and cap low", "benches/crossings.toml", "ss_cold_rc_low", []),
    ("ff_hot, res and cap high", "benches/crossings.toml", "ff_hot_rc_high", []),
)

ROW = re.compile(r"^row (\w+), (met|missed|not measured)[^:]*: (.*)$")


def run(bench, config, corner, extra, log):
    done = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", *extra],
                          capture_output=True, text=True, timeout=3600)
    log.write(f"$ signoff sim {config} {bench} --corner {corner} --samples 0 {' '.join(extra)}\n")
    log.write(done.stdout + done.stderr + "\n")
    rows = [ROW.match(line) for line in done.stdout.splitlines()]
    rows = [(found.group(1), found.group(2), found.group(3)) for found in rows if found]
    if not rows:
        last = (done.stdout + done.stderr).strip().splitlines()
        rows = [("(bench)", "failed", last[-1] if last else "no output")]
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--bench", action="append", help="run only these benches")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    lines = ["| crossing | bench | row | verdict | figure |", "|---|---|---|---|---|"]
    with open(out / "runs.log", "w") as log:
        for label, config, corner, extra in CROSSINGS:
            runs = [(config, bench) for bench in args.bench or BENCHES]
            if extra and not args.bench:
                runs += list(LEAVES)
            for bench_config, bench in runs:
                for name, verdict, text in run(bench, bench_config, corner, extra, log):
                    if name.endswith("_stretch"):
                        continue
                    lines.append(f"| {label} | {bench} | {name} | {verdict} | {text} |")
                    print(lines[-1], flush=True)
    (out / "table.md").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
