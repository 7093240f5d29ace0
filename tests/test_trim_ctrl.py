import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"

CLK_PERIOD = 62.5      # ns
C_FIXED = 6.15         # pF
C_STEP = 0.0416        # pF
TARGET_COUNT = 512
COUNTED_PERIODS = 16
SETTLE_EDGES = 100
MEASURE_EDGES = 24
WATCHDOG_CYCLES = 8192
SYNC_CYCLES = 2        # two flops before the state register

FIRST_DECISION = SETTLE_EDGES + MEASURE_EDGES
DONE_EDGE = FIRST_DECISION + 8 * MEASURE_EDGES
DONE_EDGE_TOP = FIRST_DECISION + 7 * MEASURE_EDGES   # SAR ends at 127, no neighbour
SAR_TOP = (64, 96, 112, 120, 124, 126, 127)


# TOOLS

def require_tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH, so this check cannot run"
    return path


def run_tool(command, cwd, timeout):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    assert result.returncode == 0, (
        f"{' '.join(map(str, command))} exited {result.returncode}\n{result.stdout}\n{result.stderr}")
    return result.stdout


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    require_tool("iverilog")
    require_tool("vvp")
    folder = tmp_path_factory.mktemp("trim_ctrl_tb")
    image = folder / "trim_ctrl_tb.vvp"
    run_tool(["iverilog", "-g2012", "-Wall", "-o", str(image),
              str(CASES / "trim_ctrl_tb.sv"), str(RTL / "trim_ctrl.sv")], folder, 120)
    return image


def simulate(image, **options):
    arguments = [f"+{name}={value}" for name, value in options.items()]
    text = run_tool(["vvp", "-n", str(image)] + arguments, image.parent, 120)
    log = parse_log(text)
    for name, value in options.items():
        assert name in log["config"], f"the testbench has no option {name}"
        assert abs(log["config"][name] - value) < 1e-3, f"the testbench read {name} as {log['config'][name]}"
    return log


# LOG PARSING

class LogError(ValueError):
    pass


VALUE = r"([0-9]+|[xzXZ]+)"
PATTERNS = {
    "config": re.compile(r"config(?P<items>( [a-z_]+=-?[0-9]+(\.[0-9]+)?)+)"),
    "reset": re.compile(rf"reset t=(?P<t>[0-9.]+) edge=(?P<edge>\d+) code=(?P<code>{VALUE}) "
                        rf"done=(?P<done>{VALUE}) fail=(?P<fail>{VALUE})"),
    "start": re.compile(r"start t=(?P<t>[0-9.]+)"),
    "en": re.compile(r"en t=(?P<t>[0-9.]+) edge=(?P<edge>\d+) value=(?P<value>[01xz])"),
    "event": re.compile(rf"event t=(?P<t>[0-9.]+) edge=(?P<edge>\d+) code=(?P<code>{VALUE}) "
                        rf"done=(?P<done>{VALUE}) fail=(?P<fail>{VALUE})"),
    "stop": re.compile(r"stop t=(?P<t>[0-9.]+) edge=(?P<edge>\d+)"),
    "hold": re.compile(rf"hold t=(?P<t>[0-9.]+) code=(?P<code>{VALUE}) "
                       rf"done=(?P<done>{VALUE}) fail=(?P<fail>{VALUE})"),
    "final": re.compile(rf"final t=(?P<t>[0-9.]+) edge=(?P<edge>\d+) code=(?P<code>{VALUE}) "
                        rf"done=(?P<done>{VALUE}) fail=(?P<fail>{VALUE}) unknown=(?P<unknown>\d+)"),
}
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\d+[munpf]?s\)")


def convert(text):
    if re.fullmatch(r"-?[0-9]+", text):
        return int(text)
    if re.fullmatch(r"-?[0-9]+\.[0-9]*", text):
        return float(text)
    return None


def parse_log(text):
    records = {kind: [] for kind in PATTERNS}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or FINISH.fullmatch(line):
            continue
        for kind, pattern in PATTERNS.items():
            match = pattern.fullmatch(line)
            if match and kind == "config":
                items = (item.split("=") for item in match["items"].split())
                records[kind].append({key: convert(value) for key, value in items})
                break
            if match:
                records[kind].append({key: convert(value) for key, value in match.groupdict().items()})
                break
        else:
            raise LogError(f"line {number} of the bench log is not understood: {line!r}")
    if len(records["final"]) != 1:
        raise LogError(f"expected one final line, found {len(records['final'])}")
    if not records["reset"]:
        raise LogError("the bench log has no reset line")
    if len(records["config"]) != 1:
        raise LogError(f"expected one config line, found {len(records['config'])}")
    log = {kind: rows for kind, rows in records.items() if kind not in ("final", "config")}
    log["final"] = records["final"][0]
    log["config"] = records["config"][0]
    return log


