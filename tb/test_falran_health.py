"""cocotb cases of falran_health (Icarus), run by benches/health.py.

Each case drives a list of cycles (raw, rdy, rst_n), records (bit, valid, alarm, ready) after every
rising clk edge, and checks:
- its own expectations, written from how the stimulus was built (where alarm must first rise or that
  it never does, where ready must rise, and that it stays low from an alarm to the power-down or
  reset that ends it);
- at every edge, alarm high implies ready low;
- the whole trace against the reference of tb/health_cases.py (SP 800-90B's pseudo-code).
Every check of a case runs; a case that misses lists all its misses, and the next case still runs.
Each case writes its result as one JSON file into $HEALTH_RESULTS for the bench to read.

Inputs are driven at the falling edge, half a period before the rising edge that samples them; the
interface replay (D2) drives them as the macro does, 1 ns after the edges.
"""

import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

sys.path.insert(0, str(Path(__file__).resolve().parent))
import health_cases as hc  # noqa: E402

PERIOD_NS = 400          # 2.5 MHz
CLK_TO_Q_NS = 1          # the replay's delay from a clk edge to raw / rdy moving (a placeholder, not a
                         # transistor-run figure; any delay inside the half period samples the same way)

# Seeds: one fixed seed a stream, from the model's seed.
SEED = hc.fm.SEED


def _value(handle):
    try:
        return int(handle.value)
    except ValueError:
        return -1                     # X or Z: never equal to an expected 0 or 1


def _bit_handle(dut):
    """The port `\\bit `: the plain name bit to the simulator."""
    return dut["bit"]


async def _start(dut):
    dut.rst_n.value = 0
    dut.rdy.value = 0
    dut.raw.value = 0
    cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start(start_high=False))
    await FallingEdge(dut.clk)


async def drive(dut, cycles):
    """Drive cycles at the falling edges; the outputs after each rising edge, read at the next falling edge."""
    await _start(dut)
    bit = _bit_handle(dut)
    out = []
    for raw, rdy, rst_n in cycles:
        dut.raw.value = raw
        dut.rdy.value = rdy
        dut.rst_n.value = rst_n
        await FallingEdge(dut.clk)
        out.append((_value(bit), _value(dut.valid), _value(dut.alarm), _value(dut.ready)))
    return out


def rises(trace, col):
    """Edges at which output col goes from 0 to 1 (the first edge counts as a rise from reset's 0)."""
    found, prev = [], 0
    for k, o in enumerate(trace):
        if o[col] == 1 and prev != 1:
            found.append(k)
        prev = o[col]
    return found


ALARM, READY = 2, 3


def check(name, cycles, trace, alarm_rises, ready_rises, extra=None):
    """All checks of one case; returns the list of misses (empty: the case passes)."""
    misses = []
    if len(trace) != len(cycles):
        misses.append(f"trace has {len(trace)} edges, driven {len(cycles)}")
    got_alarm, got_ready = rises(trace, ALARM), rises(trace, READY)
    if got_alarm != alarm_rises:
        misses.append(f"alarm rises at edges {got_alarm[:6]}, expected {alarm_rises}")
    if got_ready != ready_rises:
        misses.append(f"ready rises at edges {got_ready[:6]}, expected {ready_rises}")
    both = [k for k, o in enumerate(trace) if o[ALARM] == 1 and o[READY] == 1]
    if both:
        misses.append(f"ready high with alarm high at {len(both)} edges, first {both[0]}")
    ref = hc.reference(cycles)
    diff = [k for k, (a, b) in enumerate(zip(trace, ref)) if a != b]
    if diff:
        k = diff[0]
        misses.append(f"{len(diff)} edges differ from the reference, first {k}: got {trace[k]}, "
                      f"reference {ref[k]} (bit, valid, alarm, ready)")
    if extra:
        misses.extend(extra)
    return misses


def record(name, misses, facts):
    folder = os.environ.get("HEALTH_RESULTS")
    if folder:
        with open(Path(folder) / f"{name}.json", "w") as f:
            json.dump({"case": name, "misses": misses, "facts": facts}, f)
    if misses:
        raise AssertionError(f"{name}: " + "; ".join(misses))


# ---------------------------------------------------------------------------------------------
# Streams

