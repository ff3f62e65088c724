"""regen: the latch regeneration time constant tau of the eight positions of falran_tile (D10).

The tile is driven by leaf ck0 of falran_clktree, whose input gclk comes from a 50 ohm source with
200 ps edges. Nominal devices. Each unit gets a differential current x between its cross-coupled
nodes (a top-level source from xt.xu<k>.n2 into xt.xu<k>.n1, so x > 0 favours n1 high, q = 1).

1. Conversion (DC): with ck high and each unit's n1 and n2 held at a common voltage, find the trip
   point vm (NAND output current zero) and the NAND's transconductance gm from its cross-coupled
   input: a differential current x worth a differential gate offset of 2 x / gm (uv_per_na_dc).
2. Balance: all eight units are bisected together for their balance point b (24 steps, one short
   transient a step, decided by the sign of v(n1) - v(n2) at the end of the window). Each injection
   is switched on over 50 ps from its unit's ck crossing vdd/2. Leaf ck1 carries a calibration pair
   bisected in the same steps: a plain falran_unit and a copy whose NAND A sees n2 + 2 mV at its
   cross-coupled gates; 2 mV over the shift of their balance points is the conversion used
   (uv_per_na_cal; it needs the schematic falran_unit in the netlist, else the DC one is used).
3. Slopes: inject b + s d, s = +1 and -1, d from 10 uV to 1 mV equivalent (5 values, log spaced),
   measure the resolution time (unit's ck crossing vdd/2 to |v(n1) - v(n2)| crossing vdd/2), and
   fit it against ln(d) for each sign: tau = -slope.

With --plant K, the bench's copy of the tile has position K replaced by a unit with a planted 2 mV
input offset (a copy; the product is untouched). tau is referred to each position's own balance
point, so it must not move: tau_shift_pct compares the planted position with the others (D10).

Prints every figure as 'name = number'; tau_ps is the worst position and sign. Exits non-zero when
a simulation fails or a measure is missing.
"""

import argparse
import dataclasses
import math
import os
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from falran_meas import MeasureError, bisect_all, run_ngspice, values  # noqa: E402
import halfnoise  # noqa: E402

UNITS = 8
RESOLUTION = 100                   # balance points to sigma_noise / 100, which D10's 10 uV injections need (D26)
D_VOLTS = [10e-6, 31.6e-6, 100e-6, 316e-6, 1e-3]   # differential offset equivalents, log spaced
BOUND_VOLTS = 20e-3                # starting bracket: +-20 mV equivalent around zero
WIDEN = 3                          # a position outside it: its bracket x4, up to three times (1.28 V)
T_EDGE = 0.5e-9                    # gclk starts rising
T_STOP = 5.0e-9                    # window: tree delay, a full decision at 2 nV, and margin
T_MAX = 2e-12                      # largest time step (ps resolution of the resolution time)
AGREE_PCT = 10.0                   # both signs' slopes agree within this
GATE_RAMP = 50e-12                 # the injection turns on over 50 ps from the unit's ck crossing vdd/2
CAL_OFFSET = 2e-3                  # planted gate offset of the calibration copy (V)
PLANT_OFFSET = 2e-3                # the asymmetry planted in one position with --plant (V)


@dataclasses.dataclass(frozen=True)
class Setup:
    """One run's files, supplies and options, read in main.

    The tile under test is the schematic (falran_tile with falran_unit inside) or, in the tile's own
    configuration, the flat netlist extracted from its layout, whose unit nodes are xu<k>_n1 (signoff
    names x1/n as x1_n). The half-circuit noise (step count, sigma unit) and the calibration pair use
    the schematic unit in both cases (cells, a netlist that holds it): they set resolutions and a
    conversion, not tau.
    """
    header: Path
    netlist: Path
    work: Path
    vdd: float
    rail: float            # VDDS: vdd less the droop of --droop-pct
    plant: int | None      # the position given a planted offset with --plant, or None
    extracted: bool
    cells: Path

    def tnode(self, k, n):
        """Node n (n1, n2, na, nb) of tile position k, in the schematic or the extracted tile."""
        return f"xt.xu{k}_{n}" if self.extracted else f"xt.xu{k}.{n}"

    def n1(self, k):
        """n1 of position k (k < UNITS) or of the calibration pair's unit k - UNITS."""
        return self.tnode(k, "n1") if k < UNITS else f"xc{k - UNITS}.n1"

    def n2(self, k):
        return self.tnode(k, "n2") if k < UNITS else f"xc{k - UNITS}.n2"