# REFERENCE SEARCH

def period_ns(code, target):
    return 2000.0 * (C_FIXED + C_STEP * code) / (C_FIXED + C_STEP * target)


def exact_count(code, target):
    return COUNTED_PERIODS * period_ns(code, target) / CLK_PERIOD


def count_options(exact):
    """Counts that a window of exact clk cycles can give after synchronisation."""
    nearest = round(exact)
    if abs(exact - nearest) < 1e-6:
        return {nearest - 1, nearest, nearest + 1}
    return {math.floor(exact), math.ceil(exact)}


def plant(target):
    return lambda code: count_options(exact_count(code, target))


def step_table(split, below, above):
    return lambda code: {below if code <= split else above}


def dedupe(codes):
    result = []
    for code in codes:
        if not result or result[-1] != code:
            result.append(code)
    return tuple(result)


def reference_searches(counts):
    """Every code sequence that the search can show for the possible counts."""
    trails = set()

    def approximate(code, bit, trail):
        if bit < 0:
            neighbour(code, trail)
            return
        for count in counts(code):
            following = code if count < TARGET_COUNT else code & ~(1 << bit)
            if bit > 0:
                following |= 1 << (bit - 1)
            approximate(following, bit - 1, trail + (following,))

    def neighbour(base, trail):
        if base == 127:
            trails.add(dedupe(trail))
            return
        for base_count in counts(base):
            for upper_count in counts(base + 1):
                upper_nearer = abs(upper_count - TARGET_COUNT) < abs(base_count - TARGET_COUNT)
                final = base + 1 if upper_nearer else base
                trails.add(dedupe(trail + (base + 1, final)))

    approximate(64, 6, (64,))
    return trails


def ideal_code(target):
    return min(range(128), key=lambda code: abs(exact_count(code, target) - TARGET_COUNT))


# CHECKS

def check_reset(log):
    for reset in log["reset"]:
        assert (reset["code"], reset["done"], reset["fail"]) == (64, 0, 0), reset
    assert log["final"]["unknown"] == 0, "an output was unknown on a clock edge after reset"


def events_between(log, begin, end=math.inf):
    return [event for event in log["event"] if begin <= event["t"] < end]


def check_search(events, counts, first_edge, final_code):
    """One whole search: its code sequence, its measurement grid and done."""
    assert events, "no output changed during the search"
    codes = [64] + [event["code"] for event in events]
    assert None not in codes, events
    trail = dedupe(codes)
    assert trail in reference_searches(counts), f"code sequence {trail} is not a valid search"
    assert trail[-1] == final_code, trail

    assert events[0]["edge"] - first_edge in (0, 1), events[0]
    origin = events[0]["edge"] - FIRST_DECISION
    for event in events:
        assert (event["edge"] - origin - FIRST_DECISION) % MEASURE_EDGES == 0, event

    finished = [event for event in events if event["done"] == 1]
    assert finished, "done never rose"
    expected = DONE_EDGE_TOP if trail == SAR_TOP else DONE_EDGE
    assert finished[0]["edge"] - origin == expected, finished[0]
    assert finished[0] is events[-1], "an output moved after done"
    assert all(event["fail"] == 0 for event in events)


def check_done(log, code):
    final = log["final"]
    assert (final["code"], final["done"], final["fail"]) == (code, 1, 0), final


def check_failed(log, code):
    final = log["final"]
    assert (final["code"], final["done"], final["fail"]) == (code, 0, 1), final
    failed = [event for event in log["event"] if event["fail"] == 1]
    assert failed and failed[0] is log["event"][-1], "an output moved after fail"
    return failed[0]


def measurement_index(edge):
    return (edge - SETTLE_EDGES) // MEASURE_EDGES


