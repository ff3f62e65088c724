"""The balanced half-circuit of falran_unit, with its loop opened, and its noise (design-review D12).

Half-circuit: NAND A of one unit, whose matched input (the gate pair on n2) is cut from n2 and driven
from a source vin; its output n1 keeps its real load (NAND B's gates, the q buffer, the wire), and NAND
B stays in place as the other half. ck is held high, as after the rising edge. At the trip point vm,
where v(n1) = vin, both halves sit where the latch balances.

From one nominal deck (the kit's mismatch coefficients set to zero after the header):
- vm, from a DC sweep of vin;
- gm, the short-circuit transconductance from vin to n1 at vm (n1 held at vm by a source), which
  converts an injected current into an input-referred voltage: a current i into n1 and out of n2 is a
  differential offset of 2 i / gm at the cross-coupled nodes;
- a0 and the pole of the open-loop gain v(n1)/vin, hence the regeneration time constant
  tau = 1 / (2 pi f_pole (a0 - 1)) of the closed loop;
- the input-referred noise density at the cross-coupled node from .noise, integrated from half the
  clock rate to 1/(4 tau), its variance doubled for the differential pair.
It is an estimate for a clocked circuit: the latch is not at a DC trip point while it resolves.
"""

import math
import re
from pathlib import Path

import falran_meas as meas

F_CLOCK = 2.5e6
# The kit's mismatch coefficients, set to zero after the header: a later top-level .param wins.
NOMINAL = ".param " + " ".join(
    f"sg13g2_{kind}_{part}_mm=0" for kind in ("lv_nmos", "lv_pmos", "hv_nmos", "hv_pmos")
    for part in ("delvto", "factuo", "dw", "dl"))


def subckt(text, name):
    """The lines of one .subckt, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", joined)
    if not match:
        raise meas.MeasureError(f"the netlist has no .subckt {name}")
    return match[0].split("\n")


def _is_matched(words, gate, drain):
    """A MOS instance line (x<name> d g s b model ...) whose gate and drain are the given nodes."""
    return words and words[0][0].lower() == "x" and len(words) > 5 and words[2] == gate and words[1] == drain


def open_loop(unit_lines):
    """falran_half ck vin n1 vdds vnw vss: falran_unit with NAND A's matched gates moved from n2 to vin."""
    out, moved = [], 0
    for line in unit_lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if words[2:7] != ["ck", "q", "vdds", "vnw", "vss"]:
                raise meas.MeasureError(f"falran_unit has ports {words[2:]}, not ck q vdds vnw vss")
            out.append(".subckt falran_half ck vin n1 vdds vnw vss")
            continue
        if _is_matched(words, "n2", "n1"):
            words[2] = "vin"
            moved += 1
            line = " ".join(words)
        out.append(line)
    if moved != 2:
        raise meas.MeasureError(f"found {moved} devices of NAND A with gate n2 and drain n1, not 2")
    return "\n".join(out)


def series_unit(unit_lines, name, a_source, b_source=None):
    """A copy of falran_unit named name, with a voltage source in series with NAND A's matched gates
    (they see n2 + va, va = a_source) and, where b_source is given, with NAND B's (n1 + vb).

    va is the unit's input-referred offset at the cross-coupled nodes, the same place to which the
    noise of the half-circuit is referred: the latch balances where v(n1) = v(n2) + va.
    """
    out, moved = [], {"a": 0, "b": 0}
    for line in unit_lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            out.append(" ".join([".subckt", name, *words[2:]]))
            out.append(f"va n2s n2 {a_source}")
            if b_source:
                out.append(f"vb n1s n1 {b_source}")
            continue
        if _is_matched(words, "n2", "n1"):
            words[2], line = "n2s", None
            moved["a"] += 1
        elif b_source and _is_matched(words, "n1", "n2"):
            words[2], line = "n1s", None
            moved["b"] += 1
        out.append(line if line is not None else " ".join(words))
    if moved["a"] != 2 or moved["b"] != (2 if b_source else 0):
        raise meas.MeasureError(f"found {moved} matched devices to put the series sources on, not 2 a side")
    return "\n".join(out)


def with_schematic_unit(netlist, path):
    """The run's leaf cells with the schematic falran_unit. Where the tile is extracted (flat, no
    falran_unit), the leaf cells and cells/falran_unit.spice are written to path and path is returned:
    the half-circuit noise, the S-curve and regen's calibration pair use the schematic unit."""
    netlist = Path(netlist)
    text = netlist.read_text()
    if ".subckt falran_unit" in text.lower():
        return netlist
    path = Path(path)
    path.write_text(text + "\n" + (Path(__file__).resolve().parents[1] / "cells/falran_unit.spice").read_text())
    return path