def calibration_cell(setup):
    """A copy of falran_unit whose NAND A sees n2 + CAL_OFFSET at its cross-coupled gates.

    Returns the subcircuit text (from the schematic unit, also when the tile under test is extracted),
    or None when no falran_unit can be found.
    """
    try:
        unit = halfnoise.subckt(setup.cells.read_text(), "falran_unit")
    except MeasureError:
        return None
    return halfnoise.series_unit(unit, "falran_unit_cal", f"dc {CAL_OFFSET:g}")


def planted_tile(setup, position):
    """falran_tile_plant: the tile with unit `position` replaced by a copy that has PLANT_OFFSET of
    input offset (design-review D10: a planted asymmetry must leave tau unchanged)."""
    text = setup.netlist.read_text()
    tile = halfnoise.subckt(text, "falran_tile")
    if setup.extracted:
        # the flat extracted tile: the series source goes on NAND A's matched gates of that position
        return halfnoise.series_tile(tile, "falran_tile_plant", {position: f"dc {PLANT_OFFSET:g}"})[0]
    if position not in range(UNITS):
        raise MeasureError(f"falran_tile has no unit xu{position} to plant")
    unit = halfnoise.series_unit(halfnoise.subckt(text, "falran_unit"), "falran_unit_plant", f"dc {PLANT_OFFSET:g}")
    return unit + "\n" + halfnoise.renamed_tile(tile, "falran_tile_plant", {position: "falran_unit_plant"})


def fixture(setup, ck_source):
    """Supply, clock tree or static clock, the tile under test and the loads it sees in falran_core."""
    lines = [
        f".include {setup.header}",
        f".include {setup.cells}",
        f"vdd vdds 0 {setup.rail:.6f}",
        "xnw vdds vnw 0 falran_nwbias  $ the units' n-well bias, from its generator on the same VDDS (D22)",
        ck_source,
        *([planted_tile(setup, setup.plant)] if setup.plant is not None else []),
        "xt ck0 q0 q1 q2 q3 q4 q5 q6 q7 vdds vnw 0 " + ("falran_tile" if setup.plant is None else "falran_tile_plant"),
        "cwck0 ck0 0 6f  $ core wire from the tree to the tile (as in falran_core)",
    ]
    for k in range(UNITS):
        # each output sees one XOR input (drawn as the unit's own dummy) and the core's wire
        lines += [*halfnoise.xor_input_load(f"q{k}", f"lq{k}"), f"cwq{k} q{k} 0 4f"]
    return lines


TREE = "\n".join([
    f"vg gsrc 0 pulse(0 {{vdd}} {T_EDGE:g} 200p 200p 100n 200n)",
    "rg gsrc gclk 50",
    "cwg gclk 0 10f  $ gclk wire in falran_core",
    "xck gclk ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 cks vdds 0 falran_clktree",
    # the other leaves: one tile's clock input (195 fF at tt, measured as charge over swing) plus 6 fF of core wire
    *[f"cl{k} ck{k} 0 201f" for k in range(2, 8)],
    "cls cks 0 10f  $ the flop's clock input (about 4 fF) and 6 fF of wire",
])
# leaf ck1 carries the calibration pair (a plain unit xc0 and the planted copy xc1) with the loads a
# tile gives its units; the rest of a tile's clock load as a capacitor
CAL_PAIR = "\n".join([
    "xc0 ck1 qc0 vdds vnw 0 falran_unit",
    "xc1 ck1 qc1 vdds vnw 0 falran_unit_cal",
    "cl1 ck1 0 150f  $ the rest of a tile (195 fF less two units of 24 fF) and 6 fF of wire; ck1_minus_ck0_ps shows the match",
    *[x for k in range(2) for x in (*halfnoise.xor_input_load(f"qc{k}", f"lc{k}"), f"cwqc{k} qc{k} 0 6f")],
])