def check_repeated(log, target, code, disturbed_edge, restart_edge):
    """A search whose measurement at disturbed_edge starts again from restart_edge."""
    events = log["event"]
    trail = dedupe([64] + [event["code"] for event in events])
    assert trail in reference_searches(plant(target)), trail
    assert trail[-1] == code, trail

    before = [event for event in events if event["edge"] <= disturbed_edge]
    after = [event for event in events if event["edge"] > disturbed_edge]
    for event in before:
        assert (event["edge"] - FIRST_DECISION) % MEASURE_EDGES == 0, event
    assert after[0]["edge"] == restart_edge + MEASURE_EDGES, after[0]
    for event in after:
        assert (event["edge"] - restart_edge) % MEASURE_EDGES == 0, event
    remaining = 9 - measurement_index(disturbed_edge)
    assert after[-1]["done"] == 1 and after[-1]["edge"] == restart_edge + remaining * MEASURE_EDGES, after[-1]


# SEARCHES

SEARCH_TARGETS = [
    (12.1, 12),
    (44.9, 45),
    (63.1, 63),
    (64.1, 64),
    (85.95, 86),
    (0.1, 0),
    (126.2, 126),
    (127.5, 127),
]

# Parts whose frequency is out of reach at the rail code: more than half a step from 512 there,
# which the logic takes as 2 counts at code 0 and 1 count at code 127.
RAIL_DISTANCE = {0: 2, 127: 1}
BEYOND_RANGE = [
    (-0.7, 0),      # 514 counts at code 0
    (-2.0, 0),
    (128.2, 127),   # 509.8 counts at code 127, 1.2 steps of 1.86 counts
    (129.5, 127),   # 508 counts at code 127
    (140.0, 127),
]


@pytest.mark.parametrize("target, code", SEARCH_TARGETS)
def test_search_reaches_nearest_code(bench, target, code):
    assert ideal_code(target) == code
    assert {trail[-1] for trail in reference_searches(plant(target))} == {code}
    log = simulate(bench, target=target)
    check_reset(log)
    check_done(log, code)
    check_search(log["event"], plant(target), FIRST_DECISION, code)


@pytest.mark.parametrize("target, code", BEYOND_RANGE)
def test_search_beyond_range_fails(bench, target, code):
    assert abs(exact_count(code, target) - TARGET_COUNT) > RAIL_DISTANCE[code]
    log = simulate(bench, target=target)
    check_reset(log)
    check_failed(log, code)


@pytest.mark.parametrize("below, above, code", [
    (510, 514, 44),   # tie keeps the SAR result
    (510, 513, 45),
    (511, 514, 44),
    (511, 512, 45),   # exactly 512 clears the bit
])
def test_neighbour_step_takes_nearer_count(bench, below, above, code):
    counts = step_table(44, below, above)
    log = simulate(bench, split=44, count_below=below, count_above=above)
    check_reset(log)
    check_done(log, code)
    check_search(log["event"], counts, FIRST_DECISION, code)


@pytest.mark.parametrize("cycles, code", [(16, 127), (64, 0)])
def test_period_at_limit_is_valid(bench, cycles, code):
    # Every measurement is valid, so the search runs to its end; it then ends on a rail far
    # from 512 counts, which raises fail at the edge where done would have risen.
    log = simulate(bench, fixed_period=cycles * CLK_PERIOD)
    check_reset(log)
    failed = check_failed(log, code)
    events = log["event"]
    trail = dedupe([64] + [event["code"] for event in events])
    assert trail in reference_searches(lambda _: {COUNTED_PERIODS * cycles}), trail
    origin = events[0]["edge"] - FIRST_DECISION
    expected = DONE_EDGE_TOP if trail == SAR_TOP else DONE_EDGE
    assert failed["edge"] - origin == expected, failed


# INVALID MEASUREMENTS

@pytest.mark.parametrize("cycles", [15, 65, 72])
def test_period_out_of_limits_fails_after_three_tries(bench, cycles):
    log = simulate(bench, fixed_period=cycles * CLK_PERIOD)
    check_reset(log)
    failed = check_failed(log, 64)
    assert failed["edge"] == SETTLE_EDGES + 3, failed


@pytest.mark.parametrize("gap_edge", [130, 160])
def test_osc_gap_repeats_measurement(bench, gap_edge):
    log = simulate(bench, target=44.9, gap_edge=gap_edge, gap=40000)
    check_reset(log)
    check_done(log, 45)
    check_repeated(log, 44.9, 45, gap_edge, gap_edge + 1)


