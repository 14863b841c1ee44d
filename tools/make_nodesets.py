#!/usr/bin/env python3
"""Nodesets for the channel's benches and for an SoC's instance of it."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "benches" / "nodesets" / "channel.spice"
STABILITY = ROOT / "benches" / "nodesets" / "stability.spice"
CORNER_FILES = (ROOT / "signoff" / "spike_channel.limits.toml", ROOT / "benches" / "crossings.toml")

# nets of the stability bench that stand for one net of the channel
ALIASES = {"xpre.vn": ["pre_vn", "pre_vg"], "slow": ["slow", "slow_fb"], "fast": ["fast", "fast_fb"],
           "dda_out": ["dda_out", "dda_div"], "por": ["por", "por_bias"]}
PINS = ("inp", "inn", "iref", "spike")
NOMINAL_CODE = 8
WEIGHTS = (1, 2, 4, 8)
TYPICAL = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27, "res": "typ", "cap": "typ"}
NEAR_STEP = 0.1
LAST = re.compile(r"^\.nodeset v\(([^)]+)\)=\{?([-0-9.e+]+)", re.MULTILINE)
NODE = re.compile(r"^\.ic v\(([^)]+)\) = (\S+)$")

# the kit's corner sections as numbers: the process from the gate oxides, the passives from the poly sheet
PROCESS = {"ss": -1.0, "tt": 0.0, "ff": 1.0, "sf": 0.0, "fs": 0.0}
PASSIVES = {"wcs": 1.0, "typ": 0.0, "bcs": -1.0}
HEADER = """* The process and the passives as numbers that the kit's corner sections set:
* nodeset_process is -1 at ss, 0 at tt, sf and fs, and +1 at ff; nodeset_passives is +1 at wcs,
* 0 at typ and -1 at bcs. Both need the kit's corner or mismatch sections, which set these parameters.
.param nodeset_process = {(2 - sg13g2_hv_nmos_toxo - sg13g2_hv_pmos_toxo)/0.08}
.param nodeset_passives = {(rsh_rppd - 260)/26}"""

DECK = """nodesets: operating point of the channel
.include {root}/cells/spike_channel.spice
.include fixture.spice
.include dut.spice
{nodesets}
.param vdd={vdd} tcode={tcode} ccode={ccode}
.temp {temp}
.options method=gear reltol=1e-4
.control
set num_threads=1
{analysis}
wrnodev state.ic
.endc
.end
"""


def load_corners():
    """The locked corners and the crossings, in the order of their files."""
    corners = []
    for path in CORNER_FILES:
        for corner in tomllib.loads(path.read_text()).get("corner", []):
            corners.append({"name": corner["name"], "process": corner["process"], "vdd": float(corner["vdd"]),
                            "temp": float(corner["temp"]), "res": corner.get("res", "typ"),
                            "cap": corner.get("cap", "typ"), "crossing": path == CORNER_FILES[1]})
    return corners


def coordinates(corner):
    """The fit's variables at a corner: 1, the supply's offset and its square, the process and the passives."""
    offset = corner["vdd"] - 3.3
    return [1.0, offset, offset * offset, PROCESS[corner["process"]], PASSIVES[corner["res"]]]


def plain(nodes):
    return "\n".join(f".nodeset v({name})={value:.6g}" for name, value in nodes.items())


def run(folder, nodesets, corner, analysis="op", tcode=NOMINAL_CODE, ccode=NOMINAL_CODE, vdd=None):
    """Run one analysis at a corner and return the last state and whether Newton's method fell back."""
    fixture = (ROOT / "benches" / "fixture.spice").read_text()
    fixture = fixture.replace("mos_tt", "mos_" + corner["process"]).replace("res_typ", "res_" + corner["res"])
    fixture = fixture.replace("cap_typ", "cap_" + corner["cap"])
    (folder / "fixture.spice").write_text(fixture)
    # the benches' channel and load without their nodesets file: only the nodesets given here apply
    dut = (ROOT / "benches" / "dut.spice").read_text()
    (folder / "dut.spice").write_text(re.sub(r"(?m)^\.include nodesets/channel\.spice$", "", dut))
    deck = DECK.format(root=ROOT, nodesets=nodesets, vdd=corner["vdd"] if vdd is None else vdd,
                       temp=corner["temp"], analysis=analysis, tcode=tcode, ccode=ccode)
    (folder / "deck.sp").write_text(deck)
    (folder / "state.ic").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    fell_back = ("Transient op" in log or "stepping failed" in log or "aborted" in log
                 or "no convergence" in log.lower())
    if result.returncode != 0 or not (folder / "state.ic").exists():
        if fell_back:
            return {}, True
        raise RuntimeError(f"ngspice failed, see {folder / 'deck.log'}")
    state = {}
    for line in (folder / "state.ic").read_text().splitlines():
        match = NODE.match(line.strip())
        if match:
            state[match.group(1)] = float(match.group(2))
    return state, fell_back


