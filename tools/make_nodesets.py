#!/usr/bin/env python3
"""Nodeset generator for the channel's benches."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "benches" / "nodesets.spice"
STABILITY = ROOT / "benches" / "nodesets_stability.spice"

# nets of the stability bench that stand for one net of the channel
ALIASES = {"xpre.vn": ["pre_vn", "pre_vg"], "slow": ["slow", "slow_fb"], "fast": ["fast", "fast_fb"],
           "dda_out": ["dda_out", "dda_div"], "por": ["por", "por_bias"]}
LOW_VDD, HIGH_VDD = 3.2, 3.4
NOMINAL_CODE = 8
WEIGHTS = (1, 2, 4, 8)
LAST = re.compile(r"^\.nodeset v\(([^)]+)\)=\{?([-0-9.e+]+)", re.MULTILINE)
NODE = re.compile(r"^\.ic v\(([^)]+)\) = (\S+)$")

# the locked corners: supply, temperature and the kit's model sections
CORNERS = {3.0: (0, "mos_ss", "res_wcs", "cap_wcs"), 3.3: (27, "mos_tt", "res_typ", "cap_typ"),
           3.6: (70, "mos_ff", "res_bcs", "cap_bcs")}

DECK = """nodesets: operating point of the channel
.include {root}/cells/spike_channel.spice
.include fixture.spice
.include {root}/benches/dut.spice
{nodesets}
.param vdd={vdd} tcode={tcode} ccode={ccode}
.temp {temp}
.options method=gear reltol=1e-4
.control
set num_threads=1
{start}
{analysis}
wrnodev state.ic
.endc
.end
"""


def run(folder, nodesets, start, vdd=3.3, analysis="op", corner=3.3, tcode=8, ccode=8):
    """Run one operating point and return its node voltages."""
    temp, mos, res, cap = CORNERS[corner]
    fixture = (ROOT / "benches" / "fixture.spice").read_text()
    fixture = fixture.replace("mos_tt", mos).replace("res_typ", res).replace("cap_typ", cap)
    (folder / "fixture.spice").write_text(fixture)
    deck = DECK.format(root=ROOT, nodesets=nodesets, start=start, vdd=vdd, analysis=analysis, temp=temp,
                       tcode=tcode, ccode=ccode)
    (folder / "deck.sp").write_text(deck)
    (folder / "state.ic").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    if result.returncode != 0 or not (folder / "state.ic").exists():
        raise RuntimeError(f"ngspice failed, see {folder / 'deck.log'}")
    fell_back = "Transient op" in log or "source stepping failed" in log or "aborted" in log
    state = {}
    for line in (folder / "state.ic").read_text().splitlines():
        match = NODE.match(line.strip())
        if match:
            state[match.group(1)] = float(match.group(2))
    return state, fell_back, log


def channel_nodes(state):
    """Keep the nodes inside the channel and on its pins, which every bench shares."""
    pins = {"inp", "inn", "spike", "iref"}
    return {name: value for name, value in state.items() if name.startswith("xdut.") or name in pins}


def stability_nodes(nodes):
    """Rename the channel's nodes for the stability bench, which wires the blocks' cores at its top level."""
    renamed = {}
    for name, value in nodes.items():
        short = name.removeprefix("xdut.").replace(".xcore.", ".")
        for alias in ALIASES.get(short, [short]):
            renamed[alias] = value
    return renamed


def tracking(name, value, slopes, bends, bits):
    """A node's nodeset as a parabola in the supply, plus a parabola in the supply for each bit of both codes."""
    terms = [f"{value:.6g}", f"{slopes[name]:.6g}*(vdd - 3.3)", f"{bends[name]:.6g}*(vdd - 3.3)^2"]
    for (code, weight), (change, change_slope, change_bend) in bits.items():
        if max(abs(change[name]), abs(change_slope[name]) * 0.3, abs(change_bend[name]) * 0.09) > 1e-3:
            nominal = 1 if NOMINAL_CODE & weight else 0
            step = f"{change[name]:.6g} + {change_slope[name]:.6g}*(vdd - 3.3) + {change_bend[name]:.6g}*(vdd - 3.3)^2"
            terms.append(f"({step})*(bit({code}, {weight}) - {nominal})")
    return "{" + " + ".join(terms) + "}"