@pytest.mark.parametrize("glitch_count", [1, 2])
def test_extra_pulses_repeat_measurement(bench, glitch_count):
    glitch_edge = 160
    log = simulate(bench, target=44.9, glitch_edge=glitch_edge, glitch_count=glitch_count)
    check_reset(log)
    check_done(log, 45)
    check_repeated(log, 44.9, 45, glitch_edge, glitch_edge + glitch_count - 1)


def test_three_invalid_tries_fail(bench):
    glitch_edge = 160
    log = simulate(bench, target=44.9, glitch_edge=glitch_edge, glitch_count=3)
    check_reset(log)
    failed = check_failed(log, 48)
    assert failed["edge"] == glitch_edge + 2, failed


def test_valid_measurement_clears_invalid_tries(bench):
    log = simulate(bench, target=44.9, glitch_edge=160, glitch_count=2, gap_edge=250, gap=40000)
    check_reset(log)
    check_done(log, 45)
    trail = dedupe([64] + [event["code"] for event in log["event"]])
    assert trail in reference_searches(plant(44.9)), trail


def test_pulses_during_settling_are_not_invalid(bench):
    # Each extra pulse is one more edge towards the 100 of the settling wait.
    log = simulate(bench, target=44.9, glitch_edge=40, glitch_count=3)
    check_reset(log)
    check_done(log, 45)
    check_search(log["event"], plant(44.9), FIRST_DECISION - 3, 45)


@pytest.mark.parametrize("dead_edge, code", [(0, 64), (50, 64), (160, 48)])
def test_dead_oscillator_trips_watchdog(bench, dead_edge, code):
    log = simulate(bench, target=44.9, dead_edge=dead_edge)
    check_reset(log)
    failed = check_failed(log, code)
    last_edge = max(log["stop"][0]["t"], log["start"][0]["t"])
    cycles = (failed["t"] - last_edge) / CLK_PERIOD
    assert WATCHDOG_CYCLES + SYNC_CYCLES < cycles <= WATCHDOG_CYCLES + SYNC_CYCLES + 1, cycles


# ENABLE AND RESET

@pytest.mark.parametrize("en_low_edge", [50, 150])
def test_en_low_restarts_search(bench, en_low_edge):
    log = simulate(bench, target=44.9, en_low_edge=en_low_edge, en_low=20000)
    check_reset(log)
    check_done(log, 45)
    fall = next(change for change in log["en"] if change["value"] == 0)
    rise = next(change for change in log["en"] if change["value"] == 1 and change["t"] > fall["t"])
    assert fall["edge"] == en_low_edge

    before = events_between(log, 0, fall["t"])
    during = events_between(log, fall["t"], rise["t"])
    assert all(event["done"] == 0 and event["fail"] == 0 for event in before + during)
    assert all(event["code"] == 64 for event in during), during
    if before and before[-1]["code"] != 64:
        assert during, "code did not return to 64 while en was low"
        delay = (during[0]["t"] - fall["t"]) / CLK_PERIOD
        assert SYNC_CYCLES < delay <= SYNC_CYCLES + 1, during[0]
    assert en_low_edge < FIRST_DECISION or before, "the search had not started before en fell"

    check_search(events_between(log, rise["t"]), plant(44.9), rise["edge"] + FIRST_DECISION, 45)


def test_en_low_after_done_keeps_code(bench):
    log = simulate(bench, target=44.9, after_done=1)
    check_reset(log)
    assert len(log["reset"]) == 2, log["reset"]
    hold = log["hold"][0]
    again = log["reset"][1]

    first = events_between(log, 0, hold["t"])
    check_search(first, plant(44.9), FIRST_DECISION, 45)
    finished = first[-1]["t"]
    changes = [change["value"] for change in log["en"] if finished < change["t"] < hold["t"]]
    assert changes == [0, 1], changes
    assert (hold["code"], hold["done"], hold["fail"]) == (45, 1, 0), hold

    check_search(events_between(log, again["t"]), plant(44.9), again["edge"] + FIRST_DECISION, 45)
    check_done(log, 45)


def test_unknown_output_is_caught(bench):
    log = simulate(bench, target=44.9, inject_x=1)
    assert log["final"]["unknown"] > 0
    assert any(event["code"] is None for event in log["event"])


# HELPERS