P_UNITS, P_MACRO, H_MACRO = hc.modelled_macros()
PICKED = hc.pick_macros(H_MACRO)
GOOD = P_UNITS[PICKED["best"]]          # good bits around the planted runs: the best macro
BIASED, P_BIASED = hc.biased_units(0.85)


def good(n, seed):
    return hc.bits(GOOD, n, seed)


def good_cut(n, seed, first_not=None, last_not=None):
    """n consecutive good bits from a stream of the best macro, started at the first offset where the
    first bit differs from first_not and the last from last_not (so a planted run is exactly as long
    as planted)."""
    s = good(n + 256, seed)
    for j in range(257):
        part = s[j:j + n]
        if (first_not is None or part[0] != first_not) and (last_not is None or part[-1] != last_not):
            return part
    raise RuntimeError(f"stimulus: no cut of {n} good bits fits (seed {seed})")


class Build:
    """Cycles with the index of each piece."""

    def __init__(self):
        self.cycles = hc.start()

    def add(self, cycles):
        first = len(self.cycles)
        self.cycles += cycles
        return first

    def valid(self, stream):
        return self.add(hc.valid_cycles(stream))


def recover(b, how, seed):
    """After an alarm: two windows of good bits (alarm held, ready low), then the power-down or reset
    that ends it, then a passing window: ready must rise at its last bit. Returns that edge."""
    b.valid(good(2 * hc.APT_WINDOW, seed))
    b.add(hc.power_down(4) if how == "power_down" else hc.reset(2, rdy=1))
    first = b.valid(good(hc.APT_WINDOW + 16, seed + 1))
    return first + hc.APT_WINDOW - 1


# ---------------------------------------------------------------------------------------------
# Cases

def case_rct(value, length, where, recovery, seed):
    """A run of `length` bits equal to value, placed in the first window ('first'), the second
    ('second') or across the first window's end ('across')."""
    b = Build()
    w = hc.APT_WINDOW
    ready_rises = []
    if where == "first":
        pre = b.valid(good_cut(300, seed, last_not=value))
    elif where == "second":
        b.valid(good(w, seed))
        ready_rises.append(len(b.cycles) - 1)
        pre = b.valid(good_cut(300, seed + 1, last_not=value))
    else:  # across: the run's first 24 bits end the first window
        pre = b.valid(good_cut(w - 24, seed, last_not=value))
    run = b.valid([value] * length)
    b.valid(good_cut(200, seed + 2, first_not=value))
    facts = {"run_value": value, "run_length": length, "run_first_edge": run}
    if where == "across":
        window_end = pre + w - 1
        facts["window_end_edge"] = window_end
        ready_rises.append(window_end)
    if length >= hc.RCT_CUTOFF:
        alarm_rises = [run + hc.RCT_CUTOFF - 1]
        ready_rises.append(recover(b, recovery, seed + 3))
    else:
        alarm_rises = []
        b.valid(good(2 * w, seed + 3))
        if where == "first":
            ready_rises.append(pre + w - 1)
    return b.cycles, alarm_rises, ready_rises, facts, []


def case_apt_window(seed):
    """A window of the 0.85 source that starts on its majority value (1), after a passing window."""
    b = Build()
    w = hc.APT_WINDOW
    b.valid(good(w, seed))
    ready_rises = [len(b.cycles) - 1]
    biased = hc.starting_on(hc.bits(BIASED, 2 * w, seed + 1), 1)[:w]
    first = b.valid(biased)
    # Independent expectation: B counts the ones of the window, the first included.
    count, apt_at = 0, None
    for i, x in enumerate(biased):
        count += x
        if count >= hc.APT_CUTOFF:
            apt_at = i
            break
    facts = {"p_one": round(P_BIASED, 4), "ones_in_window": sum(biased), "apt_alarm_bit": apt_at,
             "longest_run": hc.longest_run(biased)}
    extra = []
    if apt_at is None or hc.longest_run(biased[:apt_at + 1]) >= hc.RCT_CUTOFF:
        extra.append("stimulus: the window does not trip the APT before the RCT")
        apt_at = apt_at or 0
    ready_rises.append(recover(b, "power_down", seed + 2))
    return b.cycles, [first + apt_at], ready_rises, facts, extra


