"""weights: each device's weight in a unit's balance point, and the clock edge at the units (D17, D39).

Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST (falran_tile, extracted once drawn or, with
--schematic, tile and unit; falran_nwbias; falran_clktree) and SIGNOFF_DIR. Nominal devices (the
kit's mismatch coefficients set to zero after the header). Prints 'name = number' lines; exits
non-zero when a simulation fails or a value is missing.

The macro's clock path: falran_clktree with a falran_tile on each of its eight leaves (as in
falran_core, with the core's 6 fF of wire on each leaf and 10 fF on cks), VDDS from an ideal source
at vdd, the n-well bias from falran_nwbias on it. Stand-in: gclk comes from a 50 ohm source with
200 ps edges in place of falran_aon's gate; the tree's four stages set the edge at the tiles. Each
q carries one XOR input, drawn as falran_unit's own dummy, and the core's 4 fF of wire.

Every unit is flattened into its tile with the same twelve gate nodes added: a series source on the
gate of each of NAND A's and NAND B's matched NMOS and PMOS, footer, precharge PMOS and first buffer
NMOS and PMOS, so that every copy carries the same added nodes (cshunt loads each). A device's
threshold shift d (its |Vt| up by d) is -d on an NMOS gate and +d on a PMOS gate. Tiles 0 and 1 (and
2 and 3) hold the same device shifted by +10 mV and -10 mV at the same position; tiles 4 to 7 none.
All 64 balance points are bisected together, one 4 ns transient a step (the stimulus v on NAND A's
matched gates, as in entropy: v > 0 favours n1 low, q = 0). A device's weight is the balance point's
shift per mV of its threshold, (b(+10 mV) - b(-10 mV)) / 20 mV; its term is the weight times the
kit's sigma(Vt) = A / sqrt(W L) (NMOS 3.9 mV um, PMOS 2.2 mV um).

The clock edge: 10 to 90% rise of every leaf ck<k> (the tile's clock net, to which every NAND clock
input is joined: the extraction is capacitance only), and the delay from gclk's 50% point.

`signoff sim signoff/falran.toml weights --corner ss_cold` with the first cut's clock tree (D39):
extracted tile: ck 10-90% 301 ps, footer 1.94, matched NMOS 0.79, matched PMOS -0.21, precharge
0.06, first buffer under 0.005; threshold terms 13.0 mV a unit. The same with --schematic: 283 ps,
1.70, 0.74, -0.26, 0.03; 11.7 mV. Hand runs of this bench (ss_cold) on the extracted tile: its
0.74 fF from ck to each of n1 and n2 moved to vss, 1.71 (the schematic's); the schematic tile with
the extracted ck wiring (28 fF) to vss, 1.77; three times as wide a tree, 193 ps, 1.58. With the tree
twice as wide (falran_clktree now), the signoff command above: 184 ps, 1.52, 0.82, -0.18; 11.4 mV.
"""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import falran_meas as meas  # noqa: E402
import halfnoise  # noqa: E402

SHIFT_V = 10e-3
SPAN_V = 0.05              # bracket of the balance points: +-50 mV (a footer of weight 2.5 moves 25 mV)
RESOLUTION_V = 10e-6       # balance points to 10 uV: weights to 0.0005
T_EDGE = 1e-9
T_SAMPLE = 3.8e-9
T_STOP = 4e-9
T_MAX = 10e-12
A_VT = {"nmos": 3.9e-3, "pmos": 2.2e-3}     # the kit's delvto_mm, V um (sg13g2_moslv_mismatch.lib)

# (name, kind, gate, node on drain or source) of one side; side B swaps n1/n2, na/nb, qi/qbi
DEVICES = [("mn_x", "nmos", "n2", "n1"), ("mp_x", "pmos", "n2", "n1"), ("mn_k", "nmos", "ck", "na"),
           ("mp_k", "pmos", "ck", "n1"), ("mqi_n", "nmos", "n1", "qi"), ("mqi_p", "pmos", "n1", "qi")]
SWAP = {"n1": "n2", "n2": "n1", "na": "nb", "qi": "qbi", "ck": "ck"}
# which device is shifted at each position of tile pairs (0, 1) and (2, 3)
PLAN = {0: ["mn_k_a", "mn_x_a", "mp_x_a", "mp_k_a", "mqi_n_a", "mqi_p_a", "mn_k_b", "mn_x_b"],
        2: ["mp_x_b", "mp_k_b", "mqi_n_b", "mqi_p_b", "mn_k_a", "mn_x_a", "mp_x_a", "mp_k_a"]}


def device_keys():
    return [f"{name}_{side}" for side in "ab" for name, _, _, _ in DEVICES]


