#!/usr/bin/env python3
"""Whole-macro bench generator"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "launch"))
import launch  # noqa: E402

ROWS, COLUMNS = 16, 16
# Words of unequal bits, so swapped data bits or column selects show up
WORDS = (0b0011, 0b0101, 0b1100, 0b1010)
# Published minimum clock periods: make cycle's minimum at ss_cold with 10 % added (doc/timing.rst)
# The low range's pattern keeps 30 ns, because its 0.80 V stretch run lost a read at 21 ns.
# The pattern decks judge data only, so they relax ngspice's XSPICE time-step tolerance from 1: to 3 in
# the fast range (30 % less CPU, the slowest read 1.5 % later) and to 2 in the low range, where 3 stopped
# the tt run with a timestep too small (doc/notes/ci_time.rst). Every deck that times the macro keeps 1.
RANGES = {
    "fast": {"supply": "vdd", "mode": 0, "period_ns": 10.0, "pattern_period_ns": 10.0, "tmax_ps": 300, "pattern_xtrtol": 3},
    "low": {"supply": "vdd_low", "mode": 1, "period_ns": 23.0, "pattern_period_ns": 30.0, "tmax_ps": 300, "pattern_xtrtol": 2},
}
# Trapezoidal integration moved access, energy and standby figures by under 1 % against gear, and write_ratio by 1.1 %
# (doc/notes/trapezoidal_integration.rst)
METHOD = "trap"
# Two CLK edges in reset, two more before the sequencer accepts an access
RESET_CYCLES = 2
FIRST_ACCESS = 4
EDGE_PS = 100
# RST_N falls this long after the write's CLK edge, so that GO falls at the core while WL is high at tt
RESET_WRITE_FALL_NS = 1.4
# Operating point by a 2 ns transient from the preload, in place of gmin stepping: the same node
# voltages within 10 uV at a third of the CPU time (doc/notes/ci_time.rst). standby keeps a true one.
OPERATING_POINT = "optran 0 0 0 20p 2n 0"
CELL = "xmacro.xcore.xarray.xr{row}c{column}"
# The precharge counts as on once PRE_N has fallen a tenth of the supply, and a column line as off below a tenth
PRECHARGE_ON = 0.9
LINE_OFF = 0.1


def preload(row, column):
    return (row + column) % 2


class Stimulus:
    """Pin waveforms, one access per clock cycle after the reset."""

    def __init__(self, period_ns, mode):
        self.period = period_ns
        self.mode = mode
        self.accesses = []

    def access(self, write, row, select, data=0):
        self.accesses.append((write, row, select, data))

    def idle(self):
        """A cycle with EN low."""
        self.accesses.append(None)

    def clock_rise(self, index):
        """Rising CLK edge (50 %) of access index."""
        return (FIRST_ACCESS + index + 0.5) * self.period

    @property
    def stop_ns(self):
        return self.clock_rise(len(self.accesses)) + 0.5 * self.period

    def pins(self):
        """{pin: [(time_ns, level)]}; inputs change on the falling CLK edge before their access."""
        levels = {"EN": [], "WE": [], "MODE": [], **{f"A{bit}": [] for bit in range(6)}, **{f"D{bit}": [] for bit in range(4)}}
        for index, access in enumerate(self.accesses):
            when = self.clock_rise(index) - 0.5 * self.period
            if access is None:
                levels["EN"].append((when, 0))
                continue
            write, row, select, data = access
            address = row * 4 + select
            values = {"EN": 1, "WE": int(write), "MODE": self.mode}
            values |= {f"A{bit}": (address >> bit) & 1 for bit in range(6)}
            values |= {f"D{bit}": (data >> bit) & 1 for bit in range(4)}
            for pin, value in values.items():
                levels[pin].append((when, value))
        end = self.clock_rise(len(self.accesses)) - 0.5 * self.period
        levels["EN"].append((end, 0))
        return levels


def windows(range_name, table=launch.TABLE):
    """{corner: ns} of the window after DONE's fall in a range, from the d_cosim wrapper's launch table."""
    found = dict(re.findall(rf"WINDOW_{range_name.upper()}_(\w\w)_AFTER_NS = ([0-9.]+);", Path(table).read_text()))
    missing = [corner for corner in launch.PROCESSES if corner.upper() not in found]
    if missing:
        raise SystemExit(f"{table} has no {range_name}-range window after DONE for {', '.join(missing)}")
    return {corner: float(found[corner.upper()]) for corner in launch.PROCESSES}


def pwl(name, node, steps, supply, start=0):
    """A PWL source with real edges; steps is [(time_ns, level)]."""
    points = [f"0 {{{start}*{supply}}}"]
    level = start
    for when, value in steps:
        if value != level:
            points.append(f"{when:.3f}n {{{level}*{supply}}} {when + EDGE_PS / 1000:.3f}n {{{value}*{supply}}}")
            level = value
    return f"V{name} {node} 0 PWL({' '.join(points)})"


def header(title, stimulus, supply, top="sram64x4_tb", reset=None):
    """Supplies, clock, pins and the macro; reset is an extra (fall, rise) of RST_N in ns."""
    period = stimulus.period
    resets = [(0, 0), (RESET_CYCLES * period, 1)]
    if reset:
        resets += [(reset[0], 0), (reset[1], 1)]
    lines = [
        f"* {title}",
        "* Generated by scripts/gen_benches.py; edit the script, not this file.",
        ".include ../netlist/sram_core.sp",
        ".include sram64x4_tb.inc",
        "",
        "* supplies: core, array and the bench's port buffers apart",
        f"VDD VDD 0 {{{supply}}}",
        f"VDDA VDDA 0 {{{supply}}}",
        f"VDDS VDDS 0 {{{supply}}}",
        "",
        "* clock and reset through 500 ohm",
        f"VCLK CLKS 0 PULSE(0 {{{supply}}} {period / 2:.3f}n {EDGE_PS}p {EDGE_PS}p {period / 2 - EDGE_PS / 1000:.3f}n {period}n)",
        pwl("RST", "RSTS", resets[1:], supply),
        "RCLK CLKS CLK 500",
        "RRST RSTS RST_N 500",
        "",
        "* inputs through 500 ohm",
    ]
    for pin, steps in stimulus.pins().items():
        start = stimulus.mode if pin == "MODE" else 0
        lines.append(pwl(pin, f"{pin}S", steps, supply, start))
        lines.append(f"R{pin} {pin}S {pin} 500")
    lines += [
        "",
        "* macro",
        f"Xmacro CLK RST_N EN WE MODE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 VDD VDDA VDDS 0 {top} vsup={{{supply}}}",
        "",
        "* Q loads: 10 fF and a kit buffer input each",
    ]
    for bit in range(4):
        lines.append(f"CQ{bit} Q{bit} 0 10f")
        lines.append(f"XQ{bit} QL{bit} Q{bit} VDDS 0 sg13g2_buf_1")
    # The direct Newton step of the operating point always fails here and goes on to gmin stepping, so skip it.
    # Only standby still takes this path; the other decks' OPERATING_POINT overrides it.
    lines += ["", f".option method={METHOD} reltol=1e-3 noopiter"]
    return lines


def cell_ic(values, supply):
    """.ic cards for the given {(row, column): Q}."""
    cards = []
    for (row, column), value in sorted(values.items()):
        node = CELL.format(row=row, column=column)
        cards.append(f".ic v({node}_q)={{{value}*{supply}}} v({node}_qb)={{{1 - value}*{supply}}}")
    return cards


def cpu_line():
    return "shell sh $ROOT/bench/cpu_seconds.sh"


def pattern_plan(period_ns, mode):
    """The pattern's accesses, its reads with their expected words, and the memory at the end."""
    stimulus = Stimulus(period_ns, mode)
    memory = checkerboard()

    # Write both rows before reading either, then the inverse
    reads = []
    for invert in (0, 15):
        for row in (0, 15):
            for select, word in enumerate(WORDS):
                data = word ^ invert
                stimulus.access(True, row, select, data)
                for bit in range(4):
                    memory[(row, 4 * bit + select)] = (data >> bit) & 1
        for row in (0, 15):
            for select in range(4):
                expected = sum(memory[(row, 4 * bit + select)] << bit for bit in range(4))
                reads.append((len(stimulus.accesses), expected))
                stimulus.access(False, row, select)
    return stimulus, reads, memory