def test_parser_rejects_garbled_log():
    good = ("config target=44.9000 gap_edge=-1\n"
            "reset t=1.0 edge=0 code=64 done=0 fail=0\n"
            "final t=2.0 edge=3 code=64 done=0 fail=0 unknown=0\n")
    log = parse_log(good)
    assert log["final"]["edge"] == 3 and log["config"] == {"target": 44.9, "gap_edge": -1}
    with pytest.raises(LogError, match="not understood"):
        parse_log(good + "event t=3.0 edge=1 code=6 4 done=0 fail=0\n")
    with pytest.raises(LogError, match="not understood"):
        parse_log(good.replace("final", "finale"))
    lines = good.splitlines(keepends=True)
    with pytest.raises(LogError, match="final"):
        parse_log(lines[0] + lines[1])
    with pytest.raises(LogError, match="final"):
        parse_log("")
    with pytest.raises(LogError, match="reset"):
        parse_log(lines[0] + lines[2])
    with pytest.raises(LogError, match="config"):
        parse_log(lines[1] + lines[2])
    with pytest.raises(LogError, match="not understood"):
        parse_log(good.replace("44.9000", "44.9.0x"))


def test_unknown_option_is_refused(bench):
    with pytest.raises(AssertionError, match="no option glich_edge"):
        simulate(bench, target=44.9, glich_edge=160)


def test_reference_search_known_answers():
    assert reference_searches(plant(44.9)) == {(64, 32, 48, 40, 44, 46, 45, 44, 45)}
    assert reference_searches(plant(140.0)) == {SAR_TOP}
    assert reference_searches(step_table(44, 510, 514)) == {(64, 32, 48, 40, 44, 46, 45, 44, 45, 44)}
    assert reference_searches(step_table(44, 511, 512)) == {(64, 32, 48, 40, 44, 46, 45, 44, 45)}
    assert reference_searches(plant(-2.0)) == {(64, 32, 16, 8, 4, 2, 1, 0, 1, 0)}
    near_half = reference_searches(plant(64.1))
    assert len(near_half) == 2 and {trail[-1] for trail in near_half} == {64}
    assert [ideal_code(target) for target in (12.1, 85.95, -2.0, 140.0)] == [12, 86, 0, 127]
    assert count_options(511.5) == {511, 512}
    assert count_options(512.0) == {511, 512, 513}
    assert round(exact_count(44, 44.0), 9) == TARGET_COUNT


# SYNTHESIS AND CO-SIMULATION

def test_synthesis_has_no_latch(tmp_path):
    require_tool("yosys")
    script = f"read_slang {RTL / 'trim_ctrl.sv'}; synth -top trim_ctrl; stat"
    text = run_tool(["yosys", "-p", script], tmp_path, 300)
    assert "Build succeeded: 0 errors, 0 warnings" in text
    assert not re.search(r"latch inferred|\$_?DLATCH", text, re.IGNORECASE), "synthesis inferred a latch"
    flops = sum(int(count) for count in re.findall(r"^\s+(\d+)\s+\$_DFFE?_PN[01]P?_\s*$", text, re.MULTILINE))
    assert flops > 50, "the synthesised design lost its registers"


def measures(text, names):
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        assert len(found) == 1, f"{name} was printed {len(found)} times by ngspice"
        values[name] = float(found[0])
    return values


def test_measures_rejects_missing_value():
    text = "code_final          =  4.400000e+01\n"
    assert measures(text, ["code_final"]) == {"code_final": 44.0}
    with pytest.raises(AssertionError, match="done_final"):
        measures(text, ["code_final", "done_final"])
    with pytest.raises(AssertionError, match="printed 2 times"):
        measures(text + text, ["code_final"])


def test_cosim_deck_runs_whole_search(tmp_path):
    require_tool("iverilog")
    require_tool("ngspice")
    (tmp_path / "build").mkdir()
    run_tool(["iverilog", "-g2012", "-o", "build/trim_ctrl_cosim.vvp",
              str(RTL / "trim_ctrl_cosim.sv"), str(RTL / "trim_ctrl.sv")], tmp_path, 120)
    shutil.copy(CASES / "trim_ctrl_cosim.sp", tmp_path)
    text = run_tool(["ngspice", "-b", "trim_ctrl_cosim.sp"], tmp_path, 900)
    values = measures(text, ["code_final", "done_final", "fail_final", "t_done"])
    assert abs(values["code_final"] - round(values["code_final"])) < 0.01, values
    assert abs(values["code_final"] - 44) <= 1, values
    assert values["done_final"] > 1.1 and values["fail_final"] < 0.1, values
    assert 500e-6 < values["t_done"] < 759e-6, values
