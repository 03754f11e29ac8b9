import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from stoke import array

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BINARY = [float(1 << bit) for bit in range(array.BITS)]
STEP = 0.5e-9
HOLD = 100e-9


def changed(bit, amount, weights=BINARY):
    weights = list(weights)
    weights[bit] += amount
    return weights


# DNL and INL from weights

def test_binary_weights_are_ideal():
    dnl, inl = array.linearity(BINARY)
    assert np.max(np.abs(dnl)) < 1e-12
    assert np.max(np.abs(inl)) < 1e-12


def test_gain_is_removed():
    dnl, inl = array.linearity([0.37 * weight for weight in BINARY])
    assert np.max(np.abs(dnl)) < 1e-10
    assert np.max(np.abs(inl)) < 1e-10


def test_heavy_bit_widens_the_code_below_it():
    dnl, inl = array.linearity(changed(5, 0.5))
    lsb = 1 + 0.5 / 1022
    assert dnl[31] == pytest.approx(1.5 / lsb - 1, abs=1e-9)
    assert dnl[95] == pytest.approx(1.5 / lsb - 1, abs=1e-9)
    assert dnl[63] == pytest.approx(0.5 / lsb - 1, abs=1e-9)
    assert dnl[30] == pytest.approx(1 / lsb - 1, abs=1e-9)
    assert inl[32] == pytest.approx(0.5, abs=0.02)
    assert array.worst(dnl) == (pytest.approx(1 - 0.5 / lsb, abs=1e-9), 63)


def test_light_msb_leaves_a_missing_code():
    dnl, _ = array.linearity(changed(9, -1.5))
    lsb = (1023 - 1.5 - 1) / 1022
    assert dnl[511] == pytest.approx(-1, abs=1e-12)
    assert dnl[510] == pytest.approx(0.5 / lsb - 1, abs=1e-9)
    assert dnl[512] == pytest.approx(1 / lsb - 1, abs=1e-9)
    assert array.worst(dnl) == (pytest.approx(1.0), 511)


def test_swapped_pair_of_weights():
    weights = list(BINARY)
    weights[3], weights[4] = weights[4], weights[3]
    dnl, _ = array.linearity(weights)
    assert np.all(dnl[8:16] == pytest.approx(-1))
    assert dnl[23] == pytest.approx(8)
    assert array.worst(dnl) == (pytest.approx(8), 23)


@pytest.mark.parametrize("values, expected", [([0.1, -0.8, 0.6], (0.8, 1)), ([0.1, 0.6, -0.8], (0.8, 2)),
                                               ([0.8, -0.6], (0.8, 0)), ([-0.6, 0.8], (0.8, 1))])
def test_worst_picks_the_largest_magnitude(values, expected):
    assert array.worst(np.array(values)) == pytest.approx(expected)


@pytest.mark.parametrize("weights", [BINARY[:9], changed(4, -20), changed(2, np.nan)])
def test_bad_weights_fail(weights):
    with pytest.raises(ValueError):
        array.linearity(weights)


# weights from the bench's table

ORDER = [("n", 9), ("p", 9)] + [("p", bit) for bit in range(8, -1, -1)] + [("n", bit) for bit in range(8, -1, -1)]