def channel_nodes(state):
    """Keep the nodes inside the channel and on its pins, which every bench shares."""
    return {name: value for name, value in state.items() if name.startswith("xdut.") or name in PINS}


def settle(folder, start_state, start, target, tcode=NOMINAL_CODE, ccode=NOMINAL_CODE):
    """Settle the channel at target from a settled state at start.

    Newton's method first starts from that state. Where it does not converge, the supply source and
    then the temperature are swept from the start's to the target's with the start's models, each
    point starting from the last, and Newton's method then settles at the target's models."""
    label = f"{target['name']} ({target['process']} {target['vdd']} V {target['temp']:g} C {target['res']})"
    print(f"nodesets: Newton's method at {label} from {start['name']}", file=sys.stderr)
    end, fell_back = run(folder, plain(start_state), target, tcode=tcode, ccode=ccode)
    if not fell_back:
        check_electrode(end, label)
        return channel_nodes(end)
    print(f"nodesets: sweeps of the supply and the temperature from {start['name']} to {label}", file=sys.stderr)
    state = start_state
    if target["vdd"] != start["vdd"]:
        step = 0.02 if target["vdd"] > start["vdd"] else -0.02
        end, fell_back = run(folder, plain(state), start, f"op\ndc vsup {start['vdd']} {target['vdd']} {step}",
                             tcode=tcode, ccode=ccode)
        if fell_back:
            raise RuntimeError(f"the supply sweep to {label} did not converge")
        state = channel_nodes(end)
    if target["temp"] != start["temp"]:
        step = 5 if target["temp"] > start["temp"] else -5
        moved = dict(start, vdd=target["vdd"])
        end, fell_back = run(folder, plain(state), moved, f"op\ndc temp {start['temp']:g} {target['temp']:g} {step}",
                             tcode=tcode, ccode=ccode)
        if fell_back:
            raise RuntimeError(f"the temperature sweep to {label} did not converge")
        state = channel_nodes(end)
    end, fell_back = run(folder, plain(state), target, tcode=tcode, ccode=ccode)
    if fell_back:
        raise RuntimeError(f"Newton's method did not converge at {label}")
    check_electrode(end, label)
    return channel_nodes(end)


def check_electrode(state, label):
    electrode = abs(state["inp"] - state["el_rec"])
    if electrode > 1e-6:
        raise RuntimeError(f"at {label} the electrode is {electrode * 1e3:.3f} mV off its DC level, so the state is not settled")