def case_apt_stream(seed):
    """A long 0.85 stream from wake-up that starts on its minority value (0): alarm within three windows."""
    b = Build()
    w = hc.APT_WINDOW
    stream = hc.starting_on(hc.bits(BIASED, 4 * w, seed), 0)[:3 * w]
    first = b.valid(stream)
    ref = hc.reference(b.cycles)
    k = hc.first_index(ref, lambda o: o[ALARM] == 1, first)
    extra = []
    if k is None or k - first >= 3 * w:
        extra.append(f"the reference does not alarm within three windows (bit {None if k is None else k - first})")
    end_of_first = first + w - 1
    ready_rises = [end_of_first] if k is not None and k > end_of_first else []
    ready_rises.append(recover(b, "reset", seed + 1))
    facts = {"p_one": round(P_BIASED, 4), "ones": round(sum(stream) / len(stream), 4),
             "reference_alarm_bit": None if k is None else k - first,
             "limit_bits": 3 * w}

    def within_three(trace):
        got = hc.first_index(trace, lambda o: o[ALARM] == 1, first)
        if got is None or got - first >= 3 * w:
            return [f"no alarm within three windows of the 0.85 stream (first alarm at bit "
                    f"{None if got is None else got - first})"]
        return []
    return b.cycles, [k] if k is not None else [], ready_rises, facts, extra, within_three


def case_unbiased(label, seed, windows=64):
    """windows x 1024 bits of a modelled macro above 0.5 bit: no alarm; ready at the first window's end."""
    i = PICKED[label]
    b = Build()
    first = b.valid(hc.bits(P_UNITS[i], windows * hc.APT_WINDOW + 1, seed))
    stream = [c[0] for c in b.cycles[first:]]
    facts = {"macro": i, "p_one": round(float(P_MACRO[i]), 4), "h_min": round(float(H_MACRO[i]), 4),
             "ones": round(sum(stream) / len(stream), 4), "windows": windows}
    extra = [] if H_MACRO[i] > hc.H_CLAIMED else [f"stimulus: macro {i} is not above {hc.H_CLAIMED} bit"]
    return b.cycles, [], [first + hc.APT_WINDOW - 1], facts, extra


# The case list: name -> builder. Names say what must happen.
CASES = {
    "rct_41_ones_alarms": lambda: case_rct(1, 41, "second", "power_down", SEED + 101),
    "rct_41_zeros_alarms_first_window": lambda: case_rct(0, 41, "first", "reset", SEED + 111),
    "rct_41_across_window_end_alarms": lambda: case_rct(1, 41, "across", "power_down", SEED + 121),
    "rct_40_ones_no_alarm": lambda: case_rct(1, 40, "second", None, SEED + 131),
    "rct_40_zeros_no_alarm": lambda: case_rct(0, 40, "first", None, SEED + 141),
    "apt_085_window_majority_first_alarms": lambda: case_apt_window(SEED + 201),
    "apt_085_stream_alarms_within_3_windows": lambda: case_apt_stream(SEED + 211),
    "unbiased_best_macro_no_alarm": lambda: case_unbiased("best", SEED + 301),
    "unbiased_median_macro_no_alarm": lambda: case_unbiased("median", SEED + 311),
    "unbiased_p10_macro_no_alarm": lambda: case_unbiased("p10", SEED + 321),
    "unbiased_near_05_macro_no_alarm": lambda: case_unbiased("near_05", SEED + 331),
}


def _make(name, builder):
    async def run(dut):
        try:
            cycles, alarm_rises, ready_rises, facts, extra, *post = builder()
        except Exception as e:  # a stimulus that can't be built is a miss of the case
            record(name, [f"stimulus: {e!r}"], {})
            return
        trace = await drive(dut, cycles)
        misses = check(name, cycles, trace, alarm_rises, ready_rises, extra)
        for p in post:
            misses.extend(p(trace))
        facts.update({"edges": len(cycles), "alarm_rises": rises(trace, ALARM)[:4],
                      "ready_rises": rises(trace, READY)[:4]})
        record(name, misses, facts)
    run.__name__ = run.__qualname__ = name
    return cocotb.test(name=name)(run)


