#!/usr/bin/env python3
"""Datasheet of the channel: its curves, and the tables between the markers of doc/datasheet.md.

Everything is read from the folder of one whole signoff run and from the model's records; nothing
is typed in. Each table and plot names the run that made it, given by --run-name and
--records-name.
"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "C0", "ss_cold": "C1", "ff_hot": "C3"}
DASHES = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
BAND_CODES = (0, 8, 15)
CODE_COLOURS = {0: "C2", 8: "C0", 15: "C4"}
THRESHOLD_CODES = 16
NOISE_TICKS_HZ = (300, 500, 1000, 2000, 5000)
SIZE_IN = (6.4, 4.0)
DPI = 100

# A sweep may stop short of its nominal end by its last step, as .noise does at 5 kHz.
SPAN_SLACK = 0.02
LEAST_POINTS = 10

CHANNEL = "schematic blocks with the extracted preamplifier"
MODEL = "real-number model"
# The runs that the plots' footnotes name, set from the arguments
RUNS = {"channel": "", "model": ""}

# wrdata files: bench, file, column names, nominal span of the scale
WAVES = {
    "preamp_gain": ("preamp_ac", "preamp_gain.txt", ("frequency", "gain_db"), (1e-3, 1e6)),
    "noise_density": ("preamp_noise", "noise_density.txt", ("frequency", "inoise_spectrum"), (300, 5e3)),
    "psrr": ("psrr", "psrr_sweep.txt", ("frequency", "pre_rejection_db", "channel_rejection_db"), (100, 200e3)),
    "spike": ("function", "function_spike.txt", ("time", "dda_mv", "spike"), (0.8e-3, 2.2e-3)),
}
BAND = ("band", ("frequency", "channel_db"), (100, 50e3))
DETECTION_HEADER = ("amplitude_uv", "spikes", "detected", "false_pulses")
FALSE_RATE_HEADER = ("code", "seconds", "pulses", "rate_per_s")


# Where each bench's figures come from
EXTRACTED = "schematic blocks with the extracted preamplifier"
SOURCES = {
    "stability": "schematic: the blocks' cores, each loop broken by a probe",
    "model": "model against the schematic blocks with the extracted preamplifier",
}

# Figures of the model bench shown in the datasheet, with their meaning
MODEL_FIGURES = (
    ("code_chosen", "cutoff code of both sections"),
    ("pre_gain_db", "preamplifier midband gain (dB)"),
    ("pre_f_low_hz", "preamplifier low corner (Hz)"),
    ("pre_f_high_hz", "preamplifier high corner (Hz)"),
    ("slow_fc_hz", "slow section cutoff (Hz)"),
    ("fast_fc_hz", "fast section cutoff (Hz)"),
    ("cutoff_ratio", "fast over slow cutoff"),
    ("dda_gain", "DDA gain"),
    ("dda_f_hz", "DDA closed-loop bandwidth (Hz)"),
    ("electrode_gain", "electrode divider, tissue to pins"),
    ("trip_code8_mv", "upper trip at threshold code 8 (mV)"),
    ("trip_step_mv", "trip step per threshold code (mV)"),
    ("comparator_offset_mv", "comparator offset (mV)"),
    ("hysteresis_mv", "hysteresis (mV)"),
    ("cmp_delay_us", "comparator delay, 2 mV overdrive (us)"),
    ("vdd_on_v", "supply detector level (V)"),
    ("por_ms", "power-on pulse (ms)"),
    ("noise_out_mvrms", "whole noise at the comparator input, 10 Hz to 100 kHz (mVrms)"),
    ("noise_nv_rthz", "model noise density at the electrode pins (nV/\u221aHz)"),
    ("channel_centre_khz", "band centre of the channel (kHz)"),
    ("model_centre_khz", "band centre of the model (kHz)"),
    ("centre_error_pct", "centre error (%)"),
    ("clamp_edge_mv", "clamp edge above vcm_pre (mV)"),
    ("clamp_tau_us", "clamp time constant on the feedback capacitor (us)"),
    ("clamp_slew_v_ms", "clamp's largest pull (V/ms)"),
    ("clamp_transistor_mv", "pre_out above vcm_pre 0.5 ms after a 10 mV fall, transistors (mV)"),
    ("clamp_model_mv", "the same, model (mV)"),
    ("clamp_error_pct", "clamp error (%)"),
)
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
VALUES_HEADER = ("row", "where", "value", "unit", "netlist")

# Rows of the README's results table, with their short labels
SUMMARY = (
    ("preamp_gain_min", "Preamplifier gain, lowest from 300 Hz to 5 kHz (dB)"),
    ("preamp_gain_max", "Preamplifier gain, highest from 300 Hz to 5 kHz (dB)"),
    ("noise", "Input-referred noise, 300 Hz to 5 kHz (uVrms)"),
    ("psrr", "Supply rejection at 1 kHz, input-referred (dB)"),
    ("band_centre", "Spike-band centre at the chosen code (kHz)"),
    ("detect_count", "Spikes detected with supply ripple and noise, of 10"),
    ("detect_false", "False pulses in that record"),
    ("trimmed_detect_count", "The same after the trim procedure, spikes of 10"),
    ("trimmed_detect_false", "False pulses in that record"),
    ("threshold_spread", "Threshold spread before trim (uV)"),
    ("supply_current", "Supply current (uA)"),
    ("stability", "Lowest phase margin (deg), schematic cores"),
    ("recovery_fall_count", "Spikes from 5 ms after a 10 mV electrode fall, of 3"),
    ("recovery_large_count", "Spikes after power-up with a 1.6 nF reference, of 3"),
    ("model_centre", "Model band centre against the transistors (%)"),
    ("model_clamp", "Model clamp level against the transistors (%)"),
)


class DataError(Exception):
    pass


def read_lines(path):
    """Non-blank lines of a text file that exists, is whole and holds more than a header."""
    print(f"reading {path}", file=sys.stderr)
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(f"{path}: cannot read it: {error.strerror}") from None
    except UnicodeDecodeError:
        raise DataError(f"{path}: not a text file") from None
    if text and not text.endswith("\n"):
        raise DataError(f"{path}: ends in the middle of a line, so it is truncated")
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise DataError(f"{path}: holds no data")
    return lines


def number(path, line_number, name, word, integer=False):
    """A finite number from one field, or an integer where the column counts."""
    try:
        value = float(word)
    except ValueError:
        raise DataError(f"{path} line {line_number}: {name} is not a number: {word!r}") from None
    if not math.isfinite(value):
        raise DataError(f"{path} line {line_number}: {name} is not finite")
    if integer:
        if value != int(value):
            raise DataError(f"{path} line {line_number}: {name} is not a whole number: {word!r}")
        return int(value)
    return value


def read_columns(path, names, separator=None):
    """Columns of a table under a header that must match the names."""
    lines = read_lines(path)
    header = [word.strip().lower() for word in lines[0].split(separator)]
    if tuple(header) != names:
        raise DataError(f"{path}: header must be {(separator or ' ').join(names)!r}, found {lines[0].strip()!r}")
    columns = {name: [] for name in names}
    for line_number, line in enumerate(lines[1:], start=2):
        words = line.split(separator)
        if len(words) != len(names):
            raise DataError(f"{path} line {line_number}: {len(words)} fields, not {len(names)}")
        for name, word in zip(names, words):
            columns[name].append(word.strip())
    return columns, len(lines) - 1


def read_wave(path, names, span):
    """Columns of an ngspice wrdata file with one scale, checked against its names and its scale's span."""
    words, rows = read_columns(path, names)
    columns = {name: [number(path, index + 2, name, word) for index, word in enumerate(column)]
               for name, column in words.items()}
    if rows < LEAST_POINTS:
        raise DataError(f"{path}: {rows} points, fewer than {LEAST_POINTS}")
    scale = columns[names[0]]
    for index in range(1, rows):
        if scale[index] <= scale[index - 1]:
            raise DataError(f"{path} line {index + 2}: {names[0]} does not rise")
    start, stop = span
    if scale[0] > start * (1 + SPAN_SLACK) or scale[-1] < stop * (1 - SPAN_SLACK):
        raise DataError(f"{path}: {names[0]} runs from {scale[0]:.6g} to {scale[-1]:.6g}, "
                        f"not {start:.6g} to {stop:.6g}, so the file is truncated or from another sweep")
    return columns