def flip_bits(folder, state, known, corner):
    """Each bit's step at one corner: the change of every node when that bit flips from the nominal code.

    Newton's method starts from the state plus the step known from tt. Where it does not converge,
    the pin's source is swept from one level to the other, each point starting from the last.
    The threshold code's top bit is flipped from code 9 to code 1, not from 8 to 0: at code 0 the
    comparator's hysteresis window holds the DDA output's rest, so its operating point has a high and
    a low solution, and a step taken there puts every lower code's comparator in the high state."""
    bits = {}
    ends = {("tcode", NOMINAL_CODE): state, ("ccode", NOMINAL_CODE): state}
    vdd = corner["vdd"]
    for code, pins in ("tcode", "vth"), ("ccode", "vcs"):
        for index, weight in enumerate(WEIGHTS):
            base = NOMINAL_CODE | 1 if (code, weight) == ("tcode", 8) else NOMINAL_CODE
            start = ends[code, base]
            flipped = base ^ weight
            step = 1 if flipped & weight else -1
            change = known.get((code, weight), {})
            guess = "\n".join(f".nodeset v({name})={value + change.get(name, 0.0) * step:.6g}"
                              for name, value in start.items())
            print(f"nodesets: Newton's method at {code} {flipped}, {corner['name']}", file=sys.stderr)
            end, fell_back = run(folder, guess, corner, **{code: flipped})
            if fell_back:
                print(f"nodesets: Newton's method along {pins}{index} to {code} {flipped}", file=sys.stderr)
                levels = (0, vdd) if step > 0 else (vdd, 0)
                sweep = f"op\ndc {pins}{index} {levels[0]} {levels[1]} {0.01 * step}"
                end, fell_back = run(folder, plain(start), corner, sweep, **{code: base})
            if fell_back:
                raise RuntimeError(f"Newton's method did not converge along {pins}{index} at {corner['name']}")
            end = channel_nodes(end)
            ends[code, flipped] = end
            bits[code, weight] = {name: (end[name] - start[name]) * step for name in state}
    return bits


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting, for the fit's normal equations."""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for col in range(size):
        pivot = max(range(col, size), key=lambda row: abs(rows[row][col]))
        rows[col], rows[pivot] = rows[pivot], rows[col]
        if abs(rows[col][col]) < 1e-12:
            raise RuntimeError("the corners do not determine the fit")
        for row in range(col + 1, size):
            factor = rows[row][col] / rows[col][col]
            for k in range(col, size + 1):
                rows[row][k] -= factor * rows[col][k]
    result = [0.0] * size
    for col in reversed(range(size)):
        result[col] = (rows[col][size] - sum(rows[col][k] * result[k] for k in range(col + 1, size))) / rows[col][col]
    return result


def fit(points, weights):
    """Weighted least squares of each node over [1, vdd - 3.3, (vdd - 3.3)^2, process, passives]."""
    names = points[0][1].keys()
    xs = [coordinates(corner) for corner, _ in points]
    normal = [[sum(w * x[i] * x[j] for x, w in zip(xs, weights)) for j in range(5)] for i in range(5)]
    fits, largest = {}, {}
    for name in names:
        ys = [state[name] for _, state in points]
        right = [sum(w * x[i] * y for x, y, w in zip(xs, ys, weights)) for i in range(5)]
        coefficients = solve(normal, right)
        fits[name] = coefficients
        for (corner, _), x, y in zip(points, xs, ys):
            error = abs(sum(c * v for c, v in zip(coefficients, x)) - y)
            largest[corner["name"]] = max(largest.get(corner["name"], (0.0, "")), (error, name))
    for corner, (error, name) in largest.items():
        print(f"nodesets: largest fit error at {corner}: {error * 1e3:.2f} mV, {name}", file=sys.stderr)
    return fits


def parabola(low, middle, high, name):
    """Offset, slope and bend in the supply through the steps at 3.0, 3.3 and 3.6 V."""
    return (middle[name], (high[name] - low[name]) / 0.6, (high[name] + low[name] - 2 * middle[name]) / 0.18)