def write(path, nodes, slopes, bends, bits):
    """Write one nodeset file."""
    lines = ["* Channel nodesets, written by tools/make_nodesets.py; do not edit"]
    lines.append("* Each node is a parabola in the supply through its levels at ss 3.0 V 0 C, tt 3.3 V 27 C and")
    lines.append("* ff 3.6 V 70 C, plus for each bit of the code pins a step that is a parabola in the supply too. The drawn preamplifier's nets follow")
    lines.append("* it under their extracted names, and stand as plain numbers under their schematic names, because ngspice")
    lines.append("* ignores a plain nodeset on a missing node. Nodes inside its devices have no extracted name.")
    for name in sorted(nodes):
        value = nodes[name]
        inner = name.partition(".xcore.")[2] if name.startswith(("xdut.xpre.", "xpre.")) else ""
        if inner:
            lines.append(f".nodeset v({name})={value:.6g}")
            if "." not in inner:
                lines.append(f".nodeset v({name.replace('.xcore.', '.xcore_')})={tracking(name, value, slopes, bends, bits)}")
        else:
            lines.append(f".nodeset v({name})={tracking(name, value, slopes, bends, bits)}")
    path.write_text("\n".join(lines) + "\n")
    print(f"nodesets: wrote {len(nodes)} nodes to {path.relative_to(ROOT)}", file=sys.stderr)


def flip_bits(folder, state, known, vdd):
    """Each bit's step at one corner: the change of every node when that bit flips from the nominal code.

    Newton's method starts from the state plus the step known from tt. Where it does not converge,
    the pin's source is swept from one level to the other, each point starting from the last."""
    corner = min(CORNERS, key=lambda level: abs(level - vdd))
    bits = {}
    for code, pins in ("tcode", "vth"), ("ccode", "vcs"):
        for index, weight in enumerate(WEIGHTS):
            flipped = NOMINAL_CODE ^ weight
            step = 1 if flipped & weight else -1
            change = known.get((code, weight), {})
            guess = "\n".join(f".nodeset v({name})={value + change.get(name, 0.0) * step:.6g}"
                              for name, value in state.items())
            levels = (0, vdd) if step > 0 else (vdd, 0)
            sweep = f"op\ndc {pins}{index} {levels[0]} {levels[1]} {0.01 * step}"
            print(f"nodesets: Newton's method at {code} {flipped}, {vdd} V", file=sys.stderr)
            end, fell_back, _ = run(folder, guess, "", vdd, corner=corner, **{code: flipped})
            if fell_back:
                print(f"nodesets: Newton's method along {pins}{index} to {code} {flipped}", file=sys.stderr)
                start = "\n".join(f".nodeset v({name})={value:.6g}" for name, value in state.items())
                end, fell_back, _ = run(folder, start, "", vdd, analysis=sweep, corner=corner)
            if fell_back:
                raise RuntimeError(f"Newton's method did not converge along {pins}{index} at {vdd} V")
            end = channel_nodes(end)
            bits[code, weight] = {name: (end[name] - state[name]) * step for name in state}
    return bits


