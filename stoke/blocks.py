"""Block simulations behind the model, run at the corner and mismatch draw that signoff sets."""

import json
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from stoke import comparator, conversion, frontend, model, switch
from stoke.post import run, setting
from stoke.settling import load
from stoke.waveform import crossings, read_table

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
ARRAY_FREQUENCIES = (1e6, 5e7)
LOW_OVERDRIVE = 50e-6
REGENERATION_OVERDRIVE = 1.5e-3
BLOCK_RUNS = 4

# Hold deck: the held difference is read 100 ns after each sampling instant. After the range
# switches open, their units settle to their drivers for about 40 ns at ss_cold, and 25 ns after
# the instant the difference still lay 0.6 mV short of where the last decisions find it.
HOLD_DELAY = 100e-9

# Switching deck: one conversion of a set code near each end; the controls switch a little after
# their clock edge, as the logic's registers would
SWITCHING_TARGETS = (-0.9, 0.9)
SWITCHING_CONVERSION = 16 * model.CLOCK_PERIOD
SWITCHING_RUNS = 4
SWITCHING_STEP = 1e-3
CONTROL_DELAY = 0.3e-9
CONTROL_EDGE = 0.1e-9
READ_BEFORE = 1e-9
DECISION_READ = 25e-9
GUARD_LENGTH = 5e-9
GUARD_LAST = 8e-9
GUARD_STEP = 200e-12

# Gap bench: the model's transitions nearest these levels, and the transistors' codes at these
# offsets (LSB) around each; GAP_OUTSIDE is printed when the code changes beyond every offset
GAP_TARGETS = (-0.9, 0.45)
GAP_OFFSETS = (-0.15, -0.05, 0.05, 0.15)
GAP_OUTSIDE = 0.25
GAP_CODE_SPAN = 4

# DC bench: five inputs over 90% of full scale
DC_LEVELS = (-0.9, -0.45, 0.0, 0.45, 0.9)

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


def read_delays(log, kind="delay"):
    """[(overdrive, decision time)] that the delay deck echoes on its lines of `kind`."""
    found = []
    for line in conversion.log_text(log).splitlines():
        if not line.startswith(f"{kind} overdrive"):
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


def capacitor_difference(positive, negative, levels, vref, vcm):
    """Top-plate difference in the sampling state that the capacitors alone give for held inputs
    at differential `levels`."""
    levels = np.asarray(levels, float)
    top_p = positive.top(positive.sampled_charge(vcm + levels / 2, vref), positive.sampling, vref)
    top_n = negative.top(negative.sampled_charge(vcm - levels / 2, vref), negative.sampling, vref)
    return top_p - top_n


def read_hold(folder, supply):
    """(levels, held top-plate differences) of the hold deck, one a sampling instant."""
    kind, *levels = conversion.pattern(folder / "run.log")
    if kind != "hold":
        raise ValueError(f"{folder / 'run.log'}: the bench names a {kind} pattern, not a hold")
    try:
        levels = np.array([float(level) for level in levels])
    except ValueError:
        raise ValueError(f"{folder / 'run.log'}: garbled hold levels {levels}") from None
    time, (sample, positive, negative) = read_table(folder / "hold.txt", 3)
    _, held = frontend.held_values(time, sample, positive, negative, supply, HOLD_DELAY)
    if len(levels) < 3 or np.any(np.diff(levels) <= 0):
        raise ValueError(f"{folder / 'run.log'}: the hold levels must rise, three at least")
    if len(held) != len(levels):
        raise ValueError(f"{folder / 'hold.txt'}: {len(levels)} samples expected, found {len(held)}")
    return levels, held


def hold_error(levels, held, positive, negative, vref, vcm):
    """How far the front end holds each differential level from the input, referred to the input:
    the held top-plate difference less the capacitors' own, over the capacitors' gain. What is left
    is the charge that the switches leave on the top plates as they open."""
    ideal = capacitor_difference(positive, negative, levels, vref, vcm)
    gain = np.ptp(capacitor_difference(positive, negative, [-1.0, 1.0], vref, vcm)) / 2
    measured = np.polyfit(levels, held, 1)[0]
    if not 0.5 < measured / gain < 1.5:
        raise ValueError(f"input gain {measured:.4f} is far from the capacitors' {gain:.4f}")
    return (np.asarray(held) - ideal) / gain


