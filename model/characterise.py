#!/usr/bin/env python3
"""Model bench: block figures from ngspice, the real-number model's band centre and output clamp against the channel's."""

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
NOMINAL_CENTRE_HZ = 2.73e3
SWEEP = (1e3, 10e3, 100)
CLAMP_FALL_V = 10e-3
CLAMP_HOLD_S = 0.5e-3


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff")
    return value


# The supply pin sits 1 ohm behind the source, so it may differ from the corner's vdd by microvolts.
SUPPLY_TOLERANCE_V = 1e-3


def body(deck):
    """A deck's lines after its title line."""
    return (DECKS / deck).read_text().split("\n", 1)[1]


def channel_netlist(folder):
    """The top level, the fixture and the channel under test, for a deck in the run folder."""
    top = [line for line in (ROOT / "cells" / "spike_channel.spice").read_text().splitlines()
           if not line.lower().startswith(".include")]
    fixture = [line for line in (ROOT / "benches" / "fixture.spice").read_text().splitlines()
               if not line.lower().startswith(".lib")]
    dut = (ROOT / "benches" / "dut.spice").read_text().replace(
        ".include nodesets/channel.spice", f".include {ROOT / 'benches' / 'nodesets' / 'channel.spice'}")
    (folder / "top.spice").write_text("\n".join(top) + "\n")
    (folder / "fixture.spice").write_text("\n".join(fixture) + "\n")
    (folder / "dut.spice").write_text(dut)
    return [".include top.spice", ".include fixture.spice", ".include dut.spice"]


