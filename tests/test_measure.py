import pathlib

import pytest

import linearity
import pairs
import ripple
import settle
import waves

CASES = pathlib.Path(__file__).resolve().parent / "cases"
LSB = 31.25e-6


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.12g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# LINEARITY
def bowed(amplitude, codes=range(256)):
    """Currents whose INL is amplitude * sin(pi code / 255), exactly zero at both ends."""
    import math
    return [LSB * (code + amplitude * math.sin(math.pi * code / 255)) for code in codes]


def test_inl_known_answer():
    codes = list(range(256))
    lsb, errors = linearity.endpoint_errors(codes, bowed(0.4))
    assert lsb == pytest.approx(LSB, rel=1e-12)
    index, value = linearity.worst(errors)
    assert value == pytest.approx(0.4, abs=1e-3)
    assert codes[index] in (127, 128)


def test_inl_catches_factor_two_and_sign():
    _, errors = linearity.endpoint_errors(list(range(256)), bowed(-0.8))
    _, value = linearity.worst(errors)
    assert value == pytest.approx(-0.8, abs=2e-3)
    assert abs(value) > 0.5


def test_inl_with_offset_and_gain_error():
    currents = [5e-6 + 1.03 * value for value in bowed(0.25)]
    lsb, errors = linearity.endpoint_errors(list(range(256)), currents)
    assert lsb == pytest.approx(1.03 * LSB, rel=1e-9)
    assert linearity.worst(errors)[1] == pytest.approx(0.25, abs=1e-3)


def test_dnl_of_one_missing_step():
    currents = [LSB * code for code in range(16)]
    currents = currents[:8] + [value + 0.6 * LSB for value in currents[8:]]
    lsb, _ = linearity.endpoint_errors(list(range(16)), currents)
    steps = linearity.dnl(currents, lsb)
    index, value = linearity.worst(steps)
    assert index == 7
    assert value > 0.5


@pytest.mark.parametrize("values, index", [([0.1, -0.3, 0.2], 1), ([0.2, -0.3, 0.1], 1),
                                           ([0.3, 0.1, -0.2], 0), ([-0.2, 0.1, 0.3], 2)])
def test_worst_in_both_orders(values, index):
    assert linearity.worst(values)[0] == index
    assert linearity.worst(list(reversed(values)))[0] == len(values) - 1 - index


def test_codes_table_cli(tmp_path, capsys):
    codes = [0, 1, 15, 16, 17, 127, 128, 240, 254, 255]
    currents = [LSB * code for code in codes]
    currents[6] += 0.3 * LSB
    table = write_table(tmp_path / "codes.txt", ["code", "i_out"], zip(codes, currents))
    linearity.main([str(table)])
    out = capsys.readouterr().out
    assert "err_lsb = 0.3" in out
    assert "err_code = 128" in out


def test_falling_span_fails():
    with pytest.raises(waves.MeasureError):
        linearity.endpoint_errors([0, 1, 2], [3e-6, 2e-6, 1e-6])


def test_codes_out_of_order_fail():
    with pytest.raises(waves.MeasureError):
        linearity.endpoint_errors([0, 2, 1], [0, 2e-6, 1e-6])


# SETTLING
def step_wave(edge=100e-9, tau=10e-9, end=400e-9, start=0.0, final=8e-3, dt=0.5e-9):
    import math
    times, values = [], []
    for k in range(int(end / dt) + 1):
        t = k * dt
        value = start if t < edge else final + (start - final) * math.exp(-(t - edge) / tau)
        times.append(t)
        values.append(value)
    return times, values


def test_settle_known_answer():
    import math
    times, values = step_wave()
    delay, final = settle.settle_time(times, values, 100e-9, 400e-9, 0.5 * LSB, 20e-9)
    expected = 10e-9 * math.log(8e-3 / (0.5 * LSB))
    assert final == pytest.approx(8e-3, rel=1e-6)
    assert delay == pytest.approx(expected, abs=1e-9)


def test_settle_falling_step_and_slower_tau():
    import math
    times, values = step_wave(tau=20e-9, start=8e-3, final=0.0)
    delay, _ = settle.settle_time(times, values, 100e-9, 400e-9, 0.5 * LSB, 20e-9)
    assert delay == pytest.approx(20e-9 * math.log(8e-3 / (0.5 * LSB)), abs=1e-9)