def trip_point(folder):
    """The offset bench's trip point."""
    return comparator.trip_point(comparator.read_trials(simulate(BENCHES / "offset.sp", folder / "offset")))


def decision_times(folder, offset_run):
    """Decision times around the offset bench's trip point, once it is known."""
    trip = offset_run.result()
    return simulate(BENCHES / "model_delay.sp", folder / "delay", {"model_trip.spice": f".param trip={trip:.9g}\n"})


def delay_curve(delays):
    """Decision time against signed overdrive, interpolated in ln|v| on each side of the trip point
    and carried on in a straight line beyond the overdrives simulated."""
    sides = {}
    for sign in (1, -1):
        kept = sorted((np.log(abs(v)), t) for v, t in delays if np.sign(v) == sign)
        if len(kept) < 2:
            raise ValueError(f"decision times at two {'positive' if sign > 0 else 'negative'} overdrives at least are needed")
        sides[sign] = np.array(kept).T

    def time(overdrive):
        logs, times = sides[1 if overdrive > 0 else -1]
        x = np.log(abs(overdrive))
        if x < logs[0]:
            return times[0] + (x - logs[0]) * (times[1] - times[0]) / (logs[1] - logs[0])
        if x > logs[-1]:
            return times[-1] + (x - logs[-1]) * (times[-1] - times[-2]) / (logs[-1] - logs[-2])
        return np.interp(x, logs, times)

    return time


def set_code(converter, target, vcm):
    """A code near `target` whose bits 1 and 0 differ, and the middle of its window of inputs. Its
    D1 and D0 decisions then see residues about half an LSB either side of the switching point."""
    near = model.code_at(converter, target, vcm)
    code = near + 1 if near & 3 == 0 else near - 1 if near & 3 == 3 else near
    level = target
    if code > near:
        level = model.reaches(converter, code, target, model.bracket(converter, target, code, +1, vcm), vcm) + 1e-7
    elif code < near:
        level = model.reaches(converter, near, model.bracket(converter, target, near, -1, vcm), target, vcm) - 1e-7
    low, high = model.code_window(converter, code, level, vcm)
    return code, (low + high) / 2


def pwl(events, start):
    """A PWL source text from its level at time zero and (time, level) steps, 0 or 1 of vdd."""
    value = {0: "0", 1: "{vdd}"}
    points = [f"0 {value[start]}"]
    level = start
    for time, new in events:
        if new != level:
            points.append(f"{time * 1e9:.4f}n {value[level]} {(time + CONTROL_EDGE) * 1e9:.4f}n {value[new]}")
            level = new
    return "pwl(" + " ".join(points) + ")"