def run_deck(folder, name, title, lines, deck):
    """Write a deck into the run folder, run ngspice on it and return its log."""
    # The fixture's .param line gives vdd its typical value, and in ngspice the last .param wins,
    # so the corner's supply is stated again after it.
    text = "\n".join([title, f".include {environment('SIGNOFF_HEADER')}",
                      f".include {environment('SIGNOFF_NETLIST')}", *lines,
                      f".param vdd={float(environment('SIGNOFF_VDD')):g}", body(deck)])
    path = folder / f"{name}.sp"
    path.write_text(text)
    print(f"model: running {path.name}", file=sys.stderr, flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice stopped on {path.name} with exit {done.returncode}; see {name}.log")
    for line in log.splitlines():
        if line.startswith("model: error") or re.match(r"^\s*Error", line):
            raise BenchError(f"{path.name}: {line.strip()}")
    return log


def value(log, name):
    """The last value that a deck printed under a name."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, flags=re.MULTILINE)
    if not found:
        raise BenchError(f"the deck printed no {name}")
    try:
        number = float(found[-1])
    except ValueError:
        raise BenchError(f"{name} is not a number: {found[-1]!r}") from None
    if not math.isfinite(number):
        raise BenchError(f"{name} is not finite")
    return number


def read_transfers(path):
    """Frequencies and complex node voltages from a wrdata file with complex columns."""
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path.name} holds no sweep")
    header = lines[0].split()
    names = header[1::2]
    if header[0] != "frequency" or header[1::2] != header[2::2]:
        raise BenchError(f"{path.name} does not start with frequency and pairs of complex columns")
    columns = {"frequency": []}
    columns.update({name: [] for name in names})
    for row, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise BenchError(f"{path.name} line {row} has {len(words)} fields, not {len(header)}")
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path.name} line {row} is not numeric") from None
        columns["frequency"].append(numbers[0])
        for index, name in enumerate(names):
            columns[name].append(complex(numbers[1 + 2 * index], numbers[2 + 2 * index]))
    return columns


def interpolate(frequencies, values, target):
    """A value at a frequency, linear in log frequency."""
    for index in range(1, len(frequencies)):
        if frequencies[index] >= target:
            low, high = frequencies[index - 1], frequencies[index]
            share = math.log(target / low) / math.log(high / low)
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise BenchError(f"{target} Hz is outside the sweep")


def crossing(frequencies, values, level, falling, last=False):
    """Frequency at which the values cross a level, by log interpolation."""
    found = []
    for index in range(1, len(frequencies)):
        before, after = values[index - 1] - level, values[index] - level
        if (before > 0 >= after) if falling else (before < 0 <= after):
            share = before / (before - after)
            found.append(frequencies[index - 1] * (frequencies[index] / frequencies[index - 1]) ** share)
    if not found:
        raise BenchError("a response never crosses its -3 dB level")
    return found[-1] if last else found[0]


def peak(frequencies, gains):
    """Band centre: the highest point of a log grid, refined by a parabola through its neighbours in log f and dB."""
    index = max(range(len(gains)), key=lambda position: gains[position])
    if index == 0 or index == len(gains) - 1:
        raise BenchError(f"the peak lies on the edge of the sweep, at {frequencies[index]:.4g} Hz")
    x = [math.log10(frequencies[index + offset]) for offset in (-1, 0, 1)]
    y = [20 * math.log10(gains[index + offset]) for offset in (-1, 0, 1)]
    denominator = (x[0] - x[1]) * (x[0] - x[2]) * (x[1] - x[2])
    a = (x[2] * (y[1] - y[0]) + x[1] * (y[0] - y[2]) + x[0] * (y[2] - y[1])) / denominator
    b = (x[2] ** 2 * (y[0] - y[1]) + x[1] ** 2 * (y[2] - y[0]) + x[0] ** 2 * (y[1] - y[2])) / denominator
    if a >= 0:
        raise BenchError("the peak is not a maximum")
    return 10 ** (-b / (2 * a))


def grid(start, stop, per_decade):
    """The frequencies of ngspice's `ac dec` between two limits."""
    count = int(math.floor(per_decade * math.log10(stop / start) + 1e-9))
    return [start * 10 ** (step / per_decade) for step in range(count + 1)]


def block_figures(columns):
    """Each block's first-order figures from its own transfer in the channel."""
    frequencies = columns["frequency"]
    inp, inn = columns["v(inp)"], columns["v(inn)"]
    pre_out, slow, fast = columns["v(xdut.pre_out)"], columns["v(xdut.slow)"], columns["v(xdut.fast)"]
    dda_out, vcm_out = columns["v(xdut.dda_out)"], columns["v(xdut.vcm_out)"]
    figures = {}

    # preamplifier from its pins
    pre = [out / (plus - minus) for out, plus, minus in zip(pre_out, inp, inn)]
    pre_db = [20 * math.log10(abs(gain)) for gain in pre]
    gain_1k = interpolate(frequencies, pre_db, 1e3)
    phase_1k = cmath.phase(pre[min(range(len(frequencies)), key=lambda i: abs(math.log(frequencies[i] / 1e3)))])
    figures["pre_gain"] = (-1 if abs(phase_1k) > math.pi / 2 else 1) * 10 ** (gain_1k / 20)
    figures["pre_f_low_hz"] = crossing(frequencies, pre_db, gain_1k - 3, falling=False)
    figures["pre_f_high_hz"] = crossing(frequencies, pre_db, gain_1k - 3, falling=True, last=True)

    # sections from pre_out
    for name, node in (("slow", slow), ("fast", fast)):
        section_db = [20 * math.log10(abs(out / into)) for out, into in zip(node, pre_out)]
        figures[f"{name}_fc_hz"] = crossing(frequencies, section_db, section_db[0] - 3, falling=True)

    # DDA from its first pair
    # Below about 300 Hz the two sections nearly cancel, and the DDA's common-mode feedthrough
    # then dominates the ratio, so the gain is read at 300 Hz.
    dda = [(out - reference) / (plus - minus) for out, reference, plus, minus in zip(dda_out, vcm_out, fast, slow)]
    dda_db = [20 * math.log10(abs(gain)) for gain in dda]
    gain_low = interpolate(frequencies, dda_db, 300)
    figures["dda_gain"] = 10 ** (gain_low / 20)
    figures["dda_f_hz"] = crossing(frequencies, dda_db, gain_low - 3, falling=True, last=True)

    # electrode divider and the channel's own response
    figures["electrode_gain"] = abs(interpolate(frequencies, [plus - minus for plus, minus in zip(inp, inn)], 1e3))
    channel = [abs(out - reference) for out, reference in zip(dda_out, vcm_out)]

    # noise bandwidth from the electrode pins to the comparator's input, by the trapezoid rule
    power = [abs((out - reference) / (plus - minus)) ** 2
             for out, reference, plus, minus in zip(dda_out, vcm_out, inp, inn)]
    figures["electrode_power_hz"] = sum((power[index] + power[index - 1]) / 2 *
                                        (frequencies[index] - frequencies[index - 1])
                                        for index in range(1, len(frequencies)))
    return frequencies, channel, figures


def feedback_capacitor(netlist):
    """Netlist lines that copy the preamplifier's capacitor from out to vn onto the node probe."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    devices, wires = [], []
    cell = None
    for line in lines:
        words = line.split("$", 1)[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            cell = words[1].lower()
        elif words[0].lower() == ".ends":
            cell = None
        elif cell in ("preamp", "preamp_core") and len(words) >= 4 and \
                sorted(word.lower() for word in words[1:3]) == ["out", "vn"]:
            if words[0][0] in "xX" and words[3].lower() == "cap_cmim":
                devices.append(words[4:])
            elif words[0][0] in "cC":
                wires.append(words[3])
    if len(devices) != 1:
        raise BenchError(f"the netlist holds {len(devices)} cap_cmim devices from out to vn in the preamplifier, not one")
    probe = [f"xcprobe probe 0 cap_cmim {' '.join(devices[0])}"]
    probe += [f"cprobe{index} probe 0 {wire}" for index, wire in enumerate(wires)]
    return probe


def read_window(path):
    """pre_out above vcm_pre and the clamp's sink from vp over its value at vcm_pre, from the window deck's wrdata file."""
    lines = path.read_text().splitlines()
    if len(lines) < 3 or len(lines[0].split()) != 2:
        raise BenchError(f"{path.name} does not hold a sweep of two columns")
    levels, sinks = [], []
    for row, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != 2:
            raise BenchError(f"{path.name} line {row} has {len(words)} fields, not 2")
        try:
            level, sink = float(words[0]), float(words[1])
        except ValueError:
            raise BenchError(f"{path.name} line {row} is not numeric") from None
        if not (math.isfinite(level) and math.isfinite(sink)):
            raise BenchError(f"{path.name} line {row} is not finite")
        if levels and level <= levels[-1]:
            raise BenchError(f"{path.name} line {row} does not rise in pre_out")
        levels.append(level)
        sinks.append(sink)
    if abs(levels[0]) > 1e-9:
        raise BenchError(f"{path.name} does not start at vcm_pre")
    return levels, [sink - sinks[0] for sink in sinks]


def clamp_line(levels, sinks):
    """The clamp's edge, slope and full scale: the line through the sink's 10% and 90% points of its value at the sweep's top."""
    full = sinks[-1]
    if not full > 0:
        raise BenchError("the clamp sinks nothing at the top of the window sweep")

    def level_at(share):
        for index in range(1, len(levels)):
            if sinks[index] >= share * full:
                part = (share * full - sinks[index - 1]) / (sinks[index] - sinks[index - 1])
                return levels[index - 1] + part * (levels[index] - levels[index - 1])
        raise BenchError(f"the clamp's sink never reaches {100 * share:g}% of its full scale")

    low, high = level_at(0.1), level_at(0.9)
    slope = 0.8 * full / (high - low)
    return low - 0.1 * full / slope, slope, full


def comparator_figures(log):
    """Threshold law, trips, hysteresis, delay and power-on pulse from the block deck."""
    codes, nodes = [], []
    for code, node, spike in re.findall(r"^threshold code=(\S+) node_mv=(\S*) spike_v=(\S*)", log, re.MULTILINE):
        if not node or not spike:
            raise BenchError(f"no operating point at threshold code {code}")
        if float(spike) > float(os.environ["SIGNOFF_VDD"]) / 2:
            raise BenchError(f"the spike pin is high at threshold code {code} with the input under both trips")
        codes.append(float(code))
        nodes.append(float(node))
    if codes != [float(code) for code in range(16)]:
        raise BenchError("the threshold node was not read at every code")

    # fit the threshold law and add the comparator's own offset
    mean_code, mean_node = sum(codes) / 16, sum(nodes) / 16
    step = sum((code - mean_code) * (node - mean_node) for code, node in zip(codes, nodes)) / \
        sum((code - mean_code) ** 2 for code in codes)
    zero = mean_node - step * mean_code
    trip_up = value(log, "trip_up_mv")
    offset = trip_up - (zero + 8 * step)
    figures = {
        "trip_zero_v": (zero + offset) * 1e-3,
        "trip_step_v": step * 1e-3,
        "hysteresis_v": value(log, "hysteresis_mv") * 1e-3,
        "cmp_delay_s": value(log, "cmp_delay_us") * 1e-6,
        "vdd_on_v": value(log, "vdd_on_v"),
        "por_s": value(log, "por_ms") * 1e-3,
    }
    return codes, nodes, offset, figures


def write_parameters(path, corner, figures):
    """The model's parameter file, one name and value a line."""
    names = ["vdd_on_v", "por_s", "iref_a", "vcm_pre_v", "vcm_out_v", "pre_gain", "pre_f_low_hz",
             "pre_f_high_hz", "code", "slow_fc_hz", "fast_fc_hz", "dda_gain", "dda_f_hz", "dda_offset_v",
             "trip_zero_v", "trip_step_v", "hysteresis_v", "cmp_delay_s", "noise_v_rthz", "electrode_gain",
             "clamp_edge_v", "clamp_tau_s", "clamp_slew_v_s"]
    lines = [f"# spike_channel model parameters at {corner}, written by model/characterise.py"]
    lines += [f"{name} {figures[name]:.9g}" for name in names]
    path.write_text("\n".join(lines) + "\n")


def compile_model(folder):
    """The model and its sweep bench, compiled by Icarus."""
    program = folder / "sweep.vvp"
    sources = [str(ROOT / "model" / "spike_channel.sv"), str(ROOT / "model" / "sweep_tb.sv")]
    print("model: compiling the model", file=sys.stderr, flush=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(program), *sources], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip()}")
    return program