def expression(coefficients, steps):
    """A node's nodeset: the fit plus, for each bit of both codes, a step that is a parabola in the supply."""
    variables = ("", "*(vdd - 3.3)", "*(vdd - 3.3)^2", "*nodeset_process", "*nodeset_passives")
    terms = [f"{coefficients[0]:.6g}"]
    terms += [f"{c:.6g}{v}" for c, v in zip(coefficients[1:], variables[1:]) if abs(c) >= 1e-9]
    for (code, weight), (change, slope, bend) in steps.items():
        if max(abs(change), abs(slope) * 0.3, abs(bend) * 0.09) > 1e-3:
            nominal = 1 if NOMINAL_CODE & weight else 0
            step = f"{change:.6g} + {slope:.6g}*(vdd - 3.3) + {bend:.6g}*(vdd - 3.3)^2"
            terms.append(f"({step})*(bit({code}, {weight}) - {nominal})")
    return "{" + " + ".join(terms) + "}"


def write(path, fits, steps):
    """Write one nodeset file."""
    lines = ["* Channel nodesets, written by tools/make_nodesets.py; do not edit",
             "* Each node is a parabola in the supply plus a term in the process and one in the passives, fitted",
             "* by weighted least squares to its levels at the locked corners and at tt 0.1 V either side of 3.3 V,",
             "* which it holds within 2 mV, and at the crossings, whose temperatures it leaves out. For each bit of",
             "* the code pins it adds a step that is a parabola in the supply through the steps at ss_cold, tt and",
             "* ff_hot. The drawn preamplifier's nets follow it under their extracted",
             "* names, and stand as plain numbers under their schematic names, because ngspice ignores a plain",
             "* nodeset on a missing node. Nodes inside its devices have no extracted name.",
             HEADER]
    for name in sorted(fits):
        inner = name.partition(".xcore.")[2] if name.startswith(("xdut.xpre.", "xpre.")) else ""
        if inner:
            lines.append(f".nodeset v({name})={fits[name][0]:.6g}")
            if "." not in inner:
                lines.append(f".nodeset v({name.replace('.xcore.', '.xcore_')})={expression(fits[name], steps[name])}")
        else:
            lines.append(f".nodeset v({name})={expression(fits[name], steps[name])}")
    path.write_text("\n".join(lines) + "\n")
    print(f"nodesets: wrote {len(fits)} nodes to {path.relative_to(ROOT)}", file=sys.stderr)


def stability_nodes(nodes):
    """Rename the channel's nodes for the stability bench, which wires the blocks' cores at its top level."""
    renamed = {}
    for name, value in nodes.items():
        short = name.removeprefix("xdut.").replace(".xcore.", ".")
        for alias in ALIASES.get(short, [short]):
            renamed[alias] = value
    return renamed


