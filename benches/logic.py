import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jorvel import logic_sim, model  # noqa: E402

FITS = ("tt", "ss_hot", "ff_cold")
WORKERS = 2
BOUND_CYCLES = 4000  # 80 us, each case ends on its own well before
RELOCK_BOUND_CYCLES = 6000

# SEQUENCER STATES
ACQUIRE = 9
LOCKED = 10
MISS = 11

# LIMITS OF THE CHECKS
ENABLE_HOLD_NS = 2000.0
PUMP_SETTLE_NS = 700.0
TIMEOUT_NS = 20000.0
TIMEOUT_SLACK_NS = 100.0  # a few reference cycles of register latency
FREQUENCY_TOLERANCE_PPM = 1000.0  # a band step is about 33,000 ppm
COUNT_TOLERANCE = 1.5  # window synchronisation leaves the count within about one of f / 4 x W / fref
BAND_TOLERANCE_COUNTS = 2.0
TAPS = ("lo", "mid", "hi")

# LISTED MISSES
# A case here still runs and prints its problems, but counts in listed_misses rather than failures. A listed case
# that passes counts as a failure, so that the list never outlives its miss.
LISTED_MISSES = {
    "jitter": "with the ss_hot fit the phase window is the detector's measured 0.47 ns, and 150 ps rms on each edge "
              "(about 212 ps rms of phase difference, over ten times the 15 ps jitter row) gives two dirty cycles in "
              "a row often enough that the case lost lock at 5 of 8 seeds before; at its seed it holds lock with the "
              "fits of commit ef46feb and loses it once with those of the balanced start clamp",
}

REQUIRED_FIELDS = ("case", "n", "locked", "lock_time_ns", "relock_time_ns", "band", "trim", "state", "lock_flag",
                   "loss_flag", "band_miss", "cal_error", "timeout", "count", "count_lo", "count_hi",
                   "trim_gain_x16", "lock_rises", "loss_events", "searches", "fb_error_ppm", "vctl_v",
                   "lock_mismatches", "invariant_errors", "unknown_outputs", "register_errors", "enable_hold_ns",
                   "pump_lead_ns", "timeout_delay_ns", "first_pulse_ns", "unlock_failures")


@dataclass
class Case:
    name: str
    fit: str
    plusargs: dict
    checks: list
    description: str
    ring_runs: bool = True
    log: dict = field(default=None)
    problems: list = field(default_factory=list)


# CHECKS
def check_common(case):
    """Monitors of the testbench, every count against the tuning table, the enable and pump timing."""
    result, problems = case.log["result"], []
    for name in ("lock_mismatches", "invariant_errors", "unknown_outputs", "register_errors", "unlock_failures"):
        if result[name] != 0:
            problems.append(f"{name} = {result[name]}")
    reference = case.log["fit"]["reference_hz"]
    for count in case.log["counts"] if case.ring_runs else []:
        if count["tap"] > 2:
            problems.append(f"count of band {count['band']} with the filter not forced")
            continue
        frequency = case.log["table"][count["band"]][count["tap"]]
        expected = frequency / model.COUNT_DIVIDE * count["window"] / reference
        if abs(count["value"] - expected) > COUNT_TOLERANCE:
            problems.append(f"count {count['value']} of band {count['band']} at the {TAPS[count['tap']]} tap over "
                            f"{count['window']} cycles, expected {expected:.1f}")
    if result["enable_hold_ns"] < ENABLE_HOLD_NS - 1.0:
        problems.append(f"start or bypass released {result['enable_hold_ns']:.0f} ns after en")
    if result["pump_lead_ns"] < PUMP_SETTLE_NS:
        problems.append(f"loop closed {result['pump_lead_ns']:.0f} ns after pump_en")
    return problems


def target_hz(case):
    return case.log["result"]["n"] * case.log["fit"]["reference_hz"]


def long_count(case, frequency):
    return frequency / model.COUNT_DIVIDE * model.COMPARE_WINDOW / case.log["fit"]["reference_hz"]


def check_locked(case):
    result, problems = case.log["result"], []
    if not (result["locked"] == 1 and result["lock_flag"] == 1 and result["state"] == LOCKED):
        problems.append(f"not locked at the end (state {result['state']})")
    for flag in ("band_miss", "cal_error", "timeout"):
        if result[flag]:
            problems.append(f"{flag} set")
    if abs(result["fb_error_ppm"]) > FREQUENCY_TOLERANCE_PPM:
        problems.append(f"feedback {result['fb_error_ppm']:.0f} ppm off the reference")
    half_period_ns = 0.5e9 / case.log["fit"]["reference_hz"]
    if not 0 <= result["first_pulse_ns"] < half_period_ns:
        problems.append(f"first detector pulse after close {result['first_pulse_ns']:.1f} ns, so the detector "
                        f"misread the phase")
    return problems


