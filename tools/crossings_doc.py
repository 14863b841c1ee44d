#!/usr/bin/env python3
"""Corner crossings record."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ["preamp", "lpf", "bias", "dda", "comparator", "function"]
CROSSINGS = [("ss_hot", "ss", "3.0 V", "70 C", "wcs"), ("ff_low_hot", "ff", "3.0 V", "70 C", "bcs"),
             ("ff_high_cold", "ff", "3.6 V", "0 C", "bcs"), ("ss_high_cold", "ss", "3.6 V", "0 C", "wcs"),
             ("ss_best_passives", "ss", "3.0 V", "0 C", "bcs"), ("ff_worst_passives", "ff", "3.6 V", "70 C", "wcs")]
ROW = re.compile(r"^row (\w+), (.+?): (\S+) .* at (\w+)")
FIGURE = re.compile(r"^(\w+)=(\S+)$")

INTRO = """# Corner crossings

The sign-off corners of the spike channel are tt, ss_cold and ff_hot, which keep process,
supply, temperature and passives together. The crossings separate them again. Each block's own
bench and the function bench run at six corners that no CI run covers, to show whether a block
depends on a combination that the sign-off corners never reach.

| Crossing | Transistors | vdd | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
{crossings}

## Running the crossings

The crossings need the drawn preamplifier, because the configuration gives preamp a layout.
Draw it and then start the run, and write this record from the run's logs:

```
make layout
JOBS=4 make crossings
python3 tools/crossings_doc.py --run-name "JOBS=4 make crossings on commit ..."
```

Every bench runs once at every crossing through `signoff sim benches/crossings.toml BENCH
--corner CROSSING`. Each run leaves its log in `build/crossings/BENCH.CROSSING.log` and its
simulation folders under `build/crossings/BENCH.CROSSING/`. None of these runs is a sign-off.
Every bench that starts from an operating point finds it by Newton's method: the function bench
from the channel's nodesets, which follow the supply, the process and the passives, and the dda
and comparator block benches from their own nodesets with ngspice's fallback switched off, so a
failed operating point ends the run without figures.

This record was written by `tools/crossings_doc.py` from {run_name}. {exits}
{fallbacks}

## Rows

Each bench's rows are judged at the crossing: the block benches' own rows and the function
bench's three rows, which are set to tt but which `--corner` applies at the crossing. The
function bench simulates the extracted preamplifier with the schematics of the other blocks,
and the block benches are schematic. The verdicts are given as signoff printed them.

{rows}

## Figures

The figures are copied as the benches printed them, in the units that their names give. A range
(`644.83..1903.6`) is given where a run printed the same name more than once, and spans the least
and greatest of those values. A run that failed is marked "no figure". The block benches' own
rows are judged at the crossings as at the locked corners.
"""


def read_run(log):
    """The figures and row verdicts that one run printed, and whether it wrote its summary line."""
    figures, rows = {}, {}
    for line in log.read_text().splitlines():
        head, _, rest = line.partition(": ")
        if rest and len(head.split()) == 2 and not line.startswith("row "):
            for item in rest.split(", "):
                match = FIGURE.match(item)
                if match:
                    figures[match.group(1)] = match.group(2)
        match = ROW.match(line)
        if match and match.group(2).startswith(("met", "missed")):
            rows[match.group(1)] = f"{match.group(3)}, {match.group(2)}"
        elif line.startswith("row "):
            name = line.split()[1].rstrip(",")
            rows[name] = line.split(", ", 1)[1].split(":")[0]
    return figures, rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--run-name", required=True, help="the run that made the logs, e.g. the command and commit")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "crossings.md")
    args = parser.parse_args()

    names = [crossing[0] for crossing in CROSSINGS]
    runs, failed, fell_back = {}, [], []
    for bench in BENCHES:
        for name in names:
            log = args.run / f"{bench}.{name}.log"
            status = args.run / f"{bench}.{name}.status"
            if not log.exists() or not status.exists():
                print(f"crossings_doc: error: {log} or its status is missing", file=sys.stderr)
                return 1
            runs[bench, name] = read_run(log)
            if status.read_text().strip() != "0":
                failed.append(f"{bench} at {name} (exit {status.read_text().strip()})")
            for run_log in (args.run / f"{bench}.{name}").glob("spec/*/*/run.log"):
                if "Transient op" in run_log.read_text():
                    fell_back.append(f"{bench} at {name}")
            print(f"crossings_doc: read {bench} at {name}", file=sys.stderr)

    crossings = "\n".join(f"| {name} | {mos} | {vdd} | {temp} | {passives} |"
                          for name, mos, vdd, temp, passives in CROSSINGS)
    exits = (f"{len(failed)} of {len(runs)} runs exited non-zero: {', '.join(failed)}."
             if failed else f"All {len(runs)} runs exited 0.")
    fallbacks = (f"ngspice's pseudo-transient ran in {', '.join(fell_back)}." if fell_back
                 else "No run fell back on ngspice's pseudo-transient.")
    header = "| Row | " + " | ".join(names) + " |\n|---|" + "---|" * len(names)
    lines = []
    for bench in BENCHES:
        verdicts = {}
        for name in names:
            for row, verdict in runs[bench, name][1].items():
                verdicts.setdefault(row, {})[name] = verdict
        lines += [f"| {row} | " + " | ".join(verdicts[row].get(name, "no verdict") for name in names) + " |"
                  for row in sorted(verdicts)]
    rows = header + "\n" + "\n".join(lines)
    text = INTRO.format(crossings=crossings, run_name=args.run_name, exits=exits, fallbacks=fallbacks, rows=rows)

    for bench in BENCHES:
        order = []
        for name in names:
            order += [figure for figure in runs[bench, name][0] if figure not in order]
        text += f"\n### {bench}\n\n| Figure | " + " | ".join(names) + " |\n|---|" + "---|" * len(names) + "\n"
        for figure in order:
            text += f"| {figure} | " + " | ".join(runs[bench, name][0].get(figure, "no figure") for name in names) + " |\n"
    args.out.write_text(text)
    print(f"crossings_doc: wrote {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