def generate(folder):
    """Settle every corner and crossing, fit, write both files and check Newton's method from them."""
    corners = load_corners()
    last = LAST.findall(OUTPUT.read_text()) if OUTPUT.exists() else []
    previous = {name: float(value) for name, value in last}

    # tt from the last nodesets, else from ngspice's own start
    print("nodesets: Newton's method at tt from the last nodesets", file=sys.stderr)
    state, fell_back = run(folder, plain(previous), TYPICAL)
    if fell_back:
        print("nodesets: Newton's method at tt from scratch", file=sys.stderr)
        state, fell_back = run(folder, "", TYPICAL)
    if fell_back:
        raise RuntimeError("Newton's method did not converge at tt")
    check_electrode(state, "tt")
    typical = channel_nodes(state)
    settled = {"tt": (TYPICAL, typical)}

    # a little either side of 3.3 V, then each locked corner from tt, then each crossing from its process
    points = [(TYPICAL, typical)]
    for offset in -NEAR_STEP, NEAR_STEP:
        near = dict(TYPICAL, name=f"tt {3.3 + offset:.1f} V", vdd=round(3.3 + offset, 3))
        points.append((near, settle(folder, typical, TYPICAL, near)))
    for corner in corners:
        if corner["name"] == "tt":
            continue
        start = min(settled.values(), key=lambda known: (known[0]["process"] != corner["process"],
                                                        abs(known[0]["vdd"] - corner["vdd"])
                                                        + abs(known[0]["temp"] - corner["temp"]) / 100))
        nodes = settle(folder, start[1], start[0], corner)
        settled[corner["name"]] = (corner, nodes)
        points.append((corner, nodes))
    # The benches run at the locked corners, so the fit holds those and tt's neighbours almost exactly,
    # and the crossings, where the temperature that the fit leaves out differs, as well as it can.
    weights = [1.0 if corner.get("crossing") else 1e4 for corner, _ in points]
    fits = fit(points, weights)

    # flip each bit of both codes at tt, ss_cold and ff_hot, so that the nodesets also follow the code pins
    locked = [corner for corner in corners if corner["name"] in ("ss_cold", "ff_hot")]
    low, high = sorted(locked, key=lambda corner: corner["vdd"])
    bits_tt = flip_bits(folder, typical, {}, TYPICAL)
    bits_low = flip_bits(folder, settled[low["name"]][1], bits_tt, low)
    bits_high = flip_bits(folder, settled[high["name"]][1], bits_tt, high)
    steps = {name: {key: parabola(bits_low[key], bits_tt[key], bits_high[key], name) for key in bits_tt}
             for name in typical}

    write(OUTPUT, fits, steps)
    stability_steps = {}
    for name, node_steps in steps.items():
        for alias in stability_nodes({name: 0}):
            stability_steps[alias] = node_steps
    write(STABILITY, stability_nodes(fits), stability_steps)

    # every corner and crossing must converge by Newton's method from the written file alone
    # The check runs the schematic preamplifier, so its nets take their expressions under their schematic names.
    written = schematic_names(OUTPUT.read_text())
    print("nodesets: check of the written file at each corner, on the schematic", file=sys.stderr)
    failed = []
    for corner in [TYPICAL] + [c for c in corners if c["name"] != "tt"]:
        state, fell_back = run(folder, written, corner)
        if fell_back:
            failed.append(corner["name"])
            print(f"nodesets: Newton's method did not converge from the written nodesets at {corner['name']}",
                  file=sys.stderr)
            continue
        check_electrode(state, corner["name"])
        print(f"nodesets: Newton's method converged from the written nodesets at {corner['name']}", file=sys.stderr)

    # every threshold code at the locked corners, with the spike pin low as after a power-up
    for corner in [TYPICAL] + locked:
        for code in range(16):
            state, fell_back = run(folder, written, corner, tcode=code)
            if fell_back or state.get("spike", corner["vdd"]) > corner["vdd"] / 2:
                failed.append(f"{corner['name']} tcode {code}")
                print(f"nodesets: no direct resting-low operating point at {corner['name']}, tcode {code}",
                      file=sys.stderr)
        print(f"nodesets: threshold codes 0 to 15 checked at {corner['name']}", file=sys.stderr)
    if failed:
        raise RuntimeError(f"Newton's method did not converge from the written nodesets at {', '.join(failed)}")


BLOCKS = {"dda": False, "comparator": True}
BLOCK_DECK = """{netlist}
{nodesets}
.temp {temp}
.control
set num_threads=1
optran 1 1 1 0 10m 0
op
wrnodev state.ic
.endc
.end
"""


def run_block(folder, name, nodesets, corner, code):
    """Run the operating point of a block bench's netlist at a corner and code; return it and whether it was direct."""
    text = (ROOT / "benches" / f"{name}.sp").read_text().split("\n.control", 1)[0]
    text = text.replace("mos_tt", "mos_" + corner["process"]).replace("res_typ", "res_" + corner["res"])
    text = text.replace("cap_typ", "cap_" + corner["cap"]).replace(".include ../cells/", f".include {ROOT}/cells/")
    text = re.sub(rf"(?m)^\.include nodesets/{name}\.spice$", "", text)
    text = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={corner['vdd']}", text)
    text = re.sub(r"(?m)^\.param th=.*$", f".param th={code}", text)
    (folder / "block.sp").write_text(BLOCK_DECK.format(netlist=text, nodesets=nodesets, temp=corner["temp"]))
    (folder / "state.ic").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "block.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "block.log").write_text(log)
    if result.returncode != 0 or not (folder / "state.ic").exists():
        return {}, False
    state = {}
    for line in (folder / "state.ic").read_text().splitlines():
        match = NODE.match(line.strip())
        if match:
            state[match.group(1)] = float(match.group(2))
    return state, "stepping" not in log and "Transient op" not in log