def flat_units(text):
    """{u: [instance words]} of the eight units of falran_tile, node names xu<u>_<node>, and the tile's
    other lines (dummies, capacitors). From the extracted tile as it is, or the schematic tile
    flattened from cells' falran_unit."""
    tile = halfnoise.subckt(text, "falran_tile")
    body = [line.split() for line in tile[1:-1] if line.strip() and not line.startswith("*")]
    if not any(words[-1] == "falran_unit" for words in body):
        return body, True
    unit = [line.split() for line in halfnoise.subckt(text, "falran_unit")]
    ports = unit[0][2:7]
    out = []
    for words in body:
        if words[-1] != "falran_unit":
            out.append(words)
            continue
        u = int(words[0][2:])
        node = dict(zip(ports, words[1:6]))
        for dev in unit[1:-1]:
            if not dev or dev[0].startswith("*") or dev[0].startswith("$"):
                continue
            dev = dev[:dev.index("$")] if "$" in dev else dev
            pins = [node.get(n, f"xu{u}_{n}") for n in dev[1:5]]
            out.append([f"{dev[0]}_u{u}", *pins, *dev[5:]])
    return out, False


def find_devices(body, u):
    """{key: index in body} of the twelve devices of unit u."""
    found = {}
    for side in "ab":
        for name, kind, gate, node in DEVICES:
            g = gate if side == "a" else SWAP[gate]
            n = node if side == "a" else SWAP[node]
            g = g if g == "ck" else f"xu{u}_{g}"
            n = f"xu{u}_{n}"
            hits = [i for i, w in enumerate(body) if w[0][0].lower() == "x" and len(w) > 5 and kind in w[5]
                    and w[2] == g and n in (w[1], w[3])]
            if len(hits) != 1:
                raise meas.MeasureError(f"unit {u}: {len(hits)} devices {kind} with gate {g} on {n}, not 1")
            found[f"{name}_{side}"] = hits[0]
    return found


def shifted(t, u):
    """The device shifted in tile t at position u, and the sign of its shift (or None, 0)."""
    base = 0 if t in (0, 1) else 2 if t in (2, 3) else None
    if base is None:
        return None, 0
    return PLAN[base][u], (1 if t == base else -1)


def tiles(text):
    """falran_tile_0 .. 7 with the twelve gate sources in every unit; returns (text, widths)."""
    body, extracted = flat_units(text)
    ports = halfnoise.subckt(text, "falran_tile")[0].split()[2:]
    index = {u: find_devices(body, u) for u in range(8)}
    kinds = {name: kind for name, kind, _, _ in DEVICES}
    area = {}
    for key, i in index[0].items():
        w = {p.split("=")[0]: p.split("=")[1] for p in body[i][6:] if "=" in p}
        area[key] = (float(w["w"].rstrip("u")), float(w["l"].rstrip("u")))
    out = []
    for t in range(8):
        lines = [" ".join([".subckt", f"falran_tile_{t}", *ports])]
        moved = {i: (u, key) for u in range(8) for key, i in index[u].items()}
        for i, words in enumerate(body):
            words = list(words)
            if i in moved:
                u, key = moved[i]
                gate = words[2]
                words[2] = f"xu{u}_g_{key}"
                dev, sign = shifted(t, u)
                d = SHIFT_V * sign if dev == key else 0.0
                v = -d if kinds[key.rsplit("_", 1)[0]] == "nmos" else d
                value = f"{{vbal_{8 * t + u}+({v:.6g})}}" if key in ("mn_x_a", "mp_x_a") else f"{v:.6g}"
                lines.append(f"vg_{key}_{u} xu{u}_g_{key} {gate} dc {value}")
            lines.append(" ".join(words))
        lines.append(f".ends falran_tile_{t}")
        out.append("\n".join(lines))
    return "\n".join(out), area, extracted