def conversion(setup):
    """Trip point and NAND transconductance per position, from DC with the loop held open."""
    step = 1e-3

    def deck(name, title, vms, control):
        lines = [f"* regen: {title}"]
        lines += fixture(setup, f"vck ck0 0 {setup.rail:.6f}")
        for k in range(UNITS):
            # n1 follows m<k>, n2 follows m<k> + del<k>: NAND A's output current against its
            # cross-coupled input, with the loop open
            lines += [f"vm{k} m{k} 0 dc {vms[k]:.6f}", f"vdel{k} m2{k} m{k} dc 0",
                      f"e1_{k} {setup.tnode(k, 'n1')} 0 m{k} 0 1", f"e2_{k} {setup.tnode(k, 'n2')} 0 m2{k} 0 1"]
        lines += [".control", "set num_threads=1", "option reltol=1e-4"] + control + [".endc", ".end"]
        path = setup.work / name
        path.write_text("\n".join(lines) + "\n")
        return run_ngspice(path)

    # trip point: where the current NAND A sources into n1 crosses zero, n1 = n2
    sweeps = []
    for k in range(UNITS):
        sweeps += [f"dc vm{k} 0.05 {setup.rail - 0.05:.3f} 0.002",
                   f"meas dc trip{k} when e1_{k}#branch=0 cross=1"]
    text = deck("regen_trip.sp", "trip point of each position (DC, ck high)", [setup.rail / 2] * UNITS, sweeps)
    got = values(text, [f"trip{k}" for k in range(UNITS)])
    vm = [got[f"trip{k}"] for k in range(UNITS)]
    # transconductance: NAND A's output current for n2 = vm +- step, n1 = vm
    ops = []
    for sign, tag in ((1, "p"), (-1, "n")):
        ops += [f"alter vdel{k} dc = {sign * step:g}" for k in range(UNITS)]
        ops += ["op"]
        ops += [x for k in range(UNITS) for x in (f"let i{tag}{k} = e1_{k}#branch", f"print i{tag}{k}")]
    text = deck("regen_gm.sp", "transconductance at the trip point (DC, ck high)", vm, ops)
    got = values(text, [f"i{t}{k}" for t in "pn" for k in range(UNITS)])
    return vm, [abs(got[f"ip{k}"] - got[f"in{k}"]) / (2 * step) for k in range(UNITS)]


class Transients:
    """The transients of the tree and tile, numbered in the order they run, with the draw
    fingerprint of each (D11: one value in a run). cal is the calibration cell's text, or None."""

    def __init__(self, setup, cal):
        self.setup, self.cal = setup, cal
        self.runs = 0
        self.fingerprints = set()

    def run(self, x, timing, t_ck):
        """One transient with injections x[k] (A), switched on from t_ck[0] (the tile's units) and
        t_ck[1] (the calibration pair), the times their clocks cross vdd/2. Returns the printed values."""
        setup = self.setup
        self.runs += 1
        name = f"regen_{self.runs:03d}"
        lines = [f"* regen: step {self.runs}, injections " + " ".join(f"{v:.6e}" for v in x)]
        lines += fixture(setup, TREE)
        if self.cal:
            lines += [self.cal, CAL_PAIR]
        else:
            lines.append("cl1 ck1 0 201f")
        for k, v in enumerate(x):
            # switched on as the unit's clock crosses vdd/2: a current flowing in the precharge phase
            # leaves an initial difference through the precharge devices' on-resistance, so its
            # strength against a gate offset would hang on how long the precharge lasted (Design
            # failures, "A constant injection current is no fixed measure of a gate offset")
            t0 = t_ck[0] if k < UNITS else t_ck[1]
            lines.append(f"ii{k} {setup.n2(k)} {setup.n1(k)} pwl(0 0 {t0:.6e} 0 {t0 + GATE_RAMP:.6e} {v:.9e})")
        lines += [".control", "set num_threads=1", "option reltol=1e-4"]
        # draw fingerprint: the operating point (clock low, injections still off); the stack nodes sit
        # a threshold below the rail, so their sum moves with any device draw, and must not move here
        lines += ["op", "let fpv = " + " + ".join(f"v({setup.tnode(k, 'na')}) + v({setup.tnode(k, 'nb')})"
                                                   for k in range(UNITS)),
                  "print fpv"]
        lines += [f"save v(ck0) v(ck1) v(gclk) " + " ".join(f"v({setup.n1(k)}) v({setup.n2(k)})" for k in range(len(x))),
                  f"tran {T_MAX:g} {T_STOP:g} 0 {T_MAX:g}",
                  "meas tran tree_rise trig v(gclk) val={} rise=1 targ v(ck0) val={} rise=1".format(setup.vdd / 2, setup.rail / 2),
                  f"meas tran tck0 when v(ck0)={setup.rail / 2} rise=1",
                  f"meas tran tck1 when v(ck1)={setup.rail / 2} rise=1"]
        for k in range(len(x)):
            lines += [f"let dd{k} = v({setup.n1(k)}) - v({setup.n2(k)})",
                      f"meas tran end{k} find dd{k} at={T_STOP * 0.999:g}"]
            if timing and k < UNITS:
                lines += [f"let ad{k} = abs(dd{k})",
                          f"meas tran tr{k} trig v(ck0) val={setup.rail / 2} rise=1 targ ad{k} val={setup.rail / 2} rise=1"]
        lines += [".endc", ".end"]
        deck = setup.work / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        text = run_ngspice(deck)
        wanted = ["fpv", "tree_rise", "tck0", "tck1"] + [f"end{k}" for k in range(len(x))]
        if timing:
            wanted += [f"tr{k}" for k in range(UNITS)]
        got = values(text, wanted)
        print(f"step {self.runs}: fingerprint = {got['fpv']:.12e}", flush=True)
        self.fingerprints.add(f"{got['fpv']:.12e}")
        return got