def bench_table(weights, order=ORDER, tau=3e-9, drift=2e-6):
    """Top plates as the bench gives them: sampling, a lift of both arrays, then each bit stepped alone.

    Each top plate settles with `tau` and drifts slowly by `drift` volts per microsecond.
    """
    states = [(array.BASE["p"], array.BASE["n"], 1), (array.BASE["p"], array.BASE["n"], 0),
              (array.BASE["p"] | 0x1FF, array.BASE["n"] | 0x200, 0), (array.BASE["p"], array.BASE["n"], 0)]
    for name, bit in order:
        moved = {name: (array.BASE[name] ^ (1 << bit))}
        states.append((moved.get("p", array.BASE["p"]), moved.get("n", array.BASE["n"]), 0))
        states.append((array.BASE["p"], array.BASE["n"], 0))
    per_state = int(round(HOLD / STEP))
    time = np.arange(per_state * len(states)) * STEP
    columns = {"time": time, "code_p": np.zeros_like(time), "code_n": np.zeros_like(time),
               "sampling": np.zeros_like(time), "topp": np.zeros_like(time), "topn": np.zeros_like(time)}
    target = {"p": 0.9, "n": 0.9}
    level = dict(target)
    for index, (code_p, code_n, sampling) in enumerate(states):
        span = slice(index * per_state, (index + 1) * per_state)
        columns["code_p"][span], columns["code_n"][span], columns["sampling"][span] = code_p, code_n, sampling
        since = time[span] - time[span][0]
        for name, code in (("p", code_p), ("n", code_n)):
            target[name] = 0.9 + sum(weights[(name, bit)] * ((code >> bit & 1) - (array.BASE[name] >> bit & 1))
                                     for bit in range(array.BITS))
            columns["top" + name][span] = target[name] + (level[name] - target[name]) * np.exp(-since / tau)
            level[name] = columns["top" + name][span][-1]
    for name in "pn":
        columns["top" + name] += drift * time / 1e-6
    return columns


def known_weights(scale=1.9e-3):
    rng = np.random.default_rng(3)
    return {(name, bit): scale / 2 * (1 << bit) * (1 + 0.01 * rng.standard_normal())
            for name in "pn" for bit in range(array.BITS)}


def test_weights_recovered_with_drift():
    weights = known_weights()
    found = array.weights(bench_table(weights))
    assert set(found) == set(weights)
    for key, value in weights.items():
        assert found[key] == pytest.approx(value, abs=1e-9), key


def test_step_order_does_not_matter():
    weights = known_weights()
    found = array.weights(bench_table(weights, order=list(reversed(ORDER))))
    for key, value in weights.items():
        assert found[key] == pytest.approx(value, abs=1e-9), key


def test_top_plates_swapped_fail():
    table = bench_table(known_weights())
    table["topp"], table["topn"] = table["topn"], table["topp"]
    with pytest.raises(ValueError, match="wrong way"):
        array.weights(table)


def test_missing_step_fails():
    with pytest.raises(ValueError, match="no step for bits P3"):
        array.weights(bench_table(known_weights(), order=[key for key in ORDER if key != ("p", 3)]))


def test_two_bits_at_once_fail():
    table = bench_table(known_weights())
    last = np.flatnonzero(table["code_p"] == array.BASE["p"] ^ 1)
    table["code_p"][last] += 2
    with pytest.raises(ValueError, match="no step"):
        array.weights(table)


# the post script end to end

def write_table(path, table):
    names = list(array.COLUMNS)
    rows = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")


def post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, "-m", "stoke.array"], cwd=ROOT, env=env, capture_output=True, text=True)


def test_report_of_binary_arrays(tmp_path):
    weights = {(name, bit): 0.95e-3 * (1 << bit) for name in "pn" for bit in range(array.BITS)}
    write_table(tmp_path / "array.txt", bench_table(weights))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["weight_p9_mv"]) == pytest.approx(486.4, abs=1e-5)
    assert float(figures["weight_n0_mv"]) == pytest.approx(0.95, abs=1e-5)
    assert float(figures["lsb_mv"]) == pytest.approx(1.9, abs=1e-5)
    assert figures["dnl_lsb"] == "0.0000"
    assert figures["inl_lsb"] == "0.0000"


def test_report_fails_without_table(tmp_path):
    result = post(tmp_path)
    assert result.returncode != 0
    assert "array.txt" in result.stderr


def test_report_fails_on_garbled_table(tmp_path):
    (tmp_path / "array.txt").write_text((CASES / "array_garbled.txt").read_text())
    result = post(tmp_path)
    assert result.returncode != 0
    assert "garbled" in result.stderr
