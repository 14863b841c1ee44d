#!/usr/bin/env python3
"""Synthetic spike-pin records for the counter's tests.

Generated files in this folder (train_*.txt, cut_*.txt, garbled.txt) are written by this script.
Run it from the repository root: python3 tests/cases/make_cases.py
"""

from pathlib import Path

HERE = Path(__file__).parent
VDD = 3.3
STEP = 20e-6
END = 10e-3
STARTS = [1e-3, 3e-3, 5e-3, 7e-3, 9e-3]


def record(pulses, active="high"):
    """Rows of time, spike pin and marker; pulses are (rise, fall) pairs with 1 us edges."""
    rows = []
    for index in range(round(END / STEP) + 1):
        time = index * STEP
        level = 0.0
        for rise, fall in pulses:
            if rise <= time < fall:
                level = VDD
        if active == "low":
            level = VDD - level
        marker = 1.0 if any(start <= time < start + 0.6e-3 for start in STARTS) else 0.0
        rows.append(f" {time:.8e}  {level:.8e}  {marker:.8e} ")
    return " time  v(xdut.spike)  v(mark) \n" + "\n".join(rows) + "\n"


def write(name, text):
    (HERE / name).write_text(text)
    print(f"wrote tests/cases/{name}")


# Write one clean pulse per spike, from 0.2 ms to 0.75 ms after its start, in both polarities
clean = [(start + 0.2e-3, start + 0.75e-3) for start in STARTS]
write("train_five_high.txt", record(clean))
write("train_five_low.txt", record(clean, "low"))

# Write a train with two pulses in each window
write("train_double.txt", record([(start + offset, start + offset + 0.1e-3) for start in STARTS for offset in (0.1e-3, 0.35e-3)]))

# Write three detections, one late pulse and one stray pulse
mixed = clean[:3] + [(STARTS[3] + 0.7e-3, STARTS[3] + 0.9e-3), (8.2e-3, 8.3e-3)]
write("train_mixed.txt", record(mixed))

# Write pulses that rise before their spike and fall inside its window
write("train_early.txt", record([(start - 0.1e-3, start + 0.3e-3) for start in STARTS]))

# Write a record cut in the middle of a line, and one cut at a line boundary
whole = record(clean)
write("cut_mid_line.txt", whole[: len(whole) // 2 + 7])
lines = whole.splitlines(keepends=True)
write("cut_short.txt", "".join(lines[: len(lines) // 2]))

# Write a record with one garbled value
garbled = whole.splitlines(keepends=True)
garbled[100] = garbled[100].replace("e-03", "e-0x", 1)
write("garbled.txt", "".join(garbled))