def read_trips(path):
    """Trip in mV for each threshold code, codes 0 to 15 in order."""
    words, rows = read_columns(path, ("code", "trip_mv"))
    codes = [number(path, index + 2, "code", word, integer=True) for index, word in enumerate(words["code"])]
    if codes != list(range(THRESHOLD_CODES)):
        raise DataError(f"{path}: codes must be 0 to {THRESHOLD_CODES - 1} in order, found {rows} rows")
    return codes, [number(path, index + 2, "trip_mv", word) for index, word in enumerate(words["trip_mv"])]


def read_detection(path):
    """Rows (amplitude_uv, spikes, detected, false_pulses) in rising amplitude."""
    words, rows = read_columns(path, DETECTION_HEADER, ",")
    records = []
    for index in range(rows):
        line_number = index + 2
        amplitude = number(path, line_number, "amplitude_uv", words["amplitude_uv"][index])
        spikes, detected, false_pulses = (number(path, line_number, name, words[name][index], integer=True)
                                          for name in DETECTION_HEADER[1:])
        if amplitude <= 0 or spikes <= 0 or not 0 <= detected <= spikes or false_pulses < 0:
            raise DataError(f"{path} line {line_number}: counts out of range: "
                            f"{amplitude} uV, {detected} of {spikes} detected, {false_pulses} false")
        records.append((amplitude, spikes, detected, false_pulses))
    amplitudes = [record[0] for record in records]
    if len(set(amplitudes)) != len(amplitudes):
        raise DataError(f"{path}: an amplitude appears twice")
    return sorted(records)


