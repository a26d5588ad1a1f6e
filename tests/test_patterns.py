# ============================================================================
# test_patterns.py  whole-macro stimulus and expected reads
# ============================================================================
from sawram import patterns


def writes_and_reads(program):
    return [operation for operation in program.operations if operation]


def test_rw_reads_back_three_patterns_of_every_word():
    program = patterns.rw_program()
    reads = program.reads()
    assert len(reads) == 48
    assert [word for _, _, word in reads[:4]] == [0x5555, 0xAAAA, 0x5555, 0xAAAA]
    assert [word for _, _, word in reads[16:18]] == [0xAAAA, 0x5555]
    assert [word for _, _, word in reads[32:36]] == [0x0001, 0x0002, 0x0004, 0x0008]
    assert {address for _, address, _ in reads} == set(range(16))


def test_rw_order_stresses_the_input_path():
    operations = writes_and_reads(patterns.rw_program())
    writes = [(first, second) for first, second in zip(operations, operations[1:]) if first[0] == second[0] == "w"]
    assert any(first[2] ^ second[2] == 0xFFFF for first, second in writes)
    reads = patterns.rw_program().reads()
    assert any(first[2] ^ second[2] == 0xFFFF for first, second in zip(reads, reads[1:]))
    after_write = [(first, second) for first, second in zip(operations, operations[1:]) if first[0] == "w" and second[0] == "r"]
    memory = dict((operation[1], operation[2]) for operation in operations[:16])
    assert any(first[2] ^ memory[second[1]] == 0xFFFF for first, second in after_write)


def test_a_read_of_an_unwritten_word_is_refused():
    program = patterns.Program()
    program.read(3)
    try:
        program.reads()
    except ValueError:
        return
    raise AssertionError("an unwritten word was read")


def test_inputs_change_after_the_rising_edge_and_hold_through_it():
    program = patterns.Program()
    program.write(5, 0x8001)
    program.read(5)
    levels = patterns.input_levels(program)
    assert levels["A0"] == [(0.0, 1), (patterns.edge(0) + patterns.SETUP_AFTER, 1)]
    assert levels["WE"][1] == (patterns.edge(0) + patterns.SETUP_AFTER, 0)
    assert levels["D15"][0] == (0.0, 1)


def test_retention_writes_the_last_word_on_the_ret_edge_and_reads_it_first():
    program, window = patterns.retention_program(patterns.RetentionPlan())
    (rise, high), (fall, low) = program.ret
    assert (high, low) == (1, 0)
    assert program.operations[rise] == ("w", 15, patterns.checkerboard(15))
    reads = program.reads()
    assert reads[0][2] == patterns.checkerboard(15) ^ 0xFFFF
    assert reads[1][1] == 15 and reads[1][0] == window["first_read_cycle"]
    assert window["bounce_to_ns"] - window["bounce_from_ns"] == 1000
    assert patterns.edge(fall) > window["bounce_to_ns"]


def test_bounce_is_antiphase_and_50_mv_peak_to_peak():
    high = patterns.bounce((100.0, 140.0), "0.65", +1)
    low = patterns.bounce((100.0, 140.0), "0.40", -1)
    assert "101n {0.65 + 0.025}" in high and "101n {0.40 - 0.025}" in low
    assert "111n {0.65 - 0.025}" in high and "111n {0.40 + 0.025}" in low


def test_sense_points_cover_the_sense_window_of_every_read():
    program = patterns.rw_program()
    words = patterns.sense_points(program)[len("PWL("):-1].split()
    times = [float(word[:-1]) for word in words[2::2]]
    assert times == sorted(times)
    assert len(times) == 19 * len(program.reads())
    first = patterns.edge(program.reads()[0][0])
    assert times[0] == first + 1.0 and abs(times[18] - (first + 2.8)) < 1e-9