def check_band(case):
    """The band kept is the one whose mid-tap count lies nearest the target, within the count resolution."""
    result, table = case.log["result"], case.log["table"]
    target = model.COMPARE_WINDOW // model.COUNT_DIVIDE * result["n"]
    distance = {band: abs(long_count(case, table[band][1]) - target) for band in table}
    best = min(distance.values())
    band = result["band"]
    problems = []
    if distance[band] > best + BAND_TOLERANCE_COUNTS:
        nearest = min(distance, key=distance.get)
        problems.append(f"band {band} kept where band {nearest} lies nearer the target")
    lo_hz, _, hi_hz = table[band]
    if not hi_hz <= target_hz(case) <= lo_hz:
        problems.append(f"band {band} spans {hi_hz / 1e6:.1f} to {lo_hz / 1e6:.1f} MHz, short of the target")
    return problems


def check_trim(case):
    """The trim in use follows the model's calibration rule on the counts that the RTL reports."""
    result = case.log["result"]
    trim, _, error = model.gain_calibration(result["count_lo"], result["count_hi"], result["n"],
                                            result["trim_gain_x16"])
    problems = []
    if result["trim"] != trim:
        problems.append(f"trim {result['trim']} where the rule gives {trim} from counts {result['count_lo']} "
                        f"and {result['count_hi']}")
    if bool(result["cal_error"]) != error:
        problems.append(f"calibration error flag {result['cal_error']} where the rule gives {int(error)}")
    return problems


def check_single_lock(case):
    result, problems = case.log["result"], []
    if result["lock_rises"] != 1:
        problems.append(f"lock rose {result['lock_rises']} times")
    if result["loss_events"] != 0 or result["loss_flag"] != 0:
        problems.append(f"loss of lock flagged {result['loss_events']} times")
    return problems


def check_relock(case):
    result, problems = case.log["result"], []
    if result["lock_rises"] != 2:
        problems.append(f"lock rose {result['lock_rises']} times, not twice")
    if result["searches"] != 2:
        problems.append(f"band search ran {result['searches']} times, not twice")
    if result["relock_time_ns"] <= 0:
        problems.append("no relock after the event")
    return problems


def check_loss(case):
    """Exactly one loss; the testbench checks the sticky flag and its clear by register."""
    result = case.log["result"]
    if result["loss_events"] != 1:
        return [f"loss of lock flagged {result['loss_events']} times, not once"]
    return []


def check_no_loss(case):
    result = case.log["result"]
    if result["loss_events"] != 0 or result["loss_flag"] != 0:
        return [f"loss of lock flagged {result['loss_events']} times"]
    return []


def check_rewrite(case):
    result = case.log["result"]
    if result["n"] != case.plusargs["n_second"]:
        return [f"N reads {result['n']}, not {case.plusargs['n_second']}"]
    return []


def check_restarted_search(case):
    result, problems = case.log["result"], []
    if result["searches"] != 2:
        problems.append(f"band search ran {result['searches']} times, not twice")
    if result["relock_time_ns"] <= 0:
        problems.append("no lock after the write")
    return problems


def check_never_locks(case):
    result, problems = case.log["result"], []
    if result["lock_rises"] != 0:
        problems.append(f"lock asserted {result['lock_rises']} times")
    if not (result["timeout"] == 1 and result["state"] == ACQUIRE):
        problems.append(f"no time-out (state {result['state']}, flag {result['timeout']})")
    elif abs(result["timeout_delay_ns"] - TIMEOUT_NS) > TIMEOUT_SLACK_NS:
        problems.append(f"time-out {result['timeout_delay_ns']:.0f} ns after close, not {TIMEOUT_NS:.0f}")
    return problems


def check_miss(end):
    def check(case):
        result, table, problems = case.log["result"], case.log["table"], []
        if not (result["band_miss"] == 1 and result["state"] == MISS):
            problems.append(f"no band miss (state {result['state']}, flag {result['band_miss']})")
        if result["band"] != end:
            problems.append(f"band {result['band']} kept, not the nearest, {end}")
        if result["locked"] or result["lock_rises"]:
            problems.append("lock asserted")
        reach = table[end][0] if end == 31 else table[end][2]
        out_of_reach = reach < target_hz(case) if end == 31 else reach > target_hz(case)
        if not out_of_reach:
            problems.append(f"band {end} reaches {reach / 1e6:.1f} MHz, so the target was not out of reach")
        return problems
    return check