def switching_sources(codes, levels):
    """Array controls, inputs and step guard of the switching deck for one conversion of each set
    code at its level, one after the other from time zero."""
    lines = [f"* set codes {', '.join(map(str, codes))} at {', '.join(f'{level:+.6f} V' for level in levels)}"]
    for side, sampling in (("p", model.SAMPLING_P), ("n", model.SAMPLING_N)):
        for bit in reversed(range(model.BITS)):
            events = []
            for index, code in enumerate(codes):
                start = index * SWITCHING_CONVERSION + CONTROL_DELAY
                decided = (code >> bit) & 1
                if bit < model.BITS - 1:
                    events.append((start + (15 - bit) * model.CLOCK_PERIOD, 1 if side == "p" else 0))
                if bit > 0:
                    events.append((start + (16 - bit) * model.CLOCK_PERIOD, 1 - decided if side == "p" else decided))
                events.append((start + 16 * model.CLOCK_PERIOD, int(sampling[bit])))
            lines.append(f"vdac{side}{bit} dac{side}{bit}_src 0 {pwl(events, int(sampling[bit]))}")

    for name, sign in (("vinp srcp", 1), ("vinn srcn", -1)):
        points = [f"0 {{vcm+({sign * levels[0] / 2:.9f})}}"]
        for index in range(1, len(levels)):
            time = index * SWITCHING_CONVERSION + 1e-9
            points.append(f"{time * 1e9:.1f}n {{vcm+({sign * levels[index - 1] / 2:.9f})}} "
                          f"{(time + 1e-9) * 1e9:.1f}n {{vcm+({sign * levels[index] / 2:.9f})}}")
        lines.append(f"{name} 0 pwl({' '.join(points)})")

    # Breakpoints every 200 ps through the first 5 ns of every decision and the first 8 ns of D1 and
    # D0, which may regenerate from a few uV. At 4 ns steps without them decisions flipped, at tt on
    # D1 and D0 and at ff_hot in a mismatch draw on D6, D3 and D2 (12, 3 and 5 mV from the point).
    corners = ["0 0"]
    for index in range(len(codes)):
        for bit in reversed(range(model.BITS)):
            fire = index * SWITCHING_CONVERSION + (15 - bit) * model.CLOCK_PERIOD + model.CLOCK_PERIOD / 2
            time, level = fire - 0.2e-9, 0
            corners.append(f"{time * 1e9:.3f}n 0")
            while time < fire + (GUARD_LAST if bit < 2 else GUARD_LENGTH):
                time += GUARD_STEP
                level = 1 - level
                corners.append(f"{time * 1e9:.3f}n {level}m")
            corners.append(f"{(time + 0.25e-9) * 1e9:.3f}n 0")
    lines.append(f"vguard guard 0 pwl({' '.join(corners)})")
    return "\n".join(lines) + "\n"


def read_switching(folder, supply, conversions):
    """Every decision of the switching deck: (top-plate difference before the comparator clock,
    decision, decision time) for bits 9 to 0 of each conversion."""
    time, (top_p, top_n, clock, out_p, out_n, decided) = read_table(folder / "switching.txt", 6)
    fires = crossings(time, clock, supply / 2, +1)
    if len(fires) != model.BITS * conversions:
        raise ValueError(f"{folder / 'switching.txt'}: {model.BITS * conversions} decisions expected, found {len(fires)}")
    parted = crossings(time, np.abs(out_p - out_n), supply / 2, +1)
    found = []
    for fire in fires:
        after = parted[(parted > fire) & (parted < fire + model.CLOCK_PERIOD / 2)]
        if len(after) == 0:
            raise ValueError(f"{folder / 'switching.txt'}: no decision after the clock at {fire * 1e9:.2f} ns")
        difference = np.interp(fire - READ_BEFORE, time, top_p - top_n)
        decision = np.interp(fire + DECISION_READ, time, decided) > supply / 2
        found.append((difference, bool(decision), after[0] - fire))
    return [found[index * model.BITS:(index + 1) * model.BITS] for index in range(conversions)]


def switching_point(decisions, curve):
    """Top-plate difference at which the comparator's decision changes, from the decisions of one
    conversion. Every decision of 1 must lie above every decision of 0, and the nearest on either side
    (D1 and D0 when the set code is placed well) bracket the point. Their decision times place it:
    each time, less the stand-alone time at its distance from the point, leaves the same shift."""
    ones = [each for each in decisions if each[1]]
    zeros = [each for each in decisions if not each[1]]
    if not ones or not zeros:
        raise ValueError(f"every decision was {int(bool(ones))}, so the switching point lies outside the residues")
    high, high_time = min((difference, delay) for difference, _, delay in ones)
    low, low_time = max((difference, delay) for difference, _, delay in zeros)
    if high <= low:
        raise ValueError(f"the decision on {high * 1e3:+.4f} mV was 1 and on {low * 1e3:+.4f} mV was 0")

    def shift(point):
        return (high_time - curve(high - point)) - (low_time - curve(low - point))

    margin = (high - low) * 1e-9
    return brentq(shift, low + margin, high - margin, xtol=1e-9)