def test_standby_follows_the_power_controller_order():
    program, running, times = patterns.standby_program(patterns.StandbyPlan())
    clocked = [(patterns.edge(first), patterns.edge(last)) for first, last in running]

    def clock_runs(time):
        return any(start <= time < stop for start, stop in clocked)

    # VDD_OK falls with the clock running, the clock stops before the reset and VDD's fall
    assert clock_runs(times["ok_low_ns"])
    assert not any(clock_runs(time) for time in (times["reset_ns"], times["vdd_fall_ns"], times["vdd_up_ns"]))
    assert times["ok_low_ns"] < times["reset_ns"] < times["vdd_fall_ns"] < times["vdd_off_ns"]

    # the stopped windows see no clock, the clocked ones a whole number of periods
    for name in ("idle", "retention"):
        start, stop = times["windows"][name]
        assert not any(clock_runs(time) for time in range(int(start), int(stop)))
    for name in ("idle_clocked", "retention_clocked"):
        start, stop = times["windows"][name]
        assert clock_runs(start) and clock_runs(stop - 1) and (stop - start) % patterns.PERIOD == 0
    assert times["vdd_off_ns"] < times["windows"]["retention"][0] < times["windows"]["retention"][1] <= times["vdd_rise_ns"]

    # VDD back, then the reset's release with the clock running, VDD_OK, and only then the wake request
    assert times["vdd_up_ns"] < times["release_ns"] < times["ok_high_ns"]
    assert clock_runs(times["release_ns"])
    wake_taken = patterns.ret_levels(program)[-1][0]
    assert wake_taken > times["ok_high_ns"]
    assert [word for _, _, word in program.reads()] == [patterns.checkerboard(word) for word in range(16)]


def test_random_rw_is_seeded_and_reads_only_written_words():
    first, again, other = (patterns.random_rw_program(seed) for seed in (1801, 1801, 1802))
    assert first.operations == again.operations
    assert first.operations != other.operations
    operations = writes_and_reads(first)
    assert [operation[1] for operation in operations[:16]] == list(range(16))
    reads = first.reads()
    assert 30 < len(reads) < 60
    assert len({word for _, _, word in reads}) > 20


def test_random_words_feed_retention_and_standby():
    data = patterns.random_words(1802)
    program, _ = patterns.retention_program(patterns.RetentionPlan(), data)
    words = [data(word) for word in range(16)]
    assert len(set(words)) > 8
    assert program.reads()[-16:] == [(cycle, word, words[word]) for cycle, word, _ in program.reads()[-16:]]
    program, _, _ = patterns.standby_program(patterns.StandbyPlan(), data)
    assert [word for _, _, word in program.reads()] == words


def test_robust_decks_differ_from_their_default_twins_in_the_option_line_alone():
    benches = patterns.robust_benches()
    for name in ("rw_random", "retention_random", "standby_random"):
        # the title and the file line name the settings
        settings, default = (benches[deck][1].split("\n")[3:] for deck in (name, name + "_default"))
        changed = [line for line in settings if line not in default and not line.startswith("*")]
        assert changed == [f".option {patterns.LONG_RUN['options']}"], changed
        assert not [line for line in default if line not in settings and not line.startswith("*")]
        assert benches[name][2] == benches[name + "_default"][2]


def test_edge_points_split_each_rising_clock_edge_in_four():
    words = patterns.edge_points([3, 1])[len("PWL("):-1].split()
    times = [float(word[:-1]) for word in words[2::2]]
    first, second = patterns.edge(1), patterns.edge(3)
    assert times == [first + 0.025, first + 0.05, first + 0.075, second + 0.025, second + 0.05, second + 0.075]
    assert all(value == "0" for value in words[3::2])


def test_long_decks_carry_edge_points_where_the_clock_runs():
    benches = patterns.sign_off_benches()
    for name in ("rw", "retention", "power", "standby"):
        assert "\nVEDG " in benches[name][1]
    assert "\nVEDG " not in benches["access"][1]
    program, text, _ = benches["rw"]
    line = next(line for line in text.split("\n") if line.startswith("VEDG "))
    assert line.count("n 0") == 3 * program.cycles
