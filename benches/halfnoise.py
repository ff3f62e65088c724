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

measure() takes the schematic falran_unit (regen's step count and the S-curve's reference);
measure_tile() the same half-circuit in each position of the flat tile extracted from the layout,
with its drawn wires and its q loaded as in falran_core (the entropy bench's noise, D32).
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


def _tile_side(words, u):
    """Which matched pair of unit u of the flat extracted tile a MOS line belongs to: "a" for NAND A's
    (gate xu<u>_n2, drain or source xu<u>_n1; Magic orders drain and source freely), "b" for NAND
    B's (gate xu<u>_n1, drain or source xu<u>_n2), else None."""
    if not (words and words[0][0].lower() == "x" and len(words) > 5):
        return None
    d, g, s = words[1:4]
    n1, n2 = f"xu{u}_n1", f"xu{u}_n2"
    if g == n2 and n1 in (d, s):
        return "a"
    if g == n1 and n2 in (d, s):
        return "b"
    return None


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
        for u in a_sources:
            side = _tile_side(words, u)
            if side == "a":
                words[2] = f"xu{u}_n2s"
                matched[u].append((words[0].lower(), "nmos" if "nmos" in words[5] else "pmos"))
            elif side == "b":
                words[2] = f"xu{u}_n1s"
                moved_b[u] += 1
        out.append(" ".join(words) if words and words[0][0].lower() == "x" else line)
    if any(len(devices) != 2 for devices in matched.values()) or any(n != 2 for n in moved_b.values()):
        raise meas.MeasureError(f"extracted tile: matched devices per unit {matched}, NAND B {moved_b}; not two each")
    return "\n".join(out), matched


def open_tile(tile_lines, name, positions):
    """A copy of the flat extracted falran_tile, named name, whose units in positions have their loop
    opened: NAND A's matched gates moved from xu<u>_n2 to a new last port vin<u>. Everything else
    (NAND B, the buffers, the other units, every wire capacitor) stays in place, so n1 of an opened
    unit keeps its drawn load and n2 is driven by NAND B from it, as in the schematic half-circuit.

    Ports: those of falran_tile, then vin<u> for each u in positions."""
    out, moved = [], {u: 0 for u in positions}
    for line in tile_lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if words[2:] != ["ck", *[f"q{k}" for k in range(8)], "vdds", "vnw", "vss"]:
                raise meas.MeasureError(f"falran_tile has ports {words[2:]}, not ck q0 .. q7 vdds vnw vss")
            out.append(" ".join([".subckt", name, *words[2:], *[f"vin{u}" for u in positions]]))
            continue
        for u in positions:
            if _tile_side(words, u) == "a":
                words[2] = f"vin{u}"
                moved[u] += 1
        out.append(" ".join(words) if words and words[0][0].lower() == "x" else line)
    if any(n != 2 for n in moved.values()):
        raise meas.MeasureError(f"extracted tile: NAND A devices moved to vin per unit {moved}; not two each")
    return "\n".join(out)


def renamed_tile(tile_lines, name, units):
    """A copy of the schematic falran_tile named name, whose instance xu<u> uses the subcircuit
    units[u] in place of falran_unit (a unit with series sources or a planted offset); the others
    stay falran_unit. Raises when the tile does not hold eight units xu0 .. xu7."""
    out, found = [], set()
    for line in tile_lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            line = " ".join([".subckt", name, *words[2:]])
        elif words and words[-1] == "falran_unit" and words[0].lower().startswith("xu"):
            u = int(words[0][2:])
            found.add(u)
            if u in units:
                line = " ".join(words[:-1] + [units[u]])
        out.append(line)
    if found != set(range(8)):
        raise meas.MeasureError(f"falran_tile holds units {sorted(found)}, not xu0 .. xu7")
    return "\n".join(out)


def is_extracted(netlist_text):
    """Whether the run's falran_tile is the flat one extracted from the layout (no falran_unit inside)."""
    return not any(line.split()[-1:] == ["falran_unit"] for line in subckt(netlist_text, "falran_tile"))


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


def first_below(rows, level):
    """The first frequency of rows (f, magnitude) at or below level (the landed, coarse reading)."""
    return next((f for f, g in rows if g <= level), None)


def crossing_below(rows, level):
    """The frequency where rows (f, magnitude) first fall to level, interpolated on log f between
    the two points around it: the sweep's 40 points a decade would step tau by 6%."""
    for (fa, ga), (fb, gb) in zip(rows, rows[1:]):
        if ga > level >= gb:
            return math.exp(math.log(fa) + (math.log(fb) - math.log(fa)) * (ga - level) / (ga - gb))
    return first_below(rows[:1], level)


def figures(vm, gm_rows, ac, closed, noise, below=first_below):
    """gm, a0, f_pole, tau and the integrated noise of one half-circuit from its tables: the gm sweep
    (vin, i(vhold)) of three points, the open-loop gain (f, |v(n1)/vin|), the closed unit's
    differential impedance (f, |z|) and the input-referred density (f, V/sqrt(Hz))."""
    if len(gm_rows) != 3:
        raise meas.MeasureError(f"the gm sweep has {len(gm_rows)} points, not 3")
    gm = abs(gm_rows[2][1] - gm_rows[0][1]) / (gm_rows[2][0] - gm_rows[0][0])
    a0 = ac[0][1]
    if not a0 > 1.05:
        raise meas.MeasureError(f"the open-loop gain at the trip point is {a0:.3f}: no regeneration")
    f_pole = below(ac, a0 / math.sqrt(2))
    if f_pole is None:
        raise meas.MeasureError("the open-loop gain never falls 3 dB below its low-frequency value")
    z0 = closed[0][1]
    f_regen = below(closed, z0 / math.sqrt(2))
    if f_regen is None:
        raise meas.MeasureError("the closed unit's differential impedance never falls 3 dB")
    tau = 1 / (2 * math.pi * f_regen)
    f_hi = 1 / (4 * tau)
    single = meas.integrate_density([f for f, _ in noise], [d for _, d in noise], F_CLOCK / 2, f_hi)
    return {"vm": vm, "gm": gm, "a0": a0, "f_pole": f_pole, "tau_open": 1 / (2 * math.pi * f_pole * (a0 - 1)),
            "tau": tau, "f_hi": f_hi, "sigma_single": single, "sigma_noise": math.sqrt(2) * single}


def check_held(vm, half, closed_n1, closed_n2, where=""):
    """The small-signal deck's operating point: the open half-circuit's n1 at its trip point vm, and
    the closed unit's two nodes at its metastable point, each within 2 mV; else the figures would be
    taken elsewhere on the curve."""
    if abs(half - vm) > 2e-3:
        raise meas.MeasureError(f"{where}the half-circuit's operating point {half:.4f} V is not its trip point {vm:.4f} V")
    if abs(closed_n1 - vm) > 2e-3 or abs(closed_n2 - vm) > 2e-3:
        raise meas.MeasureError(f"{where}the closed unit did not settle at its metastable point ({closed_n1:.4f} V, "
                                f"{closed_n2:.4f} V against {vm:.4f} V)")


def analyse(folder, vm, text):
    """The figures of the schematic half-circuit from the tables its decks wrote."""
    held = meas.values(text, ["v(n1)", "v(xu.n1)", "v(xu.n2)"])
    check_held(vm, held["v(n1)"], held["v(xu.n1)"], held["v(xu.n2)"])
    folder = Path(folder)
    return figures(vm, meas.read_table(folder / "half_gm.txt", 2), meas.read_table(folder / "half_ac.txt", 2),
                   meas.read_table(folder / "unit_ac.txt", 2), meas.read_table(folder / "half_noise.txt", 2))


def measure(header, netlist, vdd, folder, run=meas.run_ngspice):
    """The schematic falran_unit's half-circuit: run both decks in folder; return the figures of
    figures(). run is the ngspice runner (meas.run_ngspice, or a Tally's run that counts)."""
    folder = Path(folder)
    first = folder / "half_dc.sp"
    first.write_text(deck(header, netlist, vdd, folder))
    run(first)
    vm = trip_point(meas.read_table(folder / "half_dc.txt", 2))
    second = folder / "half_ss.sp"
    second.write_text(small_signal_deck(header, netlist, vdd, vm, folder))
    return analyse(folder, vm, run(second))


# The half-circuit on the extracted tile (design-review D32). The schematic falran_unit lost its wire
# loads when the tile was drawn (the extracted tile carries about 3.8 fF on each cross-coupled node);
# the offsets are bisected on the extracted tile, so the noise and tau that set their unit and the
# model's noise come from the same drawn circuit.
POSITIONS = range(8)
OPEN_TILE = "falran_tile_half"


def pairs(path, count):
    """The count tables (x, y) of an ngspice `wrdata` of count vectors under wr_singlescale
    (columns x y1 y2 ...)."""
    rows = meas.read_table(path, count + 1)
    return [[(row[0], row[1 + k]) for row in rows] for k in range(count)]


def tile_q_loads(instance, supply="vdds", ground="0"):
    """Each q of tile instance `instance` (nets <instance>q<k>) loaded as in falran_core: one XOR
    input (drawn as the unit's own dummy, xor_input_load) and the core's 4 fF wire cwq."""
    lines = []
    for k in POSITIONS:
        node = f"{instance}q{k}"
        lines += [*xor_input_load(node, f"l{instance}{k}", supply, ground), f"cw{instance}q{k} {node} {ground} 4f"]
    return lines


def tile_instance(instance, vnw, model, extra=()):
    return " ".join([instance, "ck", *[f"{instance}q{k}" for k in POSITIONS], "vdds", vnw, "0", *extra, model])


def tile_dc_deck(header, netlist, vdd, folder):
    """The eight half-circuits of the extracted tile, loops open, all vin<u> on one swept source."""
    half = open_tile(subckt(Path(netlist).read_text(), "falran_tile"), OPEN_TILE, POSITIONS)
    outputs = " ".join(f"v(xh.xu{u}_n1)" for u in POSITIONS)
    return "\n".join([
        "* falran tile half-circuits: trip point of each position (DC, ck high, loops open)",
        f".include {header}", NOMINAL, f".include {netlist}", half,
        f"vsup vdds 0 {vdd}", "xnw vdds vnw 0 falran_nwbias", f"vck ck 0 {vdd}", f"vin vin 0 dc {vdd / 2}",
        tile_instance("xh", "vnw", OPEN_TILE, ["vin"] * len(POSITIONS)), *tile_q_loads("xh"),
        # 1 pA/V from every node to ground, as in the whole-macro decks: without it the sweep stopped
        # at vin = 0.6465 V at ff_cold on the second seed ("timestep too small", node xnw.vr; CI run),
        # and with it the same deck swept through (Design failures)
        ".option rshunt=1e12",
        ".control", "set num_threads=1", "set wr_singlescale", f"dc vin 0 {vdd} 0.5m",
        f"wrdata {folder}/tile_dc.txt {outputs}", ".endc", ""])


def tile_small_signal_deck(header, netlist, vdd, vms, folder):
    """gm, open-loop gain and noise of each position's half-circuit at its own trip point vms[u],
    and the closed tile's regeneration pole, on the extracted tile with its q loads."""
    text = Path(netlist).read_text()
    half = open_tile(subckt(text, "falran_tile"), OPEN_TILE, POSITIONS)
    step = 1e-3
    lines = [f"* falran tile half-circuits at their trip points {' '.join(f'{v:.6f}' for v in vms)} V",
             f".include {header}", NOMINAL, f".include {netlist}", half, f"vsup vdds 0 {vdd}",
             # each copy has a generator of its own, as in the schematic deck: where the wells carry
             # forward current (ff_hot) a shared vnw would tie the copies' trip points together
             "xnw vdds vnw 0 falran_nwbias", "xnwg vdds vnwg 0 falran_nwbias", "xnwc vdds vnwc 0 falran_nwbias",
             f"vck ck 0 {vdd}",
             # free outputs, for the gain and the noise; each vin at its own position's trip point
             *[f"vin{u} vh{u} 0 dc {vms[u]:.6f} ac 1" for u in POSITIONS],
             tile_instance("xh", "vnw", OPEN_TILE, [f"vh{u}" for u in POSITIONS]), *tile_q_loads("xh"),
             # outputs held at the trip points, for the transconductance; one source moves every vin
             "vgd gd 0 dc 0",
             *[f"vgin{u} vg{u} gd dc {vms[u]:.6f}" for u in POSITIONS],
             *[f"vhold{u} xg.xu{u}_n1 0 dc {vms[u]:.6f}" for u in POSITIONS],
             tile_instance("xg", "vnwg", OPEN_TILE, [f"vg{u}" for u in POSITIONS]), *tile_q_loads("xg"),
             # the closed tile at its metastable points: a differential AC current into each unit gives
             # its regeneration pole (units of a tile couple only through their buffers, by 15 aF, so
             # the eight are driven at once)
             tile_instance("xc", "vnwc", "falran_tile"), *tile_q_loads("xc"),
             *[f"iacp{u} 0 xc.xu{u}_n1 dc 0 ac 0.5" for u in POSITIONS],
             *[f"iacn{u} xc.xu{u}_n2 0 dc 0 ac 0.5" for u in POSITIONS],
             ".nodeset " + " ".join(f"v(xc.xu{u}_n1)={vms[u]:.6f} v(xc.xu{u}_n2)={vms[u]:.6f}" for u in POSITIONS),
             ".control", "set num_threads=1", "set wr_singlescale", "op",
             *[f"print v(xh.xu{u}_n1) v(xc.xu{u}_n1) v(xc.xu{u}_n2)" for u in POSITIONS],
             f"dc vgd {-step} {step} {step}",
             f"wrdata {folder}/tile_gm.txt " + " ".join(f"i(vhold{u})" for u in POSITIONS),
             "ac dec 40 1e5 1e12",
             f"wrdata {folder}/tile_ac.txt " + " ".join(f"mag(v(xh.xu{u}_n1))" for u in POSITIONS),
             f"wrdata {folder}/tile_closed.txt " + " ".join(f"mag(v(xc.xu{u}_n1)-v(xc.xu{u}_n2))" for u in POSITIONS)]
    for u in POSITIONS:
        # each noise analysis makes two plots: the density of run u is noise<2u + 1>
        lines += [f"noise v(xh.xu{u}_n1) vin{u} dec 40 1e5 1e12", f"setplot noise{2 * u + 1}",
                  f"wrdata {folder}/tile_noise{u}.txt inoise_spectrum"]
    return "\n".join(lines + [".endc", ""])


def measure_tile(header, netlist, vdd, folder, run=meas.run_ngspice):
    """The half-circuit of every position of the extracted falran_tile (loops opened one NAND A
    each, the other half, the other units and every wire in place, q loaded as in falran_core, ck
    high): [figures() of position u for u in 0 .. 7], tau read between the sweep's points."""
    folder = Path(folder)
    first = folder / "tile_dc.sp"
    first.write_text(tile_dc_deck(header, netlist, vdd, folder))
    run(first)
    sweeps = pairs(folder / "tile_dc.txt", len(POSITIONS))
    vms = [trip_point(rows) for rows in sweeps]
    second = folder / "tile_ss.sp"
    second.write_text(tile_small_signal_deck(header, netlist, vdd, vms, folder))
    text = run(second)
    held = meas.values(text, [f"v(x{t}.xu{u}_{n})" for u in POSITIONS for t, n in (("h", "n1"), ("c", "n1"), ("c", "n2"))])
    gm_rows, ac, closed = (pairs(folder / f"tile_{name}.txt", len(POSITIONS)) for name in ("gm", "ac", "closed"))
    out = []
    for u in POSITIONS:
        check_held(vms[u], held[f"v(xh.xu{u}_n1)"], held[f"v(xc.xu{u}_n1)"], held[f"v(xc.xu{u}_n2)"], f"position {u}: ")
        noise = meas.read_table(folder / f"tile_noise{u}.txt", 2)
        out.append(figures(vms[u], gm_rows[u], ac[u], closed[u], noise, below=crossing_below))
    return out