def generate_block(folder, name):
    """Settle a block bench at every corner and crossing, fit, write its file and check Newton's method from it."""
    output = ROOT / "benches" / "nodesets" / f"{name}.spice"
    codes = BLOCKS[name]
    middle = 8
    previous = output.read_text() if output.exists() else ""
    corners = load_corners()

    def settle_block(corner, neighbour, code=middle):
        # from the last file (or the deck's own nodesets), else from the settled neighbour's state
        for guess in (previous, plain(neighbour) if neighbour else None):
            if guess is None:
                continue
            state, _ = run_block(folder, name, guess, corner, code)
            if state:
                return state
        raise RuntimeError(f"the {name} bench has no operating point at {corner['name']}, code {code}")

    print(f"nodesets: {name} at tt", file=sys.stderr)
    state = settle_block(TYPICAL, None)
    settled = {"tt": (TYPICAL, state)}
    points = [(TYPICAL, state)]
    others = [dict(TYPICAL, name=f"tt {3.3 + offset:.1f} V", vdd=round(3.3 + offset, 3)) for offset in (-NEAR_STEP, NEAR_STEP)]
    others += [corner for corner in corners if corner["name"] != "tt"]
    for corner in others:
        start = min(settled.values(), key=lambda known: (known[0]["process"] != corner["process"],
                                                        abs(known[0]["vdd"] - corner["vdd"])
                                                        + abs(known[0]["temp"] - corner["temp"]) / 100))
        print(f"nodesets: {name} at {corner['name']}", file=sys.stderr)
        end = settle_block(corner, start[1])
        if not corner["name"].startswith("tt "):
            settled[corner["name"]] = (corner, end)
        points.append((corner, end))
    # The DDA's tails sit on current sources, and Newton's method released from a nodeset there stops
    # within its tolerance but 0.7 mV off (ss_hot), where the AC bandwidth read 1.6% high and a
    # transient moved away; from the other nodes the tails converge to where a transient stays.
    common = {node for node in set.intersection(*(set(state) for _, state in points))
              if not re.search(r"\.tail[12]$", node)}
    points = [(corner, {node: state[node] for node in common}) for corner, state in points]
    fits = fit(points, [1.0 if corner.get("crossing") else 1e4 for corner, _ in points])

    # each code's step at ss_cold, tt and ff_hot, from codes 0 and 15
    steps = {node: {} for node in common}
    if codes:
        per_code = []
        for corner_name in ("ss_cold", "tt", "ff_hot"):
            corner, state = settled[corner_name]
            ends = []
            for code in (0, 15):
                print(f"nodesets: {name} at {corner_name}, code {code}", file=sys.stderr)
                ends.append(settle_block(corner, state, code))
            per_code.append({node: (ends[1][node] - ends[0][node]) / 15 for node in common})
        for node in common:
            offset, slope, bend = parabola(per_code[0], per_code[1], per_code[2], node)
            steps[node] = {("th", middle): (offset, slope, bend)}

    lines = [f"* Nodesets of the {name} bench, written by tools/make_nodesets.py --bench {name}; do not edit",
             "* Each node is a parabola in the supply plus a term in the process and one in the passives, fitted",
             "* by weighted least squares to its levels at the locked corners and at tt 0.1 V either side of 3.3 V,",
             "* and at the crossings, whose temperatures it leaves out."
             + (" Each threshold code adds a step that is a parabola in the supply." if codes else ""),
             HEADER]
    for node in sorted(common):
        expression_text = expression(fits[node], {})
        if codes:
            offset, slope, bend = steps[node][("th", middle)]
            if max(abs(offset), abs(slope) * 0.3, abs(bend) * 0.09) * 15 > 1e-4:
                expression_text = (expression_text[:-1] + f" + ({offset:.6g} + {slope:.6g}*(vdd - 3.3)"
                                   f" + {bend:.6g}*(vdd - 3.3)^2)*(th - {middle})}}")
        lines.append(f".nodeset v({node})={expression_text}")
    written = "\n".join(lines) + "\n"

    # every corner and crossing, and every code the bench runs, must converge directly from the file
    failed = []
    for corner in [TYPICAL] + [corner for corner in corners if corner["name"] != "tt"]:
        for code in ((0, 8, 15) if codes else (middle,)):
            state, direct = run_block(folder, name, written, corner, code)
            if not state or not direct:
                failed.append(f"{corner['name']} code {code}")
    if failed:
        raise RuntimeError(f"Newton's method did not converge directly from the {name} nodesets at {', '.join(failed)}")
    output.write_text(written)
    print(f"nodesets: wrote {len(common)} nodes to {output.relative_to(ROOT)}; Newton's method converged directly "
          "from it at every corner and crossing", file=sys.stderr)