def model_sweep(folder, program, parameters, code):
    """The model's gain from the pins to the comparator input over the sweep grid, run in Icarus."""
    start, stop, per_decade = SWEEP
    print("model: sweeping the model", file=sys.stderr, flush=True)
    done = subprocess.run(["vvp", "-n", str(program), f"+spike_channel_params={parameters}",
                           f"+fstart={start}", f"+fstop={stop}", f"+per_decade={per_decade}", f"+code={code}"],
                          cwd=folder, capture_output=True, text=True)
    (folder / "sweep.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"the model's sweep stopped with exit {done.returncode}; see sweep.log")
    found = re.findall(r"^sweep f_hz=(\S+) gain=(\S+)$", done.stdout, re.MULTILINE)
    expected = grid(start, stop, per_decade)
    if len(found) != len(expected):
        raise BenchError(f"the model's sweep gave {len(found)} points, not {len(expected)}")
    frequencies = [float(frequency) for frequency, _ in found]
    gains = [float(gain) for _, gain in found]
    for frequency, target in zip(frequencies, expected):
        if abs(frequency / target - 1) > 1e-6:
            raise BenchError(f"the model's sweep is off the grid at {frequency} Hz")
    if not all(math.isfinite(gain) and gain > 0 for gain in gains):
        raise BenchError("the model's sweep holds a gain that is not positive")
    return frequencies, gains


def model_clamp(folder, program, parameters, step_v):
    """The model's pre_out above vcm_pre a hold time after a step at the pins, run in Icarus."""
    print("model: stepping the model", file=sys.stderr, flush=True)
    done = subprocess.run(["vvp", "-n", str(program), f"+spike_channel_params={parameters}",
                           f"+step_v={step_v:.9g}", f"+hold_s={CLAMP_HOLD_S:g}"],
                          cwd=folder, capture_output=True, text=True)
    (folder / "model_clamp.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"the model's step stopped with exit {done.returncode}; see model_clamp.log")
    found = re.findall(r"^step pre_mv=(\S+)$", done.stdout, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the model's step printed {len(found)} levels, not one")
    try:
        level = float(found[0])
    except ValueError:
        raise BenchError(f"the model's step level is not a number: {found[0]!r}") from None
    if not math.isfinite(level):
        raise BenchError("the model's step level is not finite")
    return level


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    print(f"model: corner {corner} in {folder}", file=sys.stderr)
    try:
        # simulate the channel and the blocks
        netlist = channel_netlist(folder)
        log = run_deck(folder, "channel", "model channel", netlist, "channel.sp")
        frequencies, channel, figures = block_figures(read_transfers(folder / "transfers.txt"))
        for name in ("vcm_pre_v", "vcm_out_v", "dda_offset_v", "noise_out_mvrms", "code_chosen"):
            figures[name] = value(log, name)
        supply = value(log, "supply_v")
        if abs(supply - float(environment("SIGNOFF_VDD"))) > SUPPLY_TOLERANCE_V:
            raise BenchError(f"the channel ran at {supply:.4g} V, not at the corner's {environment('SIGNOFF_VDD')} V")
        log = run_deck(folder, "blocks", "model blocks", [], "blocks.sp")
        codes, nodes, offset, comparator = comparator_figures(log)
        figures.update(comparator)
        (folder / "trips.txt").write_text(
            "code trip_mv\n" + "".join(f"{int(code)} {node:.6g}\n" for code, node in zip(codes, nodes)))

        # measure the clamp's sink and the feedback capacitor
        probe = feedback_capacitor(Path(environment("SIGNOFF_NETLIST")).read_text())
        log = run_deck(folder, "window", "model window",
                       [f".param vcm_level={figures['vcm_pre_v']:.9g}", "vprobe probe 0 dc 0 ac 1", *probe], "window.sp")
        feedback_f = value(log, "feedback_ff") * 1e-15
        if not feedback_f > 0:
            raise BenchError("the feedback capacitor's copy measured no capacitance")
        edge, slope, full = clamp_line(*read_window(folder / "window.txt"))
        figures["clamp_edge_v"] = edge
        figures["clamp_tau_s"] = feedback_f / slope
        figures["clamp_slew_v_s"] = full / feedback_f

        # record the transistors' clamp after the electrode's fall
        log = run_deck(folder, "clamp", "model clamp", netlist, "clamp.sp")
        clamp_transistor_mv = value(log, "clamp_transistor_mv")
        if not clamp_transistor_mv > 0:
            raise BenchError(f"pre_out sits {clamp_transistor_mv:.4g} mV from vcm_pre after the fall, not above it")

        # write the parameters
        code = int(figures["code_chosen"])
        figures["code"] = code
        figures["iref_a"] = 1e-6
        # a white density at the electrode pins that gives the channel's whole noise at the
        # comparator's input through the channel's own transfer
        figures["noise_v_rthz"] = figures["noise_out_mvrms"] * 1e-3 / math.sqrt(figures["electrode_power_hz"])
        parameters = folder / "spike_channel.params"
        write_parameters(parameters, corner, figures)

        # find both band centres the same way
        inside = []
        for target in grid(*SWEEP):
            index = min(range(len(frequencies)), key=lambda position: abs(frequencies[position] / target - 1))
            if abs(frequencies[index] / target - 1) > 1e-6:
                raise BenchError(f"the channel's sweep has no point at {target:.6g} Hz")
            inside.append(index)
        channel_centre = peak([frequencies[index] for index in inside], [channel[index] for index in inside])
        program = compile_model(folder)
        model_frequencies, model_gains = model_sweep(folder, program, parameters, code)
        model_centre = peak(model_frequencies, model_gains)

        # step the model as the electrode fell
        clamp_model_mv = model_clamp(folder, program, parameters, -CLAMP_FALL_V * figures["electrode_gain"])
    except (BenchError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    # report
    printed = {
        "code_chosen": code,
        "pre_gain_db": 20 * math.log10(abs(figures["pre_gain"])),
        "pre_f_low_hz": figures["pre_f_low_hz"],
        "pre_f_high_hz": figures["pre_f_high_hz"],
        "slow_fc_hz": figures["slow_fc_hz"],
        "fast_fc_hz": figures["fast_fc_hz"],
        "cutoff_ratio": figures["fast_fc_hz"] / figures["slow_fc_hz"],
        "dda_gain": figures["dda_gain"],
        "dda_f_hz": figures["dda_f_hz"],
        "trip_code8_mv": (figures["trip_zero_v"] + 8 * figures["trip_step_v"]) * 1e3,
        "trip_step_mv": figures["trip_step_v"] * 1e3,
        "comparator_offset_mv": offset,
        "hysteresis_mv": figures["hysteresis_v"] * 1e3,
        "cmp_delay_us": figures["cmp_delay_s"] * 1e6,
        "vdd_on_v": figures["vdd_on_v"],
        "por_ms": figures["por_s"] * 1e3,
        "noise_out_mvrms": figures["noise_out_mvrms"],
        "noise_nv_rthz": figures["noise_v_rthz"] * 1e9,
        "electrode_gain": figures["electrode_gain"],
        "channel_centre_khz": channel_centre / 1e3,
        "model_centre_khz": model_centre / 1e3,
        "centre_error_pct": 100 * abs(model_centre - channel_centre) / channel_centre,
        "clamp_edge_mv": figures["clamp_edge_v"] * 1e3,
        "clamp_full_pa": full * 1e12,
        "feedback_ff": feedback_f * 1e15,
        "clamp_tau_us": figures["clamp_tau_s"] * 1e6,
        "clamp_slew_v_ms": figures["clamp_slew_v_s"] * 1e-3,
        "clamp_model_mv": clamp_model_mv,
        "clamp_transistor_mv": clamp_transistor_mv,
        "clamp_error_pct": 100 * abs(clamp_model_mv - clamp_transistor_mv) / abs(clamp_transistor_mv),
    }
    for name, number in printed.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