def placed(decisions, step=SWITCHING_STEP):
    """How far to move a set code's input so that its decisions bracket the switching point: zero
    when they already do. When every decision agrees, the residues all lie on one side of the
    point, so the input moves until the nearest residue sits a step past it."""
    residues = [difference for difference, _, _ in decisions]
    decided = [decision for _, decision, _ in decisions]
    if all(decided):
        return -(min(residues) + step)
    if not any(decided):
        return -max(residues) + step
    return 0.0


def switching(folder, preliminary, vcm, supply):
    """Convert one set code near each end of the range on the front end, with the inputs where the
    model (with the stand-alone trip point) puts the middle of its window. In a mismatch draw the
    deck draws its own devices, so a set code can miss its comparator's switching point; such a
    code is converted again with its input moved 1, 4 and 16 mV past its nearest residue, up to
    SWITCHING_RUNS runs in all."""
    setups = [set_code(preliminary, target, vcm) for target in SWITCHING_TARGETS]
    codes, levels = [code for code, _ in setups], [level for _, level in setups]
    for attempt in range(SWITCHING_RUNS):
        name = "switching" if attempt == 0 else f"switching_{attempt + 1}"
        log = simulate(BENCHES / "model_switching.sp", folder / name,
                       {"model_switching.spice": switching_sources(codes, levels)})
        decisions = read_switching(log.parent, supply, len(codes))
        # a point beyond the nearest residue plus a step needs a longer step the next time
        moves = [placed(each, SWITCHING_STEP * 4 ** attempt) for each in decisions]
        if not any(moves):
            return levels, decisions
        levels = [level + move for level, move in zip(levels, moves)]
    raise ValueError(f"{folder}: after {SWITCHING_RUNS} runs of the switching deck every decision of a "
                     "set code still agreed")


def parameters(folder, netlist, vref, temperature, supply, vcm):
    """Simulate every block into folder and build the converter's model."""
    folder = Path(folder)

    # The block runs go side by side, one ngspice thread each. The delay deck needs the trip point,
    # and the switching deck the arrays, hold and trip point, so those two start last.
    with ThreadPoolExecutor(max_workers=BLOCK_RUNS) as pool:
        hold_run = pool.submit(simulate, BENCHES / "model_hold.sp", folder / "hold")
        offset_run = pool.submit(trip_point, folder)
        array_run = pool.submit(simulate, BENCHES / "model_array.sp", folder / "array")
        switch_run = pool.submit(simulate, BENCHES / "model_switch.sp", folder / "switch")
        delay_run = pool.submit(decision_times, folder, offset_run)
        noise_run = pool.submit(simulate, BENCHES / "noise.sp", folder / "noise")

        positive, negative = arrays(array_run.result(), netlist)
        table = load(switch_run.result().parent / "switch.txt", switch.COLUMNS)
        levels, held = read_hold(hold_run.result().parent, supply)
        sampling_switch = model.Switch(switch.LEVELS, switch.resistance(table), switch.load_capacitance(table),
                                       hold_levels=levels,
                                       hold_error=hold_error(levels, held, positive, negative, vref, vcm))
        offset = offset_run.result()
        preliminary = model.Converter(p=positive, n=negative, switch=sampling_switch,
                                      comparator=model.Comparator(offset=offset, noise=0.0, intercept=0.0, tau=1e-15),
                                      vref=vref, temperature=temperature + 273.15)
        switching_run = pool.submit(switching, folder, preliminary, vcm, supply)
        delay_log, noise_log = delay_run.result(), noise_run.result()
        switching_levels, decisions = switching_run.result()

    delays = read_delays(delay_log)
    intercept, tau = regeneration(delays)
    curve = delay_curve(delays + read_delays(delay_log, "curve"))
    points = [switching_point(each, curve) for each in decisions]
    noise = comparator.noise_estimate(noise_log.parent, supply)["total"]

    return model.Converter(p=positive, n=negative, switch=sampling_switch,
                           comparator=model.Comparator(offset=offset, noise=noise, intercept=intercept, tau=tau,
                                                       switching_levels=switching_levels, switching_points=points),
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
        "hold_gain_ppm": hold_gain(converter.switch) * 1e6,
        "hold_curve_uv": hold_curve(converter.switch) * 1e6,
        **{f"switching_{name}_mv": point * 1e3 for name, point in
           zip(("low", "high"), converter.comparator.switching_points or [])},
    }