# ---------------------------------------------------------------------------------------------
# Cutoffs: the RTL's parameters against tools/apt_cutoff.py and SP 800-90B's RCT formula.

@cocotb.test()
async def cutoffs_match_script(dut):
    misses = []
    want = {"RCT_CUTOFF": hc.RCT_CUTOFF, "APT_WINDOW": hc.APT_WINDOW, "APT_CUTOFF": hc.APT_CUTOFF}
    got = {}
    for pname, value in want.items():
        try:
            got[pname] = int(getattr(dut, pname).value)
        except Exception as e:
            misses.append(f"parameter {pname} not readable: {e!r}")
            continue
        if got[pname] != value:
            misses.append(f"{pname} = {got[pname]} in the RTL, {value} from the script / formula")
    record("cutoffs_match_script", misses, {"rtl": got, "expected": want})


for _name, _builder in CASES.items():
    globals()[f"test_{_name}"] = _make(_name, _builder)


# ---------------------------------------------------------------------------------------------
# D2: the macro's interface replayed

@cocotb.test()
async def interface_replay_no_clamped_bit_counted(dut):
    """raw = sq AND run_d, rdy = run_d, as falran_aon makes them: run_d moves 1 ns after a rising edge,
    sq (the flop's capture) 1 ns after a falling edge; in power-down sq holds 1 (any power-up state)
    and raw is clamped to 0. Wake, 1524 bits, power-down in the middle of the second window, wake,
    1100 bits. The 40 bits before the power-down and the 40 after the wake are zeros, so one clamped
    0 counted on either side is a 41st equal bit and alarms; ready must rise after exactly 1024 real
    bits of each wake period. Checks: the valid bits are the real bits, in order; no alarm; ready's
    edges; the reference on the sampled values."""
    name = "interface_replay_no_clamped_bit_counted"
    w = hc.APT_WINDOW
    s1 = good_cut(1524 - 40, SEED + 401, last_not=0) + [0] * 40
    s2 = [0] * 40 + good_cut(1100 - 40, SEED + 402, first_not=0)
    # Per clock cycle k: run_d after rising edge k and sq after falling edge k.
    run_d, sq = [], []
    def asleep(n):
        run_d.extend([0] * n)
        sq.extend([1] * n)
    def awake(stream):
        run_d.extend([1] * len(stream))
        sq.extend(stream)
    asleep(6)
    awake(s1)
    asleep(5)
    awake(s2)
    asleep(3)
    await _start(dut)
    dut.rst_n.value = 1
    bit = _bit_handle(dut)
    await RisingEdge(dut.clk)           # edge 0: samples run_d = 0 (the reset value before it)
    trace, sampled = [], []
    rdy_now, raw_now = 0, 0
    for k in range(len(run_d)):
        # Rising edge k has just sampled (raw_now, rdy_now). 1 ns later run_d(k) lands.
        sampled.append((raw_now, rdy_now, 1))
        await Timer(CLK_TO_Q_NS, unit="ns")
        rdy_now = run_d[k]
        raw_now = (sq[k - 1] if k > 0 else 1) & rdy_now
        dut.rdy.value, dut.raw.value = rdy_now, raw_now
        await FallingEdge(dut.clk)
        trace.append((_value(bit), _value(dut.valid), _value(dut.alarm), _value(dut.ready)))
        await Timer(CLK_TO_Q_NS, unit="ns")
        raw_now = sq[k] & rdy_now
        dut.raw.value = raw_now
        await RisingEdge(dut.clk)
    real = s1 + s2
    got = [o[0] for o in trace if o[1] == 1]
    extra = []
    if got != real:
        k = next((i for i, (a, b) in enumerate(zip(got, real)) if a != b), min(len(got), len(real)))
        extra.append(f"valid bits differ from the real bits: {len(got)} valid against {len(real)} real, "
                     f"first difference at valid bit {k}")
    # ready: the 1024th valid bit of each wake period.
    valid_edges = [k for k, o in enumerate(trace) if o[1] == 1]
    ready_rises = [valid_edges[w - 1], valid_edges[len(s1) + w - 1]]
    misses = check(name, sampled, trace, [], ready_rises, extra)
    record(name, misses, {"edges": len(trace), "real_bits": len(real), "valid_bits": len(got),
                          "ready_rises": rises(trace, READY)})