def checked_run(stimulus, setting, probes, xtrtol=None):
    """Checkerboard preload, the transient, and the start of a control block that saves Q, probes and every cell."""
    supply = setting["supply"]
    lines = ["", "* checkerboard preload"]
    lines += cell_ic(checkerboard(), supply)
    lines += [
        "",
        f".tran 10p {stimulus.stop_ns:.3f}n 0 {setting['tmax_ps']}p",
        "",
        ".control",
        "save " + " ".join(f"v(q{bit})" for bit in range(4)) + " v(vdd) " + " ".join(probes) + " "
        + " ".join(f"v({CELL.format(row=row, column=column)}_q)" for row in range(ROWS) for column in range(COLUMNS)),
    ]
    if xtrtol:
        lines.append(f"set xtrtol={xtrtol}")
    lines += [
        OPERATING_POINT,
        "run",
        "meas tran supply find v(vdd) at=1n",
        "let half = supply / 2",
        "let failures = 0",
    ]
    return lines


def pattern(range_name):
    setting = RANGES[range_name]
    supply = setting["supply"]
    stimulus, reads, memory = pattern_plan(setting["pattern_period_ns"], setting["mode"])

    lines = header(f"sram64x4 functional pattern, {range_name} range", stimulus, supply)
    lines += checked_run(stimulus, setting, ["v(clk)"], xtrtol=setting["pattern_xtrtol"])
    lines += [
        "let slowest = 0",
        "",
        "* preload errors before the first access",
    ]
    lines += cell_checks(checkerboard(), stimulus.clock_rise(0) - 0.1 * stimulus.period)
    previous = None
    for index, expected in reads:
        rise = stimulus.clock_rise(index)
        settled = rise + 0.9 * stimulus.period
        lines += ["", f"* read {index}: expect {expected:04b}"]
        for bit in range(4):
            value = (expected >> bit) & 1
            lines += check_level(f"v(q{bit})", settled, value)
            if previous is not None and (previous >> bit) & 1 != value:
                lines += access_time(f"v(q{bit})", rise, settled, value)
        previous = expected
    lines += ["", "* every cell at the end"]
    lines += cell_checks(memory, stimulus.stop_ns - 0.01)
    lines += [
        "",
        "echo \"failures = $&failures\"",
        "let t_access_ns = slowest * 1e9",
        "echo \"t_access_ns = $&t_access_ns\"",
        cpu_line(),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check_level(node, when, value):
    test = "lt" if value else "gt"
    return [f"meas tran level find {node} at={when:.3f}n", f"let failures = failures + (level {test} half)"]


def access_time(node, rise, settled, value):
    """CLK at the macro pin crossing 50 % to the node's last crossing in this cycle; -1 where it never crossed."""
    edge = "rise" if value else "fall"
    return [
        f"meas tran clock_edge when v(clk)=half rise=1 from={rise:.3f}n",
        "let crossing = -1",
        f"meas tran crossing when {node}=half {edge}=last from={rise:.3f}n to={settled:.3f}n",
        "let delay = crossing - clock_edge",
        "let slowest = (crossing gt 0) * (slowest + delay + abs(slowest - delay)) / 2 + (crossing le 0) * slowest",
    ]


def running_max(name, value):
    """A control-language line that keeps the larger of name and value in name."""
    return f"let {name} = ({name} + {value} + abs({name} - {value})) / 2"


def core(node):
    return f"xmacro.xcore.{node}"


def access(range_name, period_ns=None):
    """A write, a read of the other row at the same column select, a read of the written word."""
    setting = RANGES[range_name]
    supply = setting["supply"]
    stimulus = Stimulus(period_ns or setting["period_ns"], setting["mode"])
    # Farthest row and column select; bits 1 and 3 keep 0, so their RBLs are driven low by the write
    row, select, data = 15, 3, 0b0101
    stimulus.access(True, row, select, data)
    stimulus.access(False, 0, select)
    stimulus.access(False, row, select)
    flipped = [4 * bit + select for bit in range(4) if (data >> bit) & 1 != preload(row, 4 * bit + select)]
    discharged = [4 * bit + select for bit in range(4) if not (data >> bit) & 1]

    window = windows(range_name)
    lines = header(f"sram64x4 read access, {range_name} range", stimulus, supply)
    lines += ["", "* window after DONE's fall at this corner (bench/cosim/launch_table.svh)",
              ".param window_corners={" + " + ".join(f"corner_{corner}" for corner in launch.PROCESSES) + "}",
              ".param window_after={" + " + ".join(f"corner_{corner} * {window[corner]:.3f}" for corner in launch.PROCESSES) + "}",
              "VWINDOW WINDOW 0 {window_after}",
              "VWINDOW_CORNERS WINDOW_CORNERS 0 {window_corners}"]
    lines += ["", "* checkerboard preload, output latches at 0"]
    lines += cell_ic(checkerboard(), supply)
    lines += [f".ic v({core(f'xread.xb{bit}.y')})={{{supply}}} v({core(f'xread.xb{bit}.yb')})=0" for bit in range(4)]
    written = [CELL.format(row=row, column=column) for column in flipped]
    # A 0 is written by WLA and a 1 by WLB. The extraction carries no wire
    # resistance, so a line is one node from its driver to the far row.
    lines_off = [f"v({core(('wlb' if (data >> bit) & 1 else 'wla') + str(4 * bit + select))})" for bit in range(4)]
    sensed = [core(f"xread.so{column}") for column in discharged]
    # Waveform of the read of the written word, for the datasheet's plot
    wave_only = [f"v({core(f'rbl{discharged[-1]}')})", f"v({core('sae')})"]
    wave = ["v(clk)", f"v({core(f'wl{row}')})", wave_only[0], f"v({core('stop')})", wave_only[1], f"v(q{discharged[-1] // 4})"]
    lines += [
        "",
        f".tran 10p {stimulus.stop_ns:.3f}n 0 {setting['tmax_ps']}p",
        "",
        ".control",
        "save " + " ".join([f"v(q{bit})" for bit in range(4)] + ["v(vdd)", "v(clk)", f"v({core(f'wl{row}')})", f"v({core('stop')})"]
                           + [f"v({node}_q) v({node}_qb)" for node in written] + [f"v({node})" for node in sensed]
                           + wave_only + lines_off + [f"v({core('pre_n')})", "v(xmacro.done)", "v(window)", "v(window_corners)"]),
        OPERATING_POINT,
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata access_wave.txt " + " ".join(wave),
        "meas tran supply find v(vdd) at=1n",
        "let half = supply / 2",
        "let failures = 0",
        "",
        "* write: WL pulse over the time the slowest flipped cell needs",
        f"meas tran wl_rise when v({core(f'wl{row}')})=half rise=1",
        f"meas tran wl_fall when v({core(f'wl{row}')})=half fall=1",
        "let needed = 0",
    ]
    for node in written:
        lines += [f"meas tran flip when v({node}_q)=v({node}_qb) cross=1", running_max("needed", "(flip - wl_rise)")]
    lines += [
        "let write_ratio = (wl_fall - wl_rise) / needed",
        "echo \"write_ratio = $&write_ratio\"",
        "",
        "* reads: Q must still hold its data at the end of each cycle, after the precharge",
        "let slowest = 0",
    ]
    expected = [(1, 0b1111, 0b0000), (2, data, 0b1111)]
    for index, value, previous in expected:
        rise = stimulus.clock_rise(index)
        settled = rise + 0.95 * stimulus.period
        for bit in range(4):
            level = (value >> bit) & 1
            lines += check_level(f"v(q{bit})", settled, level)
            if (previous >> bit) & 1 != level:
                lines += access_time(f"v(q{bit})", rise, settled, level)
        lines += ["let t_access_ns = slowest * 1e9", "let slowest = 0",
                  "if failures > 0", "  echo \"Error: Q did not hold its read data through the precharge\"", "else",
                  "  echo \"t_access_ns = $&t_access_ns\"", "end"]
    rise = stimulus.clock_rise(2)
    lines += [
        "",
        "* replica: WL to STOP over WL to the slowest discharging column's sense output",
        f"meas tran wl_read when v({core(f'wl{row}')})=half rise=1 from={rise:.3f}n",
        f"meas tran stop_read when v({core('stop')})=half rise=1 from={rise:.3f}n",
        "let sensed = 0",
    ]
    for node in sensed:
        lines += [f"meas tran sense when v({node})=half rise=1 from={rise:.3f}n", running_max("sensed", "(sense - wl_read)")]
    lines += [
        "let replica_ratio = (stop_read - wl_read) / sensed",
        "echo \"replica_ratio = $&replica_ratio\"",
    ]
    write_rise, write_next = stimulus.clock_rise(0), stimulus.clock_rise(1)
    lines += [
        "",
        "* write end: the last written column line off at the far row, to the precharge turning on",
        "let line_off = 0",
    ]
    for node in lines_off:
        lines += ["let crossing = -1",
                  f"meas tran crossing when {node}={LINE_OFF}*supply fall=last from={write_rise:.3f}n to={write_next:.3f}n",
                  running_max("line_off", "crossing")]
    lines += [
        "let precharge_on = -1",
        f"meas tran precharge_on when v({core('pre_n')})={PRECHARGE_ON}*supply fall=1 from={write_rise:.3f}n",
        "if (line_off le 0) or (precharge_on le 0)",
        "  echo \"Error: no written column line or no precharge edge in the write\"",
        "else",
        "  let write_end_margin_ns = (precharge_on - line_off) * 1e9",
        "  echo \"write_end_margin_ns = $&write_end_margin_ns\"",
        "end",
        "",
        "* ready: the published period less the latest DONE fall after its CLK edge and the window after it",
        "meas tran window find v(window) at=1n",
        "meas tran window_corners find v(window_corners) at=1n",
        "let latest = 0",
        "let missed = 0",
    ]
    for index in range(len(stimulus.accesses)):
        rise = stimulus.clock_rise(index)
        lines += [f"meas tran clock_edge when v(clk)=half rise=1 from={rise - 0.25 * stimulus.period:.3f}n",
                  "let done_fall = -1",
                  f"meas tran done_fall when v(xmacro.done)=half fall=1 from={rise:.3f}n",
                  "let missed = missed + (done_fall le 0)",
                  running_max("latest", "(done_fall - clock_edge)")]
    lines += [
        "if (missed gt 0) or (abs(window_corners - 1) gt 0.01)",
        "  echo \"Error: a DONE fall is missing, or the corner's window is not one of the table\"",
        "else",
        f"  let ready_margin_ns = {stimulus.period:.3f} - latest * 1e9 - window",
        "  let done_fall_ns = latest * 1e9",
        "  echo \"done_fall_ns = $&done_fall_ns\"",
        "  echo \"window_ns = $&window\"",
        "  echo \"ready_margin_ns = $&ready_margin_ns\"",
        "end",
        cpu_line(),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def energy():
    """One read at tt 1.2 V of a row whose 16 cells all discharge their RBLs."""
    setting = RANGES["fast"]
    supply = setting["supply"]
    stimulus = Stimulus(setting["period_ns"], setting["mode"])
    row = 15
    stimulus.access(False, row, 0)
    # Then a write that flips all four bits of its word and drives their RBLs low
    stimulus.access(True, 0, 1, 0b0000)
    values = checkerboard()
    values |= {(row, c): 0 for c in range(COLUMNS)}
    rise = stimulus.clock_rise(0)
    write_rise = stimulus.clock_rise(1)
    lines = header("sram64x4 read and write energy", stimulus, supply)
    lines += ["", "* checkerboard, with row 15 all zero"]
    lines += cell_ic(values, supply)
    lines += [
        "",
        f".tran 10p {stimulus.stop_ns:.3f}n 0 {setting['tmax_ps']}p",
        "",
        ".control",
        "save v(vdd) v(vdda) i(vdd) i(vdda)",
        OPERATING_POINT,
        "run",
        "",
        "* core and array supplies only; the port buffers stand for the sequencer",
        "let power = -(v(vdd) * i(vdd) + v(vdda) * i(vdda))",
        f"meas tran e_read integ power from={rise:.3f}n to={rise + stimulus.period:.3f}n",
        "let e_read_pj = e_read * 1e12",
        "echo \"e_read_pj = $&e_read_pj\"",
        f"meas tran e_write integ power from={write_rise:.3f}n to={write_rise + stimulus.period:.3f}n",
        "let e_write_pj = e_write * 1e12",
        "echo \"e_write_pj = $&e_write_pj\"",
        cpu_line(),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def standby():
    """EN low, clock running, in the low-voltage range."""
    setting = RANGES["low"]
    supply = setting["supply"]
    stimulus = Stimulus(setting["period_ns"], setting["mode"])
    stop = (FIRST_ACCESS + 2) * stimulus.period
    lines = header("sram64x4 standby current", stimulus, supply)
    lines += ["", "* checkerboard preload"]
    lines += cell_ic(checkerboard(), supply)
    lines += [
        "",
        f".tran 10p {stop:.3f}n 0 {setting['tmax_ps']}p",
        "",
        "* The measures stay in the control block: a top-level .meas makes batch",
        "* ngspice run the transient a second time, which d_cosim cannot do.",
        ".control",
        "save i(vdd) i(vdda)",
        "run",
        f"meas tran i_array avg i(vdda) from={stop - stimulus.period:.3f}n to={stop:.3f}n",
        f"meas tran i_core avg i(vdd) from={stop - stimulus.period:.3f}n to={stop:.3f}n",
        "let i_array_na = -i_array * 1e9",
        "let i_total_na = -(i_array + i_core) * 1e9",
        "echo \"i_array_na = $&i_array_na\"",
        "echo \"i_total_na = $&i_total_na\"",
        cpu_line(),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def cell_checks(memory, when, cell=CELL):
    """Every cell of memory against its value at when: the expected memory one row a line, then a loop over it.

    A cell that memory leaves out is marked 2 and not checked (compose would read "0 -1" as 0 - 1). A cell whose node
    can't be measured counts as a failure.
    """
    lines = [f"* expected memory, row 0 first, columns 0 to {COLUMNS - 1} (2: not checked here)"]
    for row in range(ROWS):
        lines.append(f"compose expect{row} values " + " ".join(str(memory.get((row, column), 2)) for column in range(COLUMNS)))
    node = "v(" + cell.format(row="{$&row}", column="{$&column}") + "_q)"
    lines += [
        "let row = 0",
        f"while row < {ROWS}",
        "  let column = 0",
        f"  while column < {COLUMNS}",
        "    let expected = expect{$&row}[column]",
        "    if expected lt 2",
        "      let level = -1",
        f"      meas tran level find {node} at={when:.3f}n",
        "      let failures = failures + ((level lt -0.5) or ((level gt half) ne expected))",
        "    end",
        "    let column = column + 1",
        "  end",
        "  let row = row + 1",
        "end",
    ]
    return lines


def read_checks(stimulus, reads):
    """Each read's Q at the end of its cycle, after the precharge."""
    lines = []
    for index, expected in reads:
        settled = stimulus.clock_rise(index) + 0.95 * stimulus.period
        lines += [f"* read {index}: expect {expected:04b}"]
        for bit in range(4):
            lines += check_level(f"v(q{bit})", settled, (expected >> bit) & 1)
    return lines


def checkerboard():
    return {(row, column): preload(row, column) for row in range(ROWS) for column in range(COLUMNS)}


def word_cells(row, select):
    return [(row, 4 * bit + select) for bit in range(4)]


def whole_word(nodes, when, old, new):
    """One failure unless the nodes read all of old or all of new at when."""
    lines = ["let old_misses = 0", "let new_misses = 0"]
    for bit, node in enumerate(nodes):
        lines += [f"meas tran level find {node} at={when:.3f}n",
                  f"let old_misses = old_misses + ((level gt half) ne {(old >> bit) & 1})",
                  f"let new_misses = new_misses + ((level gt half) ne {(new >> bit) & 1})"]
    return lines + ["let failures = failures + ((old_misses gt 0) and (new_misses gt 0))"]


def follows(node, when, source, source_when):
    """One failure where node at when differs from source at source_when."""
    return [f"meas tran stored find {source} at={source_when:.3f}n",
            f"meas tran level find {node} at={when:.3f}n",
            "let failures = failures + ((level gt half) ne (stored gt half))"]


def smallest_skew(pairs):
    """skew_ns, the smallest delay of each (late, late edge) behind its (lead, from) rise; pairs hold node names and from times."""
    lines = ["let skew = 1"]
    for index, (lead, late, edge, start) in enumerate(pairs):
        lines += [f"meas tran lead{index} when {lead}=half rise=1 from={start:.3f}n",
                  f"meas tran late{index} when {late}=half {edge}=1 from={start:.3f}n",
                  f"let skew = (skew + (late{index} - lead{index}) - abs(skew - (late{index} - lead{index}))) / 2"]
    return lines + ["let skew_ns = skew * 1e9", "echo \"skew_ns = $&skew_ns\""]


def reset_write():
    """RST_N falls while a write's word line is high, then the word is read."""
    setting = RANGES["fast"]
    supply = setting["supply"]
    stimulus = Stimulus(setting["period_ns"], setting["mode"])
    row, select, data = 15, 3, 0b1101
    stimulus.access(True, row, select, data)
    # Reset for two CLK edges; the third edge after RST_N rises takes the read
    for _ in range(4):
        stimulus.idle()
    stimulus.access(False, row, select)
    fall = stimulus.clock_rise(0) + RESET_WRITE_FALL_NS
    rise = stimulus.clock_rise(2) + 0.5 * stimulus.period
    memory = checkerboard()
    word = word_cells(row, select)
    old = sum(memory[cell] << bit for bit, cell in enumerate(word))
    read = stimulus.clock_rise(5) + 0.95 * stimulus.period
    end = stimulus.stop_ns - 0.01

    lines = header("sram64x4 reset during a write", stimulus, supply, reset=(fall, rise))
    lines += checked_run(stimulus, setting, [f"v(xmacro.go) v({core(f'wl{row}')})"])
    lines += [
        "",
        "* the reset must drop GO at the core while the word line is high",
        f"meas tran go_fall when v(xmacro.go)=half fall=1 from={stimulus.clock_rise(0):.3f}n",
        f"meas tran wl_rise when v({core(f'wl{row}')})=half rise=1 from={stimulus.clock_rise(0):.3f}n",
        f"meas tran wl_fall when v({core(f'wl{row}')})=half fall=1 from={stimulus.clock_rise(0):.3f}n",
        "let failures = failures + (go_fall lt wl_rise) + (go_fall gt wl_fall)",
        "",
        "* every unaddressed cell keeps its data",
    ]
    lines += cell_checks({cell: value for cell, value in memory.items() if cell not in word}, end)
    nodes = [f"v({CELL.format(row=r, column=c)}_q)" for r, c in word]
    lines += ["", f"* the word holds {old:04b} or {data:04b} whole"]
    lines += whole_word(nodes, end, old, data)
    lines += ["", "* the read returns what the cells hold"]
    for bit, node in enumerate(nodes):
        lines += follows(f"v(q{bit})", read, node, end)
    lines += ["", "echo \"failures = $&failures\"", cpu_line(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def skew(range_name):
    """RA, COL, DIN and WRITE late behind GO: write row 15, read row 0, read row 15, check every cell."""
    setting = RANGES[range_name]
    supply = setting["supply"]
    stimulus = Stimulus(setting["period_ns"], setting["mode"])
    row, select, data = 15, 3, 0b0101
    memory = checkerboard()
    stimulus.access(True, row, select, data)
    for bit, cell in enumerate(word_cells(row, select)):
        memory[cell] = (data >> bit) & 1
    stimulus.access(False, 0, select)
    stimulus.access(False, row, select)
    reads = [(index, sum(memory[cell] << bit for bit, cell in enumerate(word_cells(r, select))))
             for index, r in ((1, 0), (2, row))]
    end = stimulus.stop_ns - 0.01

    lines = header(f"sram64x4 control skew, {range_name} range", stimulus, supply, top="sram64x4_tb_skew")
    lines += checked_run(stimulus, setting, ["v(xmacro.go) v(xmacro.write) v(xmacro.ra0)"])
    lines += [
        "",
        "* skew at the core: WRITE in the write, RA in the read of row 0",
    ]
    lines += smallest_skew([("v(xmacro.go)", "v(xmacro.write)", "rise", stimulus.clock_rise(0)),
                            ("v(xmacro.go)", "v(xmacro.ra0)", "fall", stimulus.clock_rise(1))])
    lines += [""]
    lines += read_checks(stimulus, reads)
    lines += ["", "* every cell at the end"]
    lines += cell_checks(memory, end)
    lines += ["", "echo \"failures = $&failures\"", cpu_line(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def array_hold():
    """The array alone in hold, checkerboard, every RBL precharged to VDDA."""
    cell = "xarray.xr{row}c{column}"
    rows = " ".join(f"WL{row}" for row in range(ROWS))
    lines = [
        "* sram_array hold current",
        "* Generated by scripts/gen_benches.py; edit the script, not this file.",
        "",
        "VDDA VDDA 0 {vdd_low}",
        "",
        "* hold bias: WL, WLA, WLB and RWL low, VVSS high, RBL precharged",
        "Xarray " + " ".join(["0"] * ROWS) + " " + " ".join(["VDDA"] * ROWS) + " "
        + " ".join(["0"] * (2 * COLUMNS)) + " " + " ".join(["VDDA"] * COLUMNS) + " 0 VDDA VDDA 0 sram_array",
        "",
        "* checkerboard preload",
    ]
    for (row, column), value in sorted(checkerboard().items()):
        node = cell.format(row=row, column=column)
        lines.append(f".ic v({node}_q)={{{value}*vdd_low}} v({node}_qb)={{{1 - value}*vdd_low}}")
    probes = [(0, 1), (ROWS - 1, COLUMNS - 1)]
    lines += [
        "",
        ".option method=gear reltol=1e-3",
        ".tran 100p 20n 0 1n",
        "",
        ".control",
        "save i(vdda) v(vdda) " + " ".join(f"v({cell.format(row=r, column=c)}_q) v({cell.format(row=r, column=c)}_qb)" for r, c in probes),
        "run",
        "meas tran supply find v(vdda) at=1n",
        "let misses = 0",
        "",
        "* the preload must have reached the array, in cells of both values",
    ]
    for r, c in probes:
        node = cell.format(row=r, column=c)
        sign = 1 if preload(r, c) else -1
        lines += [f"meas tran q_level find v({node}_q) at=20n",
                  f"meas tran qb_level find v({node}_qb) at=20n",
                  f"let misses = misses + (({sign} * (q_level - qb_level)) lt (supply / 2))"]
    lines += [
        "if misses > 0",
        "  echo \"Error: the checkerboard preload did not reach the array\"",
        "  quit 1",
        "end",
        "meas tran i_hold avg i(vdda) from=15n to=20n",
        "let i_hold_na = -i_hold * 1e9",
        "echo \"i_hold_na = $&i_hold_na\"",
        cpu_line(),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent / "bench")
    decks = {f"pattern_{name}": pattern(name) for name in RANGES}
    decks |= {f"access_{name}": access(name) for name in RANGES}
    decks |= {"energy": energy(), "standby": standby(), "reset_write": reset_write(), "skew": skew("fast"),
              "skew_low": skew("low"),
              "array_hold": array_hold()}
    for name, text in decks.items():
        target = folder / f"{name}.sp"
        print(f"writing {target}")
        target.write_text(text)


if __name__ == "__main__":
    main()