def hold_gain(held):
    """Gain of the held difference beyond the capacitors' over the whole range, end to end."""
    return (held.hold_error[-1] - held.hold_error[0]) / (held.hold_levels[-1] - held.hold_levels[0])


def hold_curve(held):
    """Largest departure of the hold error from its line through the two ends."""
    line = held.hold_error[0] + hold_gain(held) * (held.hold_levels - held.hold_levels[0])
    return np.max(np.abs(held.hold_error - line))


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


def dc_sources(levels):
    """Input sources and run length of the DC deck: the first level held through the warm-up
    conversion, each later one set 1 ns after the edge that starts its conversion's tracking, and
    the run ending 200 ns after the last conversion."""
    if len(levels) < 1:
        raise ValueError("the DC deck needs one level at least")
    lines = []
    for name, sign in (("vinp srcp", 1), ("vinn srcn", -1)):
        half = [f"{{vcm+({sign * level / 2:.9f})}}" for level in levels]
        points = [f"0 {half[0]}"]
        for index in range(1, len(levels)):
            change = 2100 + 1000 * (index - 1)
            points.append(f"{change}n {half[index - 1]} {change + 1}n {half[index]}")
        lines.append(f"{name} 0 pwl({' '.join(points)})")
    lines.append(f".csparam stop={(len(levels) + 1.2) * 1e-6:.3e}")
    return "\n".join(lines) + "\n"


def supply_offset():
    """vddd's offset from vdda in this run: the deck's default of zero unless a row sets it."""
    return setting("SIGNOFF_VDDD_OFFSET") if "SIGNOFF_VDDD_OFFSET" in os.environ else 0.0


def bench_dc(folder, supply):
    """The DC bench: the whole converter on transistors for five inputs, and beside it the model
    with its noise off for the same inputs at the same corner. model_agreement is judged with vdda
    and vddd equal, so the runs with vddd offset convert on transistors alone."""
    vcm = setting("SIGNOFF_VCM")
    offset = supply_offset()
    with ThreadPoolExecutor(max_workers=1) as pool:
        model_run = None
        if offset == 0:
            model_run = pool.submit(parameters, folder / "model", netlist_path(), setting("SIGNOFF_VREF"),
                                    setting("SIGNOFF_TEMP"), supply, vcm)
        log = simulate(BENCHES / "adc_dc.sp", folder / "adc", {"dc_levels.spice": dc_sources(DC_LEVELS)})
        kind, *_ = conversion.pattern(log)
        if kind != "dc":
            raise ValueError(f"the bench names a {kind} pattern, not dc")
        inputs = np.array(DC_LEVELS)
        _, codes = conversion.read_codes(log.parent, supply)
        if len(codes) != len(inputs):
            raise ValueError(f"{len(inputs)} conversions expected after the warm-up, found {len(codes)}")
        _, residual = conversion.fit_line(inputs, codes)
        converter = model_run.result() if model_run else None

    for index, code in enumerate(codes):
        print(f"code_{index} = {code}")
    print(f"error_lsb = {np.max(np.abs(residual)):.4f}")
    if converter is None:
        print(f"# vddd {offset * 1e3:+.0f} mV from vdda: the model is not built in this run")
        return
    predicted = converter.convert(vcm + inputs / 2, vcm - inputs / 2)
    for index, guess in enumerate(predicted):
        print(f"model_code_{index} = {guess}")
    for name, value in describe(converter).items():
        print(f"{name} = {value:.6g}")
    print(f"model_error_lsb = {np.max(np.abs(predicted - codes)):.4f}")