def read_false_rate(path):
    """Rows (code, seconds, pulses, rate_per_s) in rising code."""
    words, rows = read_columns(path, FALSE_RATE_HEADER, ",")
    records = []
    for index in range(rows):
        line_number = index + 2
        code = number(path, line_number, "code", words["code"][index], integer=True)
        seconds = number(path, line_number, "seconds", words["seconds"][index])
        pulses = number(path, line_number, "pulses", words["pulses"][index], integer=True)
        rate = number(path, line_number, "rate_per_s", words["rate_per_s"][index])
        if not 0 <= code < THRESHOLD_CODES or seconds <= 0 or pulses < 0:
            raise DataError(f"{path} line {line_number}: out of range: code {code}, {seconds} s, {pulses} pulses")
        if abs(rate - pulses / seconds) > 0.01 * max(rate, 1 / seconds):
            raise DataError(f"{path} line {line_number}: rate {rate:.6g}/s is not {pulses} pulses in {seconds:.6g} s")
        records.append((code, seconds, pulses, rate))
    codes = [record[0] for record in records]
    if len(set(codes)) != len(codes):
        raise DataError(f"{path}: a code appears twice")
    return sorted(records)


def read_inputs(run, model):
    """Every curve, read and checked before anything is drawn."""
    spec = run / "spec"
    data = {}

    # channel benches at every corner
    for key, (bench, name, names, span) in WAVES.items():
        corners = ("tt",) if bench == "function" else CORNERS
        data[key] = {corner: read_wave(spec / bench / corner / name, names, span) for corner in corners}
    bench, names, span = BAND
    data["band"] = {corner: {code: read_wave(spec / bench / corner / f"band_code{code}.txt", names, span)
                             for code in BAND_CODES} for corner in CORNERS}
    data["trip"] = {corner: read_trips(spec / "model" / corner / "trips.txt") for corner in CORNERS}

    # model records at the corners that were run
    present = [corner for corner in CORNERS if (model / corner).is_dir()]
    if not present:
        raise DataError(f"{model}: no model records at any of {', '.join(CORNERS)}")
    data["detection"] = {corner: read_detection(model / corner / "detection.csv") for corner in present}
    data["false_rate"] = {corner: read_false_rate(model / corner / "false_rate.csv") for corner in present}
    return data


