"""Block simulations behind the model, run at the corner and mismatch draw that signoff sets."""

import json
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from stoke import comparator, conversion, model, switch
from stoke.post import run, setting
from stoke.settling import load

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
ARRAY_FREQUENCIES = (1e6, 5e7)
LOW_OVERDRIVE = 50e-6
REGENERATION_OVERDRIVE = 1.5e-3
BLOCK_RUNS = 3

# full-scale sine near Nyquist: 2039 is prime, so every code phase is visited once
SINE_POINTS = 4096
SINE_CYCLES = 2039
SINE_AMPLITUDE = 1.0


def subcircuits(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def assemble(deck, header, netlist, root=ROOT):
    """A deck with signoff's header and netlist in place of its own copies of the cells.

    An included file whose subcircuits the netlist already holds is dropped, as signoff drops it.
    Other included files (the levels above the cells, the logic's interface) are inlined, with
    $ROOT pointing at the project.
    """
    deck = Path(deck)
    cells = subcircuits(netlist)
    lines = deck.read_text().splitlines()
    if not lines:
        raise ValueError(f"{deck}: empty deck")
    header_text = Path(header).read_text().rstrip("\n")
    out = [lines[0], header_text, f".include {netlist}"]
    for line in lines[1:]:
        found = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if found and (deck.parent / found.group(1)).exists():
            path = (deck.parent / found.group(1)).resolve()
            names = subcircuits(path)
            if names and names <= cells:
                continue
            out.append(path.read_text().replace("$ROOT", str(root)))
        else:
            out.append(line.replace("$ROOT", str(root)))

    # The last .param wins, so the corner's own go after the deck's defaults
    settings = [line for line in header_text.splitlines() if re.match(r"\s*\.param\s", line, re.I)]
    end = next((index for index in range(len(out) - 1, 0, -1) if re.match(r"\s*\.end\s*$", out[index], re.I)), len(out))
    out[end:end] = settings
    return "\n".join(out) + "\n"


def simulate(deck, folder, extra=None):
    """Run one deck in a folder of its own; a failed run raises with the log's name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in (extra or {}).items():
        (folder / name).write_text(text)
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise ValueError(f"{error.args[0]} is not set") from None
    (folder / "run.sp").write_text(assemble(deck, header, netlist))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    failed = re.search(r"(?im)^\s*(error\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*)$", text)
    if done.returncode != 0 or failed:
        reason = failed.group(1).strip() if failed else f"exit status {done.returncode}"
        raise ValueError(f"{folder / 'run.log'}: {reason}")
    return folder / "run.log"


def array_units(netlist, subcircuit="cdac"):
    """Unit capacitors of each bottom-plate node of the array: {node: count}."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    body = re.search(rf"^\.subckt\s+{subcircuit}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise ValueError(f"{netlist}: no subcircuit {subcircuit}")
    counts = {}
    for line in body.group(1).splitlines():
        fields = line.split()
        if len(fields) > 3 and fields[0][0] in "xX" and "cap_mim" in fields[3] and fields[1] == "top":
            counts[fields[2]] = counts.get(fields[2], 0) + 1
    if not counts:
        raise ValueError(f"{netlist}: no unit capacitors on the top plate of {subcircuit}")
    return counts


def bit_units(netlist):
    """Units of each bit, bit 0 first: those on its driver and its range units (bits 9 and 8)."""
    units = array_units(netlist)
    main = np.array([units.get(f"bottom{bit}", 0) for bit in range(model.BITS)])
    extra = np.zeros(model.BITS, int)
    extra[9], extra[8] = units.get("rngh", 0), units.get("rngl", 0)
    empty = [bit for bit in range(model.BITS) if main[bit] + extra[bit] == 0]
    if empty:
        raise ValueError(f"{netlist}: no unit capacitors on bits {', '.join(map(str, empty))}")
    return main, extra


def read_array(log):
    """{(array, bit, frequency): complex top-plate response} and the two top-plate impedances."""
    responses, impedance = {}, None
    for line in conversion.log_text(log).splitlines():
        fields = line.split()
        if line.startswith("bit ") or line.startswith("impedance "):
            try:
                values = [float(value) for value in fields[-5:]]
            except ValueError:
                raise ValueError(f"{log}: garbled line {line!r}") from None
            if len(fields) != (7 if fields[0] == "bit" else 6):
                raise ValueError(f"{log}: garbled line {line!r}")
            frequency, real_p, imag_p, real_n, imag_n = values
            if fields[0] == "impedance":
                impedance = (complex(real_p, imag_p), complex(real_n, imag_n), frequency)
                continue
            found = re.fullmatch(r"vdac([pn])(\d)", fields[1])
            if not found:
                raise ValueError(f"{log}: unknown source in {line!r}")
            array, bit = found.group(1), int(found.group(2))
            responses[(array, bit, frequency)] = complex(real_p, imag_p) if array == "p" else complex(real_n, imag_n)
    missing = [(a, b, f) for a in "pn" for b in range(model.BITS) for f in ARRAY_FREQUENCIES if (a, b, f) not in responses]
    if missing or impedance is None:
        raise ValueError(f"{log}: {len(missing)} bit responses or the impedance missing")
    return responses, impedance


def arrays(log, netlist):
    """Both arrays from the small-signal array deck: capacitances from the responses to vref and
    the top-plate impedance, range units by their share of unit count, driver time constants from
    the phase at the higher frequency."""
    responses, (impedance_p, impedance_n, frequency) = read_array(log)
    main, extra = bit_units(netlist)
    found = {}
    for array, impedance, sampling in (("p", impedance_p, model.SAMPLING_P), ("n", impedance_n, model.SAMPLING_N)):
        total = (1 / impedance).imag / (2 * np.pi * frequency)
        if total <= 0:
            raise ValueError(f"{log}: the {array.upper()} top plate shows no capacitance")
        low = np.array([responses[(array, bit, ARRAY_FREQUENCIES[0])] for bit in range(model.BITS)])
        high = np.array([responses[(array, bit, ARRAY_FREQUENCIES[1])] for bit in range(model.BITS)])
        if np.any(low.real <= 0):
            raise ValueError(f"{log}: a bit of the {array.upper()} array moves its top plate the wrong way")
        bits = low.real * total
        range_units = bits * extra / (main + extra)
        lag = np.maximum(-np.angle(high), 0.0)
        found[array] = model.Array(bits=bits, range_units=range_units, parasitic=total - bits.sum(),
                                   time_constants=np.maximum(np.tan(lag) / (2 * np.pi * ARRAY_FREQUENCIES[1]), 1e-12),
                                   sampling=sampling)
    return found["p"], found["n"]


def read_delays(log):
    """[(overdrive, decision time)] that the delay deck echoes."""
    found = []
    for line in conversion.log_text(log).splitlines():
        if not line.startswith("delay overdrive"):
            continue
        fields = line.split()
        try:
            overdrive = float(fields[2].replace("u", "e-6").replace("m", "e-3"))
            start, parted = float(fields[3]), float(fields[4])
        except (ValueError, IndexError):
            raise ValueError(f"{log}: garbled line {line!r}") from None
        if parted <= start:
            raise ValueError(f"{log}: no decision at {overdrive * 1e3:g} mV overdrive")
        found.append((overdrive, parted - start))
    if len(found) < 4:
        raise ValueError(f"{log}: {len(found)} decision times, too few for a fit")
    return found


def regeneration(delays, largest=REGENERATION_OVERDRIVE):
    """(intercept, tau) of t = intercept - tau ln|v| fitted to the decision times at overdrives up to
    `largest`. Above that the preamp's integration shortens the delay faster than regeneration
    does, and a fit across it would put tau low where metastability is decided."""
    kept = [(v, t) for v, t in delays if abs(v) <= largest]
    overdrive = np.array([abs(v) for v, _ in kept])
    time = np.array([t for _, t in kept])
    if len(set(np.round(np.log10(overdrive), 3))) < 2:
        raise ValueError("decision times at one overdrive only")
    slope, intercept = np.polyfit(np.log(overdrive), time, 1)
    if slope >= 0:
        raise ValueError("decision time does not grow as the overdrive falls")
    return intercept, -slope


def hold_gain(log, positive, negative):
    """Input gain of the whole front end from the range deck's two samples, over the gain that the
    capacitors alone give (1 less the range units' share), less one. What is left is the charge
    that the switches leave on the top plates as they open, which moves with the input."""
    kind, step = conversion.pattern(log)
    if kind != "range":
        raise ValueError(f"{log}: the bench names a {kind} pattern, not a range")
    held = conversion.logged_values(log, ["held_plus", "held_minus"])
    measured = (held["held_plus"] - held["held_minus"]) / (2 * float(step))
    capacitors = 1 - 0.5 * sum(array.range_units.sum() / array.total for array in (positive, negative))
    if not 0.5 < measured / capacitors < 1.5:
        raise ValueError(f"{log}: input gain {measured:.4f} is far from the capacitors' {capacitors:.4f}")
    return measured / capacitors - 1


def trip_and_delay(folder):
    """The offset bench's trip point, then the decision times around it."""
    offset_log = simulate(BENCHES / "offset.sp", folder / "offset")
    offset = comparator.trip_point(comparator.read_trials(offset_log))
    delay_log = simulate(BENCHES / "model_delay.sp", folder / "delay", {"model_trip.spice": f".param trip={offset:.9g}\n"})
    return offset, delay_log


def parameters(folder, netlist, vref, temperature, supply, vcm):
    """Simulate every block into folder and build the converter's model."""
    folder = Path(folder)

    # The block runs are independent but for the delay deck, which needs the trip point, so they run
    # side by side, one ngspice thread each, which halves the time of a model run.
    with ThreadPoolExecutor(max_workers=BLOCK_RUNS) as pool:
        array_run = pool.submit(simulate, BENCHES / "model_array.sp", folder / "array")
        switch_run = pool.submit(simulate, BENCHES / "model_switch.sp", folder / "switch")
        range_run = pool.submit(simulate, BENCHES / "range.sp", folder / "range")
        comparator_run = pool.submit(trip_and_delay, folder)
        noise_run = pool.submit(simulate, BENCHES / "noise.sp", folder / "noise")
        array_log, switch_log, range_log = array_run.result(), switch_run.result(), range_run.result()
        (offset, delay_log), noise_log = comparator_run.result(), noise_run.result()

    positive, negative = arrays(array_log, netlist)
    table = load(switch_log.parent / "switch.txt", switch.COLUMNS)
    sampling_switch = model.Switch(switch.LEVELS, switch.resistance(table), switch.load_capacitance(table),
                                   hold_gain=hold_gain(range_log, positive, negative), common_mode=vcm)
    intercept, tau = regeneration(read_delays(delay_log))
    noise = comparator.noise_estimate(noise_log.parent, supply)["total"]

    return model.Converter(p=positive, n=negative, switch=sampling_switch,
                           comparator=model.Comparator(offset=offset, noise=noise, intercept=intercept, tau=tau),
                           vref=vref, temperature=temperature + 273.15)


def mux_resistance(folder):
    """Resistance of the multiplexer switch at the sampling switch's levels, from the ramp bench."""
    log = simulate(BENCHES / "model_mux.sp", folder)
    return read_mux(log.parent / "mux.txt")


def read_mux(path):
    return switch.resistance(load(path, switch.COLUMNS))


def describe(converter):
    """The parameters a run used, as printable figures."""
    p, n, comparator_ = converter.p, converter.n, converter.comparator
    return {
        "offset_mv": comparator_.offset * 1e3,
        "comparator_noise_mv": comparator_.noise * 1e3,
        "regeneration_ps": comparator_.tau * 1e12,
        "decision_50uv_ns": comparator_.decision_time(LOW_OVERDRIVE) * 1e9,
        "top_p_pf": p.total * 1e12,
        "top_n_pf": n.total * 1e12,
        "parasitic_p_ff": p.parasitic * 1e15,
        "parasitic_n_ff": n.parasitic * 1e15,
        "msb_p_ff": p.bits[-1] * 1e15,
        "msb_n_ff": n.bits[-1] * 1e15,
        "driver_tau_ps": max(p.time_constants.max(), n.time_constants.max()) * 1e12,
        "switch_ron_max_ohm": converter.switch.resistance.max(),
        "switch_load_pf": converter.switch.load * 1e12,
        "hold_gain_ppm": converter.switch.hold_gain * 1e6,
    }


def save(converter, path):
    """Record the parameters beside the run, for the long records made outside CI."""
    record = {
        "p": {key: np.asarray(value).tolist() for key, value in vars(converter.p).items()},
        "n": {key: np.asarray(value).tolist() for key, value in vars(converter.n).items()},
        "switch": {key: np.asarray(value).tolist() for key, value in vars(converter.switch).items()},
        "comparator": vars(converter.comparator),
        "vref": converter.vref,
        "temperature": converter.temperature,
    }
    Path(path).write_text(json.dumps(record, indent=1))


def restore(path):
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: cannot read the model's parameters ({error})") from None
    return model.Converter(p=model.Array(**record["p"]), n=model.Array(**record["n"]),
                           switch=model.Switch(**record["switch"]), comparator=model.Comparator(**record["comparator"]),
                           vref=record["vref"], temperature=record["temperature"])


def netlist_path():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise ValueError("SIGNOFF_NETLIST is not set")
    return Path(netlist)


def bench_sndr(folder, supply):
    """The model bench: a full-scale sine near Nyquist, with noise seeded by the mismatch draw."""
    seed = int(setting("SIGNOFF_SEED"))
    # the multiplexer's ramp is the longest block run, so it starts first, beside the others
    with ThreadPoolExecutor(max_workers=1) as pool:
        mux_run = pool.submit(mux_resistance, folder / "mux")
        converter = parameters(folder, netlist_path(), setting("SIGNOFF_VREF"), setting("SIGNOFF_TEMP"), supply,
                               setting("SIGNOFF_VCM"))
        mux = mux_run.result()
    save(converter, folder / "parameters.json")
    codes = model.sine_record(converter, SINE_AMPLITUDE, SINE_CYCLES, SINE_POINTS, setting("SIGNOFF_VCM"), seed=seed)
    figures = model.spectrum(codes, SINE_CYCLES)

    # the same record and noise through the multiplexer
    multiplexed = model.through_mux(converter, mux)
    codes = model.sine_record(multiplexed, SINE_AMPLITUDE, SINE_CYCLES, SINE_POINTS, setting("SIGNOFF_VCM"),
                              seed=seed)
    figures_mux = model.spectrum(codes, SINE_CYCLES)

    for name, value in describe(converter).items():
        print(f"{name} = {value:.6g}")
    print(f"mux_ron_max_ohm = {mux.max():.6g}")
    print(f"mux_ron_change_ohm = {np.ptp(mux):.6g}")
    print(f"late_decisions = {converter.notes['late_decisions']}")
    print(f"late_decisions_mux = {multiplexed.notes['late_decisions']}")
    print(f"input_khz = {SINE_CYCLES / SINE_POINTS * model.SAMPLE_RATE / 1e3:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for name in ("sndr", "snr", "sfdr"):
        print(f"{name}_mux_db = {figures_mux[name + '_db']:.4f}")


def bench_dc(folder, supply):
    """The DC bench: the whole converter on transistors for five inputs, then the model with its
    noise off for the same inputs at the same corner."""
    log = simulate(BENCHES / "adc_dc.sp", folder / "adc")
    kind, *levels = conversion.pattern(log)
    if kind != "dc":
        raise ValueError(f"the bench names a {kind} pattern, not dc")
    inputs = np.array([float(level) for level in levels])
    _, codes = conversion.read_codes(log.parent, supply)
    if len(codes) != len(inputs):
        raise ValueError(f"{len(inputs)} conversions expected after the warm-up, found {len(codes)}")
    _, residual = conversion.fit_line(inputs, codes)

    vcm = setting("SIGNOFF_VCM")
    converter = parameters(folder / "model", netlist_path(), setting("SIGNOFF_VREF"), setting("SIGNOFF_TEMP"), supply,
                           vcm)
    predicted = converter.convert(vcm + inputs / 2, vcm - inputs / 2)
    for index, (code, guess) in enumerate(zip(codes, predicted)):
        print(f"code_{index} = {code}")
        print(f"model_code_{index} = {guess}")
    print(f"error_lsb = {np.max(np.abs(residual)):.4f}")
    for name, value in describe(converter).items():
        print(f"{name} = {value:.6g}")
    print(f"model_error_lsb = {np.max(np.abs(predicted - codes)):.4f}")


if __name__ == "__main__":
    run("stoke.blocks", {"sndr": bench_sndr, "dc": bench_dc})
