#!/usr/bin/env python3
"""Model records too long for transistors: detection against spike amplitude, and the false-pulse rate.

Both run the real-number model in Icarus with the parameters that the model bench wrote at one corner,
so their figures are model figures of that corner. The counts come from measure/count_spikes.py.
"""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
import count_spikes  # noqa: E402

VDD = 3.3
AMPLITUDES_UV = tuple(range(40, 121, 10))  # spike amplitude at the tissue, 40 to 120 uV
SPIKES = 200  # spikes a record, 2 ms apart
FALSE_CODES = tuple(range(4, 16))  # threshold codes of the false-pulse record
SECONDS = 10.0  # noise a threshold code, in the model's time


class RecordError(Exception):
    pass


def tools():
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise RecordError("iverilog is not on PATH")
    vvp = Path(iverilog).with_name("vvp")
    if not vvp.exists():
        raise RecordError(f"no vvp beside {iverilog}")
    return iverilog, str(vvp)


def run(command, log):
    """Run one command, keep its output in the log and fail on a non-zero exit or a $fatal."""
    print(" ".join(command), file=sys.stderr, flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise RecordError(f"{Path(command[0]).name} stopped with exit {done.returncode}; see {log}")
    return done.stdout


def wave_lines(text, key):
    """The bench's 'wave ...' lines as dictionaries of their fields."""
    found = []
    for line in text.splitlines():
        if line.startswith("wave "):
            fields = dict(word.split("=", 1) for word in line.split()[1:])
            if key not in fields and key != "":
                raise RecordError(f"the line {line!r} has no {key}")
            found.append(fields)
    return found


def detection(vvp, bench, params, out):
    rows = []
    for amplitude in AMPLITUDES_UV:
        wave = out / f"detection_{amplitude}uv.txt"
        text = run([vvp, "-n", str(bench), f"+spike_channel_params={params}", f"+amplitude_uv={amplitude}",
                    f"+wave={wave}", f"+spikes={SPIKES}"], out / f"detection_{amplitude}uv.log")
        waves = wave_lines(text, "file")
        if len(waves) != 1:
            raise RecordError(f"the detection bench at {amplitude} uV named {len(waves)} records, not 1")
        start, end = float(waves[0]["start_s"]), float(waves[0]["end_s"])
        try:
            times, spike, marker = count_spikes.read_wave(waves[0]["file"], end)
            spikes, detected, false_pulses = count_spikes.count(times, spike, marker, VDD, "high", start, end)
        except count_spikes.WaveError as error:
            raise RecordError(f"at {amplitude} uV: {error}") from None
        if spikes != SPIKES:
            raise RecordError(f"at {amplitude} uV the marker shows {spikes} spikes, not {SPIKES}")
        print(f"detection {amplitude} uV: {detected} of {spikes}, {false_pulses} false pulses", flush=True)
        rows.append(f"{amplitude},{spikes},{detected},{false_pulses}")
    (out / "detection.csv").write_text("amplitude_uv,spikes,detected,false_pulses\n" + "\n".join(rows) + "\n")


def false_rate(vvp, bench, params, out):
    text = run([vvp, "-n", str(bench), f"+spike_channel_params={params}", f"+folder={out}",
                f"+seconds={SECONDS}"], out / "false_rate.log")
    waves = {int(fields["code"]): fields for fields in wave_lines(text, "code")}
    if sorted(waves) != list(FALSE_CODES):
        raise RecordError(f"the false-pulse bench recorded codes {sorted(waves)}, not {FALSE_CODES[0]} to {FALSE_CODES[-1]}")
    rows = []
    for code in FALSE_CODES:
        start, end = float(waves[code]["start_s"]), float(waves[code]["end_s"])
        try:
            times, spike, marker = count_spikes.read_wave(waves[code]["file"], end)
            spikes, _, pulses = count_spikes.count(times, spike, marker, VDD, "high", start, end)
        except count_spikes.WaveError as error:
            raise RecordError(f"at threshold code {code}: {error}") from None
        if spikes != 0:
            raise RecordError(f"the noise record at code {code} shows {spikes} spike markers")
        seconds = end - start
        print(f"false pulses at threshold code {code}: {pulses} in {seconds:g} s", flush=True)
        rows.append(f"{code},{seconds:g},{pulses},{pulses / seconds:.6g}")
    (out / "false_rate.csv").write_text("code,seconds,pulses,rate_per_s\n" + "\n".join(rows) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the model's detection and false-pulse records at one corner.")
    parser.add_argument("--params", type=Path, required=True, help="spike_channel.params that the model bench wrote")
    parser.add_argument("--out", type=Path, required=True, help="folder for the records")
    args = parser.parse_args(argv)
    try:
        if not args.params.is_file():
            raise RecordError(f"there is no parameter file {args.params}; run the model bench at this corner first")
        args.out.mkdir(parents=True, exist_ok=True)
        params = args.params.resolve()
        iverilog, vvp = tools()
        benches = {}
        for top in ("detection_tb", "false_rate_tb"):
            benches[top] = args.out / f"{top}.vvp"
            run([iverilog, "-g2012", "-s", top, "-o", str(benches[top]), str(ROOT / "model" / "spike_channel.sv"),
                 str(ROOT / "model" / "spike_channel_tb.sv"), str(ROOT / "model" / f"{top}.sv")],
                args.out / f"{top}.compile.log")
        detection(vvp, benches["detection_tb"], params, args.out)
        false_rate(vvp, benches["false_rate_tb"], params, args.out)
    except RecordError as error:
        print(f"records: error: {error}", file=sys.stderr)
        return 1
    print(f"records: wrote {args.out / 'detection.csv'} and {args.out / 'false_rate.csv'} from {args.params}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