def fit(xs, ys):
    """Least-squares slope and rms residual of ys against xs."""
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    rms = math.sqrt(sum((y - my - slope * (x - mx)) ** 2 for x, y in zip(xs, ys)) / n)
    return slope, rms


def read_setup(argv):
    """The run's setup from signoff's environment and the options:
    --droop-pct P: VDDS (tile, clock tree, n-well generator) P % below vdd, as at the rail's droop
    after a clock edge in the macro, while gclk (from the always-on block) still swings the full vdd
    (D22); --plant K: the bench's copy of the tile has position K replaced by a unit with a planted
    2 mV input offset (D10)."""
    parser = argparse.ArgumentParser(prog="regen")
    parser.add_argument("--droop-pct", type=float, default=0.0)
    parser.add_argument("--plant", type=int, default=None)
    options = parser.parse_args(argv)
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    work.mkdir(parents=True, exist_ok=True)
    return Setup(header=Path(os.environ["SIGNOFF_HEADER"]).resolve(), netlist=netlist, work=work, vdd=vdd,
                 rail=vdd * (1 - options.droop_pct / 100), plant=options.plant,
                 extracted=".subckt falran_unit" not in netlist.read_text().lower(),
                 # a netlist file that holds the schematic falran_unit (and the leaf cells of the run)
                 cells=halfnoise.with_schematic_unit(netlist, work / "regen_cells.spice"))