def gap_reading(codes, below, above, offsets=GAP_OFFSETS):
    """Distance (LSB, a magnitude) from the model's transition between codes `below` and `above`
    to where the transistors' code changes, from their codes at the levels `offsets` (LSB) around it,
    and the notes that go with it. Each change between a level at or under `below` and the next at
    or over `above` lies between those two levels, so the farther of the two bounds it. With no such
    change the code changes beyond every level, and GAP_OUTSIDE stands for a gap past them."""
    codes = [int(code) for code in codes]
    if len(codes) != len(offsets):
        raise ValueError(f"{len(offsets)} codes expected around the transition, found {len(codes)}")
    if list(offsets) != sorted(offsets) or above <= below:
        raise ValueError("the levels must rise and the code above the transition must be the higher")
    far = [code for code in codes if code < below - GAP_CODE_SPAN or code > above + GAP_CODE_SPAN]
    if far:
        raise ValueError(f"codes {codes} are far from the model's {below} and {above}, so the levels or codes are out of order")
    bounds, notes = [], []
    for index in range(len(codes) - 1):
        first, second = codes[index], codes[index + 1]
        if (first <= below and second >= above) or (first >= above and second <= below):
            bounds.append(max(abs(offsets[index]), abs(offsets[index + 1])))
    if any(second < first for first, second in zip(codes, codes[1:])):
        notes.append(f"codes {codes} are not monotonic; the figure bounds every change between {below} and {above}")
    if not bounds:
        side = "above" if all(code <= below for code in codes) else "below" if all(code >= above for code in codes) else "around"
        notes.append(f"the code does not change from {below} to {above} between the levels, so it changes {side} them, "
                     f"more than {max(map(abs, offsets)):g} LSB from the model's transition; {GAP_OUTSIDE:g} stands for that")
        return GAP_OUTSIDE, notes
    return max(bounds), notes


def bench_gap(folder, supply):
    """The gap bench: the model's code transitions nearest the gap targets, then the whole converter
    on transistors at levels either side of each, in one run."""
    vcm = setting("SIGNOFF_VCM")
    converter = parameters(folder / "model", netlist_path(), setting("SIGNOFF_VREF"), setting("SIGNOFF_TEMP"), supply,
                           vcm)
    places = [model.transition(converter, target, vcm) for target in GAP_TARGETS]
    levels = [level + offset * frontend.LSB for level, _, _ in places for offset in GAP_OFFSETS]
    log = simulate(BENCHES / "adc_dc.sp", folder / "adc", {"dc_levels.spice": dc_sources(levels)})
    kind, *_ = conversion.pattern(log)
    if kind != "dc":
        raise ValueError(f"the bench names a {kind} pattern, not dc")
    _, codes = conversion.read_codes(log.parent, supply)
    if len(codes) != len(levels):
        raise ValueError(f"{len(levels)} conversions expected after the warm-up, found {len(codes)}")

    worst, notes = 0.0, []
    count = len(GAP_OFFSETS)
    for index, ((level, below, above), target) in enumerate(zip(places, GAP_TARGETS)):
        group = codes[index * count:(index + 1) * count]
        gap, place_notes = gap_reading(group, below, above)
        name = f"{'minus' if target < 0 else 'plus'}_{abs(target) * 100:.0f}"
        print(f"transition_{name}_v = {level:.7f}")
        print(f"model_below_{name} = {below}")
        print(f"model_above_{name} = {above}")
        for position, code in enumerate(group):
            print(f"code_{name}_{position} = {code}")
        print(f"gap_{name}_lsb = {gap:.4f}")
        notes += [f"# note: near {target:+g} V, {note}" for note in place_notes]
        worst = max(worst, gap)
    for name, value in describe(converter).items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(note)
    print(f"gap_lsb = {worst:.4f}")


if __name__ == "__main__":
    run("stoke.blocks", {"sndr": bench_sndr, "dc": bench_dc, "gap": bench_gap})