def deck(header, netlist, copies, vdd, offsets, name):
    lines = [f"* weights {name}: falran_clktree and eight tiles, nominal", f".include {header}",
             halfnoise.NOMINAL + "  $ nominal devices: the kit's mismatch coefficients set to zero",
             f".include {netlist}", f".include {copies}",
             ".param " + " ".join(f"vbal_{k}={v:.9e}" for k, v in enumerate(offsets)),
             f"vsup vdds 0 {vdd}", "xnw vdds vnw 0 falran_nwbias",
             f"vg gsrc 0 pwl(0 0 {T_EDGE:g} 0 {T_EDGE + 200e-12:g} {vdd})  $ stand-in for falran_aon's gclk gate",
             "rg gsrc gclk 50", "cwgclk gclk 0 10f",
             "xck gclk ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 cks vdds 0 falran_clktree", "cwcks cks 0 10f"]
    for t in range(8):
        lines += [f"xt{t} ck{t} " + " ".join(f"q{8 * t + u}" for u in range(8)) + f" vdds vnw 0 falran_tile_{t}",
                  f"cwck{t} ck{t} 0 6f"]
    for k in range(64):
        lines += [*halfnoise.xor_input_load(f"q{k}", f"lq{k}", supply="vdds"), f"cwq{k} q{k} 0 4f"]
    measures = [f"meas tran q{k} find v(q{k}) at={T_SAMPLE}" for k in range(64)]
    for t in range(8):
        measures += [f"meas tran ck{t}_r10 when v(ck{t})={0.1 * vdd} rise=1",
                     f"meas tran ck{t}_r90 when v(ck{t})={0.9 * vdd} rise=1",
                     f"meas tran ck{t}_r50 when v(ck{t})={0.5 * vdd} rise=1"]
    measures += [f"meas tran g50 when v(gclk)={0.5 * vdd} rise=1", "meas tran vnw_v find v(vnw) at=1n"]
    saves = " ".join(f"v(q{k})" for k in range(64))
    lines += [".option rshunt=1e12", f".tran 10p {T_STOP:g} 0 {T_MAX:g}", ".control", "set num_threads=1",
              f"save v(gclk) v(vnw) {' '.join(f'v(ck{t})' for t in range(8))} {saves}", "run", *measures, ".endc"]
    return "\n".join(lines) + "\n"


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    text, area, extracted = tiles(netlist.read_text())
    copies = work / "weights_tiles.spice"
    copies.write_text(text)
    print(f"tiles_extracted = {int(extracted)}")
    edge = {}

    def decide(offsets):
        name = f"step_{decide.count:02d}"
        decide.count += 1
        path = work / f"weights_{name}.sp"
        path.write_text(deck(header, netlist, copies, vdd, offsets, name))
        out = meas.run_ngspice(path)
        if "Transient op started" in out or "source stepping failed" in out:
            raise meas.MeasureError(f"{path.name}: the operating point failed")
        wanted = [f"q{k}" for k in range(64)] + [f"ck{t}_r{p}" for t in range(8) for p in (10, 50, 90)] + ["g50", "vnw_v"]
        found = meas.values(out, wanted)
        edge.update(found)
        levels = [found[f"q{k}"] for k in range(64)]
        if undecided := [k for k, level in enumerate(levels) if 0.1 * vdd < level < 0.9 * vdd]:
            raise meas.MeasureError(f"units {undecided} had not resolved at {T_SAMPLE * 1e9:g} ns")
        return [level < vdd / 2 for level in levels]
    decide.count = 0

    steps = math.ceil(math.log2(2 * SPAN_V / RESOLUTION_V))
    lo, hi = meas.bisect_all(decide, [-SPAN_V] * 64, [SPAN_V] * 64, steps)
    bal = [(a + b) / 2 for a, b in zip(lo, hi)]
    print(f"bisection_steps = {steps}")
    print(f"resolution_uv = {(hi[0] - lo[0]) * 1e6:.4f}")
    print(f"vnw_v = {edge['vnw_v']:.5f}")
    for t in range(8):
        print(f"ck{t}_rise_ps = {(edge[f'ck{t}_r90'] - edge[f'ck{t}_r10']) * 1e12:.2f}")
        print(f"ck{t}_delay_ps = {(edge[f'ck{t}_r50'] - edge['g50']) * 1e12:.2f}")
    for k in range(32, 64):
        print(f"unit{k}_balance_mv = {bal[k] * 1e3:.5f}")   # tiles 4 to 7: no shift, the positions' nominal balance
    weights = {}
    for base in (0, 2):
        for u, key in enumerate(PLAN[base]):
            w = (bal[8 * base + u] - bal[8 * (base + 1) + u]) / (2 * SHIFT_V)
            weights.setdefault(key, []).append(w)
            print(f"weight_{key}_pos{u} = {w:.5f}")
    terms = []
    for key in device_keys():
        w = sum(weights[key]) / len(weights[key])
        wid, length = area[key]
        sigma = A_VT["nmos" if key.startswith("mn") or key.startswith("mqi_n") else "pmos"] / math.sqrt(wid * length)
        terms.append(w * sigma)
        print(f"weight_{key} = {w:.5f}")
        print(f"term_{key}_mv = {w * sigma * 1e3:.4f}")
    print(f"sigma_offset_vt_mv = {math.sqrt(sum(x * x for x in terms)) * 1e3:.4f}")   # threshold terms only


if __name__ == "__main__":
    try:
        main()
    except meas.MeasureError as error:
        print(f"weights: {error}", file=sys.stderr)
        sys.exit(1)