def series_tile(tile_lines, name, a_sources):
    """A copy of the flat falran_tile extracted from the layout, named name, with a voltage source in
    series with NAND A's matched gates of each unit u in a_sources (they see xu<u>_n2 + va) and a 0 V
    one on NAND B's, so that every node the simulator adds comes in pairs.

    In the extracted tile the unit nodes are xu<u>_n1 and xu<u>_n2; NAND A's matched devices are the
    two whose gate is n2 and whose drain or source is n1 (Magic orders drain and source freely).
    Returns (text, {u: [(device name, "nmos" or "pmos")]}).
    """
    out, matched, moved_b = [], {u: [] for u in a_sources}, {u: 0 for u in a_sources}
    for line in tile_lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            out.append(" ".join([".subckt", name, *words[2:]]))
            for u, source in a_sources.items():
                out += [f"va{u} xu{u}_n2s xu{u}_n2 {source}", f"vb{u} xu{u}_n1s xu{u}_n1 dc 0"]
            continue
        if words and words[0][0].lower() == "x" and len(words) > 5:
            d, g, s = words[1:4]
            for u in a_sources:
                n1, n2 = f"xu{u}_n1", f"xu{u}_n2"
                if g == n2 and n1 in (d, s):
                    words[2] = f"xu{u}_n2s"
                    matched[u].append((words[0].lower(), "nmos" if "nmos" in words[5] else "pmos"))
                elif g == n1 and n2 in (d, s):
                    words[2] = f"xu{u}_n1s"
                    moved_b[u] += 1
            line = " ".join(words)
        out.append(line)
    if any(len(devices) != 2 for devices in matched.values()) or any(n != 2 for n in moved_b.values()):
        raise meas.MeasureError(f"extracted tile: matched devices per unit {matched}, NAND B {moved_b}; not two each")
    return "\n".join(out), matched


def xor_input_load(node, tag, supply="vdds", ground="0"):
    """Lines that load node with one falran_xor input, drawn as falran_unit's own dummy: an inverter
    nmos 0.3u / pmos 0.6u whose output carries the gates of a second such pair and 0.1 fF."""
    n = "ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u"
    p = "ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u"
    out = f"{tag}_y"
    return [f"x{tag}_n1 {out} {node} {ground} {ground} sg13_lv_nmos w=0.3u l=0.13u {n}",
            f"x{tag}_p1 {out} {node} {supply} {supply} sg13_lv_pmos w=0.6u l=0.13u {p}",
            f"x{tag}_n2 {ground} {out} {ground} {ground} sg13_lv_nmos w=0.3u l=0.13u {n}",
            f"x{tag}_p2 {supply} {out} {supply} {supply} sg13_lv_pmos w=0.6u l=0.13u {p}",
            f"c{tag}_y {out} {ground} 0.1f"]


def deck(header, netlist, vdd, folder):
    """The nominal half-circuit deck: DC sweep, gm, AC gain and noise, written as tables."""
    half = open_loop(subckt(Path(netlist).read_text(), "falran_unit"))
    return f"""* falran half-circuit: trip point, gm, open-loop gain and input-referred noise
.include {header}
{NOMINAL}
.include {netlist}
{half}
vsup vdds 0 {vdd}
xnw vdds vnw 0 falran_nwbias
vck ck 0 {vdd}
vin vin 0 dc {vdd / 2} ac 1
xh ck vin n1 vdds vnw 0 falran_half
.control
set num_threads=1
set wr_singlescale
dc vin 0 {vdd} 0.5m
wrdata {folder}/half_dc.txt v(n1)
.endc
"""


def trip_point(rows):
    """The vin at which v(n1) = vin on the DC sweep (rows of vin, v(n1)); falling output."""
    for (x0, y0), (x1, y1) in zip(rows, rows[1:]):
        d0, d1 = y0 - x0, y1 - x1
        if d0 >= 0 > d1:
            return x0 + (x1 - x0) * d0 / (d0 - d1)
    raise meas.MeasureError("the half-circuit's transfer never crosses v(n1) = vin")


