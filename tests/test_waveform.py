import pytest

from nitstay.trim import code_to_word
from nitstay.trimpost import code_sweep, codes_at, read_codes
from nitstay.waveform import crossings, peak_before, read_table, value_at

VDDL = 1.8
VDD = 3.3


def write(path, rows):
    path.write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))


def test_read_table_pairs(tmp_path):
    path = tmp_path / "wave.txt"
    write(path, [(0, 1.0, 0, 2.0), (1e-6, 1.5, 1e-6, 2.5)])
    table = read_table(path, ["a", "b"])
    assert table == {"time": [0, 1e-6], "a": [1.0, 1.5], "b": [2.0, 2.5]}


@pytest.mark.parametrize("text", ["", "0 1.0 0\n", "0 1.0 0 x\n", "0 nan 0 1\n"])
def test_read_table_garbled(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_table(path, ["a", "b"])


def test_read_table_missing(tmp_path):
    with pytest.raises(OSError):
        read_table(tmp_path / "none.txt", ["a"])


def test_interpolation_and_crossings():
    times, values = [0.0, 1.0, 2.0], [0.0, 2.0, 0.0]
    assert value_at(times, values, 0.25) == pytest.approx(0.5)
    assert crossings(times, values, 1.0, True) == pytest.approx([0.5])
    assert crossings(times, values, 1.0, False) == pytest.approx([1.5])
    with pytest.raises(ValueError):
        value_at(times, values, 3.0)


def counting_wave(path, order, vref_of, reset=lambda time: time >= 10e-6, high=VDDL):
    """A code sweep as the trim testbench writes it, 5 us a code after a 40 us power-up."""
    rows = []
    for slot, code in enumerate(order):
        word = code_to_word(code)
        bits = [VDDL if word >> bit & 1 else 0.0 for bit in range(6)]
        offsets = (0.0, 20e-6, 37e-6, 39.9e-6) if slot == 0 else (0.1e-6, 4.9e-6)
        for offset in offsets:
            time = offset if slot == 0 else 40e-6 + (slot - 1) * 5e-6 + offset
            row = [time, vref_of(code), time, high if reset(time) else 0.0]
            for bit in bits:
                row += [time, bit]
            rows.append(row)
    write(path, rows)


def test_peak_before_an_instant():
    times = [0, 1e-6, 2e-6, 3e-6]
    values = [0.0, 2.4, 1.2, 3.0]
    assert peak_before(times, values, 2.5e-6) == 2.4
    assert peak_before(times, values, 3e-6) == 3.0
    with pytest.raises(ValueError):
        peak_before(times, values, -1e-6)
    with pytest.raises(ValueError):
        peak_before(times, values[:3], 2e-6)


def test_code_sweep_decodes_the_bits(tmp_path):
    path = tmp_path / "trim_wave.txt"
    counting_wave(path, list(range(-32, 32)), lambda code: 1.2 + 0.003 * code, high=VDD)
    sweep = code_sweep(path, VDDL, VDD)
    assert sorted(sweep) == list(range(-32, 32))
    assert sweep[-32] == pytest.approx(1.2 - 0.096)
    assert sweep[31] == pytest.approx(1.2 + 0.093)


def test_code_sweep_missing_code_fails(tmp_path):
    path = tmp_path / "trim_wave.txt"
    counting_wave(path, list(range(-32, 31)), lambda code: 1.2, high=VDD)
    with pytest.raises(ValueError):
        code_sweep(path, VDDL, VDD)


def test_late_release_fails(tmp_path):
    # released 1 us before the first code is sampled, so code -32 may read as 00H
    path = tmp_path / "trim_wave.txt"
    counting_wave(path, list(range(-32, 32)), lambda code: 1.2, reset=lambda time: time >= 38e-6, high=VDD)
    with pytest.raises(ValueError, match="code time"):
        code_sweep(path, VDDL, VDD)


def test_reset_during_the_sweep_fails(tmp_path):
    path = tmp_path / "trim_wave.txt"
    counting_wave(path, list(range(-32, 32)), lambda code: 1.2, reset=lambda time: 10e-6 <= time < 100e-6, high=VDD)
    with pytest.raises(ValueError, match="low at the end"):
        code_sweep(path, VDDL, VDD)


def test_codes_at_a_few_instants(tmp_path):
    path = tmp_path / "codes_wave.txt"
    counting_wave(path, [0, 16, -16], lambda code: 1.2 + 0.003 * code)
    found = codes_at(read_codes(path), VDDL, [39.5e-6, 44.5e-6, 49.0e-6])
    assert found == pytest.approx({0: 1.2, 16: 1.248, -16: 1.152})
