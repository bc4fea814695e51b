# Whole-macro bench generator and its measurements
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gen_array  # noqa: E402
import gen_benches  # noqa: E402

PSP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"


def run_ngspice(folder, body):
    """Run a small deck; returns its output."""
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / "deck.sp"
    deck.write_text(body)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    return done.stdout + done.stderr


def values(text, name):
    return [float(line.split("=")[1]) for line in text.splitlines() if line.split("=")[0].strip() == name and line.split("=")[1].strip()]


# Generated files
def test_committed_decks_are_current(tmp_path):
    print("regenerating the benches and the array")
    gen_benches.main.__globals__["sys"].argv = ["gen_benches.py", str(tmp_path)]
    gen_benches.main()
    for made in tmp_path.glob("*.sp"):
        assert made.read_text() == (ROOT / "bench" / made.name).read_text(), made.name
    gen_array.main.__globals__["sys"].argv = ["gen_array.py", str(tmp_path)]
    gen_array.main()
    assert (tmp_path / "sram_array.sp").read_text() == (ROOT / "netlist" / "sram_array.sp").read_text()


def test_array_holds_every_cell_once():
    text = gen_array.netlist()
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    cells = {words[0].split("_")[0] for words in devices if re.match(r"Xr\d+c\d+_", words[0])}
    assert len(cells) == 256
    replica = [words for words in devices if words[0].startswith("Xrep")]
    assert len(replica) == 16 * 11
    gates = [words[2] for words in replica if words[0].endswith("_mr2")]
    assert gates.count("RWL") == len(gen_array.REPLICA_ACTIVE)


def test_array_flattening_names_inner_nodes():
    cell = gen_array.subcircuits(".subckt inv A Y VSS\nXN Y A VSS VSS nmos w=1u\nXP Y A M VSS pmos w=1u\n.ends\n")["inv"]
    assert gen_array.expand(cell, "xr1c2", ["IN1", "OUT1", "VSS"]) == [
        "Xr1c2_n OUT1 IN1 VSS VSS nmos w=1u",
        "Xr1c2_p OUT1 IN1 xr1c2_m VSS pmos w=1u",
    ]
    with pytest.raises(ValueError):
        gen_array.expand(cell, "xr0c0", ["IN1", "OUT1"])


# Pattern plan
def test_pattern_writes_unequal_words_then_their_inverse():
    stimulus, reads, memory = gen_benches.pattern_plan(8.0, 0)
    writes = [access for access in stimulus.accesses if access[0]]
    assert len(writes) == 16 and len(reads) == 16
    assert {data for _, _, _, data in writes[:8]} == {0b0011, 0b0101, 0b1100, 0b1010}
    assert [data ^ 15 for _, _, _, data in writes[:8]] == [data for _, _, _, data in writes[8:]]
    # Both rows are written before either is read
    first_read = min(index for index, _ in reads)
    assert all(stimulus.accesses[index][0] for index in range(first_read))