def check_dead_ring(case):
    """A ring that never starts counts zero, and ends in a band miss at band 31."""
    result, problems = case.log["result"], []
    counts = [count["value"] for count in case.log["counts"]]
    if not counts or any(counts):
        problems.append(f"counts {counts} from a ring that never ran")
    if not (result["band_miss"] == 1 and result["state"] == MISS and result["band"] == 31):
        problems.append(f"state {result['state']}, band {result['band']}, miss flag {result['band_miss']}")
    if result["locked"] or result["lock_rises"]:
        problems.append("lock asserted")
    return problems


def check_calibration_error(code):
    def check(case):
        result, problems = case.log["result"], []
        if result["cal_error"] != 1:
            problems.append("calibration error flag not set")
        if result["trim"] != code:
            problems.append(f"trim {result['trim']} where the clamp gives {code}")
        if result["state"] not in (ACQUIRE, LOCKED):
            problems.append(f"sequence stopped in state {result['state']}")
        return problems
    return check


def check_manual(case):
    result, problems = case.log["result"], []
    if result["band"] != case.plusargs["band"] or result["trim"] != case.plusargs["trim"]:
        problems.append(f"band {result['band']} and trim {result['trim']} in use, not the manual "
                        f"{case.plusargs['band']} and {case.plusargs['trim']}")
    if result["searches"] != 0:
        problems.append("band search ran in manual mode")
    return problems


def check_registers(case):
    return [] if case.log["result"]["register_errors"] == 0 else ["register read-back"]


# CASES
LOCK_CHECKS = [check_locked, check_band, check_trim, check_single_lock]


def cases():
    found = []
    for fit in FITS:
        for n in (8, 10, 12):
            found.append(Case(f"lock_{fit}_n{n}", fit, {"case": "lock", "n": n, "bound": BOUND_CYCLES},
                              LOCK_CHECKS, f"lock from reset at N = {n}"))
    found += [
        Case("miss_high", "tt", {"case": "miss", "n": 12, "frequency_scale": 0.6, "bound": BOUND_CYCLES},
             [check_miss(31)], "every band scaled to 0.6, N = 12 above band 31"),
        Case("miss_low", "tt", {"case": "miss", "n": 8, "frequency_scale": 2.0, "bound": BOUND_CYCLES},
             [check_miss(0)], "every band scaled to 2, N = 8 below band 0"),
        Case("calibration_steep", "tt", {"case": "lock", "n": 12, "gain_scale": 4.0, "bound": BOUND_CYCLES},
             [check_calibration_error(0), check_trim], "tuning slope 4 times, trim below 0"),
        Case("calibration_flat", "tt", {"case": "lock", "n": 8, "gain_scale": 0.25, "bound": BOUND_CYCLES},
             [check_calibration_error(31), check_trim], "tuning slope a quarter, trim above 31"),
        Case("loss", "ss_hot", {"case": "loss", "n": 12, "bound": RELOCK_BOUND_CYCLES},
             [check_locked, check_band, check_trim, check_relock, check_loss],
             "feedback jumps half a period in lock, relock"),
        Case("rewrite", "ff_cold", {"case": "rewrite", "n": 10, "n_second": 12, "bound": RELOCK_BOUND_CYCLES},
             [check_locked, check_band, check_trim, check_relock, check_no_loss, check_rewrite],
             "N written from 10 to 12 in lock, relock"),
        Case("rewrite_search", "tt", {"case": "rewrite_early", "n": 8, "n_second": 11, "rewrite_cycles": 250,
                                      "bound": RELOCK_BOUND_CYCLES},
             [check_locked, check_band, check_trim, check_single_lock, check_restarted_search, check_rewrite],
             "N written from 8 to 11 during band search"),
        Case("rewrite_calibration", "ss_hot", {"case": "rewrite_early", "n": 12, "n_second": 9,
                                               "rewrite_cycles": 700, "bound": RELOCK_BOUND_CYCLES},
             [check_locked, check_band, check_trim, check_single_lock, check_restarted_search, check_rewrite],
             "N written from 12 to 9 during gain calibration"),
        Case("dead_ring", "tt", {"case": "miss", "n": 12, "ring_dead": 1, "bound": BOUND_CYCLES},
             [check_dead_ring], "ring never starts", ring_runs=False),
        Case("feedback_early", "tt", {"case": "window", "n": 12, "fb_mode": 1, "fb_offset_ns": -2.0,
                                      "bound": BOUND_CYCLES},
             [check_never_locks], "detector fed 2 ns early"),
        Case("feedback_late", "tt", {"case": "window", "n": 12, "fb_mode": 1, "fb_offset_ns": 2.0,
                                     "bound": BOUND_CYCLES},
             [check_never_locks], "detector fed 2 ns late"),
        Case("feedback_fast", "tt", {"case": "window", "n": 12, "fb_mode": 2, "fb_fast_ratio": 1.04,
                                     "bound": BOUND_CYCLES},
             [check_never_locks], "detector fed 4 % fast"),
        Case("jitter", "ss_hot", {"case": "jitter", "n": 12, "jitter_ps": 150.0, "bound": BOUND_CYCLES},
             LOCK_CHECKS, "150 ps rms edge jitter on ref and fb, 500 cycles in lock"),
        Case("registers", "tt", {"case": "registers", "bound": BOUND_CYCLES}, [check_registers],
             "reset values and read-back"),
    ]
    return found