def main(argv=None):
    setup = read_setup(sys.argv[1:] if argv is None else argv)
    work = setup.work
    init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not (work / ".spiceinit").exists():
        shutil.copy(init, work / ".spiceinit")  # loads the kit's PSP model (OSDI)
    os.environ.setdefault("PDK", "ihp-sg13g2")

    # the noise at the cross-coupled nodes (halfnoise.measure, the schematic unit's half-circuit, as
    # the entropy bench printed it before it took the extracted tile's): it sets the bisection's step
    # count and is the unit in which the positions' balance points are printed, not tau
    noise = halfnoise.measure(setup.header, setup.cells, setup.rail, work)
    print(f"extracted_tile = {1 if setup.extracted else 0}")
    print(f"vdds_v = {setup.rail:.5f}")
    sigma_n = noise["sigma_noise"]
    steps = math.ceil(math.log2(2 * BOUND_VOLTS / (sigma_n / RESOLUTION)))
    print(f"sigma_noise_mv = {sigma_n * 1e3:.5f}")
    print(f"bisection_steps = {steps}")
    vm, gm = conversion(setup)
    v_per_a = [2.0 / g for g in gm]        # differential offset (V) per ampere of injection
    for k in range(UNITS):
        print(f"pos{k}_trip_v = {vm[k]:.5f}")
        print(f"pos{k}_gm_us = {gm[k] * 1e6:.3f}")
        print(f"pos{k}_uv_per_na_dc = {v_per_a[k] * 1e-3:.4f}")
    print(f"uv_per_na_dc = {max(v_per_a) * 1e-3:.4f}")

    cal = calibration_cell(setup)
    n_all = UNITS + 2 if cal else UNITS
    print(f"calibrated = {1 if cal else 0}")
    transients = Transients(setup, cal)

    # when the units' clocks cross vdd/2 (injections are switched on from there)
    got = transients.run([0.0] * n_all, timing=False, t_ck=(T_STOP, T_STOP))
    t_ck = (got["tck0"], got["tck1"])
    print(f"ck_cross_ns = {t_ck[0] * 1e9:.4f}")
    print(f"ck1_minus_ck0_ps = {(t_ck[1] - t_ck[0]) * 1e12:.3f}")

    def decide(x):
        got = transients.run(x, timing=False, t_ck=t_ck)
        return [got[f"end{k}"] > 0 for k in range(len(x))]

    gm_cal = gm[0]
    lo = [-BOUND_VOLTS / r for r in v_per_a] + [-BOUND_VOLTS * gm_cal / 2] * (n_all - UNITS)
    hi = [BOUND_VOLTS / r for r in v_per_a] + [BOUND_VOLTS * gm_cal / 2] * (n_all - UNITS)
    lo, hi = bisect_all(decide, lo, hi, steps, widen=WIDEN)
    b = [(a + c) / 2 for a, c in zip(lo, hi)]
    if cal:
        # the planted copy's balance moves by the current worth CAL_OFFSET of gate offset
        shift = b[UNITS + 1] - b[UNITS]
        if shift <= 0:
            raise MeasureError("the planted calibration copy did not move its balance point the right way")
        v_cal = CAL_OFFSET / shift
        print(f"cal_shift_na = {shift * 1e9:.4f}")
        print(f"uv_per_na_cal = {v_cal * 1e-3:.4f}")
        print(f"cal_over_dc = {v_cal / v_per_a[0]:.4f}")
        v_per_a = [v_cal] * UNITS
    print(f"uv_per_na_used = {v_per_a[0] * 1e-3:.4f}")
    b = b[:UNITS]
    for k in range(UNITS):
        print(f"pos{k}_balance_na = {b[k] * 1e9:.6f}")
        print(f"pos{k}_balance_mv = {b[k] * v_per_a[k] * 1e3:.5f}")
        print(f"pos{k}_balance_sigma = {b[k] * v_per_a[k] / sigma_n:.4f}")
        print(f"pos{k}_bracket_na = {(hi[k] - lo[k]) * 1e9:.3e}")
    # the tile's systematic offsets: the largest balance point in noise sigmas (D22: at most 4.5,
    # 0.3 of the entropy budget's R = 15)
    print(f"max_position_sigma = {max(abs(b[k] * v_per_a[k]) for k in range(UNITS)) / sigma_n:.4f}")

    for dv in D_VOLTS:
        print(f"inj_na_{dv * 1e6:.0f}uv = {dv / v_per_a[0] * 1e9:.4f}")
    tres = {}
    for sign in (1, -1):
        for dv in D_VOLTS:
            x = [b[k] + sign * dv / v_per_a[k] for k in range(UNITS)] + [0.0] * (n_all - UNITS)
            got = transients.run(x, timing=True, t_ck=t_ck)
            for k in range(UNITS):
                if (got[f"end{k}"] > 0) != (sign > 0):
                    raise MeasureError(f"position {k} resolved the wrong way at {sign * dv:g} V")
                tres[(k, sign, dv)] = got[f"tr{k}"]
            print(f"tree_rise_ps = {got['tree_rise'] * 1e12:.3f}")

    worst = 0.0
    worst_mismatch = 0.0
    pos_taus = []
    for k in range(UNITS):
        taus = {}
        for sign, tag in ((1, "pos"), (-1, "neg")):
            lnd = [math.log(dv) for dv in D_VOLTS]
            ts = [tres[(k, sign, dv)] for dv in D_VOLTS]
            slope, rms = fit(lnd, ts)
            taus[tag] = -slope
            for dv in D_VOLTS:
                print(f"pos{k}_{tag}_tres_ps_{dv * 1e6:.0f}uv = {tres[(k, sign, dv)] * 1e12:.3f}")
            print(f"pos{k}_slope_{tag}_ps = {slope * 1e12:.3f}")
            print(f"pos{k}_fit_rms_{tag}_ps = {rms * 1e12:.3f}")
        pos_taus.append((taus["pos"], taus["neg"]))
        mismatch = 100 * abs(taus["pos"] - taus["neg"]) / (0.5 * (taus["pos"] + taus["neg"]))
        print(f"pos{k}_slope_mismatch_pct = {mismatch:.3f}")
        worst = max(worst, taus["pos"], taus["neg"])
        worst_mismatch = max(worst_mismatch, mismatch)
    print(f"fingerprints_distinct = {len(transients.fingerprints)}")
    if len(transients.fingerprints) != 1:
        raise MeasureError("the device draw changed between steps (D11)")
    print(f"slope_mismatch_pct = {worst_mismatch:.3f}")
    print(f"slopes_agree = {1 if worst_mismatch <= AGREE_PCT else 0}")
    print(f"steps = {transients.runs}")
    print(f"tau_ps = {worst * 1e12:.3f}")
    plant = setup.plant
    if plant is not None:
        planted = max(pos_taus[plant])
        others = max(t for k, pair in enumerate(pos_taus) if k != plant for t in pair)
        print(f"plant_position = {plant}")
        print(f"plant_balance_shift_uv = {(b[plant] - b[(plant + 1) % UNITS]) * v_per_a[plant] * 1e6:.4f}")
        print(f"tau_planted_ps = {planted * 1e12:.3f}")
        print(f"tau_others_ps = {others * 1e12:.3f}")
        print(f"tau_shift_pct = {100 * abs(planted - others) / others:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError, ValueError, ZeroDivisionError) as error:
        print(f"regen failed: {error}", file=sys.stderr)
        sys.exit(1)