def test_settle_edge_placed_late_gives_shorter_time():
    times, values = step_wave()
    early, _ = settle.settle_time(times, values, 100e-9, 400e-9, 0.5 * LSB, 20e-9)
    late, _ = settle.settle_time(times, values, 110e-9, 400e-9, 0.5 * LSB, 20e-9)
    assert late == pytest.approx(early - 10e-9, abs=1e-9)


def test_settle_never_settling_fails():
    times, values = step_wave(tau=200e-9)
    with pytest.raises(waves.MeasureError):
        settle.settle_time(times, values, 100e-9, 400e-9, 0.5 * LSB, 20e-9)


def test_settle_cli_worst_of_two(tmp_path, capsys):
    import math
    times, rising = step_wave(tau=5e-9, end=800e-9)
    _, falling = step_wave(edge=500e-9, tau=8e-9, end=800e-9, start=8e-3, final=0.0)
    rows = [(t, r if t < 450e-9 else f) for t, r, f in zip(times, rising, falling)]
    table = write_table(tmp_path / "s.txt", ["time", "i_out"], rows)
    settle.main([str(table), "--edges", "100e-9,500e-9", "--ends", "400e-9,800e-9", "--band", str(0.5 * LSB)])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["settle_0_ns"]) == pytest.approx(5 * math.log(8e-3 / (0.5 * LSB)), abs=1)
    assert float(figures["settle_1_ns"]) == pytest.approx(8 * math.log(8e-3 / (0.5 * LSB)), abs=1)
    assert float(figures["settle_ns"]) == float(figures["settle_1_ns"])


# RIPPLE
def test_ripple_known_answer():
    import math
    times = [k * 1e-9 for k in range(3001)]
    quiet = [4e-3 for _ in times]
    rippled = [4e-3 + 2e-6 * math.sin(2 * math.pi * 1e6 * t) for t in times]
    largest = ripple.deviation((times, quiet), (times, rippled), 0.0, 3e-6)
    assert largest == pytest.approx(2e-6, rel=1e-3)


def test_ripple_on_other_time_grid():
    import math
    quiet_times = [k * 0.7e-9 for k in range(4300)]
    rippled_times = [k * 1.1e-9 for k in range(2800)]
    quiet = [4e-3 + 1e-6 * math.sin(2 * math.pi * 1e6 * t) for t in quiet_times]
    rippled = [4e-3 + 1e-6 * math.sin(2 * math.pi * 1e6 * t) - 3e-6 * math.sin(2 * math.pi * 1e7 * t)
               for t in rippled_times]
    largest = ripple.deviation((quiet_times, quiet), (rippled_times, rippled), 0.1e-6, 2.9e-6)
    assert largest == pytest.approx(3e-6, rel=2e-3)