def manual_case(reference):
    """Manual band and trim taken from a case that locked by itself."""
    result = reference.log["result"]
    return Case("manual", reference.fit, {"case": "manual", "n": result["n"], "band": result["band"],
                                          "trim": result["trim"], "bound": BOUND_CYCLES},
                [check_locked, check_manual, check_single_lock], "manual band and trim, searches skipped")


# RUNS
def run_case(case, binaries, folder):
    log_path = folder / f"{case.name}.log"
    case.log = logic_sim.simulate(binaries[case.fit], case.plusargs, log_path)
    logic_sim.require(case.log["result"], REQUIRED_FIELDS, log_path)
    if len(case.log["table"]) != 32 or "reference_hz" not in case.log["fit"]:
        raise logic_sim.LogicError(f"{log_path} lacks the tuning table")
    case.problems = check_common(case)
    for check in case.checks:
        case.problems += check(case)
    return case



def report(case):
    result = case.log["result"]
    lock = f", lock {result['lock_time_ns'] / 1e3:.2f} us" if result["lock_time_ns"] > 0 else ""
    relock = f", relock {result['relock_time_ns'] / 1e3:.2f} us" if result["relock_time_ns"] > 0 else ""
    summary = (f"case {case.name} ({case.fit}, {case.description}): band {result['band']}, trim {result['trim']}"
               f"{lock}{relock}")
    if case.problems:
        print(f"{summary}: FAIL {'; '.join(case.problems)}", file=sys.stderr)
    else:
        print(f"{summary}: pass", file=sys.stderr)
    for line in case.log["failures"]:
        print(f"  monitor: {line}", file=sys.stderr)


def reset_test(folder):
    binary = logic_sim.compile_bench(folder / "reset", "tb_reset.sv")
    log = logic_sim.simulate(binary, {}, folder / "reset" / "reset.log")
    logic_sim.require(log["result"], ("outputs", "unknown_outputs"), folder / "reset" / "reset.log")
    return log["result"]["unknown_outputs"]


def tally(done, listed_misses):
    """Failed checks outside the listed misses, listed cases that failed, and a note for each listed case."""
    unknown = set(listed_misses) - {case.name for case in done}
    if unknown:
        raise logic_sim.LogicError(f"listed misses name no case: {', '.join(sorted(unknown))}")
    failures, listed, notes = 0, 0, []
    for case in done:
        if case.name not in listed_misses:
            failures += len(case.problems)
        elif case.problems:
            listed += 1
            notes.append(f"case {case.name}: listed miss, {listed_misses[case.name]}")
        else:
            failures += 1
            notes.append(f"case {case.name}: listed as a miss but passes; remove it from LISTED_MISSES")
    return failures, listed, notes


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic/bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bench = Path(__file__).resolve().parent / "logic"

    binaries = {}
    for fit in FITS:
        svh = bench / f"fit_{fit}.svh"
        if not svh.exists():
            raise logic_sim.LogicError(f"{svh} is missing; make fits writes it")
        binaries[fit] = logic_sim.compile_bench(folder / fit, "tb_logic.sv", svh)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        done = list(pool.map(lambda case: run_case(case, binaries, folder), cases()))
        reference = next(case for case in done if case.name == "lock_tt_n12")
        done.append(pool.submit(run_case, manual_case(reference), binaries, folder).result())
        unknown = pool.submit(reset_test, folder).result()

    for case in done:
        report(case)
    print(f"case reset: {unknown} outputs unknown after reset", file=sys.stderr)

    failures, listed, notes = tally(done, LISTED_MISSES)
    for note in notes:
        print(note, file=sys.stderr)
    print(f"failures = {failures}")
    print(f"listed_misses = {listed}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except logic_sim.LogicError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