def main():
    parser = argparse.ArgumentParser(description="Write benches/nodesets.spice from a settled operating point at tt.")
    parser.add_argument("--keep", action="store_true", help="keep the scratch folder")
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    folder = Path(tempfile.mkdtemp(prefix="nodesets."))
    shutil.copy(spiceinit, folder / ".spiceinit")
    os.environ["PDK_ROOT"] = pdk_root
    os.environ["PDK"] = "ihp-sg13g2"

    # keep the last nodesets as a first guess, as plain numbers that ngspice ignores on a missing node
    kept = {path: path.read_text() for path in (OUTPUT, STABILITY) if path.exists()}
    last = LAST.findall(kept.get(OUTPUT, ""))
    previous = "\n".join(f".nodeset v({name})={value}" for name, value in last)
    for path in (OUTPUT, STABILITY):
        path.write_text("* Channel nodesets, being written by tools/make_nodesets.py\n")

    try:
        if previous:
            print("nodesets: Newton's method from the last nodesets", file=sys.stderr)
            state, fell_back, _ = run(folder, previous, "")
        else:
            fell_back = True
        if fell_back:
            # try Newton's method from scratch, else settle a ramped pseudo-transient's state by Newton
            # The electrode takes about 17 ms to settle, so its pins start from their DC levels.
            print("nodesets: Newton's method from scratch", file=sys.stderr)
            state, fell_back, _ = run(folder, "", "")
            if fell_back:
                print("nodesets: pseudo-transient from a 1 ms supply ramp", file=sys.stderr)
                state, _, _ = run(folder, "", "optran 0 0 0 10u 30m 1m")
                nodes = channel_nodes(state)
                nodes["inp"], nodes["inn"] = state["el_rec"], 0.0
                guess = "\n".join(f".nodeset v({name})={value:.6g}" for name, value in nodes.items())
                print("nodesets: Newton's method from that state", file=sys.stderr)
                state, fell_back, _ = run(folder, guess, "")
        if fell_back:
            raise RuntimeError("Newton's method did not converge")
        electrode = abs(state["inp"] - state["el_rec"])
        if electrode > 1e-6:
            raise RuntimeError(f"the electrode is {electrode * 1e3:.3f} mV off its DC level, so the state is not settled")

        # follow each node a little either side of 3.3 V, so that the nodesets track the supply of any corner
        nodes = channel_nodes(state)
        guess = "\n".join(f".nodeset v({name})={value:.6g}" for name, value in nodes.items())
        ends = []
        for vdd in LOW_VDD, HIGH_VDD:
            print(f"nodesets: Newton's method at {vdd} V", file=sys.stderr)
            end, fell_back, _ = run(folder, guess, "", vdd)
            if fell_back:
                # sweep the supply source there, each point starting from the last, then settle at that supply
                print(f"nodesets: Newton's method along the supply to {vdd} V", file=sys.stderr)
                sweep = f"op\ndc vsup 3.3 {vdd} {0.01 if vdd > 3.3 else -0.01}"
                end, fell_back, _ = run(folder, guess, "", analysis=sweep)
                if not fell_back:
                    near = "\n".join(f".nodeset v({name})={value:.6g}" for name, value in channel_nodes(end).items())
                    end, fell_back, _ = run(folder, near, "", vdd)
            if fell_back:
                raise RuntimeError(f"Newton's method did not converge at {vdd} V")
            ends.append(channel_nodes(end))
        slopes = {name: (ends[1][name] - ends[0][name]) / (HIGH_VDD - LOW_VDD) for name in nodes}

        # flip each bit of both codes at tt, so that the nodesets also follow the code pins
        bits_tt = flip_bits(folder, nodes, {}, 3.3)

        # settle the slow and fast corners from there, and put a parabola in the supply through all three
        corner_bits = {}
        for vdd in min(CORNERS), max(CORNERS):
            near = {name: value + slopes[name] * (vdd - 3.3) for name, value in nodes.items()}
            guess_corner = "\n".join(f".nodeset v({name})={value:.6g}" for name, value in near.items())
            print(f"nodesets: Newton's method at the {CORNERS[vdd][1]} corner, {vdd} V", file=sys.stderr)
            end, fell_back, _ = run(folder, guess_corner, "", vdd, corner=vdd)
            if fell_back:
                raise RuntimeError(f"Newton's method did not converge at the {CORNERS[vdd][1]} corner")
            ends[0 if vdd < 3.3 else 1] = channel_nodes(end)

            # A switch node sits near a rail on one side of its bit and near a signal on the other,
            # so its step does not scale with the supply: flip each bit at this corner as well.
            corner_bits[vdd] = flip_bits(folder, ends[0 if vdd < 3.3 else 1], bits_tt, vdd)
        low, high = ends
        slopes = {name: (high[name] - low[name]) / 0.6 for name in nodes}
        bends = {name: (high[name] + low[name] - 2 * nodes[name]) / 0.18 for name in nodes}
        bits = {}
        for key, middle in bits_tt.items():
            low, high = corner_bits[min(CORNERS)][key], corner_bits[max(CORNERS)][key]
            bits[key] = (middle, {name: (high[name] - low[name]) / 0.6 for name in nodes},
                         {name: (high[name] + low[name] - 2 * middle[name]) / 0.18 for name in nodes})
    except RuntimeError as error:
        for path, text in kept.items():
            path.write_text(text)
        print(f"make_nodesets: error: {error}", file=sys.stderr)
        return 1
    finally:
        if not args.keep:
            shutil.rmtree(folder, ignore_errors=True)

    write(OUTPUT, nodes, slopes, bends, bits)
    stability_bits = {key: tuple(stability_nodes(part) for part in parts) for key, parts in bits.items()}
    write(STABILITY, stability_nodes(nodes), stability_nodes(slopes), stability_nodes(bends), stability_bits)
    return 0


if __name__ == "__main__":
    sys.exit(main())