def test_pattern_expects_what_was_written():
    stimulus, reads, memory = gen_benches.pattern_plan(8.0, 0)
    for index, expected in reads:
        _, row, select, _ = stimulus.accesses[index]
        last = [data for write, r, s, data in stimulus.accesses[:index] if write and (r, s) == (row, select)][-1]
        assert expected == last
    # Rows 0 and 15 end with the inverse words, the rest with the checkerboard
    for (row, column), value in memory.items():
        if row in (0, 15):
            assert value == ((gen_benches.WORDS[column % 4] ^ 15) >> (column // 4)) & 1
        else:
            assert value == (row + column) % 2


def test_inputs_change_half_a_period_before_their_edge():
    stimulus = gen_benches.Stimulus(10.0, 1)
    stimulus.access(True, 15, 3, 0b1001)
    pins = stimulus.pins()
    when = stimulus.clock_rise(0) - 5.0
    assert pins["A5"] == [(when, 1)] and pins["A2"] == [(when, 1)] and pins["A0"] == [(when, 1)]
    assert pins["D3"] == [(when, 1)] and pins["D1"] == [(when, 0)]
    assert pins["MODE"] == [(when, 1)]
    assert pins["EN"][-1][1] == 0


# Measurements in ngspice
def measurement_deck(edges, levels):
    """Q rises at each of edges (ns after the CLK edges at 10 and 30 ns); levels are checked at 19 and 39 ns."""
    points = ["0 0"]
    for rise, delay in zip((10.0, 30.0), edges):
        points.append(f"{rise + delay:.3f}n 0 {rise + delay + 0.02:.3f}n 1.2 {rise + 9:.3f}n 1.2 {rise + 9.02:.3f}n 0")
    clock = "0 0 10n 0 10.02n 1.2 20n 1.2 20.02n 0 30n 0 30.02n 1.2"
    lines = ["* measurement test", f"VQ q 0 PWL({' '.join(points)})", "R1 q 0 1k", f"VC clk 0 PWL({clock})", ".tran 10p 40n", ".control", "run",
             "let half = 0.6", "let failures = 0", "let slowest = 0"]
    for rise, level in zip((10.0, 30.0), levels):
        lines += gen_benches.check_level("v(q)", rise + 8.5, level)
        lines += gen_benches.access_time("v(q)", rise, rise + 8.5, 1)
    lines += ['echo "failures = $&failures"', "let t_access_ns = slowest * 1e9", 'echo "t_access_ns = $&t_access_ns"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("edges", [(1.5, 3.0), (3.0, 1.5)])
def test_access_time_takes_the_slower_read_in_either_order(tmp_path, edges):
    text = run_ngspice(tmp_path, measurement_deck(edges, (1, 1)))
    assert values(text, "failures") == [0]
    # Timed from the CLK pin's 50 % point, 10 ps into its 20 ps edge, as Q's
    assert values(text, "t_access_ns") == [pytest.approx(3.00, abs=0.005)]


def test_wrong_levels_are_counted(tmp_path):
    text = run_ngspice(tmp_path, measurement_deck((1.5, 2.0), (0, 1)))
    assert values(text, "failures") == [1]


def test_cpu_seconds_inside_ngspice(tmp_path):
    text = run_ngspice(tmp_path, f"* cpu\nR1 a 0 1k\nV1 a 0 1\n.tran 1n 10n\n.control\nrun\nshell sh {ROOT}/bench/cpu_seconds.sh\n.endc\n.end\n")
    seconds = values(text, "cpu_s")
    assert len(seconds) == 1 and 0 <= seconds[0] < 60


def test_cpu_seconds_outside_ngspice_fails():
    done = subprocess.run(["sh", str(ROOT / "bench/cpu_seconds.sh")], capture_output=True, text=True)
    assert done.returncode != 0 and "Error" in done.stdout and "cpu_s =" not in done.stdout


def static_deck(levels, body):
    """Nodes n0, n1, ... at the given 0/1 levels of 1.2 V, and body in the control block."""
    sources = [f"V{index} n{index} 0 {1.2 * level}" for index, level in enumerate(levels)]
    return "\n".join(["* static levels", *sources, ".tran 1n 10n", ".control", "run", "let half = 0.6",
                      "let failures = 0", *body, 'echo "failures = $&failures"', ".endc", ".end"]) + "\n"


@pytest.mark.parametrize("levels, failures", [((1, 0, 1, 1), 0), ((0, 0, 0, 0), 0), ((1, 0, 0, 0), 1), ((0, 1, 1, 1), 1)])
def test_word_must_be_old_or_new_whole(tmp_path, levels, failures):
    nodes = [f"v(n{bit})" for bit in range(4)]
    text = run_ngspice(tmp_path, static_deck(levels, gen_benches.whole_word(nodes, 5.0, 0b0000, 0b1101)))
    assert values(text, "failures") == [failures]


@pytest.mark.parametrize("levels, failures", [((1, 1), 0), ((0, 0), 0), ((1, 0), 1), ((0, 1), 1)])
def test_read_must_follow_the_cell(tmp_path, levels, failures):
    text = run_ngspice(tmp_path, static_deck(levels, gen_benches.follows("v(n0)", 5.0, "v(n1)", 6.0)))
    assert values(text, "failures") == [failures]


@pytest.mark.parametrize("delays", [(0.45, 0.2), (0.2, 0.45)])
def test_skew_takes_the_smaller_delay_in_either_order(tmp_path, delays):
    # GO rises at 10 and 20 ns; the late controls follow by the given delays, one rising, one falling
    go = "0 0 10n 0 10.02n 1.2 15n 1.2 15.02n 0 20n 0 20.02n 1.2"
    first = 10 + delays[0]
    second = 20 + delays[1]
    late_rise = f"0 0 {first:.3f}n 0 {first + 0.02:.3f}n 1.2"
    late_fall = f"0 1.2 {second:.3f}n 1.2 {second + 0.02:.3f}n 0"
    lines = ["* skew", f"VG go 0 PWL({go})", f"VW wr 0 PWL({late_rise})", f"VR ra 0 PWL({late_fall})", ".tran 10p 30n",
             ".control", "run", "let half = 0.6",
             *gen_benches.smallest_skew([("v(go)", "v(wr)", "rise", 9.0), ("v(go)", "v(ra)", "fall", 19.0)]), ".endc", ".end"]
    text = run_ngspice(tmp_path, "\n".join(lines) + "\n")
    assert values(text, "skew_ns") == [pytest.approx(0.2, abs=0.002)]


def memory_deck(levels, memory):
    """Static cells xr{row}c{column}_q at the given 0/1 levels (a missing entry has no node), checked against memory."""
    sources = [f"V{row}_{column} xr{row}c{column}_q 0 {1.2 * level}" for (row, column), level in sorted(levels.items())]
    body = gen_benches.cell_checks(memory, 5.0, cell="xr{row}c{column}")
    return "\n".join(["* static cells", *sources, ".tran 1n 10n", ".control", "run", "let half = 0.6",
                      "let failures = 0", *body, 'echo "failures = $&failures"', ".endc", ".end"]) + "\n"


@pytest.mark.parametrize("case", ["same", "one flipped", "unchecked cell wrong", "node missing"])
def test_every_cell_is_checked_against_the_memory(tmp_path, case):
    memory = gen_benches.checkerboard()
    levels = dict(memory)
    expected = 0
    if case == "one flipped":
        levels[(15, 3)] ^= 1
        expected = 1
    elif case == "unchecked cell wrong":
        levels[(7, 9)] ^= 1
        del memory[(7, 9)]
    elif case == "node missing":
        del levels[(0, 15)]
        expected = 1
    text = run_ngspice(tmp_path, memory_deck(levels, memory))
    assert values(text, "failures") == [expected]
