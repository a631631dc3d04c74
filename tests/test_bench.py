"""Bench runner log checks"""

from tekmel import bench


def test_measure_miss_passes_only_when_expected():
    log = "delay_point = -1\nError: measure  delay  trig(TARG) : out of interval\n"
    assert bench.failures(log) != []
    assert bench.failures(log, measures_may_fail=True) == []


def test_aborted_transient_fails_even_with_expected_misses():
    print("aborted transient")
    log = ("doAnalyses: TRAN:  Timestep too small; time = 1.32e-07\n"
           "tran simulation(s) aborted\n"
           "Error: measure  delay  trig(TRIG) : out of interval\n")
    assert len(bench.failures(log, measures_may_fail=True)) == 2


def test_clean_log_passes():
    assert bench.failures("delay_point = 1.6e-08\nNote: done\n") == []


def test_cpu_minutes_count_a_waited_child():
    import subprocess
    import sys

    from tekmel import bench

    # The child spends 0.4 s of its own CPU time, so the count must grow by that, not twice it
    before = bench.cpu_minutes() * 60
    subprocess.run([sys.executable, "-c",
                    "import time\nwhile time.process_time() < 0.4: pass"], check=True)
    grown = bench.cpu_minutes() * 60 - before
    assert 0.38 <= grown < 0.75


def test_print_cpu_lists_the_largest_part_first(capsys):
    from tekmel import bench
    bench.print_cpu({"delay points": 60.0, "transient": 180.0})
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["CPU for transient: 3.00 min", "CPU for delay points: 1.00 min"]
    assert lines[2].startswith("cpu_minutes = ")