def test_ripple_cli_window_from_frequency(tmp_path, capsys, monkeypatch):
    import math
    times = [k * 1e-9 for k in range(4001)]
    quiet = write_table(tmp_path / "q.txt", ["time", "i_out"], [(t, 4e-3) for t in times])
    rows = [(t, 4e-3 + (8e-6 if t > 3.5e-6 else 1e-6 * math.sin(2 * math.pi * 1e6 * t))) for t in times]
    rippled = write_table(tmp_path / "r.txt", ["time", "i_out"], rows)
    monkeypatch.setenv("SIGNOFF_F_RIPPLE", "1e6")
    ripple.main([str(quiet), str(rippled), "--start", "0.4e-6"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["dev_ua"]) == pytest.approx(1.0, rel=1e-3)
    assert float(figures["dev_pct_fs"]) == pytest.approx(100 * 1e-6 / 8e-3, rel=1e-3)


def test_ripple_without_frequency_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_F_RIPPLE", raising=False)
    table = write_table(tmp_path / "q.txt", ["time", "i_out"], [(0, 1.0), (1e-6, 1.0)])
    with pytest.raises(waves.MeasureError):
        ripple.main([str(table), str(table), "--start", "0"])


def test_ripple_window_outside_data_fails():
    times = [k * 1e-9 for k in range(100)]
    with pytest.raises(waves.MeasureError):
        ripple.deviation((times, times), (times, times), 0.0, 1e-6)


# LARGEST PAIR
def test_pairs_known_answer():
    devices = pairs.mos_devices(CASES / "stage_pairs.spice", "sol_stage")
    assert set(devices) == {"XM1", "XM2", "XP1"}
    assert devices["XM1"] == ["n1", "g1", "sum", "sum"]
    results = pairs.largest_pairs(devices, waves.read_table(CASES / "stage_pairs.txt"))
    assert results["XM2"][0] == pytest.approx(3.3)
    assert results["XM2"][1] == "ds"
    assert results["XM1"][0] == pytest.approx(0.9)
    assert results["XP1"][0] == pytest.approx(3.1)


def test_pairs_cli(capsys):
    pairs.main([str(CASES / "stage_pairs.txt"), "--netlist", str(CASES / "stage_pairs.spice"),
                "--stack", "XM1,XM2"])
    out = capsys.readouterr().out
    assert "vmax_v = 3.3" in out
    assert "vmax_network_v = 3.1" in out


def test_pairs_worst_over_several_tables(tmp_path, capsys):
    lines = (CASES / "stage_pairs.txt").read_text().splitlines()
    first = tmp_path / "first.txt"
    first.write_text("\n".join(lines[:2]) + "\n")
    second = tmp_path / "second.txt"
    second.write_text("\n".join([lines[0]] + lines[2:]) + "\n")
    for order in ((first, second), (second, first)):
        pairs.main([str(path) for path in order] + ["--netlist", str(CASES / "stage_pairs.spice"),
                                                     "--stack", "XM1,XM2"])
        out = capsys.readouterr().out
        assert "vmax_v = 3.3" in out
        assert "vmax_network_v = 3.1" in out


def test_pairs_missing_net_fails(tmp_path):
    table = write_table(tmp_path / "t.txt", ["time", "sum", "n1", "g1"], [(0, 0.5, 1.0, 1.4)])
    devices = pairs.mos_devices(CASES / "stage_pairs.spice", "sol_stage")
    with pytest.raises(waves.MeasureError):
        pairs.largest_pairs(devices, waves.read_table(table))


def test_pairs_unknown_stack_device_fails():
    with pytest.raises(waves.MeasureError):
        pairs.main([str(CASES / "stage_pairs.txt"), "--netlist", str(CASES / "stage_pairs.spice"),
                    "--stack", "XM9"])


def test_pairs_wrong_cell_fails():
    with pytest.raises(waves.MeasureError):
        pairs.mos_devices(CASES / "stage_pairs.spice", "nokit_stage")


# GARBLED INPUT
@pytest.mark.parametrize("text", ["", "code i_out\n", "code i_out\n0 1e-6\n1\n", "code i_out\n0 abc\n",
                                  "code i_out\n0 nan\n", "code code\n0 1\n"])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(waves.MeasureError):
        waves.read_table(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        waves.read_table(tmp_path / "absent.txt")


def test_missing_column_fails(tmp_path):
    table = waves.read_table(write_table(tmp_path / "t.txt", ["code", "i_sum"], [(0, 1.0), (1, 2.0)]))
    with pytest.raises(waves.MeasureError):
        waves.column(table, "i_out")


@pytest.mark.parametrize("script, argv", [
    ("linearity", ["{missing}"]),
    ("settle", ["{missing}", "--edges", "1e-9", "--ends", "2e-9", "--band", "1e-6"]),
    ("ripple", ["{missing}", "{missing}", "--start", "0", "--frequency", "1e6"]),
])
def test_cli_exits_non_zero_on_missing_input(tmp_path, script, argv):
    import subprocess
    import sys
    root = pathlib.Path(__file__).resolve().parent.parent
    argv = [arg.replace("{missing}", str(tmp_path / "absent.txt")) for arg in argv]
    result = subprocess.run([sys.executable, str(root / "benches" / "measure" / f"{script}.py"), *argv],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "error:" in result.stderr


# UNIT CURRENTS OF THE INL BENCH
import sys as _sys
_sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import inl  # noqa: E402


def unit_table(msbs, trims, keeper=2e-6, binary_lsb=15.3):
    """The unit sweep's table for MSBs at trim code 8 and their trim sources, with every switch
    carrying its MSB's current at full scale."""
    outputs = {0: keeper, 15: keeper + binary_lsb * LSB}
    for code in (1, 3, 7):
        outputs[code] = keeper + code * binary_lsb / 15 * LSB
    for level in range(1, 16):
        outputs[16 * level] = keeper + sum(msbs[:level])
    table = {"i_out": [], **{f"msb{msb}": [] for msb in range(15)}}
    for code, load, trim in inl.UNIT_STEPS:
        bits = [(trim >> bit) & 1 for bit in range(4)]
        switches = [msbs[msb] - trims[msb][3] + sum(b * t for b, t in zip(bits, trims[msb])) if code >= 16 * (msb + 1)
                    else 0.0 for msb in range(15)]
        if code == 240:
            total = keeper + sum(switches)
        else:
            total = outputs[code] if load == inl.IDLE else 0.0
        table["i_out"].append(total)
        for msb in range(15):
            table[f"msb{msb}"].append(switches[msb])
    return table


def unequal_trims():
    return [[(0.25 + 0.003 * msb) * LSB, (0.5 - 0.004 * msb) * LSB, (1.0 + 0.005 * msb) * LSB,
             (2.0 - 0.006 * msb) * LSB] for msb in range(15)]


def test_unit_currents_from_the_sweep():
    msbs = [(16 + 0.1 * index) * LSB for index in range(15)]
    trims = unequal_trims()
    found, binary, zero, found_trims = inl.unit_currents(unit_table(msbs, trims))
    assert found == pytest.approx(msbs, rel=1e-9)
    assert sum(binary) / 15 == pytest.approx(15.3 / 15 * LSB, rel=1e-9)
    assert zero == pytest.approx(2e-6)
    assert len(found_trims) == 15
    for msb in range(15):
        assert found_trims[msb] == pytest.approx(trims[msb], rel=1e-9)
    assert found_trims[14][3] == pytest.approx(1.916 * LSB, rel=1e-9)
    assert found_trims[0][0] == pytest.approx(0.25 * LSB, rel=1e-9)


def test_unit_currents_check_the_switches_against_the_output():
    msbs = [16 * LSB] * 15
    table = unit_table(msbs, unequal_trims())
    table["msb6"] = [2 * value for value in table["msb6"]]
    with pytest.raises(waves.MeasureError):
        inl.unit_currents(table)


@pytest.mark.parametrize("scale, fails", [(1.0006, False), (1.05, True)])
def test_unit_currents_allow_leakage_but_not_a_misread_switch(scale, fails):
    # 0.06 % more in every switch than the output moves is what the sweeps at 85 C show; 5 % more in
    # one switch is a misread device.
    table = unit_table([16 * LSB] * 15, unequal_trims())
    names = [f"msb{msb}" for msb in range(15)] if not fails else ["msb6"]
    for name in names:
        table[name] = [scale * value for value in table[name]]
    if fails:
        with pytest.raises(waves.MeasureError):
            inl.unit_currents(table)
    else:
        inl.unit_currents(table)


def test_unit_currents_need_every_switch():
    table = unit_table([16 * LSB] * 15, unequal_trims())
    del table["msb14"]
    with pytest.raises(waves.MeasureError):
        inl.unit_currents(table)


@pytest.mark.parametrize("trims, moved", [([8] * 15, 0), ([8] * 7 + [7] + [8] * 7, 1), ([9, 7] + [8] * 12 + [0], 3)])
def test_moved_codes(trims, moved):
    assert inl.moved_codes(trims) == moved


def test_unit_currents_from_a_simulated_sweep():
    # The unit sweep of ss sample 1. Its T3 of MSB 0 and T2 of MSB 14 are typed in from the file:
    # code 8 less code 0, and code 7 less code 3, of each MSB's switch current at full scale.
    table = waves.read_table(CASES / "inl_units_ss.txt")
    msbs, binary, zero, trims = inl.unit_currents(table)
    lsb = sum(binary) / 15
    assert trims[0][3] == pytest.approx(4.9108654954e-4 - 4.2976025558e-4, rel=1e-9)
    assert trims[14][2] == pytest.approx(4.841796087e-4 - 4.5348848596e-4, rel=1e-9)
    for row in trims:
        assert [value / lsb for value in row] == pytest.approx([0.25, 0.5, 1.0, 2.0], rel=0.1)


def test_unit_currents_refuse_a_switch_that_reads_another_node(tmp_path):
    text = (CASES / "inl_units_ss.txt").read_text().replace("msb3 ", "msbx ").replace("va ", "msb3 ", 1)
    table = waves.read_table(write_text(tmp_path / "units.txt", text))
    with pytest.raises(waves.MeasureError):
        inl.unit_currents(table)


def write_text(path, text):
    path.write_text(text)
    return path
