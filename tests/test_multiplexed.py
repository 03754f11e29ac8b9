import numpy as np
import pytest

from stoke.multiplexed import compare, named_channels, report

SUPPLY = 1.8
LEVELS = ["0.95", "-0.95", "0"]


def bits_of(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def write_run(folder, table, words, widths, log):
    """A deck's wrdata table (time before each column) of sample, valid and word bits, and its log."""
    folder.mkdir(parents=True, exist_ok=True)
    time = np.linspace(0, 4.5e-6, 4501)
    sample = np.where((time % 1e-6 > 0.4375e-6) & (time % 1e-6 < 1e-6), 0.0, SUPPLY)
    valid = np.zeros_like(time)
    columns = np.zeros((len(time), sum(widths)))
    for index, values in enumerate(words):
        start = 2.0625e-6 + index * 1e-6
        valid[(time >= start) & (time < start + 62.5e-9)] = SUPPLY
        columns[time >= start] = np.array([bit for value, width in zip(values, widths) for bit in bits_of(value, width)])
    signals = [sample, valid] + [columns[:, index] * SUPPLY for index in range(sum(widths))]
    np.savetxt(folder / table, np.column_stack([value for signal in signals for value in (time, signal)]))
    (folder / "run.log").write_text("first_sample = 1.4e-06\nlast_sample = 4.4e-06\ncharge_vdda = -5.4e-11\n"
                                    "charge_vref = -3e-11\ncharge_vcm = -1e-12\n" + log)
    return folder / "run.log"


def write_both(folder, codes, channels, core, names="0 1 2"):
    mux = write_run(folder / "mux", "mux_codes.txt", list(zip(codes, channels)), (10, 5),
                    f"pattern mux {' '.join(LEVELS)}\nchannels {names}\n")
    core_log = write_run(folder / "core", "conversion_codes.txt", [(code,) for code in core], (10,),
                         f"pattern dc {' '.join(LEVELS)}\n")
    return mux, core_log


@pytest.fixture
def signoff_env(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    monkeypatch.setenv("SIGNOFF_VCM", "0.9")


@pytest.mark.parametrize("codes, worst", [([990, 36, 510], 2), ([988, 36, 513], 3)])
def test_codes_against_the_core_either_way(tmp_path, signoff_env, capsys, codes, worst):
    report(*write_both(tmp_path, codes, [0, 1, 2], [988, 36, 510]), SUPPLY)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["error_lsb"]) == worst
    assert [figures[f"code_{index}"] for index in range(3)] == [str(code) for code in codes]
    assert figures["channel_1"] == "1" and figures["core_code_2"] == "510"
    # 1.8 V x 54 pC + 1 V x 30 pC + 0.9 V x 1 pC over 3 us
    assert float(figures["vdda_uw"]) == pytest.approx(32.4)
    assert float(figures["analog_uw"]) == pytest.approx(42.7)
    assert float(figures["core_analog_uw"]) == pytest.approx(42.7)


def test_a_word_labelled_with_the_wrong_channel_fails(tmp_path, signoff_env):
    logs = write_both(tmp_path, [988, 35, 512], [0, 2, 2], [988, 35, 512])
    with pytest.raises(ValueError, match="labelled channel 2, but channel 1"):
        report(*logs, SUPPLY)


def test_a_missing_word_or_table_fails(tmp_path, signoff_env):
    logs = write_both(tmp_path, [988, 35], [0, 1], [988, 35, 512])
    with pytest.raises(ValueError, match="3 words expected from the multiplexed converter"):
        report(*logs, SUPPLY)
    (tmp_path / "mux" / "mux_codes.txt").unlink()
    with pytest.raises(ValueError, match="no such file"):
        report(*logs, SUPPLY)


def test_a_core_run_of_other_levels_fails():
    with pytest.raises(ValueError, match="not the channels' levels"):
        compare(["0.95", "-0.95"], [0, 1], [988, 35], [0, 1], ["0.95", "0.5"], [988, 35])
    assert compare(["0.95", "-0.95"], [0, 1], [988, 35], [0, 1], ["0.95", "-0.95"], [987, 35]) == 1


def test_a_garbled_channel_list_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("channels 0 one 2\n")
    with pytest.raises(ValueError, match="garbled"):
        named_channels(log)
    log.write_text("pattern mux 0.95\n")
    with pytest.raises(ValueError, match="did not name its channels"):
        named_channels(log)