def small_signal_deck(header, netlist, vdd, vm, folder):
    half = open_loop(subckt(Path(netlist).read_text(), "falran_unit"))
    step = 1e-3
    return f"""* falran half-circuit at its trip point vm = {vm:.6f} V
.include {header}
{NOMINAL}
.include {netlist}
{half}
vsup vdds 0 {vdd}
* each copy has a generator of its own, as in the first deck: where the wells carry forward current
* (ff_hot) a shared vnw would tie the copies' trip points to one another's states
xnw vdds vnw 0 falran_nwbias
xnwg vdds vnwg 0 falran_nwbias
xnwu vdds vnwu 0 falran_nwbias
vck ck 0 {vdd}
vin vin 0 dc {vm} ac 1
* free output, for the gain and the noise; output held at vm, for the transconductance
xh ck vin n1 vdds vnw 0 falran_half
xg ck vin ng vdds vnwg 0 falran_half
vhold ng 0 dc {vm}
* the whole unit, closed, at its metastable point: a differential AC current gives the regeneration
* pole, since |1/(1 - s tau)| = |1/(1 + s tau)| (the .ac magnitude does not see the pole's side)
xu ck qu vdds vnwu 0 falran_unit
iacp 0 xu.n1 dc 0 ac 0.5
iacn xu.n2 0 dc 0 ac 0.5
.nodeset v(xu.n1)={vm} v(xu.n2)={vm}
.control
set num_threads=1
set wr_singlescale
op
print v(n1) v(xu.n1) v(xu.n2)
dc vin {vm - step} {vm + step} {step}
wrdata {folder}/half_gm.txt i(vhold)
ac dec 40 1e5 1e12
wrdata {folder}/half_ac.txt mag(v(n1))
wrdata {folder}/unit_ac.txt mag(v(xu.n1)-v(xu.n2))
noise v(n1) vin dec 40 1e5 1e12
setplot noise1
wrdata {folder}/half_noise.txt inoise_spectrum
.endc
"""


def analyse(folder, vm, text):
    """gm, a0, f_pole, tau and the integrated noise from the tables the decks wrote."""
    held = meas.values(text, ["v(n1)", "v(xu.n1)", "v(xu.n2)"])
    if abs(held["v(n1)"] - vm) > 2e-3:
        raise meas.MeasureError(f"the half-circuit's operating point {held['v(n1)']:.4f} V is not its trip point {vm:.4f} V")
    if abs(held["v(xu.n1)"] - vm) > 2e-3 or abs(held["v(xu.n2)"] - vm) > 2e-3:
        raise meas.MeasureError(f"the closed unit did not settle at its metastable point ({held['v(xu.n1)']:.4f} V, "
                                f"{held['v(xu.n2)']:.4f} V against {vm:.4f} V)")
    gm_rows = meas.read_table(Path(folder) / "half_gm.txt", 2)
    if len(gm_rows) != 3:
        raise meas.MeasureError(f"the gm sweep has {len(gm_rows)} points, not 3")
    gm = abs(gm_rows[2][1] - gm_rows[0][1]) / (gm_rows[2][0] - gm_rows[0][0])
    ac = meas.read_table(Path(folder) / "half_ac.txt", 2)
    a0 = ac[0][1]
    if not a0 > 1.05:
        raise meas.MeasureError(f"the open-loop gain at the trip point is {a0:.3f}: no regeneration")
    f_pole = next((f for f, g in ac if g <= a0 / math.sqrt(2)), None)
    if f_pole is None:
        raise meas.MeasureError("the open-loop gain never falls 3 dB below its low-frequency value")
    closed = meas.read_table(Path(folder) / "unit_ac.txt", 2)
    z0 = closed[0][1]
    f_regen = next((f for f, z in closed if z <= z0 / math.sqrt(2)), None)
    if f_regen is None:
        raise meas.MeasureError("the closed unit's differential impedance never falls 3 dB")
    tau = 1 / (2 * math.pi * f_regen)
    noise = meas.read_table(Path(folder) / "half_noise.txt", 2)
    f_hi = 1 / (4 * tau)
    single = meas.integrate_density([f for f, _ in noise], [d for _, d in noise], F_CLOCK / 2, f_hi)
    return {"gm": gm, "a0": a0, "f_pole": f_pole, "tau_open": 1 / (2 * math.pi * f_pole * (a0 - 1)), "tau": tau, "f_hi": f_hi,
            "sigma_single": single, "sigma_noise": math.sqrt(2) * single}


def measure(header, netlist, vdd, folder):
    """Run both decks in folder; return the figures of analyse()."""
    folder = Path(folder)
    first = folder / "half_dc.sp"
    first.write_text(deck(header, netlist, vdd, folder))
    meas.run_ngspice(first)
    vm = trip_point(meas.read_table(folder / "half_dc.txt", 2))
    second = folder / "half_ss.sp"
    second.write_text(small_signal_deck(header, netlist, vdd, vm, folder))
    figures = analyse(folder, vm, meas.run_ngspice(second))
    figures["vm"] = vm
    return figures