def read_config(path):
    """The [[spec]] rows of a signoff configuration and of the files that it includes, in their order."""
    try:
        config = tomllib.loads(path.read_text())
    except OSError as error:
        raise DataError(f"{path}: cannot read it: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DataError(f"{path}: not TOML: {error}") from None
    included = config.get("include", [])
    rows = []
    for name in [included] if isinstance(included, str) else included:
        rows += read_config(Path(name))
    return rows + config.get("spec", [])


def read_csv(path, names):
    """Columns of a CSV file with quoted fields, under a header that must match the names."""
    import csv
    lines = read_lines(path)
    table = list(csv.reader(lines))
    if tuple(field.strip().lower() for field in table[0]) != names:
        raise DataError(f"{path}: header must be {','.join(names)!r}, found {lines[0].strip()!r}")
    columns = {name: [] for name in names}
    for line_number, fields in enumerate(table[1:], start=2):
        if len(fields) != len(names):
            raise DataError(f"{path} line {line_number}: {len(fields)} fields, not {len(names)}")
        for name, field in zip(names, fields):
            columns[name].append(field)
    return columns, len(table) - 1


def read_values(path):
    """Figures of the run's rows: row -> [(corner, what, value, unit, netlist)].

    'what' is None for a corner's one figure, a sample's number, or the statistic that the run took
    over a row's samples, as in 'tt, sigma of 40 samples'.
    """
    words, rows = read_csv(path, VALUES_HEADER)
    values = {}
    for index in range(rows):
        line_number = index + 2
        where = words["where"][index].strip().strip('"')
        sample = re.fullmatch(r"(\w+) sample (\d+)", where)
        summary = re.fullmatch(r"(\w+), (.+ of \d+ samples)", where)
        if re.fullmatch(r"\w+", where):
            corner, what = where, None
        elif sample:
            corner, what = sample.group(1), int(sample.group(2))
        elif summary:
            corner, what = summary.group(1), summary.group(2)
        else:
            raise DataError(f"{path} line {line_number}: where is not a corner, 'CORNER sample N' or "
                            f"'CORNER, STATISTIC of N samples': {where!r}")
        value = number(path, line_number, "value", words["value"][index])
        values.setdefault(words["row"][index], []).append(
            (corner, what, value, words["unit"][index], words["netlist"][index]))
    return values


def read_figures(path):
    """The 'name = number' lines that a bench printed."""
    figures = {}
    for line_number, line in enumerate(read_lines(path), start=1):
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = number(path, line_number, match.group(1), match.group(2))
    return figures


def read_tables(run, config, model):
    """Everything that the datasheet's tables need, read and checked before anything is written."""
    spec = run / "spec"
    return {
        "rows": read_config(config),
        "values": read_values(spec / "values.csv"),
        "model": {corner: read_figures(spec / "model" / corner / "command.log") for corner in CORNERS},
    }


def figure_text(value):
    """A figure to four significant digits, as a table shows it, and whole from a thousand up."""
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    if 1e3 <= abs(value) < 1e6:
        return f"{value:.0f}"
    return f"{value:.4g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    unit = row.get("unit", "")
    if low is not None and high is not None:
        text = f"{figure_text(low)}" if low == high else f"{figure_text(low)} to {figure_text(high)}"
    elif low is not None:
        text = f"at least {figure_text(low)}"
    else:
        text = f"at most {figure_text(high)}"
    return f"{text} {unit}".strip()


def worst_sample(row, samples):
    """The sample nearest its row's limit, for a row that every sample must hold."""
    return min(samples, key=lambda value: margin(row, value))


def margin(row, value):
    """Distance to the nearer limit, positive when the figure meets it."""
    distances = []
    if row.get("min") is not None:
        distances.append(value - row["min"])
    if row.get("max") is not None:
        distances.append(row["max"] - value)
    return min(distances)


def row_cells(row, values):
    """A row's figure at each corner, its margins, and notes on the samples behind them."""
    name = row["name"]
    cells, margins, notes = [], [], set()
    for corner in CORNERS:
        here = [value for value in values or [] if value[0] == corner]
        if not here:
            # mismatch samples run at the typical corner
            corners = ("tt",) if row.get("samples") else row.get("corners", CORNERS)
            cells.append("not run" if corner in corners else "\u2014")
            continue
        summaries = [value for value in here if isinstance(value[1], str)]
        samples = [value for value in here if isinstance(value[1], int)]
        if summaries:
            # the statistic that the run took over the samples, which the limit holds
            figure = summaries[0][2]
            notes.add(summaries[0][1])
        elif samples:
            figure = worst_sample(row, [value[2] for value in samples])
            notes.add(f"worst of {len(samples)} samples")
        elif len(here) > 1:
            raise DataError(f"{name}: {len(here)} figures at {corner}, none of them a sample")
        else:
            figure = here[0][2]
        margins.append(margin(row, figure))
        cells.append(figure_text(figure))
    return cells, margins, notes


def rows_table(tables, run_name):
    """One line for each row of the specification: limit, figure at each corner, margin and source."""
    lines = [
        f"Run: {run_name}. Source of each figure: the schematic blocks with the extracted preamplifier "
        "unless the Source column says otherwise. A row that holds mismatch samples shows the statistic "
        "that its limit holds. A dash marks a corner where the row does not run: rows of mismatch samples "
        "run at tt, and a row limited to tt gives its reason in `signoff/spike_channel.toml`. "
        "Stretch rows gate nothing. Whether a row is signed off is the run's "
        "verdict and `signoff/pending`, not this table.",
        "",
        "| Row | Limit | tt | ss_cold | ff_hot | Least margin | Source |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in tables["rows"]:
        name = row["name"]
        bench = row["figure"].split(".")[0]
        values = tables["values"].get(name)
        label = f"{name}{' (stretch)' if row.get('stretch') else ''}: {row.get('about', '')}"
        cells, margins, notes = row_cells(row, values)
        if values is None:
            least = "no figure in this run"
        elif not margins:
            least = "no figure at these corners"
        else:
            least = f"{figure_text(min(margins))} {row.get('unit', '')}".strip()
        source = SOURCES.get(bench, EXTRACTED)
        if notes:
            source += f"; {', '.join(sorted(notes))}"
        lines.append(f"| {label} | {limit_text(row)} | {' | '.join(cells)} | {least} | {source} |")
    return lines


def summary_table(tables, run_name):
    """The main rows for the README, from the same run and in the same form as the datasheet's."""
    rows = {row["name"]: row for row in tables["rows"]}
    lines = [
        f"From {run_name}; schematic blocks with the extracted preamplifier, except where a row says "
        "otherwise. Every row of the sign-off is in `doc/datasheet.md`.",
        "",
        "| Row | Limit | tt | ss_cold | ff_hot |",
        "|---|---|---|---|---|",
    ]
    for name, label in SUMMARY:
        if name not in rows:
            raise DataError(f"README summary: no row {name} in the configuration")
        row = rows[name]
        values = tables["values"].get(name)
        if values is None:
            raise DataError(f"README summary: row {name} has no figure in this run")
        cells, _, notes = row_cells(row, values)
        if notes:
            label += f" ({', '.join(sorted(notes))})"
        lines.append(f"| {label} | {limit_text(row)} | {' | '.join(cells)} |")
    return lines


def model_table(tables, run_name):
    """The model bench's figures at each corner."""
    lines = [
        f"Run: {run_name}, the `model` bench at each corner. Block figures are the schematic blocks with "
        "the extracted preamplifier; the model's centre is the real-number model with these parameters.",
        "",
        "| Figure | tt | ss_cold | ff_hot |",
        "|---|---|---|---|",
    ]
    for key, meaning in MODEL_FIGURES:
        cells = []
        for corner in CORNERS:
            figures = tables["model"][corner]
            if key not in figures:
                raise DataError(f"model bench at {corner}: it printed no {key}")
            cells.append(figure_text(figures[key]))
        lines.append(f"| {meaning} (`{key}`) | {' | '.join(cells)} |")
    return lines


def corner_table(heading, present, records, cell):
    """A table with one line for each key (a record's first field) and one column for each corner."""
    lines = [f"| {heading} | {' | '.join(present)} |", "|---|" + "---|" * len(present)]
    for key in sorted({row[0] for corner in present for row in records[corner]}):
        match = {corner: [row for row in records[corner] if row[0] == key] for corner in present}
        cells = [cell(match[corner][0]) if match[corner] else "not run" for corner in present]
        lines.append(f"| {figure_text(key)} | {' | '.join(cells)} |")
    return lines


def false_cell(row):
    code, seconds, pulses, rate = row
    if pulses == 0:
        return f"0 in {figure_text(seconds)} s (under {figure_text(1 / seconds)}/s)"
    return f"{pulses} in {figure_text(seconds)} s ({figure_text(rate)}/s)"


def records_tables(detection, false_rate, records_name):
    """Detection and false pulses from the model's records, at the corners that were run."""
    present = [corner for corner in CORNERS if corner in detection]
    missing = [corner for corner in CORNERS if corner not in detection]
    lines = [f"Model figures, from {records_name}."]
    if missing:
        lines.append(f"Not run at {', '.join(missing)}.")
    lines += ["", "Spikes detected of those driven, and false pulses in the same record, threshold code 8:", ""]
    lines += corner_table("Spike at the tissue (uV)", present, detection,
                          lambda row: f"{row[2]} of {row[1]}, {row[3]} false")
    lines += ["", "False pulses in the channel's own noise, no spikes:", ""]
    lines += corner_table("Threshold code", present, false_rate, false_cell)
    return lines


def fill(text, section, lines, path):
    """Put the lines between a section's markers of the datasheet."""
    begin = re.search(rf"^<!-- {section} begin[^\n]*-->\n", text, re.MULTILINE)
    end = re.search(rf"^<!-- {section} end -->$", text, re.MULTILINE)
    if not begin or not end or end.start() < begin.end():
        raise DataError(f"{path}: no '<!-- {section} begin ... -->' followed by '<!-- {section} end -->'")
    return text[:begin.end()] + "\n".join(lines) + "\n" + text[end.start():]


def new_figure(pyplot):
    figure, axes = pyplot.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.grid(True, which="major", alpha=0.4)
    axes.grid(True, which="minor", alpha=0.15)
    return figure, axes


def save(pyplot, figure, title, source, path):
    """Title, source footnote and file; print the file's name."""
    figure.suptitle(title, fontsize=11)
    run = RUNS["model"] if source == MODEL else RUNS["channel"]
    figure.text(0.01, 0.01, f"Drawn by tools/datasheet.py. Source: {source}. Run: {run}", fontsize=6, color="0.35", wrap=True)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    try:
        figure.savefig(path, dpi=DPI)
    except OSError as error:
        raise DataError(f"{path}: cannot write it: {error.strerror}") from None
    pyplot.close(figure)
    print(path)


def plain(axis, ticks=None):
    """Plain numbers on a log axis, at the given ticks or at every decade's steps."""
    from matplotlib.ticker import FuncFormatter, NullFormatter
    formatter = FuncFormatter(lambda value, position: f"{value:g}")
    axis.set_major_formatter(formatter)
    if ticks:
        axis.set_ticks(ticks)
        axis.set_minor_formatter(NullFormatter())
    else:
        axis.set_minor_formatter(formatter)


def key(axes, colours, dashes, location):
    """One legend with the colours' meanings, then the dashes'."""
    from matplotlib.lines import Line2D
    handles = [Line2D([], [], color=colour, label=label) for label, colour in colours]
    handles += [Line2D([], [], color="0.3", linestyle=dash, label=label) for label, dash in dashes]
    axes.legend(handles=handles, fontsize=8, loc=location)


def draw_preamp_gain(pyplot, curves, path):
    figure, axes = new_figure(pyplot)
    for corner, wave in curves.items():
        axes.semilogx(wave["frequency"], wave["gain_db"], DASHES[corner], color=COLOURS[corner], label=corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.legend(fontsize=8)
    save(pyplot, figure, "Preamplifier gain", f"preamp_ac bench, {CHANNEL}", path)


def draw_noise(pyplot, curves, path):
    figure, axes = new_figure(pyplot)
    for corner, wave in curves.items():
        density = [value * 1e9 for value in wave["inoise_spectrum"]]
        axes.loglog(wave["frequency"], density, DASHES[corner], color=COLOURS[corner], label=corner)
    plain(axes.xaxis, NOISE_TICKS_HZ)
    plain(axes.yaxis)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Noise density (nV/\u221aHz)")
    axes.legend(fontsize=8)
    save(pyplot, figure, "Input-referred noise of the preamplifier, at the tissue",
         f"preamp_noise bench, {CHANNEL}", path)


def draw_band(pyplot, curves, path):
    figure, axes = new_figure(pyplot)
    for corner, codes in curves.items():
        for code, wave in codes.items():
            axes.semilogx(wave["frequency"], wave["channel_db"], DASHES[corner], color=CODE_COLOURS[code],
                          linewidth=1.6 if corner == "tt" else 0.9)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain, tissue to DDA output (dB)")
    key(axes, [(f"code {code}", CODE_COLOURS[code]) for code in BAND_CODES],
        [(corner, DASHES[corner]) for corner in curves], "lower center")
    save(pyplot, figure, "Channel gain at cutoff codes 0, 8 and 15", f"band bench, {CHANNEL}", path)


def draw_trip(pyplot, trips, path):
    figure, axes = new_figure(pyplot)
    for corner, (codes, trip_mv) in trips.items():
        axes.plot(codes, trip_mv, DASHES[corner], marker="o", markersize=3, color=COLOURS[corner], label=corner)
    axes.set_xlabel("Threshold code")
    axes.set_ylabel("Trip above vcm_out (mV)")
    axes.set_xticks(range(THRESHOLD_CODES))
    axes.legend(fontsize=8)
    save(pyplot, figure, "Trip at the DDA output against threshold code", "model bench, schematic of the comparator and bias blocks", path)


def draw_psrr(pyplot, curves, path):
    figure, axes = new_figure(pyplot)
    for corner, wave in curves.items():
        axes.semilogx(wave["frequency"], wave["pre_rejection_db"], "-", color=COLOURS[corner])
        axes.semilogx(wave["frequency"], wave["channel_rejection_db"], "--", color=COLOURS[corner])
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Supply rejection, input-referred (dB)")
    key(axes, [(corner, COLOURS[corner]) for corner in curves],
        [("preamplifier output", "-"), ("comparator input", "--")], "lower left")
    save(pyplot, figure, "Supply rejection referred to the tissue", f"psrr bench, {CHANNEL}", path)


def draw_spike(pyplot, wave, path):
    figure, axes = new_figure(pyplot)
    milliseconds = [value * 1e3 for value in wave["time"]]
    axes.plot(milliseconds, wave["dda_mv"], color="C0", label="DDA output")
    axes.set_xlabel("Time (ms)")
    axes.set_ylabel("DDA output above vcm_out (mV)", color="C0")
    pin = axes.twinx()
    pin.plot(milliseconds, wave["spike"], color="C3", linewidth=1.0, label="spike pin")
    pin.set_ylabel("Spike pin (V)", color="C3")
    handles = axes.get_lines() + pin.get_lines()
    axes.legend(handles=handles, labels=[line.get_label() for line in handles], fontsize=8, loc="upper right")
    save(pyplot, figure, "One detected spike at tt", f"function bench, {CHANNEL}", path)


def draw_detection(pyplot, records, path):
    figure, axes = new_figure(pyplot)
    for corner, rows in records.items():
        amplitudes = [row[0] for row in rows]
        probability = [row[2] / row[1] for row in rows]
        axes.plot(amplitudes, probability, DASHES[corner], marker="o", markersize=3, color=COLOURS[corner],
                  label=corner)
    axes.set_xlabel("Spike amplitude (uV)")
    axes.set_ylabel("Detection probability")
    axes.set_ylim(-0.03, 1.03)
    axes.legend(fontsize=8)
    save(pyplot, figure, "Detection probability against spike amplitude", MODEL, path)


def draw_false_rate(pyplot, records, path):
    """Counts of zero stand as upper bounds at one pulse over the record."""
    from matplotlib.lines import Line2D
    figure, axes = new_figure(pyplot)
    for corner, rows in records.items():
        # set the corners apart, so that their bounds at the same code stay visible
        shift = 0.15 * (CORNERS.index(corner) - 1)
        counted = [(row[0] + shift, row[3]) for row in rows if row[2] > 0]
        bounds = [(row[0] + shift, 1 / row[1]) for row in rows if row[2] == 0]
        axes.plot([point[0] for point in counted], [point[1] for point in counted], DASHES[corner], marker="o",
                  markersize=4, color=COLOURS[corner], label=corner)
        axes.plot([point[0] for point in bounds], [point[1] for point in bounds], linestyle="none", marker="v",
                  markersize=6, markerfacecolor="none", color=COLOURS[corner])
    axes.set_yscale("log")
    axes.set_xlabel("Threshold code")
    axes.set_ylabel("False pulses per second")
    axes.set_xticks(range(THRESHOLD_CODES))
    axes.set_xlim(-0.5, THRESHOLD_CODES - 0.5)
    handles = axes.get_legend_handles_labels()[0]
    handles.append(Line2D([], [], linestyle="none", marker="v", markersize=6, markerfacecolor="none", color="0.3",
                          label="none seen: below 1/record length"))
    axes.legend(handles=handles, fontsize=8)
    save(pyplot, figure, "False pulses against threshold code", MODEL, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from a sign-off run and the model's records.")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/spike_channel"),
                        help="folder of one whole signoff run of signoff/spike_channel.toml")
    parser.add_argument("--model", type=Path, default=Path("build/model"),
                        help="folder of the model's records, one subfolder for each corner")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"), help="folder for the PNG files")
    parser.add_argument("--config", type=Path, default=Path("signoff/spike_channel.toml"),
                        help="configuration of the run, for the rows' limits")
    parser.add_argument("--sheet", type=Path, default=Path("doc/datasheet.md"),
                        help="datasheet whose generated sections are rewritten")
    parser.add_argument("--readme", type=Path, default=Path("README.md"),
                        help="README whose results table is rewritten")
    parser.add_argument("--run-name", required=True,
                        help="the run that made --run, as the tables and plots name it")
    parser.add_argument("--records-name", required=True,
                        help="the runs that made --model, as the records' tables name them")
    args = parser.parse_args(argv)

    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        print("datasheet: error: matplotlib is missing; run it with the venv that make datasheet builds",
              file=sys.stderr)
        return 2

    try:
        # read every input
        RUNS.update(channel=args.run_name, model=args.records_name)
        data = read_inputs(args.run, args.model)
        tables = read_tables(args.run, args.config, args.model)
        sheet = args.sheet.read_text()
        readme = fill(args.readme.read_text(), "results", summary_table(tables, args.run_name), args.readme)
        sheet = fill(sheet, "rows", rows_table(tables, args.run_name), args.sheet)
        sheet = fill(sheet, "model", model_table(tables, args.run_name), args.sheet)
        sheet = fill(sheet, "records", records_tables(data["detection"], data["false_rate"], args.records_name),
                     args.sheet)

        # draw the curves
        args.out.mkdir(parents=True, exist_ok=True)
        print(f"writing {args.out}", file=sys.stderr)
        draw_preamp_gain(pyplot, data["preamp_gain"], args.out / "preamp_gain.png")
        draw_noise(pyplot, data["noise_density"], args.out / "noise_density.png")
        draw_band(pyplot, data["band"], args.out / "band.png")
        draw_trip(pyplot, data["trip"], args.out / "trip.png")
        draw_psrr(pyplot, data["psrr"], args.out / "psrr.png")
        draw_spike(pyplot, data["spike"]["tt"], args.out / "spike.png")
        draw_detection(pyplot, data["detection"], args.out / "detection.png")
        draw_false_rate(pyplot, data["false_rate"], args.out / "false_rate.png")
        args.sheet.write_text(sheet)
        args.readme.write_text(readme)
        print(args.sheet)
        print(args.readme)
    except DataError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"datasheet: error: {error.filename}: {error.strerror}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