def numeric_codes(text, tcode, ccode):
    """Replace each code bit in the expressions by its value at the given codes."""
    def value(match):
        code = tcode if match.group(1) == "tcode" else ccode
        return str((code // int(match.group(2))) % 2)
    return re.sub(r"bit\((tcode|ccode), (\d+)\)", value, text)


def schematic_names(text):
    """For a netlist with the schematic preamplifier: its nets' expressions under their schematic names.

    ngspice stops on an expression nodeset on a missing node, so the extracted names go."""
    extracted = re.findall(r"(?m)^\.nodeset v\(([^)]*)\.xcore_([^)]*)\)=(\{.*\})$", text)
    expressions = {(prefix, inner): value for prefix, inner, value in extracted}
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\.nodeset v\(([^)]*)\.xcore\.([^)]*)\)=", line)
        if ".xcore_" in line and line.startswith(".nodeset"):
            continue
        if match and (match.group(1), match.group(2)) in expressions:
            line = f".nodeset v({match.group(1)}.xcore.{match.group(2)})={expressions[match.group(1), match.group(2)]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def rename(text, instance, pins):
    """The benches' nodesets under another instance path, with only the mapped pins."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\.nodeset v\(([^)]+)\)=(.*)$", line)
        if not match:
            lines.append(line)
            continue
        name, value = match.groups()
        if name.startswith("xdut."):
            lines.append(f".nodeset v({instance}.{name.removeprefix('xdut.')})={value}")
        elif name in pins:
            lines.append(f".nodeset v({pins[name]})={value}")
    return "\n".join(lines) + "\n"


def instance_file(folder, args, pins):
    """Write the nodesets for an instance path, renamed from the benches' file or settled at one corner."""
    text = OUTPUT.read_text()
    if not args.corner:
        body = numeric_codes(text, args.tcode, args.ccode)
        if args.schematic:
            body = schematic_names(body)
        body = body.replace("written by tools/make_nodesets.py; do not edit",
                            f"written by tools/make_nodesets.py for instance {args.instance}; do not edit")
        body += (f"* The codes are fixed at tcode {args.tcode} and ccode {args.ccode}; the supply comes from "
                 "the parameter vdd.\n")
        args.out.write_text(rename(body, args.instance, pins))
        print(f"nodesets: wrote {args.out}", file=sys.stderr)
        return
    # the settling runs use the schematic preamplifier, whose nets take the fit under their schematic names
    text = schematic_names(text)
    process, vdd, temp, passives = args.corner.split(",")
    corner = {"name": args.corner, "process": process, "vdd": float(vdd), "temp": float(temp),
              "res": passives, "cap": passives}
    if process not in PROCESS or passives not in PASSIVES:
        raise RuntimeError(f"unknown corner {args.corner}: give process,vdd,temp,passives, e.g. ss,3.15,-20,wcs")
    state, fell_back = run(folder, text, corner, tcode=args.tcode, ccode=args.ccode)
    if fell_back:
        nearest = min(load_corners(), key=lambda known: (known["process"] != process,
                                                         abs(known["vdd"] - corner["vdd"])
                                                         + abs(known["temp"] - corner["temp"]) / 100))
        start, fell_back = run(folder, text, nearest, tcode=args.tcode, ccode=args.ccode)
        if fell_back:
            raise RuntimeError(f"Newton's method did not converge at {nearest['name']}")
        state = settle(folder, channel_nodes(start), nearest, corner, args.tcode, args.ccode)
    else:
        check_electrode(state, args.corner)
        state = channel_nodes(state)
    lines = [f"* Channel nodesets for instance {args.instance}, written by tools/make_nodesets.py; do not edit",
             f"* Settled by Newton's method at {process}, {vdd} V, {temp} C, passives {passives}, "
             f"tcode {args.tcode}, ccode {args.ccode}. The drawn preamplifier's nets stand under their",
             "* extracted and their schematic names; ngspice ignores a nodeset on a missing node."]
    for name in sorted(state):
        value = state[name]
        if name.startswith("xdut."):
            inner = name.removeprefix("xdut.")
            lines.append(f".nodeset v({args.instance}.{inner})={value:.6g}")
            if inner.startswith("xpre.xcore.") and "." not in inner.removeprefix("xpre.xcore.") and not args.schematic:
                lines.append(f".nodeset v({args.instance}.{inner.replace('.xcore.', '.xcore_')})={value:.6g}")
        elif name in pins:
            lines.append(f".nodeset v({pins[name]})={value:.6g}")
    args.out.write_text("\n".join(lines) + "\n")
    print(f"nodesets: wrote {args.out}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--instance", help="instance path of the channel, e.g. xsoc.xchannel")
    parser.add_argument("--pin", action="append", default=[], metavar="PORT=NET",
                        help="net on one of the ports inp, inn, iref and spike; other ports get no nodeset")
    parser.add_argument("--corner", help="settle at process,vdd,temp,passives, e.g. ss,3.15,-20,wcs")
    parser.add_argument("--tcode", type=int, default=NOMINAL_CODE, help="threshold code for --instance")
    parser.add_argument("--ccode", type=int, default=NOMINAL_CODE, help="cutoff code for --instance")
    parser.add_argument("--out", type=Path, help="output file for --instance")
    parser.add_argument("--schematic", action="store_true",
                        help="for --instance: the netlist holds the schematic preamplifier, not the extracted one")
    parser.add_argument("--bench", choices=sorted(BLOCKS), help="write the nodesets of a block bench instead")
    parser.add_argument("--keep", action="store_true", help="keep the scratch folder")
    args = parser.parse_args()
    pins = {}
    for item in args.pin:
        port, _, net = item.partition("=")
        if port not in PINS or not net:
            parser.error(f"--pin {item}: give PORT=NET with PORT one of {', '.join(PINS)}")
        pins[port] = net
    if args.instance and not args.out:
        parser.error("--instance needs --out")
    if (args.corner or args.pin or args.schematic) and not args.instance:
        parser.error("--corner, --pin and --schematic need --instance")

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = Path(tempfile.mkdtemp(prefix="nodesets."))
    shutil.copy(Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    os.environ["PDK_ROOT"] = pdk_root
    os.environ["PDK"] = "ihp-sg13g2"

    kept = {path: path.read_text() for path in (OUTPUT, STABILITY) if path.exists()}
    try:
        if args.bench:
            generate_block(folder, args.bench)
        elif args.instance:
            instance_file(folder, args, pins)
        else:
            generate(folder)
    except RuntimeError as error:
        for path, text in kept.items():
            path.write_text(text)
        print(f"make_nodesets: error: {error}; the scratch folder {folder} is kept", file=sys.stderr)
        return 1
    if not args.keep:
        shutil.rmtree(folder, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
